"""Held operating points: reading and judging the hold lines of the op-amp benches"""

import pytest

from conftest import HELD_OUTPUT_V as OUTPUT_V, HELD_SUPPLY_A as SUPPLY_A, hold_line
from drape.bench import state
from drape.bench.state import StateError

def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("Circuit: * run at tt\n" + "".join(f"{line}\n" for line in lines))
    return folder


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


# limits of a held state, just inside and just past, moving up and down

@pytest.mark.parametrize("ratio", [1.0099, 0.9901, 1.0])
def test_supply_inside_the_limit_holds(ratio):
    holds = state.confirm(hold_line("iq", supply=(SUPPLY_A, SUPPLY_A * ratio)), 1)
    print(f"supply moved by {abs(ratio - 1) * 100:.2f} %: held")
    assert holds[0].label == "iq"


@pytest.mark.parametrize("ratio", [1.0101, 0.9899, 2.0, 0.5])
def test_supply_past_the_limit_fails(ratio):
    with pytest.raises(StateError, match=r"iq at ss_cold: the operating point is not held .* supply current") as error:
        state.confirm(hold_line("iq", supply=(SUPPLY_A, SUPPLY_A * ratio)), 1)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("move", [0.49e-3, -0.49e-3])
def test_output_inside_the_limit_holds(move):
    state.confirm(hold_line("iq", output=(OUTPUT_V, OUTPUT_V + move)), 1)


@pytest.mark.parametrize("move", [0.51e-3, -0.51e-3, 0.039])
def test_output_past_the_limit_fails(move):
    with pytest.raises(StateError, match=rf"the output went from {OUTPUT_V:.6g} V") as error:
        state.confirm(hold_line("iq", output=(OUTPUT_V, OUTPUT_V + move)), 1)
    print(f"refused: {error.value}")


def test_both_movements_are_named():
    with pytest.raises(StateError) as error:
        state.confirm(hold_line("iq", supply=(7.807e-4, 1.834e-4), output=(1.4686, 1.4999)), 1)
    print(f"refused: {error.value}")
    assert "780.7 uA to 183.4 uA" in str(error.value)
    assert "1.4686 V to 1.4999 V" in str(error.value)


@pytest.mark.parametrize("moved_first", [True, False])
def test_one_moved_state_among_several_fails(moved_first):
    held = hold_line("offset at 0.2 V")
    moved = hold_line("offset at 1.65 V", supply=(SUPPLY_A, SUPPLY_A * 1.2))
    log = "\n".join([moved, held] if moved_first else [held, moved])
    with pytest.raises(StateError, match="offset at 1.65 V at ss_cold"):
        state.confirm(log, 2)


def test_seed_is_named(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    with pytest.raises(StateError, match="iq at tt, seed 17:"):
        state.confirm(hold_line("iq", supply=(SUPPLY_A, 2 * SUPPLY_A)), 1)


def test_unnamed_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(StateError, match="iq at an unnamed corner:"):
        state.confirm(hold_line("iq", supply=(SUPPLY_A, 2 * SUPPLY_A)), 1)


# missing, extra and garbled lines

@pytest.mark.parametrize("lines, count, says", [
    ([], 1, "iq at ss_cold: 0 hold lines, not 1, so an operating point is not confirmed"),
    ([hold_line("iq")], 2, "iq at ss_cold: 1 hold lines, not 2"),
    ([hold_line("iq"), hold_line("iq")], 1, "iq at ss_cold: 2 hold lines, not 1"),
    ([hold_line("iq")], 0, "iq at ss_cold: no operating point to confirm"),
], ids=["none", "one_missing", "one_extra", "count_zero"])
def test_wrong_number_of_holds_fails(lines, count, says):
    with pytest.raises(StateError, match=says):
        state.confirm("\n".join(lines), count, "iq")


@pytest.mark.parametrize("line, says", [
    ("hold iq: window_s 10e-6 supply_a 2.16e-4 2.16e-4 output_v 1.65", "garbled"),
    ("hold iq: window_s 10e-6 supply_a 2.16e-4 2.16e-4 output_v 1.65 1.65x", "garbled"),
    ("hold iq: window_s 10e-6 supply_a &supply_start 2.16e-4 output_v 1.65 1.65", "garbled"),
    ("hold iq window_s 10e-6 supply_a 2.16e-4 2.16e-4 output_v 1.65 1.65", "garbled"),
    ("hold iq: window_s 10e-6 supply_a 1e999 2.16e-4 output_v 1.65 1.65", "not finite"),
    ("hold iq: window_s 10e-6 supply_a 0 2.16e-4 output_v 1.65 1.65", "positive"),
    ("hold iq: window_s -10e-6 supply_a 2.16e-4 2.16e-4 output_v 1.65 1.65", "positive"),
], ids=["short", "number", "unexpanded", "no_colon", "infinite", "no_supply", "negative_window"])
def test_garbled_hold_fails(line, says):
    with pytest.raises(StateError, match=says) as error:
        state.confirm(line, 1)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("lines, says", [
    (["value iq_a 2.16e-4x"], "garbled"),
    (["value iq_a"], "garbled"),
    (["value iq_a 2.16e-4", "value iq_a 2.17e-4"], "repeated"),
    (["value iq_a 1e999"], "not finite"),
    ([], "no value line"),
], ids=["number", "missing_number", "repeated", "infinite", "none"])
def test_bad_values_fail(lines, says):
    with pytest.raises(StateError, match=says):
        state.read_values("\n".join(lines))


def test_values_are_read():
    values = state.read_values("value vos_low_v -9.33483E-05\nvalue handover_step_v 0.000100612\n")
    assert values == {"vos_low_v": -9.33483e-05, "handover_step_v": 0.000100612}


def test_count_from_the_log(tmp_path):
    lines = [hold_line("gm_cm at 0 V"), "gm_cm_point 1", hold_line("gm_cm at 0.1 V"), "gm_cm_point 2"]
    measure = state.confirmed(lambda folder: {"done": 1.0}, lambda log: log.count("gm_cm_point"), "gm_cm")
    assert measure(write_log(tmp_path / "good", lines)) == {"done": 1.0}
    with pytest.raises(StateError, match="gm_cm at ss_cold: 1 hold lines, not 2"):
        measure(write_log(tmp_path / "short", lines[1:]))


def test_log_without_points_is_left_to_the_post(tmp_path):
    def measure(folder):
        raise ValueError("the log names no gm_cm point")

    with pytest.raises(ValueError, match="names no gm_cm point"):
        state.confirmed(measure, lambda log: 0, "gm_cm")(write_log(tmp_path, [hold_line("iq")]))
    with pytest.raises(StateError, match="gm_cm at ss_cold: no operating point to confirm"):
        state.confirmed(lambda folder: {}, lambda log: 0, "gm_cm")(write_log(tmp_path, [hold_line("iq")]))


# the generic post: figures only from a held state

def test_post_prints_the_values_of_a_held_run(tmp_path, capsys):
    folder = write_log(tmp_path, [hold_line("iq"), "value iq_a 0.000215984"])
    assert state.main(["--bench", "iq", "--holds", "1", str(folder)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "iq_a = 0.000215984" in out


def test_post_prints_nothing_from_a_moved_run(tmp_path, capsys):
    folder = write_log(tmp_path, [hold_line("iq", supply=(6.25e-3, 2.12e-4), output=(1.41, 1.6496)),
                                  "value iq_a 0.00625"])
    assert state.main(["--bench", "iq", "--holds", "1", str(folder)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert "iq at ss_cold: the operating point is not held over 10 us" in captured.err


def test_post_missing_log(tmp_path, capsys):
    assert state.main(["--bench", "iq", "--holds", "1", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert state.main(["--bench", "iq", "--holds", "1"]) == 1
    assert "no run folder" in capsys.readouterr().err
