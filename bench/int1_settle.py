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


def cycle_phase(time, clock, p2, half, cycle):
    """Instant where y1 is held before phase 2, and the start and end of phase 2."""
    # The level is read at the falling clock edge, before any phase-1 switch opens.
    # At the rise of p2, y1 already carries the kick of the opening switches and of
    # Cs joining the virtual ground, which at tt was 1.9 mV on a 380 mV level.
    held = measure.first_crossing(time, clock, half, "fall", after=cycle * pattern.PERIOD)
    start = measure.first_crossing(time, p2, half, "rise", after=held)
    if start - held > 0.2 * pattern.PERIOD:
        raise measure.MeasureError(f"phase 2 of cycle {cycle} starts {(start - held) * 1e9:.1f} ns after the clock")
    end = measure.first_crossing(time, p2, half, "fall", after=start)
    if end > (cycle + 1.5) * pattern.PERIOD:
        raise measure.MeasureError(f"phase 2 of cycle {cycle} never closes")
    # the final value is read just before the switches start to open, clear of their charge injection
    return held, start, end - OPENING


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


def static_gain(time, y1, y2, clock, p2, half, vref):
    """Settled step of the long last phase 2 against its ideal step."""
    cycle = pattern.LONG_CYCLE
    x, d = pattern.LONG_INPUT
    held = measure.first_crossing(time, clock, half, "fall", after=cycle * pattern.PERIOD)
    start = measure.first_crossing(time, p2, half, "rise", after=held)
    end = time[-1] - 1e-9
    if end - start < pattern.LONG_PHASE * 0.9:
        raise measure.MeasureError("the record stops before the long phase 2 has run")
    ideal = 0.5 * (x - (1 if d else -1)) * vref - G_NOMINAL * measure.value_at(time, y2, held)
    gain = (measure.value_at(time, y1, end) - measure.value_at(time, y1, held)) / ideal
    if not 0.9 < gain < 1.1:
        raise measure.MeasureError(f"the long step settled to {gain:.3f} of its ideal value")
    return gain, held


def figures(wave, vdd, vref):
    time = wave["time"]
    half = vdd / 2
    y1 = [p - n for p, n in zip(wave["v(y1p)"], wave["v(y1n)"])]
    y2 = [p - n for p, n in zip(wave["v(y2p)"], wave["v(y2n)"])]
    table = {cycle: (x, d) for cycle, x, d in pattern.pattern()}

    gain, long_held = static_gain(time, y1, y2, wave["v(clk)"], wave["v(p2)"], half, vref)
    steps = {}
    for cycle in table:
        if cycle == pattern.LONG_CYCLE:
            continue
        before, start, end = cycle_phase(time, wave["v(clk)"], wave["v(p2)"], half, cycle)
        first = measure.value_at(time, y1, before)
        final = measure.value_at(time, y1, end)
        resonator_input = measure.value_at(time, y2, before)
        steps[cycle] = (start, end, first, final, resonator_input)

    def kept(cycle):
        following = steps[cycle + 1][2] if cycle + 1 in steps else measure.value_at(time, y1, long_held)
        return following - steps[cycle][2]

    # RESONATOR
    # In these cycles x equals v, so y1 moves by -g y2 alone, plus a leak through the
    # OTA's finite gain and a charge offset of each decision. A least-squares fit over
    # both groups keeps the leak and the offsets out of g. D alternates with y2 here,
    # so one offset for both decisions let the difference of the two into g. Each move
    # is what y1 keeps by the next phase 2, so the chopper's kick in phase 1 is in it.
    rows, moves = [], []
    for first_cycle in (pattern.G_POSITIVE_FIRST, pattern.G_NEGATIVE_FIRST):
        for cycle in range(first_cycle, first_cycle + pattern.G_LENGTH):
            d = table[cycle][1]
            rows.append((steps[cycle][4], steps[cycle][2], 0.0 if d else 1.0, 1.0 if d else 0.0))
            moves.append(kept(cycle))
    held = [row[0] for row in rows]
    if max(held) - min(held) < 0.2:
        raise measure.MeasureError("y2 did not swing between the two resonator groups")
    g = -least_squares(rows, moves)[0]

    # SETTLING
    # Each step settles from the held level by its ideal value times the static gain
    # of the long step. The settling time is the last exit from the 0.5% band in
    # phase 2, the step rows take the largest error from 20 ns to the end of phase 2,
    # and the step error compares what y1 kept by the next phase 2 with the ideal step.
    results = {}
    step_errors = []
    unsettled = []
    for name, first_cycle in pattern.GROUP_FIRST.items():
        times, errors = [], []
        for cycle in range(first_cycle, first_cycle + pattern.STEP_LENGTH):
            start, end, first, final, resonator_input = steps[cycle]
            x, d = table[cycle]
            ideal = 0.5 * (x - (1 if d else -1)) * vref - G_NOMINAL * resonator_input
            settled = first + gain * ideal
            if (final - first) * ideal <= 0:
                raise measure.MeasureError(f"cycle {cycle} stepped {final - first:+.3f} V against {ideal:+.3f} V")
            step_errors.append(100 * abs(kept(cycle) - ideal) / abs(ideal))
            settle, inside = measure.settle_within(time, y1, start, end, settled, gain * ideal, TOLERANCE)
            if not inside:
                unsettled.append(cycle)
            times.append(settle)
            errors.append(100 * measure.largest_error(time, y1, start + WINDOW, end, settled, gain * ideal))
        if name == "200":
            results["settle_ns"] = measure.worst(times, "max") * 1e9
        else:
            results[f"settle_err_{name}_pct"] = measure.worst(errors, "max")
    results["step_error_pct"] = measure.worst(step_errors, "max")
    results["static_gain_error_pct"] = 100 * (1 - gain)
    results["resonator_g"] = g
    results["y2_swing_v"] = max(held) - min(held)
    return results, unsettled


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    names = ["time", "v(clk)", "v(p2)", "v(y1p)", "v(y1n)", "v(y2p)", "v(y2n)"]
    try:
        wave = measure.read_wrdata(run_dir / "int1_settle.dat", names)
        if wave["time"][-1] < pattern.STOP - 1e-9:
            raise measure.MeasureError("the record stops before the pattern ends")
        results, unsettled = figures(wave, vdd, vref)
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"int1_settle.py: {error}")
    if unsettled:
        print(f"note: cycles {unsettled} were still outside the 0.5% band at the end of phase 2 "
              "and read the whole phase")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
