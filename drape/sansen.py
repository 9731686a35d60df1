"""Weak distortion of elementary stages"""

import math
from functools import lru_cache
from numbers import Real

import sympy as sp

# Derived afresh after W. Sansen, "Distortion in Elementary Transistor Circuits",
# IEEE Trans. Circuits Syst. II, vol. 46, no. 3, March 1999, sections
# "Weak-Distortion Components" to "The Effect of Feedback on Distortion".

CIRCUITS = ("mos_stage", "mos_pair", "bipolar_stage", "bipolar_pair")

# At x = 1 the first-order current of one device reaches zero at the negative
# peak, and the third-order series is a poor description well before that.
MAX_SWING = 1.0

# fundamental down by 1 dB
COMPRESSION_DROP = 1 - 10 ** (-1 / 20)

v, V, x, Vos = sp.symbols("v V x V_os", real=True)
I, Vov, VT = sp.symbols("I V_ov V_T", positive=True)
T = sp.Symbol("T", nonnegative=True)
a1, a2, a3 = sp.symbols("a1 a2 a3", real=True)

# input voltage scale: overdrive or thermal voltage
SCALE = {"mos_stage": Vov, "mos_pair": Vov, "bipolar_stage": VT, "bipolar_pair": VT}

# devices whose AC current makes up the output current
OUTPUT_DEVICES = {"mos_stage": 1, "mos_pair": 2, "bipolar_stage": 1, "bipolar_pair": 2}

# a_k = g_k I / scale**k, with I the DC current of one device, as coefficients() derives them
NORMALISED = {
    "mos_stage": (2, 1, 0),
    "mos_pair": (2, 0, sp.Rational(-1, 4)),
    "bipolar_stage": (1, sp.Rational(1, 2), sp.Rational(1, 6)),
    "bipolar_pair": (1, 0, sp.Rational(-1, 12)),
}


class DistortionError(ValueError):
    """An argument lies outside the weak-distortion analysis."""


def check_circuit(circuit):
    if circuit not in CIRCUITS:
        raise DistortionError(f"unknown circuit {circuit!r}; known circuits: {', '.join(CIRCUITS)}")
    return circuit


def check_real(value, name):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise DistortionError(f"{name} must be a real number, not {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise DistortionError(f"{name} must be finite, not {number}")
    return number


def check_swing(value):
    number = check_real(value, "x")
    if not 0 < number < MAX_SWING:
        raise DistortionError(f"x = {number:g} lies outside 0 < x < {MAX_SWING:g}, "
                              "where the weak-distortion series describes the stage")
    return number


def check_loop_gain(value):
    number = check_real(value, "loop gain T")
    if number < 0:
        raise DistortionError(f"loop gain T = {number:g} is negative; series feedback gives T >= 0")
    return number


def distortion_of(c1, c2, c3, amplitude):
    """HD2 and HD3 of c1 u + c2 u**2 + c3 u**3 at peak input amplitude, signed."""
    return c2 / (2 * c1) * amplitude, c3 / (4 * c1) * amplitude**2


# Symbolic derivation

def mos_law(overdrive):
    # square law, with K set by the DC current I at overdrive Vov
    return I / Vov**2 * overdrive**2


def bipolar_law(excess):
    # exponential law, with IS exp(VBE/VT) = I at the quiescent VBE
    return I * sp.exp(excess / VT)


@lru_cache
def output_current(circuit):
    """AC output current against input voltage v (differential for a pair), from the device law."""
    check_circuit(circuit)
    if circuit == "mos_stage":
        return mos_law(Vov + v) - I
    if circuit == "bipolar_stage":
        return bipolar_law(v) - I

    # drive the pair at +v/2 and -v/2; the common node moves by s and the tail holds 2I
    s = sp.Symbol("s", real=True)
    law, quiescent = (mos_law, Vov) if circuit == "mos_pair" else (bipolar_law, 0)
    left = law(quiescent + v / 2 - s)
    right = law(quiescent - v / 2 - s)
    roots = sp.solve(sp.Eq(left + right, 2 * I), s)
    root = next(r for r in roots if sp.simplify(r.subs(v, 0)) == 0)
    return sp.simplify((left - right).subs(s, root))


@lru_cache
def coefficients(circuit):
    """a1, a2, a3 of the output current against the input voltage, in I and Vov or VT."""
    series = sp.series(output_current(circuit), v, 0, 4).removeO()
    return tuple(sp.simplify(series.coeff(v, n)) for n in (1, 2, 3))


@lru_cache
def feedback_coefficients():
    """b1, b2, b3 of a stage a1, a2, a3 with series feedback RS, in the loop gain T = a1 RS."""
    RS = sp.Symbol("R_S", positive=True)
    b = sp.symbols("b1:4")
    out = b[0] * v + b[1] * v**2 + b[2] * v**3
    error = v - RS * out
    residual = sp.expand(a1 * error + a2 * error**2 + a3 * error**3 - out)

    # match powers of v in turn, each linear in the next b
    solution = {}
    for n, bn in enumerate(b, 1):
        solution[bn] = sp.solve(residual.coeff(v, n).subs(solution), bn)[0]
    return tuple(sp.factor(solution[bn].subs(RS, T / a1)) for bn in b)


def swing_amplitude(circuit, gain):
    """Peak input V at swing x to first order, for a small-signal gain (a1 or b1)."""
    return OUTPUT_DEVICES[circuit] * I * x / gain


@lru_cache
def harmonics(circuit):
    """HD2 and HD3 against x, signed: a negative HD3 is compression."""
    c1, c2, c3 = coefficients(circuit)
    return tuple(sp.simplify(h) for h in distortion_of(c1, c2, c3, swing_amplitude(circuit, c1)))


@lru_cache
def degenerated_harmonics(circuit):
    """HD2 and HD3 against x and T with series feedback, signed, at the swing x of the degenerated stage."""
    c = coefficients(circuit)
    b = [bn.subs({a1: c[0], a2: c[1], a3: c[2]}) for bn in feedback_coefficients()]
    return tuple(sp.factor(sp.simplify(h)) for h in distortion_of(*b, swing_amplitude(circuit, b[0])))


def intercept_and_compression():
    """IIP3 and 1 dB compression peak input of a1 u + a3 u**3, in a1 and a3 (a3/a1 < 0 for compression)."""
    k = sp.Symbol("k", positive=True)

    # solve for the extrapolated IM3, 3/4 k V**2, reaching 1
    intercept = sp.solve(sp.Eq(sp.Rational(3, 4) * k * V**2, 1), V)

    # solve for the fundamental, a1 V (1 - 3/4 k V**2), falling by 1 dB
    compression = sp.solve(sp.Eq(sp.Rational(3, 4) * k * V**2, 1 - sp.Integer(10) ** sp.Rational(-1, 20)), V)

    ratio = sp.Abs(a3 / a1)
    positive = [next(r for r in roots if r.is_positive) for roots in (intercept, compression)]
    return tuple(r.subs(k, ratio) for r in positive)


def offset_ratio():
    """HD2 / HD3 of an odd transfer a1 u + a3 u**3 driven at offset Vos and peak V, to first order in Vos."""
    z = sp.Symbol("z")
    u = Vos + V * (z + 1 / z) / 2
    out = sp.expand(a1 * u + a3 * u**3)
    first, second, third = (2 * out.coeff(z, n) for n in (1, 2, 3))
    hd2 = sp.series(second / first, Vos, 0, 2).removeO()
    hd3 = (third / first).subs(Vos, 0)
    return sp.simplify(hd2 / hd3)


# Float functions for benches

def power_series(circuit, current=1.0, scale=1.0):
    """a1, a2, a3 as floats for the DC current of one device and the input scale (Vov or VT)."""
    check_circuit(circuit)
    current = check_real(current, "current")
    scale = check_real(scale, "scale")
    if current <= 0 or scale <= 0:
        raise DistortionError(f"current and scale must be positive, not {current:g} and {scale:g}")
    return tuple(float(g) * current / scale**k for k, g in enumerate(NORMALISED[circuit], 1))


def feedback(c1, c2, c3, loop_gain):
    """b1, b2, b3 as floats, with T = c1 RS; the closed form of feedback_coefficients()."""
    c1, c2, c3 = (check_real(c, name) for c, name in ((c1, "a1"), (c2, "a2"), (c3, "a3")))
    if c1 == 0:
        raise DistortionError("a1 is zero, so the loop gain T = a1 RS leaves RS undefined")
    t = 1 + check_loop_gain(loop_gain)
    return c1 / t, c2 / t**3, (c3 * t - 2 * c2**2 * loop_gain / c1) / t**5


def distortion(circuit, x, loop_gain=0.0):
    """HD2 and HD3 at relative current swing x and loop gain T, signed ratios."""
    x = check_swing(x)
    b = feedback(*power_series(circuit), loop_gain)
    return distortion_of(*b, OUTPUT_DEVICES[circuit] * x / b[0])


def hd2(circuit, x, loop_gain=0.0):
    return abs(distortion(circuit, x, loop_gain)[0])


def hd3(circuit, x, loop_gain=0.0):
    return abs(distortion(circuit, x, loop_gain)[1])


def im3(circuit, x, loop_gain=0.0):
    return 3 * hd3(circuit, x, loop_gain)


def offset_hd2(circuit, x, offset_over_amplitude, loop_gain=0.0):
    """HD2 of a pair whose input offset is offset_over_amplitude times the peak input: 6 HD3 Vos/V."""
    if NORMALISED[check_circuit(circuit)][1] != 0:
        raise DistortionError(f"{circuit} has no odd transfer, so HD2 does not follow from its offset")
    ratio = check_real(offset_over_amplitude, "offset_over_amplitude")
    return 6 * hd3(circuit, x, loop_gain) * abs(ratio)


def mos_pair_hd3(x):
    """HD3 of the square-law MOS pair at relative current swing x, x**2 / 32."""
    return hd3("mos_pair", x)


def mos_pair_hd2(x, offset_over_amplitude):
    """HD2 of the square-law MOS pair with input offset Vos = offset_over_amplitude * V."""
    return offset_hd2("mos_pair", x, offset_over_amplitude)


def input_amplitude(circuit, x, scale, loop_gain=0.0):
    """Peak input voltage that gives swing x, to first order, for scale Vov or VT."""
    x = check_swing(x)
    b1 = feedback(*power_series(circuit, 1.0, scale), loop_gain)[0]
    return OUTPUT_DEVICES[circuit] * x / b1


def iip3(c1, c3):
    """Peak input where the extrapolated IM3 reaches 1: sqrt(4/3 |c1/c3|); infinite for c3 = 0."""
    c1 = check_real(c1, "a1")
    c3 = check_real(c3, "a3")
    if c1 == 0:
        raise DistortionError("a1 is zero, so the stage has no gain to refer IM3 to")
    if c3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(c1 / c3))


def compression_1db(c1, c3):
    """Peak input where the fundamental c1 V + 3/4 c3 V**3 falls by 1 dB:
    sqrt(4/3 (1 - 10**(-1/20)) |c1/c3|), about 0.33 times IIP3."""
    c1 = check_real(c1, "a1")
    c3 = check_real(c3, "a3")
    if c1 == 0:
        raise DistortionError("a1 is zero, so the stage has no fundamental to compress")
    if c3 / c1 >= 0:
        raise DistortionError(f"a3/a1 = {c3 / c1:g} is not negative, so the fundamental does not "
                              "compress in the third-order series")
    return math.sqrt(4 / 3 * COMPRESSION_DROP * abs(c1 / c3))
