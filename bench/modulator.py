#!/usr/bin/env python3
"""Whole-modulator bench: runs bench/modulator.sp at the sign-off corner and prints its figures."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path.cwd()
DECK = ROOT / "bench" / "modulator.sp"
CYCLES = 256
DATA_NAMES = ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)", "v(xdut.y1p)", "v(xdut.y1n)",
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


def write_deck(run_dir, vin_fs):
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    cells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for path in (header, netlist, cells):
        if not path.is_file():
            sys.exit(f"modulator.py: missing {path}")

    body = inline(DECK)
    title, body = body[0], body[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    body = [re.sub(r"^\.param vin_fs=\S+", f".param vin_fs={vin_fs}", line) for line in body]
    if not any(line.startswith(".param vin_fs=") for line in body):
        sys.exit("modulator.py: the deck sets no vin_fs")

    # The long run uses ngspice's default relative tolerance. At the corner header's 1e-4 it
    # took several times the CPU limit of a CI run, and the figures are 256-cycle means.
    deck = [title, f".include {header}", ".option reltol=1e-3", f".include {netlist}", f".include {cells}",
            *body, ".end", ""]
    path = run_dir / "run.sp"
    path.write_text("\n".join(deck))
    return path


def simulate(run_dir, deck):
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["SPICE_USERINIT_DIR"] = str(Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice")
    env["OMP_NUM_THREADS"] = "1"
    data = run_dir / "modulator.dat"
    if data.exists():
        data.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        sys.exit(f"modulator.py: ngspice exited with {result.returncode}, see {run_dir / 'ngspice.log'}")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            sys.exit(f"modulator.py: ngspice log holds '{marker}', see {run_dir / 'ngspice.log'}")
    if not data.is_file():
        sys.exit("modulator.py: ngspice wrote no data")
    return data, cpu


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

    return {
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

    deck = write_deck(run_dir, vin_fs)
    data, cpu = simulate(run_dir, deck)
    try:
        results = figures(data, vdd, vcm, vref, vin_fs)
    except measure.MeasureError as error:
        sys.exit(f"modulator.py: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
