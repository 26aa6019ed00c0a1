satdsm reset and release of both integrators

.param vin_fs=0.3
.param t_release=1200n

.include ../spice/satdsm_int1.spice
.include ../spice/satdsm_int2.spice

* SUPPLY AND REFERENCES
* Supply, references and inputs ramp up from zero with power-down held and the run
* starts from that state (uic), as in the other integrator benches.
* Supply and references are stiff, as from decoupling at the pins: with 0.5 or 5 Ohm
* in series, runs stopped with "timestep too small" at those nodes.
.param t_ramp=200n
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vrefp vrefp 0 pwl(0 0 {t_ramp} {vcm + vref/2})
vrefn vrefn 0 pwl(0 0 {t_ramp} {vcm - vref/2})
vcm vcm 0 pwl(0 0 {t_ramp} {vcm})
vinp vinp_src 0 pwl(0 0 {t_ramp} {vcm + vin_fs*vref/2})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(0 0 {t_ramp} {vcm - vin_fs*vref/2})
rinn vinn_src vinn 50

* CLOCK, POWER-DOWN AND RESET
* Reset falls just after a rising clock edge, as the sequencer's register drives it.
* It falls 900 ns after power-down, about 0.6 us after BIAS_OK hands vbcm from the
* replica to the servo, so the common-mode loop has less time here than behind
* the sequencer's 20 cycles.
vclk clk_src 0 pulse(0 {vdd} {t_ramp} 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} 300n {vdd} 301n 0)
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
save v(y1p) v(y1n) v(y2p) v(y2n) v(vcm)
* reltol 1e-3 against the header's 1e-4, which halves the run's CPU time
option reltol=1e-3
tran 0.1n 1400n 0 1n uic
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let y1_size = abs(y1)
let y2_size = abs(y2)
let cm1_wave = (v(y1p) + v(y1n))/2
let cm2_wave = (v(y2p) + v(y2n))/2
* states at the end of reset, then at the point where valid would rise, four cycles on
meas tran y1_held avg y1 from=1150n to=1199n
meas tran y2_held avg y2 from=1150n to=1199n
meas tran y1_peak max y1_size from=1200n to=1400n
meas tran y2_peak max y2_size from=1200n to=1400n
meas tran cm1 avg cm1_wave from=1350n to=1400n
meas tran cm2 avg cm2_wave from=1350n to=1400n
meas tran vcm_level avg v(vcm) from=1350n to=1400n
let held_y1_mv = abs(y1_held)*1e3
let held_y2_mv = abs(y2_held)*1e3
let peak_y1_mv = y1_peak*1e3
let peak_y2_mv = y2_peak*1e3
let cm1_error_mv = abs(cm1 - vcm_level)*1e3
let cm2_error_mv = abs(cm2 - vcm_level)*1e3
echo "held_y1_mv = $&held_y1_mv"
echo "held_y2_mv = $&held_y2_mv"
echo "peak_y1_mv = $&peak_y1_mv"
echo "peak_y2_mv = $&peak_y2_mv"
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
.endc

.end
