* GATES
.subckt satdsm_clockgen_inv a y vdd vss wn=1u wp=2u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt satdsm_clockgen_nand2 a b y vdd vss wn=1u wp=1u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt satdsm_clockgen_nor2 a b y vdd vss wn=1u wp=4u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt satdsm_clockgen_nor3 a b c y vdd vss wn=1u wp=6u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa m1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c m2 vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* transmission gate, on while n is high and p low
.subckt satdsm_clockgen_tg a n p y vdd vss
xn a n y vss sg13_lv_nmos w=0.5u l=0.13u
xp a p y vdd sg13_lv_pmos w=1u l=0.13u
.ends

* RC delay cell for the bottom-plate phases. The resistor and MIM capacitor
* set most of the delay, so it spreads less over corners than an inverter
* chain would. The output is inverted. The salicided poly resistor's positive
* temperature coefficient offsets the slow gates at -20 C.
.subckt satdsm_clockgen_rcdelay a y vdd vss length=300u wn2=1u wp2=2u wn3=3u wp3=6u
xi1 a r vdd vss satdsm_clockgen_inv wn=2u wp=4u
xr r rc vss rsil w=0.5u l={length}                         ; 3.9 to 4.2 kOhm at tt
xc rc vss cap_cmim w=6u l=6u                               ; 54 fF
* The first stage after the ramp drives only the second, so it switches
* within the ramp rather than behind it.
xi2 rc s vdd vss satdsm_clockgen_inv wn={wn2} wp={wp2}
xi3 s y vdd vss satdsm_clockgen_inv wn={wn3} wp={wp3}
cwr r vss 1f
cwrc rc vss 2f
cws s vss 1f
.ends

.subckt satdsm_clockgen vdd vss clk pd rst d p1 p1b p1d p1db p2 p2b p2d p2db pi pib sp spb sn snb cclk rsto rstob ch chb

* INPUT GATING
* In power-down ckb0 is held high and x1, x2 low, so nothing past the
* input NAND toggles.
xpdb pd pdb vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xckb clk pdb ckb0 vdd vss satdsm_clockgen_nand2 wn=1u wp=1u
xck ckb0 ck0 vdd vss satdsm_clockgen_inv wn=1u wp=2u

* NON-OVERLAP
* Phase 1 waits for p2d, sp and sn to fall at the driver outputs. Phase 2
* waits for p1d, the last phase-1 edge (cclk falls with p1). The extra
* inverters set the gap.
xlate p2d sp sn late2b vdd vss satdsm_clockgen_nor3 wn=0.5u wp=2u
xlate2a late2b late2c vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xlate2b late2c late2d vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xlate2 late2d late2 vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xx1 ckb0 late2 x1 vdd vss satdsm_clockgen_nor2 wn=1u wp=4u
xlate1a p1d late1a vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xlate1b late1a late1b vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xlate1c late1b late1c vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xlate1 late1c late1 vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xx2 ck0 late1 pd x2 vdd vss satdsm_clockgen_nor3 wn=1u wp=6u

* PHASE 1 DRIVERS
* p1 and p1d run through the same number of inverters, so their skew is
* mostly the RC cell.
xa0 x1 a0 vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xa0b a0 a0b vdd vss satdsm_clockgen_inv wn=1u wp=2u
xa1 a0b a1 vdd vss satdsm_clockgen_inv wn=2.5u wp=5u
xp1 a1 p1 vdd vss satdsm_clockgen_inv wn=6u wp=12u        ; 8 x 10u NMOS and wire, 200 fF
xp1b p1 p1b vdd vss satdsm_clockgen_inv wn=1u wp=2u       ; small PMOS switches

xd1 x1 d2 vdd vss satdsm_clockgen_rcdelay length=280u wn2=2u wp2=4u wn3=6u wp3=12u
xp1d d2 p1d vdd vss satdsm_clockgen_inv wn=14u wp=28u     ; 4 gates of 64u and wire, 460 fF
xd3 d2 d3 vdd vss satdsm_clockgen_inv wn=4u wp=8u
xp1db d3 p1db vdd vss satdsm_clockgen_inv wn=10u wp=20u   ; same on the PMOS side

* COMPARATOR CLOCK
* cclk = p1 and p1d: it rises after p1d and falls with p1.
xcc a1 d2 cc0 vdd vss satdsm_clockgen_nor2 wn=1u wp=4u
xcc1 cc0 cc1 vdd vss satdsm_clockgen_inv wn=1u wp=2u
xcclk cc1 cclk vdd vss satdsm_clockgen_inv wn=3u wp=6u

* PHASE 2 DRIVERS
xb0 x2 b0 vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xb0b b0 b0b vdd vss satdsm_clockgen_inv wn=1.5u wp=3u
xb1 b0b b1 vdd vss satdsm_clockgen_inv wn=1u wp=2u
xp2 b1 p2 vdd vss satdsm_clockgen_inv wn=3u wp=6u         ; small switches and wire
xp2b p2 p2b vdd vss satdsm_clockgen_inv wn=1u wp=2u
* pi stays low in reset, so the sampling capacitors never dump onto the reset loop
xc1 b0b r1 c1 vdd vss satdsm_clockgen_nand2 wn=3u wp=3u
xpi c1 pi vdd vss satdsm_clockgen_inv wn=8u wp=16u        ; 4 x 20u NMOS virtual-ground switches
xpib pi pib vdd vss satdsm_clockgen_inv wn=0.5u wp=1u

* The phase-2 cell is longer because its early path is slower.
xe1 x2 e2 vdd vss satdsm_clockgen_rcdelay length=298u wn2=2u wp2=4u wn3=6u wp3=12u
xp2d e2 p2d vdd vss satdsm_clockgen_inv wn=2u wp=4u
xe3 e2 e3 vdd vss satdsm_clockgen_inv wn=2u wp=4u
xp2db e3 p2db vdd vss satdsm_clockgen_inv wn=3u wp=6u

* DAC SELECT
* d only moves after cclk rises, when p2d, sp and sn are already low.
xdb d db vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xnsp e3 d nsp vdd vss satdsm_clockgen_nand2 wn=2u wp=2u
xf1p nsp f1p vdd vss satdsm_clockgen_inv wn=3u wp=6u
xspb f1p spb vdd vss satdsm_clockgen_inv wn=10u wp=20u    ; 4 gates of 64u and wire
xf2p f1p f2p vdd vss satdsm_clockgen_inv wn=3u wp=6u
xsp f2p sp vdd vss satdsm_clockgen_inv wn=10u wp=20u

xnsn e3 db nsn vdd vss satdsm_clockgen_nand2 wn=2u wp=2u
xf1n nsn f1n vdd vss satdsm_clockgen_inv wn=3u wp=6u
xsnb f1n snb vdd vss satdsm_clockgen_inv wn=10u wp=20u
xf2n f1n f2n vdd vss satdsm_clockgen_inv wn=3u wp=6u
xsn f2n sn vdd vss satdsm_clockgen_inv wn=10u wp=20u

* RESET BUFFER
xr1 rst r1 vdd vss satdsm_clockgen_inv wn=1u wp=2u
xrst r1 rsto vdd vss satdsm_clockgen_inv wn=3u wp=6u
xrstb rsto rstob vdd vss satdsm_clockgen_inv wn=3u wp=6u

* CHOPPER PHASE
* A toggle flip-flop clocked by x1 rising, so the chopper flips at the start of
* phase 1, after every phase-2 switch has opened. Reset clears it to ch = 0.
xtc1 x1 tcb vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xtc2 tcb tc vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
* master, open while tc is low
xmin tfb tcb tc m vdd vss satdsm_clockgen_tg
xmnor m rsto mb vdd vss satdsm_clockgen_nor2 wn=0.5u wp=2u
xmfb mb mfb vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xmhold mfb tc tcb m vdd vss satdsm_clockgen_tg
* slave, open while tc is high
xsin mb tc tcb s vdd vss satdsm_clockgen_tg
xsnor s rsto q vdd vss satdsm_clockgen_nor2 wn=0.5u wp=2u
xsfb q tfb vdd vss satdsm_clockgen_inv wn=0.5u wp=1u
xshold tfb tcb tc s vdd vss satdsm_clockgen_tg
* break-before-make drivers
* Each NOR holds its phase low until the other phase has fallen at the driver
* output, so the chopper switches of both states are never on together. Both
* states are open for 0.14 to 0.31 ns after each toggle (ff_hot to ss_hot).
* Reset also holds ch low directly. Without it the loop of the two NORs left the
* operating point unsolved at ss, -20 C, 1.08 V with bcs passives. It enters at the
* NAND because a third NOR input delayed the falling edge of ch by 56 ps, which
* moved y1 more at each toggle.
xchn tfb chb chn vdd vss satdsm_clockgen_nor2 wn=1u wp=4u
xch1 chn rstob ch1 vdd vss satdsm_clockgen_nand2 wn=4u wp=4u
xch2 ch1 ch vdd vss satdsm_clockgen_inv wn=8u wp=16u        ; input and first-stage chopper gates
xchbn q ch chbn vdd vss satdsm_clockgen_nor2 wn=1u wp=4u
xchb1 chbn chb1 vdd vss satdsm_clockgen_inv wn=2u wp=4u
xchb2 chb1 chb vdd vss satdsm_clockgen_inv wn=8u wp=16u

* WIRE LOADS
cwx1 x1 vss 2f
cwx2 x2 vss 2f
cwa1 a1 vss 2f
cwb1 b1 vss 2f
cwc1 c1 vss 2f
cwd2 d2 vss 3f
cwd3 d3 vss 2f
cwe2 e2 vss 3f
cwe3 e3 vss 2f
cwf1p f1p vss 3f
cwf2p f2p vss 2f
cwf1n f1n vss 3f
cwf2n f2n vss 2f
cwl1 late1 vss 2f
cwl2 late2 vss 2f
cwa0b a0b vss 2f
cwb0b b0b vss 2f
cwm m vss 1f
cws s vss 1f
cwchn chn vss 1f
cwchbn chbn vss 1f
cwch ch vss 20f
cwchb chb vss 20f
.ends
