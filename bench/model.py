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
OSR = 64
POINTS = 2 ** 16
BAND_BIN = POINTS // (2 * OSR)
SKIP_BINS = 5
TONE_BINS = (61, 103, 151)
MAIN_BIN = 103            # the plan's tone, nearest prime bin to fb/5, for the ideal SQNR
AMPLITUDE = 0.5            # -6 dBFS
SETTLE_CYCLES = 2048
SEED = 1

GAIN1 = 0.5                # Cs1/Ci1, Cs2/Ci2
DESIGN_G = 1.6e-3
CS1 = 1e-12                # nominal, scaled by the corner's measured factor
CS2 = 0.5e-12
CI1 = 2e-12                # nominal, for Cp from the feedback factor of phase 2
PHASE2 = 23e-9             # settling window of phase 2
EDGE_SWING = 0.37          # output level per side for the swing gain
CAP_FREQUENCY = 1e6
LOOP_REFERENCE = 100e3     # integrator-like region of the loop gain
NOISE_TOP = 10e9

# resonator deck timing, set by its reset release and y2 swap
PERIOD = 50e-9
RESONATOR_FIRST = 25       # first cycle after the one that reset release cuts into
RESONATOR_LAST = 39
Y1_END = 48.5e-9           # end of phase 2, before the next rising edge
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


def write_deck(template, run_dir, header, netlist):
    """The template deck with the corner's header and netlist after its title line."""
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
    deck = [lines[0], f".include {header}", f".include {netlist}", *body]
    path = run_dir / template.name
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(run_dir, deck, outputs):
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


def ota_figures(voltage_path, current_path, noise_unity_path, noise_integrator_path):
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
    settling = analysis.settling_error(loop_unity, margin, PHASE2)

    current_cap = analysis.column(voltage, "i(vcap)")
    cs1 = abs(analysis.value_at(frequency, current_cap, CAP_FREQUENCY)) / (2 * math.pi * CAP_FREQUENCY)

    noise = noise_terms(noise_unity_path, noise_integrator_path, beta)
    return {
        "ota_gain": gain,
        "ota_gain_edge": gain_edge,
        "beta": beta,
        "loop_unity": loop_unity,
        "phase_margin": margin,
        "gbw": loop_unity / beta,
        "settling_error": settling,
        "cs1": cs1,
        **noise,
    }


def noise_terms(unity_path, integrator_path, beta):
    """In-band OTA noise referred to the differential input, in volts.

    Flicker is the unity-feedback OTA's own input noise in band, because each
    cycle moves Cs1 between the input and the virtual ground. Thermal noise is
    the wideband output noise of the integrator in phase 2, taken from the band
    edge up, where the DC bias path of the deck no longer acts, less the
    flicker that reaches the output there. What stays in the integrator when
    Cs1 opens is the charge Cs1 takes away, Cs1 times the virtual-ground noise,
    and the virtual ground follows the output by the feedback factor beta. The
    input-referred sample is therefore beta times the output noise, spread
    evenly to fs/2 by sampling (2kT beta / Cm1 for a Miller OTA).
    """
    unity = analysis.read_table(unity_path)
    integrator = analysis.read_table(integrator_path)
    low = SKIP_BINS * SAMPLE_RATE / POINTS
    band = SAMPLE_RATE / (2 * OSR)

    frequency = analysis.column(unity, "frequency").real
    density = analysis.column(unity, "onoise_spectrum").real ** 2
    white, coefficient = analysis.fit_flicker(frequency, density, low, band)
    flicker = math.sqrt(coefficient * math.log(band / low))

    frequency = analysis.column(integrator, "frequency").real
    density = analysis.column(integrator, "onoise_spectrum").real ** 2
    held_flicker = coefficient * ((1 - beta) / beta) ** 2 / frequency
    held = math.sqrt(analysis.integrate(frequency, numpy.maximum(density - held_flicker, 0.0),
                                        band, NOISE_TOP))
    thermal = held * beta / math.sqrt(OSR)
    return {"ota_thermal": thermal, "ota_flicker": flicker, "ota_white_density": math.sqrt(white),
            "ota_density_1k": math.sqrt(white + coefficient / 1e3)}


# RESONATOR
def resonator_fit(path, vdd, vref):
    table = analysis.read_table(path)
    time = analysis.column(table, "time")
    clock = analysis.column(table, "v(clk)")
    y1 = (analysis.column(table, "v(y1p)") - analysis.column(table, "v(y1n)")) / vref
    y2 = (analysis.column(table, "v(y2p)") - analysis.column(table, "v(y2n)")) / vref
    cycles = list(range(RESONATOR_FIRST, RESONATOR_LAST + 1))
    ends = analysis.cycle_samples(time, clock, vdd / 2, y1, Y1_END, PERIOD, [cycles[0] - 1] + cycles)
    held = analysis.cycle_samples(time, clock, vdd / 2, y2, Y2_AFTER_EDGE, PERIOD, cycles)
    return analysis.fit_resonator(numpy.diff(ends), held)


# MODEL
def model_sndr(work, tone_bins, **parameters):
    vvp = agreement.compile_model(work, **parameters)
    figures = {}
    for tone_bin in tone_bins:
        bits = agreement.run(vvp, POINTS, amplitude=AMPLITUDE, tone_bin=tone_bin, points=POINTS,
                             settle=SETTLE_CYCLES)
        figures[tone_bin] = analysis.sndr_db(bits, tone_bin, BAND_BIN, skip=SKIP_BINS)
    return figures


def characterise(run_dir, header, netlist, vdd, vref, kelvin):
    """Simulate the OTA, Cs1 and the resonator at this corner.

    Returns the printed figures and the model parameters, as keywords of
    agreement.bitstream, that follow from them.
    """
    deck = write_deck(ROOT / "bench/model_ota.sp", run_dir, header_without_cshunt(header, run_dir), netlist)
    vcm = float(environment("SIGNOFF_VCM"))
    paths = simulate(run_dir, deck, ["model_op.dat", "model_ac_voltage.dat", "model_ac_current.dat",
                                     "model_noise_unity.dat", "model_noise_integrator.dat"])
    check_operating_point(paths[0], vcm)
    ota = ota_figures(*paths[1:])

    # The whole first integrator sometimes stops with "timestep too small" at a place that
    # moves with any change of step, so a stopped run is repeated once with a shorter one.
    deck = write_deck(ROOT / "bench/model_resonator.sp", run_dir, header, netlist)
    try:
        (path,) = simulate(run_dir, deck, ["model_resonator.dat"])
    except BenchError as error:
        log = run_dir / "model_resonator.log"
        if not log.is_file() or "Timestep too small" not in log.read_text(errors="replace"):
            raise
        text = deck.read_text()
        shorter = re.sub(r"(?m)^tran (\S+) (\S+) 0 (\S+) uic$", r"tran \1 \2 0 0.25n uic", text)
        if shorter == text:
            raise BenchError("the resonator deck has no 'tran STEP STOP 0 MAXSTEP uic' line") from error
        (run_dir / "model_resonator.log").replace(run_dir / "model_resonator.attempt1.log")
        deck.write_text(shorter)
        (path,) = simulate(run_dir, deck, ["model_resonator.dat"])
        print("note: the resonator run stopped with timestep too small and was repeated with a "
              "0.25 ns maximum step; the first log is model_resonator.attempt1.log")
    g, offset = resonator_fit(path, vdd, vref)

    # in-band noise referred to the differential input
    cap_factor = ota["cs1"] / CS1
    kt_c = math.sqrt(4 * BOLTZMANN * kelvin / (ota["cs1"] * OSR))
    shaping = (32 * math.pi ** 2 / 3) * (1 / (2 * OSR)) ** 3
    second_kt_c = math.sqrt(4 * BOLTZMANN * kelvin / (CS2 * cap_factor) * shaping)
    other = math.sqrt(ota["ota_thermal"] ** 2 + ota["ota_flicker"] ** 2 + second_kt_c ** 2)
    total = math.sqrt(kt_c ** 2 + other ** 2)
    noise_rms = total * math.sqrt(OSR) / vref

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
        "settling_error": ota["settling_error"],
        "cs1_pf": ota["cs1"] * 1e12,
        "kt_c_uv": kt_c * 1e6,
        "ota_thermal_uv": ota["ota_thermal"] * 1e6,
        "ota_flicker_uv": ota["ota_flicker"] * 1e6,
        "second_kt_c_uv": second_kt_c * 1e6,
        "other_noise_uv": other * 1e6,
        "total_noise_uv": total * 1e6,
        "ota_white_nv_rthz": ota["ota_white_density"] * 1e9,
        "ota_noise_1k_nv_rthz": ota["ota_density_1k"] * 1e9,
        "cp_pf": (CI1 * cap_factor / ota["beta"] - CI1 * cap_factor - ota["cs1"]) * 1e12,
        "noise_rms": noise_rms,
    }
    parameters = dict(gain1=GAIN1, gain2=GAIN1, resonator=g, ota_gain=ota["ota_gain"],
                      ota_gain_edge=ota["ota_gain_edge"], state_edge=2 * EDGE_SWING / vref,
                      settling_error=ota["settling_error"], noise_rms=noise_rms, seed=SEED)
    return figures, parameters


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    run_dir.mkdir(parents=True, exist_ok=True)

    figures, parameters = characterise(run_dir, header, netlist, vdd, vref, kelvin)
    sndr = model_sndr(run_dir / "model_full", TONE_BINS, **parameters)
    ideal = model_sndr(run_dir / "model_ideal", (MAIN_BIN,), gain1=GAIN1, gain2=GAIN1,
                       resonator=parameters["resonator"])
    worst_bin, worst_db = analysis.worst({str(tone_bin): value for tone_bin, value in sndr.items()})

    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))

    print("note: SNDR comes from the real-number model, with OTA, Cs1 and resonator values "
          "simulated on the schematic at this corner")
    print("note: the noise terms are estimates from .noise, because ngspice has no periodic "
          "noise analysis")
    # The specification asks for 72 dB at -6 dBFS at any in-band frequency, so the row
    # takes the lowest of the three tone bins.
    print(f"sndr_db = {worst_db:.2f}")
    print(f"sndr_worst_bin = {worst_bin}")
    for tone_bin in TONE_BINS:
        print(f"sndr_{tone_bin}_db = {sndr[tone_bin]:.2f}")
    print(f"sqnr_db = {ideal[MAIN_BIN]:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, analysis.AnalysisError, agreement.ModelError) as error:
        sys.exit(f"model.py: {error}")
