* GATES
.subckt satdsm_cmfb_nand a b y vdd vss
xna y a m vss sg13_lv_nmos w=2u l=0.13u
xnb m b vss vss sg13_lv_nmos w=2u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

.subckt satdsm_cmfb_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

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
xcfp fbp fap cap_cmim w=5.77u l=5.77u                       ; 50 fF
xcfn fbn fan cap_cmim w=5.77u l=5.77u
cpfap fap vss 3.5f
cpfan fan vss 3.5f

* 4u/8u gates stay under 14 kOhm from 0.1 to 1.0 V at ss, 1.08 V, -20 C.
xs1ap fap p1 vcm vss sg13_lv_nmos w=4u l=0.13u
xs1aq fap p1b vcm vdd sg13_lv_pmos w=8u l=0.13u
xs1bp fbp p1 vbcm vss sg13_lv_nmos w=4u l=0.13u
xs1bq fbp p1b vbcm vdd sg13_lv_pmos w=8u l=0.13u
xs2ap fap p2 outp vss sg13_lv_nmos w=4u l=0.13u
xs2aq fap p2b outp vdd sg13_lv_pmos w=8u l=0.13u
xs2bp fbp p2 cmfb vss sg13_lv_nmos w=4u l=0.13u
xs2bq fbp p2b cmfb vdd sg13_lv_pmos w=8u l=0.13u

xs1an fan p1 vcm vss sg13_lv_nmos w=4u l=0.13u
xs1aw fan p1b vcm vdd sg13_lv_pmos w=8u l=0.13u
xs1bn fbn p1 vbcm vss sg13_lv_nmos w=4u l=0.13u
xs1bw fbn p1b vbcm vdd sg13_lv_pmos w=8u l=0.13u
xs2an fan p2 outn vss sg13_lv_nmos w=4u l=0.13u
xs2aw fan p2b outn vdd sg13_lv_pmos w=8u l=0.13u
xs2bn fbn p2 cmfb vss sg13_lv_nmos w=4u l=0.13u
xs2bw fbn p2b cmfb vdd sg13_lv_pmos w=8u l=0.13u

* Half-size dummies take back the charge that the cmfb-side gates leave on cmfb
* as p2 opens. Without them the output common mode sat about 6 mV lower in p1
* than in p2 at tt. The reset capacitors' gates have dummies of their own below.
xd2bp cmfb p2b cmfb vss sg13_lv_nmos w=2u l=0.13u
xd2bq cmfb p2 cmfb vdd sg13_lv_pmos w=4u l=0.13u
xd2bn cmfb p2b cmfb vss sg13_lv_nmos w=2u l=0.13u
xd2bw cmfb p2 cmfb vdd sg13_lv_pmos w=4u l=0.13u

* RESET CAPACITORS
* In reset 200 fF more flies beside each flying capacitor, so the refresh
* ratio is near 1 and the loop comes back from either rail within 20 cycles.
* They have gates of their own on phases gated by rst: through the flying
* capacitors' gates, four in series, they did not settle in p1 at ss_cold, and
* with the outputs apart the unequal remainders moved the common mode. With the
* clock stopped every capacitor keeps its charge through power-down.
xcrp rbp rap cap_cmim w=11.55u l=11.55u
xcrn rbn ran cap_cmim w=11.55u l=11.55u
cprap rap vss 14f
cpran ran vss 14f

xg1 p1 rst p1rb vdd vss satdsm_cmfb_nand
xg1i p1rb p1r vdd vss satdsm_cmfb_inv
xg2 p2 rst p2rb vdd vss satdsm_cmfb_nand
xg2i p2rb p2r vdd vss satdsm_cmfb_inv

xr1ap rap p1r vcm vss sg13_lv_nmos w=4u l=0.13u
xr1aq rap p1rb vcm vdd sg13_lv_pmos w=8u l=0.13u
xr1bp rbp p1r vbcm vss sg13_lv_nmos w=4u l=0.13u
xr1bq rbp p1rb vbcm vdd sg13_lv_pmos w=8u l=0.13u
xr2ap rap p2r outp vss sg13_lv_nmos w=4u l=0.13u
xr2aq rap p2rb outp vdd sg13_lv_pmos w=8u l=0.13u
xr2bp rbp p2r cmfb vss sg13_lv_nmos w=4u l=0.13u
xr2bq rbp p2rb cmfb vdd sg13_lv_pmos w=8u l=0.13u

xr1an ran p1r vcm vss sg13_lv_nmos w=4u l=0.13u
xr1aw ran p1rb vcm vdd sg13_lv_pmos w=8u l=0.13u
xr1bn rbn p1r vbcm vss sg13_lv_nmos w=4u l=0.13u
xr1bw rbn p1rb vbcm vdd sg13_lv_pmos w=8u l=0.13u
xr2an ran p2r outn vss sg13_lv_nmos w=4u l=0.13u
xr2aw ran p2rb outn vdd sg13_lv_pmos w=8u l=0.13u
xr2bn rbn p2r cmfb vss sg13_lv_nmos w=4u l=0.13u
xr2bw rbn p2rb cmfb vdd sg13_lv_pmos w=8u l=0.13u

* dummies on cmfb
xd2rp cmfb p2rb cmfb vss sg13_lv_nmos w=2u l=0.13u
xd2rq cmfb p2r cmfb vdd sg13_lv_pmos w=4u l=0.13u
xd2rn cmfb p2rb cmfb vss sg13_lv_nmos w=2u l=0.13u
xd2rw cmfb p2r cmfb vdd sg13_lv_pmos w=4u l=0.13u

* WIRE LOADS
cwcmfb cmfb vss 15f
cwfap fap vss 2f
cwfan fan vss 2f
cwfbp fbp vss 2f
cwfbn fbn vss 2f
cwrap rap vss 2f
cwran ran vss 2f
cwrbp rbp vss 2f
cwrbn rbn vss 2f
cwp1r p1r vss 5f
cwp1rb p1rb vss 5f
cwp2r p2r vss 5f
cwp2rb p2rb vss 5f
.ends
