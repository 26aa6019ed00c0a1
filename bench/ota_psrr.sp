OTA differential supply rejection in unity feedback, both bias settings

.param vshift=0.33

* SUPPLY
vdd vdd 0 dc {vdd} ac 1
vpd pd 0 0
vref_cm vcmref 0 {vcm}

* DUT
* Unity differential feedback through a level shift standing for the charge on
* the integrating capacitors, and the CMFB as its continuous-time equivalent
* (sense capacitors, with the DC of the switched flying capacitors through 1 GOhm).
.subckt follower vdd pd vcmref ibias outp outn
xota vdd 0 inp inn outp outn cmfb vbcm ibias pd satdsm_ota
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

ib1 vdd ibias1 20u
ib2 vdd ibias2 10u
x1 vdd pd vcmref ibias1 o1p o1n follower
x2 vdd pd vcmref ibias2 o2p o2n follower

.save v(vdd) v(o1p) v(o1n) v(o2p) v(o2n)

.control
set num_threads=1
ac dec 10 1k 100meg
let r1 = -db((v(o1p)-v(o1n))/v(vdd))
let r2 = -db((v(o2p)-v(o2n))/v(vdd))
let psrr1 = 0
let psrr2 = 0
meas ac psrr1 find r1 at=100k
meas ac psrr2 find r2 at=100k
let psrr = psrr1*(psrr1 le psrr2)+psrr2*(psrr1 gt psrr2)
echo "psrr_db = $&psrr"
echo "psrr_full_bias_db = $&psrr1"
echo "psrr_half_bias_db = $&psrr2"
.endc
.end
