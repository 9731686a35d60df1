"""Harmonic and intermodulation measurement on synthetic signals and ngspice transients"""

import itertools
import math
import re

import numpy as np
import pytest

from conftest import run_deck
from drape import spectrum
from drape.spectrum import SpectrumError

FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY


def simulator_grid(points_per_period, cycles, seed=1):
    """Time points as a simulator's step control would give them under a max step.

    The run starts with tiny steps that double, and the step then shrinks to
    half the max step at every peak of a sine at FREQUENCY, with a random
    jitter on top, so interpolation errors do not average out.
    """
    generator = np.random.default_rng(seed)
    largest = PERIOD / points_per_period
    end = cycles * PERIOD
    times = [0.0]
    step = largest * 1e-4
    while times[-1] < end:
        phase = 2 * math.pi * FREQUENCY * times[-1]
        target = largest * (1 - 0.5 * abs(math.sin(phase))) * (1 - 0.3 * generator.random())
        step = min(2 * step, target)
        times.append(min(times[-1] + step, end))
    return np.array(times)


def distorted(time, hd2_dbc, hd3_dbc, offset=0.0, amplitude=0.8):
    phase = 2 * math.pi * FREQUENCY * time
    return (offset + amplitude * np.sin(phase)
            + amplitude * 10 ** (hd2_dbc / 20) * np.cos(2 * phase + 0.3)
            + amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase - 1.1))


# harmonics of synthetic signals

@pytest.mark.parametrize("hd2, hd3", [(-60, -80), (-80, -60)], ids=["hd2_above", "hd3_above"])
@pytest.mark.parametrize("offset", [0.0, 1.7], ids=["no_offset", "offset"])
def test_known_harmonics(hd2, hd3, offset):
    time = simulator_grid(spectrum.POINTS_PER_PERIOD_FOR_100_DBC, cycles=6)
    result = spectrum.harmonics_dbc(time, distorted(time, hd2, hd3, offset), FREQUENCY, settle=2 * PERIOD)
    print(f"{len(time)} points, offset {offset} V: HD2 {result[2]:.3f} dBc (set {hd2}), "
          f"HD3 {result[3]:.3f} dBc (set {hd3}), fundamental {result['fundamental']:.6f}, {result['cycles']} cycles")
    assert result["cycles"] == 4
    assert result["fundamental"] == pytest.approx(0.8, rel=1e-4)
    assert result[2] == pytest.approx(hd2, abs=0.1)
    assert result[3] == pytest.approx(hd3, abs=0.1)


def test_offset_does_not_disturb():
    time = simulator_grid(spectrum.POINTS_PER_PERIOD_FOR_100_DBC, cycles=3)
    plain = spectrum.harmonics_dbc(time, distorted(time, -70, -90), FREQUENCY)
    shifted = spectrum.harmonics_dbc(time, distorted(time, -70, -90, offset=-25.0), FREQUENCY)
    print(f"without offset HD2 {plain[2]:.4f} HD3 {plain[3]:.4f}; with -25 V HD2 {shifted[2]:.4f} HD3 {shifted[3]:.4f}")
    assert shifted[2] == pytest.approx(plain[2], abs=0.01)
    assert shifted[3] == pytest.approx(plain[3], abs=0.01)


def test_recommended_step_reads_100_dbc():
    time = simulator_grid(spectrum.POINTS_PER_PERIOD_FOR_100_DBC, cycles=5)
    result = spectrum.harmonics_dbc(time, distorted(time, -100, -100), FREQUENCY, settle=PERIOD)
    print(f"max step 1/{spectrum.POINTS_PER_PERIOD_FOR_100_DBC} period, {len(time) / 5:.0f} points per period: "
          f"HD2 {result[2]:.3f} dBc, HD3 {result[3]:.3f} dBc (set -100)")
    assert result[2] == pytest.approx(-100, abs=1)
    assert result[3] == pytest.approx(-100, abs=1)


@pytest.mark.parametrize("points_per_period, within", [(spectrum.POINTS_PER_PERIOD_FOR_100_DBC, True), (200, False)],
                         ids=["recommended", "coarse"])
def test_interpolation_spurs(points_per_period, within):
    # read a pure sine to find the harmonics that interpolation adds. A spur at -119.3 dBc
    # in phase with a harmonic at -100 dBc moves it by 1 dB.
    time = simulator_grid(points_per_period, cycles=5)
    result = spectrum.harmonics_dbc(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, settle=PERIOD)
    spur = max(result[2], result[3])
    bound = 20 * math.log10(1 + 10 ** ((spur + 100) / 20))
    print(f"max step 1/{points_per_period} period: spurs HD2 {result[2]:.1f}, HD3 {result[3]:.1f} dBc, "
          f"so -100 dBc is read within {bound:.2f} dB")
    assert (bound < 1) == within


def test_amplitudes_of_bins():
    count = 64
    phase = 2 * math.pi * np.arange(count) / count
    samples = 0.25 + 1.5 * np.cos(3 * phase + 0.4) + 0.01 * np.sin(7 * phase) + 0.125 * np.cos(32 * phase)
    found = spectrum.amplitudes(samples)
    print(f"bins 0, 3, 7, 32: {found[[0, 3, 7, 32]]}")
    expected = np.zeros(33)
    expected[[0, 3, 7, 32]] = [0.25, 1.5, 0.01, 0.125]
    assert found == pytest.approx(expected, abs=1e-12)


# refusals

@pytest.mark.parametrize("extra, accepted", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False),
                                             (0.5, False)],
                         ids=["just_long", "just_short", "too_long", "too_short", "half_period"])
def test_integer_number_of_periods(extra, accepted):
    time = np.linspace(0, (3 + extra) * PERIOD, 3001)
    signal = np.sin(2 * math.pi * FREQUENCY * time)
    if accepted:
        cycles, samples = spectrum.record(time, signal, FREQUENCY)
        print(f"3 {extra:+g} periods: accepted as {cycles} cycles, {len(samples)} samples")
        assert cycles == 3 and len(samples) == 3 * 256
    else:
        with pytest.raises(SpectrumError, match="not an integer number of periods") as error:
            spectrum.record(time, signal, FREQUENCY)
        print(f"3 {extra:+g} periods: {error.value}")


@pytest.mark.parametrize("settle", [3 * PERIOD, 3.5 * PERIOD, -PERIOD], ids=["at_end", "beyond_end", "before_start"])
def test_settle_outside_refused(settle):
    time = np.linspace(0, 3 * PERIOD, 3001)
    with pytest.raises(SpectrumError, match="outside the transient") as error:
        spectrum.record(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, settle=settle)
    print(f"settle {settle:g}: {error.value}")


@pytest.mark.parametrize("time, signal, message", [
    ([0, 1e-6, 1e-6, 2e-6], [0, 1, 0, -1], "not increasing"),
    ([0, 2e-6, 1e-6, 3e-6], [0, 1, 0, -1], "not increasing"),
    ([0, 1e-6, 2e-6, 3e-6], [0, math.nan, 0, -1], "not finite"),
    ([0, 1e-6, math.inf, 3e-6], [0, 1, 0, -1], "not finite"),
    ([0], [0], "2 points or more"),
    ([0, 1e-6, 2e-6], [0, 1], "equal length"),
], ids=["repeated_time", "time_back", "nan_signal", "infinite_time", "one_point", "unequal_length"])
def test_bad_vectors_refused(time, signal, message):
    with pytest.raises(SpectrumError, match=message) as error:
        spectrum.record(time, signal, FREQUENCY)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("step, accepted", [(0.5, True), (0.6, False)], ids=["two_per_period", "fewer"])
def test_points_per_period_of_transient(step, accepted):
    time = np.linspace(0, 3 * PERIOD, round(3 / step) + 1)
    signal = np.cos(2 * math.pi * FREQUENCY * time)
    if accepted:
        cycles, _ = spectrum.record(time, signal, FREQUENCY)
        print(f"step {step} period: accepted, {cycles} cycles")
    else:
        with pytest.raises(SpectrumError, match="fewer than 2 points per period") as error:
            spectrum.record(time, signal, FREQUENCY)
        print(f"step {step} period: {error.value}")


@pytest.mark.parametrize("points", [1, 0, 2.5], ids=["one", "zero", "fraction"])
def test_points_per_cycle_refused(points):
    time = np.linspace(0, PERIOD, 101)
    with pytest.raises(SpectrumError, match="points_per_cycle") as error:
        spectrum.record(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, points_per_cycle=points)
    print(f"points_per_cycle {points}: {error.value}")


@pytest.mark.parametrize("signal", [
    lambda phase: 0 * phase,
    lambda phase: 0.4 + 0.01 * np.cos(2 * phase) + 0.001 * np.sin(3 * phase),
], ids=["all_zero", "no_fundamental"])
def test_zero_fundamental_refused(signal):
    time = np.linspace(0, 4 * PERIOD, 4001)
    with pytest.raises(SpectrumError, match="zero or below the noise") as error:
        spectrum.harmonics_dbc(time, signal(2 * math.pi * FREQUENCY * time), FREQUENCY)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("ratio, accepted", [(1.2, True), (0.8, False)], ids=["above_noise", "below_noise"])
def test_fundamental_against_noise(ratio, accepted):
    # a tone at 2.5 times the frequency sits between harmonics, where noise is read
    time = np.linspace(0, 4 * PERIOD, 8001)
    phase = 2 * math.pi * FREQUENCY * time
    signal = 1e-3 * np.sin(2.5 * phase) + ratio * 1e-3 * np.sin(phase) + 1e-5 * np.sin(2 * phase)
    if accepted:
        result = spectrum.harmonics_dbc(time, signal, FREQUENCY)
        print(f"fundamental {ratio} times the noise: HD2 {result[2]:.2f} dBc")
        assert result[2] == pytest.approx(20 * math.log10(1e-2 / ratio), abs=0.1)
    else:
        with pytest.raises(SpectrumError, match="zero or below the noise") as error:
            spectrum.harmonics_dbc(time, signal, FREQUENCY)
        print(f"fundamental {ratio} times the noise: {error.value}")


# ngspice raw files

RAW_DECK = """* raw files of a sine into a resistor
V1 in 0 SIN(0.2 1 1meg) AC 1
Vx in out 0
R1 out 0 2k
.control
set num_threads=1
op
write op.raw v(out)
ac dec 5 1k 1meg
write ac.raw v(out)
tran 1n 3u 0 1n
write binary.raw v(in) v(out) i(vx)
set filetype=ascii
write ascii.raw v(in) v(out) i(vx)
set filetype=binary
set appendwrite
write two.raw v(out)
write two.raw v(in)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_deck(folder, RAW_DECK)
    return folder


@pytest.mark.parametrize("name", ["binary.raw", "ascii.raw"])
def test_read_raw_written_by_ngspice(raw_files, name):
    vectors = spectrum.read_raw(raw_files / name)
    time = vectors["time"]
    print(f"{name}: {sorted(vectors)}, {len(time)} points, {time[0]:g} s to {time[-1]:g} s")
    assert sorted(vectors) == ["i(vx)", "time", "v(in)", "v(out)"]
    assert time[-1] == pytest.approx(3e-6, rel=1e-12)
    assert vectors["v(in)"] == pytest.approx(0.2 + np.sin(2 * math.pi * 1e6 * time), abs=1e-9)
    assert vectors["i(vx)"] == pytest.approx(vectors["v(out)"] / 2e3, abs=1e-12)


def test_binary_and_ascii_agree(raw_files):
    binary = spectrum.read_raw(raw_files / "binary.raw")
    ascii = spectrum.read_raw(raw_files / "ascii.raw")
    differences = {name: float(np.max(np.abs(binary[name] - ascii[name]))) for name in binary}
    print(f"largest difference binary to ASCII: {differences}")
    assert all(difference <= 1e-14 * max(1, np.max(np.abs(binary[name]))) for name, difference in differences.items())


def garble(text, old, new):
    assert old in text, f"no {old!r} to change"
    return text.replace(old, new, 1)


BAD_RAW = {
    "missing": (None, "cannot read"),
    "empty": (lambda data: b"", "is empty"),
    "blank": (lambda data: b"\n\n  \n", "is empty"),
    "truncated_binary": (lambda data: data[:-13], "is truncated"),
    "header_only": (lambda data: data[:data.index(b"Binary:\n") + 8], "is truncated"),
    "cut_in_header": (lambda data: data[:data.index(b"Variables:")], "ends inside its header"),
    "garbled_line": (lambda data: garble(data, b"Flags: real", b"Flags real"), "garbled header line"),
    "garbled_points": (lambda data: garble(data, b"No. Points:", b"No. Pints:"), "no header field 'no. points'"),
    "garbled_count": (lambda data: re.sub(rb"No. Points: \d+", b"No. Points: 3O1", data), "no. points is '3O1'"),
    "garbled_variable": (lambda data: garble(data, b"\t1\tv(in)", b"\t7\tv(in)"), "garbled variable line"),
    "unknown_flag": (lambda data: garble(data, b"Flags: real", b"Flags: real padded"), "unknown flags"),
    "extra_bytes": (lambda data: data + b"\x01\x02\x03", "data past its"),
}


@pytest.mark.parametrize("case", BAD_RAW)
def test_bad_binary_raw_refused(raw_files, tmp_path, case):
    change, message = BAD_RAW[case]
    path = tmp_path / f"{case}.raw"
    if change:
        path.write_bytes(change((raw_files / "binary.raw").read_bytes()))
    with pytest.raises(SpectrumError, match=re.escape(message)) as error:
        spectrum.read_raw(path)
    print(f"{case}: {error.value}")


BAD_ASCII = {
    "truncated_ascii": (lambda text: text[:len(text) // 2], "is truncated"),
    "renumbered_point": (lambda text: garble(text, "\n 5\t", "\n 6\t"), "point 5 is numbered '6'"),
    "garbled_value": (lambda text: re.sub(r"(\n 4\t\S+\n\t)\S+", r"\g<1>0.1x", text), "not a real number"),
}


@pytest.mark.parametrize("case", BAD_ASCII)
def test_bad_ascii_raw_refused(raw_files, tmp_path, case):
    change, message = BAD_ASCII[case]
    path = tmp_path / f"{case}.raw"
    path.write_text(change((raw_files / "ascii.raw").read_text()))
    with pytest.raises(SpectrumError, match=re.escape(message)) as error:
        spectrum.read_raw(path)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("name, message", [
    ("ac.raw", "complex data"),
    ("op.raw", "no time vector"),
    ("two.raw", "several plots"),
], ids=["complex", "no_time", "two_plots"])
def test_other_plots_refused(raw_files, name, message):
    with pytest.raises(SpectrumError, match=message) as error:
        spectrum.read_raw(raw_files / name)
    print(f"{name}: {error.value}")


# two tones

def im3_clashes(k1, k2, order):
    """Everything that an IM3 bin must not share, listed by brute force."""
    low, high = 2 * k1 - k2, 2 * k2 - k1
    forbidden = {n * k for n in range(1, order + 1) for k in (k1, k2)}
    forbidden |= {k2 - k1, k1 + k2, 2 * k1, 2 * k2}
    others = {abs(a * k1 + b * k2) for a, b in itertools.product(range(-order, order + 1), repeat=2)
              if abs(a) + abs(b) <= order and (a, b) not in ((2, -1), (-2, 1), (-1, 2), (1, -2))}
    return [k for k in (low, high) if k <= 0 or k in forbidden | others] + ([low] if low == high else [])


@pytest.mark.parametrize("low, span, order", [(7, 4, 5), (2, 1, 5), (7, 1, 7), (20, 10, 5), (3, 3, 5), (11, 2, 9)])
def test_two_tone_plan(low, span, order):
    k1, k2 = spectrum.two_tone_bins(low=low, span=span, order=order)
    print(f"low {low}, span {span}, order {order}: tones at {k1} and {k2}, IM3 at {2 * k1 - k2} and {2 * k2 - k1}")
    assert low <= k1 < k2 <= k1 + span
    assert math.gcd(k1, k2) == 1
    assert im3_clashes(k1, k2, order) == []


@pytest.mark.parametrize("low, span, order", [(7, 4, 4), (1, 4, 5), (7, 0, 5)], ids=["order_4", "low_1", "span_0"])
def test_two_tone_plan_refused(low, span, order):
    with pytest.raises(SpectrumError, match="no two-tone plan") as error:
        spectrum.two_tone_bins(low=low, span=span, order=order)
    print(f"low {low}, span {span}, order {order}: {error.value}")


def test_two_tone_checks_agree():
    # compare the module's check with brute force on every pair of small bins
    for k1, k2 in itertools.combinations(range(1, 40), 2):
        for order in (3, 5, 7):
            assert bool(spectrum.collisions(k1, k2, order)) == bool(im3_clashes(k1, k2, order)), (k1, k2, order)
    print("module and brute force agree on every pair below 40 at orders 3, 5 and 7")


def two_tone(time, k1, k2, amplitude, cubic, base=FREQUENCY):
    phase = 2 * math.pi * base * time
    tones = amplitude * (np.cos(k1 * phase) + np.cos(k2 * phase + 0.7))
    return tones + cubic * tones ** 3


def test_intermod_of_cubic():
    k1, k2 = spectrum.two_tone_bins()
    time = simulator_grid(spectrum.POINTS_PER_PERIOD_FOR_100_DBC * k2, cycles=3)
    amplitude, cubic = 0.1, 0.02
    result = spectrum.intermod_dbc(time, two_tone(time, k1, k2, amplitude, cubic), FREQUENCY, k1, k2, settle=PERIOD)

    # each tone grows by 9/4 c A^3, each IM3 product is 3/4 c A^3
    tone = amplitude + 9 / 4 * cubic * amplitude ** 3
    expected = 20 * math.log10(3 / 4 * cubic * amplitude ** 3 / tone)
    print(f"tones at {k1} and {k2}: IM3 low {result['im3_low_dbc']:.3f}, high {result['im3_high_dbc']:.3f}, "
          f"worse {result['im3_dbc']:.3f} dBc, hand figure {expected:.3f} dBc; tones {result['tone1']:.6f}, "
          f"{result['tone2']:.6f}")
    assert result["tone1"] == pytest.approx(tone, rel=1e-4)
    assert result["tone2"] == pytest.approx(tone, rel=1e-4)
    for key in ("im3_low_dbc", "im3_high_dbc", "im3_dbc"):
        assert result[key] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("low_dbc, high_dbc", [(-70, -80), (-80, -70)], ids=["low_worse", "high_worse"])
def test_worse_sideband_is_picked(low_dbc, high_dbc):
    k1, k2 = spectrum.two_tone_bins()
    time = simulator_grid(spectrum.POINTS_PER_PERIOD_FOR_100_DBC * k2, cycles=2)
    phase = 2 * math.pi * FREQUENCY * time
    signal = (0.3 * np.cos(k1 * phase) + 0.3 * np.cos(k2 * phase)
              + 0.3 * 10 ** (low_dbc / 20) * np.sin((2 * k1 - k2) * phase)
              + 0.3 * 10 ** (high_dbc / 20) * np.sin((2 * k2 - k1) * phase))
    result = spectrum.intermod_dbc(time, signal, FREQUENCY, k1, k2)
    print(f"set low {low_dbc}, high {high_dbc}: read low {result['im3_low_dbc']:.3f}, "
          f"high {result['im3_high_dbc']:.3f}, worse {result['im3_dbc']:.3f} dBc")
    assert result["im3_low_dbc"] == pytest.approx(low_dbc, abs=0.1)
    assert result["im3_high_dbc"] == pytest.approx(high_dbc, abs=0.1)
    assert result["im3_dbc"] == pytest.approx(max(low_dbc, high_dbc), abs=0.1)


def test_tone_reference_is_the_mean():
    k1, k2 = 7, 8
    time = np.linspace(0, PERIOD, 20001)
    phase = 2 * math.pi * FREQUENCY * time
    signal = 0.4 * np.cos(k1 * phase) + 0.1 * np.cos(k2 * phase) + 0.25e-3 * np.cos((2 * k1 - k2) * phase)
    result = spectrum.intermod_dbc(time, signal, FREQUENCY, k1, k2)
    print(f"tones 0.4 and 0.1, IM3 low 0.25e-3: {result['im3_low_dbc']:.3f} dBc, high {result['im3_high_dbc']}")
    assert result["im3_low_dbc"] == pytest.approx(-60, abs=0.01)
    assert result["im3_high_dbc"] < -200


@pytest.mark.parametrize("k1, k2, message", [
    (4, 6, "falls on"),
    (3, 5, "falls on"),
    (5, 10, "not a positive bin"),
    (8, 7, "not a positive bin"),
], ids=["on_difference", "on_fifth_order", "im3_at_zero", "swapped"])
def test_bad_plan_refused(k1, k2, message):
    time = np.linspace(0, PERIOD, 20001)
    signal = two_tone(time, k1, k2, 0.1, 0.02)
    with pytest.raises(SpectrumError, match=message) as error:
        spectrum.intermod_dbc(time, signal, FREQUENCY, k1, k2)
    print(f"plan ({k1}, {k2}): {error.value}")


def test_missing_tone_refused():
    k1, k2 = spectrum.two_tone_bins()
    time = np.linspace(0, PERIOD, 20001)
    signal = 0.3 * np.cos(2 * math.pi * k1 * FREQUENCY * time)
    with pytest.raises(SpectrumError, match="zero or below the noise") as error:
        spectrum.intermod_dbc(time, signal, FREQUENCY, k1, k2)
    print(f"one tone only: {error.value}")


# against ngspice's own fourier

FOURIER_DECK = """* weakly nonlinear source for fourier
V1 in 0 SIN(0 1 1meg)
B1 out 0 V = v(in) + 0.001*v(in)*v(in) + 0.0003*v(in)*v(in)*v(in)
R1 out 0 1k
.control
set num_threads=1
tran 1n 5u 0 1n
fourier 1meg v(out)
write fourier.raw v(out)
.endc
.end
"""


def read_fourier(log, vector):
    """Magnitudes of ngspice's fourier table for a vector, by harmonic. Anything short of a full table fails."""
    lines = log.splitlines() + [""] * 5
    title = f"Fourier analysis for {vector}:"
    if lines.count(title) != 1:
        raise ValueError(f"{lines.count(title)} fourier tables for {vector}")
    start = lines.index(title)
    count = re.match(r"\s*No. Harmonics: (\d+),", lines[start + 1])
    heading = lines[start + 3].split()
    if not count or heading[:3] != ["Harmonic", "Frequency", "Magnitude"] or set(lines[start + 4]) != {"-", " "}:
        raise ValueError(f"no fourier table heading for {vector}")
    harmonics = int(count[1])
    magnitudes = []
    for number, line in enumerate(lines[start + 5:start + 5 + harmonics]):
        words = line.split()
        if len(words) != 6 or words[0] != str(number):
            raise ValueError(f"fourier row {number} for {vector} is {line!r}")
        magnitudes.append(float(words[2]))
    if len(magnitudes) != harmonics:
        raise ValueError(f"fourier table for {vector} has {len(magnitudes)} of {harmonics} rows")
    return magnitudes


def test_against_ngspice_fourier(tmp_path):
    log = run_deck(tmp_path, FOURIER_DECK)
    magnitudes = read_fourier(log, "v(out)")
    theirs = {order: 20 * math.log10(magnitudes[order] / magnitudes[1]) for order in (2, 3)}

    # fourier reads the last period, so the record does too
    vectors = spectrum.read_raw(tmp_path / "fourier.raw")
    ours = spectrum.harmonics_dbc(vectors["time"], vectors["v(out)"], 1e6, settle=4e-6)
    hand = {2: 20 * math.log10(0.0005 / (1 + 0.75 * 0.0003)), 3: 20 * math.log10(0.0003 / 4 / (1 + 0.75 * 0.0003))}
    for order in (2, 3):
        print(f"HD{order}: drape.spectrum {ours[order]:.3f} dBc, ngspice fourier {theirs[order]:.3f} dBc, "
              f"hand figure {hand[order]:.3f} dBc")
        assert ours[order] == pytest.approx(theirs[order], abs=0.5)
        assert ours[order] == pytest.approx(hand[order], abs=0.1)


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("Fourier analysis for v(out):", ""), "0 fourier tables"),
    (lambda log: log.replace("Harmonic Frequency", "Harmonic Freq"), "no fourier table heading"),
    (lambda log: log.replace("No. Harmonics: 10", "No. Harmonics: 11"), "row 10"),
    (lambda log: re.sub(r"\n 4\s+(\S+)\s+\S+", r"\n 4 \1 ", log), "row 4"),
    (lambda log: log.replace(" 3       3e+06", " 3       3e+06 x"), "row 3"),
], ids=["no_table", "no_heading", "short_table", "missing_magnitude", "extra_word"])
def test_fourier_parse_is_strict(change, message):
    log = """Fourier analysis for v(out):
  No. Harmonics: 10, THD: 0.05 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
""" + "".join(f" {n}       {n}e+06       {1e-3 / (n + 1)}   0   {1e-3 / (n + 1)}   0\n" for n in range(10))
    assert len(read_fourier(log, "v(out)")) == 10
    with pytest.raises(ValueError, match=message) as error:
        read_fourier(change(log), "v(out)")
    print(f"refused fourier output: {error.value}")
