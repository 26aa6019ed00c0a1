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

* Comparator for the supply trip, out high while inp is above inn. The first
* stage's output only falls to its tail node, about 0.33 V at ff, where the Schmitt
* trigger behind it would never switch back, so a common-source stage follows.
* Both tails mirror vbn, which power-down pulls to ground.
.subckt satdsm_bias_cmp inp inn out vdd vss vbn pdb
xtail tl vbn vss vss sg13_lv_nmos w=4u l=8u                 ; 2.5 uA
xinp dp inp tl vss sg13_lv_nmos w=8u l=2u                   ; low offset, 0.19 V tail headroom at ss_cold
xinn o1 inn tl vss sg13_lv_nmos w=8u l=2u
xldp dp dp vdd vdd sg13_lv_pmos w=2u l=1u
xldn o1 dp vdd vdd sg13_lv_pmos w=2u l=1u
xcsp o2 o1 vdd vdd sg13_lv_pmos w=2u l=1u
xcsn o2 vbn vss vss sg13_lv_nmos w=4u l=8u                  ; 2.5 uA
xout o2 out vdd vss satdsm_bias_inv
* Power-down lifts both stages' outputs, so out reads low and neither load
* mirrors the pair's leakage (0.22 uA a comparator at ff_hot with o1 pulled low).
xoff1 o1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff2 o2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
cwtl tl vss 2f
cwdp dp vss 2f
cwo1 o1 vss 2f
cwo2 o2 vss 2f
.ends

.subckt satdsm_bias vdd vss pd vcm ibias1 ibias2 vcmi bias_ok

* POWER-DOWN GATING
xpdb pd pdb vdd vss satdsm_bias_inv
xoffp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u

* BETA MULTIPLIER
* 10 uA per branch at tt. The K devices run in weak inversion, where DIBL
* moved the current by 11% from 0.97 to 1.32 V at ss, -20 C with L = 4 um. L = 8 um
* here and 4 um on the PMOS mirror hold it within 9%, so the current detector
* sees at least 90% of the final current at the supply trip.
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=16u l=4u
xmp2 vbn vbp vdd vdd sg13_lv_pmos w=16u l=4u
xmn1 vbn vbn vss vss sg13_lv_nmos w=16u l=8u
* In power-down this switch takes vbp, pulled to vdd, off the K devices' drains,
* which leaked 0.47 uA at ff, 1.32 V, 85 C with the full supply across them.
xkon vbp pdb vbk vss sg13_lv_nmos w=4u l=0.13u
xmn2a vbk vbn rs vss sg13_lv_nmos w=16u l=8u
xmn2b vbk vbn rs vss sg13_lv_nmos w=16u l=8u
xmn2c vbk vbn rs vss sg13_lv_nmos w=16u l=8u
xmn2d vbk vbn rs vss sg13_lv_nmos w=16u l=8u
xmn2e vbk vbn rs vss sg13_lv_nmos w=16u l=8u
xmn2f vbk vbn rs vss sg13_lv_nmos w=16u l=8u
xmn2g vbk vbn rs vss sg13_lv_nmos w=16u l=8u
xmn2h vbk vbn rs vss sg13_lv_nmos w=16u l=8u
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
xo1a ibias1 vbp vdd vdd sg13_lv_pmos w=16u l=4u              ; 20 uA
xo1b ibias1 vbp vdd vdd sg13_lv_pmos w=16u l=4u
xo2 ibias2 vbp vdd vdd sg13_lv_pmos w=16u l=4u               ; 10 uA

* VCMI
* A gated divider sets 0.183 vdd and a single-stage buffer drives the
* decoupling capacitor, so the load capacitor sets the dominant pole.
xdven dvt pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdvt dvt vref vss rhigh w=0.5u l=150u
xdvb vref vss vss rhigh w=0.5u l=34u
xbt bt vbp vdd vdd sg13_lv_pmos w=16u l=4u                   ; 20 uA tail
xbt2 bt vbp vdd vdd sg13_lv_pmos w=16u l=4u
xbpa ba vref bt vdd sg13_lv_pmos w=8u l=0.5u
xbpb vcmi vcmi bt vdd sg13_lv_pmos w=8u l=0.5u
xbna ba ba vss vss sg13_lv_nmos w=2u l=1u
xbnb vcmi ba vss vss sg13_lv_nmos w=2u l=1u
xboff ba pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcdec vcmi vss cap_cmim w=57.7u l=57.7u                     ; 5 pF decoupling
cwvref vref vss 3f
cwba ba vss 3f

* CURRENT DETECTOR
* A replica of the K branch with a 20% larger resistor sinks less than the
* mirror copy once the beta multiplier runs. It decides at 0.43 to 0.81 V on a
* supply ramp, so the supply trip sets where BIAS_OK rises.
xcdp nc vbp vdd vdd sg13_lv_pmos w=16u l=4u
xcda nc vbn rd vss sg13_lv_nmos w=16u l=8u
xcdb nc vbn rd vss sg13_lv_nmos w=16u l=8u
xcdc nc vbn rd vss sg13_lv_nmos w=16u l=8u
xcdd nc vbn rd vss sg13_lv_nmos w=16u l=8u
xcde nc vbn rd vss sg13_lv_nmos w=16u l=8u
xcdf nc vbn rd vss sg13_lv_nmos w=16u l=8u
xcdg nc vbn rd vss sg13_lv_nmos w=16u l=8u
xcdh nc vbn rd vss sg13_lv_nmos w=16u l=8u
xrd rd vss vss rppd w=1u l=59u                        ; 20% above the core resistor
xcdoff nc pd vss vss sg13_lv_nmos w=0.5u l=0.13u
cwnc nc vss 3f

* SUPPLY TRIP
* The string divides VDDA against VCM from the pins, so the trip follows the
* resistor ratio and not a threshold. Comparator a trips at 0.567 VDDA = VCM
* (0.97 V); once it has, xhys opens and xsvh raises the ratio to 0.598, so the trip
* falls near 0.92 V. Comparator b holds bias_ok low until VCM is above 0.3 VDDA,
* so a modulator without its references never wakes.
xsven svt pd vdd vdd sg13_lv_pmos w=2u l=0.13u       ; 1 kOhm at 0.9 V, in the top resistor
xsvt svt sva vss rhigh w=1u l=183u                    ; 260 kOhm
xsvm sva svb vss rhigh w=1u l=113u                    ; 160 kOhm
xsvb svb svh vss rhigh w=1u l=127u                    ; 180 kOhm
xsvh svh vss vss rhigh w=1u l=32.5u                   ; 46 kOhm, the hysteresis
xhys svh snok vss vss sg13_lv_nmos w=4u l=0.13u       ; under 2 kOhm against 46 kOhm at 0.9 V
xcmpa sva vcm ova vdd vss vbn pdb satdsm_bias_cmp
xcmpb vcm svb ovb vdd vss vbn pdb satdsm_bias_cmp
cwsva sva vss 3f
cwsvb svb vss 3f
cwsvh svh vss 2f
cwova ova vss 2f
cwovb ovb vss 2f

* BIAS_OK LOGIC
* The current detector also trips while vbn lags vbp early in the start-up,
* so its output must hold for a timer of about 0.25 us (1 pF charged by a
* quarter-unit copy) before it counts.
xcsch nc cnok vdd vss satdsm_bias_schmitt
xtsrc tqs vbp vdd vdd sg13_lv_pmos w=4u l=4u
xtsw tq cnok tqs vdd sg13_lv_pmos w=1u l=0.13u
xtclr tq cnok vss vss sg13_lv_nmos w=1u l=0.13u
xtcap tq vss cap_cmim w=25.8u l=25.8u
xtsch tq cnokq vdd vss satdsm_bias_schmitt
cwtq tq vss 3f
xsinva ova snok vdd vss satdsm_bias_inv
xsschb ovb svnok vdd vss satdsm_bias_schmitt
xokn1 okraw cnokq vss vss sg13_lv_nmos w=0.5u l=0.13u
xokn2 okraw snok vss vss sg13_lv_nmos w=0.5u l=0.13u
xokn3 okraw pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xokn4 okraw svnok vss vss sg13_lv_nmos w=0.5u l=0.13u
xokp1 m1 cnokq vdd vdd sg13_lv_pmos w=2u l=0.13u
xokp2 m2 snok m1 vdd sg13_lv_pmos w=2u l=0.13u
xokp3 m3 pd m2 vdd sg13_lv_pmos w=2u l=0.13u
xokp4 okraw svnok m3 vdd sg13_lv_pmos w=2u l=0.13u
xobuf1 okraw ok1 vdd vss satdsm_bias_inv wn=0.5u wp=1u
xobuf2 ok1 bias_ok vdd vss satdsm_bias_inv wn=1u wp=2u
.ends
