"""Shared set-up for the layout scripts: the kit's PCell library (SG13_dev),
the layers by name, and a few drawing helpers (boxes, via stacks, labels).

Run a script with `klayout -zz -r layout/CELL.py` and KLAYOUT_PATH set to the
kit's klayout folder (the Makefile's `layout` target does).  Units: um.
"""
import os
import sys

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
_KL = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")
for p in (_KL, os.path.join(_KL, "pycell4klayout-api", "source", "python")):
    if p not in sys.path:
        sys.path.insert(0, p)

import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LIB = "SG13_dev"

# GDS layer/datatype of the kit (sg13g2.lyp): drawing, pin and text.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "TEXT": (63, 0),
}


class Cell:
    """A top cell being drawn: PCell placement, boxes, vias and labels."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self._lay = {}

    def layer(self, name):
        if name not in self._lay:
            ln, dt = LAYERS[name]
            self._lay[name] = self.layout.layer(ln, dt)
        return self._lay[name]

    def pcell(self, pname, params):
        """A kit PCell variant (a new layout cell), parameters as strings."""
        c = self.layout.create_cell(pname, LIB, params)
        if c is None:
            raise RuntimeError(f"no PCell {pname} in {LIB}")
        return c

    def place(self, cell, x, y, rot=0, mirror=False):
        x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005   # 5 nm grid
        t = pya.DTrans(rot, mirror, x, y)
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), t))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y, w=0.5, h=0.5):
        """A port: a pin box and a text on the given metal ('Metal1'...)."""
        self.box(metal + ".pin", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.top.shapes(self.layer(metal + ".text")).insert(
            pya.DText(text, pya.DTrans(x, y)))

    def via_stack(self, bottom, top, x1, y1, x2, y2, cols=None, rows=None):
        """A via_stack PCell from metal `bottom` to `top` (e.g. 'Metal1',
        'Metal3') centred in the box, as many vias as fit (or cols x rows);
        both metals span the box.  To TopMetal1: one TopVia1, and the
        box must be at least 1.64 um (TM1.a)."""
        w, h = x2 - x1, y2 - y1
        p = {"b_layer": bottom, "t_layer": top,
             "vn_columns": cols or _fit(w), "vn_rows": rows or _fit(h)}
        if top == "TopMetal1":
            p.update(vn_columns=cols or 2, vn_rows=rows or 2)
        v = self.pcell("via_stack", p)
        bb = v.dbbox()
        self.place(v, (x1 + x2) / 2 - bb.center().x, (y1 + y2) / 2 - bb.center().y)
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        for m in metals[metals.index(bottom):metals.index(top) + 1]:
            if m in ("Metal5", "TopMetal1") and m != top and m != bottom:
                continue   # the PCell's own pads there (TopVia1 needs its own sizes)
            self.box(m, x1, y1, x2, y2)

    def mos(self, kind, w, l, ng, x, y, bar="below", tap=None, bus_h=1.0):
        """A multi-finger nmosHV/pmosHV PCell with its Activ at (x, y), strapped:
        every gate joined by a poly bar on the `bar` side ('below' or
        'above'), contacted to a Metal1 bar; the sources (outer and every
        second strip) run on Metal1 to a bus on the other side, where a
        tap PCell (ptap1 or ntap1, 1 um) lies under it; the drains get
        via1 along the strip and run on Metal2 past the gate bar to a
        Metal2 bus.  Returns dict of boxes: gate (Metal1), source (Metal1),
        drain (Metal2), each (x1, y1, x2, y2), and the device's extent."""
        wf = w / ng
        cell = self.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        self.place(cell, x, y)
        strips = sorted(s.dbbox().left for s in cell.shapes(self.layer("Metal1")).each())
        strips = [x + a for a in strips]
        xa, xb = strips[0], strips[-1] + 0.16        # outer metal edges
        yt = y + wf
        up = bar == "above"
        sgn = 1 if up else -1
        edge_bar, edge_src = (yt, y) if up else (y, yt)

        def span(a, b):
            return (min(a, b), max(a, b))
        # gate poly bar, 0.52 high, from the poly ends (0.18 past Activ)
        pb = span(edge_bar + sgn * 0.18, edge_bar + sgn * 0.70)
        self.box("GatPoly", xa + 0.2, pb[0], xb - 0.2, pb[1])
        cy = span(edge_bar + sgn * 0.46, edge_bar + sgn * 0.62)
        xc = xa + 0.5
        while xc + 0.16 <= xb - 0.5:
            self.box("Cont", xc, cy[0], xc + 0.16, cy[1])
            xc += 0.5
        gm = span(edge_bar + sgn * 0.41, edge_bar + sgn * 0.67)
        self.box("Metal1", xa + 0.2, gm[0], xb - 0.2, gm[1])
        tg = 0.62 if kind == "pmosHV" else 0.34
        self.box("ThickGateOx", x + cell.dbbox().left, min(pb[0], y) - tg,
                 x + cell.dbbox().right, max(pb[1], yt) + tg)
        # drains: widened Metal1, via1, Metal2 to the bus past the gate bar
        db = span(edge_bar + sgn * 1.1, edge_bar + sgn * (1.1 + bus_h))
        for i, a in enumerate(strips):
            if i % 2 == 0:
                continue
            m = a + 0.08
            self.via_stack("Metal1", "Metal2", m - 0.145, y, m + 0.145, yt, cols=1)
            d = span(edge_src, db[0] if up else db[1])
            self.box("Metal2", m - 0.145, d[0], m + 0.145, d[1])
        self.box("Metal2", xa, db[0], xb, db[1])
        # sources: Metal1 on to the bus over the tap, 1 um past the Activ
        sb = span(edge_src - sgn * 1.0, edge_src - sgn * 2.0)
        for i, a in enumerate(strips):
            if i % 2 == 1:
                continue
            s = span(edge_src, (sb[0] + sb[1]) / 2)
            self.box("Metal1", a, s[0], a + 0.16, s[1])
        L = round(xb - xa, 3)
        tcell = self.pcell(tap or ("ntap1" if kind == "pmosHV" else "ptap1"),
                           {"w": f"{L:g}u", "l": "1u"})
        self.place(tcell, xa, sb[0])
        self.box("Metal1", xa, sb[0] + 0.03, xb, sb[1] - 0.03)
        bb = cell.dbbox()
        if kind == "pmosHV":
            self.box("NWell", x + bb.left, min(sb[0], pb[0]) - 0.62, x + bb.right,
                     max(sb[1], pb[1]) + 0.62)
        return {"gate": (xa + 0.2, gm[0], xb - 0.2, gm[1]),
                "source": (xa, sb[0] + 0.03, xb, sb[1] - 0.03),
                "drain": (xa, db[0], xb, db[1]),
                "extent": (x - 0.62, min(sb[0], db[0]) - 0.62, xb + 0.62, max(sb[1], db[1]) + 0.62)}

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        # Keep the PCells' variants as plain cells in the GDS.
        self.layout.write(path)


def _fit(span, pitch=0.41, size=0.19, enc=0.06):
    """How many vias of one pitch fit in a span with their enclosure."""
    n = int((span - 2 * enc - size) / pitch + 1e-6) + 1
    return max(n, 1)


def out_path(cell):
    return os.path.join(os.environ.get("GDS_DIR", "build/gds"), cell + ".gds")
