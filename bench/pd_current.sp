satdsm analog supply current in power-down with the clock running

.include ../spice/satdsm.spice

* SUPPLIES AND REFERENCES
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vddd vddd_src 0 {vdd}
rddd vddd_src vddd 0.5
vrefp vrefp_src 0 {vcm + vref/2}
rrefp vrefp_src vrefp 5
vrefn vrefn_src 0 {vcm - vref/2}
rrefn vrefn_src vrefn 5
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 5
vinp vinp_src 0 {vcm}
rinp vinp_src vinp 50
vinn vinn_src 0 {vcm}
rinn vinn_src vinn 50

* CLOCK RUNNING, POWER-DOWN HELD
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vpd pd_src 0 {vdd}
rpd pd_src pd 1k

xdut vdda vddd 0 vinp vinn vrefp vrefn vcm clk pd dout valid satdsm
cdout dout 0 50f
cvalid valid 0 50f

.control
set num_threads=1
save i(vdda) v(clk)
* The run starts from the power-down operating point, so six whole clock cycles
* after the first few give the average.
* the step is capped at 2 ns, since ngspice caps it at the print step otherwise
tran 0.1n 0.6u 0 2n
meas tran idda avg i(vdda) from=0.3u to=0.6u
let idd_ua = -idda*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
