.subckt satdsm_int2 vdd vss vinp vinn vrefp vrefn vcm vcmi outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rst rstb ibias pd trim

* SAMPLING CAPACITORS
* Bottom plate (MINUS, with its substrate parasitic) faces the driven side,
* top plate faces the virtual ground.
xcsp gp ap cap_cmim w=18.26u l=18.26u
xcsn gn an cap_cmim w=18.26u l=18.26u
cpap ap vss 50f
cpan an vss 50f

* input and reference switches
xinp vinp ap p1d p1db vdd vss satdsm_tgate
xinn vinn an p1d p1db vdd vss satdsm_tgate
xrpp vrefp ap sp spb vdd vss satdsm_tgate
xrpn vrefn ap sn snb vdd vss satdsm_tgate
xrnn vrefn an sp spb vdd vss satdsm_tgate
xrnp vrefp an sn snb vdd vss satdsm_tgate

* bottom-plate switches
* The phase-1 pair sits at vcmi (150 Ohm at ss_cold). The phase-2 pair is half as wide
* as the first integrator's, about 950 Ohm with the virtual ground kicked up to 0.45 V
* at ss_cold (0.5 ns with Cs2). It stays at 10 um because the OTA slews for most of
* phase 2, and 20 um made int2_settle no better (1.22% against 1.18% at tt, 15.65%
* against 15.58% at ss_cold).
xbsp gp p1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
xbsn gn p1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
xvgp gp pi vgn vss sg13_lv_nmos w=10u l=0.13u ng=2
xvgn gn pi vgp vss sg13_lv_nmos w=10u l=0.13u ng=2
* In reset pi stays low and these hold the top plates, so the sampled charge never
* reaches the reset loop.
xrgp gp rst vcmi vss sg13_lv_nmos w=2u l=0.13u
xrgn gn rst vcmi vss sg13_lv_nmos w=2u l=0.13u
cwgp gp vss 8f
cwgn gn vss 8f

* INTEGRATING CAPACITORS
* The positive path enters the inverting input, so Ci runs from vgn to outp.
xcip cgp cop cap_cmim w=25.82u l=25.82u
xcin cgn con cap_cmim w=25.82u l=25.82u
cpcop cop vss 100f
cpcon con vss 100f
cwcgp cgp vss 6f
cwcgn cgn vss 6f

* Ci in operation
* These switches sit inside the integrator's loop, in series with Ci, and are sized
* for the same time constant as in the first integrator with half its Ci
* (1.6 kOhm at 0.55 V at ss_cold on the output side).
xcgpo cgp rstb vgn vss sg13_lv_nmos w=20u l=0.13u ng=4
xcgno cgn rstb vgp vss sg13_lv_nmos w=20u l=0.13u ng=4
xcopn cop rstb outp vss sg13_lv_nmos w=40u l=0.13u ng=8
xcopp cop rst outp vdd sg13_lv_pmos w=40u l=0.13u ng=8
xconn con rstb outn vss sg13_lv_nmos w=40u l=0.13u ng=8
xconp con rst outn vdd sg13_lv_pmos w=40u l=0.13u ng=8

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

* OTA AND CMFB
* The chopper is held in one state: ch low, chb high.
xota vdd vss vgp vgn outp outn cmfb vbcm ibias pd trim vss vdd satdsm_ota
xservo vdd vss cmfb vbcm ibias trim pd satdsm_cmservo
xcmfb vdd vss outp outn vcm vbcm cmfb p1 p1b p2 p2b rst rstb satdsm_cmfb
cwvgp vgp vss 10f
cwvgn vgn vss 10f
cwop outp vss 15f
cwon outn vss 15f
.ends
