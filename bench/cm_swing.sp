First OTA output common mode with the outputs held 0.37 V apart per side

.param ys=0.37
.param t_release=402n
.param t_stop=900n

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vcmsrc vcmx 0 {vcm}
rvcm vcmx vcm 50

* CLOCKS, RESET AND TRIM
* 20 MHz, p1 while CLK is high, 1.4 and 1.2 ns gaps, 0.2 ns edges through 200 Ohm.
* p1 is high at time zero, so the flying capacitors have a DC path in the operating
* point. Reset falls inside p1, as the sequencer releases it just after CLK rises.
vp1 p1x 0 pulse({vdd} 0 23n 0.2n 0.2n 27.6n 50n)
vp1b p1bx 0 pulse(0 {vdd} 23n 0.2n 0.2n 27.6n 50n)
vp2 p2x 0 pulse(0 {vdd} 24.6n 0.2n 0.2n 24.6n 50n)
vp2b p2bx 0 pulse({vdd} 0 24.6n 0.2n 0.2n 24.6n 50n)
vrst rstx 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.2n} 0)
vrstb rstbx 0 pwl(0 0 {t_release} 0 {t_release+0.2n} {vdd})
vtrim trimx 0 pwl(0 0 5n 0 5.2n {vdd})
rp1 p1x p1 200
rp1b p1bx p1b 200
rp2 p2x p2 200
rp2b p2bx p2b 200
rrst rstx rst 200
rrstb rstbx rstb 200
rtrim trimx trim 200

* BLOCKS
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xota vdd 0 vgp vgn outp outn cmfb vbcm ibias1 pd trim 0 vdd satdsm_ota
xservo vdd 0 cmfb vbcm ibias1 trim pd satdsm_cmservo
xcmfb vdd 0 outp outn vcm vbcm cmfb p1 p1b p2 p2b rst rstb satdsm_cmfb

* HOLDING NETWORK
* Inverting gain of one with matched R and C arms, so the outputs sit at
* vcm +/- ys from the operating point on and the virtual grounds at 0.22 V.
* The loads are the first integrator's sampling capacitors and the second
* integrator's input.
vsp spx 0 {0.44-vcm-ys}
vsn snx 0 {0.44-vcm+ys}
xcfp vgn outp cap_cmim w=11.55u l=11.55u
xcfn vgp outn cap_cmim w=11.55u l=11.55u
xcip spx vgn cap_cmim w=11.55u l=11.55u
xcin snx vgp cap_cmim w=11.55u l=11.55u
rfp outp vgn 200k
rfn outn vgp 200k
rip spx vgn 200k
rin snx vgp 200k
xsgp vgp 0 cap_cmim w=25.82u l=25.82u
xsgn vgn 0 cap_cmim w=25.82u l=25.82u
xnsp outp 0 cap_cmim w=18.26u l=18.26u
xnsn outn 0 cap_cmim w=18.26u l=18.26u
cwvgp vgp 0 10f
cwvgn vgn 0 10f

* START
* The operating point runs with trim low, so the replica sets vbcm, and the bleed
* gives cmfb the same value. With the outputs at their held levels the sense
* capacitors then start at the charge that the flying capacitors bring, and the
* servo and the CMFB settle in reset, with its fast refresh, before the release.
* The bleed's time constant is 40 us.
rbleed cmfb vbcm 100meg
.ic v(outp)={vcm+ys} v(outn)={vcm-ys}

.save v(outp) v(outn) v(vcm)
* The step is capped at 1 ns, since ngspice caps it at the print step otherwise, and
* reltol is 1e-3 against the header's 1e-4. Both moved the figures at tt by under
* 0.2 mV and cut the run's CPU time by 4.6 times.
.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
option reltol=1e-3
run
let cm_wave = (v(outp) + v(outn))/2 - v(vcm)
let t_end = time[length(time)-1]
let t_last = t_end - 100n
let t_prior = t_end - 300n
let t_prior_end = t_end - 200n
* last two cycles, and two cycles 200 ns before them
meas tran cm_last avg cm_wave from=$&t_last to=$&t_end
meas tran cm_prior avg cm_wave from=$&t_prior to=$&t_prior_end
let cm_error_mv = abs(cm_last)*1e3
let cm_drift_mv = abs(cm_last - cm_prior)*1e3
echo "cm_error_mv = $&cm_error_mv"
echo "cm_drift_mv = $&cm_drift_mv"
.endc
.end
