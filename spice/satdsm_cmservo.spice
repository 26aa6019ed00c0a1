.subckt satdsm_cmservo vdd vss cmfb vbcm ibias trim pd

* LOGIC
xpdbp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdbn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrbp trimb trim vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrbn trimb trim vss vss sg13_lv_nmos w=0.5u l=0.13u

* TAIL
xtail tail ibias st vss sg13_lv_nmos w=2u l=0.5u            ; half the OTA's bias diode
xten st pdb vss vss sg13_lv_nmos w=2u l=0.13u               ; half its enable switch

* INPUT PAIR AND LOAD
* The inverting input senses vbcm behind the output gate. While trim is low the
* output then sits at a rail and every node keeps a DC path: as a follower of
* its own output the servo floated with cmfb at a rail, and the operating point
* of cmfb_rails failed.
* No cascodes: biased from dm they cut the pair off once cmfb rose above about
* vdd - 0.45 V, where the reworked OTA's control voltage sits at tt. Wide loads in
* weak inversion keep dm high, so the offset stays within 4 mV for cmfb from
* 0.64 to 0.85 V at tt.
xina dm cmfb tail vss sg13_lv_nmos w=10u l=3u                ; 1.2 mV sigma over 30 seeds at tt
xinb vso vbcm tail vss sg13_lv_nmos w=10u l=3u
xlda dm dm vdd vdd sg13_lv_pmos w=16u l=2u
xldb vso dm vdd vdd sg13_lv_pmos w=16u l=2u

* OUTPUT
* The gate is sized as the CMFB's: at 1u/2u it held vbcm back at ss_cold.
xsvn vso trim vbcm vss sg13_lv_nmos w=4u l=0.13u
xsvp vso trimb vbcm vdd sg13_lv_pmos w=8u l=0.13u
xcdec vbcm vss cap_cmim w=31.6u l=31.6u                     ; 1.5 pF

* WIRE LOADS
cwdm dm vss 3f
cwvso vso vss 5f
cwtail tail vss 3f
cwvbcm vbcm vss 10f
.ends
