.subckt satdsm_comparator vdd vss inp inn clk q qb

* STRONGARM LATCH
* Small input pair to keep kickback into the 1 pF integrator output low.
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xinp xn inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xinn xp inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xlnn on op xn vss sg13_lv_nmos w=2u l=0.13u
xlnp op on xp vss sg13_lv_nmos w=2u l=0.13u
xlpn on op vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpp op on vdd vdd sg13_lv_pmos w=2u l=0.13u

* precharge
xpon on clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpop op clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT BUFFERS
* The SR latch loads on and op unequally, depending on its state. Buffer both
* sides so that a 1 mV input is not overridden by the previous decision.
xbn1n onb on vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn1p onb on vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2n sn onb vss vss sg13_lv_nmos w=1u l=0.13u
xbn2p sn onb vdd vdd sg13_lv_pmos w=2u l=0.13u
xbp1n opb op vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1p opb op vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp2n rn opb vss vss sg13_lv_nmos w=1u l=0.13u
xbp2p rn opb vdd vdd sg13_lv_pmos w=2u l=0.13u

* NAND SR LATCH
* sn falls when inp > inn and sets q.
xsqp q sn vdd vdd sg13_lv_pmos w=2u l=0.13u
xsqf q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xsqn1 q sn sq vss sg13_lv_nmos w=2u l=0.13u
xsqn2 sq qb vss vss sg13_lv_nmos w=2u l=0.13u
xsbp qb rn vdd vdd sg13_lv_pmos w=2u l=0.13u
xsbf qb q vdd vdd sg13_lv_pmos w=2u l=0.13u
xsbn1 qb rn sb vss sg13_lv_nmos w=2u l=0.13u
xsbn2 sb q vss vss sg13_lv_nmos w=2u l=0.13u

* WIRE LOADS
cwon on vss 2f
cwop op vss 2f
cwxn xn vss 1f
cwxp xp vss 1f
cwq q vss 3f
cwqb qb vss 3f
.ends
