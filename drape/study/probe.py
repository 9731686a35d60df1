"""Mismatch probe by second harmonic"""

import math
import os
import time
from pathlib import Path

import numpy as np

from drape import pelgrom, spectrum
from drape.runner import StudyError, header, read_sweep, read_transient, run_all
from drape.spectrum import SpectrumError

SAMPLES = 120
BATCH = 30
SWING = 0.2
FREQUENCY = 10e3
SETTLE = 1 / FREQUENCY
RECORD_PERIODS = 2
STEP = 1 / (FREQUENCY * spectrum.POINTS_PER_PERIOD_FOR_100_DBC)
SWEEP = (-20e-3, 20e-3, 0.1e-3)
GM_STEP = 1e-3
CONFIDENCE = 0.999
DRAWS_LIMIT = 0.1

# sigma of the CI row pair_abba_offset_sigma (seeds 1 to 30, extracted pair at tt), from signoff's values.csv
CI_SIGMA = 0.5505361976447864e-3
CI_SAMPLES = 30

BENCH = """* supply and common mode
Vdd vdd 0 {{vdd}}
Vcm cm 0 {{vdd/2}}

* differential input v(g1) - v(g2), split about the common mode
Vid id 0 {source}
E1 g1 cm id 0 0.5
E2 cm g2 id 0 0.5

* pair with both drains held 0.5 V below the supply
Xdut g1 g2 d1 d2 s 0 pair_abba
Vd1 vdd d1 0.5
Vd2 vdd d2 0.5
Itail s 0 30u
"""


# decks

def sweep_deck(seed=None):
    """DC sweep of the differential input, nominal or with the mismatch of one seed."""
    start, stop, step = SWEEP
    title = f"pair_abba offset sweep, seed {seed}" if seed is not None else "pair_abba offset sweep, nominal"
    return "\n".join([
        header(title, seed=seed),
        BENCH.format(source="dc 0"),
        f".dc Vid {start:g} {stop:g} {step:g}",
        ".save i(vd1) i(vd2)",
        ".end",
    ])


def transient_deck(amplitude, seed=None):
    """Sine drive of fixed peak amplitude, one period to settle and whole periods to record."""
    stop = SETTLE + RECORD_PERIODS / FREQUENCY
    title = f"pair_abba offset harmonics, seed {seed}" if seed is not None else "pair_abba harmonics, nominal"
    return "\n".join([
        header(title, seed=seed),
        BENCH.format(source=f"dc 0 sin(0 {amplitude:.9g} {FREQUENCY:g})"),
        "* tighten the solver, because harmonics near -100 dBc are read",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f".tran {STEP:g} {stop:g} 0 {STEP:g}",
        ".save i(vd1) i(vd2)",
        ".end",
    ])


# readings of a sweep

def sweep_vectors(vectors):
    """Sweep axis and both drain currents of a DC sweep, checked."""
    missing = [name for name in ("i(vd1)", "i(vd2)") if name not in vectors]
    if missing:
        raise StudyError(f"the sweep has no vector {', '.join(missing)}")
    axes = [name for name in vectors if name not in ("i(vd1)", "i(vd2)")]
    if len(axes) != 1:
        raise StudyError(f"the sweep has {len(axes)} vectors besides the drain currents, not 1: {axes}")
    arrays = [np.asarray(vectors[name], dtype=float) for name in (axes[0], "i(vd1)", "i(vd2)")]
    if any(array.ndim != 1 or len(array) != len(arrays[0]) for array in arrays) or len(arrays[0]) < 2:
        raise StudyError("the sweep's vectors are not of equal length, 2 points or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise StudyError("the sweep has a value that is not finite")
    if not np.all(np.diff(arrays[0]) > 0):
        raise StudyError("the sweep's input is not increasing")
    return arrays


def balance_point(vectors):
    """Input where i(vd1) = i(vd2), by linear interpolation between sweep points."""
    axis, first, second = sweep_vectors(vectors)
    difference = first - second
    signs = np.sign(difference)
    exact = np.flatnonzero(signs == 0)
    crossings = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    if len(exact) + len(crossings) != 1:
        raise StudyError(f"i(vd1) - i(vd2) crosses zero {len(exact) + len(crossings)} times from "
                         f"{axis[0] * 1e3:g} mV to {axis[-1] * 1e3:g} mV, not once")
    if len(exact):
        return float(axis[exact[0]])
    k = crossings[0]
    return float(axis[k] - difference[k] * (axis[k + 1] - axis[k]) / (difference[k + 1] - difference[k]))


def bias_point(vectors):
    """Transconductance of the pair and drain current of one device at zero input, from steps of +-1 mV."""
    axis, first, second = sweep_vectors(vectors)
    points = []
    for target in (-GM_STEP, 0.0, GM_STEP):
        found = np.flatnonzero(np.isclose(axis, target, rtol=0, atol=1e-9))
        if len(found) != 1:
            raise StudyError(f"the sweep has no point at {target * 1e3:g} mV")
        points.append(found[0])
    low, zero, high = points
    difference = first - second
    gm = abs(difference[high] - difference[low]) / (2 * GM_STEP)
    drain = (first[zero] + second[zero]) / 2
    if not (gm > 0 and drain > 0):
        raise StudyError(f"gm {gm:g} S and drain current {drain:g} A at zero input are not both positive")
    return gm, drain


# readings of a transient

def signed_harmonics(time, difference, frequency=FREQUENCY, settle=SETTLE, orders=(2, 3, 5)):
    """Harmonics of a coherent record, signed against the phase of the fundamental.

    A harmonic of order n is projected onto n times the fundamental's phase,
    which is what a memoryless transfer gives it. The part in phase comes out
    positive where the harmonic stretches the positive peak, the quadrature
    part is what memory (capacitance) adds.
    """
    try:
        cycles, samples = spectrum.record(time, difference, frequency, settle, max(256, 4 * max(orders)))
    except SpectrumError as error:
        raise StudyError(f"cannot read the harmonics: {error}") from error
    bins = np.fft.rfft(samples) / len(samples)
    fundamental = 2 * abs(bins[cycles])
    floor = spectrum.noise_floor(samples, spectrum.amplitudes(samples), cycles)
    if not fundamental > floor:
        raise StudyError(f"the fundamental ({fundamental:.3g}) is zero or below the noise ({floor:.3g})")
    phase = bins[cycles] / abs(bins[cycles])

    result = {"fundamental": float(fundamental), "mean": float(bins[0].real), "cycles": cycles}
    for order in orders:
        projected = 2 * bins[order * cycles] * np.conj(phase) ** order / fundamental
        result[order] = float(projected.real)
        result[f"{order}q"] = float(projected.imag)
    return result


def transient_figures(vectors):
    """Signed harmonics of the differential drain current and the mean drain current of one device."""
    missing = [name for name in ("time", "i(vd1)", "i(vd2)") if name not in vectors]
    if missing:
        raise StudyError(f"the transient has no vector {', '.join(missing)}")
    first, second = vectors["i(vd1)"], vectors["i(vd2)"]
    found = signed_harmonics(vectors["time"], first - second)
    try:
        _, mean = spectrum.record(vectors["time"], (first + second) / 2, FREQUENCY, SETTLE)
    except SpectrumError as error:
        raise StudyError(f"cannot read the drain current: {error}") from error
    found["drain"] = float(mean.mean())
    return found


# fit and model

def fit_through_zero(offsets, harmonics):
    """Slope of a line through zero by least squares, its standard error, the rms scatter and the correlation."""
    x = np.asarray(offsets, dtype=float)
    y = np.asarray(harmonics, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise StudyError("offsets and harmonics must be vectors of equal length")
    if len(x) < 3:
        raise StudyError(f"a fit through zero needs 3 samples or more, not {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise StudyError("an offset or harmonic is not finite")
    weight = np.dot(x, x)
    if not weight > 0:
        raise StudyError("every offset is zero, so no slope can be fitted")
    slope = np.dot(x, y) / weight
    residual = y - slope * x
    scatter = math.sqrt(np.dot(residual, residual) / (len(x) - 1))
    spread = np.std(x) * np.std(y)
    correlation = float(np.mean((x - x.mean()) * (y - y.mean())) / spread) if spread > 0 else math.nan
    return {"slope": float(slope), "slope_error": scatter / math.sqrt(weight), "scatter": scatter,
            "correlation": correlation}


def offset_slope(hd3, amplitude, hd5=0.0):
    """Signed HD2 per volt of balance offset, -(6 HD3 + 10 HD5) / V, with HD3 and HD5 signed.

    For an odd transfer driven at peak V about an offset Vos, the second
    harmonic to first order in Vos is -(6 HD3 + 10 HD5 + 14 HD7 ...) Vos / V.
    The first term is Sansen's 6 HD3 Vos / V, positive for a compressing pair
    (HD3 < 0); the HD5 term corrects it for the higher orders at large swing.
    """
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise StudyError(f"peak amplitude {amplitude!r} V is not a positive number")
    if not (math.isfinite(hd3) and math.isfinite(hd5)):
        raise StudyError(f"HD3 {hd3!r} or HD5 {hd5!r} is not finite")
    return -(6 * hd3 + 10 * hd5) / amplitude


def sample_sigma(values):
    """Sample standard deviation (n - 1)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise StudyError(f"a sigma needs 3 samples or more, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise StudyError("an offset is not finite")
    return float(np.std(values, ddof=1))


def same_draws(offsets, from_tran, limit=DRAWS_LIMIT):
    """Rms difference of the sweeps' offsets and the transients' mean currents referred to the input.

    The mean also holds a few percent of cubic and even-order terms, so the
    two agree to about 1% of the sigma when both decks drew the same mismatch.
    """
    offsets = np.asarray(offsets, dtype=float)
    from_tran = np.asarray(from_tran, dtype=float)
    if offsets.shape != from_tran.shape:
        raise StudyError("offsets from the sweeps and the transients must be vectors of equal length")
    difference = float(np.sqrt(np.mean((from_tran - offsets) ** 2)))
    if not difference <= limit * sample_sigma(offsets):
        raise StudyError(f"the transients' offsets differ from the sweeps' by {difference * 1e3:.4f} mV rms, "
                         f"more than {limit:g} of the sigma, so the two decks of a seed did not draw the same "
                         "mismatch")
    return difference


def dbc(ratio):
    return 20 * math.log10(abs(ratio)) if ratio else -math.inf


# runs

def run(folder, workers=None, samples=SAMPLES):
    """Offset and signed HD2 of every Monte Carlo sample, the fit, the prediction and the sigmas."""
    if samples < CI_SAMPLES:
        raise StudyError(f"{samples} samples leave out CI's seeds 1 to {CI_SAMPLES}")
    folder = Path(folder)
    started = time.monotonic()

    # bias and amplitude from the nominal pair
    print("probe: nominal sweep for gm and ID")
    raw = run_all({"sweep_nominal": sweep_deck()}, folder / "nominal", workers)["sweep_nominal"]
    nominal_sweep = read_sweep(raw)
    gm, drain = bias_point(nominal_sweep)
    amplitude = 2 * SWING * drain / gm
    print(f"probe: gm {gm * 1e6:.2f} uS, ID {drain * 1e6:.3f} uA, gm/ID {gm / drain:.2f} /V, "
          f"peak input {amplitude * 1e3:.3f} mV for x = {SWING}")

    # nominal harmonics
    raw = run_all({"harmonics_nominal": transient_deck(amplitude)}, folder / "nominal", workers)
    nominal = transient_figures(read_transient(raw["harmonics_nominal"]))
    swing = nominal["fundamental"] / (2 * nominal["drain"])
    print(f"probe: nominal x {swing:.4f}, HD2 {dbc(nominal[2]):.1f} dBc, HD3 {dbc(nominal[3]):.2f} dBc, "
          f"HD5 {dbc(nominal[5]):.1f} dBc")

    # Monte Carlo in batches, so progress shows between them
    seeds = list(range(1, samples + 1))
    rows = []
    for start in range(0, samples, BATCH):
        batch = seeds[start:start + BATCH]
        decks = {}
        for seed in batch:
            decks[f"sweep_seed_{seed:03d}"] = sweep_deck(seed)
            decks[f"harmonics_seed_{seed:03d}"] = transient_deck(amplitude, seed)
        raws = run_all(decks, folder / "samples", workers)
        for seed in batch:
            offset = balance_point(read_sweep(raws[f"sweep_seed_{seed:03d}"]))
            found = transient_figures(read_transient(raws[f"harmonics_seed_{seed:03d}"]))
            rows.append({
                "seed": seed,
                "vos_v": offset,
                "hd2_signed_ratio": found[2],
                "hd2_quadrature_ratio": found["2q"],
                "hd3_signed_ratio": found[3],
                "vos_from_tran_mean_v": -found["mean"] * amplitude / found["fundamental"],
            })
        print(f"probe: seeds {batch[0]} to {batch[-1]} done, {time.monotonic() - started:.0f} s; last seed "
              f"Vos {rows[-1]['vos_v'] * 1e3:+.4f} mV, HD2 {rows[-1]['hd2_signed_ratio'] * 1e6:+.1f} ppm")

    # The sweep and the transient of a seed are separate decks, so check they drew the same devices.
    offsets = np.array([row["vos_v"] for row in rows])
    draws = same_draws(offsets, [row["vos_from_tran_mean_v"] for row in rows])

    # fit against the prediction
    harmonics = np.array([row["hd2_signed_ratio"] for row in rows])
    fit = fit_through_zero(offsets, harmonics)
    predicted = offset_slope(nominal[3], amplitude)
    refined = offset_slope(nominal[3], amplitude, nominal[5])
    print(f"probe: fitted slope {fit['slope']:.4f} /V (+-{fit['slope_error']:.4f}), predicted "
          f"{predicted:.4f} /V, ratio {fit['slope'] / predicted:.4f}, scatter {fit['scatter'] * 1e6:.2f} ppm")

    # sigmas
    device, width, length, units = pelgrom.PAIRS["pair_abba"]
    card = pelgrom.mismatch(device)
    threshold = pelgrom.sigma_vt(card.avt, width, length, units)
    with_beta = pelgrom.sigma_pair(card, width, length, units, gm / drain)
    sigma = sample_sigma(offsets)
    band = pelgrom.sigma_band(samples, CONFIDENCE)
    first = sample_sigma(offsets[:CI_SAMPLES])
    print(f"probe: offset sigma {sigma * 1e3:.4f} mV over {samples} seeds, {first * 1e3:.4f} mV over seeds "
          f"1 to {CI_SAMPLES} (CI {CI_SIGMA * 1e3:.4f} mV), Pelgrom {threshold * 1e3:.4f} mV")

    return {
        "samples": samples,
        "seeds": [seeds[0], seeds[-1]],
        "process": "tt",
        "frequency_hz": FREQUENCY,
        "swing_x_target": SWING,
        "nominal": {
            "gm_s": gm,
            "drain_current_a": drain,
            "gm_over_id_per_v": gm / drain,
            "amplitude_v": amplitude,
            "swing_x": swing,
            "vos_v": balance_point(nominal_sweep),
            "hd2_signed_ratio": nominal[2],
            "hd2_dbc": dbc(nominal[2]),
            "hd3_signed_ratio": nominal[3],
            "hd3_dbc": dbc(nominal[3]),
            "hd5_signed_ratio": nominal[5],
            "hd5_dbc": dbc(nominal[5]),
            "hd2_from_offset_ratio": fit["slope"] * balance_point(nominal_sweep),
        },
        "fit": {
            "slope_per_v": fit["slope"],
            "slope_error_per_v": fit["slope_error"],
            "scatter_rms_ratio": fit["scatter"],
            "scatter_as_offset_v": fit["scatter"] / abs(fit["slope"]),
            "correlation": fit["correlation"],
        },
        "prediction": {
            "slope_6_hd3_per_v": predicted,
            "slope_6_hd3_10_hd5_per_v": refined,
            "fitted_over_6_hd3": fit["slope"] / predicted,
            "fitted_over_6_hd3_10_hd5": fit["slope"] / refined,
        },
        "sigma": {
            "vos_sigma_v": sigma,
            "vos_mean_v": float(offsets.mean()),
            "vos_sigma_seeds_1_to_30_v": first,
            "ci_sigma_30_samples_v": CI_SIGMA,
            "pelgrom_sigma_vt_v": threshold,
            "pelgrom_with_beta_v": with_beta,
            "vos_over_pelgrom": sigma / threshold,
            "vos_over_ci": sigma / CI_SIGMA,
            "band_confidence": CONFIDENCE,
            "band_low": band[0],
            "band_high": band[1],
            "agrees_with_pelgrom": bool(band[0] <= sigma / threshold <= band[1]),
            "avt_v_um": card.avt,
        },
        "draws_rms_difference_v": draws,
        "runs": 2 + 2 * samples,
        "workers": workers or os.cpu_count(),
        "elapsed_s": time.monotonic() - started,
        "rows": rows,
    }


# figure

def plot(results, path, stamp):
    """Signed HD2 against offset with the fitted and predicted lines, and the offset histogram."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = results["rows"]
    offsets = np.array([row["vos_v"] for row in rows]) * 1e3
    harmonics = np.array([row["hd2_signed_ratio"] for row in rows]) * 100
    fit = results["fit"]["slope_per_v"]
    predicted = results["prediction"]["slope_6_hd3_per_v"]
    sigmas = results["sigma"]
    nominal = results["nominal"]

    figure, (left, right) = plt.subplots(1, 2, figsize=(12, 5), gridspec_kw={"width_ratios": [3, 2]})

    # HD2 against offset; a slope per V is per mV after / 1000, in percent after * 100
    span = np.array([offsets.min(), offsets.max()]) * 1.1
    left.axhline(0, color="0.8", linewidth=0.8)
    left.axvline(0, color="0.8", linewidth=0.8)
    left.plot(offsets, harmonics, "o", markersize=4, color="tab:blue", alpha=0.7,
              label=f"{len(rows)} samples (seeds {results['seeds'][0]} to {results['seeds'][1]})")
    left.plot(span, span * fit / 10, color="tab:blue",
              label=f"fit through zero: {fit / 10:.4f} %/mV")
    left.plot(span, span * predicted / 10, "--", color="tab:red",
              label=f"6 HD3 Vos / V: {predicted / 10:.4f} %/mV (ratio {fit / predicted:.3f})")
    left.set_xlabel("input offset Vos (mV)")
    left.set_ylabel("signed HD2 (%)")
    left.set_title(f"pair_abba extracted, tt, x = {nominal['swing_x']:.3f}, V = {nominal['amplitude_v'] * 1e3:.2f} mV, "
                   f"HD3 {nominal['hd3_dbc']:.1f} dBc", fontsize=10)
    left.grid(True, alpha=0.3)
    left.legend(fontsize=8, loc="upper left")

    # residuals from the fit, where the lines part
    inset = left.inset_axes([0.6, 0.09, 0.38, 0.3])
    inset.axhline(0, color="tab:blue", linewidth=1)
    inset.plot(offsets, (harmonics - offsets * fit / 10) * 1e4, "o", markersize=2, color="tab:blue", alpha=0.7)
    inset.plot(span, span * (predicted - fit) / 10 * 1e4, "--", color="tab:red")
    inset.set_xlabel("Vos (mV)", fontsize=7)
    inset.set_ylabel("HD2 - fit (ppm)", fontsize=7)
    inset.set_title(f"rms {results['fit']['scatter_rms_ratio'] * 1e6:.1f} ppm, "
                    f"{results['fit']['scatter_as_offset_v'] * 1e6:.1f} uV of offset", fontsize=7)
    inset.tick_params(labelsize=7)
    inset.grid(True, alpha=0.3)

    # offset histogram against Pelgrom
    right.hist(offsets, bins=16, color="tab:blue", alpha=0.6, label=f"Monte Carlo: sigma {sigmas['vos_sigma_v'] * 1e3:.3f} mV")
    grid = np.linspace(offsets.min() * 1.3, offsets.max() * 1.3, 200)
    width = (offsets.max() - offsets.min()) / 16
    for sigma, style, label in ((sigmas["vos_sigma_v"], "-", None),
                                (sigmas["pelgrom_sigma_vt_v"], "--", "Pelgrom")):
        scale = sigma * 1e3
        density = len(offsets) * width * np.exp(-0.5 * ((grid - offsets.mean()) / scale) ** 2) / (scale * math.sqrt(2 * math.pi))
        color = "tab:blue" if label is None else "tab:red"
        right.plot(grid, density, style, color=color,
                   label=None if label is None else f"{label}: sigma {scale:.3f} mV (AVT {sigmas['avt_v_um'] * 1e3:g} mV um)")
    for sign in (-1, 1):
        right.axvline(sign * sigmas["pelgrom_sigma_vt_v"] * 1e3, linestyle=":", color="tab:red")
    right.plot([], [], " ", label=f"CI, seeds 1 to 30: sigma {sigmas['ci_sigma_30_samples_v'] * 1e3:.3f} mV")
    right.set_xlabel("input offset Vos (mV)")
    right.set_ylabel("samples")
    right.set_title(f"offset over {len(rows)} samples, {sigmas['vos_over_pelgrom']:.3f} of Pelgrom", fontsize=10)
    right.legend(fontsize=8, loc="upper left")
    right.grid(True, alpha=0.3)

    figure.text(0.01, 0.01, stamp, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=120)
    plt.close(figure)
