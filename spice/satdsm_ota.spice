.subckt satdsm_ota vdd vss inp inn outp outn cmfb vbcm ibias pd

* BIAS
xbn ibias ibias sb1 vss sg13_lv_nmos w=4u l=0.5u            ; diode for the bias block's current
xbm pb ibias sb2 vss sg13_lv_nmos w=4u l=0.5u               ; 1:1
xenb1 sb1 pdb vss vss sg13_lv_nmos w=4u l=0.13u             ; same drop in both legs
xenb2 sb2 pdb vss vss sg13_lv_nmos w=4u l=0.13u
xbp pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* INPUT STAGE
xtail tail pb vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12      ; 12x, 270 uA at 20 uA bias
xinp o1p inp tail vdd sg13_lv_pmos w=200u l=0.35u ng=20     ; 70 um2 for flicker, gm/Id near 20
xinn o1n inn tail vdd sg13_lv_pmos w=200u l=0.35u ng=20
xl1p o1p c1 vss vss sg13_lv_nmos w=16u l=0.5u ng=2          ; reference for the o1 mirrors
xl1n o1n c1 vss vss sg13_lv_nmos w=16u l=0.5u ng=2

* first-stage common mode
* The bypass capacitors keep the common-mode diode stiff at high frequency.
* Without them the common-mode loop peaked near 50 MHz.
xr1p o1p c1 vss rhigh w=0.5u l=72u
xr1n o1n c1 vss rhigh w=0.5u l=72u
xc1p o1p c1 cap_cmim w=14u l=14u
xc1n o1n c1 cap_cmim w=14u l=14u

* SECOND STAGE
* Cross-coupled, so that it is non-inverting for the differential signal.
xm2p o2p o1n s2 vss sg13_lv_nmos w=20u l=0.5u ng=2         ; 1.25x the first-stage load
xm2n o2n o1p s2 vss sg13_lv_nmos w=20u l=0.5u ng=2
xl2p o2p c2 sc vdd sg13_lv_pmos w=54u l=0.2u ng=6          ; reference for the output PMOS
xl2n o2n c2 sc vdd sg13_lv_pmos w=54u l=0.2u ng=6
* second-stage common mode
xr2p o2p c2 vss rhigh w=0.5u l=36u
xr2n o2n c2 vss rhigh w=0.5u l=36u
xc2p o2p c2 cap_cmim w=11.5u l=11.5u
xc2n o2n c2 cap_cmim w=11.5u l=11.5u

* OUTPUT STAGE
* The NMOS driven from the first stage is the feed-forward transconductance
* that cancels the right-half-plane zero of the nested Miller loop.
xm3p outp o2p sc vdd sg13_lv_pmos w=135u l=0.2u ng=15     ; 2.5x the second-stage load
xm3n outn o2n sc vdd sg13_lv_pmos w=135u l=0.2u ng=15
xmcp outp cmfb sc vdd sg13_lv_pmos w=80u l=0.2u ng=8      ; common-mode control, 240 uA
xmcn outn cmfb sc vdd sg13_lv_pmos w=80u l=0.2u ng=8
xmfp outp o1p sf vss sg13_lv_nmos w=80u l=0.5u ng=8        ; 5x the first-stage load, 760 uA
xmfn outn o1n sf vss sg13_lv_nmos w=80u l=0.5u ng=8

* NESTED MILLER COMPENSATION
xcm1p o1p outp cap_cmim w=42u l=42u                         ; 2.6 pF, sets the unity-gain frequency
xcm1n o1n outn cap_cmim w=42u l=42u
xcm2p o2p outp cap_cmim w=8u l=8u                           ; 0.1 pF, larger values cost phase margin
xcm2n o2n outn cap_cmim w=8u l=8u
ccm1p outp vss 185f
ccm1n outn vss 185f
ccm2p outp vss 7f
ccm2n outn vss 7f

* REPLICA OF THE OUTPUT STAGE
* The common-mode control sits on the PMOS side. With it on the NMOS side the
* feed-forward device carries less than the output PMOS, and the common-mode
* path through o1, o2 and the Miller capacitors turns regenerative.
xrp vbcm c2 sc vdd sg13_lv_pmos w=13.5u l=0.2u ng=2         ; 1/10 of the output stage
xrc vbcm vbcm sc vdd sg13_lv_pmos w=8u l=0.2u
xrf vbcm c1 sf vss sg13_lv_nmos w=7.8u l=0.5u               ; trimmed for 0.55 V at tt

* POWER-DOWN
* The cmfb node keeps its charge in power-down and can hold the control
* devices on, so the sources of the PMOS side of the second and output stages
* are switched off instead. Series switches on the NMOS side stack the second
* stage, the feed-forward devices and the bias mirror, whose leakage at ff and
* 85 C would otherwise reach a few uA.
xenc sc pd vdd vdd sg13_lv_pmos w=200u l=0.2u ng=20     ; 36 mV drop at ss, 1.08 V, 85 C
xen2 s2 pdb vss vss sg13_lv_nmos w=40u l=0.13u ng=4         ; 6 mV drop
xenf sf pdb vss vss sg13_lv_nmos w=120u l=0.13u ng=12       ; 8 mV drop, replica shares it
xpdip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffb ibias pd vss vss sg13_lv_nmos w=1u l=0.13u
xoffp pb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff1 c1 pd vss vss sg13_lv_nmos w=1u l=0.13u
xoff2 c2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffr vbcm pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* WIRE LOADS AND BOTTOM PLATES
cwo1p o1p vss 10f
cwo1n o1n vss 10f
cwo2p o2p vss 10f
cwo2n o2n vss 10f
cwop outp vss 20f
cwon outn vss 20f
cwtail tail vss 10f
cpc1 c1 vss 42f
cpc2 c2 vss 28f
.ends
