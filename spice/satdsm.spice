.include satdsm_int1.spice
.include satdsm_int2.spice
.include ../build/rtl/satdsm_sequencer.spice

.subckt satdsm VDDA VDDD VSS VINP VINN VREFP VREFN VCM CLK PD DOUT VALID

* BIAS
xbias VDDA VSS PD VCM ibias1 ibias2 vcmi bias_ok satdsm_bias

* WAKE-UP SEQUENCER
* SPICE names are case-blind, so the register's net must not be called valid like the pin.
xseq VDDD VSS CLK PD bias_ok rst_int valid_seq satdsm_sequencer

* CLOCK PHASES
xclk VDDA VSS CLK PD rst_int d p1 p1b p1d p1db p2 p2b p2d p2db pi pib sp spb sn snb
+ cclk rst rstb ch chb satdsm_clockgen

* INTEGRATORS
xint1 VDDA VSS VINP VINN VREFP VREFN VCM vcmi y2p y2n y1p y1n
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rst rstb ibias1 PD bias_ok ch chb satdsm_int1
xint2 VDDA VSS y1p y1n VREFP VREFN VCM vcmi y2p y2n
+ p1 p1b p1d p1db p2 p2b p2d p2db pi sp spb sn snb rst rstb ibias2 PD bias_ok satdsm_int2

* QUANTIZER
xcmp VDDA VSS y2p y2n cclk d db satdsm_comparator

* OUTPUT DRIVERS
xdout DOUT d VDDD VSS sg13g2_buf_2
xvalid VALID valid_seq VDDD VSS sg13g2_buf_2

* WIRE LOADS
cwy1p y1p VSS 30f
cwy1n y1n VSS 30f
cwy2p y2p VSS 30f
cwy2n y2n VSS 30f
cwvcmi vcmi VSS 50f
cwd d VSS 10f
.ends
