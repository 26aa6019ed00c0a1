Common-mode step response of the first OTA with its switched-capacitor CMFB

.param ys=0.37
.param t_release=402n
.param t_kick=859n
.param t_end=873n

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vcmsrc vcmx 0 {vcm}

* CLOCKS, RESET AND TRIM
* As in cm_swing: p1 is high at time zero and in 851 to 873 ns. The servo and the CMFB
* settle in reset, which falls at 402 ns, and the kick comes 8 ns into p1 once the
* common mode has settled for 450 ns.
vp1 p1x 0 pulse({vdd} 0 23n 0.2n 0.2n 27.6n 50n)
vp1b p1bx 0 pulse(0 {vdd} 23n 0.2n 0.2n 27.6n 50n)
vp2 p2x 0 pulse(0 {vdd} 24.6n 0.2n 0.2n 24.6n 50n)
vp2b p2bx 0 pulse({vdd} 0 24.6n 0.2n 0.2n 24.6n 50n)
vrst rstx 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.2n} 0)
vrstb rstbx 0 pwl(0 0 {t_release} 0 {t_release+0.2n} {vdd})
vtrim trimx 0 pwl(0 0 5n 0 5.2n {vdd})

* COMMON-MODE KICK
* 50 fF on each output, stepped by the supply, lifts both outputs by about 15 mV.
* The held copy gets no kick, and the response is the difference of the two, because
* the switched CMFB moves the common mode within each phase as well.
vkick kickx 0 pwl(0 0 {t_kick} 0 {t_kick+0.2n} {vdd})
vhold holdx 0 0

* OTA, SERVO, CMFB AND HOLDING NETWORK
* The holding network is cm_swing's, outputs at vcm +/- ys. Each copy has its own
* bias, and its own 200 Ohm drivers from the shared ideal sources.
.subckt cmstep vdd pd vcmx p1x p1bx p2x p2bx rstx rstbx trimx kickx outp outn
rp1 p1x p1 200
rp1b p1bx p1b 200
rp2 p2x p2 200
rp2b p2bx p2b 200
rrst rstx rst 200
rrstb rstbx rstb 200
rtrim trimx trim 200
rvcm vcmx vcm 50
rkick kickx kick 200
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xota vdd 0 vgp vgn outp outn cmfb vbcm ibias1 pd trim 0 vdd satdsm_ota
xservo vdd 0 cmfb vbcm ibias1 trim pd satdsm_cmservo
xcmfb vdd 0 outp outn vcm vbcm cmfb p1 p1b p2 p2b rst rstb satdsm_cmfb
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
xkp kick outp cap_cmim w=5.77u l=5.77u
xkn kick outn cap_cmim w=5.77u l=5.77u
.ends

xkicked vdd pd vcmx p1x p1bx p2x p2bx rstx rstbx trimx kickx kop kon cmstep
xheld vdd pd vcmx p1x p1bx p2x p2bx rstx rstbx trimx holdx hop hon cmstep
.ic v(kop)={vcm+ys} v(kon)={vcm-ys} v(hop)={vcm+ys} v(hon)={vcm-ys}

.save v(kop) v(kon) v(hop) v(hon)
* The step is capped at 0.2 ns, since ngspice caps it at the print step otherwise.
* Both copies share every time point, so their difference carries little of the
* solver's error, and reltol is 1e-3 against the header's 1e-4.
.tran 0.1n {t_end} 0 0.2n

.control
set num_threads=1
option reltol=1e-3
run
let err = (v(kop) + v(kon))/2 - (v(hop) + v(hon))/2
let err_size = abs(err)
meas tran err_before find err at=858n
meas tran err_peak max err from=859n to=873n
meas tran err_under min err from=859n to=873n
* last exit from the 1 mV band before p1 ends
meas tran t_settled when err_size=1m cross=last from=859n to=872.9n
let settle_ns = (t_settled - 859n)*1e9
let peak_mv = err_peak*1e3
let before_mv = abs(err_before)*1e3
* the undershoot is the part of the return below zero, none if it stays above
let under = (abs(err_under) - err_under)/2
let overshoot_pct = 100*under/err_peak
echo "before_mv = $&before_mv"
echo "kick_mv = $&peak_mv"
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
.endc

.end
