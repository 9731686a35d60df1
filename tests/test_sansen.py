"""Weak-distortion analysis checks"""

import math

import numpy as np
import pytest
import sympy as sp

from drape import sansen
from drape.sansen import (CIRCUITS, NORMALISED, DistortionError, I, T, V, Vos, Vov, VT, a1, a2, a3, coefficients,
                          compression_1db, degenerated_harmonics, distortion, feedback, feedback_coefficients,
                          harmonics, hd2, hd3, im3, input_amplitude, intercept_and_compression, iip3, mos_pair_hd2,
                          mos_pair_hd3, offset_hd2, offset_ratio, output_current, power_series, x)

# Examples cite W. Sansen, "Distortion in Elementary Transistor Circuits", IEEE Trans. Circuits Syst. II,
# vol. 46, no. 3, March 1999, by section heading.
BIPOLAR_AMPLIFIER = "Distortion in a Bipolar Transistor Amplifier"
MOSFET_AMPLIFIER = "Distortion in a MOSFET Amplifier"
BIPOLAR_DIFFERENTIAL = "Distortion in a Bipolar Transistor Differential Amplifier"
MOST_DIFFERENTIAL = "Distortion in a MOST Differential Amplifier"
WEAK_DISTORTION = "Weak-Distortion Components"
EMITTER_RESISTANCE = "The Effect of Feedback on Distortion, Emitter Resistance in Single Bipolar Transistor Amplifier"
SOURCE_RESISTANCE = "The Effect of Feedback on Distortion, Source Resistance in Single MOST Amplifier"
PAIR_FEEDBACK = {
    "bipolar_pair": "The Effect of Feedback on Distortion, Emitter Resistances in a Bipolar Differential Stage",
    "mos_pair": "The Effect of Feedback on Distortion, Source Resistances in a MOST Differential Stage",
}

# kT/q at 302 K
THERMAL_VOLTAGE = 8.617333262e-5 * 302

# closed forms, written out in the test
COEFFICIENTS = {
    "mos_stage": (2 * I / Vov, I / Vov**2, 0),
    "mos_pair": (2 * I / Vov, 0, -I / (4 * Vov**3)),
    "bipolar_stage": (I / VT, I / (2 * VT**2), I / (6 * VT**3)),
    "bipolar_pair": (I / VT, 0, -I / (12 * VT**3)),
}
HARMONICS = {
    "mos_stage": (x / 8, 0),
    "mos_pair": (0, -x**2 / 32),
    "bipolar_stage": (x / 4, x**2 / 24),
    "bipolar_pair": (0, -x**2 / 12),
}
DEGENERATED = {
    "mos_stage": (x / (8 * (1 + T)), -T * x**2 / (32 * (1 + T)**2)),
    "mos_pair": (0, -x**2 / (32 * (1 + T))),
    "bipolar_stage": (x / (4 * (1 + T)), (1 - 2 * T) * x**2 / (24 * (1 + T)**2)),
    "bipolar_pair": (0, -x**2 / (12 * (1 + T))),
}
FEEDBACK = (a1 / (1 + T), a2 / (1 + T)**3, (a3 * (1 + T) - 2 * a2**2 * T / a1) / (1 + T)**5)
SWINGS = (0.01, 0.05, 0.1, 0.2, 0.4, 0.9)


def same(left, right):
    return sp.simplify(sp.sympify(left) - sp.sympify(right)) == 0


def exact_law(circuit, drive):
    """Output current over I of each circuit's device law, in numpy, with drive = v / scale."""
    if circuit == "mos_stage":
        return (1 + drive)**2 - 1
    if circuit == "mos_pair":
        return drive * np.sqrt(4 - drive**2)
    if circuit == "bipolar_stage":
        return np.exp(drive) - 1
    return 2 * np.tanh(drive / 2)


def spectrum(samples):
    """Peak amplitudes of the harmonics of one period."""
    return 2 * np.abs(np.fft.rfft(samples)) / len(samples)


# Symbolic results against the closed forms

@pytest.mark.parametrize("circuit", CIRCUITS)
def test_coefficients(circuit):
    found = coefficients(circuit)
    print(f"{circuit}: output current {output_current(circuit)}, a1..a3 = {found}")
    for derived, written in zip(found, COEFFICIENTS[circuit]):
        assert same(derived, written)

    # check the float table against the derivation
    scale = sansen.SCALE[circuit]
    for k, (derived, g) in enumerate(zip(found, NORMALISED[circuit]), 1):
        assert same(derived, g * I / scale**k)


@pytest.mark.parametrize("circuit", CIRCUITS)
def test_harmonics(circuit):
    found = harmonics(circuit)
    print(f"{circuit}: HD2 = {found[0]}, HD3 = {found[1]}")
    assert same(found[0], HARMONICS[circuit][0])
    assert same(found[1], HARMONICS[circuit][1])

    # hold the float functions to the symbolic forms
    forms = [sp.lambdify(x, h) for h in found]
    for swing in SWINGS:
        assert distortion(circuit, swing) == pytest.approx((forms[0](swing), forms[1](swing)), rel=1e-12, abs=1e-15)
        assert hd2(circuit, swing) == pytest.approx(abs(forms[0](swing)), rel=1e-12, abs=1e-15)
        assert hd3(circuit, swing) == pytest.approx(abs(forms[1](swing)), rel=1e-12, abs=1e-15)
        assert im3(circuit, swing) == pytest.approx(3 * abs(forms[1](swing)), rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("circuit", CIRCUITS)
def test_harmonics_against_device_law(circuit):
    # drive the exact law with one tone and read the swing and harmonics by FFT
    scale = 0.2
    amplitude = input_amplitude(circuit, 0.02, scale)
    theta = 2 * np.pi * np.arange(64) / 64
    amplitudes = spectrum(exact_law(circuit, amplitude * np.cos(theta) / scale))
    swing = amplitudes[1] / sansen.OUTPUT_DEVICES[circuit]
    measured = amplitudes[2] / amplitudes[1], amplitudes[3] / amplitudes[1]
    print(f"{circuit}: V = {amplitude * 1e3:.3f} mV at scale {scale} V, swing {swing:.5f}, "
          f"HD2 {measured[0]:.4e}, HD3 {measured[1]:.4e}")
    assert swing == pytest.approx(0.02, rel=1e-3)
    assert measured[0] == pytest.approx(hd2(circuit, swing), rel=1e-3, abs=1e-12)
    assert measured[1] == pytest.approx(hd3(circuit, swing), rel=1e-3, abs=1e-12)


def test_feedback_coefficients():
    found = feedback_coefficients()
    print(f"b1..b3 = {found}")
    for derived, written in zip(found, FEEDBACK):
        assert same(derived, written)

    # expect the open-loop series back without feedback
    assert [sp.simplify(b.subs(T, 0)) for b in found] == [a1, a2, a3]

    # hold the float closed form to the symbolic one
    point = {a1: 2e-3, a2: 5e-3, a3: -0.3, T: 3.5}
    assert feedback(2e-3, 5e-3, -0.3, 3.5) == pytest.approx([float(b.subs(point)) for b in found], rel=1e-12)
    assert feedback(2e-3, 5e-3, -0.3, 0) == (2e-3, 5e-3, -0.3)


@pytest.mark.parametrize("circuit", CIRCUITS)
def test_degenerated_harmonics(circuit):
    found = degenerated_harmonics(circuit)
    print(f"{circuit} with series feedback: HD2 = {found[0]}, HD3 = {found[1]}")
    assert same(found[0], DEGENERATED[circuit][0])
    assert same(found[1], DEGENERATED[circuit][1])

    # expect the open-loop harmonics back without feedback
    assert same(found[0].subs(T, 0), HARMONICS[circuit][0])
    assert same(found[1].subs(T, 0), HARMONICS[circuit][1])

    forms = [sp.lambdify((x, T), h) for h in found]
    for swing in SWINGS:
        assert distortion(circuit, swing, 0) == distortion(circuit, swing)
        for loop_gain in (0.5, 2.0, 40.0):
            expected = (forms[0](swing, loop_gain), forms[1](swing, loop_gain))
            assert distortion(circuit, swing, loop_gain) == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_large_loop_gain():
    loop_gain = 1000.0
    swing = 0.1

    # expect HD2 to fall by exactly 1 + T at equal swing
    for circuit in ("mos_stage", "bipolar_stage"):
        ratio = hd2(circuit, swing) / hd2(circuit, swing, loop_gain)
        print(f"{circuit}: HD2 reduced {ratio:.1f} times at T = {loop_gain:g}")
        assert ratio == pytest.approx(1 + loop_gain, rel=1e-12)

    # expect the bipolar stage's HD3 to fall by about (1 + T) / 2, with its null at T = 1/2
    ratio = hd3("bipolar_stage", swing) / hd3("bipolar_stage", swing, loop_gain)
    print(f"bipolar_stage: HD3 reduced {ratio:.1f} times at T = {loop_gain:g}")
    assert ratio == pytest.approx((1 + loop_gain) / 2, rel=2e-3)
    assert sp.solve(DEGENERATED["bipolar_stage"][1], T) == [sp.Rational(1, 2)]
    assert hd3("bipolar_stage", swing, 0.5) == 0

    # expect a pair's HD3 to fall by exactly 1 + T
    for circuit, section in PAIR_FEEDBACK.items():
        ratio = hd3(circuit, swing) / hd3(circuit, swing, loop_gain)
        print(f"{section}: {circuit} HD3 reduced {ratio:.1f} times at T = {loop_gain:g}")
        assert ratio == pytest.approx(1 + loop_gain, rel=1e-12)

    # expect HD3 to appear in the MOS stage, near x**2 / (32 (1 + T)) and below the bipolar stage's
    print(f"{SOURCE_RESISTANCE}: mos_stage HD3 {hd3('mos_stage', swing, loop_gain):.3e} at T = {loop_gain:g}")
    assert hd3("mos_stage", swing) == 0
    assert hd3("mos_stage", swing, loop_gain) == pytest.approx(swing**2 / (32 * (1 + loop_gain)), rel=2e-3)
    # Note that near the bipolar null (T from 0.37 to 0.8) the MOS stage has the larger HD3.
    for loop_gain in (0.1, 2.0, 10.0, 1000.0):
        assert hd3("mos_stage", swing, loop_gain) < hd3("bipolar_stage", swing, loop_gain)


# Definitions against direct expansions

def tone_amplitude(expression, term):
    """Peak amplitude of one product term z1**m z2**n in a series written with z = exp(j w t)."""
    for symbol, power in term:
        expression = sp.expand(expression).coeff(symbol, power)
    return 2 * expression


def test_im3_is_three_hd3_by_two_tones():
    z1, z2 = sp.symbols("z1 z2")
    series = lambda u: a1 * u + a2 * u**2 + a3 * u**3

    # drive one tone of peak V
    one = sp.expand(series(V * (z1 + 1 / z1) / 2))
    first = tone_amplitude(one, [(z1, 1)])
    single_hd2 = sp.series(tone_amplitude(one, [(z1, 2)]) / first, V, 0, 2).removeO()
    single_hd3 = sp.series(tone_amplitude(one, [(z1, 3)]) / first, V, 0, 3).removeO()
    print(f"one tone: HD2 = {single_hd2}, HD3 = {single_hd3}")
    assert same(single_hd2, a2 * V / (2 * a1))
    assert same(single_hd3, a3 * V**2 / (4 * a1))

    # drive two tones of peak V each and read 2 w1 - w2
    two = sp.expand(series(V * (z1 + 1 / z1) / 2 + V * (z2 + 1 / z2) / 2))
    fundamental = tone_amplitude(two, [(z1, 1), (z2, 0)])
    product = tone_amplitude(two, [(z1, 2), (z2, -1)])
    intermodulation = sp.series(product / fundamental, V, 0, 3).removeO()
    print(f"two tones: IM3 = {intermodulation} ({WEAK_DISTORTION})")
    assert same(intermodulation, 3 * single_hd3)

    # hold every circuit's float IM3 to three times its HD3
    for circuit in CIRCUITS:
        for loop_gain in (0.0, 4.0):
            assert im3(circuit, 0.2, loop_gain) == pytest.approx(3 * hd3(circuit, 0.2, loop_gain), rel=1e-15)


def test_intercept_and_compression_forms():
    intercept, compression = intercept_and_compression()
    print(f"IIP3 = {intercept}, 1 dB compression = {compression}")
    drop = 1 - 10 ** (-1 / 20)
    for c1, c3 in ((1.5e-4, -4.6875e-4), (3.8e-2, 6.0), (-2.0, 0.5)):
        point = {a1: c1, a3: c3}
        written = math.sqrt(4 / 3 * abs(c1 / c3))
        assert float(intercept.subs(point)) == pytest.approx(written, rel=1e-12)
        assert float(compression.subs(point)) == pytest.approx(math.sqrt(4 / 3 * drop * abs(c1 / c3)), rel=1e-12)
        assert iip3(c1, c3) == pytest.approx(written, rel=1e-12)
    assert compression_1db(1.5e-4, -4.6875e-4) == pytest.approx(float(compression.subs({a1: 1.5e-4, a3: -4.6875e-4})))


def test_intercept_over_compression():
    # expect the intercept almost 10 dB above the 1 dB compression point
    c1, _, c3 = power_series("mos_pair", 15e-6, 0.2)
    difference = 20 * math.log10(iip3(c1, c3) / compression_1db(c1, c3))
    print(f"{WEAK_DISTORTION}: IIP3 over 1 dB compression {difference:.2f} dB")
    assert difference == pytest.approx(-10 * math.log10(1 - 10 ** (-1 / 20)), rel=1e-12)
    assert 9.5 < difference < 10


def test_iip3_by_two_tone_extrapolation():
    # take the MOS pair at 15 uA a device and 0.2 V overdrive
    c1, _, c3 = power_series("mos_pair", 15e-6, 0.2)
    expected = iip3(c1, c3)

    # measure IM3 of the cubic well below the intercept and extrapolate with slope 2
    amplitude = 0.01 * expected
    n = np.arange(64)
    drive = amplitude * (np.cos(2 * np.pi * 7 * n / 64) + np.cos(2 * np.pi * 8 * n / 64))
    amplitudes = spectrum(c1 * drive + c3 * drive**3)
    intermodulation = amplitudes[6] / amplitudes[7]
    extrapolated = amplitude / math.sqrt(intermodulation)
    print(f"mos_pair: IM3 {intermodulation:.4e} at {amplitude * 1e3:.3f} mV, "
          f"IIP3 {extrapolated:.5f} V against {expected:.5f} V")
    assert extrapolated == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(math.sqrt(32 / 3) * 0.2, rel=1e-12)


def test_compression_by_cubic():
    c1, _, c3 = power_series("bipolar_pair", 0.5e-3, THERMAL_VOLTAGE)
    theta = 2 * np.pi * np.arange(64) / 64

    def gain_db(amplitude):
        drive = amplitude * np.cos(theta)
        return 20 * math.log10(spectrum(c1 * drive + c3 * drive**3)[1] / (c1 * amplitude))

    # bisect between zero and the intercept, where the fundamental of the cubic vanishes
    low, high = 0.0, iip3(c1, c3)
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if gain_db(middle) > -1 else (low, middle)
    expected = compression_1db(c1, c3)
    print(f"bipolar_pair: 1 dB compression {low * 1e3:.4f} mV by the cubic, {expected * 1e3:.4f} mV by formula")
    assert low == pytest.approx(expected, rel=1e-6)


def test_offset_gives_hd2():
    ratio = offset_ratio()
    print(f"odd transfer with offset: HD2 / HD3 = {ratio}")
    assert same(ratio, 6 * Vos / V)

    for swing in (0.05, 0.2):
        assert mos_pair_hd2(swing, 0.03) == pytest.approx(6 * mos_pair_hd3(swing) * 0.03, rel=1e-12)
        assert mos_pair_hd2(swing, -0.03) == mos_pair_hd2(swing, 0.03)
        assert offset_hd2("bipolar_pair", swing, 0.03) == pytest.approx(6 * swing**2 / 12 * 0.03, rel=1e-12)

    # drive the exact square-law pair with an offset and compare by FFT
    swing, offset_over_amplitude = 0.05, 0.02
    amplitude = input_amplitude("mos_pair", swing, 1.0)
    theta = 2 * np.pi * np.arange(64) / 64
    amplitudes = spectrum(exact_law("mos_pair", amplitude * (offset_over_amplitude + np.cos(theta))))
    measured = amplitudes[2] / amplitudes[1]
    print(f"mos_pair at x = {swing}, Vos/V = {offset_over_amplitude}: HD2 {measured:.4e}, "
          f"model {mos_pair_hd2(swing, offset_over_amplitude):.4e}")
    assert measured == pytest.approx(mos_pair_hd2(swing, offset_over_amplitude), rel=1e-2)


# Numeric examples of the paper

def test_bipolar_stage_example():
    print(f"{BIPOLAR_AMPLIFIER}: kT/q = {THERMAL_VOLTAGE * 1e3:.2f} mV at 302 K")

    # drive x = 0.1 (100 uA in 1 mA) with 2.6 mV peak, 1.84 mV rms, and x = 0.5 with 9.2 mV rms
    peak = input_amplitude("bipolar_stage", 0.1, THERMAL_VOLTAGE)
    assert round(peak * 1e3, 1) == 2.6
    assert round(peak / math.sqrt(2) * 1e3, 2) == 1.84
    assert round(input_amplitude("bipolar_stage", 0.5, THERMAL_VOLTAGE) / math.sqrt(2) * 1e3, 1) == 9.2

    # expect IIP3 near 73 mV, which the paper gives rounded down from 73.6 mV
    c1, _, c3 = power_series("bipolar_stage", 1e-3, THERMAL_VOLTAGE)
    intercept = iip3(c1, c3)
    print(f"{BIPOLAR_AMPLIFIER}: V = {peak * 1e3:.3f} mV at x = 0.1, IIP3 = {intercept * 1e3:.2f} mV")
    assert intercept == pytest.approx(73e-3, abs=1e-3)

    # expect an FDR of 67 dB with 1.56 nV/sqrt(Hz) in 200 kHz, where the IM3 product equals the noise
    noise = 1.56e-9 * math.sqrt(200e3)
    free_range = 2 / 3 * 20 * math.log10(intercept / noise)
    print(f"{BIPOLAR_AMPLIFIER}: noise {noise * 1e6:.3f} uV, FDR {free_range:.2f} dB")
    assert free_range == pytest.approx(67, abs=0.5)


def test_mos_stage_example():
    # expect half the bipolar stage's HD2 at equal swing, and no HD3
    for swing in SWINGS:
        assert hd2("mos_stage", swing) == pytest.approx(hd2("bipolar_stage", swing) / 2, rel=1e-12)
        assert hd3("mos_stage", swing) == 0
    assert iip3(*power_series("mos_stage")[::2]) == math.inf

    # drive x = 0.1 with 50 mV peak (35 mV rms) at 1 V overdrive and 10 mV (7 mV rms) at 0.2 V
    wide = input_amplitude("mos_stage", 0.1, 1.0)
    narrow = input_amplitude("mos_stage", 0.1, 0.2)
    print(f"{MOSFET_AMPLIFIER}: {wide * 1e3:.1f} mV at 1 V, {narrow * 1e3:.1f} mV at 0.2 V")
    assert wide == pytest.approx(50e-3, rel=1e-12)
    assert round(wide / math.sqrt(2) * 1e3) == 35
    assert narrow == pytest.approx(10e-3, rel=1e-12)
    assert round(narrow / math.sqrt(2) * 1e3) == 7


def test_bipolar_pair_example():
    # drive x = 0.1 (50 uA in 0.5 mA a device) with 5.2 mV peak, 3.7 mV rms
    peak = input_amplitude("bipolar_pair", 0.1, THERMAL_VOLTAGE)
    print(f"{BIPOLAR_DIFFERENTIAL}: V = {peak * 1e3:.3f} mV at x = 0.1")
    assert round(peak * 1e3, 1) == 5.2
    assert round(peak / math.sqrt(2) * 1e3, 1) == 3.7

    # expect half the single stage's HD3 at equal input (equal gain), so 1.4 times the input for equal HD3
    single, pair = (sp.Abs(coefficients(c)[2] / (4 * coefficients(c)[0])) * V**2
                    for c in ("bipolar_stage", "bipolar_pair"))
    ratio = sp.simplify(single / pair)
    stretch = sp.sqrt(ratio)
    print(f"{BIPOLAR_DIFFERENTIAL}: HD3 single / pair at equal V = {ratio}, input ratio at equal HD3 = {stretch}")
    assert ratio == 2
    assert round(float(stretch), 1) == 1.4


@pytest.mark.xfail(strict=True, reason="the paper puts the MOS pair's HD3 at 1.6 times the bipolar pair's at "
                   "equal swing (both at 50 uA in 0.5 mA a device); the derivation gives x**2/32 against "
                   "x**2/12, a ratio of 3/8")
def test_mos_pair_against_bipolar_pair_example():
    ratio = mos_pair_hd3(0.1) / hd3("bipolar_pair", 0.1)
    print(f"{MOST_DIFFERENTIAL}: HD3 MOS pair / bipolar pair at x = 0.1 is {ratio:.3f}")
    assert ratio == pytest.approx(1.6, abs=0.05)


def test_emitter_resistance_example():
    # put 260 ohm in the emitter at 1 mA, which is T = 10
    loop_gain = 260 * 1e-3 / THERMAL_VOLTAGE
    peak = input_amplitude("bipolar_stage", 0.1, THERMAL_VOLTAGE, loop_gain)
    intermodulation = im3("bipolar_stage", 0.1, loop_gain)
    print(f"{EMITTER_RESISTANCE}: T = {loop_gain:.3f}, V = {peak / math.sqrt(2) * 1e3:.2f} mV rms, "
          f"IM3 = {intermodulation * 100:.4f} %")
    assert loop_gain == pytest.approx(10, abs=0.05)
    assert round(peak / math.sqrt(2) * 1e3, 1) == 20.2

    # match the 0.02 % figure, whose symbol the transcription lost, with IM3
    assert round(intermodulation * 100, 2) == 0.02

    # raise x by 2.5 to bring HD3 back to its level without feedback
    factor = math.sqrt(hd3("bipolar_stage", 0.1) / hd3("bipolar_stage", 0.1, loop_gain))
    print(f"{EMITTER_RESISTANCE}: swing factor for equal HD3 {factor:.3f}")
    assert round(factor, 1) == 2.5


# Bad input

@pytest.mark.parametrize("bad", [0, -0.1, 1.0, 1.5, math.nan, math.inf, "0.1", None, True])
def test_bad_swing(bad):
    print(f"x = {bad!r}")
    with pytest.raises(DistortionError, match="x "):
        mos_pair_hd3(bad)
    with pytest.raises(DistortionError, match="x "):
        hd2("bipolar_stage", bad, 2.0)


def test_swing_limits_inside():
    # take x just inside both ends
    print(f"x = 1e-9 and x = {1 - 1e-9}")
    assert mos_pair_hd3(1e-9) == pytest.approx(1e-18 / 32)
    assert mos_pair_hd3(1 - 1e-9) == pytest.approx(1 / 32)


def test_bad_arguments():
    with pytest.raises(DistortionError, match="unknown circuit"):
        hd3("nokit_pair", 0.1)
    with pytest.raises(DistortionError, match="negative"):
        hd3("mos_pair", 0.1, -0.5)
    with pytest.raises(DistortionError, match="loop gain"):
        hd3("mos_pair", 0.1, math.nan)
    with pytest.raises(DistortionError, match="offset_over_amplitude"):
        mos_pair_hd2(0.1, "0.01")
    with pytest.raises(DistortionError, match="offset_over_amplitude"):
        mos_pair_hd2(0.1, math.nan)
    with pytest.raises(DistortionError, match="no odd transfer"):
        offset_hd2("bipolar_stage", 0.1, 0.01)
    with pytest.raises(DistortionError, match="positive"):
        input_amplitude("mos_pair", 0.1, 0.0)
    with pytest.raises(DistortionError, match="a1 is zero"):
        iip3(0.0, -1.0)
    with pytest.raises(DistortionError, match="a3"):
        iip3(1.0, "x")

    # refuse 1 dB compression for a stage that expands or has no cubic term
    for circuit in ("bipolar_stage", "mos_stage"):
        c1, _, c3 = power_series(circuit)
        print(f"{circuit}: a3/a1 = {c3 / c1:g}")
        with pytest.raises(DistortionError, match="not negative"):
            compression_1db(c1, c3)
