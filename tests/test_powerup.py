"""Ringing of the output during the 1 ms supply ramp"""

import numpy as np
import pytest

from drape.bench import powerup
from transient_case import BAD_RAW, fails, ramp, run_post, spoil, write_raw

# the 1 ms ramp to 3.3 V passes 1.2 V at 364 us; bursts are sines of whole periods in 5 us
STEP_S = 12.5e-9
BURST_HZ = 2e6
SUPPLY_V = 3.3


def start_up(bursts=(), until=700e-6):
    """Time, supply, input and output of a start-up that settles monotonically, with sine bursts
    (start in s, length in s, peak-to-peak in V) added to the output."""
    time = np.arange(0, until, STEP_S)
    supply = ramp(time, 0, 0, SUPPLY_V, 1e-3)
    source = supply / 2
    output = source - 0.3 * np.exp(-time / 50e-6)
    for start, length, swing in bursts:
        inside = (time >= start) & (time < start + length)
        output = output + np.where(inside, swing / 2 * np.sin(2 * np.pi * BURST_HZ * (time - start)), 0)
    return time, supply, source, output


def reading_mv(bursts=(), until=700e-6):
    time, supply, source, output = start_up(bursts, until)
    return powerup.ringing(time, output - source, supply) * 1000


def test_monotonic_start_up_reads_zero():
    found = reading_mv()
    print(f"monotonic start-up: {found:.3g} mV")
    assert found == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("swing_mv", [99.0, 101.0])
def test_burst_either_side_of_the_limit(swing_mv):
    found = reading_mv([(450e-6, 20e-6, swing_mv / 1000)])
    print(f"burst of {swing_mv} mV peak to peak: {found:.4f} mV")
    assert found == pytest.approx(swing_mv, abs=0.05)
    assert (found <= 100) == (swing_mv <= 100)


@pytest.mark.parametrize("first_mv, second_mv", [(150.0, 60.0), (60.0, 150.0)])
def test_larger_of_two_bursts(first_mv, second_mv):
    found = reading_mv([(420e-6, 20e-6, first_mv / 1000), (520e-6, 20e-6, second_mv / 1000)])
    print(f"bursts of {first_mv} and {second_mv} mV: {found:.4f} mV")
    assert found == pytest.approx(max(first_mv, second_mv), abs=0.05)


@pytest.mark.parametrize("start_us, counted", [(330.0, False), (370.0, True)], ids=["before", "after"])
def test_only_after_the_supply_passes_1v2(start_us, counted):
    # the supply passes 1.2 V at 363.6 us; a burst that ends before is not ringing of the powered buffer
    found = reading_mv([(start_us * 1e-6, 25e-6, 0.2)])
    print(f"burst from {start_us} us: {found:.4f} mV")
    assert found == pytest.approx(200 if counted else 0, abs=0.05)


def test_supply_that_never_reaches_1v2_fails():
    time = np.arange(0, 300e-6, STEP_S)
    with pytest.raises(powerup.PowerupError, match="the supply never reaches 1.2 V"):
        powerup.ringing(time, np.zeros_like(time), ramp(time, 0, 0, SUPPLY_V, 1e-3))


def test_record_short_of_one_window_fails():
    time = np.arange(0, 366e-6, STEP_S)
    with pytest.raises(powerup.PowerupError, match="short of one 5 us window"):
        powerup.ringing(time, np.zeros_like(time), ramp(time, 0, 0, SUPPLY_V, 1e-3))


# the post script on a run folder

def run_folder(tmp_path, bursts=()):
    time, supply, source, output = start_up(bursts)
    (tmp_path / "run.log").write_text("fast_error_mv = 0.07\nslow_error_mv = 0.08\n")
    write_raw(tmp_path / powerup.SLOW_RAW, time[::2], {"v(out)": output[::2], "v(inp)": source[::2],
                                                        "v(vdd)": supply[::2]})
    return tmp_path


def test_post_prints_both_figures(tmp_path, capsys):
    code, figures, _, _ = run_post(powerup.main, run_folder(tmp_path, [(450e-6, 20e-6, 0.3)]), capsys)
    assert code == 0
    assert figures["vout_error_mv"] == pytest.approx(0.08)
    assert figures["ringing_mv"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("how, says", BAD_RAW, ids=[how for how, _ in BAD_RAW])
def test_post_fails_on_a_bad_waveform(tmp_path, capsys, how, says):
    folder = run_folder(tmp_path)
    spoil(folder / powerup.SLOW_RAW, how)
    fails(powerup.main, folder, capsys, says)


def test_post_fails_without_the_supply(tmp_path, capsys):
    time, supply, source, output = start_up()
    (tmp_path / "run.log").write_text("fast_error_mv = 0.07\nslow_error_mv = 0.08\n")
    write_raw(tmp_path / powerup.SLOW_RAW, time[::2], {"v(out)": output[::2], "v(inp)": source[::2]})
    fails(powerup.main, tmp_path, capsys, "lacks v(vdd)")
