"""Loop-gain bench of opamp_r2r and its post script"""

import math
import re
import tomllib

import numpy as np
import pytest

from conftest import ROOT, UNHELD, check_unheld, hold_line, run_deck
from drape.bench import loopgain

BENCH = ROOT / "benches" / "loopgain.sp"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

# the bench's sweep: 50 points a decade from 1 mHz to 1 GHz
FREQUENCY = np.logspace(-3, 9, 12 * 50 + 1)

# output over input impedance of the synthetic probe, so that both injections matter
IMPEDANCE_RATIO = 0.02


# synthetic runs

def write_raw(path, names, vectors, frequency=FREQUENCY):
    """An AC raw file as ngspice writes it: a text header, then complex doubles."""
    header = ["Title: * synthetic loop gain", "Date: none", "Command: ngspice-45", "Plotname: AC Analysis",
              "Flags: complex", f"No. Variables: {len(names) + 1}", f"No. Points: {len(frequency)}", "Variables:",
              "\t0\tfrequency\tfrequency grid=3"]
    header += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
               for index, name in enumerate(names, 1)]
    data = np.column_stack([np.asarray(frequency, dtype=complex)] + [np.asarray(v, dtype=complex) for v in vectors])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<c16").tobytes())


def two_pole(gain_dc, pole1_hz, pole2_hz, frequency=FREQUENCY):
    return gain_dc / ((1 + 1j * frequency / pole1_hz) * (1 + 1j * frequency / pole2_hz))


def injections(gain):
    """v(out), v(inn) of the voltage run and i(Vprobe) of the current run for a loop gain T.

    With r = Zout/Zin at the probe, the amplifier's own gain is A = T (1 + r), and the two
    injections see Tv = A + r and Ti = (1 + A)/r.
    """
    ratio = IMPEDANCE_RATIO
    amplifier = gain * (1 + ratio)
    through_voltage = amplifier + ratio
    through_current = (1 + amplifier) / ratio
    inverting_input = 1 / (1 + through_voltage)
    return -through_voltage * inverting_input, inverting_input, through_current / (1 + through_current)


def write_run(folder, supply, gains, modes=None):
    """A run folder with the deck's log lines and both raw files of every common mode."""
    folder.mkdir(parents=True, exist_ok=True)
    modes = modes or list(gains)
    lines = [f"loop gain supply: {supply:g} V"]
    for index, mode in enumerate(modes):
        output, inverting_input, probe_current = injections(gains[mode])
        write_raw(folder / f"lg_{index}_v.raw", ["v(out)", "v(inn)"], [output, inverting_input])
        write_raw(folder / f"lg_{index}_i.raw", ["i(Vprobe)"], [probe_current])
        lines.append(hold_line(f"loopgain at {mode:g} V"))
        lines.append(f"loop gain point {index}: common mode {mode:g} V in lg_{index}_v.raw and lg_{index}_i.raw")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def grid(supply):
    """Common modes from 0.2 V to the supply less 0.2 V, 0.1 V apart, half the supply among them."""
    modes = {round(0.2 + 0.1 * step, 6) for step in range(math.floor((supply - 0.4) / 0.1 + 1e-6) + 1)}
    return sorted(modes | {round(supply / 2, 6), round(supply - 0.2, 6)})


def shaped(ugbw_hz, pm_deg, a0_db):
    """A two-pole loop with this unity-gain frequency, phase margin and gain at 10 Hz."""
    # |T(ugbw)| = 1 and |T(10 Hz)| = a0 fix the first pole for a given second one
    a0 = 10 ** (a0_db / 20)
    pole1 = ugbw_hz / a0
    for _ in range(20):
        pole2 = ugbw_hz / math.tan(math.radians(180 - pm_deg - math.degrees(math.atan(ugbw_hz / pole1))))
        second = math.hypot(1, ugbw_hz / pole2)
        pole1 = math.sqrt((second ** 2 * ugbw_hz ** 2 - 100 * a0 ** 2) / (a0 ** 2 - second ** 2))
    gain_dc = math.hypot(1, ugbw_hz / pole1) * math.hypot(1, ugbw_hz / pole2)
    return two_pole(gain_dc, pole1, pole2)


def run_post(folder, capsys):
    code = loopgain.main([str(folder)])
    out, err = capsys.readouterr()
    print(err.strip().splitlines()[-1] if err.strip() else "(nothing on stderr)")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    return code, figures, out, err


# a known two-pole loop

def test_two_pole_loop_by_hand(tmp_path, capsys):
    # 100 dB, poles at 100 Hz and 20 MHz: |T| = 1 solves x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - A0^2 = 0
    # for x = f^2, and the margin is 180 - atan(f/p1) - atan(f/p2)
    gain_dc, pole1, pole2 = 1e5, 100.0, 20e6
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain_dc ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    a0_db = 20 * math.log10(gain_dc / math.hypot(1, 10 / pole1))
    print(f"hand figures: ugbw {crossing / 1e6:.4f} MHz, pm {margin:.3f} deg, a0 {a0_db:.3f} dB")

    folder = write_run(tmp_path, 1.0, {mode: two_pole(gain_dc, pole1, pole2) for mode in grid(1.0)})
    code, figures, _, _ = run_post(folder, capsys)
    print(f"post: {figures}")
    assert code == 0
    assert figures["ugbw_hz"] == pytest.approx(crossing, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["a0_db"] == pytest.approx(a0_db, abs=0.01)


def test_single_pole_gives_ninety_degrees():
    frequency = FREQUENCY
    gain = 1e5 / (1 + 1j * frequency / 100)
    ugbw_hz, pm_deg, a0_db = loopgain.margin(frequency, gain)
    print(f"single pole at 100 Hz, 100 dB: ugbw {ugbw_hz / 1e6:.4f} MHz, pm {pm_deg:.3f} deg")
    assert ugbw_hz == pytest.approx(10e6, rel=1e-3)
    assert pm_deg == pytest.approx(90, abs=0.01)


def test_both_injections_combine_to_the_loop_gain():
    gain = two_pole(1e5, 100, 20e6)
    output, inverting_input, probe_current = injections(gain)
    frequency, found = loopgain.loop_gain((FREQUENCY, {"v(out)": output, "v(inn)": inverting_input}),
                                          (FREQUENCY, {"i(vprobe)": probe_current}))
    voltage_only = -output / inverting_input
    near = np.abs(gain) > 0.5
    print(f"largest error of T where |T| > 0.5: {np.max(np.abs(found[near] / gain[near] - 1)):.2e} from both "
          f"injections, {np.max(np.abs(voltage_only[near] / gain[near] - 1)):.2e} from the voltage run alone")
    assert np.allclose(found, gain, rtol=1e-9)
    assert not np.allclose(voltage_only[near], gain[near], rtol=1e-3)


# the least ugbw and the least margin over the common modes

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_of_each_figure(tmp_path, capsys, order):
    modes = grid(1.0)
    ugbws = [9e6, 7e6, 8e6, 6.5e6, 8.5e6, 7.5e6, 9.5e6]
    margins = [70, 62, 66, 68, 58, 64, 72]
    if order == "falling":
        ugbws, margins = ugbws[::-1], margins[::-1]
    gains = {mode: shaped(ugbw, pm, 100) for mode, ugbw, pm in zip(modes, ugbws, margins)}
    folder = write_run(tmp_path, 1.0, gains)
    code, figures, _, _ = run_post(folder, capsys)
    least_ugbw, least_pm = modes[int(np.argmin(ugbws))], modes[int(np.argmin(margins))]
    print(f"{order}: least ugbw expected at {least_ugbw} V, least pm at {least_pm} V; post {figures}")
    assert code == 0
    assert least_ugbw != least_pm
    assert figures["ugbw_hz"] == pytest.approx(6.5e6, rel=2e-3) and figures["ugbw_cm_v"] == least_ugbw
    assert figures["pm_deg"] == pytest.approx(58, abs=0.1) and figures["pm_cm_v"] == least_pm


def test_gain_is_read_at_half_the_supply(tmp_path, capsys):
    modes = grid(1.0)
    gains = {mode: shaped(8e6, 65, 95 if mode == 0.5 else 110) for mode in modes}
    code, figures, _, _ = run_post(write_run(tmp_path, 1.0, gains), capsys)
    assert code == 0
    assert figures["a0_db"] == pytest.approx(95, abs=0.05)


# values just past each locked limit are reported on their own side

def locked(name):
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[name]["min"]


@pytest.mark.parametrize("figure, row, offset", [
    ("ugbw_hz", "ugbw", -0.002), ("ugbw_hz", "ugbw", 0.002),
    ("pm_deg", "phase_margin", -0.1), ("pm_deg", "phase_margin", 0.1),
    ("a0_db", "open_loop_gain", -0.1), ("a0_db", "open_loop_gain", 0.1),
], ids=["ugbw_below", "ugbw_above", "pm_below", "pm_above", "a0_below", "a0_above"])
def test_value_just_past_a_limit(tmp_path, capsys, figure, row, offset):
    limit = locked(row)
    target = {"ugbw_hz": 8e6, "pm_deg": 65.0, "a0_db": 100.0}
    target[figure] = limit * (1 + offset) if figure == "ugbw_hz" else limit + offset
    gains = {mode: shaped(target["ugbw_hz"], target["pm_deg"], target["a0_db"]) for mode in grid(1.0)}
    code, figures, _, _ = run_post(write_run(tmp_path, 1.0, gains), capsys)
    print(f"{figure}: limit {limit:g}, built {target[figure]:g}, reported {figures.get(figure)}")
    assert code == 0
    assert (figures[figure] > limit) == (offset > 0)
    assert figures[figure] == pytest.approx(target[figure], rel=1e-3, abs=0.02)


# runs that give no figures

def fails(folder, capsys, says):
    code, figures, out, err = run_post(folder, capsys)
    assert code == 1
    assert out == "", "a failed post must print no figure"
    assert says in err, err


@pytest.fixture
def good_run(tmp_path):
    return write_run(tmp_path / "run", 1.0, {mode: shaped(8e6, 65, 100) for mode in grid(1.0)})


def test_good_run_passes(good_run, capsys):
    code, figures, _, _ = run_post(good_run, capsys)
    assert code == 0
    assert sorted(figures) == ["a0_db", "pm_cm_v", "pm_deg", "ugbw_cm_v", "ugbw_hz"]


def spoil_raw(path, how):
    data = path.read_bytes()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_bytes(b"")
    elif how == "junk":
        path.write_bytes(b"not a raw file\n\x00\x01\x02")
    elif how == "truncated":
        path.write_bytes(data[:-100])
    elif how == "nan":
        frequency = FREQUENCY
        write_raw(path, ["v(out)", "v(inn)"], [np.full(len(frequency), np.nan), np.ones(len(frequency))])
    elif how == "lacks_vector":
        write_raw(path, ["v(out)"], [np.ones(len(FREQUENCY))])
    elif how == "other_sweep":
        write_raw(path, ["v(out)", "v(inn)"], [-np.ones(100) * 1e3, np.ones(100)], frequency=np.logspace(0, 9, 100))


@pytest.mark.parametrize("raw, how, says", [
    ("lg_3_v.raw", "missing", "lg_3_v.raw is missing"),
    ("lg_0_i.raw", "missing", "lg_0_i.raw is missing"),
    ("lg_2_v.raw", "empty", "lacks frequency"),
    ("lg_2_v.raw", "junk", "lacks frequency"),
    ("lg_6_i.raw", "truncated", "cannot read"),
    ("lg_1_v.raw", "nan", "not finite"),
    ("lg_4_v.raw", "lacks_vector", "lacks v(inn)"),
    ("lg_5_v.raw", "other_sweep", "different frequencies"),
], ids=["missing_voltage", "missing_current", "empty", "junk", "truncated", "nan", "lacks_vector", "other_sweep"])
def test_bad_raw_fails(good_run, capsys, raw, how, says):
    spoil_raw(good_run / raw, how)
    fails(good_run, capsys, says)


def test_no_crossing_fails(tmp_path, capsys):
    gains = {mode: shaped(8e6, 65, 100) for mode in grid(1.0)}
    gains[0.7] = two_pole(1e9, 10, 1e9)
    fails(write_run(tmp_path, 1.0, gains), capsys, "never falls to 1")


def test_gain_below_one_fails(tmp_path, capsys):
    gains = {mode: shaped(8e6, 65, 100) for mode in grid(1.0)}
    gains[0.3] = two_pole(0.5, 10, 1e6)
    fails(write_run(tmp_path, 1.0, gains), capsys, "below 1 already")


def test_second_crossing_fails(tmp_path, capsys):
    gains = {mode: shaped(8e6, 65, 100) for mode in grid(1.0)}
    # a resonance of Q = 10 that peaks at 3 near 200 MHz
    gains[0.4] = gains[0.4] + 3 / (1 + 10j * (FREQUENCY / 200e6 - 200e6 / FREQUENCY))
    fails(write_run(tmp_path, 1.0, gains), capsys, "rises through 1 again")


def test_reversed_probe_fails(tmp_path, capsys):
    gains = {mode: -shaped(8e6, 65, 100) for mode in grid(1.0)}
    fails(write_run(tmp_path, 1.0, gains), capsys, "probe is reversed")


def test_negative_gain_at_dc_fails(tmp_path, capsys):
    # a right-half-plane pole: T = A0/(s/p - 1), about -A0 at DC and -90 deg well above p
    gains = {mode: shaped(8e6, 65, 100) for mode in grid(1.0)}
    gains[0.6] = 1e5 / (1j * FREQUENCY / 80 - 1) / (1 + 1j * FREQUENCY / 30e6)
    fails(write_run(tmp_path, 1.0, gains), capsys, "negative at DC")


@pytest.mark.parametrize("modes, says", [
    ([0.2, 0.3, 0.4, 0.45, 0.55, 0.6, 0.7, 0.8], "half the supply (0.5 V) is not among"),
    ([0.2, 0.3, 0.5, 0.6, 0.7, 0.8], "0.3 V and 0.5 V are more than 0.1 V apart"),
    ([0.3, 0.4, 0.5, 0.6, 0.7, 0.8], "run from 0.3 V to 0.8 V"),
    ([0.2, 0.3, 0.4, 0.5, 0.6, 0.7], "run from 0.2 V to 0.7 V"),
    ([0.2, 0.3, 0.4, 0.5, 0.5, 0.6, 0.7, 0.8], "0.5 V appears twice"),
], ids=["no_half", "wide_step", "low_end", "high_end", "repeated"])
def test_bad_mode_list_fails(tmp_path, capsys, modes, says):
    gains = {mode: shaped(8e6, 65, 100) for mode in set(modes)}
    fails(write_run(tmp_path, 1.0, gains, modes=modes), capsys, says)


@pytest.mark.parametrize("change, says", [
    (lambda log: log.replace("loop gain supply: 1 V\n", ""), "supply 0 times"),
    (lambda log: log.replace("supply: 1 V", "supply: 1.x V"), "the supply is not a number"),
    (lambda log: log + "loop gain supply: 1 V\n", "supply 2 times"),
    (lambda log: re.sub(r"loop gain point.*\n", "", log), "names no loop gain point"),
    (lambda log: log.replace("point 3:", "point 9:"), "numbered"),
    (lambda log: log.replace("common mode 0.4 V", "common mode 0.4x V"), "not a number"),
], ids=["no_supply", "garbled_supply", "two_supplies", "no_points", "numbering", "garbled_mode"])
def test_bad_log_fails(good_run, capsys, change, says):
    log = good_run / "run.log"
    log.write_text(change(log.read_text()))
    fails(good_run, capsys, says)


def test_missing_log_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "cannot read")


@pytest.mark.parametrize("how", UNHELD)
def test_unheld_state_fails(good_run, capsys, how):
    check_unheld(loopgain.main, good_run, capsys, how, "loopgain at 0.5 V")


# the deck's list of common modes at each supply

@pytest.mark.parametrize("supply", [3.0, 3.3, 3.6, 3.25])
def test_deck_lists_the_common_modes(tmp_path, supply):
    # the deck's control block up to its sweep and its parameters, on a bare supply; batch mode wants one analysis
    bench = BENCH.read_text()
    control = bench.split(".control\n", 1)[1].split("foreach mode $modes", 1)[0]
    parameters = [line for line in bench.splitlines() if line.startswith(".csparam ")]
    deck = "\n".join(["* common modes of the loopgain bench", f".param vdd={supply}", *parameters, "Vdd vdd 0 {vdd}",
                      "Rload vdd 0 1k", ".control", control, "echo modes: $modes", "op", ".endc", ".end"])
    log = run_deck(tmp_path, deck)
    modes = [float(word) for word in re.search(r"^modes: (.*)$", log, re.M)[1].split()]
    print(f"{supply} V: {len(modes)} common modes, {modes[0]} V to {modes[-1]} V")
    assert modes == pytest.approx(grid(supply), abs=1e-6)
    loopgain.check_modes(supply, modes)


# the schematic at tt and half the supply against a two-stage estimate

def device_sum(name, paths, parameter):
    return f"let {name} = " + " + ".join(f"{path}[{parameter}]" for path in paths)


def role_devices(role, device, names):
    return [f"@n.xop.x{role}.x{name}.n{device}" for name in names]


@pytest.fixture(scope="module")
def two_stage(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("two_stage")
    text = (ROOT / "cells" / "opamp_r2r.spice").read_text()
    units = {role: len(re.findall(r"^XA\d+ ", text.split(f".subckt opamp_r2r_{role} ", 1)[1].split(".ends")[0],
                                  re.M)) for role in ("output_p", "output_n", "input_n", "input_p")}
    inputs = []
    for role, device in (("input_n", "sg13_hv_nmos"), ("input_p", "sg13_hv_pmos")):
        inputs += role_devices(role, device, [f"{side}{n}" for side in "ab" for n in range(1, units[role] + 1)])
    outputs = (role_devices("output_p", "sg13_hv_pmos", [f"a{n}" for n in range(1, units["output_p"] + 1)])
               + role_devices("output_n", "sg13_hv_nmos", [f"a{n}" for n in range(1, units["output_n"] + 1)]))

    # build the bench's circuit at half the supply beside copies of the Miller capacitors and nulling resistors
    bench = BENCH.read_text()
    circuit = bench.split(".control", 1)[0].splitlines()[1:]
    deck = ["* loop gain at half the supply against a two-stage estimate", ".lib cornerMOShv.lib mos_tt",
            ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
            f".include {ROOT / 'cells' / 'opamp_r2r.spice'}", ".temp 27", ".param vdd=3.3", *circuit,
            "Vcap_p cap_p 0 dc 0 ac 1", "Xcap_p cap_p 0 opamp_r2r_miller_cap_p",
            "Vcap_n cap_n 0 dc 0 ac 1", "Xcap_n cap_n 0 opamp_r2r_miller_cap_n",
            "Vres_p res_p 0 dc 0 ac 1", "Xres_p res_p 0 0 opamp_r2r_nulling_res_p",
            "Vres_n res_n 0 dc 0 ac 1", "Xres_n res_n 0 0 opamp_r2r_nulling_res_n",
            ".control", "set num_threads=1", "op",
            device_sum("gm_inputs", inputs, "gm"), device_sum("gm_outputs", outputs, "gm"),
            device_sum("cgg_outputs", outputs, "cgg"), device_sum("overlap_s", outputs, "cgsol"),
            device_sum("overlap_d", outputs, "cgdol"),
            "print gm_inputs gm_outputs cgg_outputs overlap_s overlap_d",
            "ac lin 1 1meg 1meg",
            "let miller_p = -imag(i(Vcap_p)) / (2 * pi * 1e6)", "let miller_n = -imag(i(Vcap_n)) / (2 * pi * 1e6)",
            "let nulling_p = -1 / real(i(Vres_p))", "let nulling_n = -1 / real(i(Vres_n))",
            "print miller_p miller_n nulling_p nulling_n",
            "ac dec 50 1m 1g", "write lg_v.raw v(out) v(inn)",
            "alter Vprobe ac = 0", "alter Iprobe ac = 1",
            "ac dec 50 1m 1g", "write lg_i.raw i(Vprobe)", ".endc", ".end"]
    folder = tmp_path / "estimate"
    log = run_deck(folder, "\n".join(deck) + "\n")
    value = {name: float(number) for name, number in re.findall(r"^(?:\w+\.)?(\w+) = (\S+)$", log, re.M)}
    frequency, gain = loopgain.loop_gain(loopgain.read_raw(folder / "lg_v.raw", ("v(out)", "v(inn)")),
                                         loopgain.read_raw(folder / "lg_i.raw", ("i(vprobe)",)))
    ugbw_hz, pm_deg, _ = loopgain.margin(frequency, gain)

    # take gm1 as one side of each pair (half the sum over both sides) and Cc as both Miller capacitors
    gm1 = value["gm_inputs"] / 2
    cc = value["miller_p"] + value["miller_n"]
    estimate_hz = gm1 / (2 * math.pi * cc)

    # Two poles and the nulling resistor's zero and pole (Allen and Holberg):
    # p2 = gm2 Cc / (C1 C2 + Cc (C1 + C2)), z = 1 / (Cc (1/gm2 - Rz)), p3 = 1 / (Rz C1),
    # pm = 90 - atan(wu/p2) - atan(wu/p3) + atan(wu Cc (Rz - 1/gm2)) at wu = gm1/Cc.
    # Both gates move together through the class-AB control, so gm2 and C1 add over both output devices,
    # and the two RC branches act as Cc with Rz = (Rp Cp^2 + Rn Cn^2) / Cc^2. The model's cgg leaves
    # out the overlap capacitances, which are added to C1.
    gm2 = value["gm_outputs"]
    c1 = value["cgg_outputs"] + value["overlap_s"] + value["overlap_d"]
    c2 = 10e-12
    rz = (value["nulling_p"] * value["miller_p"] ** 2 + value["nulling_n"] * value["miller_n"] ** 2) / cc ** 2
    unity = gm1 / cc
    pole2 = gm2 * cc / (c1 * c2 + cc * (c1 + c2))
    pole3 = 1 / (rz * c1)
    estimate_deg = 90 - math.degrees(math.atan(unity / pole2) + math.atan(unity / pole3)
                                     - math.atan(unity * cc * (rz - 1 / gm2)))

    print(f"gm1 {gm1 * 1e6:.1f} uS, Cc {cc * 1e12:.3f} pF, gm2 {gm2 * 1e3:.3f} mS, C1 {c1 * 1e12:.3f} pF, "
          f"Rz {rz:.0f} Ohm, 1/gm2 {1 / gm2:.0f} Ohm")
    print(f"ugbw {ugbw_hz / 1e6:.3f} MHz against gm1/(2 pi Cc) = {estimate_hz / 1e6:.3f} MHz; "
          f"pm {pm_deg:.2f} deg against {estimate_deg:.2f} deg (p2 at {pole2 / 2 / math.pi / 1e6:.1f} MHz, "
          f"p3 at {pole3 / 2 / math.pi / 1e6:.1f} MHz)")
    return {"ugbw_hz": ugbw_hz, "estimate_hz": estimate_hz, "pm_deg": pm_deg, "estimate_deg": estimate_deg}


def test_ugbw_against_gm1_over_cc(two_stage):
    print(f"ugbw {two_stage['ugbw_hz'] / 1e6:.3f} MHz against {two_stage['estimate_hz'] / 1e6:.3f} MHz")
    assert two_stage["ugbw_hz"] == pytest.approx(two_stage["estimate_hz"], rel=0.25)


@pytest.mark.xfail(strict=True, reason="listed miss: with the nulling resistors at four times (1 + CL/Cc)/gm2 and "
                   "the output devices in moderate inversion (commit c665298) the nulling zero gives 29 deg, and the "
                   "two-pole estimate reads 97.2 deg against 84.7 deg simulated at tt; the estimate has the output "
                   "pole, the nulling pole and zero, and no other pole")
def test_pm_against_two_stage_estimate(two_stage):
    print(f"pm {two_stage['pm_deg']:.2f} deg against {two_stage['estimate_deg']:.2f} deg")
    assert two_stage["pm_deg"] == pytest.approx(two_stage["estimate_deg"], abs=10)
