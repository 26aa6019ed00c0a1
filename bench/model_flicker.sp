satdsm first OTA noise densities per device in unity feedback, for the chopped flicker

.param vshift={vcm - 0.19*vdd}

* SUPPLY
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5 noisy=0
vpd pd_src 0 0
rpd pd_src pd 1k
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 5 noisy=0

* OTA IN ONE CHOPPER STATE
* ch low and trim low, as in the OTA deck. .noise cannot chop, so model.py folds the
* densities of the devices before the second chopper around fs/2 itself.
xbias vdd 0 pd vcm ibias1 ibias2 vcmi bias_ok satdsm_bias
xota vdd 0 inp inn outp outn cmfb vbcm ibias1 pd 0 0 vdd satdsm_ota
cloadp outp 0 1.3p
cloadn outn 0 1.3p

* CMFB STAND-IN
* The switched-capacitor CMFB cannot take part in .noise. Its sense capacitors stay,
* and a common-mode-only feedback holds the outputs at vcm.
xcsp outp cmfb cap_cmim w=11.55u l=11.55u
xcsn outn cmfb cap_cmim w=11.55u l=11.55u
cpsp outp 0 14f
cpsn outn 0 14f
cwcmfb cmfb 0 10f
ecm cmfb_drive 0 vol='v(vbcm) + 10*(0.5*(v(outp)+v(outn)) - v(vcm))'
rcmfb cmfb_drive cmfb 1meg noisy=0

* UNITY FEEDBACK
* The level shifts set the input common mode near vcmi. vlsn is the input that the
* densities are referred to.
vlsp outp inn dc {vshift}
vlsn outn inp dc {vshift} ac 1
.nodeset v(outp)={vcm} v(outn)={vcm}

.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata model_flicker_op.dat v(outp) v(outn) v(inp) v(vcmi)
noise v(outp,outn) vlsn dec 20 10 10g 1
setplot noise1
set filetype=ascii
write model_flicker.raw
.endc

.end
