.subckt satdsm_ota vdd vss inp inn outp outn cmfb vbcm ibias pd trim ch chb

* BIAS
xbn ibias ibias sb1 vss sg13_lv_nmos w=4u l=0.5u            ; diode for the bias block's current
xbm pb ibias sb2 vss sg13_lv_nmos w=4u l=0.5u               ; 1:1
xenb1 sb1 pdb vss vss sg13_lv_nmos w=4u l=0.13u             ; same drop in both legs
xenb2 sb2 pdb vss vss sg13_lv_nmos w=4u l=0.13u
xbp pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* INPUT CHOPPER
* Straight while ch is low. NMOS alone, because the virtual grounds sit near vcmi.
xchia inp chb gp vss sg13_lv_nmos w=20u l=0.13u ng=4        ; 49 Ohm at ss_cold
xchib inn chb gn vss sg13_lv_nmos w=20u l=0.13u ng=4
xchic inp ch gn vss sg13_lv_nmos w=20u l=0.13u ng=4
xchid inn ch gp vss sg13_lv_nmos w=20u l=0.13u ng=4

* INPUT STAGE
xtail tail pb vdd vdd sg13_lv_pmos w=180u l=0.5u ng=18      ; 18x, 410 uA at 20 uA bias
xinp d1p gp tail vdd sg13_lv_pmos w=240u l=0.2u ng=24       ; gm/Id near 19, flicker chopped
xinn d1n gn tail vdd sg13_lv_pmos w=240u l=0.2u ng=24
xl1p d1p c1 vss vss sg13_lv_nmos w=192u l=0.5u ng=24        ; reference for the o1 mirrors
xl1n d1n c1 vss vss sg13_lv_nmos w=192u l=0.5u ng=24

* OUTPUT CHOPPER
* The pair's drains and the loads sit on the chopped side (d1), every other tap
* of the first stage on o1. A tap left on d1 would flip sign with the chopper and
* turn the nested Miller loop positive in one state. The wide loads hold d1 at
* 0.23 to 0.34 V, where NMOS switches keep their overdrive at 1.08 V.
xchoa d1p chb o1p vss sg13_lv_nmos w=20u l=0.13u ng=4       ; 151 Ohm at ss_cold, about 40 ps with d1
xchob d1n chb o1n vss sg13_lv_nmos w=20u l=0.13u ng=4
xchoc d1p ch o1n vss sg13_lv_nmos w=20u l=0.13u ng=4
xchod d1n ch o1p vss sg13_lv_nmos w=20u l=0.13u ng=4

* first-stage common mode
* The bypass capacitors keep the common-mode diode stiff at high frequency.
* Without them the common-mode loop peaked near 50 MHz.
xsr1p o1p c1 vss rhigh w=0.5u l=72u
xsr1n o1n c1 vss rhigh w=0.5u l=72u
xc1p o1p c1 cap_cmim w=14u l=14u
xc1n o1n c1 cap_cmim w=14u l=14u

* SECOND STAGE
* Cross-coupled, so that it is non-inverting for the differential signal.
xm2p o2p o1n s2 vss sg13_lv_nmos w=240u l=0.5u ng=24        ; 1.25x the first-stage load, gm/Id near 20
xm2n o2n o1p s2 vss sg13_lv_nmos w=240u l=0.5u ng=24
xl2p o2p c2 sc vdd sg13_lv_pmos w=216u l=0.2u ng=24         ; reference for the output PMOS
xl2n o2n c2 sc vdd sg13_lv_pmos w=216u l=0.2u ng=24
* second-stage common mode
xsr2p o2p c2 vss rhigh w=0.5u l=36u
xsr2n o2n c2 vss rhigh w=0.5u l=36u
xc2p o2p c2 cap_cmim w=16u l=16u
xc2n o2n c2 cap_cmim w=16u l=16u

* OUTPUT STAGE
* The NMOS driven from the first stage is the feed-forward transconductance
* that cancels the right-half-plane zero of the nested Miller loop.
xm3p outp o2p sc vdd sg13_lv_pmos w=272u l=0.2u ng=32       ; 1.26x the second-stage load, 450 uA
xm3n outn o2n sc vdd sg13_lv_pmos w=272u l=0.2u ng=32
xmcp outp cmfb sc vdd sg13_lv_pmos w=80u l=0.2u ng=8        ; common-mode control, 130 uA
xmcn outn cmfb sc vdd sg13_lv_pmos w=80u l=0.2u ng=8
xmfp outp o1p sf vss sg13_lv_nmos w=512u l=0.5u ng=64       ; 2.67x the first-stage load, 585 uA
xmfn outn o1n sf vss sg13_lv_nmos w=512u l=0.5u ng=64

* NESTED MILLER COMPENSATION
xcm1p o1p outp cap_cmim w=52u l=52u                         ; 4.1 pF, sets the unity-gain frequency
xcm1n o1n outn cap_cmim w=52u l=52u
xcm2p o2p outp cap_cmim w=8u l=8u                           ; 0.1 pF, larger values cost phase margin
xcm2n o2n outn cap_cmim w=8u l=8u
ccm1p outp vss 284f
ccm1n outn vss 284f
ccm2p outp vss 7f
ccm2n outn vss 7f

* REPLICA OF THE OUTPUT STAGE
* The common-mode control sits on the PMOS side. With it on the NMOS side the
* feed-forward device carries less than the output PMOS, and the common-mode
* path through o1, o2 and the Miller capacitors turns regenerative.
* The replica's drain sits at vbcm, not at the output level, so its NMOS is
* trimmed below a quarter to hold vbcm within 30 mV of the control voltage
* that puts the outputs at vcm, at every corner.
xrp vrep c2 sc vdd sg13_lv_pmos w=68u l=0.2u ng=8           ; 1/4 of the output stage
xrc vrep vrep sc vdd sg13_lv_pmos w=20u l=0.2u ng=2
xrf vrep c1 srf vss sg13_lv_nmos w=100u l=0.5u ng=10        ; 0.2x, trimmed
* The replica sets vbcm only while trim is low. After that the servo holds vbcm
* and the replica draws no current.
xren srf ren vss vss sg13_lv_nmos w=14u l=0.13u ng=2        ; same drop as xenf
xrnora rn1 trim vdd vdd sg13_lv_pmos w=2u l=0.13u
xrnorb ren pd rn1 vdd sg13_lv_pmos w=2u l=0.13u
xrnorc ren trim vss vss sg13_lv_nmos w=0.5u l=0.13u
xrnord ren pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrimb trimb trim vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrimbn trimb trim vss vss sg13_lv_nmos w=0.5u l=0.13u
xrsn vrep trimb vbcm vss sg13_lv_nmos w=4u l=0.13u
xrsp vrep trim vbcm vdd sg13_lv_pmos w=8u l=0.13u

* POWER-DOWN
* The cmfb node keeps its charge in power-down and can hold the control
* devices on, so the sources of the PMOS side of the second and output stages
* are switched off instead. Series switches on the NMOS side stack the second
* stage, the feed-forward devices and the bias mirror, whose leakage at ff and
* 85 C would otherwise reach a few uA.
xenc sc pd vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60        ; 8 mV drop at ss, 1.08 V, 85 C
xen2 s2 pdb vss vss sg13_lv_nmos w=40u l=0.13u ng=4         ; 10 mV drop
xenf sf pdb vss vss sg13_lv_nmos w=120u l=0.13u ng=12       ; 6 mV drop
xpdip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffb ibias pd vss vss sg13_lv_nmos w=1u l=0.13u
xoffp pb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff1 c1 pd vss vss sg13_lv_nmos w=1u l=0.13u
xoff2 c2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffr vbcm pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* WIRE LOADS AND BOTTOM PLATES
cwgp gp vss 10f
cwgn gn vss 10f
cwd1p d1p vss 10f
cwd1n d1n vss 10f
cwo1p o1p vss 15f
cwo1n o1n vss 15f
cwo2p o2p vss 15f
cwo2n o2n vss 15f
cwop outp vss 25f
cwon outn vss 25f
cwtail tail vss 15f
cwrep vrep vss 5f
cpc1 c1 vss 42f
cpc2 c2 vss 28f
.ends
