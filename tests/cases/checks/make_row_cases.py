"""Row cases of the centroid and dummies tests"""

import json
from pathlib import Path

OUT = Path(__file__).resolve().parent

def r(value):
    return round(value, 3)

def case(cell, slots, units, gate_tracks, diff_tracks, link=None):
    # nets of the fingers and of the diffusion pieces
    gates, diffusion = [], ["S"]
    for slot in slots:
        if slot == "D":
            gates.append("B"); diffusion.append("S")
        else:
            gate, drain = units[slot]
            gates += [gate, gate]; diffusion += [drain, "S"]
    n = len(gates)
    width = 1.5 * n + 1.0
    shapes = []
    def box(layer, x0, y0, x1, y1):
        shapes.append([layer, r(x0), r(y0), r(x1), r(y1)])
    for i, net in enumerate(gates):
        x = 1.25 + 1.5 * i
        box("Activ", 1.5 * i, 0, 1.5 * i + 2.5, 2)
        box("GatPoly", x - 0.25, -0.3, x + 0.25, 3.0)
        box("Cont", x - 0.08, 2.52, x + 0.08, 2.68)
        box("Metal1", x - 0.15, 2.45, x + 0.15, 7.15)
        box("Via1", x - 0.1, gate_tracks[net] - 0.1, x + 0.1, gate_tracks[net] + 0.1)
    for j, net in enumerate(diffusion):
        x = 0.5 + 1.5 * j
        box("Cont", x - 0.08, 0.92, x + 0.08, 1.08)
        box("Metal1", x - 0.15, -3.15, x + 0.15, 1.2)
        box("Via1", x - 0.1, diff_tracks[net] - 0.1, x + 0.1, diff_tracks[net] + 0.1)
    for y in sorted(set(gate_tracks.values()) | set(diff_tracks.values())):
        box("Metal2", -2.5, y - 0.15, width + 1.5, y + 0.15)
    # tap strip, B jumper on the left, S jumper on the right
    box("Activ", -1.5, -4.6, width + 1.5, -4.0)
    box("pSD", -1.7, -4.8, width + 1.7, -3.8)
    box("Cont", -1.08, -4.38, -0.92, -4.22)
    box("Metal1", -1.5, -4.55, width + 1.5, -4.05)
    box("Metal1", -1.15, -4.55, -0.85, gate_tracks["B"] + 0.15)
    box("Via1", -1.1, gate_tracks["B"] - 0.1, -0.9, gate_tracks["B"] + 0.1)
    box("Metal1", width + 0.85, diff_tracks["S"] - 0.15, width + 1.15, gate_tracks["S"] + 0.15)
    box("Via1", width + 0.9, diff_tracks["S"] - 0.1, width + 1.1, diff_tracks["S"] + 0.1)
    box("Via1", width + 0.9, gate_tracks["S"] - 0.1, width + 1.1, gate_tracks["S"] + 0.1)
    if link:
        low, high = diff_tracks[link], gate_tracks[link]
        box("Metal1", -2.15, low - 0.15, -1.85, high + 0.15)
        box("Via1", -2.1, low - 0.1, -1.9, low + 0.1)
        box("Via1", -2.1, high - 0.1, -1.9, high + 0.1)
    labels = [["Metal1.text", "B", r(width / 2), -4.3]]
    named = {net: y for net, y in list(diff_tracks.items()) + list(gate_tracks.items()) if net not in ("B",)}
    for net, y in sorted(named.items()):
        labels.append(["Metal2.text", net, -2.3, r(y)])
    text = '{\n "cell": "%s",\n "generated": "by tests/cases/checks/make_row_cases.py",\n "pattern": "%s",\n "shapes": [\n' % (
        cell, " ".join(slots))
    text += ",\n".join("  " + json.dumps(s) for s in shapes)
    text += '\n ],\n "labels": [\n' + ",\n".join("  " + json.dumps(l) for l in labels) + "\n ]\n}\n"
    (OUT / f"{cell}.json").write_text(text)
    print(cell, len(shapes), "shapes", len(labels), "labels", "gates", gates, "diffusion", diffusion)

PAIR_GATES = {"G1": 4, "G2": 5, "B": 6, "S": 7}
PAIR_DIFF = {"S": -1, "D1": -2, "D2": -3}
PAIR = {"A": ("G1", "D1"), "B": ("G2", "D2")}
case("row_abba", "D A B B A D".split(), PAIR, PAIR_GATES, PAIR_DIFF)
case("row_one_side", "D A D D A D".split(), PAIR, PAIR_GATES, PAIR_DIFF)
MIRROR_GATES = {"IN": 4, "B": 6, "S": 7}
MIRROR_DIFF = {"S": -1, "IN": -2, "OUT": -3}
MIRROR = {"A": ("IN", "IN"), "B": ("IN", "OUT")}
case("row_mirror", "D B A B D".split(), MIRROR, MIRROR_GATES, MIRROR_DIFF, link="IN")
case("row_mirror_offcentre", "D B A B B D".split(), MIRROR, MIRROR_GATES, MIRROR_DIFF, link="IN")
