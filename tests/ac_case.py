"""AC runs for the tests of the rejection and noise benches"""

import re

import numpy as np

from conftest import ROOT, run_deck

NETLIST = ROOT / "cells" / "opamp_r2r.spice"

# the bench's sweep: 10 points a decade from 10 Hz to 10 MHz
FREQUENCY = np.logspace(1, 7, 61)

TT_HEADER = [".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".include {NETLIST}", ".temp 27", ".param vdd=3.3"]

# two runs of one linear circuit at one operating point differ only by round-off and the finite inductor
# and capacitor of the broken loop (a coupling of about 1e-17 at 1 kHz), so 0.5 dB is ample and a factor
# of 2 (6 dB) fails
AGREEMENT_DB = 0.5


# synthetic runs

def write_raw(path, names, vectors, frequency=FREQUENCY):
    """An AC raw file as ngspice writes it: a text header, then complex doubles."""
    header = ["Title: * synthetic rejection run", "Date: none", "Command: ngspice-45", "Plotname: AC Analysis",
              "Flags: complex", f"No. Variables: {len(names) + 1}", f"No. Points: {len(frequency)}", "Variables:",
              "\t0\tfrequency\tfrequency grid=3"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, 1)]
    data = np.column_stack([np.asarray(frequency, dtype=complex)] + [np.asarray(v, dtype=complex) for v in vectors])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<c16").tobytes())


def signal_gain(frequency=FREQUENCY):
    """The buffer's closed-loop gain, a pole at 20 MHz."""
    return 1 / (1 + 1j * frequency / 20e6)


# post scripts on synthetic runs

def run_post(main, folder, capsys):
    """Exit status, figures, stdout and stderr of a post script's main on one folder."""
    code = main([str(folder)])
    out, err = capsys.readouterr()
    print(f"post: exit {code}, {out.strip() or '(nothing on stdout)'}; {err.strip() or '(nothing on stderr)'}")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    return code, figures, out, err


def fails(main, folder, capsys, says):
    """Check that the post script fails on the folder with one error line that says so."""
    code, figures, out, err = run_post(main, folder, capsys)
    assert code == 1
    assert out == "", "a failed post must print no figure"
    assert err.startswith("error: ") and err.count("\n") == 1, err
    assert says in err, err


# each way spoil_raw spoils a raw file, and what the error says, with {raw} for the file's name and {source}
# for its driven node
BAD_RAW = [
    ("missing", "{raw} is missing"),
    ("empty", "{raw} is empty or not a raw file"),
    ("garbled", "{raw} is empty or not a raw file"),
    ("binary_junk", "cannot read"),
    ("truncated", "cannot read"),
    ("nan", "not finite"),
    ("infinite", "not finite"),
    ("lacks_output", "lacks v(out)"),
    ("lacks_source", "lacks {source}"),
    ("one_point", "has vectors of lengths [1]"),
    ("no_1khz", "no point at 1000 Hz"),
    ("falling", "rising frequency"),
    ("undriven", "drove nothing"),
    ("zero_gain", "gain of exactly 0"),
]


def spoil_raw(path, how, source):
    """Spoil the raw file of a run that drives source, in one of the ways of BAD_RAW."""
    data = path.read_bytes()
    ones = np.ones(len(FREQUENCY))
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_bytes(b"")
    elif how == "garbled":
        path.write_bytes(b"not a raw file\n\x00\x01\x02")
    elif how == "binary_junk":
        path.write_bytes(b"\x89garbled\x00\x01" * 40)
    elif how == "truncated":
        path.write_bytes(data[:-100])
    elif how == "nan":
        write_raw(path, ["v(out)", source], [np.where(FREQUENCY > 5e3, np.nan, 1e-4), ones])
    elif how == "infinite":
        write_raw(path, ["v(out)", source], [np.full(len(FREQUENCY), np.inf), ones])
    elif how == "lacks_output":
        write_raw(path, [source], [ones])
    elif how == "lacks_source":
        write_raw(path, ["v(out)"], [ones * 1e-4])
    elif how == "one_point":
        write_raw(path, ["v(out)", source], [[1e-4], [1.0]], [1e3])
    elif how == "no_1khz":
        write_raw(path, ["v(out)", source], [ones * 1e-4, ones], np.logspace(1.05, 7.05, 61))
    elif how == "falling":
        write_raw(path, ["v(out)", source], [ones * 1e-4, ones], FREQUENCY[::-1])
    elif how == "undriven":
        write_raw(path, ["v(out)", source], [ones * 1e-4, np.zeros(len(FREQUENCY))])
    elif how == "zero_gain":
        write_raw(path, ["v(out)", source], [np.zeros(len(FREQUENCY)), ones])
    else:
        raise ValueError(f"no way to spoil a raw file called {how!r}")


# each way spoil_log spoils the log of a rejection bench
BAD_LOG = ["empty", "garbled", "lacks_run", "truncated", "repeated", "unknown", "other_bench"]


def spoil_log(folder, how, bench, runs):
    """Spoil the run.log of a rejection bench with runs "BENCH run NAME in FILE"; what the error must say.

    The hold lines stay in the log, so that the runs are what the post refuses.
    """
    path = folder / "run.log"
    log = path.read_text()
    holds = "".join(line for line in log.splitlines(keepends=True) if line.startswith("hold "))
    assert holds, f"{path} has no hold line"
    first, second, last = runs[0], runs[1], runs[-1]
    if how == "empty":
        log, says = holds, f"names no {bench} run {', '.join(runs)}"
    elif how == "garbled":
        log, says = holds + "\x00\x9f\x12garbled\xff\n" * 3, f"names no {bench} run {', '.join(runs)}"
    elif how == "lacks_run":
        log, says = log.replace(f"{bench} run {last} in {bench}_{last}.raw\n", ""), f"names no {bench} run {last}"
    elif how == "truncated":
        log, says = log.split(f"{bench} run {second}")[0], f"names no {bench} run {', '.join(runs[1:])}"
    elif how == "repeated":
        log, says = log + f"{bench} run {first} in {bench}_{first}.raw\n", f"the {first} run twice"
    elif how == "unknown":
        log, says = log + f"{bench} run spare in {bench}_spare.raw\n", "a run 'spare'"
    elif how == "other_bench":
        other = "cmrr" if bench == "psrr" else "psrr"
        log, says = log.replace(f"{bench} run", f"{other} run"), f"names no {bench} run {', '.join(runs)}"
    else:
        raise ValueError(f"no way to spoil a log called {how!r}")
    path.write_text(log)
    return says


# decks at tt

def bench_deck(path, header=TT_HEADER):
    """A bench deck with the models, netlist and corner put in after its title line."""
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* opamp_r2r "), f"{path.name} lacks its title line"
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def bench_figures(main, bench, folder, capsys):
    """The figures that a post script's main reads from a bench's run at tt in the folder."""
    (folder / "run.log").write_text(run_deck(folder, bench_deck(bench)))
    code, figures, _, err = run_post(main, folder, capsys)
    assert code == 0, err
    return figures


def open_loop_deck(title, control, header=TT_HEADER):
    """The buffer with its loop closed at DC alone: 1 GH from OUT to INN holds the operating point, and 1 F from
    INN to Vref grounds INN at 1 kHz, or moves it with the common mode where Vref is driven."""
    circuit = ["Vdd vdd 0 dc {vdd} ac 0", "Vss vss 0 dc 0 ac 0", "Vin inp 0 dc {vdd/2} ac 0",
               "Vref ref 0 dc 0 ac 0", "Lbreak out inn 1e9", "Cbreak inn ref 1",
               "Xop inp inn out vdd vss opamp_r2r", "Cload out 0 10p"]
    return "\n".join([f"* {title}", *header, *circuit, ".control", "set num_threads=1", *control, ".endc",
                      ".end"]) + "\n"


# the differential gain of the open loop at 1 kHz, kept in a variable across later analyses
DIFFERENTIAL_RUN = ["op", "let loop_dc_error = v(out) - v(inn)", "print loop_dc_error",
                    "alter Vin ac = 1", "ac lin 1 1k 1k", "let open_gain = mag(v(out) / v(inp))",
                    "let open_inn = mag(v(inn) / v(inp))", "print open_gain open_inn",
                    'set open_gain = "$&open_gain"', "alter Vin ac = 0"]
