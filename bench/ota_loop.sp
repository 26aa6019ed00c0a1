OTA differential and common-mode loop gain, unity feedback, both bias settings

.param cload=1p

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vref_cm vcmref 0 {vcm}

* LOOP
* The 0.33 V level shift stands for the charge that the integrating capacitors
* hold between the output (vcm) and the virtual ground (vcmi).
.subckt loop vdd pd vcmref ibias
xota vdd 0 inp inn outp outn cmfb vbcm ibias pd satdsm_ota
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
* First integrator's bias and second integrator's half bias, from bench sources.
ib1 vdd ibias1 20u
ib2 vdd ibias2 10u
x1 vdd pd vcmref ibias1 loop
x2 vdd pd vcmref ibias2 loop

.save v(x1.outp) v(x1.outn) v(x1.fbp) v(x1.fbn) v(x1.cs) v(x1.cmfb) i(v.x1.vtp) i(v.x1.vtn) i(v.x1.vtc)
.save v(x2.outp) v(x2.outn) v(x2.fbp) v(x2.fbn) v(x2.cs) v(x2.cmfb) i(v.x2.vtp) i(v.x2.vtn) i(v.x2.vtc)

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
alter @i.x1.itp[acmag]=1
alter @i.x1.itn[acmag]=-1
alter @i.x1.itc[acmag]=1
alter @i.x2.itp[acmag]=1
alter @i.x2.itn[acmag]=-1
alter @i.x2.itc[acmag]=1
ac dec 40 10 10g

* LOOP GAINS
* Tian's combination of the two runs; the differential one uses the difference
* of both halves, so the common-mode injection running beside it drops out.
let tv1 = -(ac1.v(x1.outp)-ac1.v(x1.outn))/(ac1.v(x1.fbp)-ac1.v(x1.fbn))
let il1 = (i(v.x1.vtn)-i(v.x1.vtp))/2
let ti1 = (1-il1)/il1
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tv2 = -(ac1.v(x2.outp)-ac1.v(x2.outn))/(ac1.v(x2.fbp)-ac1.v(x2.fbn))
let il2 = (i(v.x2.vtn)-i(v.x2.vtp))/2
let ti2 = (1-il2)/il2
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let tcv1 = -ac1.v(x1.cs)/ac1.v(x1.cmfb)
let tci1 = (1+i(v.x1.vtc))/(-i(v.x1.vtc))
let tc1 = (tcv1*tci1-1)/(tcv1+tci1+2)
let tcv2 = -ac1.v(x2.cs)/ac1.v(x2.cmfb)
let tci2 = (1+i(v.x2.vtc))/(-i(v.x2.vtc))
let tc2 = (tcv2*tci2-1)/(tcv2+tci2+2)

let db1 = db(t1)
let db2 = db(t2)
let dbc1 = db(tc1)
let dbc2 = db(tc2)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
let phc1 = 180/pi*cph(tc1)
let phc2 = 180/pi*cph(tc2)

* CROSSINGS
* Each crossing starts at zero, so that a failed measure leaves a visible zero.
let fu1 = 0
let fu2 = 0
let fc1 = 0
let fc2 = 0
meas ac fu1 when db1=0 fall=last
meas ac fu2 when db2=0 fall=last
meas ac fc1 when dbc1=0 fall=last
meas ac fc2 when dbc2=0 fall=last
meas ac p1 find ph1 at=fu1
meas ac p2 find ph2 at=fu2
meas ac pc1 find phc1 at=fc1
meas ac pc2 find phc2 at=fc2
meas ac g1 find db1 at=10
meas ac g2 find db2 at=10

* MARGINS
* Phase wrapped into -180..180 and taken as its distance from -180.
let w1 = p1-360*floor((p1+180)/360)
let w2 = p2-360*floor((p2+180)/360)
let wc1 = pc1-360*floor((pc1+180)/360)
let wc2 = pc2-360*floor((pc2+180)/360)
let m1 = (180-abs(w1))*(fu1 gt 0)
let m2 = (180-abs(w2))*(fu2 gt 0)
let mc1 = (180-abs(wc1))*(fc1 gt 0)
let mc2 = (180-abs(wc2))*(fc2 gt 0)
let pm = m1*(m1 le m2)+m2*(m1 gt m2)
let cm_pm = mc1*(mc1 le mc2)+mc2*(mc1 gt mc2)
let gbw = fu1/1e6
let gain = g1*(g1 le g2)+g2*(g1 gt g2)
let gbw_half = fu2/1e6
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $&gain"
echo "pm_full_bias_deg = $&m1"
echo "pm_half_bias_deg = $&m2"
echo "cm_pm_full_bias_deg = $&mc1"
echo "cm_pm_half_bias_deg = $&mc2"
echo "gbw_half_bias_mhz = $&gbw_half"
.endc
.end
