.subckt satdsm_tgate a b en enb vdd vss
* 50 um each side keeps the gate under 1 kOhm at ss, 1.08 V, -20 C from 0.3 to 0.8 V
xn a en b vss sg13_lv_nmos w=50u l=0.13u ng=10
xp a enb b vdd sg13_lv_pmos w=50u l=0.13u ng=10
.ends
