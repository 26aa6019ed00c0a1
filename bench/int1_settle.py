#!/usr/bin/env python3
"""Figures of the int1_settle bench from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import int1_pattern as pattern  # noqa: E402
import measure  # noqa: E402

G_NOMINAL = 1.6e-3
WINDOW = 20e-9
TOLERANCE = 0.005
OPENING = 0.3e-9


def cycle_phase(time, p2, half, cycle):
    """Start and end of phase 2 of a cycle."""
    start = measure.first_crossing(time, p2, half, "rise", after=cycle * pattern.PERIOD)
    end = measure.first_crossing(time, p2, half, "fall", after=start)
    if end > (cycle + 1.5) * pattern.PERIOD:
        raise measure.MeasureError(f"phase 2 of cycle {cycle} never closes")
    # the final value is read just before the switches start to open, clear of their charge injection
    return start, end - OPENING


def least_squares(rows, values):
    """Coefficients that fit values to the columns of rows."""
    size = len(rows[0])
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(size)] for i in range(size)]
    right = [sum(r[i] * v for r, v in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(normal[k][column]))
        if abs(normal[pivot][column]) < 1e-18:
            raise measure.MeasureError("the resonator fit is singular")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        for k in range(size):
            if k != column:
                factor = normal[k][column] / normal[column][column]
                normal[k] = [a - factor * b for a, b in zip(normal[k], normal[column])]
                right[k] -= factor * right[column]
    return [right[i] / normal[i][i] for i in range(size)]


def figures(wave, vdd, vref):
    time = wave["time"]
    half = vdd / 2
    y1 = [p - n for p, n in zip(wave["v(y1p)"], wave["v(y1n)"])]
    y2 = [p - n for p, n in zip(wave["v(y2p)"], wave["v(y2n)"])]
    table = {cycle: (x, d) for cycle, x, d in pattern.pattern()}

    steps = {}
    for cycle in table:
        start, end = cycle_phase(time, wave["v(p2)"], half, cycle)
        first = measure.value_at(time, y1, start)
        final = measure.value_at(time, y1, end)
        resonator_input = measure.value_at(time, y2, start)
        steps[cycle] = (start, end, first, final, resonator_input)

    def step_of(cycle):
        return steps[cycle][3] - steps[cycle][2]

    # RESONATOR
    # In these cycles x equals v, so y1 moves by -g y2 alone, plus a leak through the
    # OTA's finite gain and a fixed charge-injection offset. A least-squares fit of
    # the three over both groups keeps the leak and offset out of g.
    rows, moves = [], []
    for first_cycle in (pattern.G_POSITIVE_FIRST, pattern.G_NEGATIVE_FIRST):
        for cycle in range(first_cycle, first_cycle + pattern.G_LENGTH):
            rows.append((steps[cycle][4], steps[cycle][2], 1.0))
            moves.append(step_of(cycle))
    held = [row[0] for row in rows]
    if max(held) - min(held) < 0.2:
        raise measure.MeasureError("y2 did not swing between the two resonator groups")
    g = -least_squares(rows, moves)[0]

    # SETTLING
    results = {}
    step_errors = []
    for name, first_cycle in pattern.GROUP_FIRST.items():
        times, errors = [], []
        for cycle in range(first_cycle, first_cycle + 4):
            start, end, first, final, resonator_input = steps[cycle]
            x, d = table[cycle]
            ideal = 0.5 * (x - (1 if d else -1)) * vref - G_NOMINAL * resonator_input
            step = final - first
            if step * ideal <= 0:
                raise measure.MeasureError(f"cycle {cycle} stepped {step:+.3f} V against {ideal:+.3f} V")
            step_errors.append(100 * abs(step - ideal) / abs(ideal))
            inside = [i for i, t in enumerate(time) if start < t < end]
            window_time = [start] + [time[i] for i in inside] + [end]
            window_y1 = [first] + [y1[i] for i in inside] + [final]
            times.append(measure.settle_time(window_time, window_y1, start, final, step, TOLERANCE))
            errors.append(100 * abs(measure.value_at(time, y1, start + WINDOW) - final) / abs(step))
        if name == "200":
            results["settle_ns"] = measure.worst(times, "max") * 1e9
        else:
            results[f"settle_err_{name}_pct"] = measure.worst(errors, "max")
    results["step_error_pct"] = measure.worst(step_errors, "max")
    results["resonator_g"] = g
    results["y2_swing_v"] = max(held) - min(held)
    return results


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    names = ["time", "v(clk)", "v(p2)", "v(y1p)", "v(y1n)", "v(y2p)", "v(y2n)"]
    try:
        wave = measure.read_wrdata(run_dir / "int1_settle.dat", names)
        if wave["time"][-1] < pattern.STOP - 1e-9:
            raise measure.MeasureError("the record stops before the pattern ends")
        results = figures(wave, vdd, vref)
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"int1_settle.py: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
