"""GDS reading for the layout checks"""

from pathlib import Path

import klayout.db as db

# GDS layer and datatype of the drawing and label layers that the checks read
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.text": (50, 25),
    "HeatRes": (52, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.text": (134, 25),
}


class CheckError(Exception):
    """A check cannot run: a missing, empty or unreadable GDS, or a layout without what the check needs."""


class Gds:
    """The top cell of one GDS file, flattened on demand by layer name."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such GDS file")
        if path.stat().st_size == 0:
            raise CheckError(f"{path}: the file is empty")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot be read as GDS: {str(error).splitlines()[0]}") from None

        # the file must hold one top cell with shapes in it
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path}: {len(tops)} top cells ({names}), not 1")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise CheckError(f"{path}: top cell {self.top.name} holds no shape")
        self.dbu = self.layout.dbu

    @property
    def name(self):
        return self.top.name

    def layer_index(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.find_layer(layer, datatype)

    def region(self, name):
        """Merged polygons of a drawing layer over the whole hierarchy; empty when the layer is absent."""
        index = self.layer_index(name)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def texts(self, name):
        """(string, x, y) in um of every label on a text layer."""
        index = self.layer_index(name)
        if index is None:
            return []
        found = []
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.x * self.dbu, text.y * self.dbu))
            shapes.next()
        return found

    def um(self, value):
        return value * self.dbu

    def where(self, box):
        """A box in um for a message."""
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})-({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f})"
