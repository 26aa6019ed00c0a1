satdsm OTA gain and loop gain in the first integrator, for the modulator model

.param vshift={vcm - 0.19*vdd}
.param vedge=0.37

* SUPPLY
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vpd pd_src 0 0
rpd pd_src pd 1k
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 5

* CMFB STAND-IN
* The switched-capacitor CMFB cannot take part in .ac or .noise. Its sense capacitors
* stay, and a common-mode-only feedback holds the output common mode at vcm, so
* that the differential figures are taken at the intended operating point. Through
* 1 GOhm the gate leakage of the common-mode devices pulled the output common mode
* to 0.69 V at ff_hot and 0.43 V at ss_cold, so it drives cmfb through 1 MOhm.
.subckt model_cm outp outn cmfb vbcm vcm
xcsp outp cmfb cap_cmim w=11.55u l=11.55u
xcsn outn cmfb cap_cmim w=11.55u l=11.55u
cpsp outp 0 14f
cpsn outn 0 14f
cwcmfb cmfb 0 10f
ecm cdc 0 vol='10*(0.5*(v(outp)+v(outn))-v(vcm))+v(vbcm)'
rcm cdc cmfb 1meg noisy=0
.ends

* UNITY FEEDBACK
* The level shifts set the input common mode near vcmi and place the outputs at
* vcm +/- shift per side. The loop is broken at the outputs for Tian's method.
.subckt model_unity vdd pd vcm shift=0
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xota vdd 0 inp inn outp outn cmfb vbcm ibias1 pd 0 0 vdd satdsm_ota
xcm outp outn cmfb vbcm vcm model_cm
cloadp outp 0 1.3p
cloadn outn 0 1.3p
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0
vlsp fbp inn dc {vshift + shift}
vlsn fbn inp dc {vshift - shift}
.ends

* FIRST INTEGRATOR IN PHASE 2
* Cs1 from the input source to the virtual ground, Ci1 in feedback, the output loaded
* by the CMFB sense capacitors, Ci1's bottom plate and wiring, for the loop gain and
* so the feedback factor. Cs2 is off y1 in this phase. The closed switches are their
* on-resistances. Noiseless 10 MOhm resistors carry only the DC level. They act below
* about 8 kHz and change the loop gain at 100 kHz by 0.3%. With 100 MOhm the operating
* point did not converge at ss_cold and the gate leakage at ff_hot lifted the virtual
* ground by 50 mV.
.subckt model_integrator vdd pd vcm vinp vinn
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xota vdd 0 vgp vgn outp outn cmfb vbcm ibias1 pd 0 0 vdd satdsm_ota
xcm outp outn cmfb vbcm vcm model_cm
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0
xcsp gp vinp cap_cmim w=25.82u l=25.82u
xcsn gn vinn cap_cmim w=25.82u l=25.82u
cpap vinp 0 100f
cpan vinn 0 100f
rswp gp vgn 250 noisy=0
rswn gn vgp 250 noisy=0
cwgp gp 0 8f
cwgn gn 0 8f
xcip cgp cop cap_cmim w=36.51u l=36.51u
xcin cgn con cap_cmim w=36.51u l=36.51u
rcgp cgp vgn 150 noisy=0
rcgn cgn vgp 150 noisy=0
rcop cop fbp 150 noisy=0
rcon con fbn 150 noisy=0
cpcop cop 0 200f
cpcon con 0 200f
cwcgp cgp 0 6f
cwcgn cgn 0 6f
cwfbp fbp 0 45f
cwfbn fbn 0 45f
cwvgp vgp 0 10f
cwvgn vgn 0 10f
vlsp fbp lsp dc {vshift}
vlsn fbn lsn dc {vshift}
rdcp lsp vgn 10meg noisy=0
rdcn lsn vgp 10meg noisy=0
.ends

x0 vdd pd vcm model_unity shift=0
xhi vdd pd vcm model_unity shift={vedge}
xlo vdd pd vcm model_unity shift={-vedge}

vinp vinp_src 0 dc {vcm} ac 0
rinp vinp_src vinp 300 noisy=0
vinn vinn_src 0 dc {vcm} ac 0
rinn vinn_src vinn 300 noisy=0
xint vdd pd vcm vinp vinn model_integrator

* OPERATING POINT
* A stiffer common-mode stand-in also allows a false solution with cmfb far above
* the supply, so the outputs start at vcm and the bench rejects any other result.
.nodeset v(x0.outp)={vcm} v(x0.outn)={vcm} v(xhi.outp)={vcm + vedge} v(xhi.outn)={vcm - vedge}
.nodeset v(xlo.outp)={vcm - vedge} v(xlo.outn)={vcm + vedge} v(xint.outp)={vcm} v(xint.outn)={vcm}

* CAPACITOR CORNER
* One Cs1 alone, to read its value at this corner.
vcap cap_src 0 dc 0 ac 1
xcap cap_src 0 cap_cmim w=25.82u l=25.82u

.control
set num_threads=1
save v(x0.outp) v(x0.outn) v(x0.fbp) v(x0.fbn) v(xhi.outp) v(xhi.outn) v(xhi.fbp) v(xhi.fbn)
+ v(xlo.outp) v(xlo.outn) v(xlo.fbp) v(xlo.fbn) v(xint.outp) v(xint.outn) v(xint.fbp) v(xint.fbn)
+ v(xint.cop) v(xint.con) v(x0.inp) v(xint.vgp) v(x0.vcmi) i(vcap)
+ i(v.x0.vtp) i(v.x0.vtn) i(v.xhi.vtp) i(v.xhi.vtn) i(v.xlo.vtp) i(v.xlo.vtn) i(v.xint.vtp) i(v.xint.vtn)
op
set wr_singlescale
set wr_vecnames
wrdata model_op.dat v(x0.outp) v(x0.outn) v(xhi.outp) v(xhi.outn) v(xlo.outp) v(xlo.outn) v(xint.outp) v(xint.outn) v(x0.inp) v(xint.vgp) v(x0.vcmi)

* SIGNAL PATH AND VOLTAGE INJECTION
alter @v.x0.vtp[acmag]=1
alter @v.x0.vtn[acmag]=-1
alter @v.xhi.vtp[acmag]=1
alter @v.xhi.vtn[acmag]=-1
alter @v.xlo.vtp[acmag]=1
alter @v.xlo.vtn[acmag]=-1
alter @v.xint.vtp[acmag]=1
alter @v.xint.vtn[acmag]=-1
ac dec 10 10 10g
wrdata model_ac_voltage.dat v(x0.outp) v(x0.outn) v(x0.fbp) v(x0.fbn) v(xhi.outp) v(xhi.outn) v(xhi.fbp) v(xhi.fbn) v(xlo.outp) v(xlo.outn) v(xlo.fbp) v(xlo.fbn) v(xint.outp) v(xint.outn) v(xint.fbp) v(xint.fbn) i(vcap)

* CURRENT INJECTION
alter @v.x0.vtp[acmag]=0
alter @v.x0.vtn[acmag]=0
alter @v.xhi.vtp[acmag]=0
alter @v.xhi.vtn[acmag]=0
alter @v.xlo.vtp[acmag]=0
alter @v.xlo.vtn[acmag]=0
alter @v.xint.vtp[acmag]=0
alter @v.xint.vtn[acmag]=0
alter @i.x0.itp[acmag]=1
alter @i.x0.itn[acmag]=-1
alter @i.xhi.itp[acmag]=1
alter @i.xhi.itn[acmag]=-1
alter @i.xlo.itp[acmag]=1
alter @i.xlo.itn[acmag]=-1
alter @i.xint.itp[acmag]=1
alter @i.xint.itn[acmag]=-1
ac dec 10 10 10g
wrdata model_ac_current.dat i(v.x0.vtp) i(v.x0.vtn) i(v.xhi.vtp) i(v.xhi.vtn) i(v.xlo.vtp) i(v.xlo.vtn) i(v.xint.vtp) i(v.xint.vtn)

.endc

.end
