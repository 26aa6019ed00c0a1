# satdsm

satdsm is a second-order, single-bit, switched-capacitor delta-sigma modulator
hard macro on IHP SG13G2. It digitises the I or Q baseband of a narrowband
receiver, and targets 72 dB SNDR in a 156 kHz band at 20 MS/s (OSR 64), 1 Vpp
differential full scale, from a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C),
with a power-down pin and a VALID flag after wake-up. The reference pair, the
common-mode reference and the 20 MHz clock come from outside.

This release is the third cut on transistors. The second cut chopped the first
OTA at fs/2 and held its output common mode with a servo on the CMFB's set
point. The third makes wake-up and power-down hold at every crossing of process,
supply, temperature and passives: a supply trip measured against VCM with
hysteresis, a sequencer whose clock PD stops, and break-before-make chopper
drives. Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices
and cap_cmim capacitors, the wake-up sequencer is SystemVerilog synthesised to
the kit's standard cells, and nothing is drawn yet.

## Block diagram

```
  VINP/VINN --TG--+-- Cs1 1p --+                     +-- Cs2 0.5p --+
  VREFP/VREFN -TG-+            +--[ OTA ]-- y1 --TG--+              +--[ OTA ]-- y2 --> StrongARM --> SR --> DOUT
                       Ci1 2p, SC CMFB, servo      VREFP/VREFN TG    Ci2 1p, SC CMFB, servo            |
                  Cg: y2 -> first integrator (resonator g = 1.6e-3) <-------------------------+   D -> DAC select
  satdsm_bias: beta multiplier, start-up, VCMI, BIAS_OK (current, supply trip against VCM)   -> OTAs, CMFB
  satdsm_clockgen: CLK, PD -> non-overlapping and delayed phases, comparator clock, DAC select, chopper phase
  satdsm_sequencer (standard cells): PD, BIAS_OK -> integrator reset release, VALID
```

The loop is Boser-Wooley with both integrator gains 0.5 and a local resonator
g = 1.6e-3 from y2 into the first integrator, built as a T-network of 50 fF
unit capacitors. The OTA is a fully differential three-stage amplifier with
multipath nested Miller compensation and a feed-forward transconductance that
cancels the right-half-plane zero. Its first stage is chopped at fs/2 (an
input chopper and one at the first stage's loads), with the chopper phase
toggling at the start of phase 1 and cleared in reset. The switched-capacitor
CMFB sets out_cm - VCM = cmfb - vbcm, and a servo integrates cmfb - vbcm into
vbcm once BIAS_OK has risen. Its time constant is about 13 ns (1.5 pF over
about 116 uS), a quarter of a clock period, so it is a fast trim that follows
cmfb rather than a slow one. Meanwhile a 1/4 replica of the output stage sets
vbcm's start value during the bias start-up. The second integrator runs the
same cells at half bias current with its chopper held.

| Block | Source |
|---|---|
| top level | spice/satdsm.spice |
| integrators | spice/satdsm_int1.spice, spice/satdsm_int2.spice |
| OTA | spice/satdsm_ota.spice |
| switched-capacitor CMFB | spice/satdsm_cmfb.spice |
| common-mode servo | spice/satdsm_cmservo.spice |
| transmission gate | spice/satdsm_tgate.spice |
| comparator | spice/satdsm_comparator.spice |
| clock generator | spice/satdsm_clockgen.spice |
| bias | spice/satdsm_bias.spice |
| wake-up sequencer | rtl/satdsm_sequencer.sv |
| real-number model | model/satdsm_model.sv |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.2 V | analog blocks and clock generator |
| VDDD | supply | 1.2 V | sequencer and output buffers |
| VSS | ground | 0 V | ground and substrate |
| VINP, VINN | input | VCM +/- 0.25 V | differential input, 1 Vpp differential full scale |
| VREFP, VREFN | input | 0.80 V, 0.30 V | DAC references |
| VCM | input | 0.55 V | common-mode reference, and the supply trip's reference |
| CLK | input | CMOS | 20 MHz sampling clock, 50% duty |
| PD | input | CMOS | power-down, active high |
| DOUT | output | CMOS | bitstream, 1 for positive, stable at the falling edge of CLK |
| VALID | output | CMOS | high once DOUT is valid after wake-up |

CLK high is phase 1 and CLK low phase 2. After PD falls, the bias starts,
BIAS_OK rises once the bias current has settled and VDDA is above the supply
trip, and the sequencer releases the integrators 20 cycles later and raises
VALID 4 cycles after that. While BIAS_OK is low the replica sets vbcm, after
it the servo holds it. PD stops the sequencer's clock, so nothing toggles on
VDDD in power-down. The 1.76 uA that VDDA draws in power-down at ff_hot
(pd_current bench, schematic, in the run that the Results name) is the
settled current of a power-down entered at power-up, measured with the
clock running 100 us into it. Power-down leaves the integrators' cmfb nodes
and outputs floating, so that wake-up starts near the final common mode.
Entered from operation, those nodes keep the charge of operation and hold
the common-mode control devices on, so the current at ff_hot is above 2 uA
at first and falls as they leak to their power-down levels. This was seen
in a whole-circuit transient that asserted PD while converting, which is not
one of the project's benches. A power-down current measured or budgeted
right after operation must allow for it.

The supply trip compares a resistor divider of VDDA with VCM. It rises at
0.97 V and falls at 0.91 to 0.92 V at every corner and crossing (bias_ramp,
schematic), so a dip of the supply to 1.00 V leaves a running modulator
awake. The trip holds only with VCM at its level: VCM must reach 0.55 V
before VDDA passes 0.9 V, as from a reference that regulates from there. If
VCM arrives after VDDA, BIAS_OK waits until VCM is above 0.3 to 0.35 of VDDA.
References that follow VDDA from zero all the way up pass the trip early.

## Results

Every figure below is from the schematic (no layout is drawn yet), at the
four locked corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C) and ff_hot (1.32 V, 85 C), taken from a run of `.ci/run` in a
clean clone of commit 3360999 with an empty HOME. The commits after it change
documents and signoff/pending's wording only. Its `signoff run
signoff/satdsm.toml` met 54 of 58 items, caught 3 of 3 planted faults and
ended SIGNOFF OPEN. The four rows that failed (other_noise, int2_step_620,
ota_gain_edge, clock_delay_max) are the four specification rows in
signoff/pending. The earlier runs of commits 78d18b8 and 4815df2, with the
same circuits and a sequencer netlist of the same text, gave the same
analog figures. The model rows come from the real-number
model with the OTA gain, feedback factor, settling table, resonator
coefficient and Cs1 simulated on the schematic at each corner; its noise
terms are estimates from .noise, because ngspice has no periodic noise
analysis. A row shows the worst corner.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| ota_pm, 0.5 to 1.5 pF, both chopper states, both bias settings | at least 50 deg | 58.9 deg (ff_hot, 1.5 pF) | met |
| ota_cm_pm | at least 45 deg | 98.6 deg (ff_hot, 0.5 pF) | met |
| ota_psrr at 100 kHz, 30 mismatch samples | at least 40 dB | 54.4 dB (tt, sample 19) | met |
| int1_settle, 200 mV step to 0.5% | at most 20 ns | 13.6 ns (ss_cold), 7.9 ns at ff_hot | met |
| bias_start | at most 1 us | 0.73 us (ss_cold) | met |
| wake_valid, VALID after PD release | at most 2 us | 1.55 us (ss_hot), 1.45 us at tt and ff_hot | met |
| wake_cm, first integrator common mode at VALID | at most 20 mV | 9.0 mV (ff_hot), 0.32 mV at ss_cold | met |
| function, bitstream mean error at 0.3 FS | at most 2% FS | 0.47% (ss_cold and ss_hot), 0.31% at tt and ff_hot | met |
| transfer, at -0.7 and +0.7 FS (tt) | at most 2% FS | 0.47% (+0.7), 0.31% (-0.7) | met |
| power at tt | at most 5.2 mW | 4.56 mW | met |
| pd_current at ff_hot, VDDA, settled in a power-down entered at power-up (entered from operation it is above 2 uA at first) | at most 2 uA | 1.76 uA | met |
| agreement, transistors against model | at most 2% FS | 0 at every corner | met |
| sndr, model, -6 dBFS tones at bins 61, 103 and 151 of 2^16 (18.6, 31.4 and 46.1 kHz), lowest bin's mean of 16 seeds | at least 72 dB | 72.04 dB (ff_hot, bin 151), 72.40 dB at tt (bin 151) | met |
| sndr_stretch, model, the same three tones | at least 75 dB | 72.04 dB | stretch, printed |
| logic_bench, logic_checks, logic_reset | 0 failures, at least 10 checks, 0 unknown | 0, 88, 0 | met |
| flow_setup, flow_hold, flow_route | slack at least 0, no violation | 9.04 ns, 0.127 ns, 0 | met |

Project rows beside the specification's:

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| resonator_g (int1_settle) and model_g (model bench) | 1.44e-3 to 1.76e-3 | 1.634e-3 to 1.654e-3 | met |
| int1_step_330, _380, _430, largest error after 20 ns | at most 0.5% | 0.20% (ss_cold, 0.43 V) | met |
| int1_step_error, each y1 step against 0.5(x - v) less g y2 | at most 1% | 0.23% (ff_hot) | met |
| int2_step_620, second integrator's error after 20 ns at its largest step | at most 0.5% | 14.1% (ss_cold), 1.16% at tt, 3.87% at ss_hot, 0.07% at ff_hot | missed, pending |
| ota_gain_edge, model, gain at +/- 0.37 V per side | at least 60 dB | 59.99 dB (ss_hot) | missed, pending |
| other_noise, model noise besides quantization and kT/C at ff_hot | at most 8 uV | 14.49 uV (7.6 to 11.8 uV elsewhere) | missed, pending |
| clock_gap, clock_gap_max | 0.3 to 1 ns | 0.37 to 0.88 ns | met |
| clock_delay, clock_delay_max | 0.3 to 0.5 ns | 0.31 ns (ff_hot) to 0.58 ns (ss_hot) | clock_delay_max missed, pending |
| chop_margin, chop_flips, chop_reset | at least 0 ns, 5 flips, cleared | 0.55 ns (ff_hot), 5, cleared | met |
| chop_overlap, chop_skew, both chopper states on, and both off | none, at most 0.5 ns | none, 0.31 ns (ss_hot) | met |
| select_margin, clock_pd | at least 0 ns, gated | 0.98 ns (ff_hot), gated | met |
| comparator_resolve, comparator_sign | at most 10 ns, right sign | 3.10 ns (ss_cold) | met |
| bias_ok_supply, bias_ok_supply_max, supply when BIAS_OK rises | 0.90 to 1.00 V | 0.966 (ff_hot) to 0.969 V (ss_cold) | met |
| bias_ok_current, bias_ok_glitches | at least 90%, one edge | 92.9% (ff_hot), one | met |
| bias_ok_hysteresis, rise less fall of the supply trip | at least 40 mV | 51.3 mV (tt) | met |
| bias_ok_dip, 100 ns dip of the supply to 1.00 V | BIAS_OK held | held at every corner | met |
| bias_ok_vcm, VCM when BIAS_OK rises with VCM late | at least 0.3 V | 0.38 V (ss_hot) | met |
| pd_current_digital at ff_hot, VDDD | at most 0.5 uA | 0.32 uA | met |
| cmfb_from_rails, cmfb_from_rails_high | at most 20 mV | 6.15 mV (ss_cold, from the supply) | met |
| reset_cm, reset_swing | at most 20 mV, 740 mV | 8.4 mV (ff_hot), 537 mV (ss_cold) | met |
| cm_swing, outputs held at +/- 0.37 V per side | at most 10 mV | 9.29 mV (ss_cold) | met |
| cm_seeds, the same over 30 seeds at tt | at most 10 mV | 7.25 mV | met |
| cm_opposite_rail, power-up with vbcm from ground (ss_cold) | at most 20 mV | 0.56 mV | met |
| cm_step_settle, common mode within 1 mV of an unkicked copy after a 15 mV kick | at most 10 ns | 8.6 ns (ss_cold) | met |
| cm_step_overshoot | at most 25% | 3.6% (ff_hot), none at tt | met |

The three planted faults (sequencer reset from PD alone, bias start-up
device left open, resonator outputs swapped) each fail their row in that run
(faults 3 of 3). signoff/pending lists every unmet row and every part not
built yet, each with its reason.

## Whole-circuit runs

The modulator bench runs the whole circuit from power-up with PD held,
releases PD at 0.2 us, and records 256 cycles after VALID at a DC input.
Beside it, at 0.3 of full scale, the model bench's OTA deck and resonator
transient run at the same corner, and the model then runs the same 256
cycles from the same reset release. Figures and CPU time (one thread each) in
the same run:

| Corner, input | valid_us | cm_error_mv | mean_error_pct | power_mw | delta_pct | CPU |
|---|---|---|---|---|---|---|
| tt, 0.3 | 1.45 | 5.33 | 0.31 | 4.56 | 0 | 33.9 min |
| tt, -0.7 | 1.45 | 1.49 | 0.31 | 4.53 | not run | 29.2 min |
| tt, +0.7 | 1.45 | 0.38 | 0.47 | 4.58 | not run | 30.1 min, 1 attempt stopped |
| ss_cold, 0.3 | 1.50 | 0.32 | 0.47 | 2.48 | 0 | 36.5 min |
| ss_hot, 0.3 | 1.55 | 3.20 | 0.47 | 3.79 | 0 | 32.9 min |
| ff_hot, 0.3 | 1.45 | 9.00 | 0.31 | 7.87 | 0 | 33.8 min |

In this run the first attempt at +0.7 stopped at 0.70 us and the second ran
through. The CPU time of the 0.3 runs includes the model's characterisation
beside them (about 3 minutes).

ngspice still stops some of these runs with "timestep too small" at a point
that moves with any change of method, step or shunt (see the design notes).
The bench then repeats the run with more damping (xmu 0.3), then with Gear
integration and a 2 ns and a 1 ns maximum step, and says so.

## CPU time

The run of 3360999 took 48 minutes of wall time and 325 minutes of CPU on 8
cores (the whole of `.ci/run`, measured by /usr/bin/time), with nothing else
running beside it. signoff's spec checks took 41.0 minutes of wall time and
the planted faults 7.2. That is against the 150 minutes of CPU that the project aims
at, so a machine with 2 cores would miss CI's 120 minutes. The earlier run of
commit 4815df2, whose circuits and analog benches are the same, took 58
minutes of wall time and 373 of CPU, also with nothing beside it, so these
times vary by up to a sixth between runs on these machines. The long benches, in CPU minutes summed over their corners and points:

| Bench | Runs | CPU |
|---|---|---|
| modulator | 6 | 196 |
| model | 4 | 28.7 |
| int1_settle | 4 | about 25 |
| int_reset | 4 | about 13 |
| cm_swing (with 30 seeds) | 34 | about 7 |
| bias_ramp | 4 | about 7 |
| int2_settle | 4 | about 6 |
| ota_psrr (30 seeds) | 30 | about 5 |
| clockgen_timing | 4 | about 5 |
| ota_loop | 12 | about 5 |
| cm_step | 4 | about 3 |
| cm_wake | 1 | about 3 |

The modulator and model figures are the benches' own cpu_s in that run. The
others marked "about" are the spans of their run folders in the same run, one
thread each, from the first to the last file that each run wrote, and include
any wait for a core. The six whole-circuit runs took
29 to 37 CPU minutes each, against 21 to 27 in the run of commit 0e90002, and
the cause (the longer bias devices and the new comparators add devices, and
the machines vary by about 40%) was not traced. Without a stopped attempt
they take at least 140 minutes, because each PSP device is evaluated at every
Newton iteration whether it switches or not, so the 150-minute aim cannot be
met while the whole circuit runs on transistors at every corner (see the
design notes).

## Sign-off

The project needs `signoff`, the machine's sign-off command, besides ngspice,
Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
($FLOW_HOME), the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, make
and patch. `signoff run signoff/satdsm.toml` judges every row of the
specification and of the project; its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, with its reason. The specification's limits are an
equal copy of the locked file, included by signoff/satdsm.toml.

## Commands

    make          # synthesises the sequencer and runs the whole modulator at tt, printing its figures
    make test     # what CI runs: unit tests, RTL, signoff run on each configuration, signoff/pending

`make test` fails unless every `signoff run` ends in SIGNOFF PASS or SIGNOFF
OPEN. .ci/run installs what is missing and calls `make test`.

Runs recorded outside CI, each in the design notes with its figures:

    make reset-seeds   # the reset bench over 30 mismatch seeds at ss_cold and ff_hot
    make crossings     # each block's shortest bench at the crossings of supply, temperature and passives
    make slow-ramp     # the whole circuit through a 10 us supply ramp with PD low, at tt

Their configuration, signoff/recorded/satdsm_recorded.toml, adds the crossing
corners and the slow-ramp bench to signoff/satdsm.toml. On this release make
crossings took 16 minutes of wall time and 84 of CPU, and make slow-ramp 29
minutes of CPU; make reset-seeds took about 170 minutes of CPU on the second
cut and was not run again. In the last crossings run every bias_ok row is met
at every crossing (BIAS_OK rises at 0.966 to 0.970 V with at least 91.2% of
the bias current). clock_delay at ff, -20 C, 1.32 V (0.240 ns) and ota_loop's
operating point at ss, -20 C, 1.32 V with 0.5 pF stay listed in
signoff/pending.

## Layout of the repository

- spice/: one block a file, with the reason for each size beside the device.
- bench/: plain ngspice decks, and the Python that runs or reads the long ones
  (modulator.py, slow_ramp.py, model.py, int1_settle.py, measure.py).
- rtl/: the sequencer, its testbench, synthesis and the SPICE netlist writer.
- model/: the real-number model and its analysis code.
- flow/: place and route of the sequencer with OpenROAD-flow-scripts.
- signoff/: the configuration, the copy of the locked limits and the pending list;
  signoff/recorded/ holds the configuration of the runs recorded outside CI.
- tests/: unit tests of the measurement code and the model, and the planted faults.
- doc/: the design review table and the design notes.
