#!/usr/bin/env python3
"""Input and DAC pattern of the int1_settle bench, typed out as PWL sources."""

import sys
from pathlib import Path

PERIOD = 50e-9
# Each clocked reset cycle costs several seconds, so the clock starts 0.4 us after
# power-down release, with the bias further up, and six reset cycles follow. At ss_cold the
# output common mode is then 515 mV at release (523 mV with ten cycles from 0.3 us); with
# four cycles g moved by 1.6%.
CLOCK_FIRST = 14    # first rising clock edge
RESET_CYCLES = 20   # reset falls at the start of this cycle
LONG_PHASE = 200e-9

# (input in full-scale units, DAC decision) per cycle after reset. A cycle with
# x = v moves the first integrator by the resonator charge alone, so the two
# groups of three measure g with y2 held positive, then negative. The last cycle
# repeats the 200 mV step with a phase 2 long enough to settle, for the static gain.
PRIME_UP = [(-1, 0)] * 2
G_POSITIVE = [(1, 1), (-1, 0), (1, 1)]
PRIME_DOWN = [(1, 1)] * 3
G_NEGATIVE = [(-1, 0), (1, 1), (-1, 0)]
RECENTRE = [(-1, 0)]


def step_group(x, first):
    """Steps of 0.25 (1 + x) vref differential, up then down, or down then up.

    Groups alternate in direction, so that y2 comes back near zero.
    """
    up, down = (x, 0), (-x, 1)
    return [up, down] if first == "up" else [down, up]


STEP_GROUPS = {"200": -0.2, "330": 0.32, "380": 0.52, "430": 0.72}
STEP_LENGTH = 2

CYCLES = PRIME_UP + G_POSITIVE + PRIME_DOWN + G_NEGATIVE + RECENTRE
G_POSITIVE_FIRST = RESET_CYCLES + len(PRIME_UP)
G_NEGATIVE_FIRST = G_POSITIVE_FIRST + len(G_POSITIVE) + len(PRIME_DOWN)
G_LENGTH = len(G_POSITIVE)
GROUP_FIRST = {}
for index, (name, x) in enumerate(STEP_GROUPS.items()):
    GROUP_FIRST[name] = RESET_CYCLES + len(CYCLES)
    CYCLES = CYCLES + step_group(x, "up" if index % 2 == 0 else "down")
LONG_CYCLE = RESET_CYCLES + len(CYCLES)
LONG_INPUT = (STEP_GROUPS["200"], 0)
CYCLES = CYCLES + [LONG_INPUT]
STOP = LONG_CYCLE * PERIOD + PERIOD / 2 + LONG_PHASE


def pattern():
    """(cycle, x, d) for every cycle after reset."""
    return [(RESET_CYCLES + index, x, d) for index, (x, d) in enumerate(CYCLES)]


def clock_points():
    """Clock edges: low until CLOCK_FIRST, 50% duty, and a long phase 2 in the last cycle."""
    edge = 0.2e-9
    points = [(0.0, "0")]
    for cycle in range(CLOCK_FIRST, LONG_CYCLE + 1):
        start = cycle * PERIOD
        points += [(start, "0"), (start + edge, "{vdd}"),
                   (start + PERIOD / 2, "{vdd}"), (start + PERIOD / 2 + edge, "0")]
    return points


def pwl_lines():
    edge = 0.1e-9
    x_points = [(0.0, "0")]
    d_points = [(0.0, "0")]
    previous_x, previous_d = 0, 0
    for cycle, x, d in pattern():
        # x moves in the middle of the previous phase 2, d in the middle of phase 1
        t_x = cycle * PERIOD - 12.5e-9
        t_d = cycle * PERIOD + 12.5e-9
        if x != previous_x:
            x_points += [(t_x, f"{previous_x}"), (t_x + edge, f"{x}")]
        if d != previous_d:
            d_points += [(t_d, f"{previous_d}"), (t_d + edge, f"{d}")]
        previous_x, previous_d = x, d

    def source(name, plus, minus, points, scale):
        body = " ".join(f"{t * 1e9:.2f}n {{{scale.format(v)}}}" for t, v in points)
        return f"{name} {plus} {minus} pwl({body})"

    clock = " ".join(f"{t * 1e9:.2f}n {v}" for t, v in clock_points())
    return [
        "* Written by bench/int1_pattern.py from its cycle table; edit that script, not this file.",
        source("vinp", "vinp_src", "0", x_points, "vcm + ({})*vref/2"),
        source("vinn", "vinn_src", "0", x_points, "vcm - ({})*vref/2"),
        source("vd", "d_src", "0", d_points, "({})*vdd"),
        f"vrst rst_src 0 pwl(0 {{vdd}} {RESET_CYCLES * 50 + 0.3:.2f}n {{vdd}} {RESET_CYCLES * 50 + 0.4:.2f}n 0)",
        f"vclk clk_src 0 pwl({clock})",
        "",
    ]


if __name__ == "__main__":
    target = Path(__file__).with_name("int1_pattern.inc")
    target.write_text("\n".join(pwl_lines()))
    if "--check" in sys.argv:
        print(f"{len(CYCLES)} cycles after reset, stop at {STOP * 1e9:.1f} ns")
