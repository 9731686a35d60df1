"""AC runs for the tests of the rejection and noise benches"""

import numpy as np

from conftest import ROOT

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


# decks at tt

def bench_deck(path, header=TT_HEADER):
    """A bench deck with the models, netlist and corner put in after its title line."""
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* opamp_r2r "), f"{path.name} lacks its title line"
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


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
