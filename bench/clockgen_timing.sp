satdsm clock generator timing with its switch loads and the comparator

.param vcm=0.55

* SUPPLIES
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vcm vcm0 0 {vcm}
rcm vcm0 sd 10
vcmi vcmi0 0 0.22
rcmi vcmi0 sdi 10

* CLOCK, POWER-DOWN AND RESET
vclk ck0 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk ck0 ck1 50
xckbuf clk ck1 vdd 0 sg13g2_buf_2
vpd pd0 0 pwl(0 0 410n 0 410.2n {vdd})
rpd pd0 pd 100
* Reset starts high, as the sequencer holds it at power-up, so that the chopper's
* flip-flop has one operating point.
vrst rst0 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 410n 0 410.2n {vdd})
rrst rst0 rst 100

* COMPARATOR
* y2 alternates by +/-0.2 V every cycle, moved in phase 2 through the OTA output load.
vip yp 0 pwl(0 {vcm+0.1} 40n {vcm+0.1} 41n {vcm-0.1} 90n {vcm-0.1} 91n {vcm+0.1} 140n {vcm+0.1} 141n {vcm-0.1} 190n {vcm-0.1} 191n {vcm+0.1} 240n {vcm+0.1} 241n {vcm-0.1} 290n {vcm-0.1} 291n {vcm+0.1} 340n {vcm+0.1} 341n {vcm-0.1})
vin yn 0 pwl(0 {vcm-0.1} 40n {vcm-0.1} 41n {vcm+0.1} 90n {vcm+0.1} 91n {vcm-0.1} 140n {vcm-0.1} 141n {vcm+0.1} 190n {vcm+0.1} 191n {vcm-0.1} 240n {vcm-0.1} 241n {vcm+0.1} 290n {vcm+0.1} 291n {vcm-0.1} 340n {vcm-0.1} 341n {vcm+0.1})
rip yp y2p 200
rin yn y2n 200
cip y2p 0 1p
cin y2n 0 1p
xcmp vdd 0 y2p y2n cclk d db satdsm_comparator
xdout dout d vdd 0 sg13g2_buf_2
cdout dout 0 50f
cwd d 0 10f
cwdb db 0 5f

* DEVICE UNDER TEST
xdut vdd 0 clk pd rst d p1 p1b p1d p1db p2 p2b p2d p2db pi pib sp spb sn snb cclk rsto rstob ch chb satdsm_clockgen

* SWITCH LOADS
* Gate-equivalent loads of both integrators, channels at the signal level.
xlp1 sdi p1 sdi 0 sg13_lv_nmos w=100u l=0.13u ng=10
xlp1b sd p1b sd vdd sg13_lv_pmos w=20u l=0.13u ng=2
xlp1d sd p1d sd 0 sg13_lv_nmos w=266u l=0.13u ng=26
xlp1db sd p1db sd vdd sg13_lv_pmos w=266u l=0.13u ng=26
xlp2 sd p2 sd 0 sg13_lv_nmos w=20u l=0.13u ng=2
xlp2b sd p2b sd vdd sg13_lv_pmos w=20u l=0.13u ng=2
xlp2d sd p2d sd 0 sg13_lv_nmos w=10u l=0.13u ng=2
xlp2db sd p2db sd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xlpi sdi pi sdi 0 sg13_lv_nmos w=84u l=0.13u ng=8
xlsp sd sp sd 0 sg13_lv_nmos w=256u l=0.13u ng=26
xlspb sd spb sd vdd sg13_lv_pmos w=256u l=0.13u ng=26
xlsn sd sn sd 0 sg13_lv_nmos w=256u l=0.13u ng=26
xlsnb sd snb sd vdd sg13_lv_pmos w=256u l=0.13u ng=26
xlrst sd rsto sd 0 sg13_lv_nmos w=200u l=0.13u ng=20
xlrstb sd rstob sd 0 sg13_lv_nmos w=260u l=0.13u ng=26
* first OTA's chopper switches, channels at the input common mode
xlch sdi ch sdi 0 sg13_lv_nmos w=120u l=0.13u ng=12
xlchb sdi chb sdi 0 sg13_lv_nmos w=120u l=0.13u ng=12

* wire
cwp1 p1 0 50f
cwp1b p1b 0 20f
cwp1d p1d 0 60f
cwp1db p1db 0 60f
cwp2 p2 0 30f
cwp2b p2b 0 20f
cwp2d p2d 0 30f
cwp2db p2db 0 30f
cwpi pi 0 40f
cwpib pib 0 10f
cwsp sp 0 60f
cwspb spb 0 60f
cwsn sn 0 60f
cwsnb snb 0 60f
cwcclk cclk 0 10f
cwrst rsto 0 30f
cwrstb rstob 0 30f
cwch ch 0 40f
cwchb chb 0 40f

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1d) v(cclk) v(p2) v(p2d) v(pi) v(sp) v(sn) v(d) v(p1b) v(p1db) v(p2b) v(p2db) v(pib) v(spb) v(snb) v(ch) v(chb) vsup#branch
tran 10p 520n 0 50p
let vs = v(vdd)[0]
let n1 = v(p1)/vs
let n1d = v(p1d)/vs
let ncc = v(cclk)/vs
let n2 = v(p2)/vs
let n2d = v(p2d)/vs
let npi = v(pi)/vs
let nsel = (v(sp)+v(sn))/vs
let nd = v(d)/vs
let nch = v(ch)/vs
let nchb = v(chb)/vs
* lower of the two chopper phases, above a switch threshold only while both conduct
let chlow = (v(ch)+v(chb)-abs(v(ch)-v(chb)))/2

* gaps, delays and select margin over cycles 3 to 7
let gap = 1
let gapmax = 0
let dly = 1
let dlymax = 0
let margin = 1
let chop = 1
let chopmax = 0
let flips = 0
let skew = 0
let overlap = 0
let k = 3
while k < 8
  let tf = 10e-9 + 50e-9*(k-1) + 24.9e-9
  let tr = tf + 25e-9
  let ta = tf - 5e-9
  let tb = tr - 5e-9
  let te = tr + 5e-9

  * phase 1 falling, phase 2 rising
  meas tran f1 when n1=0.5 fall=1 from=$&ta
  meas tran f1d when n1d=0.5 fall=1 from=$&ta
  meas tran fcc when ncc=0.5 fall=1 from=$&ta
  meas tran r2 when n2=0.5 rise=1 from=$&ta
  meas tran r2d when n2d=0.5 rise=1 from=$&ta
  meas tran rpi when npi=0.5 rise=1 from=$&ta
  meas tran rsel when nsel=0.5 rise=1 from=$&ta
  let g = min(min(r2, r2d), min(rpi, rsel)) - max(max(f1, f1d), fcc)
  let gap = min(gap, g)
  let gapmax = max(gapmax, g)
  let dly = min(dly, f1d - f1)
  let dlymax = max(dlymax, f1d - f1)

  * phase 2 falling, phase 1 rising
  meas tran f2 when n2=0.5 fall=1 from=$&tb
  meas tran f2d when n2d=0.5 fall=1 from=$&tb
  meas tran fpi when npi=0.5 fall=1 from=$&tb
  meas tran fsel when nsel=0.5 fall=1 from=$&tb
  meas tran r1 when n1=0.5 rise=1 from=$&tb
  meas tran r1d when n1d=0.5 rise=1 from=$&tb
  meas tran rcc when ncc=0.5 rise=1 from=$&tb
  let g = min(min(r1, r1d), rcc) - max(max(f2, f2d), max(fpi, fsel))
  let gap = min(gap, g)
  let gapmax = max(gapmax, g)
  let dly = min(dly, f2d - f2)
  let dlymax = max(dlymax, f2d - f2)

  * d moves after the last reference switch opens
  meas tran td when nd=0.5 cross=1 from=$&tb to=$&te
  let margin = min(margin, td - max(f2d, fsel))

  * chopper flips once, after every phase-2 switch has opened
  let tch = 0
  meas tran tch when nch=0.5 cross=1 from=$&tb to=$&te
  let tchb = 0
  meas tran tchb when nchb=0.5 cross=1 from=$&tb to=$&te
  if (tch > tb) & (tchb > tb)
    let flips = flips + 1
    let skew = max(skew, abs(tch - tchb))
  else
    let skew = 1
  end

  * ch and chb both above 0.35 V, the lowest threshold of an NMOS switch
  let tcycle = tb + 50e-9
  let chlowmax = 1
  meas tran chlowmax max chlow from=$&tb to=$&tcycle
  if chlowmax > 0.35
    let ton = tb
    meas tran ton when chlow=0.35 rise=1 from=$&tb to=$&tcycle
    let toff = tcycle
    meas tran toff when chlow=0.35 fall=1 from=$&ton to=$&tcycle
    let overlap = max(overlap, toff - ton)
  end
  let chop = min(chop, min(tch, tchb) - max(max(f2, f2d), max(fpi, fsel)))
  let chopmax = max(chopmax, max(tch, tchb) - min(r1, r1d))
  let k = k + 1
end

* power-down: every phase low, every complement high within 2 cycles
meas tran hi1 max n1 from=510n to=520n
meas tran hi2 max n1d from=510n to=520n
meas tran hi3 max ncc from=510n to=520n
meas tran hi4 max n2 from=510n to=520n
meas tran hi5 max n2d from=510n to=520n
meas tran hi6 max npi from=510n to=520n
meas tran hi7 max nsel from=510n to=520n
meas tran hich max nch from=510n to=520n
meas tran lochb min nchb from=510n to=520n
let chreset = 0
if (hich < 0.05) & (lochb > 0.95)
  let chreset = 1
end
let ncomp = (v(p1b)+v(p1db)+v(p2b)+v(p2db)+v(pib)+v(spb)+v(snb))/vs
meas tran lo1 min ncomp from=510n to=520n
let pdok = 0
if (hi1 < 0.05) & (hi2 < 0.05) & (hi3 < 0.05) & (hi4 < 0.05) & (hi5 < 0.05) & (hi6 < 0.05) & (hi7 < 0.05) & (lo1 > 6.65)
  let pdok = 1
end

* supply power while running, cycles 3 to 8
meas tran iavg avg vsup#branch from=110n to=410n
let pw = -iavg*vs*1e3
meas tran ipd avg vsup#branch from=500n to=520n
let ileak = -ipd*1e6

let gapns = gap*1e9
let gapmaxns = gapmax*1e9
let dlyns = dly*1e9
let dlymaxns = dlymax*1e9
let marginns = margin*1e9
echo "nonoverlap_ns = $&gapns"
echo "nonoverlap_max_ns = $&gapmaxns"
echo "delay_ns = $&dlyns"
echo "delay_max_ns = $&dlymaxns"
echo "select_margin_ns = $&marginns"
echo "pd_ok = $&pdok"
let chopns = chop*1e9
let chopmaxns = chopmax*1e9
echo "chop_margin_ns = $&chopns"
echo "chop_late_ns = $&chopmaxns"
echo "chop_flips = $&flips"
echo "chop_reset_ok = $&chreset"
let skewns = skew*1e9
let overlapns = overlap*1e9
echo "chop_skew_ns = $&skewns"
echo "chop_overlap_ns = $&overlapns"
echo "power_mw = $&pw"
echo "pd_current_ua = $&ileak"
.endc
.end
