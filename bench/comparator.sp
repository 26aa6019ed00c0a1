satdsm comparator resolution time

.param vcm=0.55

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* CLOCK
* 20 MHz through the kit buffer, as the clock generator's cclk driver would.
vclk ck0 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk ck0 ck1 50
xckbuf cclk ck1 vdd 0 sg13g2_buf_2
cwclk cclk 0 5f

* INPUTS
* Differential input: -50 mV, then +1 mV, -1 mV, +1 mV, changed while precharging.
* Series resistance and 1 pF stand in for the second integrator's output.
vip sp 0 pwl(0 {vcm-0.025} 40n {vcm-0.025} 41n {vcm+0.0005} 90n {vcm+0.0005} 91n {vcm-0.0005} 140n {vcm-0.0005} 141n {vcm+0.0005})
vin sn 0 pwl(0 {vcm+0.025} 40n {vcm+0.025} 41n {vcm-0.0005} 90n {vcm-0.0005} 91n {vcm+0.0005} 140n {vcm+0.0005} 141n {vcm-0.0005})
rip sp inp 200
rin sn inn 200
cip inp 0 1p
cin inn 0 1p

* DEVICE UNDER TEST
xdut vdd 0 inp inn cclk q qb satdsm_comparator

* LOADS
* Select gates of the clock generator, wire and output driver on q.
xsel1 s1 q cclk vdd 0 sg13g2_nand2_1
xsel2 s2 qn vdd 0 sg13g2_inv_1
xsel3 qn q vdd 0 sg13g2_inv_1
cwq q 0 10f
xdout dout q vdd 0 sg13g2_buf_2
cdout dout 0 50f
cwqb qb 0 5f

.control
set num_threads=1
save v(cclk) v(q) v(qb) v(vdd)
tran 5p 190n
let vs = v(vdd)[0]
let qn = v(q)/vs
let qbn = v(qb)/vs
let ckn = v(cclk)/vs

* positive decision at the 60 ns edge
meas tran tck1 when ckn=0.5 rise=2
meas tran tq1 when qn=0.9 rise=1
meas tran tqb1 when qbn=0.1 fall=1
* negative decision at the 110 ns edge
meas tran tck2 when ckn=0.5 rise=3
meas tran tq2 when qn=0.1 fall=1 from=100n
meas tran tqb2 when qbn=0.9 rise=1 from=100n
meas tran qa find qn at=40n
meas tran qp find qn at=105n
meas tran qm find qn at=155n
meas tran qx find qn at=185n

let r1 = max(tq1, tqb1) - tck1
let r2 = max(tq2, tqb2) - tck2
let rs = max(r1, r2) * 1e9
let ok = 0
if (qa < 0.1) & (qp > 0.9) & (qm < 0.1) & (qx > 0.9) & (r1 > 0) & (r2 > 0)
  let ok = 1
end
echo "resolve_ns = $&rs"
echo "q_ok = $&ok"
.endc
.end
