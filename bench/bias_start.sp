satdsm bias start-up from power-down release and from a supply ramp

* RELEASE FROM POWER-DOWN
* Supply steady, pd falls at 2 us.
vsupa vsrca 0 {vdd}
rsupa vsrca vdda 0.5
vpda pda0 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpda pda0 pda 100
vcmsrca vcmxa 0 {vcm}
rvcma vcmxa vcma 50
xbiasa vdda 0 pda vcma ib1a ib2a vcmia oka satdsm_bias
vm1a ib1a ld1a 0
vm2a ib2a ld2a 0
xld1a ld1a ld1a 0 0 sg13_lv_nmos w=2u l=1u
xld2a ld2a ld2a 0 0 sg13_lv_nmos w=2u l=1u
cw1a ib1a 0 50f
cw2a ib2a 0 50f
cwva vcmia 0 100f
xffa qa qba clka 0 oka vdda 0 sg13g2_dfrbp_1
vclka clka 0 0
cwoka oka 0 10f

* SUPPLY RAMP WITH PD LOW
* 0 to vdd in 10 us from 0.5 us, through the supply's own resistance.
vsupb vsrcb 0 pwl(0 0 0.5u 0 10.5u {vdd})
rsupb vsrcb vddb 0.5
vpdb pdb 0 0
vcmsrcb vcmxb 0 {vcm}
rvcmb vcmxb vcmb 50
xbiasb vddb 0 pdb vcmb ib1b ib2b vcmib okb satdsm_bias
vm1b ib1b ld1b 0
vm2b ib2b ld2b 0
xld1b ld1b ld1b 0 0 sg13_lv_nmos w=2u l=1u
xld2b ld2b ld2b 0 0 sg13_lv_nmos w=2u l=1u
cw1b ib1b 0 50f
cw2b ib2b 0 50f
cwvb vcmib 0 100f
cwokb okb 0 10f
xffb qb qbb clkb 0 okb vddb 0 sg13g2_dfrbp_1
vclkb clkb 0 0

.control
set num_threads=1
save v(vdda) v(vddb) v(oka) v(okb) v(vcmia) vm1a#branch vm2a#branch vm1b#branch vsupa#branch
tran 2n 16u
let vs = v(vdda)[0]

* release
meas tran ifa avg vm1a#branch from=15u to=16u
meas tran i2a avg vm2a#branch from=15u to=16u
let na = abs(vm1a#branch/ifa - 1)
meas tran ta1 when na=0.05 cross=last
let sta = ta1 - 2e-6
let vh = vs/2
meas tran tok when v(oka)=$&vh rise=1 from=2u
let okus = (tok - 2e-6)*1e6
let pa = vm1a#branch/ifa*100
meas tran okpct find pa at=$&tok

* ramp
meas tran ifb avg vm1b#branch from=15u to=16u
let vmin = 1.08
if vs < vmin
  let vmin = vs*0.999
end
meas tran tsup when v(vddb)=$&vmin rise=1
let nb = abs(vm1b#branch/ifb - 1)
meas tran tb1 when nb=0.05 cross=last
let stb = tb1 - tsup
if stb < 0
  let stb = 0
end

let st = sta
if stb > st
  let st = stb
end
let stus = st*1e6
let stbus = stb*1e6
let stbus_a = sta*1e6
meas tran vcm find v(vcmia) at=16u
meas tran ipd avg vsupa#branch from=1.5u to=2u
meas tran irun avg vsupa#branch from=15u to=16u
let pdua = -ipd*1e6
let pw = -irun*vs*1e3
let i1ua = ifa*1e6
let i2ua = i2a*1e6
echo "start_us = $&stus"
echo "start_release_us = $&stbus_a"
echo "start_ramp_us = $&stbus"
echo "ok_us = $&okus"
echo "ok_current_pct = $&okpct"
echo "vcmi_v = $&vcm"
echo "ibias1_ua = $&i1ua"
echo "ibias2_ua = $&i2ua"
echo "power_mw = $&pw"
echo "pd_current_ua = $&pdua"
.endc
.end
