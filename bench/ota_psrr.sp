OTA differential supply rejection in unity feedback, both bias settings and chopper states

.param vshift=0.33

* SUPPLY
* The bias blocks share the rippled supply, as in the modulator.
vdd vdd 0 dc {vdd} ac 1
vpd pd 0 0
vref_cm vcmref 0 {vcm}
xbias0 vdd 0 pd vcmref ibias01 ibias02 vcmi0 bias_ok0 satdsm_bias
xbias1 vdd 0 pd vcmref ibias11 ibias12 vcmi1 bias_ok1 satdsm_bias

* DUT
* Unity differential feedback through a level shift standing for the charge on
* the integrating capacitors, and the CMFB as its continuous-time equivalent
* (sense capacitors, with the DC of the switched flying capacitors through 1 GOhm).
.subckt follower vdd pd vcmref ibias ch chb outp outn
xota vdd 0 inp inn outp outn cmfb vbcm ibias pd 0 ch chb satdsm_ota
cloadp outp 0 1p
cloadn outn 0 1p
vlsp outp inn dc {vshift}
vlsn outn inp dc {vshift}
xcsp cmfb outp cap_cmim w=11.55u l=11.55u
xcsn cmfb outn cap_cmim w=11.55u l=11.55u
cpcsp outp 0 14f
cpcsn outn 0 14f
cwcs cmfb 0 10f
ecm cdc 0 vol='0.5*(v(outp)+v(outn))-v(vcmref)+v(vbcm)'
rcm cdc cmfb 1g
.ends

* Full and half bias with the chopper straight (ch low), then crossed.
x1 vdd pd vcmref ibias01 0 vdd o1p o1n follower
x2 vdd pd vcmref ibias02 0 vdd o2p o2n follower
x3 vdd pd vcmref ibias11 vdd 0 o3p o3n follower
x4 vdd pd vcmref ibias12 vdd 0 o4p o4n follower

* OPERATING POINT
* Start values near the solution, as in ota_loop.
.nodeset v(o1p)={vcm} v(o1n)={vcm} v(x1.inp)={vcm-vshift} v(x1.inn)={vcm-vshift}
.nodeset v(x1.xota.o1p)=0.3 v(x1.xota.o1n)=0.3 v(x1.xota.o2p)={vdd-0.45} v(x1.xota.o2n)={vdd-0.45} v(x1.cmfb)={vdd-0.5}
.nodeset v(o2p)={vcm} v(o2n)={vcm} v(x2.inp)={vcm-vshift} v(x2.inn)={vcm-vshift}
.nodeset v(x2.xota.o1p)=0.3 v(x2.xota.o1n)=0.3 v(x2.xota.o2p)={vdd-0.45} v(x2.xota.o2n)={vdd-0.45} v(x2.cmfb)={vdd-0.5}
.nodeset v(o3p)={vcm} v(o3n)={vcm} v(x3.inp)={vcm-vshift} v(x3.inn)={vcm-vshift}
.nodeset v(x3.xota.o1p)=0.3 v(x3.xota.o1n)=0.3 v(x3.xota.o2p)={vdd-0.45} v(x3.xota.o2n)={vdd-0.45} v(x3.cmfb)={vdd-0.5}
.nodeset v(o4p)={vcm} v(o4n)={vcm} v(x4.inp)={vcm-vshift} v(x4.inn)={vcm-vshift}
.nodeset v(x4.xota.o1p)=0.3 v(x4.xota.o1n)=0.3 v(x4.xota.o2p)={vdd-0.45} v(x4.xota.o2n)={vdd-0.45} v(x4.cmfb)={vdd-0.5}

.save v(vdd) v(vcmref) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)

.control
set num_threads=1
op
ac lin 1 100k 100k

* REJECTION
let r1 = -db((v(o1p)-v(o1n))/v(vdd))
let r2 = -db((v(o2p)-v(o2n))/v(vdd))
let r3 = -db((v(o3p)-v(o3n))/v(vdd))
let r4 = -db((v(o4p)-v(o4n))/v(vdd))
let psrr1 = r1
let psrr2 = r2
let psrr3 = r3
let psrr4 = r4
let least12 = psrr1*(psrr1 le psrr2)+psrr2*(psrr1 gt psrr2)
let least34 = psrr3*(psrr3 le psrr4)+psrr4*(psrr3 gt psrr4)
let psrr = least12*(least12 le least34)+least34*(least12 gt least34)

* OPERATING POINT CHECK
* A copy whose operating point failed barely answers the supply, so its
* rejection would read high. Every copy's outputs must sit near vcm.
let off1 = abs((op1.v(o1p)+op1.v(o1n))/2-op1.v(vcmref))
let off2 = abs((op1.v(o2p)+op1.v(o2n))/2-op1.v(vcmref))
let off3 = abs((op1.v(o3p)+op1.v(o3n))/2-op1.v(vcmref))
let off4 = abs((op1.v(o4p)+op1.v(o4n))/2-op1.v(vcmref))
let good = (off1 lt 0.2)*(off2 lt 0.2)*(off3 lt 0.2)*(off4 lt 0.2)

if good > 0.5
  echo "psrr_db = $&psrr"
  echo "psrr_full_bias_straight_db = $&psrr1"
  echo "psrr_half_bias_straight_db = $&psrr2"
  echo "psrr_full_bias_crossed_db = $&psrr3"
  echo "psrr_half_bias_crossed_db = $&psrr4"
else
  echo "ota_psrr: operating point off, output common modes $&off1 $&off2 $&off3 $&off4 V from vcm"
end
.endc
.end
