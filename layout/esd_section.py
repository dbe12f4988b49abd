"""One section of the distributed ESD line: a gate-off sg13_hv NMOS array
(drain-substrate diode, IO to VSS) in a ptap ring and a gate-off sg13_hv
PMOS array (drain-N-well diode, IO to VDD) in an ntap ring, with the IO bus
between them.  esd_sec1.py and esd_sec2.py call draw() with their counts.

Each finger pair is two nmosHV (pmosHV) PCells of ng=1, w = w/2 each, the
second mirrored, around one drain stripe of width `drain_w`: drawn like
the schematic's ng=2 device (ad = drain_w x w/2, pd = 2 (w/2 + drain_w),
two outer 0.34 um sources).  The kit's own ng=2 PCell has a fixed 0.38 um
inner diffusion, so the wider stripe is drawn between two halves.  The
pairs are separate islands, so every pair has the junction the schematic
gives it.  Gate and source of every finger sit on the rail: gate poly is
joined by a poly bar on the outer side and contacted under the source
straps, which run on Metal1 into the ring.  The drains are strapped on
Metal1 and Metal2 (via1 along the whole stripe) and run on Metal2 to the
IO bus between the two arrays (Metal2 and Metal3).
"""
import common as C

RING_W = 1.0        # ring width (ntap1 1 um wide: NBL.a)
RING_GAP = 1.0      # array (Activ, poly) to ring's inner edge
PAIR_GAP = 0.6      # Activ space between pair islands (>= 0.21)
BUS_H = 3.0         # height of the IO bus (Metal2 and Metal3)
BUS_GAP = 0.6       # ring to IO bus
SRC = 0.34          # outer source diffusion of the PCell (cont 0.16 + 0.07 + 0.11)


def ring_len(x):
    """Smallest ring length >= x whose tap contacts fall on one grid
    (0.32 + 0.34 n): the four ptap1/ntap1 bars of a ring overlap at the
    corners, where their contacts then coincide."""
    n = 0
    while 0.32 + 0.34 * n < x - 1e-9:
        n += 1
    return round(0.32 + 0.34 * n, 3)


def _array(c, kind, pairs, w, l, drain_w, y0, bar_up):
    """A row of finger pairs with its Activ from y0 to y0 + w/2, centred on
    x = 0.  bar_up: the gate bar (and the source straps) above the array,
    else below.  Returns (xmin, xmax, ymin, ymax) of the drawn devices and
    the list of drain stripes (x1, x2)."""
    wh = w / 2
    if drain_w < 0.38 - 1e-9 or (0.38 + 1e-9 < drain_w < 0.72 - 1e-9):
        raise ValueError("drain_w: 0.38 (one contact column) or >= 0.72 (two or more)")
    half = c.pcell(kind, {"w": f"{wh:g}u", "l": f"{l:g}u", "ng": "1"})
    # contact rows of the PCell's drain column (reused for added columns)
    conts = [s.dbbox() for s in half.shapes(c.layer("Cont")).each()]
    dcol = max(b.left for b in conts)
    rows = sorted(b.bottom for b in conts if abs(b.left - dcol) < 1e-6)
    pair_w = 2 * SRC + 2 * l + drain_w
    total = pairs * pair_w + (pairs - 1) * PAIR_GAP
    x = -total / 2
    drains = []
    gates = []
    for _ in range(pairs):
        xr = x + pair_w
        c.place(half, x, y0)                         # S G D
        c.place(half, xr, y0, mirror=True, rot=2)    # D G S (mirrored in x)
        d1, d2 = x + SRC + l, x + SRC + l + drain_w
        drains.append((d1, d2))
        gates += [(x + SRC, x + SRC + l), (d2, d2 + l)]
        c.box("Activ", d1, y0, d2, y0 + wh)
        # contact columns: the two PCells' at d1+0.11 and d2-0.27, more between
        xc = d1 + 0.11 + 0.34
        while xc + 0.16 + 0.18 <= d2 - 0.27 + 1e-9:
            for yb in rows:
                c.box("Cont", xc, y0 + yb, xc + 0.16, y0 + yb + 0.16)
            xc += 0.34
        c.box("Metal1", d1 + 0.11, y0, d2 - 0.11, y0 + wh)
        x = xr + PAIR_GAP
    xmin, xmax = -total / 2, total / 2
    # source straps on Metal1: outer columns, joined across each gap
    ext = 1.0 + RING_GAP + 0.48  # past the gate bar into the ring
    ys1, ys2 = (y0, y0 + wh + ext) if bar_up else (y0 - ext, y0 + wh)
    x = xmin
    straps = [(xmin + 0.07, xmin + 0.23)]
    for i in range(pairs - 1):
        xr = x + pair_w
        straps.append((xr - 0.23, xr + PAIR_GAP + 0.23))
        x = xr + PAIR_GAP
    straps.append((xmax - 0.23, xmax - 0.07))
    for a, b in straps:
        c.box("Metal1", a, ys1, b, ys2)
    # gate bar: gate poly ends at 0.18 past the Activ; the bar is 0.30 high
    if bar_up:
        by1, by2 = y0 + wh + 0.18, y0 + wh + 0.48
    else:
        by1, by2 = y0 - 0.48, y0 - 0.18
    c.box("GatPoly", xmin - 0.1, by1, xmax + 0.1, by2)
    for a, b in straps:           # one contact under each source strap
        xm = (a + b) / 2
        c.box("Cont", xm - 0.08, by1 + 0.07, xm + 0.08, by1 + 0.23)
    # thick gate oxide over the whole array and its bar
    m = 0.62
    c.box("ThickGateOx", xmin - m, min(y0, by1) - m, xmax + m, max(y0 + wh, by2) + m)
    if kind == "pmosHV":
        c.box("pSD", xmin - 0.18, y0 - 0.4, xmax + 0.18, y0 + wh + 0.4)
    return (xmin, min(y0, by1), xmax, max(y0 + wh, by2)), drains


def _ring(c, tap, x1, y1, x2, y2):
    """A guard ring of four tap PCells (ptap1 or ntap1) whose inner edge
    clears the box (x1, y1, x2, y2) by RING_GAP.  Returns the outer box."""
    W = ring_len(x2 - x1 + 2 * (RING_GAP + RING_W))
    H = ring_len(y2 - y1 + 2 * (RING_GAP + RING_W))
    X0 = round((x1 + x2) / 2 - W / 2, 3)
    Y0 = round((y1 + y2) / 2 - H / 2, 3)
    s = f"{RING_W:g}u"
    horiz = c.pcell(tap, {"w": f"{W:g}u", "l": s})
    vert = c.pcell(tap, {"w": s, "l": f"{H:g}u"})
    c.place(horiz, X0, Y0)
    c.place(horiz, X0, Y0 + H - RING_W)
    c.place(vert, X0, Y0)
    c.place(vert, X0 + W - RING_W, Y0)
    return X0, Y0, X0 + W, Y0 + H


def draw(name, n_pairs, p_pairs, drain_w, w=10.0, ln=0.45, lp=0.4):
    c = C.Cell(name)
    wh = w / 2
    # NMOS array: gate bar and source straps below (to VSS), drains up.
    yn = 0.0
    nbox, ndrains = _array(c, "nmosHV", n_pairs, w, ln, drain_w, yn, bar_up=False)
    nring = _ring(c, "ptap1", *nbox)
    # IO bus above the NMOS ring
    bus_y1 = nring[3] + BUS_GAP
    bus_y2 = bus_y1 + BUS_H
    # PMOS array above the bus, mirrored: drains down, gate bar up (to VDD)
    pring_in = bus_y2 + BUS_GAP + RING_W + RING_GAP      # inner edge of its ring
    yp = pring_in  # Activ starts right at the ring's clearance (no bar below)
    pbox, pdrains = _array(c, "pmosHV", p_pairs, w, lp, drain_w, yp, bar_up=True)
    pring = _ring(c, "ntap1", *pbox)
    # one N-well over the PMOS array and its ring
    c.box("NWell", pring[0] - 0.24, pring[1] - 0.24, pring[2] + 0.24, pring[3] + 0.24)
    # IO bus, Metal2 and Metal3, as wide as the wider array's drains
    bx1 = min(ndrains[0][0], pdrains[0][0]) - 0.5
    bx2 = max(ndrains[-1][1], pdrains[-1][1]) + 0.5
    c.via_stack("Metal2", "Metal3", bx1, bus_y1, bx2, bus_y2)
    # drain straps: via1 along each stripe, Metal2 from the stripe to the bus
    for (d1, d2) in ndrains:
        c.via_stack("Metal1", "Metal2", d1 + 0.11, yn, d2 - 0.11, yn + wh)
        c.box("Metal2", d1 + 0.06, yn, d2 - 0.06, bus_y1 + 0.5)
    for (d1, d2) in pdrains:
        c.via_stack("Metal1", "Metal2", d1 + 0.11, yp, d2 - 0.11, yp + wh)
        c.box("Metal2", d1 + 0.06, bus_y2 - 0.5, d2 - 0.06, yp + wh)
    # ports on metal: IO on the bus, VSS on the ptap ring, VDD on the ntap ring
    c.label("Metal2", "IO", (bx1 + bx2) / 2, (bus_y1 + bus_y2) / 2, w=1.0, h=1.0)
    c.label("Metal1", "VSS", (nring[0] + nring[2]) / 2, nring[1] + RING_W / 2)
    c.label("Metal1", "VDD", (pring[0] + pring[2]) / 2, pring[3] - RING_W / 2)
    c.write(C.out_path(name))
    return c
