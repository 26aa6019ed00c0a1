* GATES
.subckt satdsm_bias_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* Inverting Schmitt trigger
.subckt satdsm_bias_schmitt a y vdd vss
xn1 m a vss vss sg13_lv_nmos w=0.5u l=0.13u
xn2 y a m vss sg13_lv_nmos w=0.5u l=0.13u
xn3 vdd y m vss sg13_lv_nmos w=0.5u l=0.13u
xp1 k a vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 y a k vdd sg13_lv_pmos w=1u l=0.13u
xp3 vss y k vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt satdsm_bias vdd vss pd ibias1 ibias2 vcmi bias_ok

* POWER-DOWN GATING
xpdb pd pdb vdd vss satdsm_bias_inv
xoffp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u

* BETA MULTIPLIER
* 10 uA per branch at tt. K = 8 and units near strong inversion hold the
* current within 6% from 1.0 to 1.2 V, where DIBL moved it 10% in weak inversion.
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u
xmp2 vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u
xmn1 vbn vbn vss vss sg13_lv_nmos w=8u l=4u
* In power-down this switch takes vbp, pulled to vdd, off the K devices' drains,
* which leaked 0.47 uA at ff, 1.32 V, 85 C with the full supply across them.
xkon vbp pdb vbk vss sg13_lv_nmos w=4u l=0.13u
xmn2a vbk vbn rs vss sg13_lv_nmos w=8u l=4u
xmn2b vbk vbn rs vss sg13_lv_nmos w=8u l=4u
xmn2c vbk vbn rs vss sg13_lv_nmos w=8u l=4u
xmn2d vbk vbn rs vss sg13_lv_nmos w=8u l=4u
xmn2e vbk vbn rs vss sg13_lv_nmos w=8u l=4u
xmn2f vbk vbn rs vss sg13_lv_nmos w=8u l=4u
xmn2g vbk vbn rs vss sg13_lv_nmos w=8u l=4u
xmn2h vbk vbn rs vss sg13_lv_nmos w=8u l=4u
xrs rs vss vss rppd w=1u l=49u                        ; 10 uA at tt
cwvbp vbp vss 5f
cwvbn vbn vss 5f
cwrs rs vss 3f
cwvbk vbk vss 3f

* START-UP
* su is high only while vbn is near ground. The weak pull-up draws tens of nA
* once the core runs.
xsuen sus pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsup su vbn sus vdd sg13_lv_pmos w=0.3u l=20u
xsun su vbn vss vss sg13_lv_nmos w=1u l=1u
xsuoff su pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xst vbp su vss vss sg13_lv_nmos w=0.5u l=2u
cwsu su vss 2f

* OUTPUT CURRENTS
xo1a ibias1 vbp vdd vdd sg13_lv_pmos w=8u l=2u              ; 20 uA
xo1b ibias1 vbp vdd vdd sg13_lv_pmos w=8u l=2u
xo2 ibias2 vbp vdd vdd sg13_lv_pmos w=8u l=2u               ; 10 uA

* VCMI
* A gated divider sets 0.183 vdd and a single-stage buffer drives the
* decoupling capacitor, so the load capacitor sets the dominant pole.
xdven dvt pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdvt dvt vref vss rhigh w=0.5u l=150u
xdvb vref vss vss rhigh w=0.5u l=34u
xbt bt vbp vdd vdd sg13_lv_pmos w=8u l=2u                   ; 20 uA tail
xbt2 bt vbp vdd vdd sg13_lv_pmos w=8u l=2u
xbpa ba vref bt vdd sg13_lv_pmos w=8u l=0.5u
xbpb vcmi vcmi bt vdd sg13_lv_pmos w=8u l=0.5u
xbna ba ba vss vss sg13_lv_nmos w=2u l=1u
xbnb vcmi ba vss vss sg13_lv_nmos w=2u l=1u
xboff ba pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcdec vcmi vss cap_cmim w=57.7u l=57.7u                     ; 5 pF decoupling
cwvref vref vss 3f
cwba ba vss 3f

* CURRENT DETECTOR
* A replica of the K branch with a larger resistor sinks less than the
* mirror copy once the current is above about 90% of its final value.
xcdp nc vbp vdd vdd sg13_lv_pmos w=8u l=2u
xcda nc vbn rd vss sg13_lv_nmos w=8u l=4u
xcdb nc vbn rd vss sg13_lv_nmos w=8u l=4u
xcdc nc vbn rd vss sg13_lv_nmos w=8u l=4u
xcdd nc vbn rd vss sg13_lv_nmos w=8u l=4u
xcde nc vbn rd vss sg13_lv_nmos w=8u l=4u
xcdf nc vbn rd vss sg13_lv_nmos w=8u l=4u
xcdg nc vbn rd vss sg13_lv_nmos w=8u l=4u
xcdh nc vbn rd vss sg13_lv_nmos w=8u l=4u
xrd rd vss vss rppd w=1u l=53u                        ; 8% above the core resistor
xcdoff nc pd vss vss sg13_lv_nmos w=0.5u l=0.13u
cwnc nc vss 3f

* SUPPLY DETECTOR
* vbn holds within 15 mV over the corners, so it serves as the reference. ns
* falls once 0.37 vdd exceeds vbn, near 1.0 V.
xsven svt pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xsvt svt sv vss rhigh w=0.5u l=104u
xsvb sv vss vss rhigh w=0.5u l=60u
xsvp ns vbp vdd vdd sg13_lv_pmos w=8u l=2u
xsvn ns sv vss vss sg13_lv_nmos w=8u l=4u                   ; matches the diode
xsvoff ns pd vss vss sg13_lv_nmos w=0.5u l=0.13u
cwsv sv vss 2f
cwns ns vss 2f

* BIAS_OK LOGIC
* The current detector also trips while vbn lags vbp early in the start-up,
* so its output must hold for a timer of about 0.25 us (1 pF charged by a
* quarter-unit copy) before it counts.
xcsch nc cnok vdd vss satdsm_bias_schmitt
xtsrc tqs vbp vdd vdd sg13_lv_pmos w=2u l=2u
xtsw tq cnok tqs vdd sg13_lv_pmos w=1u l=0.13u
xtclr tq cnok vss vss sg13_lv_nmos w=1u l=0.13u
xtcap tq vss cap_cmim w=25.8u l=25.8u
xtsch tq cnokq vdd vss satdsm_bias_schmitt
cwtq tq vss 3f
xssch ns sok vdd vss satdsm_bias_schmitt
xsinv sok snok vdd vss satdsm_bias_inv
xokn1 okraw cnokq vss vss sg13_lv_nmos w=0.5u l=0.13u
xokn2 okraw snok vss vss sg13_lv_nmos w=0.5u l=0.13u
xokn3 okraw pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xokp1 m1 cnokq vdd vdd sg13_lv_pmos w=2u l=0.13u
xokp2 m2 snok m1 vdd sg13_lv_pmos w=2u l=0.13u
xokp3 okraw pd m2 vdd sg13_lv_pmos w=2u l=0.13u
xobuf1 okraw ok1 vdd vss satdsm_bias_inv wn=0.5u wp=1u
xobuf2 ok1 bias_ok vdd vss satdsm_bias_inv wn=1u wp=2u
.ends
