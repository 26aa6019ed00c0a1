OTA and switched-capacitor CMFB in the reset loop, control node started at each rail

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vcmsrc vcmx 0 {vcm}
rvcm vcmx vcm 50

* CLOCK PHASES, RESET AND TRIM
* 20 MHz, p1 while CLK is high, 1.4 and 1.2 ns gaps, 0.2 ns edges through 200 Ohm.
* p1 is high at time zero, so every flying capacitor has a DC path in the
* operating point. trim rises after six cycles, as BIAS_OK would after power-down
* release: until then the replica holds vbcm, and the servo does not follow cmfb
* to the rail. The 20 cycles are counted from the start, not from trim.
vp1 p1x 0 pulse({vdd} 0 23n 0.2n 0.2n 27.6n 50n)
vp1b p1bx 0 pulse(0 {vdd} 23n 0.2n 0.2n 27.6n 50n)
vp2 p2x 0 pulse(0 {vdd} 24.6n 0.2n 0.2n 24.6n 50n)
vp2b p2bx 0 pulse({vdd} 0 24.6n 0.2n 0.2n 24.6n 50n)
vrst rstx 0 {vdd}
vrstb rstbx 0 0
vtrim trimx 0 pwl(0 0 300n 0 300.2n {vdd})
rp1 p1x p1 200
rp1b p1bx p1b 200
rp2 p2x p2 200
rp2b p2bx p2b 200
rrst rstx rst 200
rrstb rstbx rstb 200
rtrim trimx trim 200

* RESET LOOP
* As in the integrator: the OTA closes through level-shift capacitors that a
* flying pair refreshes to vcm - vcmi, the sampling capacitors hang on the
* virtual grounds and the next stage loads the outputs. Each loop has a bias
* block of its own.
.subckt resetloop vdd pd vcm trim p1 p1b p2 p2b rst rstb outp outn cmfb
xbias vdd 0 pd vcm ibias ibias2 vcmi bias_ok satdsm_bias
xota vdd 0 vgp vgn outp outn cmfb vbcm ibias pd trim 0 vdd satdsm_ota
xservo vdd 0 cmfb vbcm ibias trim pd satdsm_cmservo
xcmfb vdd 0 outp outn vcm vbcm cmfb p1 p1b p2 p2b rst rstb satdsm_cmfb

xlsp vgn outp cap_cmim w=11.55u l=11.55u
xlsn vgp outn cap_cmim w=11.55u l=11.55u
cplsp outp 0 14f
cplsn outn 0 14f

xrfp fgp fop cap_cmim w=11.55u l=11.55u
xrfn fgn fon cap_cmim w=11.55u l=11.55u
cpfop fop 0 14f
cpfon fon 0 14f
xfgp1 fgp p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xfgn1 fgn p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xfgp2 fgp p2 vgn 0 sg13_lv_nmos w=1u l=0.13u
xfgn2 fgn p2 vgp 0 sg13_lv_nmos w=1u l=0.13u
xfop1n vcm p1 fop 0 sg13_lv_nmos w=1u l=0.13u
xfop1p vcm p1b fop vdd sg13_lv_pmos w=2u l=0.13u
xfon1n vcm p1 fon 0 sg13_lv_nmos w=1u l=0.13u
xfon1p vcm p1b fon vdd sg13_lv_pmos w=2u l=0.13u
xfop2n outp p2 fop 0 sg13_lv_nmos w=1u l=0.13u
xfop2p outp p2b fop vdd sg13_lv_pmos w=2u l=0.13u
xfon2n outn p2 fon 0 sg13_lv_nmos w=1u l=0.13u
xfon2p outn p2b fon vdd sg13_lv_pmos w=2u l=0.13u

xsgp vgp 0 cap_cmim w=25.82u l=25.82u
xsgn vgn 0 cap_cmim w=25.82u l=25.82u
xnsp outp 0 cap_cmim w=18.26u l=18.26u
xnsn outn 0 cap_cmim w=18.26u l=18.26u

* Bleed resistors only give the operating point a DC path; their time constant is milliseconds.
rbgp vgp vcmi 1g
rbgn vgn vcmi 1g

cwvgp vgp 0 10f
cwvgn vgn 0 10f
cwop outp 0 15f
cwon outn 0 15f
.ends

xlow vdd pd vcm trim p1 p1b p2 p2b rst rstb olp oln cmlow resetloop
xhigh vdd pd vcm trim p1 p1b p2 p2b rst rstb ohp ohn cmhigh resetloop

* The virtual grounds reach DC only through capacitors, and the OTA is open at DC,
* so the operating point has no solution unless they and the outputs start at a
* level. Without these ngspice fell back on a transient operating point.
.ic v(cmlow)=0 v(cmhigh)={vdd}
+ v(xlow.vgp)=0.44 v(xlow.vgn)=0.44 v(xhigh.vgp)=0.44 v(xhigh.vgn)=0.44
+ v(olp)={vcm} v(oln)={vcm} v(ohp)={vcm} v(ohn)={vcm}

.save v(olp) v(oln) v(ohp) v(ohn) v(vcm)

* the step is capped at 1 ns, since ngspice caps it at the print step otherwise
.tran 0.1n 1u 0 1n

.control
set num_threads=1
option reltol=1e-3
run
let cm_low_wave = (v(olp) + v(oln))/2 - v(vcm)
let cm_high_wave = (v(ohp) + v(ohn))/2 - v(vcm)
* the 20th cycle
meas tran cm_low avg cm_low_wave from=950n to=1000n
meas tran cm_high avg cm_high_wave from=950n to=1000n
let cm_error_low_mv = abs(cm_low)*1e3
let cm_error_high_mv = abs(cm_high)*1e3
echo "cm_error_low_mv = $&cm_error_low_mv"
echo "cm_error_high_mv = $&cm_error_high_mv"
.endc
.end
