satdsm first integrator settling with its clocks, bias and second-stage load

.include ../spice/satdsm_int1.spice
.include ../spice/satdsm_int2.spice
.include int1_pattern.inc

* SUPPLY AND REFERENCES
* The supply and references ramp up from zero with power-down held and the run starts
* from that state (uic), because the operating point of the whole first integrator with
* its bias in power-down does not converge. Reset is released long after the bias is up.
* Supply and references are stiff, as from decoupling at the pins: with 0.5 or 5 Ohm
* in series, runs stopped with "timestep too small" at those nodes.
.param t_ramp=200n
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vrefp vrefp 0 pwl(0 0 {t_ramp} {vcm + vref/2})
vrefn vrefn 0 pwl(0 0 {t_ramp} {vcm - vref/2})
vcm vcm 0 pwl(0 0 {t_ramp} {vcm})

* INPUT, CLOCK AND CONTROL
* vinp, vinn, vd, vrst and vclk come from the pattern file. The clock starts once the
* bias is up, 6 cycles before reset release, and its last phase 2 is long enough
* to settle.
rinp vinp_src vinp 50
rinn vinn_src vinn 50
rd d_src d 1k
rrst rst_src rst 1k
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} 300n {vdd} 301n 0)
rpd pd_src pd 1k

* BLOCKS
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xclk vdd 0 clk pd rst d p1 p1b p1d p1db p2 p2b p2d p2db pi pib sp spb sn snb
+ cclk rsti rstib ch chb satdsm_clockgen
xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi y2p y2n y1p y1n
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rsti rstib ibias1 pd bias_ok ch chb satdsm_int1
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
save v(clk) v(p2) v(y1p) v(y1n) v(y2p) v(y2n)
* reltol 1e-3 against the header's 1e-4 halves the run's CPU time and moved the
* settling figures at tt by under 0.02% of the step
option reltol=1e-3
tran 0.05n 2225n 0 1n uic
linearize
set wr_singlescale
set wr_vecnames
wrdata int1_settle.dat v(clk) v(p2) v(y1p) v(y1n) v(y2p) v(y2n)
.endc

.end
