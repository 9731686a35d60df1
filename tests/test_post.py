"""Run folder and printout shared by the post scripts"""

import sys

import pytest

from drape.bench import cmrr, distortion, gm_cm, hd3, loopgain, post, powerup, psrr, slew, steps


class RunError(ValueError):
    """A run that gives no figures."""


def recorder(found=None, error=None):
    """A measuring function that notes the folder it was given, then returns found or raises error."""
    seen = []

    def measure(folder):
        seen.append(folder)
        if error is not None:
            raise error
        return found if found is not None else {"figure_v": 1.5}

    return measure, seen


def run(capsys, measure, argv):
    code = post.main(measure, RunError, argv)
    out, err = capsys.readouterr()
    print(f"post {argv}: exit {code}, stdout {out.strip() or '(nothing)'}, stderr {err.strip() or '(nothing)'}")
    return code, out, err


# where the run folder comes from

def test_no_folder_fails(tmp_path, capsys, monkeypatch):
    # the command line and the current folder hold a folder each, and neither may be read
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["post", str(tmp_path)])
    monkeypatch.chdir(tmp_path)
    measure, seen = recorder()
    code, out, err = run(capsys, measure, [])
    assert code == 1 and out == "" and not seen
    assert err == "error: no run folder given and SIGNOFF_DIR is not set\n"


def test_empty_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "")
    measure, seen = recorder()
    code, _, err = run(capsys, measure, [])
    assert code == 1 and not seen and "SIGNOFF_DIR is not set" in err


def test_argument_wins_over_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "from_environment"))
    measure, seen = recorder()
    code, out, _ = run(capsys, measure, [str(tmp_path / "from_argument")])
    assert code == 0 and out == "figure_v = 1.5\n"
    assert seen == [tmp_path / "from_argument"]


def test_signoff_dir_without_argument(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure, seen = recorder()
    assert run(capsys, measure, [])[0] == 0
    assert seen == [tmp_path]


def test_command_line_when_no_list_is_given(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["post", str(tmp_path)])
    measure, seen = recorder()
    assert run(capsys, measure, None)[0] == 0
    assert seen == [tmp_path]


# printout and errors

def test_figures_in_order_and_format(tmp_path, capsys):
    measure, _ = recorder({"b_hz": 1.23456789e7, "a_db": -0.5, "c": 3})
    code, out, err = run(capsys, measure, [str(tmp_path)])
    assert code == 0 and err == ""
    assert out == "b_hz = 1.23457e+07\na_db = -0.5\nc = 3\n"


@pytest.mark.parametrize("error, says", [
    (RunError("the log names no run"), "error: the log names no run\n"),
    (RunError("first line\n  second line\n"), "error: first line second line\n"),
    (FileNotFoundError(2, "No such file or directory", "/run/run.log"),
     "error: cannot read /run/run.log: No such file or directory\n"),
], ids=["own_error", "several_lines", "unreadable"])
def test_error_is_one_line(tmp_path, capsys, error, says):
    measure, _ = recorder(error=error)
    code, out, err = run(capsys, measure, [str(tmp_path)])
    assert code == 1 and out == ""
    assert err == says


def test_other_errors_are_not_caught(tmp_path, capsys):
    measure, _ = recorder(error=KeyError("v(out)"))
    with pytest.raises(KeyError):
        post.main(measure, RunError, [str(tmp_path)])


# every post script

@pytest.mark.parametrize("module", [loopgain, gm_cm, powerup, hd3, psrr, cmrr, slew, steps],
                         ids=lambda module: module.__name__.split(".")[-1])
def test_every_script_refuses_no_folder(tmp_path, capsys, monkeypatch, module):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    code = module.main([])
    err = capsys.readouterr().err
    print(f"{module.__name__}: exit {code}, {err.strip()}")
    assert code == 1 and err == "error: no run folder given and SIGNOFF_DIR is not set\n"


def test_distortion_refuses_no_folder_as_a_usage_error(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    code = distortion.main(["im3"])
    err = capsys.readouterr().err
    print(f"drape.bench.distortion: exit {code}, {err.strip()}")
    assert code == 2 and err == "error: no run folder given and SIGNOFF_DIR is not set\n"
