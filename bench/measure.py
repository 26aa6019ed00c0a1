"""Measurements on ngspice transient data, shared by the benches' scripts."""

import math


class MeasureError(ValueError):
    """Raised when a waveform cannot give the asked figure."""


# DATA
def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of lists keyed by the names in the header; every name
    asked for must be present and every row must hold numbers.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        for name, value in zip(header, values):
            columns[name].append(value)
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


def _check(time, *signals):
    if len(time) < 2:
        raise MeasureError("waveform has fewer than two points")
    for signal in signals:
        if len(signal) != len(time):
            raise MeasureError("waveform lengths differ")
    for value in time:
        if math.isnan(value):
            raise MeasureError("time holds NaN")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise MeasureError("time is not monotonic")


def value_at(time, signal, instant):
    """Linear interpolation of signal at instant."""
    _check(time, signal)
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:g} lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return signal[low]
    share = (instant - time[low]) / span
    return signal[low] + share * (signal[high] - signal[low])


# EDGES
def crossings(time, signal, level, edge, after=None):
    """Instants where signal crosses level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    _check(time, signal)
    found = []
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        before, now = signal[index - 1], signal[index]
        if edge == "rise" and before < level <= now or edge == "fall" and before > level >= now:
            share = (level - before) / (now - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_crossing(time, signal, level, edge, after=None):
    found = crossings(time, signal, level, edge, after)
    if not found:
        where = "" if after is None else f" after {after:g} s"
        raise MeasureError(f"no {edge} through {level:g}{where}")
    return found[0]


# SETTLING
def settle_time(time, signal, start, final, step, tolerance):
    """Time from start until signal stays within tolerance * |step| of final.

    The last sample must already lie inside the band, otherwise the signal
    has not settled within the record.
    """
    _check(time, signal)
    if step == 0 or tolerance <= 0:
        raise MeasureError("step and tolerance must be non-zero")
    band = abs(step) * tolerance
    if abs(signal[-1] - final) > band:
        raise MeasureError("signal is still outside the band at the end of the record")
    last_outside = None
    for index in range(len(time) - 1, -1, -1):
        if time[index] < start:
            break
        if abs(signal[index] - final) > band:
            last_outside = index
            break
    if last_outside is None:
        return 0.0
    if last_outside == len(time) - 1:
        raise MeasureError("signal is still outside the band at the end of the record")
    before, after = signal[last_outside], signal[last_outside + 1]
    edge = final + band if before > final + band else final - band
    share = (edge - before) / (after - before) if after != before else 1.0
    instant = time[last_outside] + share * (time[last_outside + 1] - time[last_outside])
    return max(0.0, instant - start)


def settle_within(time, signal, start, stop, settled, step, tolerance):
    """Time from start until signal stays within tolerance * |step| of settled up to stop.

    settled is the value the step settles to, which the caller takes from the ideal
    step and the static gain, never from the signal at stop. Returns the time and
    whether the signal lay inside the band at stop; a signal still outside it reads
    stop - start.
    """
    _check(time, signal)
    if step == 0 or tolerance <= 0:
        raise MeasureError("step and tolerance must be non-zero")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the waveform")
    band = abs(step) * tolerance
    if abs(value_at(time, signal, stop) - settled) > band:
        return stop - start, False
    points = [(start, value_at(time, signal, start))]
    points += [(t, v) for t, v in zip(time, signal) if start < t < stop]
    points.append((stop, value_at(time, signal, stop)))
    for index in range(len(points) - 1, -1, -1):
        instant, value = points[index]
        if abs(value - settled) > band:
            later, after = points[index + 1]
            edge = settled + band if value > settled + band else settled - band
            share = (edge - value) / (after - value) if after != value else 1.0
            return max(0.0, instant + share * (later - instant) - start), True
    return 0.0, True


def largest_error(time, signal, start, stop, settled, step):
    """Largest |signal - settled| / |step| from start to stop, both ends included."""
    _check(time, signal)
    if step == 0:
        raise MeasureError("step must be non-zero")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the waveform")
    values = [value_at(time, signal, start), value_at(time, signal, stop)]
    values += [v for t, v in zip(time, signal) if start < t < stop]
    return max(abs(value - settled) for value in values) / abs(step)


# BITSTREAM
def sample_bits(time, clock, data, threshold, edge, after, count):
    """Data read at count edges of clock after the instant after, as +1 and -1."""
    edges = crossings(time, clock, threshold, edge, after)
    if len(edges) < count:
        raise MeasureError(f"only {len(edges)} clock edges after {after:g} s, need {count}")
    return [1 if value_at(time, data, instant) > threshold else -1 for instant in edges[:count]]


def mean_error_pct(bits, full_scale_input):
    """Distance of the bitstream mean from the input, in percent of full scale."""
    if not bits:
        raise MeasureError("empty bitstream")
    if any(bit not in (-1, 1) for bit in bits):
        raise MeasureError("bits must be +1 or -1")
    mean = sum(bits) / len(bits)
    return 100.0 * abs(mean - full_scale_input)


def mean_difference_pct(bits, reference):
    """Distance between the means of two bitstreams of equal length, in percent of full scale."""
    if len(bits) != len(reference):
        raise MeasureError(f"bitstreams of {len(bits)} and {len(reference)} bits")
    return mean_error_pct(bits, sum(reference) / len(reference) if reference else 0.0)


# POWER
def average(time, signal, start, stop):
    """Time average of signal from start to stop by the trapezoid rule."""
    _check(time, signal)
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window lies outside the waveform")
    points = [(start, value_at(time, signal, start))]
    points += [(t, v) for t, v in zip(time, signal) if start < t < stop]
    points.append((stop, value_at(time, signal, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def delivered_power(time, sources, start, stop):
    """Mean power delivered by constant voltage sources from start to stop.

    Each source is (volts, charge), where charge is the running integral of
    the current that ngspice reports for it. That current flows into the
    positive terminal, so a source that delivers power loses charge.
    """
    if not sources:
        raise MeasureError("no sources")
    if stop <= start:
        raise MeasureError("empty averaging window")
    total = 0.0
    for volts, charge in sources:
        moved = value_at(time, charge, stop) - value_at(time, charge, start)
        total += -volts * moved / (stop - start)
    return total


# WORST CASE
def worst(values, sense):
    """Smallest value for sense 'min', largest for 'max'."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is NaN")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense!r}")
