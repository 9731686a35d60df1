"""Transients for the tests of the distortion post scripts"""

import math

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
