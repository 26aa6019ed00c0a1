satdsm resonator coefficient and step settling of the first integrator

.include ../spice/satdsm_int1.spice

* SUPPLY AND REFERENCES
* Supply, references and inputs ramp up from zero with power-down held and the run
* starts from that state (uic): the operating point of the first integrator with its
* bias in power-down does not converge at ss_cold.
* Supply and references are stiff, as from decoupling at the pins: with 0.5 or 5 Ohm
* in series, runs stopped with "timestep too small" at those nodes.
.param t_ramp=200n
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vrefp vrefp 0 pwl(0 0 {t_ramp} {vcm + vref/2})
vrefn vrefn 0 pwl(0 0 {t_ramp} {vcm - vref/2})
vcm vcm 0 pwl(0 0 {t_ramp} {vcm})

* INPUT, DAC, SECOND INTEGRATOR OUTPUT AND RESET
* vinp, vinn, vd, vy2p, vy2n and vrst are written by model.py from its cycle table.
* In the resonator cycles the input equals the DAC level, so Cs1 takes no charge and
* y1 moves by the resonator charge alone while y2 is held at +1, then at -1.
rinp vinp_src vinp 50
rinn vinn_src vinn 50
rd d_src d 1k
ry2p y2p_src y2p 100
ry2n y2n_src y2n 100
rrst rst_src rst 1k

* CLOCK AND POWER-DOWN
* The clock, written by model.py, starts once the bias is up, because every clock cycle
* of the whole integrator costs several seconds.
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} 300n {vdd} 301n 0)
rpd pd_src pd 1k

* BLOCKS
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xclk vdd 0 clk pd rst d p1 p1b p1d p1db p2 p2b p2d p2db pi pib sp spb sn snb
+ cclk rsti rstib ch chb satdsm_clockgen
xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi y2p y2n y1p y1n
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rsti rstib ibias1 pd bias_ok ch chb satdsm_int1

* SECOND-STAGE LOAD
* Cs2 of 0.5 pF per side with its bottom plate, as the second integrator shows it in phase 1.
xcs2p y1p cs2p cap_cmim w=18.26u l=18.26u
xcs2n y1n cs2n cap_cmim w=18.26u l=18.26u
rcs2p cs2p vcmi 500
rcs2n cs2n vcmi 500
cpcs2p y1p 0 50f
cpcs2n y1n 0 50f
cwy1p y1p 0 30f
cwy1n y1n 0 30f
cwy2p y2p 0 30f
cwy2n y2n 0 30f
cwvcmi vcmi 0 50f

* PATTERN

.control
set num_threads=1
save v(clk) v(y1p) v(y1n) v(y2p) v(y2n)
tran 0.1n 2000n 0 0.5n uic
linearize
set wr_singlescale
set wr_vecnames
wrdata model_resonator.dat v(clk) v(y1p) v(y1n) v(y2p) v(y2n)
.endc

.end
