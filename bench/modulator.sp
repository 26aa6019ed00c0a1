satdsm whole modulator from power-down release

.param vin_fs=0.3
.param t_ramp=100n
.param t_release=0.2u

.include ../spice/satdsm.spice

* SUPPLIES AND REFERENCES
* Everything starts from zero and ramps up with power-down held, so the run
* begins from the chip's first power-up, the hardest start for the wake-up.
* Supplies and references are stiff, as from decoupling at the pins. With 0.5 or 5 Ohm
* in series, runs stopped with "timestep too small" at those nodes (see the design notes).
* Input and clock carry the series resistance of a short trace and pad.
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_ramp} {vdd})
vrefp vrefp 0 pwl(0 0 {t_ramp} {vcm + vref/2})
vrefn vrefn 0 pwl(0 0 {t_ramp} {vcm - vref/2})
vcm vcm 0 pwl(0 0 {t_ramp} {vcm})

* INPUT
vinp vinp_src 0 pwl(0 0 {t_ramp} {vcm + vin_fs*vref/2})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(0 0 {t_ramp} {vcm - vin_fs*vref/2})
rinn vinn_src vinn 50
cinppad vinp 0 0.5p
cinnpad vinn 0 0.5p

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} {t_ramp} 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
* pad and wiring on CLK and PD; without them runs stopped with "timestep too small"
* at node clk or node pd
cclkpad clk 0 0.5p
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release + 1n} 0)
rpd pd_src pd 100
cpdpad pd 0 1p

* DUT AND PAD LOADS
xdut vdda vddd 0 vinp vinn vrefp vrefn vcm clk pd dout valid satdsm
cdout dout 0 50f
cvalid valid 0 50f

.control
set num_threads=1
save v(clk) v(pd) v(dout) v(valid) v(xdut.rst_int) v(xdut.y1p) v(xdut.y1n) i(vdda) i(vddd) i(vrefp) i(vrefn) i(vcm)
tran 1n 14.9u 0 2n uic
let q_vdda = integ(i(vdda))
let q_vddd = integ(i(vddd))
let q_vrefp = integ(i(vrefp))
let q_vrefn = integ(i(vrefn))
let q_vcm = integ(i(vcm))
linearize
set wr_singlescale
set wr_vecnames
wrdata modulator.dat v(clk) v(pd) v(dout) v(valid) v(xdut.rst_int) v(xdut.y1p) v(xdut.y1n) q_vdda q_vddd q_vrefp q_vrefn q_vcm
.endc

.end
