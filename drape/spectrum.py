"""Harmonic and intermodulation levels of a transient"""

import math
import re
from pathlib import Path

import numpy as np

# The record is read by linear interpolation, whose spurious harmonics grow as
# the square of the simulator's step. A max step of a thousandth of a period
# keeps them near -131 dBc, so a harmonic at -100 dBc is read within 0.3 dB
# whatever its phase. At a five-hundredth of a period that error reaches 1 dB.
# With two tones, the period is that of the higher tone.
POINTS_PER_PERIOD_FOR_100_DBC = 1000

PERIOD_TOLERANCE = 1e-6
PLAN_ORDER = 5
ROUNDING_FLOOR = 1e-12
TWO_TONE_SEARCH = 1000


class SpectrumError(ValueError):
    """A transient or raw file that cannot be measured."""


# ngspice raw files

def read_raw(path):
    """Vectors of the one real plot in an ngspice raw file, binary or ASCII.

    A file that holds several plots (ngspice's appendwrite) is refused, so
    every bench writes one plot per file.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpectrumError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data.strip():
        raise SpectrumError(f"raw file {path} is empty")

    names, points, position, binary = read_header(data, path)
    width = len(names)

    # read the values and look past them for a second plot
    if binary:
        size = points * width * 8
        if len(data) - position < size:
            raise SpectrumError(f"raw file {path} is truncated: {len(data) - position} of {size} data bytes")
        values = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
        rest = data[position + size:].lstrip()
        extra = rest.split(None, 1)[0].decode("latin-1") if rest else ""
    else:
        words = data[position:].decode("latin-1").split()
        needed = points * (width + 1)
        if len(words) < needed:
            raise SpectrumError(f"raw file {path} is truncated: {len(words)} of {needed} values")
        values = read_ascii_values(words[:needed], points, width, path)
        extra = words[needed] if len(words) > needed else ""
    if extra == "Title:":
        raise SpectrumError(f"raw file {path} holds several plots; write one plot per file")
    if extra:
        raise SpectrumError(f"raw file {path} has data past its {points} points: {extra[:20]!r}")

    table = values.reshape(points, width)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def read_header(data, path):
    """Vector names, number of points, where the values start and whether they are binary."""
    fields = {}
    names = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SpectrumError(f"raw file {path} ends inside its header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            break
        if names is not None:
            names.append(read_variable(line, len(names), path))
            continue
        if line == "Variables:":
            names = []
            continue
        match = re.fullmatch(r"([A-Za-z][A-Za-z. ]*):\s*(.*)", line)
        if not match:
            raise SpectrumError(f"raw file {path}: garbled header line {line[:60]!r}")
        fields[match[1].lower()] = match[2].strip()
    names = names or []

    # check the fields that shape the data
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise SpectrumError(f"raw file {path}: no header field {key!r}")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise SpectrumError(f"raw file {path} holds complex data ({fields['plotname']}), not a transient")
    if flags != ["real"]:
        raise SpectrumError(f"raw file {path}: unknown flags {fields['flags']!r}")
    for key in ("no. variables", "no. points"):
        if not fields[key].isdigit() or int(fields[key]) < 1:
            raise SpectrumError(f"raw file {path}: {key} is {fields[key]!r}")
    if len(names) != int(fields["no. variables"]):
        raise SpectrumError(f"raw file {path} lists {len(names)} of {fields['no. variables']} variables")
    if len(set(names)) != len(names):
        raise SpectrumError(f"raw file {path} repeats a vector name")
    if "time" not in names:
        raise SpectrumError(f"raw file {path} has no time vector (plot {fields['plotname']!r})")
    return names, int(fields["no. points"]), position, line == "Binary:"


def read_variable(line, index, path):
    words = line.split()
    if len(words) < 3 or words[0] != str(index):
        raise SpectrumError(f"raw file {path}: garbled variable line {line[:60]!r}")
    return words[1].lower()


def read_ascii_values(words, points, width, path):
    values = np.empty(points * width)
    for point in range(points):
        row = words[point * (width + 1):(point + 1) * (width + 1)]
        if row[0] != str(point):
            raise SpectrumError(f"raw file {path}: point {point} is numbered {row[0]!r}")
        try:
            values[point * width:(point + 1) * width] = [float(word) for word in row[1:]]
        except ValueError:
            raise SpectrumError(f"raw file {path}: point {point} has a value that is not a real number") from None
    return values


# coherent record

def record(time, signal, frequency, settle=0.0, points_per_cycle=256):
    """Whole periods from `settle` to the end, resampled on a uniform grid.

    Returns the number of periods and cycles * points_per_cycle samples, the
    end point excluded.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise SpectrumError("time and signal must be vectors of equal length, 2 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SpectrumError("time or signal has a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise SpectrumError("time is not increasing")
    if not (math.isfinite(frequency) and frequency > 0):
        raise SpectrumError(f"frequency {frequency} is not a positive number")
    if int(points_per_cycle) != points_per_cycle or points_per_cycle < 2:
        raise SpectrumError(f"points_per_cycle {points_per_cycle} is not a whole number of 2 or more")
    points_per_cycle = int(points_per_cycle)

    # count the periods after settling
    if not (time[0] <= settle < time[-1]):
        raise SpectrumError(f"settle {settle:g} s is outside the transient ({time[0]:g} s to {time[-1]:g} s)")
    periods = (time[-1] - settle) * frequency
    cycles = round(periods)
    if cycles < 1 or abs(periods - cycles) > PERIOD_TOLERANCE:
        raise SpectrumError(f"not an integer number of periods: {periods:.9f} periods of {frequency:g} Hz "
                            f"from {settle:g} s to {time[-1]:g} s")

    # refuse a transient too coarse to interpolate
    first = max(np.searchsorted(time, settle, side="right") - 1, 0)
    step = np.max(np.diff(time[first:]))
    if step * frequency > 0.5 + PERIOD_TOLERANCE:
        raise SpectrumError(f"the transient has fewer than 2 points per period (step {step:g} s)")

    count = cycles * points_per_cycle
    grid = settle + (time[-1] - settle) * np.arange(count) / count
    return cycles, np.interp(grid, time, signal)


def amplitudes(samples):
    """Single-sided amplitude of every bin, without a window. Bin 0 is the mean."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2:
        raise SpectrumError("samples must be a vector of 2 points or more")
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    spectrum[1:] *= 2
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def noise_floor(samples, spectrum, cycles):
    """Largest bin off the harmonics of the record, and never below rounding."""
    off = spectrum[np.arange(len(spectrum)) % cycles != 0]
    floor = ROUNDING_FLOOR * np.max(np.abs(samples))
    return max(floor, np.max(off)) if len(off) else floor


def dbc(level, reference):
    return 20 * math.log10(level / reference) if level > 0 else -math.inf


# harmonics

def harmonics_dbc(time, signal, frequency, settle=0.0, orders=(2, 3)):
    """Harmonics in dBc of the tone at `frequency`, over whole periods after settling."""
    orders = tuple(orders)
    if not orders or any(int(order) != order or order < 2 for order in orders):
        raise SpectrumError(f"harmonic orders {orders} must be whole numbers of 2 or more")
    points_per_cycle = max(256, 4 * max(orders))
    cycles, samples = record(time, signal, frequency, settle, points_per_cycle)
    spectrum = amplitudes(samples)

    # check the fundamental stands above the noise
    fundamental = spectrum[cycles]
    floor = noise_floor(samples, spectrum, cycles)
    if not fundamental > floor:
        raise SpectrumError(f"the fundamental ({fundamental:.3g}) is zero or below the noise ({floor:.3g})")

    result = {"fundamental": float(fundamental), "cycles": cycles}
    for order in orders:
        result[int(order)] = dbc(spectrum[int(order) * cycles], fundamental)
    return result


# two tones

def products(k1, k2, order):
    """Every harmonic and mixing product a*k1 + b*k2 of two tones up to an order, by bin.

    Each product is listed once, with a > 0 or with a = 0 and b > 0.
    """
    found = {}
    for a in range(0, order + 1):
        for b in range(-order, order + 1):
            k = abs(a * k1 + b * k2)
            if (a > 0 or b > 0) and a + abs(b) <= order and k > 0:
                found.setdefault(k, []).append((a, b))
    return found


def collisions(k1, k2, order):
    """Products up to `order` that fall on an IM3 bin, other than that IM3 product itself."""
    if not 0 < k1 < k2 < 2 * k1:
        return [f"bins ({k1}, {k2}) do not meet 0 < k1 < k2 < 2*k1, so 2*k1 - k2 is not a positive bin"]
    found = products(k1, k2, order)
    clashes = []
    for name, k, own in (("2*k1 - k2", 2 * k1 - k2, (2, -1)), ("2*k2 - k1", 2 * k2 - k1, (1, -2))):
        for a, b in found[k]:
            if (a, b) != own:
                clashes.append(f"{name} = {k} falls on {a}*k1 {b:+d}*k2")
    return clashes


def two_tone_bins(low=7, span=4, order=PLAN_ORDER):
    """Coprime bins k1 >= low and k2 <= k1 + span whose IM3 products meet no other product up to `order`."""
    if low < 2 or span < 1 or order < PLAN_ORDER:
        raise SpectrumError(f"no two-tone plan for low={low}, span={span}, order={order}")
    for k1 in range(low, low + TWO_TONE_SEARCH):
        for k2 in range(k1 + 1, k1 + span + 1):
            if math.gcd(k1, k2) == 1 and not collisions(k1, k2, order):
                return k1, k2
    raise SpectrumError(f"no two-tone plan from bin {low} with span {span} up to order {order}")


def intermod_dbc(time, signal, base_frequency, k1, k2, settle=0.0):
    """Tone amplitudes and IM3 in dBc of tones at k1 and k2 times `base_frequency`.

    Both sidebands are given relative to the mean of the two tones, and
    im3_dbc is the greater of the two.
    """
    clashes = collisions(k1, k2, PLAN_ORDER)
    if clashes:
        raise SpectrumError(f"two-tone plan ({k1}, {k2}) cannot separate IM3: {'; '.join(clashes)}")
    points_per_cycle = max(256, 8 * (2 * k2 + k1))
    cycles, samples = record(time, signal, base_frequency, settle, points_per_cycle)
    spectrum = amplitudes(samples)

    # check both tones stand above the noise
    tones = spectrum[k1 * cycles], spectrum[k2 * cycles]
    floor = noise_floor(samples, spectrum, cycles)
    if not min(tones) > floor:
        raise SpectrumError(f"a tone ({min(tones):.3g}) is zero or below the noise ({floor:.3g})")

    reference = (tones[0] + tones[1]) / 2
    low = dbc(spectrum[(2 * k1 - k2) * cycles], reference)
    high = dbc(spectrum[(2 * k2 - k1) * cycles], reference)
    return {"tone1": float(tones[0]), "tone2": float(tones[1]), "cycles": cycles,
            "im3_low_dbc": low, "im3_high_dbc": high, "im3_dbc": max(low, high)}
