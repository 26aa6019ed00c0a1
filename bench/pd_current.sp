satdsm supply currents in power-down with the clock running

.include ../spice/satdsm.spice

* SUPPLIES AND REFERENCES
* Every source ramps from zero with power-down high, and the run starts there (uic). At
* ss, -20 C no operating point in power-down converged, and the transient that ngspice falls
* back on starts from no known state. A 100 ns ramp stopped with "timestep too small" at ss,
* -20 C, 1.08 V with bcs passives. The clock starts once the start-up has died away.
.param t_ramp=1u
.param t_clock=100u
vdda vdda_src 0 pwl(0 0 {t_ramp} {vdd})
rdda vdda_src vdda 0.5
vddd vddd_src 0 pwl(0 0 {t_ramp} {vdd})
rddd vddd_src vddd 0.5
vrefp vrefp_src 0 pwl(0 0 {t_ramp} {vcm + vref/2})
rrefp vrefp_src vrefp 5
vrefn vrefn_src 0 pwl(0 0 {t_ramp} {vcm - vref/2})
rrefn vrefn_src vrefn 5
vcm vcm_src 0 pwl(0 0 {t_ramp} {vcm})
rcm vcm_src vcm 5
vinp vinp_src 0 pwl(0 0 {t_ramp} {vcm})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(0 0 {t_ramp} {vcm})
rinn vinn_src vinn 50

* CLOCK RUNNING, POWER-DOWN HELD
vclk clk_src 0 pulse(0 {vdd} {t_clock} 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd})
rpd pd_src pd 1k

xdut vdda vddd 0 vinp vinn vrefp vrefn vcm clk pd dout valid satdsm
cdout dout 0 50f
cvalid valid 0 50f

.control
set num_threads=1
save i(vdda) i(vddd)
* The step may grow to 1 us while the circuit sits still, and the clock edges set it after.
tran 1n 100.6u 0 1u uic

* START-UP DIED AWAY
meas tran idda_early avg i(vdda) from=60u to=80u
meas tran idda_late avg i(vdda) from=80u to=100u
let drift_ua = abs(idda_late - idda_early)*1e6

* CLOCK RUNNING
* six cycles after the first six
meas tran idda avg i(vdda) from=100.3u to=100.6u
meas tran iddd avg i(vddd) from=100.3u to=100.6u
let idd_ua = abs(idda)*1e6
let iddd_ua = abs(iddd)*1e6
let t_end = time[length(time) - 1]
if t_end < 100.5e-6
  echo "pd_current: the run stopped at $&t_end s"
else
  if drift_ua < 0.01
    echo "idd_ua = $&idd_ua"
    echo "iddd_ua = $&iddd_ua"
  else
    echo "pd_current: the analog supply current still drifts by $&drift_ua uA with the clock stopped"
  end
end
.endc

.end
