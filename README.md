# satdsm

satdsm is a second-order, single-bit, switched-capacitor delta-sigma modulator
hard macro on IHP SG13G2. It digitises the I or Q baseband of a narrowband
receiver: 72 dB SNDR in a 156 kHz band at 20 MS/s (OSR 64), 1 Vpp
differential full scale, from a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C),
with a power-down pin and a VALID flag after wake-up. The reference pair, the
common-mode reference and the 20 MHz clock come from outside.

This release is a first cut on transistors: every block is a hand-written
SPICE subcircuit on the kit's sg13_lv devices and cap_cmim capacitors, the
wake-up sequencer is SystemVerilog synthesised to the kit's standard cells, and
nothing is drawn yet.

## Block diagram

```
  VINP/VINN --TG--+-- Cs1 1p --+                     +-- Cs2 0.5p --+
  VREFP/VREFN -TG-+            +--[ OTA ]-- y1 --TG--+              +--[ OTA ]-- y2 --> StrongARM --> SR --> DOUT
                       Ci1 2p, SC CMFB, reset      VREFP/VREFN TG    Ci2 1p, SC CMFB, reset            |
                  Cg: y2 -> first integrator (resonator g = 1.6e-3) <-------------------------+   D -> DAC select
  satdsm_bias: beta multiplier, start-up, VCMI, BIAS_OK (current and supply)   -> OTAs, CMFB
  satdsm_clockgen: CLK, PD -> non-overlapping and delayed phases, comparator clock, DAC select
  satdsm_sequencer (standard cells): PD, BIAS_OK -> integrator reset release, VALID
```

The loop is Boser-Wooley with both integrator gains 0.5 and a local resonator
g = 1.6e-3 from y2 into the first integrator, built as a T-network of 50 fF
unit capacitors. The OTA is a fully differential three-stage amplifier with
multipath nested Miller compensation and a feed-forward transconductance that
cancels the right-half-plane zero; the second integrator runs the same cell at
half bias current.

| Block | Source |
|---|---|
| top level | spice/satdsm.spice |
| integrators | spice/satdsm_int1.spice, spice/satdsm_int2.spice |
| OTA | spice/satdsm_ota.spice |
| switched-capacitor CMFB | spice/satdsm_cmfb.spice |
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
| VCM | input | 0.55 V | common-mode reference |
| CLK | input | CMOS | 20 MHz sampling clock, 50% duty |
| PD | input | CMOS | power-down, active high |
| DOUT | output | CMOS | bitstream, 1 for positive, stable at the falling edge of CLK |
| VALID | output | CMOS | high once DOUT is valid after wake-up |

CLK high is phase 1 and CLK low phase 2. After PD falls, the bias starts,
BIAS_OK rises once the bias current and the supply are both high enough,
and the sequencer releases the integrators 20 cycles later and raises VALID
4 cycles after that.

RESULTS_TABLE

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

Other targets: `make reset-seeds` runs the reset bench over 30 mismatch seeds
at ss_cold and ff_hot.

## Layout of the repository

- spice/: one block a file, with the reason for each size beside the device.
- bench/: plain ngspice decks, and the Python that runs or reads the long ones
  (modulator.py, model.py, int1_settle.py, measure.py).
- rtl/: the sequencer, its testbench, synthesis and the SPICE netlist writer.
- model/: the real-number model and its analysis code.
- flow/: place and route of the sequencer with OpenROAD-flow-scripts.
- signoff/: the configuration, the copy of the locked limits and the pending list.
- tests/: unit tests of the measurement code and the model, and the planted faults.
- doc/: the design review table and the design notes.
