satdsm bias_ok in slow supply ramps, a supply dip and a late VCM

* RAMP UP AND DOWN
* 0 to vdd in 100 us with pd held low, steady, then down to 0.8 V in 100 us.
vsup vsrc 0 pwl(0 0 100u {vdd} 130u {vdd} 230u 0.8)
rsup vsrc vdd 0.5
vpd pd 0 0
* VCM from the bench reference, present before the supply
vcmsrc vcmx 0 {vcm}
rvcm vcmx vcm 50

xbias vdd 0 pd vcm ib1 ib2 vcmi ok satdsm_bias
vm1 ib1 ld1 0
vm2 ib2 ld2 0
xld1 ld1 ld1 0 0 sg13_lv_nmos w=2u l=1u
xld2 ld2 ld2 0 0 sg13_lv_nmos w=2u l=1u
cw1 ib1 0 50f
cw2 ib2 0 50f
cwv vcmi 0 100f

* the sequencer's flip-flop reset
xff q qb clk 0 ok vdd 0 sg13g2_dfrbp_1
vclk clk 0 0
cwok ok 0 10f

* SUPPLY DIP
* Up in 20 us, then at 60 us a 100 ns dip to 1.00 V with 10 ns edges, through
* 2 Ohm of supply resistance as from a shared rail.
vsupd vsrcd 0 pwl(0 0 20u {vdd} 60u {vdd} 60.01u 1.0 60.11u 1.0 60.12u {vdd})
rsupd vsrcd vddd 2
xbiasd vddd 0 pd vcm ib1d ib2d vcmid okdip satdsm_bias
xld1d ib1d ib1d 0 0 sg13_lv_nmos w=2u l=1u
xld2d ib2d ib2d 0 0 sg13_lv_nmos w=2u l=1u
cw1d ib1d 0 50f
cw2d ib2d 0 50f
cwvd vcmid 0 100f
xffd qd qbd clk 0 okdip vddd 0 sg13g2_dfrbp_1
cwokd okdip 0 10f

* LATE VCM
* Supply up in 10 us, VCM held at ground until 30 us, then up to its level in 10 us.
* The three start-ups differ in speed, since simultaneous flips of the current
* detectors early in the start-ups stopped runs with "timestep too small".
vsupv vsrcv 0 pwl(0 0 10u {vdd})
rsupv vsrcv vddv 0.5
vcmsrcv vcmxv 0 pwl(0 0 30u 0 40u {vcm})
rvcmv vcmxv vcmv 50
xbiasv vddv 0 pd vcmv ib1v ib2v vcmiv oklate satdsm_bias
xld1v ib1v ib1v 0 0 sg13_lv_nmos w=2u l=1u
xld2v ib2v ib2v 0 0 sg13_lv_nmos w=2u l=1u
cw1v ib1v 0 50f
cw2v ib2v 0 50f
cwvv vcmiv 0 100f
xffv qv qbv clk 0 oklate vddv 0 sg13g2_dfrbp_1
cwokv oklate 0 10f

.control
set num_threads=1
save v(vdd) v(ok) vm1#branch v(vddd) v(okdip) v(vddv) v(oklate) v(vcmv)
* At 1e-4 the runs stopped with "timestep too small" where the current detectors
* flip back early in the start-ups, at points that moved with every change.
option reltol=1e-3
tran 10n 230u 0 20n
meas tran ifin avg vm1#branch from=125u to=130u

* rise: bias_ok is judged against half the present supply once the supply passes 0.4 V
let okh = v(ok) - 0.5*v(vdd)
meas tran t04 when v(vdd)=0.4 rise=1
meas tran tok when okh=0 rise=1 from=$&t04
meas tran okv find v(vdd) at=$&tok
let pct = vm1#branch/ifin*100
meas tran okpct find pct at=$&tok

* rising edges up to the end of the steady part
let act = (okh gt 0) * (time gt t04) * (time lt 130e-6)
let n1 = length(act) - 1
let n2 = length(act) - 2
let steps = act[1,$&n1] - act[0,$&n2]
let rises = steps gt 0.5
let edges = mean(rises) * length(rises)

* bias_ok low below 0.4 V
meas tran okearly max v(ok) from=0 to=$&t04

* fall on the way down
meas tran tfall when okh=0 fall=1 from=130u
meas tran fallv find v(vdd) at=$&tfall
let hyst = (okv - fallv)*1e3

* dip: lowest bias_ok against its supply from the dip to 2 us after it
let okdn = v(okdip)/v(vddd)
meas tran dipsup min v(vddd) from=59u to=63u
meas tran dipmin min okdn from=59.9u to=62.2u
let dipheld = 0
if dipmin > 0.5
  let dipheld = 1
end

* late VCM: VCM when bias_ok rises
let okvh = v(oklate) - 0.5*v(vddv)
meas tran tokv when okvh=0 rise=1 from=10u
meas tran vcmok find v(vcmv) at=$&tokv

echo "ok_vdd_v = $&okv"
echo "ok_current_pct = $&okpct"
echo "glitches = $&edges"
echo "ok_early_max_v = $&okearly"
echo "ok_fall_v = $&fallv"
echo "hysteresis_mv = $&hyst"
echo "dip_supply_v = $&dipsup"
echo "dip_ok_min = $&dipmin"
echo "dip_held = $&dipheld"
echo "ok_vcm_v = $&vcmok"
.endc
.end
