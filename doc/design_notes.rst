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
  testbench was changed to drive both inputs from X to 0 once every process
  waits, which made the reset an edge but left the RTL fault in place.
* **RTL unknown through a power-down held from time zero.** With PD high and
  BIAS_OK low as initialisers, so with no event at time zero, the RTL's
  rst_int and VALID read X for the whole power-down, since no edge of reset_n
  reached the register processes and PD stops the clock ahead of the gate.
  The gate-level netlist reset on the level. A second run of each view now
  powers up that way, and at commit 5470cd7 it gave 1 failure and 2 unknown
  outputs on the RTL view (sequencer bench). reset_n is now set in an
  always_comb block, which runs once at time zero after the register
  processes wait, so they see reset_n fall from X. The synthesised netlist is
  the same text as before.
* **A hold check overwritten.** The check that PD alone holds reset while
  BIAS_OK stays high was overwritten by the next check. It is now a check of
  its own.
* **OpenSTA call removed.** ``sta::find_corner`` does not exist in the
  installed OpenROAD, so the slack report failed. The flow script now calls
  ``sta::worst_slack`` with ``-corner``.
* **Sequencer clock running in power-down.** The clock gate was enabled by
  ~VALID, and VALID is low in power-down, so nine flip-flops ran at 20 MHz
  and VDDD drew 6.07 uA at ff_hot with CLK running (pd_current, schematic).
  PD now stops the clock ahead of the gate through a kit and2 cell with ~PD.
  A nor2b tried first drew 0.479 uA, because the inverter on its clock input
  keeps toggling. The and2 gives 0.315 uA at ff_hot against the new 0.5 uA
  row ``pd_current_digital``. The testbench checks that the clock into the
  gate and the gated clock stay still in power-down (checks 66 to 70).
* **Final report hung after the clock stop.** With PD feeding the and2, PD
  ran down the clock tree as data, and the flow's last step hung drawing the
  worst path at a clock-tree dummy load ("Timing pin clkload0/Y has a null
  net"), twice. The SDC cuts PD's arc through the and2. A runt pulse there
  meets only registers held in reset, so no check is lost. Slack is 9.04 ns
  setup and 0.127 ns hold with no route violation (9.07 and 0.128 ns before).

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

* **Common-mode servo.** A five-transistor servo (NMOS pair 10u/3u, PMOS
  loads 16u/2u in weak inversion, tail from half the OTA's bias diode, 8.4 uA
  at tt in the first integrator) integrates cmfb - vbcm onto 1.5 pF once
  BIAS_OK rises. Over 30 seeds at tt its offset has 1.16 mV sigma in an
  operating point, and it slews 1.3 V/us at ss_cold.
* **Servo offset from the pair's output conductance.** The halo NMOS pair's
  output conductance turned the 50 to 80 mV between its drains into 1.6 to
  2.3 mV of offset. Cascodes cut that to 0.2 to 0.6 mV but cut the pair off
  above about vdd - 0.45 V, where the OTA's control voltage sits, and the
  second integrator ended 143 mV off at tt. The cascodes were taken out and
  the loads moved to weak inversion.
* **Servo floated with its own output.** With cmfb at a rail the servo's
  nodes floated and cmfb_rails' operating point failed. The inverting input
  now senses vbcm behind the output gate, so every node keeps a DC path
  while trim is low.
* **Servo followed cmfb to the rail.** In cmfb_rails, with trim high from
  time zero, the servo dragged vbcm to ground and left 272 mV after 20
  cycles at ss_cold. trim now stays low for six cycles, as BIAS_OK does. The
  old bench converged only by the transient fallback because the flying
  capacitors floated with p1 low at time zero; p1 now starts high.
* **Reset capacitors did not settle at ss_cold.** Through four 13 kOhm gates
  in series, with the outputs 0.37 V apart per side, the unequal remainders
  moved the common mode by about 12 mV in reset. The reset capacitors now
  have their own gates on rst-gated phases.
* **Charge injection on cmfb.** The 4u/8u CMFB gates put the common mode
  6 mV lower in p1 than in p2 at tt. Half-size dummies on cmfb fixed it.
* **Servo too slow at ss_cold.** With a quarter of the bias diode as tail
  (0.7 V/us), the first integrator was 42 mV off at VALID in int_reset at
  ss_cold. A tail of half the diode gives 4.2 mV.
* **Opposite-rail release.** With vbcm held at 0 V in power-down, the
  operating point of the integrators did not converge and the transient
  fallback left vbcm at the supply. The case is therefore a power-up with
  PD low from zero (uic), where vbcm starts at ground, in bench cm_wake.
* **Common-mode step read on a drifting level.** cm_step kicked the outputs
  150 ns after its initial condition, with reset low from the start, and
  read undershoot and settling against the level just before the kick. At
  tt the common mode then still lay 36 mV above VCM and fell by 0.28 mV/ns
  through the whole phase, so that drift read as a 28% undershoot (36.6% at
  ff_hot) and 11.7 ns at ss_cold. Against a run without the kick the return
  had no undershoot at tt and a 2.5 ns time constant. The bench now starts
  like cm_swing (reset until 402 ns, the kick 450 ns later, 8 ns into
  phase 1) and holds an unkicked copy of the same circuit in the same run,
  so both share every time point, and reads the difference. Single runs
  at each corner: settling 5.7 to 8.6 ns (ss_cold), undershoot 0 to 3.5%
  (ff_hot). The new deck's operating point converges at every corner with
  gmin stepping, where the old one fell back on a transient one at ss_cold.
* **cmfb_rails operating point.** The virtual grounds of the reset loop
  reach DC only through capacitors, and the OTA is open at DC, so the
  operating point had no solution and ngspice fell back on a transient one
  at every corner. Initial conditions on the virtual grounds (0.44 V) and
  the outputs (VCM), beside the control node at each rail, give it one.
* **Second cut of the first OTA.** The first OTA is chopped at fs/2. The
  input chopper and the chopper after the first stage are NMOS switches
  (20u/0.13u, 49 and 151 Ohm at ss_cold), with only the pair's drains and
  the first-stage loads on the chopped node (0.23 to 0.34 V), so the switch
  pole sits near 40 ps against the 120 ps limit. The replica is 1/4 scale
  and its current is switched off once the servo takes vbcm. With the bias
  block's own current, ota_loop reads 58.3 to 70.8 deg of margin over the
  corners, loads and both chopper states (ff_hot at 1.5 pF the worst), and
  ota_psrr 54.7 dB at the worst of 30 seeds.
* **Four-copy loop deck lost its operating point at ss_cold.** ngspice then
  ran .ac on a dead OTA and the loop read -1. Nodesets fixed it, and
  bench/ota_loop.py rejects a loop whose phase at 10 Hz lies more than 90 deg
  from zero.
* **PSRR guard never tripped.** Vectors made with ``let`` in the operating
  point's plot are not seen from the .ac plot, and an ``if`` on a missing
  vector is false. The guard now reads the op plot's vectors by name.
* **Common-mode loop led past +180 deg.** With second-stage loads four times
  larger, the 0.2 pF bypass of the second stage's common-mode diode no
  longer held it stiff, and the half-bias copy's common-mode loop phase rose
  to +211 to +227 deg at its last crossing. Larger bypass capacitors (16 um
  square) made every crossing lag. The same case led to the rule in
  ota_loop.py that a leading crossing is measured from +180 deg.
* **Replica trim depends on finger count.** The replica's feed-forward
  device at 104u in 13 fingers and at 100u in 10 fingers differ by 12 mV in
  vbcm, so the finger count is part of the trim.
* **Phase-2 OTA noise over budget (open, three attempts).** The in-band
  noise besides quantization and kT/C must stay at 8 uV at ff_hot.

  - Attempt 1 (first cut): first-stage loads of four times the area for
    flicker. The phase margin at ss_cold fell to 32 deg, so they were not
    kept.
  - Attempt 2: the chopper. In-band flicker fell from 13.7 uV to about
    1 uV at ff_hot (estimate from .noise).
  - Attempt 3: a larger Cm1 (4.1 pF), 410 uA of tail, a 240 um pair and
    four times larger second-stage loads. The OTA's noise across Cs1's
    plates fell by 24% in a deck of the first integrator in phase 2, but a
    band split showed most of what remains between 150 MHz and 600 MHz and
    above, from the second stage, where Cm1 and gm_1 no longer reach. Quieter
    second-stage loads share their gate with the output PMOS, so a lower
    gm/Id raises the output device's saturation voltage, which the swing
    cannot spare. Closing it needs another bias scheme for the second stage.
* **Power-down current over 2 uA.** With the second cut of the OTA and the
  larger clock drivers, pd_current read 2.12 uA at ff_hot. A split of the
  supply by block in an operating point at ff_hot gave 0.53 uA for the bias
  block, almost all through its eight K devices, whose drains sat at vdd in
  power-down. A switch between vbp and those drains, opened in power-down,
  brought the bias block to 0.07 uA and the total to 1.65 uA.

Comparator, clock generator and bias
------------------------------------

* **Comparator memory.** The SR latch loaded its two inputs unequally with its
  state, so a 1 mV input was overridden by the previous decision. Both sides
  are buffered.
* **Bias drift with supply.** In weak inversion DIBL moved the beta
  multiplier's current by 10% from 1.0 to 1.2 V. K = 8 and devices near
  strong inversion held it within 6% in the first cut (see the second cut
  below).
* **False BIAS_OK during start-up.** The current detector also trips while
  vbn lags vbp early in the start-up. Its output must now hold for a timer of
  about 0.25 us before BIAS_OK rises, and bias_ramp counts one rising edge.

* **Chopper flip-flop had no operating point.** The chopper phase is a
  toggle flip-flop of transmission gates and NOR gates. With reset low at
  time zero, clockgen_timing's operating point failed at ss_cold ("timestep
  too small" in the transient fallback), because both latches are bistable.
  The bench now holds reset high for the first 20 ns, as the sequencer does
  at power-up. Benches that start from zero (uic) are not affected.
* **Delayed-phase spread (open).** The bottom-plate phases must open 0.3
  to 0.5 ns after the early ones at every corner, a window of 1.67 to 1.
  The first cut gave 0.29 ns at ff_hot and 0.67 ns at ss_cold. We measured
  each stage of the delay path at ss_cold and ff_hot:

  - Attempt 1: a lightly loaded first stage after the RC node, a 10 kOhm
    rppd resistor and the same number of inverters in the early and the
    delayed paths. The slow-ramp stage alone spread 2.9 to 1 (0.44 ns at
    ss_cold, 0.15 ns at ff_hot), so the delay spread 1.93 to 1.
  - Attempt 2: a salicided poly resistor (rsil, +3100 ppm/K), whose
    resistance falls at -20 C where the gates are slow. The RC stage then
    spread only 1.15 to 1 and each path 1.6 to 1 between ss_cold and
    ff_hot, but the phase-1 path was 0.08 ns slower than the phase-2 path.
  - Attempt 3: equal gate sizes in both delay cells and resistor lengths
    trimmed per path (280 and 298 um). clockgen_timing then reads 0.311 ns
    at ff_hot, 0.37 ns at tt and 0.49 ns at ss_cold, but 0.58 ns at ss_hot,
    where the resistor is 35% above typical.

  The MIM capacitor's corners alone spread 1.22 to 1, and the threshold
  stage's delay per unit of RC spread 1.35 to 1 between ss_cold and
  ff_hot, which leaves almost nothing of the window for the resistor. The
  third attempt is kept: clock_delay is met at every corner and
  clock_delay_max is missed at ss_hot.

Supply trip and bias, second cut
--------------------------------

Figures in this section are from bias_ramp, bias_start and pd_current at the
corners named, on the schematic, run with ``signoff sim`` on the tree of the
commit that adds the section.

* **BIAS_OK never rose at ss, -20 C, 1.08 V with bcs passives.** The supply
  detector compared 0.37 VDDA with vbn, one diode's gate voltage, and the
  divider stayed 1.5 mV below it, so the modulator never woke. The trip also
  spread from 0.85 to 1.06 V over the corners and crossings. The trip now
  compares a divider of VDDA (rhigh, 1 um wide) with VCM from the pin. It
  rises at 0.966 to 0.970 V at every corner and crossing, and once tripped
  an NMOS switch opens across the divider's bottom segment, so it falls
  at 0.911 to 0.919 V (51 to 55 mV of hysteresis). A second comparator keeps
  BIAS_OK low until VCM is above 0.3 VDDA (0.35 VDDA once the first has
  tripped), since a comparison against a missing VCM reads as a high
  supply. With VCM held at ground until 20 us, BIAS_OK rose at VCM = 0.38 to
  0.47 V.
* **A trip measured against VCM needs VCM at its level.** References that
  follow the supply all the way up pass the trip as soon as its comparator
  runs. The slow-ramp bench now brings its references to their levels once
  the supply passes 0.8 V, as a reference that regulates from there would,
  and the README states the condition.
* **Comparator output stuck high at ff_hot.** A single-stage comparator's
  output falls only to its tail node, about 0.33 V at ff_hot, and the Schmitt
  trigger behind it never switched back on a falling supply (no fall down to
  0.8 V). A common-source stage and an inverter follow the first stage now.
* **The current detector set BIAS_OK at ss.** With the replica resistor 8%
  above the core's, the detector's two currents differ by only about 5%, so
  its output rose with the supply instead of switching, and at ss_hot and
  ss_cold it released BIAS_OK at 0.99 and 1.02 V, behind the supply trip. A
  replica 20% larger switches at 0.43 to 0.81 V, well below the trip.
* **Bias current still rising past the trip.** At ss, -20 C, 1.32 V the
  output current at a 0.97 V trip was 88.6% of its value at 1.32 V, and the
  core's own current 89.8%: DIBL of the weak-inversion K devices with L =
  4 um. L = 8 um on every NMOS on vbn gave 90.4%, and L = 4 um on every PMOS
  on vbp 91.2% (the lowest crossing; 91.9 to 97.3% elsewhere). The larger
  gates slow the start-up: bias_start reads 0.59 us at tt and 0.74 us at
  ss_cold (0.24 us before), under its 1 us.
* **ota_gain_edge lost 0.03 dB at ss_hot (open).** The long devices moved
  the bias current by -1.2% at tt, +0.8% at ss_hot and -1.5% at ff_hot
  (ibias1 19.95, 13.75, 21.31 and 29.93 uA at tt, ss_cold, ss_hot and ff_hot
  in bias_start, against 20.18, 13.77, 21.14 and 30.37 uA in the first cut),
  and in the clean-clone CI run of commit 78d18b8 the first OTA's gain at the
  swing edge read 59.99 dB at ss_hot against 60 dB (60.02 dB before). The
  same run gives sndr 72.04 dB at ff_hot (72.14 dB before).

  - Attempt 1: a core resistor 0.8% longer (49.4 um, its replica 59.5 um)
    brought ss_hot back to its old current. The model bench on a copy read
    60.05 dB at ss_hot and sndr 72.32 dB at ff_hot, but in the clean-clone
    CI run of commit 31a91cd the model's OTA deck found no operating point
    at ss_cold (gmin and source stepping and the transient fallback all
    failed), so the model and modulator benches gave no figure there. The
    resistor went back to 49 um.

  The row stands in signoff/pending. The output stage's Vdsat (ota_targets
  in signoff/pending) is the lever that would give it margin.
* **Power-down leakage of the trip comparators.** With the first stage's
  output pulled low in power-down, each comparator's PMOS load mirrored the
  pair's leakage into it, 0.22 uA a comparator at ff_hot, and pd_current
  read 2.10 uA against 2 uA. Power-down now lifts both stages' outputs to
  the supply. The bias block alone draws 0.13 uA in power-down at ff_hot
  (0.089 uA before), and pd_current reads 1.72 uA.
* **"Timestep too small" at the trip.** With a Schmitt trigger behind the
  comparator inside the hysteresis loop, bias_ramp stopped at the trip of the
  5 us start-ups at tt. An inverter takes the Schmitt trigger's place, since
  the divider gives the hysteresis. The three-instance deck still stopped
  where the current detector flips back early in a start-up (ss, 85 C,
  1.32 V). At reltol 1e-3 it runs through at every corner, and the figures
  moved by under 0.1 mV.

Integrators and whole circuit
-----------------------------

* **pd_current had no operating point at ss, -20 C.** At both ss, -20 C
  crossings gmin stepping, source stepping and the transient fallback all
  failed, and a 100 ns ramp from zero stopped with "timestep too small" at
  ss, -20 C, 1.08 V with bcs passives. The deck now ramps every source from
  zero over 1 us with PD high and starts there (uic). The OTAs' internal
  nodes float in power-down and settle through leakage (at tt VDDA drew
  1.3 uA over 0.3 to 0.6 us and 0.058 uA after 60 us), so the clock starts
  at 100 us, and the deck prints no figure if the clock-stopped current
  still drifts by 0.01 uA or more. It reads 0.011 uA at ss, -20 C, 1.32 V,
  wcs and 0.009 uA at ss, -20 C, 1.08 V, bcs.
* **Second integrator slow at its largest step (open).** The new int2_settle
  bench steps y1 at VCM +/- 0.37 V per side against the opposite reference,
  0.62 V on each plate. The error from 20 ns is 1.18% at tt, 3.82% at
  ss_hot and 15.6% at ss_cold, and 0.065% at ff_hot (15.5 ns to 0.5%),
  against the first integrator's 0.5%. The plate step kicks the virtual
  grounds about 0.35 V apart, the input pair switches fully, and y2 slews at
  about 49 mV/ns differential at tt for 8 ns and 26 mV/ns at ss_cold for
  18 ns. int2 runs the same OTA at half bias current with the same 4.1 pF
  Cm1, so its slew rate and GBW are about half of int1's at about the same
  feedback factor. The switch drop is under 3 mV within 4 ns of pi rising.

  - Attempt 1: 20 um virtual-ground switches gave 1.22% at tt and 15.65%
    at ss_cold, slightly worse than 10 um, which stay with a true comment
    (947 Ohm at 0.45 V at ss_cold, 0.5 ns with Cs2).
  - Attempt 2, a bench copy not kept: int2's OTA fed from the first
    OTA's 20 uA bias output instead of its own 10 uA. The error from 20 ns
    at ss_cold falls to 0.574% (20.3 ns to 0.5%), still over 0.5%, at about
    twice int2's OTA current, which the 5.2 mW power row does not allow.

  Doubling int2's current would add about 1.3 mW and break the 5.2 mW row
  (an estimate, not simulated). An OTA variant with Cm1 scaled to int2's gm,
  or the second integrator's settling in the real-number model to show what
  the SNDR makes of it, are the levers left. The row stands in
  ``signoff/pending``.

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
* **Whole-circuit runs still stop now and then.** With PD driven through
  1 kOhm and no capacitance of its own, the first attempt at tt stopped with
  "timestep too small" at node pd near 1.3 us. A pad capacitance on PD, a
  100 Ohm driver and absolute tolerances of 10 uV and 0.1 nA let a 3.5 us
  run through and cut its CPU time by about a third, but a later run of
  all corners still stopped its first attempt at node clk (0.90 us at
  ss_cold, 6.75 us at tt) and at node pd (0.83 us at ss_hot), where the Gear
  attempt took over. CLK and the inputs now also carry a pad capacitance,
  but in the clean-clone run the first two attempts at ss_cold still
  stopped (node pd at 1.3 us, node vinp at 5.4 us) and the first at ss_hot
  (node clk at 1.65 us), so those runs took 61 and 46 minutes of CPU. The
  stop points moved with every change, as before (open, in the CPU-time row
  of signoff/pending).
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
* **Block benches stepped at the print step.** ngspice caps the time step
  at the print step when a transient gives no maximum step, so cm_swing,
  cmfb_rails and pd_current stepped at 0.1 ns throughout (about 540 points
  a clock cycle in cm_swing). A 1 or 2 ns cap, and reltol 1e-3 against the
  header's 1e-4 in the long block benches (cm_swing, cmfb_rails, cm_wake,
  int_reset, int1_settle, cm_step), cut their CPU time at tt to between a
  quarter and a half (cm_swing 48 to 11 s a run, int1_settle 531 to 276 s,
  int_reset 367 to 176 s, cm_wake 403 to 158 s, pd_current 201 to 87 s,
  cmfb_rails 148 to 46 s). The figures moved by under 0.2 mV in cm_swing
  and cmfb_rails and by under 0.02% of the step in int1_settle. reset_swing
  moved from 392 to 555 mV at tt, because the first decisions after the
  release follow a residue of a few microvolts and took another path; at
  the other corners it reads 380 to 399 mV. The model bench's resonator
  deck keeps the header's tolerance: at reltol 1e-3 its settling table moved
  by 60 uV and the model's SNDR at tt by 0.12 dB, and the ff_hot SNDR has
  only 0.14 dB in hand. The agreement run in the modulator bench, whose
  figure moves in steps of 0.39% against a 2% limit, uses the coarser
  setting (about a third of the CPU time).
* **Whole-circuit CPU time (open).** The whole circuit has 967 MOS devices,
  440 of them in the sequencer. Over the first 3 us at tt, device
  evaluation took 348 s of the 392 s of analysis, at about 6 Newton
  iterations for each of 4737 time points. Most of the 75 points of a clock
  cycle come from steps that grow from 20 ps to 2 ns after each clock-phase
  edge. Tried on that 3 us run, from 272 s of CPU: KLU stopped at 1.70 us
  with the common-mode sense resistors beyond their vmax; trtol 30 stopped
  at 1.55 us; chgtol 1e-13 took 164 s (with a 4 ns step) but moved the held
  output common mode by 5 mV, and 1e-12 stopped; Gear took 33% longer;
  abstol 1e-8 changed nothing; a 4 ns maximum step took 235 s (the 5 ns step
  had stopped a power-up ramp at ss_cold before); itl4 20 and vntol 50 uV
  changed nothing; reltol 3e-3 stopped at 0.65 us. None was kept. Over
  2.5 us the run took 43% less CPU with the sequencer replaced by two
  sources, and 36% less with the gate-level sequencer co-simulated in
  Icarus through XSPICE bridges (with xtrtol 14, since ngspice otherwise
  drops trtol to 1 when XSPICE devices are present and the run took twice
  as long). Either puts ideal bridges where the logic cells drive the
  clock generator and VALID, and drops the logic's supply current from the
  power figure, so the sequencer stays transistors. The sequencer's
  registers sit idle behind the clock gate after VALID, so a run restarted
  from the node voltages at VALID with those registers left out was tried
  next. It cannot be done: each of the 1054 PSP devices adds gate, source
  and noise nodes (3226 of the 3828 nodes), ngspice takes .ic names in
  lower case while these keep upper case, so they would start at zero and
  pull charge from the integrators at the restart. With every stop gone,
  the six runs still take about 140 CPU minutes (21 to 25 each in the
  clean-clone CI of 0e90002), so CI's total cannot come down to 150
  minutes while the whole circuit runs on transistors at every corner.
* **Whole-circuit stops are a truncation-error cascade.** A run of the
  whole circuit at ss_cold with every node saved stopped at 1.30 us, at a
  clock edge, after 1313 iterations at that one time point. Over the ten
  2 ns steps before the edge, the clock generator's logic nodes (p2d, e2,
  e3) swung by 1 to 2 mV in alternate directions, and so did vinp, pd, clk
  and the supply current, by microvolts and tens of microamps. This is the
  point-to-point ringing of trapezoidal integration on nodes whose time
  constant is far below the step, which xmu 0.45 hardly damps. At the
  edge the order drops to one and the step to a few picoseconds, and the
  error estimate taken across the ringing history keeps rejecting the step
  down to 2.5e-21 s. More damping moved the stops rather than removing
  them. Full 14.9 us runs: xmu 0.45 passed at tt and ff_hot and stopped at
  1.30 us (ss_cold) and 1.65 us (ss_hot); with rshunt 1e12 it passed at tt,
  ff_hot and ss_hot and stopped at 1.53 us at ss_cold; xmu 0.3 passed at
  ss_cold and stopped at 11.0 us at ss_hot; xmu 0.2 stopped at 2.40 us at
  tt and 2.20 us at ff_hot; xmu 0.1 stopped at 1.88 us at ss_cold; a 4 ns
  maximum step stopped at 7.95 us at tt; Gear with a 2 ns step stopped at
  5.40 us at ss_cold. Most stops fall in the first 2.5 us, so a stopped
  attempt is cheap while a Gear run costs a third more than a trapezoidal
  one. The bench now tries xmu 0.45 with rshunt 1e12 (1 pA at 1 V, under
  the gate leakage of any device here), then xmu 0.3, then Gear with 2 and
  1 ns steps. Against the clean-clone CI run of a7de707, the runs with
  rshunt read the same mean error (0.47%) and power within 0.02 mW, and
  the common mode at VALID within 0.3 mV at tt and ff_hot; at ss_hot it
  read 4.4 mV against the 1.8 mV of that run's Gear attempt. At ss_cold,
  xmu 0.3 read 0.31% and 0.4 mV against 0.47% and 3.5 mV, because the
  bitstream took another path (the mean moves in steps of 0.39%).
* **Wake-up of the first-integrator benches.** int1_settle now starts its
  clock 0.4 us after power-down release and holds reset for six cycles
  instead of ten from 0.3 us. At ss_cold the output common mode is 515 mV
  at release against 523 mV before, every figure moved by under 0.04 ns
  or 0.22% of g (ss_hot), and the run takes about 9% less CPU (220 to
  240 s a corner, single runs beside other work). With four reset cycles
  g moved by 1.6% at ss_cold. The model bench's resonator deck did not
  shorten: at reltol 2e-4 it took 17% fewer points and its settling table
  moved by only 12 to 15 uV, but the model's SNDR at ff_hot went from
  72.14 to 72.30 dB. A stop and resume with a new reltol does not help,
  because ngspice 45 keeps the tolerance that the run started with.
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

* **Phase 2 estimated across Cs1's plates.** The bench now runs one .noise
  of the first integrator held in phase 2, with its own switches, CMFB and
  the second integrator's input switches, across Cs1's plates from the band
  edge to 10 GHz, and splits it by device group. With the landed OTA this
  deck reads 116 uV across the plates at tt, against the 94 uV of the
  review's deck, which is not in the repository, so the two could not be
  reconciled.
* **Operating point of the phase-2 deck.** With 100 MOhm DC paths the input
  pair's gate leakage moved y1 by 0.15 V differential. With 10 MOhm the
  operating point fell back to a transient one in a wrong state. 1 MOhm
  paths, a common-mode source of gain 100 through 1 MOhm and rshunt of
  1e12 fixed it, with the same noise integral (143.3 uV either way), and the
  bench now refuses the transient fallback.
* **OTA deck's common mode.** Through 1 GOhm the gate leakage of the
  common-mode devices put the output common mode at 0.69 V at ff_hot and
  0.43 V at ss_cold. The stand-in now drives through 1 MOhm, which moves the
  loop gain at 100 kHz by 0.3%.
* **Chopped-flicker weights.** With the square wave's raw coefficients
  (4/(pi k))^2 the folded weights add up to 2, so white noise would double.
  Each harmonic is weighted by its power, split over its two sidebands, and a
  unit test holds the sum to 1.
* **Model SNDR fell to 66.2 dB at tt with the measured settling error.** A
  per-decision charge offset entered as a fraction of the step and became a
  nonlinearity. The table now holds absolute shortfalls, and the model takes
  the mean of rising and falling steps, printing their difference, which
  acts as a second harmonic otherwise (68.9 dB at ss_hot).
* **Step start read inside the switching kick.** With the settled value
  taken from the ideal step and a long phase's static gain, int1_settle
  read 23.9 ns and step errors of 0.60 to 0.63% at tt, in every second
  cycle. y1 was flat within 3 uV over the 200 ns long phase and the virtual
  grounds had settled within 0.16 mV, so the integrator was not at fault.
  The bench read each step's start at the rise of p2, when y1 still carries
  the kick of the opening phase-1 switches and of Cs joining the virtual
  ground, about 0.47% of the level at tt (0.19% at ss_cold) toward zero.
  The steps that start from a large level, which are also those where d
  changes, read short. The start is now read at the clock's falling edge,
  before any switch moves, and a unit test with a synthetic kick catches
  the old reading.
* **Chopper flip moves y1 a little.** The chopper's toggle at the start of
  phase 1 moves y1 by -0.69 mV at 380 mV and -0.33 mV near zero at tt. It is
  counted in step_error_pct (0.19% at tt). See the chopper drive below for
  what it is made of.
* **Chopper drives overlapped (R34).** chb was driven one inverter behind
  ch, so ch led chb by 81 ps at tt and 121 ps at ss_cold, and on every
  second toggle both input chopper states were above 0.35 V together for
  152 ps at tt (207 ps at ss_cold, 213 ps at ss_hot), shorting the virtual
  grounds. The drivers are now break-before-make: a NOR on each side holds
  its phase low until the other has fallen at its driver output.
  clockgen_timing's rows ``chop_overlap`` (none) and ``chop_skew`` (at most
  0.5 ns) read 0 and 0.14 to 0.31 ns at the four corners and the six
  crossings. The bare NOR pair left clockgen_timing without an operating
  point at ss, -20 C, 1.08 V with bcs passives, so reset holds ch low
  through a NAND after the NOR. A third NOR input did the same but delayed
  ch's fall by 56 ps, which moved y1 by -0.79 mV at 380 mV instead of
  -0.57 mV. Every other clock row kept its figure.
* **What the y1 move is made of.** Read from int1_settle at tt with the old
  and the new drivers and with the chopper held still by sources (a
  diagnostic deck, not kept): near zero y1 moves by +/-0.26 to 0.30 mV at tt
  (0.03 to 0.08 mV at ss_cold) with the sign of the previous decision. It
  forms as pi and p2 open, before the chopper toggles, and is the same with
  the chopper held, so it is charge injection, not the chopper. At large
  levels the toggle adds a move toward zero: -0.31 mV at 380 mV after the
  change (-0.33 mV before, -0.06 mV with the chopper held). It comes from
  the toggle landing 0.2 to 0.4 ns after p1 rises, while the first OTA
  recovers from Cs2 taking its kick off y1, and not from the overlap.
  step_error_pct reads 0.147% at tt and 0.166% at ss_cold (0.166% and
  0.202% before). Toggling ahead of p1 is the next step, not taken yet.
* **int1_settle's g read 1.77e-3.** The value at the end of phase 2 carries
  an offset whenever the decision changes. The fit now uses what y1 keeps by
  the next phase 2 and one offset per decision, which gives 1.637e-3 at tt,
  in line with the model bench.

* **Most of each Icarus run was overhead.** Per-cycle automatic function
  calls and a file write every cycle took most of the model's run time.
  The loop is now written out in the clocked block and 64 bits go to a
  line, which cuts the 52 model runs' CPU by about a third with identical
  bits.
* **Noise-summary parse.** Grouping the .noise entries by device compared
  every name with every other one and took 6 s of Python. Each name's
  prefixes are now looked up in a set, with the same device powers.
* **Shorter reset in the resonator deck moved the ss_cold table.** Four
  reset cycles and two resonator cycles per sign saved 75 s a corner but
  moved the settling table at ss_cold by up to 0.37 mV, because the output
  common mode is still 20 mV low 17 cycles after the clock starts there.
  The eight reset cycles were kept.
* **Several stops before one transient fire together.** In ngspice, ``stop
  when time > X`` conditions set before one ``tran`` all fire at the first
  one, so a run paused at several points needs one stop at a time.

Recorded runs outside CI
------------------------

These runs are too long for CI and are repeated with the Makefile targets
named below. Every figure is from the schematic. The seeds ran on a copy
whose circuits and int_reset bench equal those of commit 592293a, before the
supply trip and the long bias devices, and were not run again. The slow ramp
and the crossings ran on the commits that their entries name.

* **Reset over 30 mismatch seeds (make reset-seeds, run with -j 3 and -j 2
  beside other work).** At ss_cold (88 CPU minutes) 29 runs gave figures,
  and seed 14 stopped with "timestep too small" at 0.31 us at node vinp,
  during the supply ramp, so it has none and stays a listed miss. Over the
  29, cm1_error is 1.7 to 10.3 mV (reset_cm at most 20 mV), peak_y1 378 to
  550 mV (reset_swing at most 740 mV), the held y1 at most 9.1 mV and the
  held y2 at most 4.2 mV. At ff_hot (79 CPU minutes) all 30 gave figures:
  cm1_error 3.3 to 11.8 mV, peak_y1 396 to 564 mV, held y1 and y2 at most
  2.8 and 3.0 mV. The second integrator's common mode during reset sits 19
  to 47 mV from VCM at ss_cold and 6 to 11 mV at ff_hot, which no row
  judges.
* **Slow supply ramp (make slow-ramp, commit c65cacb).** The whole circuit
  at tt, PD held low, VDDA and VDDD ramped from zero over 10 us, the
  references and the input brought to their levels once the supply passes
  0.8 V, the clock swinging with VDDD: the supply trip released BIAS_OK at
  8.12 us (0.975 V), VALID rose 1.18 us later (9.30 us, 1.12 V), and before
  the trip VALID never passed 12% of the supply. Over the 128 cycles after
  VALID the bitstream mean is 0.31% of full scale from the 0.3 input. The
  run took 29 CPU minutes beside other simulations, and its first attempt
  ran through. The first cut's run, with the references following the
  supply all the way up, tripped at 0.97 V on vbn; that ramp would now pass
  the trip as soon as its comparator ran (see the supply trip above).
* **Crossings (make crossings, 84 CPU minutes, 16 minutes of wall time).**
  Each block's shortest bench at the crossings that the four corners leave
  out, run on commit c65cacb (the supply trip, the sequencer's clock stop
  and the break-before-make chopper drives in). bias_ramp stopped with
  "timestep too small" at ss, -20 C, 1.08 V, bcs in that run, so its rows
  come from bias_ramp as of commit 6b2f52c, whose side start-ups differ in
  speed, run at all six crossings. Supplies in V, temperatures in C,
  passives as the kit's corner names. The OTA phase margins are the worst
  over the three loads. The table of the first cut, before these changes,
  is in the history of this file.

  .. list-table::
     :header-rows: 1

     * - Row
       - ss, -20, 1.32, wcs
       - ss, 85, 1.32, wcs
       - ff, 85, 1.08, bcs
       - ff, -20, 1.32, bcs
       - ss, -20, 1.08, bcs
       - ff, 85, 1.32, wcs
     * - ota_pm (deg, at least 50)
       - 74.0 (**no operating point** at 0.5 pF)
       - 71.2
       - 54.1
       - 68.4
       - 57.2
       - 73.3
     * - ota_cm_pm (deg, at least 45)
       - 123
       - 130
       - 130
       - 53.5
       - 128
       - 113
     * - clock_gap (ns, at least 0.3)
       - 0.51
       - 0.55
       - 0.52
       - 0.35
       - 0.84
       - 0.37
     * - clock_delay (ns, 0.3 to 0.5)
       - 0.39
       - 0.49
       - 0.34
       - **0.24**
       - 0.34
       - 0.45
     * - chop_margin, select_margin (ns, at least 0)
       - 0.76, 1.65
       - 0.81, 1.60
       - 0.78, 1.23
       - 0.52, 0.93
       - 1.24, 2.13
       - 0.55, 1.11
     * - chop_skew (ns, at most 0.5), chop_overlap (ns, none)
       - 0.19, 0
       - 0.21, 0
       - 0.20, 0
       - 0.14, 0
       - 0.31, 0
       - 0.14, 0
     * - comparator_resolve (ns, at most 10)
       - 2.44
       - 1.32
       - 0.73
       - 0.75
       - 3.10
       - 0.62
     * - bias_start (us, at most 1)
       - 0.69
       - 0.51
       - 0.64
       - 0.59
       - 0.64
       - 0.41
     * - bias_ok_supply (V, 0.9 to 1.0)
       - 0.970
       - 0.967
       - 0.966
       - 0.969
       - 0.970
       - 0.966
     * - bias_ok_current (%, at least 90)
       - 91.2
       - 91.9
       - 97.3
       - 92.5
       - 96.6
       - 93.2
     * - bias_ok_hysteresis (mV, at least 40)
       - 52.3
       - 55.2
       - 53.7
       - 51.4
       - 51.0
       - 52.1
     * - bias_ok_dip (held), bias_ok_vcm (V, at least 0.3)
       - held, 0.468
       - held, 0.465
       - held, 0.379
       - held, 0.466
       - held, 0.381
       - held, 0.465
     * - cmfb_from_rails (mV, at most 20)
       - 5.4
       - 1.5
       - 1.0
       - 0.8
       - 2.6
       - 1.0
     * - reset_cm (mV, at most 20), reset_swing (mV)
       - 10.2, 549
       - 3.0, 397
       - 5.8, 543
       - 4.1, 550
       - 0.2, 524
       - 6.9, 401
     * - pd_current (uA, at most 2)
       - 0.011
       - 0.14
       - 1.52
       - 0.11
       - 0.009
       - 1.77
     * - pd_current_digital (uA, at most 0.5)
       - 0.006
       - 0.007
       - 0.26
       - 0.026
       - 0.006
       - 0.31

  BIAS_OK now rises between 0.966 and 0.970 V with at least 91.2% of the
  final current at every crossing, so the misses of the first cut's table
  (BIAS_OK never rising at ss, -20 C, 1.08 V, bcs, and rising at 0.85 to
  0.88 V with 87% of the current at two ff crossings) are gone, and so is
  pd_current's missing operating point at ss, -20 C. Misses, listed in
  signoff/pending and not mended yet:

  - The delayed phases open 0.240 ns after the early ones with ff devices
    at -20 C and 1.32 V, below clock_delay's 0.3 ns. Replacing the rsil
    delay resistor with rppd (+170 ppm/K) is the first thing to try.
  - ota_loop's four-copy deck finds no operating point at ss, -20 C,
    1.32 V, wcs with 0.5 pF ("Transient op failed, timestep too small").
    The same deck gave 74.7 deg there before the bias devices were
    lengthened, and gives 75.1 and 74.0 deg at 1 and 1.5 pF now. See also
    the ota_loop_op row of signoff/pending.

Build and CI
------------

* **make test failed on an open verdict.** The Makefile compared the last
  line of ``signoff run`` with "SIGNOFF OPEN" exactly, but the line carries
  a summary after the verdict, so a run that ended SIGNOFF OPEN with exit 0
  failed make test. The comparison now takes the verdict as a prefix.
