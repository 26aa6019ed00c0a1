Common-mode step response of the first OTA with its switched-capacitor CMFB

.param ys=0.37

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vcmsrc vcmx 0 {vcm}
rvcm vcmx vcm 50

* CLOCKS, RESET AND TRIM
* As in cm_swing: p1 is high at time zero and in 151 to 173 ns. The CMFB runs out
* of reset from the start.
vp1 p1x 0 pulse({vdd} 0 23n 0.2n 0.2n 27.6n 50n)
vp1b p1bx 0 pulse(0 {vdd} 23n 0.2n 0.2n 27.6n 50n)
vp2 p2x 0 pulse(0 {vdd} 24.6n 0.2n 0.2n 24.6n 50n)
vp2b p2bx 0 pulse({vdd} 0 24.6n 0.2n 0.2n 24.6n 50n)
vtrim trimx 0 pwl(0 0 5n 0 5.2n {vdd})
rp1 p1x p1 200
rp1b p1bx p1b 200
rp2 p2x p2 200
rp2b p2bx p2b 200
rtrim trimx trim 200
vrst rst 0 0
vrstb rstb 0 {vdd}

* BLOCKS
xbias vdd 0 pd ibias1 ibias2 vcmi bias_ok satdsm_bias
xota vdd 0 vgp vgn outp outn cmfb vbcm ibias1 pd trim 0 vdd satdsm_ota
xservo vdd 0 cmfb vbcm ibias1 trim pd satdsm_cmservo
xcmfb vdd 0 outp outn vcm vbcm cmfb p1 p1b p2 p2b rst rstb satdsm_cmfb

* HOLDING NETWORK
* As in cm_swing, outputs at vcm +/- ys.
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
rbleed cmfb vbcm 100meg
.ic v(outp)={vcm+ys} v(outn)={vcm-ys}

* COMMON-MODE KICK
* 50 fF on each output, stepped by the supply 8 ns into p1, lifts both outputs
* by about 20 mV. The CMFB holds the charge on cmfb, so the outputs must come
* back to where they were.
vkick kickx 0 pwl(0 0 159n 0 159.2n {vdd})
rkick kickx kick 200
xkp kick outp cap_cmim w=5.77u l=5.77u
xkn kick outn cap_cmim w=5.77u l=5.77u

.save v(outp) v(outn)
.tran 0.1n 173n

.control
set num_threads=1
run
let cm = (v(outp) + v(outn))/2
meas tran cm_before find cm at=158n
let err = cm - cm_before
let err_size = abs(err)
meas tran err_peak max err from=159n to=173n
meas tran err_under min err from=159n to=173n
* last exit from the 1 mV band before p1 ends
meas tran t_settled when err_size=1m cross=last from=159n to=172.9n
let settle_ns = (t_settled - 159n)*1e9
let peak_mv = err_peak*1e3
let overshoot_pct = 100*abs(err_under)/err_peak
echo "kick_mv = $&peak_mv"
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
