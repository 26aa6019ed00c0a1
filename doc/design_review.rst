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
       (project row ``model_g``), and so does the agreement run.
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
