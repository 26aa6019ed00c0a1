#!/usr/bin/env python3
"""Phase margins of the ota_loop bench from the loop gains that its deck wrote."""

import cmath
import math
import os
import sys
from pathlib import Path

# copy name, loop column in ota_loop.dat
COPIES = [
    ("full_bias_straight", "t1", "tc1"),
    ("half_bias_straight", "t2", "tc2"),
    ("full_bias_crossed", "t3", "tc3"),
    ("half_bias_crossed", "t4", "tc4"),
]


class LoopError(Exception):
    pass


def read_table(path):
    """Frequency and complex columns of a wrdata file with vector names."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise LoopError(f"{path}: no header line")
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(r) != len(names) for r in rows):
        raise LoopError(f"{path}: garbled rows")
    frequency = [r[0] for r in rows]
    columns = {}
    index = 1
    while index < len(names):
        if index + 1 >= len(names) or names[index + 1] != names[index]:
            raise LoopError(f"{path}: column {names[index]} is not complex")
        columns[names[index]] = [complex(r[index], r[index + 1]) for r in rows]
        index += 2
    return frequency, columns


def unwrapped_phase(gain):
    """Phase in degrees, continuous from the first point, which lies in (-180, 180]."""
    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    return phase


def margins(frequency, gain):
    """Crossing frequency and phase margin at every 0 dB crossing.

    The margin is 180 deg plus the loop phase, unwrapped from the lowest frequency,
    for a lagging phase, and 180 deg less the phase for a leading one.
    """
    if any(not math.isfinite(abs(g)) or g == 0 for g in gain):
        raise LoopError("loop gain has zero or non-finite points")
    level = [20 * math.log10(abs(g)) for g in gain]
    phase = unwrapped_phase(gain)
    if abs(phase[0]) > 90:
        raise LoopError(f"loop phase at the lowest frequency is {phase[0]:.1f} deg, not negative feedback")
    found = []
    for k in range(len(level) - 1):
        if (level[k] > 0) != (level[k + 1] > 0):
            share = level[k] / (level[k] - level[k + 1])
            log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
            crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
            # A leading phase past +180 deg has gone round -1 the other way, so its
            # distance from -180 deg counts against it, just as a lag past -180 deg does.
            margin = 180 + crossing_phase if crossing_phase <= 0 else 180 - crossing_phase
            found.append((10 ** log_f, margin))
    if not found:
        raise LoopError("loop gain never crosses 0 dB")
    if level[-1] > 0:
        raise LoopError("loop gain is still above 0 dB at the highest frequency")
    return found


def figures(frequency, columns):
    result = {}
    worst = {"pm_deg": None, "cm_pm_deg": None}
    gbw = []
    gain = []
    for name, differential, common in COPIES:
        for key, column, label in (("pm_deg", differential, "pm"), ("cm_pm_deg", common, "cm_pm")):
            if column not in columns:
                raise LoopError(f"no column {column}")
            crossings = margins(frequency, columns[column])
            least = min(m for _, m in crossings)
            result[f"{label}_{name}_deg"] = least
            if worst[key] is None or least < worst[key]:
                worst[key] = least
            if key == "pm_deg":
                if name.startswith("full"):
                    gbw.append(crossings[-1][0] / 1e6)
                gain.append(20 * math.log10(abs(columns[column][0])))
    result["pm_deg"] = worst["pm_deg"]
    result["cm_pm_deg"] = worst["cm_pm_deg"]
    result["gbw_mhz"] = min(gbw)
    result["dc_gain_db"] = min(gain)
    return result


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, columns = read_table(run_dir / "ota_loop.dat")
        values = figures(frequency, columns)
    except (OSError, ValueError, LoopError) as error:
        print(f"ota_loop: {error}", file=sys.stderr)
        return 1
    for name in ("pm_deg", "cm_pm_deg", "gbw_mhz", "dc_gain_db"):
        print(f"{name} = {values.pop(name):.4g}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
