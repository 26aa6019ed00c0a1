satdsm resonator coefficient on the first integrator, input equal to the DAC level

.param y2=1.0
.param t_release=1200.3n
.param t_swap=1587.5n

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

* INPUT AT +FULL SCALE WITH THE DAC AT +1
* Cs1 then takes no charge, and y1 moves by the resonator charge alone.
vinp vinp_src 0 pwl(0 0 {t_ramp} {vcm + vref/2})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(0 0 {t_ramp} {vcm - vref/2})
rinn vinn_src vinn 50
vd d_src 0 pwl(0 0 {t_ramp} {vdd})
rd d_src d 1k

* SECOND INTEGRATOR OUTPUT
* y2 is held at +y2 until the middle of a phase 2, then at -y2.
vy2p y2p_src 0 pwl(0 0 {t_ramp} {vcm + y2*vref/2} {t_swap} {vcm + y2*vref/2} {t_swap + 0.2n} {vcm - y2*vref/2})
ry2p y2p_src y2p 100
vy2n y2n_src 0 pwl(0 0 {t_ramp} {vcm - y2*vref/2} {t_swap} {vcm - y2*vref/2} {t_swap + 0.2n} {vcm + y2*vref/2})
ry2n y2n_src y2n 100

* CLOCK, POWER-DOWN AND RESET
vclk clk_src 0 pulse(0 {vdd} {t_ramp} 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} 300n {vdd} 301n 0)
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release + 0.1n} 0)
rrst rst_src rst 1k

* BLOCKS
xbias vdd 0 pd ibias1 ibias2 vcmi bias_ok satdsm_bias
xclk vdd 0 clk pd rst d p1 p1b p1d p1db p2 p2b p2d p2db pi pib sp spb sn snb
+ cclk rsti rstib satdsm_clockgen
xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi y2p y2n y1p y1n
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rsti rstib ibias1 pd satdsm_int1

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
