.subckt satdsm_int1 vdd vss vinp vinn vrefp vrefn vcm vcmi y2p y2n outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rst rstb ibias pd trim ch chb

* SAMPLING CAPACITORS
* Bottom plate (MINUS, with its substrate parasitic) faces the driven side,
* top plate faces the virtual ground.
xcsp gp ap cap_cmim w=25.82u l=25.82u
xcsn gn an cap_cmim w=25.82u l=25.82u
cpap ap vss 100f
cpan an vss 100f

* input and reference switches
xinp vinp ap p1d p1db vdd vss satdsm_tgate
xinn vinn an p1d p1db vdd vss satdsm_tgate
xrpp vrefp ap sp spb vdd vss satdsm_tgate
xrpn vrefn ap sn snb vdd vss satdsm_tgate
xrnn vrefn an sp spb vdd vss satdsm_tgate
xrnp vrefp an sn snb vdd vss satdsm_tgate

* bottom-plate switches
* The phase-1 pair sits at vcmi (150 Ohm at ss_cold). The phase-2 pair sees the
* virtual ground kicked up to 0.45 V, where 20 um is 475 Ohm at ss_cold.
xbsp gp p1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
xbsn gn p1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
xvgp gp pi vgn vss sg13_lv_nmos w=20u l=0.13u ng=4
xvgn gn pi vgp vss sg13_lv_nmos w=20u l=0.13u ng=4
* In reset pi stays low and these hold the top plates, so the sampled charge never
* reaches the reset loop.
xrgp gp rst vcmi vss sg13_lv_nmos w=2u l=0.13u
xrgn gn rst vcmi vss sg13_lv_nmos w=2u l=0.13u
cwgp gp vss 8f
cwgn gn vss 8f

* INTEGRATING CAPACITORS
* The positive path enters the inverting input, so Ci runs from vgn to outp.
xcip cgp cop cap_cmim w=36.51u l=36.51u
xcin cgn con cap_cmim w=36.51u l=36.51u
cpcop cop vss 200f
cpcon con vss 200f
cwcgp cgp vss 6f
cwcgn cgn vss 6f

* Ci in operation
* These switches sit inside the integrator's loop, in series with Ci. At 10 um the
* first integrator rang for most of phase 2 at ss_cold. At the virtual ground 40 um
* is 40 Ohm. At the output common mode the gate is weakest: 80 um each side is
* 785 Ohm at 0.55 V at ss_cold, so Ci times R is 1.6 ns.
xcgpo cgp rstb vgn vss sg13_lv_nmos w=40u l=0.13u ng=8
xcgno cgn rstb vgp vss sg13_lv_nmos w=40u l=0.13u ng=8
xcopn cop rstb outp vss sg13_lv_nmos w=80u l=0.13u ng=16
xcopp cop rst outp vdd sg13_lv_pmos w=80u l=0.13u ng=16
xconn con rstb outn vss sg13_lv_nmos w=80u l=0.13u ng=16
xconp con rst outn vdd sg13_lv_pmos w=80u l=0.13u ng=16

* Ci precharged to vcm - vcmi in reset
xcgpr cgp rst vcmi vss sg13_lv_nmos w=2u l=0.13u
xcgnr cgn rst vcmi vss sg13_lv_nmos w=2u l=0.13u
xcoprn cop rst vcm vss sg13_lv_nmos w=2u l=0.13u
xcoprp cop rstb vcm vdd sg13_lv_pmos w=2u l=0.13u
xconrn con rst vcm vss sg13_lv_nmos w=2u l=0.13u
xconrp con rstb vcm vdd sg13_lv_pmos w=2u l=0.13u

* RESET LOOP
* In reset the OTA stays closed through Cls, whose charge a flying Cr refreshes
* to vcm - vcmi every cycle, so its inputs sit at vcmi and its outputs at vcm.
xlsp lgp lop cap_cmim w=11.55u l=11.55u
xlsn lgn lon cap_cmim w=11.55u l=11.55u
cplop lop vss 20f
cplon lon vss 20f
xlgp lgp rst vgn vss sg13_lv_nmos w=2u l=0.13u
xlgn lgn rst vgp vss sg13_lv_nmos w=2u l=0.13u
xlopn lop rst outp vss sg13_lv_nmos w=2u l=0.13u
xlopp lop rstb outp vdd sg13_lv_pmos w=2u l=0.13u
xlonn lon rst outn vss sg13_lv_nmos w=2u l=0.13u
xlonp lon rstb outn vdd sg13_lv_pmos w=2u l=0.13u

xrfp fgp fop cap_cmim w=11.55u l=11.55u
xrfn fgn fon cap_cmim w=11.55u l=11.55u
cpfop fop vss 20f
cpfon fon vss 20f
xfgp1 fgp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xfgn1 fgn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xfgp2 fgp p2 lgp vss sg13_lv_nmos w=1u l=0.13u
xfgn2 fgn p2 lgn vss sg13_lv_nmos w=1u l=0.13u
xfop1n vcm p1 fop vss sg13_lv_nmos w=1u l=0.13u
xfop1p vcm p1b fop vdd sg13_lv_pmos w=2u l=0.13u
xfon1n vcm p1 fon vss sg13_lv_nmos w=1u l=0.13u
xfon1p vcm p1b fon vdd sg13_lv_pmos w=2u l=0.13u
xfop2n lop p2 fop vss sg13_lv_nmos w=1u l=0.13u
xfop2p lop p2b fop vdd sg13_lv_pmos w=2u l=0.13u
xfon2n lon p2 fon vss sg13_lv_nmos w=1u l=0.13u
xfon2p lon p2b fon vdd sg13_lv_pmos w=2u l=0.13u

* RESONATOR
* T-network of 50 fF units: g = Ca Cc / (Ca + Cb + Cc + Cx) / Ci1 = 2500f / 760f / 2p = 1.64e-3.
* Charge from y2p lands on the negative path's virtual ground, so y1 loses g y2.
xrap rxp rap cap_cmim w=5.77u l=5.77u
xran rxn ran cap_cmim w=5.77u l=5.77u
cprap rap vss 5f
cpran ran vss 5f
xrcp rcp rxp cap_cmim w=5.77u l=5.77u
xrcn rcn rxn cap_cmim w=5.77u l=5.77u
crxp rxp vss 5f
crxn rxn vss 5f
xrbp01 rxp vss cap_cmim w=5.77u l=5.77u
xrbp02 rxp vss cap_cmim w=5.77u l=5.77u
xrbp03 rxp vss cap_cmim w=5.77u l=5.77u
xrbp04 rxp vss cap_cmim w=5.77u l=5.77u
xrbp05 rxp vss cap_cmim w=5.77u l=5.77u
xrbp06 rxp vss cap_cmim w=5.77u l=5.77u
xrbp07 rxp vss cap_cmim w=5.77u l=5.77u
xrbp08 rxp vss cap_cmim w=5.77u l=5.77u
xrbp09 rxp vss cap_cmim w=5.77u l=5.77u
xrbp10 rxp vss cap_cmim w=5.77u l=5.77u
xrbp11 rxp vss cap_cmim w=5.77u l=5.77u
xrbp12 rxp vss cap_cmim w=5.77u l=5.77u
xrbp13 rxp vss cap_cmim w=5.77u l=5.77u
xrbn01 rxn vss cap_cmim w=5.77u l=5.77u
xrbn02 rxn vss cap_cmim w=5.77u l=5.77u
xrbn03 rxn vss cap_cmim w=5.77u l=5.77u
xrbn04 rxn vss cap_cmim w=5.77u l=5.77u
xrbn05 rxn vss cap_cmim w=5.77u l=5.77u
xrbn06 rxn vss cap_cmim w=5.77u l=5.77u
xrbn07 rxn vss cap_cmim w=5.77u l=5.77u
xrbn08 rxn vss cap_cmim w=5.77u l=5.77u
xrbn09 rxn vss cap_cmim w=5.77u l=5.77u
xrbn10 rxn vss cap_cmim w=5.77u l=5.77u
xrbn11 rxn vss cap_cmim w=5.77u l=5.77u
xrbn12 rxn vss cap_cmim w=5.77u l=5.77u
xrbn13 rxn vss cap_cmim w=5.77u l=5.77u

xrsp1n y2p p1d rap vss sg13_lv_nmos w=1u l=0.13u
xrsp1p y2p p1db rap vdd sg13_lv_pmos w=2u l=0.13u
xrsn1n y2n p1d ran vss sg13_lv_nmos w=1u l=0.13u
xrsn1p y2n p1db ran vdd sg13_lv_pmos w=2u l=0.13u
xrsp2n vcm p2d rap vss sg13_lv_nmos w=1u l=0.13u
xrsp2p vcm p2db rap vdd sg13_lv_pmos w=2u l=0.13u
xrsn2n vcm p2d ran vss sg13_lv_nmos w=1u l=0.13u
xrsn2p vcm p2db ran vdd sg13_lv_pmos w=2u l=0.13u
xrxp rxp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xrxn rxn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xrcp1 rcp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xrcn1 rcn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xrcp2 rcp pi vgp vss sg13_lv_nmos w=1u l=0.13u
xrcn2 rcn pi vgn vss sg13_lv_nmos w=1u l=0.13u

* OTA AND CMFB
xota vdd vss vgp vgn outp outn cmfb vbcm ibias pd trim ch chb satdsm_ota
xservo vdd vss cmfb vbcm ibias trim pd satdsm_cmservo
xcmfb vdd vss outp outn vcm vbcm cmfb p1 p1b p2 p2b rst rstb satdsm_cmfb
cwvgp vgp vss 10f
cwvgn vgn vss 10f
cwop outp vss 15f
cwon outn vss 15f
.ends
