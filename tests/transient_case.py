"""Transients for the tests of the post scripts"""

import math
import re

import numpy as np


def simulator_grid(frequency, periods, points):
    """A time grid that is finer near the peaks, as a simulator's is."""
    phase = np.linspace(0, periods, periods * points + 1)
    return (phase + 0.1 / (2 * math.pi) * np.sin(4 * math.pi * phase) / points) / frequency


def write_raw(path, time, vectors):
    """An ASCII ngspice raw file of a transient."""
    names = ["time"] + list(vectors)
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'current'}" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [time] + list(vectors.values())
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.17e}")
        lines += [f"\t{column[point]:.17e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    print(f"raw: {len(time)} points of {', '.join(names)} -> {path}")


def ramp(time, start, old, new, seconds):
    """A level that leaves `old` at `start` and reaches `new` linearly after `seconds`."""
    return old + (new - old) * np.clip((time - start) / seconds, 0, 1)


# post scripts on synthetic runs

def run_post(main, folder, capsys):
    """Exit status, figures, stdout and stderr of a post script's main on one folder."""
    written = capsys.readouterr().out
    code = main([str(folder)])
    out, err = capsys.readouterr()
    print(written + out + err)
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}, out, err


def fails(main, folder, capsys, says):
    """Check that the post script fails on the folder with one error line that says so."""
    code, _, out, err = run_post(main, folder, capsys)
    assert code == 1
    assert out == "", "a failed post must print no figure"
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and says in lines[0], err


# each way spoil spoils a raw file, and what the error says
BAD_RAW = [
    ("missing", "cannot read"),
    ("empty", "is empty"),
    ("garbled", "garbled header line"),
    ("truncated", "truncated"),
    ("number", "not a real number"),
    ("word", "not a real number"),
]


def spoil(path, how):
    """Spoil an ASCII raw file in one of the ways of BAD_RAW."""
    data = path.read_bytes()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_bytes(b"")
    elif how == "garbled":
        path.write_bytes(b"not a raw file\n\x00\x01\x02")
    elif how == "truncated":
        path.write_bytes(data[:len(data) // 2])
    elif how in ("number", "word"):
        header, values = data.split(b"Values:\n", 1)
        bad = b"\t1.0x" if how == "number" else b"\tnot"
        path.write_bytes(header + b"Values:\n" + re.sub(rb"\t[-+0-9.e]+", bad, values, count=1))
    else:
        raise ValueError(f"no way to spoil a raw file called {how!r}")
