satdsm first integrator noise across Cs1 as phase 2 leaves it

.param vcmi_nominal=0.22

.include ../spice/satdsm_int1.spice

* SUPPLY AND REFERENCES
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5 noisy=0
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 5 noisy=0
vrefp vrefp_src 0 dc {vcm + vref/2} ac 1
rrefp vrefp_src vrefp 5 noisy=0
vrefn vrefn_src 0 dc {vcm - vref/2}
rrefn vrefn_src vrefn 5 noisy=0
vinp vinp_src 0 {vcm}
rinp vinp_src vinp 50 noisy=0
vinn vinn_src 0 {vcm}
rinn vinn_src vinn 50 noisy=0
vy2p y2p_src 0 {vcm}
ry2p y2p_src y2p 100 noisy=0
vy2n y2n_src 0 {vcm}
ry2n y2n_src y2n 100 noisy=0

* PHASE 2 WITH D HIGH, OUT OF RESET
* The chopper holds ch low, and trim is low so that the replica sets vbcm. Gate levels
* are static here, so one source each serves every switch.
vhigh high_src 0 {vdd}
rgh high_src high 50 noisy=0
vlow low_src 0 0
rgl low_src low 50 noisy=0
vpd pd 0 0

* BLOCKS
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
* p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rst rstb
xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi y2p y2n y1p y1n
+ low high low high high low high low high high low low high low high ibias1 pd low low high satdsm_int1

* SECOND-STAGE LOAD
* In phase 2 the second integrator's input gates are open and Cs2's bottom plates sit
* at the references, so y1 sees the open gates alone.
xin2p y1p a2p low high vdd 0 satdsm_tgate
xin2n y1n a2n low high vdd 0 satdsm_tgate
xref2p vrefp a2p high low vdd 0 satdsm_tgate
xref2n vrefn a2n high low vdd 0 satdsm_tgate
cpa2p a2p 0 50f
cpa2n a2n 0 50f
cwy1p y1p 0 30f
cwy1n y1n 0 30f
cwvcmi vcmi 0 50f

* DC PATHS
* The capacitors leave the virtual grounds, the CMFB node and the reset loop without
* a DC level. Noiseless 1 MOhm paths from Ci1's output plates to the opposite virtual
* grounds, shifted by vcm - vcmi, hold the differential level, and a common-mode-only
* source holds cmfb. With 100 MOhm the input pair's gate leakage moved the outputs by
* 0.15 V, and with 10 MOhm the operating point fell back to a transient one in a wrong
* state after a change of the CMFB. The paths act below about 80 kHz, under the band
* edge where the noise integral starts. rshunt gives the floating plates of the reset
* loop and the resonator a level.
vlsp xint1.cop lsp dc {vcm - vcmi_nominal}
rdcp lsp xint1.vgn 1meg noisy=0
vlsn xint1.con lsn dc {vcm - vcmi_nominal}
rdcn lsn xint1.vgp 1meg noisy=0
ecm cmfb_drive 0 vol='v(xint1.vbcm) + 100*(0.5*(v(y1p)+v(y1n)) - v(vcm))'
rcmfb cmfb_drive xint1.cmfb 1meg noisy=0
.option rshunt=1e12
.nodeset v(y1p)={vcm} v(y1n)={vcm} v(xint1.vgp)={vcmi_nominal} v(xint1.vgn)={vcmi_nominal}

* PROBE
* Differential voltage across Cs1, top plate against bottom plate on each side, which is
* the charge that Cs1 carries away when its switches open.
eprobe probe 0 vol='v(xint1.gp) - v(xint1.ap) - v(xint1.gn) + v(xint1.an)'
rprobe probe 0 1g noisy=0

.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata model_phase2_op.dat v(y1p) v(y1n) v(xint1.vgp) v(xint1.vgn) v(vcmi) v(xint1.ap) v(xint1.an) v(vrefp) v(vrefn)
noise v(probe) vrefp dec 20 156.25k 10g 1
setplot noise2
print all > model_phase2_noise.txt
.endc

.end
