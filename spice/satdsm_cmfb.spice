.subckt satdsm_cmfb vdd vss outp outn vcm vbcm cmfb p1 p1b p2 p2b rst rstb

* SENSE CAPACITORS
* Top plates face cmfb, bottom plates the low-impedance outputs.
xcsp cmfb outp cap_cmim w=11.55u l=11.55u                   ; 200 fF
xcsn cmfb outn cap_cmim w=11.55u l=11.55u
cpsp outp vss 14f
cpsn outn vss 14f

* FLYING CAPACITORS
* Charged to vcm - vbcm in p1 and laid across the sense capacitors in p2.
* 50 fF against 200 fF keeps the kick on the outputs small in operation.
xcfp fbp fap cap_cmim w=5.77u l=5.77u
xcfn fbn fan cap_cmim w=5.77u l=5.77u
cpfap fap vss 3.5f
cpfan fan vss 3.5f

xs1ap fap p1 vcm vss sg13_lv_nmos w=1u l=0.13u
xs1aq fap p1b vcm vdd sg13_lv_pmos w=2u l=0.13u
xs1bp fbp p1 vbcm vss sg13_lv_nmos w=1u l=0.13u
xs1bq fbp p1b vbcm vdd sg13_lv_pmos w=2u l=0.13u
xs2ap fap p2 outp vss sg13_lv_nmos w=1u l=0.13u
xs2aq fap p2b outp vdd sg13_lv_pmos w=2u l=0.13u
xs2bp fbp p2 cmfb vss sg13_lv_nmos w=1u l=0.13u
xs2bq fbp p2b cmfb vdd sg13_lv_pmos w=2u l=0.13u

xs1an fan p1 vcm vss sg13_lv_nmos w=1u l=0.13u
xs1aw fan p1b vcm vdd sg13_lv_pmos w=2u l=0.13u
xs1bn fbn p1 vbcm vss sg13_lv_nmos w=1u l=0.13u
xs1bw fbn p1b vbcm vdd sg13_lv_pmos w=2u l=0.13u
xs2an fan p2 outn vss sg13_lv_nmos w=1u l=0.13u
xs2aw fan p2b outn vdd sg13_lv_pmos w=2u l=0.13u
xs2bn fbn p2 cmfb vss sg13_lv_nmos w=1u l=0.13u
xs2bw fbn p2b cmfb vdd sg13_lv_pmos w=2u l=0.13u

* RESET CAPACITORS
* In reset 200 fF more flies beside each flying capacitor, so the refresh
* ratio is near 1 and the loop settles within 10 cycles from either rail.
* With the clock stopped the phase switches are open, so every capacitor
* keeps its charge through power-down whatever rst does.
xcrp rbp rap cap_cmim w=11.55u l=11.55u
xcrn rbn ran cap_cmim w=11.55u l=11.55u
cprap rap vss 14f
cpran ran vss 14f

xrap rap rst fap vss sg13_lv_nmos w=1u l=0.13u
xraq rap rstb fap vdd sg13_lv_pmos w=2u l=0.13u
xrbp rbp rst fbp vss sg13_lv_nmos w=1u l=0.13u
xrbq rbp rstb fbp vdd sg13_lv_pmos w=2u l=0.13u
xran ran rst fan vss sg13_lv_nmos w=1u l=0.13u
xraw ran rstb fan vdd sg13_lv_pmos w=2u l=0.13u
xrbn rbn rst fbn vss sg13_lv_nmos w=1u l=0.13u
xrbw rbn rstb fbn vdd sg13_lv_pmos w=2u l=0.13u

* WIRE LOADS
cwcmfb cmfb vss 10f
cwfap fap vss 2f
cwfan fan vss 2f
cwfbp fbp vss 2f
cwfbn fbn vss 2f
cwrbp rbp vss 2f
cwrbn rbn vss 2f
.ends
