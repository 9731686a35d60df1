"""Layout cases for the check tests"""

import json
from pathlib import Path

import klayout.db as db

from drape.checks.gds import LAYERS

CASES = Path(__file__).resolve().parent / "cases" / "checks"


def load_case(name):
    """A case of tests/cases/checks: a cell name, boxes and labels in um."""
    return json.loads((CASES / f"{name}.json").read_text())


def write_gds(case, path, moves=()):
    """Write a case as GDS; each move is (shape index, dx, dy, dx1, dy1) in um added to a box's corners."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    boxes = [list(shape) for shape in case["shapes"]]
    for index, *delta in moves:
        boxes[index][1:5] = [value + step for value, step in zip(boxes[index][1:5], delta)]

    # draw the boxes and the labels
    for layer, x0, y0, x1, y1 in boxes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    for layer, text, x, y in case.get("labels", []):
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    print(f"case {case['cell']}: {len(boxes)} boxes, {len(case.get('labels', []))} labels -> {path}")
    return path


def write_variant(name, variant, folder):
    """Write one variant of a case: shapes dropped, added or moved and labels dropped."""
    case = load_case(name)
    change = case["variants"][variant]
    drop, add, moves = change.get("drop", []), change.get("add", []), change.get("moves", [])
    assert not (drop and moves), "a variant either drops or moves shapes, since a drop renumbers them"
    shapes = [shape for index, shape in enumerate(case["shapes"]) if index not in drop] + add
    labels = [label for label in case["labels"] if label[1] not in change.get("drop_labels", [])]
    return write_gds(dict(case, shapes=shapes, labels=labels), folder / f"{name}_{variant}.gds", moves)


def cannot_run_input(kind, folder, whole_case):
    """A GDS that no check can read: missing, empty, junk, cut short (from a case) or without Activ."""
    path = folder / f"{kind}.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "junk":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout " * 16)
    elif kind == "truncated":
        whole = write_gds(load_case(whole_case), folder / "whole.gds")
        path.write_bytes(whole.read_bytes()[:300])
    elif kind == "no_activ":
        write_gds(load_case("ring_no_activ"), path)
    return path
