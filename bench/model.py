#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402
import analysis  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 20e6
CHOP = SAMPLE_RATE / 2
OSR = 64
POINTS = 2 ** 16
BAND = SAMPLE_RATE / (2 * OSR)
BAND_BIN = POINTS // (2 * OSR)
SKIP_BINS = 5
TONE_BINS = (61, 103, 151)
MAIN_BIN = 103            # the plan's tone, nearest prime bin to fb/5, for the ideal SQNR
AMPLITUDE = 0.5            # -6 dBFS
SETTLE_CYCLES = 2048
SEEDS = 16                 # tone phase and noise seed of each record
IDEAL_SEEDS = 4

GAIN1 = 0.5                # Cs1/Ci1, Cs2/Ci2
DESIGN_G = 1.6e-3
CS1 = 1e-12                # nominal, scaled by the corner's measured factor
CS2 = 0.5e-12
CI1 = 2e-12
CI2 = 1e-12
EDGE_SWING = 0.37          # output level per side for the swing gain
CAP_FREQUENCY = 1e6
LOOP_REFERENCE = 100e3     # integrator-like region of the loop gain
FLICKER_LOW = SKIP_BINS * SAMPLE_RATE / POINTS

# transient pattern, in cycles of the clock whose rising edges fall on multiples of PERIOD
# The step groups must start 17 clock cycles after the first edge. At ss_cold the output
# common mode rises from 0.35 V over those cycles, and with the steps 8 cycles earlier
# the settling table moved by up to 0.37 mV.
PERIOD = 50e-9
RAMP = 200e-9
CLOCK_FIRST = 14           # first rising clock edge, 0.4 us after power-down release
RELEASE_CYCLE = 22         # reset falls 0.3 ns into this cycle, which is not used
G_CYCLES = 4               # resonator cycles with y2 held at each sign
STEP_INPUTS = {"200": -0.2, "330": 0.32, "380": 0.52, "430": 0.72}   # top-plate step in mV
Y1_END = 48.5e-9           # end of phase 2, before the next rising edge
Y1_HELD = 24e-9            # end of phase 1, y1 settled after the previous phase 2
Y2_AFTER_EDGE = 12.5e-9    # middle of phase 1, while Cg samples y2

INCLUDE = re.compile(r"^(\s*\.include\s+)['\"]?([^'\"\s]+)['\"]?", re.IGNORECASE)
LOG_FAULTS = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "singular matrix")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise BenchError(f"{name} is not set")
    return value


# DECKS
def header_without_cshunt(header, run_dir):
    """A copy of the corner's header with the cshunt option taken out.

    With the shunt capacitors the operating point of the OTA deck's open-loop copies
    settled in a wrong state at ff_hot (output common mode 0.69 V). That deck runs only
    .op, .ac and .noise, where they serve nothing.
    """
    if not header.is_file():
        raise BenchError(f"missing {header}")
    text = header.read_text()
    changed = re.sub(r"(?im)^(\s*\.options?\b.*?)\s+cshunt\s*=\s*\S+", r"\1", text)
    copy = run_dir / "header_no_cshunt.spice"
    copy.write_text(changed)
    return copy


def write_deck(template, run_dir, header, netlist, pattern=()):
    """The template deck with the corner's header and netlist after its title line.

    pattern lines, if any, go under the template's '* PATTERN' line.
    """
    if not template.is_file():
        raise BenchError(f"missing {template}")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    lines = template.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = (template.parent / match.group(2)).resolve()
            if not target.is_file():
                raise BenchError(f"{template} includes missing {target}")
            line = f"{match.group(1)}{target}"
        body.append(line)
        if line.strip() == "* PATTERN":
            body.extend(pattern)
    if pattern and "* PATTERN" not in (line.strip() for line in lines):
        raise BenchError(f"{template} has no '* PATTERN' line")
    deck = [lines[0], f".include {header}", f".include {netlist}", *body]
    path = run_dir / template.name
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(run_dir, deck, outputs, operating_point=False):
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["SPICE_USERINIT_DIR"] = str(Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice")
    env["OMP_NUM_THREADS"] = "1"
    for name in outputs:
        if (run_dir / name).exists():
            (run_dir / name).unlink()
    log_path = run_dir / f"{deck.stem}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")
    for marker in LOG_FAULTS:
        if marker in text:
            raise BenchError(f"ngspice log holds '{marker}', see {log_path}")
    # A failed operating point falls back to a transient one, which can settle in a wrong state.
    if operating_point and "Transient op started" in text:
        raise BenchError(f"the operating point did not converge, see {log_path}")
    for name in outputs:
        if not (run_dir / name).is_file():
            raise BenchError(f"ngspice wrote no {name}, see {log_path}")
    return [run_dir / name for name in outputs]


# OTA
def check_operating_point(path, vcm):
    """Outputs at vcm, and at vcm +/- the swing level for the shifted copies."""
    table = analysis.read_table(path)
    level = {name: float(analysis.column(table, f"v({name})")[0]) for name in
             ("x0.outp", "x0.outn", "xhi.outp", "xhi.outn", "xlo.outp", "xlo.outn", "xint.outp", "xint.outn")}
    for name in ("x0", "xhi", "xlo", "xint"):
        common = (level[f"{name}.outp"] + level[f"{name}.outn"]) / 2
        if abs(common - vcm) > 0.02:
            raise BenchError(f"{name} sits at an output common mode of {common:.3f} V, not {vcm} V")
    for name, sign in (("x0", 0), ("xint", 0), ("xhi", 1), ("xlo", -1)):
        swing = (level[f"{name}.outp"] - level[f"{name}.outn"]) / 2
        if abs(swing - sign * EDGE_SWING) > 0.01:
            raise BenchError(f"{name} sits at {swing:.3f} V per side, not {sign * EDGE_SWING} V")
    ground = float(analysis.column(table, "v(xint.vgp)")[0])
    reference = float(analysis.column(table, "v(x0.vcmi)")[0])
    if abs(ground - reference) > 0.05:
        raise BenchError(f"the integrator's virtual ground sits at {ground:.3f} V, vcmi {reference:.3f} V")


def ota_figures(voltage_path, current_path):
    voltage = analysis.read_table(voltage_path)
    current = analysis.read_table(current_path)
    frequency = analysis.column(voltage, "frequency").real
    if not numpy.allclose(frequency, analysis.column(current, "frequency").real):
        raise BenchError("the two injection runs differ in frequency")

    def loop(name):
        drive = analysis.column(voltage, f"v({name}.fbp)") - analysis.column(voltage, f"v({name}.fbn)")
        back = analysis.column(voltage, f"v({name}.outp)") - analysis.column(voltage, f"v({name}.outn)")
        injected = (analysis.column(current, f"i(v.{name}.vtn)")
                    - analysis.column(current, f"i(v.{name}.vtp)")) / 2
        return analysis.tian(-back / drive, injected)

    unity = loop("x0")
    gain = abs(analysis.value_at(frequency, unity, 10.0))
    gain_edge = min(abs(analysis.value_at(frequency, loop(name), 10.0)) for name in ("xhi", "xlo"))

    integrator = loop("xint")
    beta = abs(analysis.value_at(frequency, integrator, LOOP_REFERENCE)
               / analysis.value_at(frequency, unity, LOOP_REFERENCE))
    loop_unity, margin = analysis.crossover(frequency, integrator, LOOP_REFERENCE)

    current_cap = analysis.column(voltage, "i(vcap)")
    cs1 = abs(analysis.value_at(frequency, current_cap, CAP_FREQUENCY)) / (2 * math.pi * CAP_FREQUENCY)
    return {
        "ota_gain": gain,
        "ota_gain_edge": gain_edge,
        "beta": beta,
        "loop_unity": loop_unity,
        "phase_margin": margin,
        "gbw": loop_unity / beta,
        "cs1": cs1,
    }


# NOISE
def check_phase2_point(path, vcm, vref):
    """Outputs at vcm, virtual grounds at vcmi and Cs1's bottom plates at the references."""
    table = analysis.read_table(path)
    level = {name: float(column[0]) for name, column in table.items()}
    names = ("v(y1p)", "v(y1n)", "v(xint1.vgp)", "v(xint1.vgn)", "v(vcmi)", "v(xint1.ap)", "v(xint1.an)")
    for name in names:
        if name not in level:
            raise BenchError(f"{path} has no {name}")
    for side in ("v(y1p)", "v(y1n)"):
        if abs(level[side] - vcm) > 0.02:
            raise BenchError(f"phase-2 deck: {side} = {level[side]:.3f} V, not {vcm} V")
    for side in ("v(xint1.vgp)", "v(xint1.vgn)"):
        if abs(level[side] - level["v(vcmi)"]) > 0.05:
            raise BenchError(f"phase-2 deck: {side} = {level[side]:.3f} V, vcmi {level['v(vcmi)']:.3f} V")
    if abs(level["v(xint1.ap)"] - level["v(xint1.an)"] - vref) > 0.01:
        raise BenchError("phase-2 deck: Cs1's bottom plates are not at the references")


def phase2_noise(summary_path):
    """In-band phase-2 noise of the switches and of the OTA, and the share of each group."""
    total, devices = analysis.read_noise_summary(summary_path)
    switches, ota, shares = analysis.phase2_split(devices, OSR)
    return {"switches": switches, "ota": ota, "plates": math.sqrt(total), "shares": shares}


def flicker_noise(raw_path):
    """Chopped in-band flicker of the first OTA referred to its input, and its density at 1 kHz.

    The deck gives the output density of every noise source of the OTA in unity feedback,
    in one chopper state, and the gain from its input. The devices before the second
    chopper (input pair, first-stage loads, chopper switches) are folded around fs/2 and
    its odd harmonics, and the flicker of every later device stays in band.
    """
    data = analysis.read_noise_spectra(raw_path)
    frequency = data.get("frequency")
    output = data.get("onoise_spectrum")
    referred = data.get("inoise_spectrum")
    if frequency is None or output is None or referred is None:
        raise BenchError(f"{raw_path} lacks frequency, onoise_spectrum or inoise_spectrum")
    gain = (output / referred) ** 2
    before = numpy.zeros_like(frequency)
    after = numpy.zeros_like(frequency)
    sources = 0
    choppers = set()
    for name, density in data.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):].rsplit("_", 1)[0]
        group = analysis.noise_group(device, ota=("xota",), switches=())
        if group == "chopper":
            choppers.add(analysis.device_path(device))
        if not name.endswith("_flicker"):
            continue
        if group in analysis.BEFORE_CHOPPER:
            before += density ** 2 / gain
        else:
            after += density ** 2 / gain
        sources += 1
    if sources == 0:
        raise BenchError(f"{raw_path} holds no flicker sources")
    chopped = analysis.chopped_flicker(frequency, before, after, CHOP, BAND, FLICKER_LOW)
    unchopped = analysis.integrate(frequency, before + after, FLICKER_LOW, BAND)
    return {
        "chopped": math.sqrt(chopped),
        "unchopped": math.sqrt(unchopped),
        "density_1k": math.sqrt(analysis.value_at(frequency, referred ** 2, 1e3)),
        "choppers": len(choppers),
    }


# TRANSIENT PATTERN
def cycle_table():
    """(cycle, x, d, y2) for every cycle from reset release, and the cycles of each measurement.

    x = v in the resonator cycles, so y1 moves by -g y2 alone. Each step group moves y1
    up and down again.
    """
    rows = [(RELEASE_CYCLE, 1.0, 1, 1.0)]
    cycle = RELEASE_CYCLE + 1
    groups = {"positive": [], "negative": []}
    for name, y2 in (("positive", 1.0), ("negative", -1.0)):
        for _ in range(G_CYCLES):
            rows.append((cycle, 1.0, 1, y2))
            groups[name].append(cycle)
            cycle += 1
    steps = {}
    for name, x in STEP_INPUTS.items():
        steps[name] = []
        for level, d in ((x, 0), (-x, 1)):
            rows.append((cycle, level, d, -1.0))
            steps[name].append(cycle)
            cycle += 1
    rows.append((cycle, 1.0, 1, -1.0))
    return rows, groups, steps


def pattern_lines(rows):
    """PWL sources for the input, the DAC decision, y2 and reset."""
    edge = 0.1e-9
    first_level = rows[0]
    x_points = [(0.0, "0"), (RAMP, f"{first_level[1]}")]
    d_points = [(0.0, "0"), (RAMP, f"{first_level[2]}")]
    y2_points = [(0.0, "0"), (RAMP, f"{first_level[3]}")]
    previous = first_level
    for cycle, x, d, y2 in rows[1:]:
        # x and y2 move in the middle of the previous phase 2, where neither is sampled,
        # and d in the middle of phase 1, as the comparator would
        for points, old, new, moment in ((x_points, previous[1], x, cycle * PERIOD - 12.5e-9),
                                         (y2_points, previous[3], y2, cycle * PERIOD - 12.5e-9),
                                         (d_points, previous[2], d, cycle * PERIOD + 12.5e-9)):
            if old != new:
                points += [(moment, f"{old}"), (moment + edge, f"{new}")]
        previous = (cycle, x, d, y2)

    def source(name, plus, points, scale):
        body = " ".join(f"{t * 1e9:.2f}n {{{scale.format(value)}}}" for t, value in points)
        return f"{name} {plus} 0 pwl({body})"

    release = RELEASE_CYCLE * PERIOD + 0.3e-9
    return [
        source("vinp", "vinp_src", x_points, "vcm + ({})*vref/2"),
        source("vinn", "vinn_src", x_points, "vcm - ({})*vref/2"),
        source("vd", "d_src", d_points, "({})*vdd"),
        source("vy2p", "y2p_src", y2_points, "vcm + ({})*vref/2"),
        source("vy2n", "y2n_src", y2_points, "vcm - ({})*vref/2"),
        f"vrst rst_src 0 pwl(0 0 {RAMP * 1e9:.2f}n {{vdd}} {release * 1e9:.2f}n {{vdd}} "
        f"{(release + edge) * 1e9:.2f}n 0)",
        f"vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_FIRST * PERIOD * 1e9:.2f}n 0.2n 0.2n 24.8n 50n)",
    ]


# TRANSIENT FIGURES
def read_transient(path, vdd, vref, cycles):
    """y1 at the end of phase 1 and of phase 2, and y2 in phase 1, of each cycle, in vref units.

    The record ends in phase 2 of the last cycle, which gives only its phase-1 value
    (the end of phase 2 and y2 are NaN there).
    """
    table = analysis.read_table(path)
    time = analysis.column(table, "time")
    clock = analysis.column(table, "v(clk)")
    y1 = (analysis.column(table, "v(y1p)") - analysis.column(table, "v(y1n)")) / vref
    y2 = (analysis.column(table, "v(y2p)") - analysis.column(table, "v(y2n)")) / vref
    held = analysis.cycle_samples(time, clock, vdd / 2, y1, Y1_HELD, PERIOD, cycles)
    ends = analysis.cycle_samples(time, clock, vdd / 2, y1, Y1_END, PERIOD, cycles[:-1])
    y2_held = analysis.cycle_samples(time, clock, vdd / 2, y2, Y2_AFTER_EDGE, PERIOD, cycles[:-1])
    samples = {cycle: (a, b, c) for cycle, a, b, c in zip(cycles, held, ends, y2_held)}
    samples[cycles[-1]] = (held[-1], math.nan, math.nan)
    return samples


def resonator_fit(samples, groups):
    """g and offset from what y1 keeps of each resonator cycle by the end of the next phase 1."""
    cycles = groups["positive"] + groups["negative"]
    steps = [samples[cycle + 1][0] - samples[cycle][0] for cycle in cycles]
    held = [samples[cycle][2] for cycle in cycles]
    return analysis.fit_resonator(steps, held)


def inverse_gain(state, gain, gain_edge, edge):
    """The model's incremental inverse OTA gain at a first-integrator state."""
    return 1 / gain + (1 / gain_edge - 1 / gain) * (state / edge) ** 2 / 3


def step_settling(samples, steps, rows, g, offset, ota, edge):
    """Settling table of the step groups and the largest error at the end of phase 2.

    A step is what y1 moved from the end of one phase 1 to the end of the next, less the
    fixed offset of the resonator fit. It is held against the step that the model itself
    would take from the same state, with the OTA's finite gain at that level, so that the
    table holds only what the model lacks.
    """
    inputs = {cycle: (x, d) for cycle, x, d, _ in rows}
    table, end_errors = [], []
    for name, cycles in steps.items():
        pairs = []
        for cycle in cycles:
            x, d = inputs[cycle]
            held, end, y2 = samples[cycle]
            error = inverse_gain(held, ota["ota_gain"], ota["ota_gain_edge"], edge)
            step = GAIN1 * (x - (1 if d else -1)) / (1 + error / ota["beta"]) - g * y2
            expected = step - GAIN1 * error * held
            moved = samples[cycle + 1][0] - held - offset
            pairs.append((expected, moved))
            end_errors.append(abs(held + step - end) / abs(step))
        table.append(analysis.settling_row(pairs, 1.0))
    table.sort()
    return table, max(end_errors)


def characterise(run_dir, header, netlist, vdd, vref, kelvin, noise=True, coarse=False):
    """Simulate the OTA, Cs1, phase-2 noise, resonator and step settling at this corner.

    Returns the printed figures and the model parameters, as keywords of
    agreement.bitstream, that follow from them. With noise=False the two noise decks
    are skipped, and the noise figures and noise_rms are left out. With coarse=True the
    resonator transient runs at reltol 1e-3 and a 1 ns maximum step, in about a third
    of the CPU time.
    """
    quiet_header = header_without_cshunt(header, run_dir)
    vcm = float(environment("SIGNOFF_VCM"))

    deck = write_deck(ROOT / "bench/model_ota.sp", run_dir, quiet_header, netlist)
    paths = simulate(run_dir, deck, ["model_op.dat", "model_ac_voltage.dat", "model_ac_current.dat"],
                     operating_point=True)
    check_operating_point(paths[0], vcm)
    ota = ota_figures(*paths[1:])
    cap_factor = ota["cs1"] / CS1
    inv_beta = 1 / ota["beta"]
    cp = CI1 * cap_factor * (inv_beta - 1) - ota["cs1"]
    static_gain = 1 / (1 + inv_beta / ota["ota_gain"])

    if noise:
        deck = write_deck(ROOT / "bench/model_flicker.sp", run_dir, quiet_header, netlist)
        (raw,) = simulate(run_dir, deck, ["model_flicker.raw"], operating_point=True)
        flicker = flicker_noise(raw)

        deck = write_deck(ROOT / "bench/model_phase2.sp", run_dir, quiet_header, netlist)
        point, summary = simulate(run_dir, deck, ["model_phase2_op.dat", "model_phase2_noise.txt"],
                                  operating_point=True)
        check_phase2_point(point, vcm, vref)
        phase2 = phase2_noise(summary)

    # The last cycle serves only its phase-1 value, so the run stops 1 ns after it.
    rows, groups, steps = cycle_table()
    stop = (rows[-1][0] * PERIOD + Y1_HELD + 1e-9) * 1e9
    deck = write_deck(ROOT / "bench/model_resonator.sp", run_dir, header, netlist, pattern_lines(rows))
    text = deck.read_text()
    timed = re.sub(r"(?m)^tran (\S+) (\S+) 0 (\S+) uic$", rf"tran \1 {stop:.1f}n 0 \3 uic", text)
    if timed == text:
        raise BenchError("the resonator deck has no 'tran STEP STOP 0 MAXSTEP uic' line")
    if coarse:
        timed = re.sub(r"(?m)^tran (\S+) (\S+) 0 (\S+) uic$", r"option reltol=1e-3\ntran \1 \2 0 1n uic", timed)
    deck.write_text(timed)
    # The whole first integrator sometimes stops with "timestep too small" at a place that
    # moves with any change of step, so a stopped run is repeated once with a shorter one.
    try:
        (path,) = simulate(run_dir, deck, ["model_resonator.dat"])
    except BenchError as error:
        log = run_dir / "model_resonator.log"
        if not log.is_file() or "Timestep too small" not in log.read_text(errors="replace"):
            raise
        shorter = re.sub(r"(?m)^tran (\S+) (\S+) 0 (\S+) uic$", r"tran \1 \2 0 0.25n uic", timed)
        (run_dir / "model_resonator.log").replace(run_dir / "model_resonator.attempt1.log")
        deck.write_text(shorter)
        (path,) = simulate(run_dir, deck, ["model_resonator.dat"])
        print("note: the resonator run stopped with timestep too small and was repeated with a "
              "0.25 ns maximum step; the first log is model_resonator.attempt1.log")
    samples = read_transient(path, vdd, vref, [cycle for cycle, *_ in rows])
    g, offset = resonator_fit(samples, groups)
    settling, end_error = step_settling(samples, steps, rows, g, offset, ota, 2 * EDGE_SWING / vref)

    figures = {
        "resonator_g": g,
        "resonator_error_pct": 100 * abs(g - DESIGN_G) / DESIGN_G,
        "resonator_offset": offset,
        "ota_gain_db": 20 * math.log10(ota["ota_gain"]),
        "ota_gain_edge_db": 20 * math.log10(ota["ota_gain_edge"]),
        "gbw_mhz": ota["gbw"] / 1e6,
        "loop_unity_mhz": ota["loop_unity"] / 1e6,
        "loop_pm_deg": ota["phase_margin"],
        "beta": ota["beta"],
        "inv_beta": inv_beta,
        "static_gain_error_pct": 100 * (1 - static_gain),
        "cs1_pf": ota["cs1"] * 1e12,
        "cp_pf": cp * 1e12,
        "end_of_phase2_error_pct": 100 * end_error,
    }
    for size, rise, fall in settling:
        label = f"{size * vref * 1e3:.0f}"
        figures[f"shortfall_{label}mv_uv"] = (rise + fall) / 2 * vref * 1e6
        figures[f"shortfall_{label}mv_asymmetry_uv"] = (rise - fall) / 2 * vref * 1e6

    parameters = dict(gain1=GAIN1, gain2=GAIN1, inv_beta1=inv_beta,
                      inv_beta2=1 + GAIN1 + cp / (CI2 * cap_factor), resonator=g,
                      ota_gain=ota["ota_gain"], ota_gain_edge=ota["ota_gain_edge"],
                      state_edge=2 * EDGE_SWING / vref, seed=1)
    # Rising and falling steps differ by up to 0.5 mV, partly with the step size, which
    # the model would turn into a second harmonic. The steps of this pattern take y1
    # only above zero and D changes in every one, so the difference is not yet told
    # apart from the OTA's level or the decision, and the model takes the mean.
    for index, (size, rise, fall) in enumerate(settling, start=1):
        parameters[f"settle_step_{index}"] = size
        parameters[f"settle_rise_{index}"] = (rise + fall) / 2
        parameters[f"settle_fall_{index}"] = (rise + fall) / 2
    if not noise:
        return figures, parameters

    # in-band noise referred to the differential input
    kt_c = math.sqrt(2 * BOLTZMANN * kelvin / (ota["cs1"] * OSR))
    shaping = (32 * math.pi ** 2 / 3) * (1 / (2 * OSR)) ** 3
    second_kt_c = math.sqrt(4 * BOLTZMANN * kelvin / (CS2 * cap_factor) * shaping)
    sampled = math.sqrt(kt_c ** 2 + phase2["switches"] ** 2)
    other = math.sqrt(phase2["ota"] ** 2 + flicker["chopped"] ** 2 + second_kt_c ** 2)
    total = math.sqrt(sampled ** 2 + other ** 2)
    noise_rms = total * math.sqrt(OSR) / vref
    parameters["noise_rms"] = noise_rms

    plates = phase2["plates"]
    figures.update({
        "plates_uv": plates * 1e6,
        "kt_c_phase1_uv": kt_c * 1e6,
        "kt_c_phase2_uv": phase2["switches"] * 1e6,
        "ota_phase2_uv": phase2["ota"] * 1e6,
        "ota_flicker_uv": flicker["chopped"] * 1e6,
        "ota_flicker_unchopped_uv": flicker["unchopped"] * 1e6,
        "ota_noise_1k_nv_rthz": flicker["density_1k"] * 1e9,
        "ota_chopper_devices": flicker["choppers"],
        "second_kt_c_uv": second_kt_c * 1e6,
        "kt_c_uv": sampled * 1e6,
        "other_noise_uv": other * 1e6,
        "total_noise_uv": total * 1e6,
        "noise_rms": noise_rms,
    })
    for group, power in phase2["shares"].items():
        figures[f"phase2_{group}_pct"] = 100 * power / plates ** 2
    return figures, parameters


# MODEL
def seed_phase(seed):
    """Tone phase of a seed, spread evenly over a turn."""
    return 2 * math.pi * (seed - 1) / SEEDS


def model_sndr(work, tone_bins, seeds, **parameters):
    """Seed mean, lowest and highest SNDR at each tone bin."""
    records = {tone_bin: [] for tone_bin in tone_bins}
    for seed in range(1, seeds + 1):
        vvp = agreement.compile_model(work, **dict(parameters, seed=seed))
        for tone_bin in tone_bins:
            bits = agreement.run(vvp, POINTS, amplitude=AMPLITUDE, tone_bin=tone_bin, points=POINTS,
                                 settle=SETTLE_CYCLES, phase=seed_phase(seed))
            records[tone_bin].append(analysis.sndr_parts(bits, tone_bin, BAND_BIN, skip=SKIP_BINS))
    return {tone_bin: analysis.seed_mean_db(parts) for tone_bin, parts in records.items()}


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    run_dir.mkdir(parents=True, exist_ok=True)

    figures, parameters = characterise(run_dir, header, netlist, vdd, vref, kelvin)
    sndr = model_sndr(run_dir / "model_full", TONE_BINS, SEEDS, **parameters)
    ideal = model_sndr(run_dir / "model_ideal", (MAIN_BIN,), IDEAL_SEEDS, gain1=GAIN1, gain2=GAIN1,
                       resonator=parameters["resonator"])
    worst_bin, worst_db = analysis.worst({str(tone_bin): mean for tone_bin, (mean, _, _) in sndr.items()})

    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))

    print("note: SNDR comes from the real-number model, with OTA, Cs1, resonator and settling "
          "values simulated on the schematic at this corner")
    print("note: the noise terms are estimates from .noise, because ngspice has no periodic "
          "noise analysis; the chopped flicker folds one chopper state's densities around fs/2")
    print(f"note: each bin's SNDR is the mean noise power of {SEEDS} records (tone phase and "
          "noise seed); low and high are its worst and best record")
    print("note: the model takes the mean shortfall of rising and falling first-integrator steps; "
          "their difference (shortfall_*_asymmetry_uv) is left out of it")
    if figures["ota_chopper_devices"] == 0:
        print("note: the OTA holds no chopper switches (xch*), yet ota_flicker_uv folds its "
              "input pair and first-stage loads as chopped")
    # The specification asks for 72 dB at -6 dBFS at any in-band frequency, so the row
    # takes the lowest of the three tone bins.
    print(f"sndr_db = {worst_db:.2f}")
    print(f"sndr_worst_bin = {worst_bin}")
    for tone_bin in TONE_BINS:
        mean, low, high = sndr[tone_bin]
        print(f"sndr_{tone_bin}_db = {mean:.2f}")
        print(f"sndr_{tone_bin}_low_db = {low:.2f}")
        print(f"sndr_{tone_bin}_high_db = {high:.2f}")
    print(f"sqnr_db = {ideal[MAIN_BIN][0]:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, analysis.AnalysisError, agreement.ModelError) as error:
        sys.exit(f"model.py: {error}")
