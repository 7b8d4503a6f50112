# ---------------------------------------------------------------------------
# kit.py                       PCell placement and wiring for drawn leaves
# ---------------------------------------------------------------------------
"""Places SG13_dev PCells one at a time and draws boxes, vias and labels, in um."""
import os
import sys

_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [_PY, os.path.join(_PY, "pycell4klayout-api", "source", "python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev

# GDS layer numbers of IHP SG13G2 (libs.tech/klayout/tech/sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
# Port labels: text on the metal's pin purpose (datatype 25)
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
         "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}


def um(v):
    """Micrometres to database units (1 nm)."""
    return int(round(v * 1000))


class Cell:
    """One drawn leaf: a top cell, PCell placement, boxes, vias and labels."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.ly.layer(*LAYERS[name])

    def place(self, pcell, params, x, y, rot=0, mirror=False):
        """One kit PCell at (x, y); rot in quarter turns. Returns its bbox (um)."""
        c = self.ly.create_cell(pcell, "SG13_dev", params)
        if c is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}")
        t = db.Trans(rot, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(c.cell_index(), t))
        return c.bbox().transformed(t).to_dtype(self.ly.dbu)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def via(self, bottom, top, x, y, rows=1, cols=1):
        """A kit via_stack centred on (x, y), from layer bottom up to layer top."""
        return self.place("via_stack", {"b_layer": bottom, "t_layer": top,
                                        "vn_rows": rows, "vn_columns": cols,
                                        "vt1_rows": rows, "vt1_columns": cols},
                          x, y)

    def label(self, layer, text, x, y):
        """A port label: text on the pin purpose of a metal, over drawn metal."""
        self.top.shapes(self.ly.layer(*LABEL[layer])).insert(
            db.Text(text, db.Trans(um(x), um(y))))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)


def png(gds, out, width=800, height=600):
    """A picture of the top cell of a GDS with the kit's layer colours."""
    import klayout.lay as lay
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                       "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)
