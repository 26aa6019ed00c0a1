satdsm bias_ok in a slow supply ramp

* SUPPLY
* 0 to vdd in 100 us with pd held low, then steady.
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vdd 0.5
vpd pd 0 0

* DEVICE UNDER TEST
xbias vdd 0 pd ib1 ib2 vcmi ok satdsm_bias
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

.control
set num_threads=1
save v(vdd) v(ok) vm1#branch
tran 10n 130u
meas tran ifin avg vm1#branch from=125u to=130u

* bias_ok is judged against half the present supply once the supply passes 0.4 V
let okd = v(ok) - 0.5*v(vdd)
meas tran t04 when v(vdd)=0.4 rise=1
meas tran tok when okd=0 rise=1 from=$&t04
meas tran okv find v(vdd) at=$&tok
let pct = vm1#branch/ifin*100
meas tran okpct find pct at=$&tok

* count rising edges
let act = (okd gt 0) * (time gt t04)
let n1 = length(act) - 1
let n2 = length(act) - 2
let steps = act[1,$&n1] - act[0,$&n2]
let rises = steps gt 0.5
let edges = mean(rises) * length(rises)

* bias_ok low below 0.4 V
meas tran okearly max v(ok) from=0 to=$&t04
echo "ok_vdd_v = $&okv"
echo "ok_current_pct = $&okpct"
echo "glitches = $&edges"
echo "ok_early_max_v = $&okearly"
.endc
.end
