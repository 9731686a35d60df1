"""Capacitor and resistor cases of the centroid and dummies tests"""

import json
from pathlib import Path

OUT = Path(__file__).resolve().parent


def r(value):
    return round(value, 3)


def write(cell, comment, shapes, labels, variants=None, bodies=None):
    text = '{\n "cell": "%s",\n "generated": "by tests/cases/checks/make_passive_cases.py",\n "comment": %s,\n' % (
        cell, json.dumps(comment))
    text += ' "shapes": [\n' + ",\n".join("  " + json.dumps(shape) for shape in shapes) + "\n ],\n"
    text += ' "labels": [\n' + ",\n".join("  " + json.dumps(label) for label in labels) + "\n ]"
    if variants:
        text += ',\n "variants": {\n' + ",\n".join(f"  {json.dumps(name)}: {json.dumps(variant)}"
                                                  for name, variant in variants.items()) + "\n }"
    if bodies:
        text += ',\n "bodies": ' + json.dumps(bodies)
    (OUT / f"{cell}.json").write_text(text + "\n}\n")
    print(f"{cell}: {len(shapes)} shapes, {len(labels)} labels, {len(variants or {})} variants")


def capacitors(cell, pattern, variants):
    # 4 x 4 um MIM units at a 6 um pitch over one Metal5 plate; A straps up to its track, B down to its own
    shapes, vias = [], {"A": [], "B": []}

    def box(layer, x0, y0, x1, y1):
        shapes.append([layer, r(x0), r(y0), r(x1), r(y1)])
        return len(shapes) - 1

    for slot, letter in enumerate(pattern):
        x = 6.0 * slot
        box("MIM", x, 0, x + 4, 4)
        vias[letter].append(box("Vmim", x + 1.5, 1.5, x + 2.5, 2.5))
        box("TopMetal1", x + 0.5, 0.5, x + 3.5, 3.5)
        if letter == "A":
            box("TopMetal1", x + 1.5, 3.5, x + 2.5, 7.5)
        else:
            box("TopMetal1", x + 1.5, -3.5, x + 2.5, 0.5)
    width = 6.0 * len(pattern) - 2
    box("TopMetal1", -1, 6.5, width + 1, 7.5)
    box("TopMetal1", -1, -3.5, width + 1, -2.5)
    box("Metal5", -1, -1, width + 1, 5)
    labels = [["TopMetal1.text", "PLUS_A", -0.5, 7.0], ["TopMetal1.text", "PLUS_B", -0.5, -3.0],
              ["Metal5.text", "MINUS", r(width + 0.5), 4.5]]
    edits = {name: variant(vias, len(shapes)) for name, variant in variants.items()}
    write(cell, f"two capacitors {' '.join(pattern)} in a row, PLUS_A above and PLUS_B below", shapes, labels, edits)


def resistor_row(terminals, bottom_tracks, top_tracks):
    """Bodies of 0.5 x 5 um at a 2 um pitch; each head has a Metal1 stub that crosses the Metal2 tracks
    and a Via1 onto one of them. The tap strip below ties B to both B tracks on the left."""
    shapes, index = [], {}

    def box(layer, x0, y0, x1, y1):
        shapes.append([layer, r(x0), r(y0), r(x1), r(y1)])
        return len(shapes) - 1

    for number, (low, high) in enumerate(terminals):
        x = 2.0 * number
        index[number, "body"] = box("PolyRes", x, 0, x + 0.5, 5)
        index[number, "bottom head"] = box("GatPoly", x, -0.6, x + 0.5, 0)
        box("Cont", x + 0.17, -0.43, x + 0.33, -0.27)
        box("Metal1", x + 0.1, -3.65, x + 0.4, -0.2)
        index[number, "bottom via"] = box("Via1", x + 0.15, bottom_tracks[low] - 0.1, x + 0.35, bottom_tracks[low] + 0.1)
        index[number, "top head"] = box("GatPoly", x, 5, x + 0.5, 5.6)
        box("Cont", x + 0.17, 5.27, x + 0.33, 5.43)
        box("Metal1", x + 0.1, 5.2, x + 0.4, 8.65)
        index[number, "top via"] = box("Via1", x + 0.15, top_tracks[high] - 0.1, x + 0.35, top_tracks[high] + 0.1)
    right = 2.0 * len(terminals) + 1.5
    box("SalBlock", -0.2, 0, right - 2.8, 5)
    for y in list(bottom_tracks.values()) + list(top_tracks.values()):
        box("Metal2", -1.5, y - 0.15, right, y + 0.15)

    # tap strip with B jumped to both B tracks on the left
    box("Activ", -1.5, -5.1, right, -4.5)
    box("pSD", -1.7, -5.3, right + 0.2, -4.3)
    box("Cont", -1.08, -4.88, -0.92, -4.72)
    box("Metal1", -1.5, -5.05, right, -4.55)
    box("Metal1", -1.15, -5.05, -0.85, top_tracks["B"] + 0.15)
    box("Via1", -1.1, bottom_tracks["B"] - 0.1, -0.9, bottom_tracks["B"] + 0.1)
    box("Via1", -1.1, top_tracks["B"] - 0.1, -0.9, top_tracks["B"] + 0.1)
    return shapes, index, box


def resistors(cell):
    # D R R D from P through n1 to N, with N joined across on the right
    bottom_tracks = {"P": -1.5, "N": -2.5, "B": -3.5}
    top_tracks = {"n1": 6.5, "B": 7.5, "N": 8.5}
    terminals = [("B", "B"), ("P", "n1"), ("N", "n1"), ("B", "B")]
    shapes, index, box = resistor_row(terminals, bottom_tracks, top_tracks)
    box("Metal1", 8.85, -2.65, 9.15, 8.65)
    box("Via1", 8.9, -2.6, 9.1, -2.4)
    box("Via1", 8.9, 8.4, 9.1, 8.6)
    labels = [["Metal1.text", "B", 4.0, -4.8], ["Metal2.text", "P", -1.3, -1.5], ["Metal2.text", "N", -1.3, -2.5]]

    # each variant edits the row and names what the check must report
    def moved(*moves):
        return [[index[number, part], 0, step, 0, step] for number, part, step in moves]

    body = "neither both terminals on the tap's net B nor shorted"
    variants = {
        "dummies": {},
        "right_end_on_p": {"moves": moved((3, "bottom via", 2.0)),
                           "violations": [f"resistor row 1: right end body at (6.250, 2.500) um has terminals B/P, {body}"]},
        "left_end_on_p": {"moves": moved((0, "bottom via", 2.0)),
                          "violations": [f"resistor row 1: left end body at (0.250, 2.500) um has terminals B/P, {body}"]},
        "right_end_shorted": {"moves": moved((3, "bottom via", 1.0), (3, "top via", 1.0))},
        "left_end_shorted": {"moves": moved((0, "bottom via", 1.0), (0, "top via", 1.0))},
        "right_end_open": {"drop": [index[3, "top head"]],
                           "violations": [f"resistor row 1: right end body at (6.250, 2.500) um has terminals B, {body}"]},
        "poly_under_body": {"add": [["GatPoly", 2.0, 2.0, 2.5, 3.0]],
                            "cannot_run": "GatPoly at \\(2.000, 2.000\\)-\\(2.500, 3.000\\) lies under the PolyRes body"},
        "no_bodies": {"drop": [index[number, "body"] for number in range(len(terminals))],
                      "cannot_run": "no GatPoly crosses device Activ and no PolyRes body is drawn"},
    }
    write(cell, "rppd bodies D R R D from P through n1 to N, dummies on B", shapes, labels, variants)


def resistor_pair(cell, pattern):
    # two resistors of parallel bodies between dummies on B, A from PA and B from PB, both to N
    bottom_tracks = {"PA": -1.5, "PB": -2.5, "B": -3.5}
    top_tracks = {"N": 6.5, "B": 7.5}
    terminals = [("B", "B")] + [("P" + letter, "N") for letter in pattern] + [("B", "B")]
    shapes, index, _ = resistor_row(terminals, bottom_tracks, top_tracks)
    labels = [["Metal1.text", "B", 4.0, -4.8], ["Metal2.text", "PA", -1.3, -1.5],
              ["Metal2.text", "PB", -1.3, -2.5], ["Metal2.text", "N", -1.3, 6.5]]
    bodies = {f"{letter}{pattern[:number].count(letter) + 1}":
              [index[number + 1, part] for part in ("body", "bottom head", "top head")]
              for number, letter in enumerate(pattern)}
    write(cell, f"two resistors D {' '.join(pattern)} D of parallel bodies from PA and PB to N", shapes, labels,
          bodies=bodies)


capacitors("cap_abba", "ABBA", {
    "plus_b_unlabelled": lambda vias, count: {"drop_labels": ["PLUS_B"], "cannot_run": "the GDS has no label PLUS_B"},
    "plus_b_open": lambda vias, count: {
        "drop": vias["B"],
        "violations": ["group 1: capacitor PLUS_B reaches no MIM over Metal5 in the GDS",
                       "group 1: 1 of 2 devices found, 2 or more are needed"]},
    "no_metal5": lambda vias, count: {
        "drop": [count - 1], "drop_labels": ["MINUS"],
        "violations": ["group 1: capacitor PLUS_A reaches no MIM over Metal5 in the GDS",
                       "group 1: capacitor PLUS_B reaches no MIM over Metal5 in the GDS",
                       "group 1: 0 of 2 devices found, 2 or more are needed"]},
})
capacitors("cap_aabb", "AABB", {})
resistors("rppd_row")
resistor_pair("res_abba", "ABBA")
resistor_pair("res_aabb", "AABB")
