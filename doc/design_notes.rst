Design notes
============

Each entry is a failure met while building satdsm: what failed, its cause and
its fix. Figures name the run that gave them and come from schematic
simulation unless stated.

Sequencer and its testbench
---------------------------

* **Two unknown outputs counted as none.** The testbench added two one-bit
  flags, so two unknown outputs wrapped to 0. Each flag is now an integer.
* **RTL reset missed at time zero.** With PD and BIAS_OK initialised low, the
  RTL registers saw no edge on their asynchronous reset and stayed unknown
  until the first clock edge, while the gate-level netlist was clean. The
  testbench now drives both inputs from X to 0 once every process waits, so
  the reset is an edge in both views.
* **A hold check overwritten.** The check that PD alone holds reset while
  BIAS_OK stays high was overwritten by the next check. It is now a check of
  its own.
* **OpenSTA call removed.** ``sta::find_corner`` does not exist in the
  installed OpenROAD, so the slack report failed. The flow script now calls
  ``sta::worst_slack`` with ``-corner``.

OTA and common-mode feedback
----------------------------

* **Common-mode loop peaking.** The first-stage common-mode diode load lost
  its stiffness at high frequency and the common-mode loop peaked near 50 MHz
  in ota_loop. Bypass capacitors on the diode nodes fixed it.
* **Regenerative common-mode path.** With the common-mode control on the NMOS
  side of the output stage, the feed-forward device carried less than the
  output PMOS and the common-mode path through the first two stages and the
  Miller capacitors turned regenerative. The control now sits on the PMOS
  side.
* **Power-down leakage.** The CMFB node keeps its charge in power-down and can
  hold the control devices on. Switching the PMOS sources off and stacking
  series switches on the NMOS side brought the leakage at ff_hot from a few
  uA down to the sub-uA range.
* **Replica drain at the wrong voltage (open).** cmfb_rails reads 1.4 mV at
  tt but 22.6 to 39.7 mV at ss and ff, int_reset 44 mV at ss_cold, and the
  modulator's cm_error_mv 23.5 to 31.7 mV at ss_cold, ss_hot and ff_hot.
  The replica's control device is a diode, so its drain sits at vdd - Vsg
  (0.51 V at ss_cold, 0.86 V at ff_hot) while the outputs sit at 0.55 V,
  and the output stage gains only about 6 from drain to control gate.
* **Replica servo tried and not kept.** A small amplifier with
  complementary input pairs held the replica drain at the output common
  mode, with CMFB switches four times wider for ss_cold, and output
  switches of the first integrator twice as wide so that it still settled at
  ss_cold with the common mode on VCM (12.7 ns). cmfb_rails then read 2.0 to
  4.9 mV at every corner and the modulator's cm_error_mv 0.6 to 2.8 mV at
  ss_cold, ss_hot and ff_hot, with the function row met there. At tt,
  though, the output common mode wandered 23 to 33 mV above VCM while the
  modulator ran, and the function row read 2.03% of full scale against
  2%, so the change was taken out. The servo's loop in switched operation
  is the next thing to look at. With an NMOS input pair alone the servo had
  starved when the outputs were low after power-down, and vbcm held them
  there (376 mV).

* **Flicker noise over budget (open).** The model bench puts the first
  OTA's in-band flicker at 12.9 uV at tt and 13.7 uV at ff_hot against the
  plan's 8 uV, so the lowest tone bin misses 72 dB at tt and ss_hot (71.87
  and 71.85 dB in the CI run). First-stage loads of twice the width and
  length (four times the area, the same W/L) were tried: ota_loop at
  ss_cold then read 32 to 47 deg of phase margin, so they were not kept.

Comparator, clock generator and bias
------------------------------------

* **Comparator memory.** The SR latch loaded its two inputs unequally with its
  state, so a 1 mV input was overridden by the previous decision. Both sides
  are buffered.
* **Bias drift with supply.** In weak inversion DIBL moved the beta
  multiplier's current by 10% from 1.0 to 1.2 V. K = 8 and devices near
  strong inversion hold it within 6%.
* **False BIAS_OK during start-up.** The current detector also trips while
  vbn lags vbp early in the start-up. Its output must now hold for a timer of
  about 0.25 us before BIAS_OK rises, and bias_ramp counts one rising edge.

Integrators and whole circuit
-----------------------------

* **Sampled charge dumped onto the reset loop.** In reset, the virtual-ground
  switches still closed in each phase 2, so Cs moved its input and DAC charge
  into the reset loop. The second integrator railed: in int1_settle at tt, y2
  stood near +1.19 V differential at reset release and the resonator fit read
  g = 1.36e-3. The clock generator now holds pi low while reset is high, and
  two small switches hold the top plates of Cs at vcmi.
* **Whole-circuit operating point.** With all blocks at once the operating
  point did not converge, and a 50 ns supply ramp gave "timestep too small".
  The modulator bench, int1_settle and the model's resonator deck now start
  from zero (uic) and ramp the supply and references over 100 to 200 ns with PD
  high. The resonator deck's operating point had failed at ss_cold in the
  same way.
* **VALID shorted to its own buffer.** The top level named the sequencer's
  output net valid and the pin VALID. SPICE names are case-blind, so the
  output buffer's input and output were one net, and the pin rose only to
  0.13 V for a moment at tt while the sequencer alone, in a bench of its
  own, raised it cleanly. The net is now valid_seq.
* **First integrator rang at ss_cold.** In int1_settle at ss_cold the
  output overshot a 200 mV step by 50% and was still 3% off at the end of
  phase 2 (settle_ns 23.1, step errors 10 to 12%), while tt settled in 5 ns.
  The switches in series with Ci, at the OTA output and at the virtual
  ground, were 10 um; four times wider they give 18.4 ns and step errors
  under 0.36% at ss_cold. Widening the virtual-ground switches of Cs alone,
  or the Ci switch at the virtual ground alone, changed nothing.
* **Whole-circuit run stopped at the supply node.** With 0.5 Ohm in series
  with each supply, runs stopped with "timestep too small" and trouble at
  vdda, at 0.1 to 12.9 us depending on corner, tolerance and method (Gear of
  first or second order, trapezoidal, KLU, rshunt and more Newton iterations
  all failed somewhere). A pad capacitance moved the stop but did not remove
  it, and a stiff supply did. Runs then stopped at vrefp (5 Ohm) instead,
  with trapezoidal and with Gear integration, and int1_settle stopped at its
  0.5 Ohm supply at ss_cold. Replacing every cap_cmim by a plain capacitor
  let one such run pass its stopping point, which points at the stiff
  55 mOhm series resistor in the kit's MIM model meeting a low-impedance
  node, but that was one run. With supplies and references driven straight
  from the sources, as decoupling at the pins would, the stop moved on to
  vinp (50 Ohm) at ss_cold, in a trapezoidal and a Gear run. The node that
  ngspice names is the first unconverged one in netlist order, so the whole
  solution had failed, not that node. Replacing every kit resistor by a plain
  one changed nothing, and neither did the pivot tolerances of the solver.
  Replacing every cap_cmim by a plain capacitor passed, twice, but so did
  other small changes (2 fF on the Schmitt trigger's inner nodes, the two
  bias capacitors as plain ones together but neither alone), so the stops
  behave like a rare solver failure whose place moves with any change,
  not like a fault of one device. ngspice's cshunt option, a capacitor
  from every node to ground, made them rarer: with 0.1 fF one of four long
  runs still stopped (tt at -0.7 of full scale, at 13.7 us), and 1 fF let
  four of five short cases pass the points where they had stopped. 1 fF is
  set for every bench in the sign-off configuration. modulator.py repeats a
  stopped run with the Gear method, then with a 1 ns maximum step, and
  prints a note when it does, which can double or triple the bench's CPU
  time. With the 2 ns step, one trapezoidal run of two still stopped
  (ff_hot at 1.6 us).
* **Long-run CPU time.** At the corner header's reltol of 1e-4 the whole
  modulator run took several times the 15-minute target, and at 1e-3 with
  Gear 31 to 33 minutes. Trapezoidal integration with twice the default
  relative tolerance and truncation-error factor took about 50 s per
  simulated microsecond; over the first 3 us at tt each of the two moved y1
  by at most 1 mV at the ends of phase 2, with no bit changed. A 5 ns
  maximum step let the power-up ramp stop at ss_cold at 49 ns in a Gear run,
  where 2 ns passed, and the 2 ns step also made the whole run faster
  (ss_cold 9.3 minutes, 12 minutes of CPU with the model characterisation
  beside it).
* **Reset bench measures.** ``meas ... par('...')`` inside .control found no
  vector, so int_reset gave no figure. The differences are now vectors made
  with ``let`` before the measures.

Model bench
-----------

* **OTA thermal noise referred through the wrong gain.** The first cut
  divided the output noise held at the end of phase 2 by Cs1/Ci1 and gave
  19.9 uV in band at tt. What stays in the integrator when Cs1 opens is Cs1
  times the virtual-ground noise, which is beta times the output noise, so the
  input-referred term is beta times the output noise: 5.2 uV at tt, against
  the plan's 2kT beta/Cm1 estimate of 6 uV.
* **Shunt capacitors upset the OTA deck at ff_hot.** With cshunt in the
  sign-off header, the operating point of the model bench's OTA deck settled
  with the output common mode at 0.69 V at ff_hot, so the model bench and
  the agreement run in the modulator bench stopped there. An
  ``.option cshunt=0`` in the deck did not override the header. model.py now
  gives that deck, which runs only .op, .ac and .noise, a copy of the header
  without cshunt; the resonator transient keeps it.
* **Tone bin of the row.** A version that judged bin 103 alone passed at
  ss_hot with 72.23 dB while bin 61 gave 71.88 dB. The specification holds
  every in-band tone to 72 dB, so ``sndr_db`` is the lowest of bins 61, 103
  and 151.

Build and CI
------------

* **make test failed on an open verdict.** The Makefile compared the last
  line of ``signoff run`` with "SIGNOFF OPEN" exactly, but the line carries
  a summary after the verdict, so a run that ended SIGNOFF OPEN with exit 0
  failed make test. The comparison now takes the verdict as a prefix.
