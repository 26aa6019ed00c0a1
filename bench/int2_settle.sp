satdsm second integrator settling at its largest phase-2 step

.include ../spice/satdsm_int2.spice

* SUPPLY AND REFERENCES
* Everything ramps from zero with power-down held and the run starts from that state
* (uic), as in int1_settle. The supply and references are stiff.
.param t_ramp=200n
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vrefp vrefp 0 pwl(0 0 {t_ramp} {vcm + vref/2})
vrefn vrefn 0 pwl(0 0 {t_ramp} {vcm - vref/2})
vcm vcm 0 pwl(0 0 {t_ramp} {vcm})

* CLOCK AND CONTROL
* The clock starts at 700 ns, and reset falls at 1000 ns after six clocked cycles, as in
* int1_settle. Phase 2 of the cycles starting at 1150 ns and 1375 ns lasts 200 ns.
vclk clk_src 0 pwl(0 0 700n 0 700.2n {vdd} 725n {vdd} 725.2n 0
+ 750n 0 750.2n {vdd} 775n {vdd} 775.2n 0 800n 0 800.2n {vdd} 825n {vdd} 825.2n 0
+ 850n 0 850.2n {vdd} 875n {vdd} 875.2n 0 900n 0 900.2n {vdd} 925n {vdd} 925.2n 0
+ 950n 0 950.2n {vdd} 975n {vdd} 975.2n 0 1000n 0 1000.2n {vdd} 1025n {vdd} 1025.2n 0
+ 1050n 0 1050.2n {vdd} 1075n {vdd} 1075.2n 0 1100n 0 1100.2n {vdd} 1125n {vdd} 1125.2n 0
+ 1150n 0 1150.2n {vdd} 1175n {vdd} 1175.2n 0 1375n 0 1375.2n {vdd} 1400n {vdd} 1400.2n 0
+ 1600n 0 1600.2n {vdd})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} 300n {vdd} 301n 0)
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 {vdd} 1000.3n {vdd} 1000.4n 0)
rrst rst_src rst 1k

* INPUT PATTERN
* cycle    start    y1 per side   d   y2 step (differential)
* prime    1000n    -0.06 V       1   -0.31 V, centres y2
* up       1050n    +0.37 V       0   +0.62 V, measured
* down     1100n    -0.37 V       1   -0.62 V, measured
* up       1150n    +0.37 V       0   long phase 2, settled value
* down     1375n    -0.37 V       1   long phase 2, settled value
* y1 moves in the middle of the previous phase 2, d in the middle of phase 1. The 200 Ohm
* in place of the first OTA's output only sets what Cs2 samples, and the measured and
* long phases sample alike.
vy1p y1p_src 0 pwl(0 0 {t_ramp} {vcm} 987.5n {vcm} 987.6n {vcm - 0.06}
+ 1037.5n {vcm - 0.06} 1037.6n {vcm + 0.37} 1087.5n {vcm + 0.37} 1087.6n {vcm - 0.37}
+ 1137.5n {vcm - 0.37} 1137.6n {vcm + 0.37} 1362.5n {vcm + 0.37} 1362.6n {vcm - 0.37})
vy1n y1n_src 0 pwl(0 0 {t_ramp} {vcm} 987.5n {vcm} 987.6n {vcm + 0.06}
+ 1037.5n {vcm + 0.06} 1037.6n {vcm - 0.37} 1087.5n {vcm - 0.37} 1087.6n {vcm + 0.37}
+ 1137.5n {vcm + 0.37} 1137.6n {vcm - 0.37} 1362.5n {vcm - 0.37} 1362.6n {vcm + 0.37})
ry1p y1p_src y1p 200
ry1n y1n_src y1n 200
vd d_src 0 pwl(0 0 1012.5n 0 1012.6n {vdd} 1062.5n {vdd} 1062.6n 0 1112.5n 0 1112.6n {vdd}
+ 1162.5n {vdd} 1162.6n 0 1387.5n 0 1387.6n {vdd})
rd d_src d 1k

* BLOCKS
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xclk vdd 0 clk pd rst d p1 p1b p1d p1db p2 p2b p2d p2db pi pib sp spb sn snb
+ cclk rsti rstib ch chb satdsm_clockgen
xint2 vdd 0 y1p y1n vrefp vrefn vcm vcmi y2p y2n
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rsti rstib ibias2 pd bias_ok satdsm_int2
xcmp vdd 0 y2p y2n cclk q qb satdsm_comparator

* WIRE LOADS
cwy1p y1p 0 30f
cwy1n y1n 0 30f
cwy2p y2p 0 30f
cwy2n y2n 0 30f
cwvcmi vcmi 0 50f

.control
set num_threads=1
save v(vdd) v(clk) v(p2) v(y2p) v(y2n) v(y1p_src) v(y1n_src) v(vrefp) v(vrefn)
* reltol 1e-3 against the header's 1e-4 nearly halves the run's CPU time and moved
* the error at 20 ns at tt by 0.003% of the step
option reltol=1e-3
tran 0.05n 1610n 0 1n uic

meas tran vs find v(vdd) at=1000n
let nclk = v(clk)/vs
let np2 = v(p2)/vs
let y2 = v(y2p) - v(y2n)
let y1 = v(y1p_src) - v(y1n_src)
let vr = v(vrefp) - v(vrefn)

* Each measured phase 2 is judged against the step that the same y1 and d give
* in a 200 ns phase 2 from the same y2 level, added to its own held y2.
compose measured values 1050e-9 1100e-9
compose settled values 1150e-9 1375e-9
let ok = 1
let inside = 1
let worst = 0
let slowest = 0
let k = 0
while k < 2
  * long phase
  let ta = settled[k]
  let tf = -1
  let ton = -1
  let toff = -1
  meas tran tf when nclk=0.5 fall=1 from=$&ta
  meas tran ton when np2=0.5 rise=1 from=$&tf
  meas tran toff when np2=0.5 fall=1 from=$&ton
  if (tf < ta) | (ton < tf) | (toff < ton + 150e-9)
    echo "int2_settle: the long phase 2 after $&ta s was not found"
    let ok = 0
  end
  let tend = toff - 0.3e-9
  meas tran lheld find y2 at=$&tf
  meas tran lend find y2 at=$&tend
  meas tran y1held find y1 at=$&tf
  meas tran vrheld find vr at=$&tf
  let step = lend - lheld
  let ideal = 0.5*(y1held + (1 - 2*k)*vrheld)
  if (step/ideal < 0.9) | (step/ideal > 1.1)
    echo "int2_settle: the long step was $&step V against $&ideal V"
    let ok = 0
  end

  * measured phase
  let ta = measured[k]
  let tf = -1
  let ton = -1
  let toff = -1
  meas tran tf when nclk=0.5 fall=1 from=$&ta
  meas tran ton when np2=0.5 rise=1 from=$&tf
  meas tran toff when np2=0.5 fall=1 from=$&ton
  if (tf < ta) | (ton < tf) | (toff < ton + 20e-9) | (toff > ta + 55e-9)
    echo "int2_settle: phase 2 after $&ta s was not found"
    let ok = 0
  end
  let tend = toff - 0.3e-9
  let t20 = ton + 20e-9
  meas tran mheld find y2 at=$&tf
  let e = abs(y2 - mheld - step)/abs(step)
  meas tran err find e at=$&t20
  meas tran errmax max e from=$&t20 to=$&tend
  meas tran elast find e at=$&tend
  let tin = ton
  if elast < 0.005
    meas tran tin when e=0.005 fall=last from=$&ton to=$&tend
  else
    echo "int2_settle: the step after $&ta s was still outside 0.5% at the end of phase 2"
    let inside = 0
  end
  * max takes sampled points only, so the point at 20 ns is added
  let errpct = max(err, errmax)*100
  let settlens = (tin - ton)*1e9
  echo "phase 2 after $&ta s: held $&mheld V, step $&step V, error from 20 ns $&errpct %"
  if k = 0
    let errup = errpct
  else
    let errdown = errpct
  end
  let worst = max(worst, errpct)
  let slowest = max(slowest, settlens)
  let k = k + 1
end

if ok
  echo "settle_err_up_pct = $&errup"
  echo "settle_err_down_pct = $&errdown"
  echo "settle_err_pct = $&worst"
end
if ok & inside
  echo "settle_ns = $&slowest"
end
.endc

.end
