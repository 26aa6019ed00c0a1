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


def sndr_parts(samples, tone_bin, band_bin, lobe=4, skip=5):
    """Signal and noise-plus-distortion power of a record with a tone at tone_bin.

    The tone takes tone_bin +/- lobe, the window's main lobe, and the noise sum runs up
    to band_bin. Bins below skip carry the DC lobe and are left out of both sums.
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
    return float(signal), float(noise)


def sndr_db(samples, tone_bin, band_bin, lobe=4, skip=5):
    """SNDR in dB of one record, see sndr_parts."""
    signal, noise = sndr_parts(samples, tone_bin, band_bin, lobe, skip)
    return 10.0 * math.log10(signal / noise)


def seed_mean_db(parts):
    """SNDR of the mean noise power over records of one tone, with the lowest and highest record.

    parts holds (signal, noise) of each record. The signal power is averaged as well,
    which leaves it unchanged when every record carries the same tone.
    """
    parts = list(parts)
    if len(parts) < 2:
        raise AnalysisError("a seed mean needs at least two records")
    for signal, noise in parts:
        if not (math.isfinite(signal) and math.isfinite(noise)) or signal <= 0 or noise <= 0:
            raise AnalysisError("a record has no signal or no noise")
    mean = 10.0 * math.log10(sum(signal for signal, _ in parts) / sum(noise for _, noise in parts))
    each = [10.0 * math.log10(signal / noise) for signal, noise in parts]
    return mean, min(each), max(each)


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


# NOISE
def integrate(frequency, density, low, high):
    """Integral of a power density from low to high on a log sweep."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise AnalysisError(f"{low:g} to {high:g} Hz lies outside the sweep")
    inside = (frequency > low) & (frequency < high)
    points = numpy.concatenate(([low], frequency[inside], [high]))
    values = numpy.array([value_at(frequency, density, point) for point in points])
    return float(numpy.trapezoid(values, points))


# PER-DEVICE NOISE
OTA_GROUPS = (
    ("xin", "input_pair"),
    ("xl1", "first_loads"),
    ("xm2", "second_stage"),
    ("xl2", "second_stage"),
    ("xm3", "output_stage"),
    ("xmc", "output_stage"),
    ("xmf", "output_stage"),
    ("xch", "chopper"),
    ("xr", "replica"),
)
GROUPS = ("input_pair", "first_loads", "second_stage", "output_stage", "chopper", "replica",
          "switches", "rest")
BEFORE_CHOPPER = ("input_pair", "first_loads", "chopper")


def device_path(name):
    """Instance path of an ngspice noise device, 'n.xint1.xota.xinp.nsg13_lv_pmos' -> xint1, xota, xinp."""
    parts = name.lower().split(".")
    if len(parts) < 3:
        return ()
    return tuple(parts[1:-1])


def noise_group(name, ota=("xint1", "xota"), switches=("xint1",), amplifiers=("xservo",)):
    """Group of a noise device: an OTA group by its name prefix, the switches, or the rest.

    Every device of the integrator outside its OTA and its servo amplifier is a switch.
    """
    path = device_path(name)
    if path[:len(ota)] == tuple(ota) and len(path) > len(ota):
        local = path[len(ota)]
        for prefix, group in OTA_GROUPS:
            if local.startswith(prefix):
                return group
        return "rest"
    if (switches and path[:len(switches)] == tuple(switches) and len(path) > len(switches)
            and path[len(switches)] not in amplifiers):
        return "switches"
    return "rest"


def read_noise_summary(path):
    """Total and per-device power of an ngspice noise2 plot printed with 'print all'.

    Each device is listed once on its own and once per source. The sources are summed,
    because the bare entry of a PSP device repeats one of them. A device without
    sources counts as one. The sum must match onoise_total.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AnalysisError(f"cannot read {path}: {error}") from error
    entries = {}
    for number, line in enumerate(lines, start=1):
        if not line.lower().startswith("onoise_total"):
            continue
        name, equals, value = line.rpartition("=")
        try:
            entries[name.strip().lower()] = float(value)
        except ValueError as error:
            raise AnalysisError(f"{path}:{number}: {error}") from error
        if not equals or not math.isfinite(entries[name.strip().lower()]):
            raise AnalysisError(f"{path}:{number}: no value")
    total = entries.pop("onoise_total", None)
    if total is None or total <= 0:
        raise AnalysisError(f"{path}: no onoise_total")
    names = [name[len("onoise_total_"):] for name in entries if name.startswith("onoise_total_")]
    values = {name: entries["onoise_total_" + name] for name in names}
    listed = set(names)
    owners = {name: [name[:index] for index, letter in enumerate(name) if letter == "_" and name[:index] in listed]
              for name in names}
    bases = {base for found in owners.values() for base in found}
    devices = {}
    for name, value in values.items():
        if name in bases:
            continue
        device = max(owners[name], key=len) if owners[name] else name
        devices[device] = devices.get(device, 0.0) + value ** 2
    if not devices:
        raise AnalysisError(f"{path}: no device entries")
    summed = sum(devices.values())
    if abs(math.sqrt(summed) / total - 1) > 0.01:
        raise AnalysisError(f"{path}: devices sum to {math.sqrt(summed):.4g} V, total {total:.4g} V")
    return total ** 2, devices


def group_shares(devices, **grouping):
    """Noise power of each group in GROUPS."""
    shares = dict.fromkeys(GROUPS, 0.0)
    for name, power in devices.items():
        shares[noise_group(name, **grouping)] += power
    return shares


def phase2_split(devices, osr, **grouping):
    """In-band rms of the switches and of everything else across Cs1, from the phase-2 summary.

    The summary holds the noise across Cs1's plates from the band edge up. Sampling
    spreads it evenly to fs/2, so its in-band part is the rms over sqrt(osr).
    """
    if osr <= 0:
        raise AnalysisError("the oversampling ratio must be positive")
    shares = group_shares(devices, **grouping)
    switches = shares["switches"]
    others = sum(power for group, power in shares.items() if group != "switches")
    return math.sqrt(switches / osr), math.sqrt(others / osr), shares


def read_noise_spectra(path):
    """Noise densities of an ngspice ASCII rawfile with one real plot, by vector name.

    A PSP device lists two flicker sources under one name, so vectors of equal name are
    added in power.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AnalysisError(f"cannot read {path}: {error}") from error
    names, count, start = [], None, None
    for index, line in enumerate(lines):
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. points":
            try:
                count = int(line.split(":", 1)[1])
            except ValueError as error:
                raise AnalysisError(f"{path}: {error}") from error
        elif key == "variables":
            position = index + 1
            while position < len(lines) and lines[position].startswith((" ", "\t")) and ":" not in lines[position]:
                fields = lines[position].split()
                if len(fields) < 2:
                    break
                names.append(fields[1].lower())
                position += 1
        elif key == "values":
            start = index + 1
            break
    if not names or count is None or start is None:
        raise AnalysisError(f"{path}: not an ASCII rawfile")
    fields = " ".join(lines[start:]).split()
    width = len(names) + 1
    if count < 2 or len(fields) != count * width:
        raise AnalysisError(f"{path}: {len(fields)} values, expected {count * width}")
    try:
        table = numpy.array(fields, dtype=float).reshape(count, width)[:, 1:]
    except ValueError as error:
        raise AnalysisError(f"{path}: {error}") from error
    if not numpy.all(numpy.isfinite(table)):
        raise AnalysisError(f"{path}: a value is not finite")
    data = {}
    for index, name in enumerate(names):
        if name in data and name != "frequency":
            data[name] = numpy.sqrt(data[name] ** 2 + table[:, index] ** 2)
        else:
            data[name] = table[:, index]
    return data


def chopped_flicker(frequency, before, after, chop, band, low, harmonics=99):
    """In-band power of the flicker of a chopped OTA, referred to its input.

    before and after are one-sided power densities (V^2/Hz) of the devices before and
    after the second chopper. The chopper moves before's density at each odd harmonic k
    of chop into band, each side of the harmonic with a weight of (4/(pi k))^2 / 4, the
    power of that line of a +/-1 square wave split over its two sidebands. after stays
    in band as it is.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    power = integrate(frequency, numpy.asarray(after, dtype=float), low, band)
    orders = [k for k in range(1, harmonics + 1, 2) if k * chop + band <= frequency[-1]]
    if not orders:
        raise AnalysisError(f"the sweep ends below the chopper frequency {chop:g} Hz")
    for k in orders:
        weight = (4 / (math.pi * k)) ** 2 / 4
        power += weight * integrate(frequency, numpy.asarray(before, dtype=float),
                                    k * chop - band, k * chop + band)
    return power


# SETTLING
def settling_row(pairs, gain):
    """Step size and the shortfall of rising and of falling steps of one size.

    pairs holds (ideal, moved) of each step, both signs. The shortfall is how much
    less than gain * ideal the step moved, in the step's own direction, averaged over
    the steps of each sign. The size is the mean of |ideal|.
    """
    rise, fall, sizes = [], [], []
    for ideal, moved in pairs:
        if not (math.isfinite(ideal) and math.isfinite(moved)) or ideal == 0:
            raise AnalysisError("a step is zero or not a number")
        if ideal * moved <= 0:
            raise AnalysisError(f"a step moved {moved:+.4g} against an ideal {ideal:+.4g}")
        (rise if ideal > 0 else fall).append(math.copysign(1.0, ideal) * (gain * ideal - moved))
        sizes.append(abs(ideal))
    if not rise or not fall:
        raise AnalysisError("a step size needs rising and falling steps")
    return sum(sizes) / len(sizes), sum(rise) / len(rise), sum(fall) / len(fall)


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
