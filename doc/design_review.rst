Design review
=============

The plan was reviewed before any circuit was drawn. Each reviewer had only the
specification and the plan, and worked concrete cases through it by hand. A
second reading of the plan and the specification added R11 to R13. No limit
was eased by any fix. The last column names the bench, project row or recorded
run that covers the finding, or the part that is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - The plain Boser-Wooley loop gives 70.0 dB ideal SQNR at -6 dBFS and
       OSR 64, below 72 dB before any circuit noise.
     - high
     - Local resonator g = 1.6e-3 from y2 into the first integrator, NTF
       zeros at fb/sqrt(3), ideal 73.6 dB at bin 103. Built as a T-network of
       50 fF unit capacitors.
     - ``int1_settle.resonator_g`` (project row ``resonator_g``) and the
       model bench, which prints the SNDR with circuit noise and the ideal
       SQNR of the same loop.
   * - R1
     - At ff with cap bcs, kT/C of 0.9 pF and the plan's other terms sum to
       71.98 dB; bin 61 at tt gave 71.7 dB.
     - high
     - Tone fixed at bin 103 of 2^16 before any result, bins 61 and 151
       printed, ff budget cut, caps scaled by the corner's factor in the model.
     - Model bench at every corner, printing each noise term, the three
       tone bins and the capacitor factor. See also R12.
   * - R2
     - The 70 um2 input pair makes Cp about 0.8 pF and beta 0.53, so the first
       integrator misses 20 ns at ss with wcs capacitors.
     - high
     - GBW of at least 160 MHz at tt and 110 MHz at ss at 1.3 pF, slewing
       under 1 ns, power re-cut to 3.8 mW with the second OTA at half bias.
     - ``int1_settle.settle_ns`` at every corner (locked row). The model
       bench prints Cp (from the feedback factor of phase 2), the loop
       crossover and the OTA noise density at 1 kHz.
   * - R3
     - A 0.43 V top-plate step lifts the virtual ground to about 0.55 V, where
       the NMOS virtual-ground switch is several kOhm at ss, 1.08 V, -20 C.
     - medium
     - VCMI lowered to about 0.22 V, virtual-ground switches under 500 Ohm up
       to 0.45 V, the model's settling error made step-size dependent.
     - ``int1_settle.settle_err_330_pct``, ``_380_`` and ``_430_``, both
       signs, every corner (project rows).
   * - R4
     - With the comparator clocked on CLK rising, D can change while the
       delayed phase-2 reference switches are still closed.
     - medium
     - The comparator is clocked by the delayed phase 1, which rises only
       after every phase-2 switch is open.
     - ``clockgen_timing.select_margin_ns`` with the real comparator and y2
       alternating, and ``int1_settle.step_error_pct`` for each y1 step
       against 0.5(x - v) (project rows).
   * - R5
     - Reset by differential shorts runs each OTA open loop, so a 1 mV offset
       rails its inner stages and the common mode steps at release.
     - high
     - Reset keeps each OTA closed through level-shift capacitors refreshed
       to VCM - VCMI, with each Ci precharged and reconnected at release.
     - ``int_reset`` bench at every corner (project rows ``reset_cm`` and
       ``reset_swing``). The 30-seed runs at ss_cold and ff_hot (make target
       ``reset-seeds``) have not been run yet (pending).
   * - R6
     - No locked corner held 1.08 V with 85 C, where a constant-gm bias makes
       the output stage's Vdsat largest.
     - high
     - Fourth corner ss_hot, output stages sized for Vdsat of at most 0.11 V
       there.
     - Every row at ss_hot.
   * - R7
     - A CMFB with a refresh ratio of 8 needs far more than 20 cycles from a
       1 V error after a long power-down.
     - high
     - CMFB and reset capacitors hold their charge in power-down, refresh
       ratio near 1 during reset, count from BIAS_OK.
     - ``modulator.cm_error_mv`` (locked row) and ``cmfb_rails`` with the
       control node started at each rail (project rows).
   * - R8
     - With PD held low through a supply ramp, the sequencer's registers start
       in a random state and VALID can rise while the bias starts.
     - medium
     - The sequencer is held in reset while PD is high or BIAS_OK is low.
     - ``sequencer.unknown_outputs`` (reset test from time zero with PD low)
       and ``bias_start`` with a supply ramp.
   * - R9
     - Windows of 256 cycles that start at different points differ by up to
       1.6% of full scale with a perfect model.
     - medium
     - The model runs the same 256 cycles from the same reset release as the
       transistors, inside the modulator bench.
     - Unit test ``test_one_cycle_shift_shows`` and ``modulator.delta_pct``
       (locked row ``agreement``), taken from the integrators' reset
       release.
   * - R10
     - Eight whole-circuit runs of about 300 cycles may not fit the CI time.
     - medium
     - Agreement moved into the modulator bench, the sequencer stops its
       clock after VALID, the first run timed at ss_cold.
     - CPU time of each modulator run, recorded in the README (13 to 15
       minutes, 20 to 25 minutes when ngspice stopped and the run was
       repeated). The first
       timed whole runs took 31 and 33 minutes of CPU at tt and ss_cold, and the bench was reworked
       before anything was built on it (see the design notes).
   * - R11
     - A resonator built with the wrong sign or a wrong ratio moves the NTF
       zeros and costs SQNR, and the model would hide it by using the
       nominal g.
     - medium
     - g is measured with its sign in the transistor bench and must lie
       within 10% of 1.6e-3. The model is to read the measured value.
     - ``int1_settle.resonator_g`` (project row ``resonator_g``). The model
       bench measures g again at its corner and runs the model with it
       (project row ``model_g``), and so does the agreement run. The
       planted fault with the resonator outputs swapped fails
       ``resonator_g``.
   * - R12
     - One tone bin can flatter the SNDR, and the ff budget leaves only a few
       tenths of a dB.
     - medium
     - ``model.sndr_db`` is the lowest of bins 61, 103 and 151, and the
       terms other than quantization and kT/C must total at most 8 uV at ff.
     - ``model.sndr_db`` (locked row ``sndr``) and ``model.other_noise_uv``
       at ff_hot (project row ``other_noise``).
   * - R13
     - BIAS_OK from the current alone can rise during a slow supply ramp
       while the supply is still too low for the OTAs.
     - medium
     - BIAS_OK also needs a supply-level detector, gated off in power-down.
     - ``bias_ramp`` (slow ramp, project rows). VALID in a slow whole-circuit
       ramp is not run yet (pending).

Second and third rounds
-----------------------

After the first whole circuit ran, its netlists, benches and waveforms were
read again and its own benches re-run on the schematic (R14 to R26). The
second cut of the first OTA (chopper, quieter stages, a servo for the
common-mode set point) was then given with the specification to a reviewer
who had no part in it (R27 to R31). Each finding names the failing case
measured on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The model bench probed the voltage across Ci1 and scaled it by beta.
       In an integrator deck (Cs 1 pF, Ci 2 pF, Cp 0.8 pF) the bench's
       formula gave 172 uV where the virtual ground carried 363 uV.
     - high
     - Phase 2 is one .noise across Cs1's plates, the charge that Cs1 takes
       away when it opens.
     - Model bench at every corner, ``model.other_noise_uv`` at ff_hot
       (project row ``other_noise``), unit tests of the referral on a
       written table.
   * - R15
     - One noise seed judged the SNDR row: bin 61 at tt read 71.74 to
       73.07 dB over eight seeds.
     - high
     - The mean noise power of 16 fixed seeds (tone phase and noise) at each
       of bins 61, 103 and 151 is judged, the spread printed.
     - ``model.sndr_db`` (locked row ``sndr``) and a unit test of the seed
       mean.
   * - R16
     - In-band flicker of the first OTA was 12.9 uV at tt, 54% from the
       first-stage loads and 44% from the input pair. Larger devices cost
       20 to 30 deg of phase margin.
     - high
     - The first OTA is chopped at fs/2 around its first stage.
     - Model bench (chopped-flicker estimate per device group) and
       ``other_noise``.
   * - R17
     - The replica's diode put vbcm at vdd - Vsg while the outputs sat at
       VCM: -26, -21 and +26 mV of output common mode at ss_cold, ss_hot and
       ff_hot.
     - high
     - A servo integrates cmfb - vbcm into a decoupled vbcm. The replica
       sets only its start value.
     - ``modulator.cm_error_mv`` (locked row ``wake_cm``), ``cmfb_rails``
       and ``int_reset`` (project rows).
   * - R18
     - The OTA benches ran from ideal 20 and 10 uA sources. With the bias
       block, ota_pm at ff_hot and 1.5 pF fell from 59.0 to 52.7 deg and
       GBW at ss_cold from 168 to 131 MHz.
     - high
     - ota_loop, ota_psrr, cmfb_rails and the model's OTA deck take their
       current from satdsm_bias.
     - ``ota_pm``, ``ota_cm_pm``, ``ota_psrr`` (locked rows).
   * - R19
     - The margin formula wrapped the phase, so a loop at -235 deg at unity
       gain read 55 deg.
     - high, latent
     - Margin is 180 deg plus the unwrapped phase at every 0 dB crossing.
       A margin at or under zero fails.
     - ``ota_loop`` and unit tests with a stable and an unstable loop.
   * - R20
     - int1_settle took the end of phase 2 as the settled value, so a 1%
       tail of 50 ns read as settled at 11.4 ns.
     - medium
     - Settled value from the ideal step and the measured static gain,
       step rows as the largest error after 20 ns.
     - ``int1_settle`` rows and unit tests with a slow tail, a ringing
       step and a switching kick at the start of phase 2 (each step's start
       is read at the clock's falling edge).
   * - R21
     - At ss_cold the CMFB gates were 45 to 79 kOhm and the Ci output
       switches 1.1 to 1.7 kOhm. Two size comments were false (input gate
       1.26 kOhm at 0.55 V, virtual-ground switch 947 Ohm at 0.45 V).
     - high
     - CMFB gates 4u/8u, Ci output switches 80 um, input and reference
       gates 64 um (980 Ohm at most), phase-2 virtual-ground switches 20 um
       (473 Ohm at 0.45 V), comments made true.
     - ``int1_settle`` at every corner with the common mode at VCM,
       ``cmfb_rails`` (project rows ``cmfb_from_rails`` and
       ``cmfb_from_rails_high``).
   * - R22
     - At ss_hot and 0.37 V per side the output stage left saturation and
       the gain at the swing edge was 55 dB.
     - medium
     - Lower current density in the output stage.
     - ``model.ota_gain_edge_db`` (project row ``ota_gain_edge``, at least
       60 dB at every corner).
   * - R23
     - The 1/10 replica alone gave 4.45 mV sigma of output common mode over
       30 seeds at tt.
     - medium
     - 1/4 replica, and the servo removes its offset after the start.
     - ``cm_swing.cm_error_mv`` over 30 seeds at tt (project row
       ``cm_seeds``).
   * - R24
     - The model's settling error was one constant from an .ac fit, and its
       gain error used 1 + b = 1.5 where the measured 1/beta was 1.91.
     - medium
     - The model takes its settling error against step size from the int1
       transient at its corner and the measured feedback factor.
     - ``agreement`` (locked row) and the model bench's printed
       parameters.
   * - R25
     - At ss_cold the y1 common mode still rose after VALID (0.49 V at
       1.2 us, 0.52 V at 1.8 us).
     - medium
     - The servo settles the set point during reset.
     - ``wake_cm`` at ss_cold.
   * - R26
     - CI took 222 to 369 minutes of CPU, whole-circuit runs stopped with
       "timestep too small" and ran again.
     - medium
     - Block benches simulate only the cycles that their figures read, the
       whole-circuit deck gives PD a pad capacitance.
     - CPU time of each bench in the README.
   * - R27
     - Across Cs1's plates the first OTA gave 106 uV rms at ff_hot: second
       stage PMOS loads 38%, input pair 28%, second stage NMOS 17%, so a
       larger Cm1 reaches only the first stage's share. The bench also
       added a full 2kT/Cs1 for phase 2 where the switches give 68 uV.
     - high
     - The second stage's loads made quiet first. Phase 2 split into the
       switches' share (kT/C) and the OTA's share (other noise).
     - Model bench's per-group split at every corner, ``other_noise``.
   * - R28
     - A 1/4 replica, a larger Cm1 and the servo would have taken power
       past the budget.
     - medium
     - Current only where the per-device noise shows a gain. First OTA at
       most 2.6 mA with replica, servo and chopper drivers.
     - ``power`` (locked row).
   * - R29
     - A chopper after the first stage adds a pole at a high-impedance
       node, and a tap left on its chopped side turns the nested Miller
       loop positive in one chopper state.
     - high
     - Only the pair's drains and the first-stage loads on the chopped
       side, the switch pole above 10 times the GBW at ss_cold.
     - ``ota_pm`` and ``ota_cm_pm`` in both chopper states at every corner
       and load.
   * - R30
     - A servo that holds a replica's drain at VCM still leaves its own
       offset and the replica's mismatch, up to about 17 mV.
     - medium
     - The common-mode loop gets gain through the servo on cmfb - vbcm.
     - Project rows ``cm_swing`` (outputs held at +/- 0.37 V per side) and
       ``cm_seeds`` (30 seeds at tt), and ``cm_step_settle`` and
       ``cm_step_overshoot`` for the loop's transient with the real CMFB.
   * - R31
     - vbcm is pulled to a rail in power-down, so the reset refresh starts
       0.58 V off at ss_cold.
     - medium
     - The replica sets vbcm while the bias starts, the servo trims it
       through the 20 reset cycles.
     - ``wake_valid``, ``wake_cm`` and ``cm_wake.cm1_error_mv`` (project row
       ``cm_opposite_rail``, a power-up with PD low and vbcm from ground at
       ss_cold, since vbcm held at ground in power-down gave no operating
       point).
   * - R32
     - BIAS_OK never rises at ss, -20 C, 1.08 V with bcs passives: the supply
       detector compared 0.37 VDDA with vbn, one diode's threshold, and the
       divider stayed 1.5 mV below it. At the locked corners the trip sat at
       0.95 to 1.06 V, at ff crossings as low as 0.85 V, and a 60 mV dip of
       100 ns from 1.08 V at ss_hot reset a running modulator.
     - high
     - The supply trip compares a resistor divider of VDDA with VCM from the
       pin (rise 0.567 VDDA = VCM, about 0.97 V) and raises its ratio once
       tripped (fall about 0.92 V). A second comparator holds BIAS_OK low
       until VCM is above 0.3 VDDA. The beta multiplier's devices are longer
       (L = 8 um NMOS, 4 um PMOS), so its current moves less than 9% from the
       trip to 1.32 V, and the current detector's replica resistor is 20%
       larger, so the detector decides well below the trip.
     - ``bias_ok_supply``, ``bias_ok_supply_max``, ``bias_ok_current``,
       ``bias_ok_hysteresis``, ``bias_ok_dip`` (100 ns to 1.00 V) and
       ``bias_ok_vcm`` in bias_ramp at every corner, the crossings table in
       the design notes, and the slow-ramp whole-circuit run.
   * - R33
     - The sequencer's clock gate is enabled by ~VALID, which PD holds low,
       so nine flip-flops toggle at 20 MHz in power-down: VDDD draws 6.07 uA
       at ff_hot.
     - high
     - PD stops the clock ahead of the clock gate through a kit and2 cell.
     - Project row ``pd_current_digital`` (VDDD at ff_hot, at most 0.5 uA)
       in the pd_current bench, and two checks in the sequencer testbench
       that the clock into the gate and the gated clock stay still in
       power-down.
   * - R34
     - chb was driven one inverter behind ch, so on every second toggle the
       four input chopper switches conducted together for about 120 ps at
       ss_cold and shorted the virtual grounds.
     - medium
     - Break-before-make drivers: a NOR on each side holds its phase low
       until the other phase has fallen at its driver output, and reset
       holds ch low through a NAND. Both states are off for 0.14 to 0.31 ns
       after each toggle.
     - Project rows ``chop_overlap`` (none) and ``chop_skew`` (at most
       0.5 ns) in clockgen_timing at every corner, and the crossings table.
   * - R35
     - The second integrator's 10 um virtual-ground switches were claimed to
       be under 500 Ohm at 0.45 V at ss_cold; they are about 950 Ohm. No row
       judged its settling.
     - low
     - The comment now gives the measured figures (947 Ohm at 0.45 V,
       0.5 ns with Cs2). 20 um switches settled no better, because the
       OTA at half bias current slews for most of phase 2.
     - Project row ``int2_step_620`` in the new int2_settle bench. It is
       not met at tt, ss_cold and ss_hot and stands in ``signoff/pending``.
   * - R36
     - The common-mode servo was called slow, but its time constant is about
       13 ns (1.5 pF over about 116 uS), a quarter of a clock period.
     - low
     - The README and the plan call it a fast trim that follows cmfb.
     - ``cm_step_settle``, ``cm_step_overshoot`` and ``cm_opposite_rail``.
   * - R37
     - With PD high and BIAS_OK low from time zero, no event reached the RTL
       registers, so rst_int and VALID read X through power-down.
     - low
     - reset_n is set in always_comb, which runs at time zero.
     - The sequencer testbench's power-down start, both views.
