.subckt satdsm_tgate a b en enb vdd vss
* 64 um each side: at most 980 Ohm from 0.3 to 0.8 V at ss_cold, peaking at 0.55 V
xn a en b vss sg13_lv_nmos w=64u l=0.13u ng=16
xp a enb b vdd sg13_lv_pmos w=64u l=0.13u ng=16
.ends
