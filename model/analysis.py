import math
from pathlib import Path

import numpy


class AnalysisError(ValueError):
    """Raised when a record cannot give the asked figure."""


# SPECTRUM
def blackman_harris(points):
    """Four-term Blackman-Harris window, periodic form."""
    phase = 2.0 * math.pi * numpy.arange(points) / points
    return (0.35875 - 0.48829 * numpy.cos(phase) + 0.14128 * numpy.cos(2 * phase)
            - 0.01168 * numpy.cos(3 * phase))


def sndr_db(samples, tone_bin, band_bin, lobe=4, skip=5):
    """SNDR of a record with a tone at tone_bin, noise and distortion up to band_bin.

    The tone takes tone_bin +/- lobe, the window's main lobe. Bins below skip carry
    the DC lobe and are left out of both sums.
    """
    samples = numpy.asarray(samples, dtype=float)
    points = len(samples)
    if points < 16 or points & (points - 1):
        raise AnalysisError(f"record of {points} samples is not a power of two")
    if not numpy.all(numpy.isfinite(samples)):
        raise AnalysisError("record holds a non-finite sample")
    if not skip + lobe <= tone_bin - lobe and tone_bin + lobe <= band_bin < points // 2:
        raise AnalysisError(f"tone bin {tone_bin} does not fit between bin {skip} and band bin {band_bin}")

    spectrum = numpy.fft.rfft((samples - samples.mean()) * blackman_harris(points))
    power = numpy.abs(spectrum) ** 2
    tone = slice(tone_bin - lobe, tone_bin + lobe + 1)
    signal = power[tone].sum()
    noise = power[skip:band_bin + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise AnalysisError("empty signal or noise sum")
    return 10.0 * math.log10(signal / noise)


def worst(figures):
    """Lowest value of a name-to-figure mapping, with its name."""
    if not figures:
        raise AnalysisError("no figures")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise AnalysisError(f"{name} is not a number")
    name = min(figures, key=figures.get)
    return name, figures[name]


# BITSTREAM FILES
def read_bits(path, count):
    """Exactly count bits of +1 and -1, one a line."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise AnalysisError(f"cannot read {path}: {error}") from error
    if len(lines) != count:
        raise AnalysisError(f"{path}: {len(lines)} bits, expected {count}")
    bits = []
    for number, line in enumerate(lines, start=1):
        if line not in ("1", "-1"):
            raise AnalysisError(f"{path}:{number}: {line!r} is not a bit")
        bits.append(int(line))
    return bits


# NGSPICE TABLES
def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name and comes back complex.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise AnalysisError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise AnalysisError(f"{path}: no data")
    header = lines[0]
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise AnalysisError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in row])
        except ValueError as error:
            raise AnalysisError(f"{path}:{number}: {error}") from error
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise AnalysisError(f"{path}: a value is not finite")
    table = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name):
    if name.lower() not in table:
        raise AnalysisError(f"no column {name}")
    return table[name.lower()]


# LOOP GAIN
def tian(voltage_ratio, injected_current):
    """Loop gain from Tian's voltage and current injections.

    voltage_ratio is -v(return)/v(drive) of the voltage run and injected_current the
    current that the current run pushes back through the loop.
    """
    current_ratio = (1 - injected_current) / injected_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def value_at(frequency, values, point):
    """Log-frequency interpolation of a real or complex vector."""
    if not frequency[0] <= point <= frequency[-1]:
        raise AnalysisError(f"{point:g} Hz lies outside the sweep")
    axis = numpy.log(frequency)
    where = math.log(point)
    if numpy.iscomplexobj(values):
        return complex(numpy.interp(where, axis, values.real), numpy.interp(where, axis, values.imag))
    return float(numpy.interp(where, axis, values))


def crossover(frequency, gain, reference):
    """Unity crossing of a loop gain and its phase margin in degrees.

    The last fall of |gain| through 1 is taken. The phase is unwrapped and placed
    in (-180, 0] at the reference frequency, where the loop must still be
    integrator-like.
    """
    magnitude = numpy.abs(gain)
    falls = numpy.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if len(falls) == 0:
        raise AnalysisError("the loop gain never falls through 1")
    index = falls[-1]
    span = math.log(magnitude[index + 1]) - math.log(magnitude[index])
    share = -math.log(magnitude[index]) / span
    unity = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1])
                                                            - math.log(frequency[index])))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    start = value_at(frequency, phase, reference)
    phase = phase - 360.0 * math.ceil(start / 360.0)
    margin = 180.0 + value_at(frequency, phase, unity)
    return unity, margin


def settling_error(unity, margin_deg, window):
    """Linear settling error after window seconds of a two-pole loop with this crossing and margin."""
    if unity <= 0 or not 0 < margin_deg < 90:
        raise AnalysisError(f"no two-pole fit for a margin of {margin_deg:.1f} deg")

    def margin_of(damping):
        root = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
        return math.degrees(math.atan2(2 * damping, root))

    low, high = 1e-4, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if margin_of(middle) < margin_deg:
            low = middle
        else:
            high = middle
    damping = (low + high) / 2
    natural = 2 * math.pi * unity / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    if damping < 1:
        return math.exp(-damping * natural * window) / math.sqrt(1 - damping ** 2)
    root = math.sqrt(damping ** 2 - 1)
    fast, slow = natural * (damping + root), natural * (damping - root)
    return (fast * math.exp(-slow * window) - slow * math.exp(-fast * window)) / (fast - slow)


# NOISE
def integrate(frequency, density, low, high):
    """Integral of a power density from low to high on a log sweep."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise AnalysisError(f"{low:g} to {high:g} Hz lies outside the sweep")
    inside = (frequency > low) & (frequency < high)
    points = numpy.concatenate(([low], frequency[inside], [high]))
    values = numpy.array([value_at(frequency, density, point) for point in points])
    return float(numpy.trapezoid(values, points))


def fit_flicker(frequency, density, low, high):
    """White level and 1/f coefficient of a power density between low and high.

    Least squares of density = white + coefficient / f, each point weighted by
    its own level so that both ends count.
    """
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise AnalysisError("too few noise points in band")
    f, s = frequency[inside], density[inside]
    design = numpy.column_stack((1.0 / s, 1.0 / (f * s)))
    (white, coefficient), *_ = numpy.linalg.lstsq(design, numpy.ones_like(s), rcond=None)
    return max(float(white), 0.0), max(float(coefficient), 0.0)


# RESONATOR
def fit_resonator(steps, y2):
    """g and offset from steps[k] = offset - g y2[k], both in units of vref."""
    steps = numpy.asarray(steps, dtype=float)
    y2 = numpy.asarray(y2, dtype=float)
    if len(steps) != len(y2) or len(steps) < 3:
        raise AnalysisError("need at least three steps, each with its y2")
    if not (y2.max() > 0 > y2.min()):
        raise AnalysisError("y2 must take both signs")
    design = numpy.column_stack((numpy.ones_like(y2), -y2))
    (offset, g), *_ = numpy.linalg.lstsq(design, steps, rcond=None)
    return float(g), float(offset)


def cycle_samples(time, clock, threshold, signal, offset, period, cycles):
    """signal at offset seconds from the rising clock edge of each cycle in cycles.

    Cycle k is the one whose rising edge lies within a quarter period of k * period.
    """
    time = numpy.asarray(time)
    clock = numpy.asarray(clock)
    rising = numpy.nonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))[0]
    edges = {}
    for index in rising:
        share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
        instant = time[index] + share * (time[index + 1] - time[index])
        cycle = int(round(instant / period))
        if abs(instant - cycle * period) < period / 4:
            edges[cycle] = instant
    missing = [cycle for cycle in cycles if cycle not in edges]
    if missing:
        raise AnalysisError(f"no rising clock edge for cycles {missing}")
    instants = numpy.array([edges[cycle] for cycle in cycles]) + offset
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise AnalysisError("a sample lies outside the record")
    return numpy.interp(instants, time, numpy.asarray(signal))
