"""Wall time of each bench from a sign-off's run folders"""

import os

import pytest

from drape.bench import times

START = 1_800_000_000


def make_run(spec, bench, run, seconds, post=None):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for name, offset in (("run.log.cmd", 0), ("run.log", seconds), ("post.log", post)):
        if offset is not None:
            (folder / name).write_text("")
            os.utime(folder / name, (START + offset, START + offset))
    return folder


@pytest.mark.parametrize("first, second", [(12.0, 30.0), (30.0, 12.0)])
def test_sum_and_longest(tmp_path, first, second):
    make_run(tmp_path, "hd3", "tt", first)
    make_run(tmp_path, "hd3", "ss_hot", second)
    make_run(tmp_path, "iq", "tt", 2.0)
    found = times.bench_times(tmp_path)
    print(found)
    assert found["hd3"]["runs"] == 2
    assert found["hd3"]["seconds"] == pytest.approx(42.0)
    assert found["hd3"]["longest"] == ("tt" if first > second else "ss_hot")
    assert found["hd3"]["longest_seconds"] == pytest.approx(30.0)
    assert found["iq"]["seconds"] == pytest.approx(2.0)


def test_post_script_counts(tmp_path):
    make_run(tmp_path, "loopgain", "tt", 10.0, post=14.0)
    found = times.bench_times(tmp_path)
    print(found)
    assert found["loopgain"]["seconds"] == pytest.approx(14.0)


@pytest.mark.parametrize("damage, says", [
    (lambda spec: (spec / "iq" / "tt" / "run.log").unlink(), "lacks"),
    (lambda spec: (spec / "iq" / "tt" / "run.log.cmd").unlink(), "lacks"),
    (lambda spec: (spec / "empty").mkdir(), "holds no run"),
    (lambda spec: os.utime(spec / "iq" / "tt" / "run.log", (START - 5, START - 5)), "ends before"),
])
def test_bad_folder_fails(tmp_path, capsys, damage, says):
    spec = tmp_path / "spec"
    make_run(spec, "iq", "tt", 3.0)
    damage(spec)
    assert times.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert says in error


def test_missing_folder_fails(tmp_path, capsys):
    assert times.main([str(tmp_path / "nothing")]) == 1
    assert "no folder" in capsys.readouterr().err
