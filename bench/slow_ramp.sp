satdsm whole modulator through a slow supply ramp with power-down low

.param vin_fs=0.3
.param t_ramp=10u

.include ../spice/satdsm.spice

* SUPPLIES AND REFERENCES
* The supplies rise from zero over 10 us with PD held low the whole time, so only the
* supply trip can hold the wake-up back. The references and the input follow the supply
* up to 0.8 V and hold their levels from there on, as from a reference that regulates
* from 0.8 V. References that followed the supply all the way would pass the trip,
* which compares VDDA with VCM, as soon as its comparator ran.
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_ramp} {vdd})
vrefp vrefp 0 pwl(0 0 {t_ramp*0.8/vdd} {vcm + vref/2})
vrefn vrefn 0 pwl(0 0 {t_ramp*0.8/vdd} {vcm - vref/2})
vcm vcm 0 pwl(0 0 {t_ramp*0.8/vdd} {vcm})

* INPUT
vinp vinp_src 0 pwl(0 0 {t_ramp*0.8/vdd} {vcm + vin_fs*vref/2})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(0 0 {t_ramp*0.8/vdd} {vcm - vin_fs*vref/2})
rinn vinn_src vinn 50
cinppad vinp 0 0.5p
cinnpad vinn 0 0.5p

* CLOCK AND POWER-DOWN
* The clock runs from the start, its swing following the digital supply as from a
* driver on the same rail.
vck ck 0 pulse(0 1 0 0.2n 0.2n 24.8n 50n)
bclk clk_src 0 v = v(ck) * v(vddd)
rclk clk_src clk 50
cclkpad clk 0 0.5p
vpd pd_src 0 0
rpd pd_src pd 100
cpdpad pd 0 1p

* DUT AND PAD LOADS
xdut vdda vddd 0 vinp vinn vrefp vrefn vcm clk pd dout valid satdsm
cdout dout 0 50f
cvalid valid 0 50f

.control
set num_threads=1
save v(clk) v(vddd) v(dout) v(valid) v(xdut.bias_ok) v(xdut.rst_int)
tran 1n 16.6u 0 2n uic
linearize
set wr_singlescale
set wr_vecnames
wrdata slow_ramp.dat v(clk) v(vddd) v(dout) v(valid) v(xdut.bias_ok) v(xdut.rst_int)
.endc

.end
