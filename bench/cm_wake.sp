satdsm power-up with power-down low and vbcm of the first integrator from ground

.param vin_fs=0.3
.param t_release=1200n

.include ../spice/satdsm_int1.spice
.include ../spice/satdsm_int2.spice

* SUPPLY AND REFERENCES
* As in int_reset, but power-down stays low while the supply ramps, so no pull-up
* lifts vbcm and the run starts from zero (uic) with vbcm at ground. An operating
* point in power-down with vbcm held at 0 V did not converge, and after the
* transient that ngspice falls back on, vbcm stood at the supply.
.param t_ramp=200n
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vrefp vrefp 0 pwl(0 0 {t_ramp} {vcm + vref/2})
vrefn vrefn 0 pwl(0 0 {t_ramp} {vcm - vref/2})
vcm vcm 0 pwl(0 0 {t_ramp} {vcm})
vinp vinp_src 0 pwl(0 0 {t_ramp} {vcm + vin_fs*vref/2})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(0 0 {t_ramp} {vcm - vin_fs*vref/2})
rinn vinn_src vinn 50
.ic v(xint1.vbcm)=0

* CLOCK, POWER-DOWN AND RESET
* Reset falls at the same time as in int_reset, just after a rising clock edge.
vclk clk_src 0 pulse(0 {vdd} {t_ramp} 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 0 {t_ramp} {vdd} {t_release + 0.3n} {vdd} {t_release + 0.4n} 0)
rrst rst_src rst 1k

* BLOCKS
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xclk vdd 0 clk pd rst d p1 p1b p1d p1db p2 p2b p2d p2db pi pib sp spb sn snb
+ cclk rsti rstib ch chb satdsm_clockgen
xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi y2p y2n y1p y1n
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rsti rstib ibias1 pd bias_ok ch chb satdsm_int1
xint2 vdd 0 y1p y1n vrefp vrefn vcm vcmi y2p y2n
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rsti rstib ibias2 pd bias_ok satdsm_int2
xcmp vdd 0 y2p y2n cclk d db satdsm_comparator

* WIRE LOADS
cwy1p y1p 0 30f
cwy1n y1n 0 30f
cwy2p y2p 0 30f
cwy2n y2n 0 30f
cwvcmi vcmi 0 50f
cwd d 0 10f

.control
set num_threads=1
save v(y1p) v(y1n) v(vcm)
* reltol 1e-3 against the header's 1e-4, which halves the run's CPU time
option reltol=1e-3
tran 0.1n 1400n 0 1n uic
let cm1_wave = (v(y1p) + v(y1n))/2
* where valid would rise, four cycles after reset
meas tran cm1 avg cm1_wave from=1350n to=1400n
meas tran vcm_level avg v(vcm) from=1350n to=1400n
let cm1_error_mv = abs(cm1 - vcm_level)*1e3
echo "cm1_error_mv = $&cm1_error_mv"
.endc

.end
