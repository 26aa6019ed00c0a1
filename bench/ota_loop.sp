OTA differential and common-mode loop gain in unity feedback, both bias settings and chopper states

.param cload=1p

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vref_cm vcmref 0 {vcm}

* BIAS
* Each bias block feeds one full-bias and one half-bias copy, as in the modulator.
xbias0 vdd 0 pd vcmref ibias01 ibias02 vcmi0 bias_ok0 satdsm_bias
xbias1 vdd 0 pd vcmref ibias11 ibias12 vcmi1 bias_ok1 satdsm_bias

* LOOP
* The 0.33 V level shift stands for the charge that the integrating capacitors
* hold between the output (vcm) and the virtual ground (vcmi). Trim is low, so
* the replica sets vbcm.
.subckt loop vdd pd vcmref ibias ch chb
xota vdd 0 inp inn outp outn cmfb vbcm ibias pd 0 ch chb satdsm_ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* differential break at the outputs
vtp fbp outp dc 0 ac 1
vtn fbn outn dc 0 ac -1
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0
vlsp fbp inn dc 0.33
vlsn fbn inp dc 0.33

* continuous-time equivalent of the CMFB
* The sense capacitors are those of the CMFB cell. The flying capacitors only
* set the DC, which ecm and 1 GOhm give here (cmfb = vbcm + output common mode - vcm).
xcsp cs outp cap_cmim w=11.55u l=11.55u
xcsn cs outn cap_cmim w=11.55u l=11.55u
cpcsp outp 0 14f
cpcsn outn 0 14f
cwcs cs 0 10f
ecm cdc 0 vol='0.5*(v(outp)+v(outn))-v(vcmref)+v(vbcm)'
rcm cdc cs 1g

* common-mode break at the control pin
vtc cmfb cs dc 0 ac 1
itc 0 cs dc 0 ac 0
.ends

* DEVICES UNDER TEST
* Full and half bias with the chopper straight (ch low), then crossed.
x1 vdd pd vcmref ibias01 0 vdd loop
x2 vdd pd vcmref ibias02 0 vdd loop
x3 vdd pd vcmref ibias11 vdd 0 loop
x4 vdd pd vcmref ibias12 vdd 0 loop

* OPERATING POINT
* Start values near the solution. Without them the operating point failed at ss_cold.
.nodeset v(x1.outp)={vcm} v(x1.outn)={vcm} v(x1.inp)={vcm-0.33} v(x1.inn)={vcm-0.33}
.nodeset v(x1.xota.o1p)=0.3 v(x1.xota.o1n)=0.3 v(x1.xota.o2p)={vdd-0.45} v(x1.xota.o2n)={vdd-0.45} v(x1.cs)={vdd-0.5}
.nodeset v(x2.outp)={vcm} v(x2.outn)={vcm} v(x2.inp)={vcm-0.33} v(x2.inn)={vcm-0.33}
.nodeset v(x2.xota.o1p)=0.3 v(x2.xota.o1n)=0.3 v(x2.xota.o2p)={vdd-0.45} v(x2.xota.o2n)={vdd-0.45} v(x2.cs)={vdd-0.5}
.nodeset v(x3.outp)={vcm} v(x3.outn)={vcm} v(x3.inp)={vcm-0.33} v(x3.inn)={vcm-0.33}
.nodeset v(x3.xota.o1p)=0.3 v(x3.xota.o1n)=0.3 v(x3.xota.o2p)={vdd-0.45} v(x3.xota.o2n)={vdd-0.45} v(x3.cs)={vdd-0.5}
.nodeset v(x4.outp)={vcm} v(x4.outn)={vcm} v(x4.inp)={vcm-0.33} v(x4.inn)={vcm-0.33}
.nodeset v(x4.xota.o1p)=0.3 v(x4.xota.o1n)=0.3 v(x4.xota.o2p)={vdd-0.45} v(x4.xota.o2n)={vdd-0.45} v(x4.cs)={vdd-0.5}

.save v(x1.outp) v(x1.outn) v(x1.fbp) v(x1.fbn) v(x1.cs) v(x1.cmfb) i(v.x1.vtp) i(v.x1.vtn) i(v.x1.vtc)
.save v(x2.outp) v(x2.outn) v(x2.fbp) v(x2.fbn) v(x2.cs) v(x2.cmfb) i(v.x2.vtp) i(v.x2.vtn) i(v.x2.vtc)
.save v(x3.outp) v(x3.outn) v(x3.fbp) v(x3.fbn) v(x3.cs) v(x3.cmfb) i(v.x3.vtp) i(v.x3.vtn) i(v.x3.vtc)
.save v(x4.outp) v(x4.outn) v(x4.fbp) v(x4.fbn) v(x4.cs) v(x4.cmfb) i(v.x4.vtp) i(v.x4.vtn) i(v.x4.vtc)

.control
set num_threads=1
* VOLTAGE INJECTION
ac dec 40 10 10g

* CURRENT INJECTION
alter @v.x1.vtp[acmag]=0
alter @v.x1.vtn[acmag]=0
alter @v.x1.vtc[acmag]=0
alter @v.x2.vtp[acmag]=0
alter @v.x2.vtn[acmag]=0
alter @v.x2.vtc[acmag]=0
alter @v.x3.vtp[acmag]=0
alter @v.x3.vtn[acmag]=0
alter @v.x3.vtc[acmag]=0
alter @v.x4.vtp[acmag]=0
alter @v.x4.vtn[acmag]=0
alter @v.x4.vtc[acmag]=0
alter @i.x1.itp[acmag]=1
alter @i.x1.itn[acmag]=-1
alter @i.x1.itc[acmag]=1
alter @i.x2.itp[acmag]=1
alter @i.x2.itn[acmag]=-1
alter @i.x2.itc[acmag]=1
alter @i.x3.itp[acmag]=1
alter @i.x3.itn[acmag]=-1
alter @i.x3.itc[acmag]=1
alter @i.x4.itp[acmag]=1
alter @i.x4.itn[acmag]=-1
alter @i.x4.itc[acmag]=1
ac dec 40 10 10g

* LOOP GAINS
* Tian's combination of the two runs. The differential one uses the difference
* of both halves, so the common-mode injection beside it drops out.
let tv1 = -(ac1.v(x1.outp)-ac1.v(x1.outn))/(ac1.v(x1.fbp)-ac1.v(x1.fbn))
let il1 = (i(v.x1.vtn)-i(v.x1.vtp))/2
let ti1 = (1-il1)/il1
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tcv1 = -ac1.v(x1.cs)/ac1.v(x1.cmfb)
let tci1 = (1+i(v.x1.vtc))/(-i(v.x1.vtc))
let tc1 = (tcv1*tci1-1)/(tcv1+tci1+2)
let tv2 = -(ac1.v(x2.outp)-ac1.v(x2.outn))/(ac1.v(x2.fbp)-ac1.v(x2.fbn))
let il2 = (i(v.x2.vtn)-i(v.x2.vtp))/2
let ti2 = (1-il2)/il2
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let tcv2 = -ac1.v(x2.cs)/ac1.v(x2.cmfb)
let tci2 = (1+i(v.x2.vtc))/(-i(v.x2.vtc))
let tc2 = (tcv2*tci2-1)/(tcv2+tci2+2)
let tv3 = -(ac1.v(x3.outp)-ac1.v(x3.outn))/(ac1.v(x3.fbp)-ac1.v(x3.fbn))
let il3 = (i(v.x3.vtn)-i(v.x3.vtp))/2
let ti3 = (1-il3)/il3
let t3 = (tv3*ti3-1)/(tv3+ti3+2)
let tcv3 = -ac1.v(x3.cs)/ac1.v(x3.cmfb)
let tci3 = (1+i(v.x3.vtc))/(-i(v.x3.vtc))
let tc3 = (tcv3*tci3-1)/(tcv3+tci3+2)
let tv4 = -(ac1.v(x4.outp)-ac1.v(x4.outn))/(ac1.v(x4.fbp)-ac1.v(x4.fbn))
let il4 = (i(v.x4.vtn)-i(v.x4.vtp))/2
let ti4 = (1-il4)/il4
let t4 = (tv4*ti4-1)/(tv4+ti4+2)
let tcv4 = -ac1.v(x4.cs)/ac1.v(x4.cmfb)
let tci4 = (1+i(v.x4.vtc))/(-i(v.x4.vtc))
let tc4 = (tcv4*tci4-1)/(tcv4+tci4+2)
set wr_singlescale
set wr_vecnames
wrdata ota_loop.dat t1 t2 t3 t4 tc1 tc2 tc3 tc4
.endc
.end
