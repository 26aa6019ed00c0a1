#!/usr/bin/env python3
"""Whole modulator through a 10 us supply ramp with PD low: VALID against the supply detector."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modulator  # noqa: E402

DECK = modulator.ROOT / "bench" / "slow_ramp.sp"
DATA_NAMES = ["time", "v(clk)", "v(vddd)", "v(dout)", "v(valid)", "v(xdut.bias_ok)", "v(xdut.rst_int)"]
CYCLES = 128
LIVE_SUPPLY = 0.3          # below this the logic has no defined level


def ratio(signal, supply):
    return [value / rail if rail > LIVE_SUPPLY else 0.0 for value, rail in zip(signal, supply)]


def figures(data, vin_fs):
    wave = measure.read_wrdata(data, DATA_NAMES)
    time, supply = wave["time"], wave["v(vddd)"]
    valid = ratio(wave["v(valid)"], supply)
    trip = measure.first_crossing(time, ratio(wave["v(xdut.bias_ok)"], supply), 0.5, "rise")
    rise = measure.first_crossing(time, valid, 0.5, "rise")

    # VALID before the detector trips, as a fraction of the live supply
    early = max([value for instant, value in zip(time, valid) if instant < trip], default=0.0)

    bits = measure.sample_bits(time, ratio(wave["v(clk)"], supply), ratio(wave["v(dout)"], supply),
                               0.5, "fall", rise, CYCLES)
    return {
        "trip_us": trip * 1e6,
        "trip_vdd": measure.value_at(time, supply, trip),
        "valid_us": rise * 1e6,
        "valid_after_trip_us": (rise - trip) * 1e6,
        "valid_before_trip": early,
        "valid_vdd": measure.value_at(time, supply, rise),
        "mean_error_pct": measure.mean_error_pct(bits, vin_fs),
    }


def main():
    run_dir = Path(modulator.environment("SIGNOFF_DIR"))
    vin_fs = float(os.environ.get("SIGNOFF_VIN_FS") or 0.3)
    sequencer = modulator.ROOT / "build/rtl/satdsm_sequencer.spice"
    if not sequencer.is_file():
        sys.exit(f"slow_ramp.py: missing {sequencer}; run rtl/synth.sh first")

    data, notes = modulator.run_transistors(run_dir, vin_fs, DECK, "slow_ramp.dat")
    try:
        results = figures(data, vin_fs)
    except measure.MeasureError as error:
        sys.exit(f"slow_ramp.py: {error}")

    print(f"note: mean_error_pct is the bitstream mean over the {CYCLES} cycles after VALID rises, "
          "read against each instant's supply")
    for note in notes:
        print(f"note: {note}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.0f}")


if __name__ == "__main__":
    main()
