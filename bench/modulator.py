#!/usr/bin/env python3
"""Whole-modulator bench: runs bench/modulator.sp at the sign-off corner and prints its figures.

Beside the transistor run it characterises the OTA and the resonator coefficient at the
same corner (bench/model.py) and runs the real-number model with those values over the
same 256 cycles from the integrators' reset release at the same DC input. delta_pct is
the distance between the two bitstream means. The model runs noiseless here, because
ngspice's devices are silent in a transient.
"""

import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model as model_bench  # noqa: E402

ROOT = Path.cwd()
DECK = ROOT / "bench" / "modulator.sp"
CYCLES = 256
AGREEMENT_INPUT = 0.3         # the agreement row holds the model to the transistors here only
DATA_NAMES = ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)", "v(xdut.rst_int)", "v(xdut.y1p)", "v(xdut.y1n)",
              "q_vdda", "q_vddd", "q_vrefp", "q_vrefn", "q_vcm"]
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        sys.exit(f"modulator.py: {name} is not set")
    return value


def inline(path, seen=()):
    """The file with every .include replaced by the text it names."""
    if path in seen:
        sys.exit(f"modulator.py: {path} includes itself")
    if not path.is_file():
        sys.exit(f"modulator.py: missing {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(1)).resolve()
            lines.append(f"* from {target.relative_to(ROOT) if ROOT in target.parents else target}")
            lines.extend(inline(target, seen + (path,)))
        else:
            lines.append(line)
    return lines


# The long run uses twice ngspice's default relative tolerance and truncation-error factor. With
# the corner header's settings it took about 30 minutes of CPU. Over the first 3 us at tt, each
# of the two moved y1 by at most 1 mV at the ends of phase 2, and no bit changed.
# The figures are 256-cycle means. Plain trapezoidal integration stopped with "timestep too
# small" at a reference pin, at 0.71 us at ss_cold and 8.55 us at tt; a little damping (xmu 0.45)
# passed both points at Gear's accuracy and trapezoidal speed. Stops still come at a place that
# moves with any change of method, step or shunt, mostly in the first 2.5 us, where a stopped
# attempt costs little. Each trapezoidal attempt takes about 24 CPU minutes and each Gear attempt
# 33 or more, so the cheap ones go first, and the bench says which attempts stopped.
ATTEMPTS = (("rshunt=1e12 method=trap xmu=0.45", "2n"), ("method=trap xmu=0.3", "2n"),
            ("method=gear", "2n"), ("method=gear", "1n"))
# An absolute node tolerance of 10 uV and a current tolerance of 0.1 nA, against ngspice's
# default 1 uV and 1 pA, cut the run's CPU time by about a third and let the first attempt
# through the point where VALID rises, where it had stopped at node pd.
TOLERANCES = "reltol=2e-3 trtol=14 vntol=1e-5 abstol=1e-10"
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+) uic$")


def write_deck(run_dir, vin_fs, method, max_step, source=DECK):
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    cells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for path in (header, netlist, cells):
        if not path.is_file():
            sys.exit(f"modulator.py: missing {path}")

    body = inline(source)
    title, body = body[0], body[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    body = [re.sub(r"^\.param vin_fs=\S+", f".param vin_fs={vin_fs}", line) for line in body]
    if not any(line.startswith(".param vin_fs=") for line in body):
        sys.exit("modulator.py: the deck sets no vin_fs")
    if sum(1 for line in body if TRAN.match(line)) != 1:
        sys.exit("modulator.py: the deck needs exactly one 'tran STEP STOP 0 MAXSTEP uic' line")
    body = [TRAN.sub(lambda m: f"tran {m.group(1)} {m.group(2)} 0 {max_step} uic", line) for line in body]

    deck = [title, f".include {header}", f".option {TOLERANCES} {method}", f".include {netlist}",
            f".include {cells}", *body, ".end", ""]
    path = run_dir / "run.sp"
    path.write_text("\n".join(deck))
    return path


class TimestepTooSmall(RuntimeError):
    pass


def simulate(run_dir, deck, data_name="modulator.dat"):
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["SPICE_USERINIT_DIR"] = str(Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice")
    env["OMP_NUM_THREADS"] = "1"
    data = run_dir / data_name
    if data.exists():
        data.unlink()
    log_path = run_dir / "ngspice.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    stop = re.search(r"Timestep too small; time = (\S+),", text)
    if stop:
        raise TimestepTooSmall(f"timestep too small at {stop.group(1)} s")
    if result.returncode != 0:
        sys.exit(f"modulator.py: ngspice exited with {result.returncode}, see {log_path}")
    for marker in ("Error", "error:", "simulation(s) aborted"):
        if marker in text:
            sys.exit(f"modulator.py: ngspice log holds '{marker}', see {log_path}")
    if not data.is_file():
        sys.exit("modulator.py: ngspice wrote no data")
    return data


def run_transistors(run_dir, vin_fs, source=DECK, data_name="modulator.dat"):
    """Data of the first attempt that completes, and a note for each that stopped."""
    notes = []
    for number, (method, max_step) in enumerate(ATTEMPTS, start=1):
        deck = write_deck(run_dir, vin_fs, method, max_step, source)
        try:
            return simulate(run_dir, deck, data_name), notes
        except TimestepTooSmall as stop:
            kept = run_dir / f"ngspice.attempt{number}.log"
            (run_dir / "ngspice.log").replace(kept)
            notes.append(f"the run with {method} and a {max_step}s maximum step stopped: {stop}; "
                         f"its log is {kept.name}")
    sys.exit("modulator.py: " + "; ".join(notes))


def figures(data, vdd, vcm, vref, vin_fs):
    wave = measure.read_wrdata(data, DATA_NAMES)
    time = wave["time"]
    half = vdd / 2

    release = measure.first_crossing(time, wave["v(pd)"], half, "fall")
    valid = measure.first_crossing(time, wave["v(valid)"], half, "rise", after=release)

    period = 50e-9
    common = [(p + n) / 2 for p, n in zip(wave["v(xdut.y1p)"], wave["v(xdut.y1n)"])]
    cm_error = measure.average(time, common, valid - period, valid) - vcm

    edges = measure.crossings(time, wave["v(clk)"], half, "fall", after=valid)
    if len(edges) < CYCLES:
        raise measure.MeasureError(f"only {len(edges)} cycles after valid, need {CYCLES}")
    bits = measure.sample_bits(time, wave["v(clk)"], wave["v(dout)"], half, "fall", valid, CYCLES)
    mean_error = measure.mean_error_pct(bits, vin_fs)

    sources = [(vdd, wave["q_vdda"]), (vdd, wave["q_vddd"]), (vcm + vref / 2, wave["q_vrefp"]),
               (vcm - vref / 2, wave["q_vrefn"]), (vcm, wave["q_vcm"])]
    power = measure.delivered_power(time, sources, valid, edges[CYCLES - 1])

    # bits from the integrators' reset release, for the model comparison
    reset_release = measure.first_crossing(time, wave["v(xdut.rst_int)"], half, "fall", after=release)
    released_bits = measure.sample_bits(time, wave["v(clk)"], wave["v(dout)"], half, "fall",
                                        reset_release, CYCLES)

    return released_bits, {
        "valid_us": (valid - release) * 1e6,
        "cm_error_mv": abs(cm_error) * 1e3,
        "mean_error_pct": mean_error,
        "power_mw": power * 1e3,
        "bit_mean": sum(bits) / len(bits),
    }


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vcm = float(environment("SIGNOFF_VCM"))
    vref = float(environment("SIGNOFF_VREF"))
    vin_fs = float(os.environ.get("SIGNOFF_VIN_FS") or 0.3)
    sequencer = ROOT / "build/rtl/satdsm_sequencer.spice"
    if not sequencer.is_file():
        sys.exit(f"modulator.py: missing {sequencer}; run rtl/synth.sh first")

    # The corner's model values are simulated beside the long run, in a folder of their own.
    model_dir = run_dir / "model"
    model_dir.mkdir(parents=True, exist_ok=True)
    characterised = {}

    def characterise():
        try:
            characterised["figures"], characterised["parameters"] = model_bench.characterise(
                model_dir, Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST")),
                vdd, vref, float(environment("SIGNOFF_TEMP")) + 273.15, noise=False, coarse=True)
        except Exception as error:  # reported below, never taken as a pass
            characterised["error"] = error

    # The transfer points need no model run, which saves its characterisation there.
    compare = abs(vin_fs - AGREEMENT_INPUT) < 1e-9
    worker = threading.Thread(target=characterise)
    if compare:
        worker.start()
    data, notes = run_transistors(run_dir, vin_fs)
    if compare:
        worker.join()
        if "error" in characterised:
            sys.exit(f"modulator.py: model characterisation failed: {characterised['error']}")

    try:
        released_bits, results = figures(data, vdd, vcm, vref, vin_fs)
    except measure.MeasureError as error:
        sys.exit(f"modulator.py: {error}")

    if compare:
        parameters = dict(characterised["parameters"], noise_rms=0.0)
        try:
            model_bits = model_bench.agreement.bitstream(vin_fs, CYCLES, work=run_dir / "agreement", **parameters)
            delta = measure.mean_difference_pct(released_bits, model_bits)
        except (model_bench.agreement.ModelError, measure.MeasureError) as error:
            sys.exit(f"modulator.py: model comparison failed: {error}")
        print("note: delta_pct compares the transistor bitstream with the real-number model over the "
              f"{CYCLES} cycles from the integrators' reset release, the model noiseless with this "
              "corner's OTA gain, settling and resonator coefficient")
    else:
        print(f"note: no model comparison at vin_fs = {vin_fs:g}; the agreement row is taken at "
              f"{AGREEMENT_INPUT:g} of full scale")
    for note in notes:
        print(f"note: {note}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"release_mean = {sum(released_bits) / CYCLES:.4g}")
    if compare:
        print(f"model_mean = {sum(model_bits) / CYCLES:.4g}")
        print(f"delta_pct = {delta:.4g}")
        print(f"model_g = {parameters['resonator']:.4g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.0f}")


if __name__ == "__main__":
    main()
