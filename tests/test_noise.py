"""noise bench of opamp_r2r against the input stage's thermal noise"""

import math
import re
from collections import defaultdict

import pytest

from conftest import ROOT, read_figures, read_held_values, run_deck
from ac_case import NETLIST, bench_deck

BENCH = ROOT / "benches" / "noise.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# the density is flat here at tt: flicker is a few percent of the noise power, and the closed loop has not
# yet raised the input-referred noise
FLAT_HZ = 1e6
FLAT_FLICKER_SHARE = 0.05
HAND_FACTOR = 1.5


def units(role, side):
    """Unit instances of one side (a letter of its pattern) of a role in the committed netlist."""
    body = NETLIST.read_text().split(f".subckt opamp_r2r_{role} ", 1)[1].split(".ends", 1)[0]
    found = re.findall(rf"^(X{side.upper()}\d+) ", body, re.M)
    assert found, f"no units {side} in {role}"
    return [name.lower() for name in found]


def gm_sum(name, role, device, sides):
    paths = [f"@n.xop.x{role}.{unit}.n{device}[gm]" for side in sides for unit in units(role, side)]
    return f"let {name} = " + " + ".join(paths)


def read_noise_raw(path):
    """(name, value) of every vector of a one-point ASCII raw file of a noise analysis, in the file's order.

    Names may hold spaces (the rppd model's "body 1/f noise") and may repeat (two flicker sources of a
    PSP device share a name), so the header is split on tabs and the sources are kept as a list.
    """
    text = path.read_text()
    header, values = text.split("Values:\n", 1)
    names = [line.split("\t")[2] for line in header.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    numbers = [float(word) for word in values.split()[1:]]
    assert len(numbers) == len(names), f"{path.name}: {len(names)} names, {len(numbers)} values"
    return list(zip(names, numbers))


def breakdown(path):
    """The densities of a noise point, and the noise power of its sources by kind and by role."""
    pairs = read_noise_raw(path)
    value = dict(pairs)
    names = [name for name, _ in pairs]

    # skip each device's own total, whose sources follow it as NAME_SOURCE
    known = set(names)
    totals = {name.rsplit("_", 1)[0] for name in names if name.rsplit("_", 1)[0] in known}
    sources = [(name, number) for name, number in pairs
               if name.startswith("onoise_") and name != "onoise_spectrum" and name not in totals]
    flicker = sum(number ** 2 for name, number in sources if re.search(r"flicker|1/f|1overf", name))
    power = sum(number ** 2 for _, number in sources)
    roles = defaultdict(float)
    for name, number in sources:
        match = re.search(r"\.xop\.x(\w+)\.", name)
        roles[match[1] if match else name] += number ** 2
    return {"frequency": value["frequency"], "inoise": value["inoise_spectrum"], "onoise": value["onoise_spectrum"],
            "sum": math.sqrt(power), "flicker_share": flicker / power, "roles": dict(roles)}


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    log = run_deck(tmp_path_factory.mktemp("noise_bench"), bench_deck(BENCH))
    figures = read_held_values(log, ("vn_1khz_nv", "vn_1khz_hz", "vn_rms_uv"), 1)
    print(f"bench at tt: {figures}")
    return figures


@pytest.fixture(scope="module")
def noise_points(tmp_path_factory):
    """gm of the input stage from the operating point, and every noise source at 1 kHz and at FLAT_HZ."""
    control = [".control", "set num_threads=1", "op",
               gm_sum("gm_pair_n", "input_n", "sg13_hv_nmos", "ab"),
               gm_sum("gm_pair_p", "input_p", "sg13_hv_pmos", "ab"),
               gm_sum("gm_sources", "sources_p", "sg13_hv_pmos", "lr"),
               gm_sum("gm_mirror", "summing_mirror_n", "sg13_hv_nmos", "ab"),
               "print gm_pair_n gm_pair_p gm_sources gm_mirror", "set filetype=ascii",
               "noise v(out) Vin lin 1 1k 1k 1", "write noise_1khz.raw",
               f"noise v(out) Vin lin 1 {FLAT_HZ:g} {FLAT_HZ:g} 1", "write noise_flat.raw", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("noise_points")
    circuit = bench_deck(BENCH).split("\n.control", 1)[0]
    log = run_deck(folder, circuit + "\n" + "\n".join(control) + "\n")
    gm = read_figures(log, ("gm_pair_n", "gm_pair_p", "gm_sources", "gm_mirror"))
    points = {"1khz": breakdown(folder / "noise_1khz.raw"), "flat": breakdown(folder / "noise_flat.raw")}
    for name, point in points.items():
        largest = sorted(point["roles"].items(), key=lambda item: -item[1])[:4]
        shares = ", ".join(f"{role} {100 * power / point['sum'] ** 2:.0f}%" for role, power in largest)
        print(f"{point['frequency']:g} Hz: input-referred {point['inoise'] * 1e9:.3f} nV/rtHz, flicker "
              f"{100 * point['flicker_share']:.1f}% of the power; largest roles {shares}")
    return gm, points


def test_sources_add_up_to_the_total(noise_points):
    _, points = noise_points
    for point in points.values():
        print(f"{point['frequency']:g} Hz: sources add to {point['sum']:.5g} V/rtHz, total {point['onoise']:.5g}")
        assert point["sum"] == pytest.approx(point["onoise"], rel=0.01)


def test_bench_reads_the_density_at_1khz(bench_figures, noise_points):
    _, points = noise_points
    print(f"bench {bench_figures['vn_1khz_nv']:.4f} nV/rtHz at {bench_figures['vn_1khz_hz']:g} Hz, "
          f"one-point run {points['1khz']['inoise'] * 1e9:.4f} nV/rtHz")
    assert bench_figures["vn_1khz_hz"] == pytest.approx(1e3, rel=1e-9)
    assert bench_figures["vn_1khz_nv"] == pytest.approx(points["1khz"]["inoise"] * 1e9, rel=1e-6)


def test_flicker_dominates_at_1khz(noise_points):
    # the thick-oxide devices' flicker noise sets the 1 kHz figure, so the hand figure below is held
    # against the flat density at FLAT_HZ instead
    _, points = noise_points
    point = points["1khz"]
    thermal = point["inoise"] * math.sqrt(1 - point["flicker_share"])
    print(f"1 kHz: flicker {100 * point['flicker_share']:.1f}% of the noise power, the rest "
          f"{thermal * 1e9:.2f} nV/rtHz referred to the input")
    assert point["flicker_share"] > 0.5


def test_density_is_flat_at_the_comparison_frequency(noise_points):
    _, points = noise_points
    print(f"{FLAT_HZ:g} Hz: flicker {100 * points['flat']['flicker_share']:.2f}% of the noise power")
    assert points["flat"]["flicker_share"] < FLAT_FLICKER_SHARE


def test_flat_density_against_thermal_hand_figure(noise_points):
    gm, points = noise_points

    # one side of each pair, and of the folding sources and the summing mirror, that carry its current
    gm1 = (gm["gm_pair_n"] + gm["gm_pair_p"]) / 2
    sources, mirror = gm["gm_sources"] / 2, gm["gm_mirror"] / 2

    # both sides of each: 16kT/(3 gm1) for the pair, raised by the sources' and the mirror's gm over gm1
    pair_only = 16 * BOLTZMANN * KELVIN / (3 * gm1)
    hand = math.sqrt(pair_only * (1 + (sources + mirror) / gm1))
    simulated = points["flat"]["inoise"]
    print(f"gm1 {gm1 * 1e6:.1f} uS (NMOS {gm['gm_pair_n'] / 2 * 1e6:.2f} uS, PMOS {gm['gm_pair_p'] / 2 * 1e6:.1f} uS), "
          f"sources {sources * 1e6:.1f} uS, mirror {mirror * 1e6:.1f} uS")
    print(f"hand {hand * 1e9:.2f} nV/rtHz (pair alone {math.sqrt(pair_only) * 1e9:.2f}), simulated "
          f"{simulated * 1e9:.2f} nV/rtHz at {FLAT_HZ:g} Hz, ratio {simulated / hand:.3f}")
    assert 1 / HAND_FACTOR <= simulated / hand <= HAND_FACTOR
