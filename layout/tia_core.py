"""tia_core: the npn13G2 shunt-feedback TIA with its follower (schematic
cells/tia_core.sch), drawn with the kit's PCells.

Floor plan, bottom to top: MT (the TAP sink) with its ptap bus (VSS) and
its drain bus, which is the TAP trunk (Metal2); the input row right under
Q1's base strip: R_IN, RF and C_F (TIA_IN is three short Metal1 straps
into the base strip); the HBT row Q1 | Q1C | Q2, side by side, C1 and X
each joined in the gap between two HBTs; MB (the bleed into C1) above Q1
with its ntap bus (VDD), R_MBD on its right and C_MBD above it (C1 runs
to R_MBD under MB's drain bus on Metal2, and from there on TopMetal1 to
C_MBD's upper plate); RC above the second gap, RC2 above Q2, R_LS on
the end of the TAP trunk; CC2 above, CLS (the level-shift bypass) on the
right.
Ports are labelled on metal: IN, OUT, FB, VDD, VSS, VBCAS, VBN, VBP.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

# R_IN is sized with the ESD line: keep it here, in um (schematic RIN).
RIN_W = 10.0
RIN_L = 0.5
# The rest as the schematic gives it (um).
RF_W, RF_L = 1.0, 3.8          # feedback resistor (rppd)
CF_W = 2.6                     # feedback capacitor (cmim, square)
RC_W, RC_L = 4.0, 4.0          # collector load of the cascode (rppd)
RC2_W, RC2_L = 4.0, 2.6        # Q2's collector drop (rppd)
RLS_W, RLS_L = 4.0, 2.2        # level shift (rppd)
CC2_W = 30.0                   # Q2's collector decoupling (cmim)
CLS_W, CLS_N = 74.0, 3         # level-shift bypass: 3 cmim in a row, 24.8 pF
                               # (the kit allows 5625 um2 a MIM device)
NX = 8                         # emitters of Q1 and Q1C
NX2 = 6                        # emitters of Q2 (the follower)
MB_W, MB_L, MB_NG = 300.0, 0.5, 30   # bleed (pmosHV)
MT_W, MT_L, MT_NG = 400.0, 1.0, 40   # TAP sink (nmosHV)
RMBD_W, RMBD_L = 4.0, 4.5      # MB's drain resistor (rppd), right of MB
CMBD_W = 18.2                  # its bypass (cmim, square, 0.5 pF), above MB

c = C.Cell("tia_core")

# npn13G2 (Nx = 8) pins relative to its origin: C and B on Metal1, E on Metal2
NB = (-3.35, -3.33, 16.3, 3.78)          # extent of the PCell
E_Y = (-0.785, 0.77)
C_Y = (1.02, 1.46)
B_Y = (-1.26, -1.02)
E_X = (-0.925, 13.875)
# the same for Q2's Nx = 6 (1.85 um an emitter shorter, to the right)
NB2 = (-3.35, -3.33, 12.6, 3.78)
E_X2 = (-0.925, 10.175)


def rppd(w, l, x, y):
    """An rppd at (x, y) (body from y to y + l); returns its terminals'
    Metal1 boxes (bottom, top)."""
    cell = c.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
    c.place(cell, x, y)
    return ((x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
            (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43))


def cmim(w, x, y):
    """A square cmim with its MIM from (x, y); returns (Metal5 plate,
    TopMetal1 plate) boxes."""
    cell = c.pcell("cmim", {"w": f"{w:g}u", "l": f"{w:g}u"})
    c.place(cell, x, y)
    m5 = [s.dbbox() for s in cell.shapes(c.layer("Metal5")).each()][0]
    tm = [s.dbbox() for s in cell.shapes(c.layer("TopMetal1")).each()][0]
    return ((x + m5.left, y + m5.bottom, x + m5.right, y + m5.top),
            (x + tm.left, y + tm.bottom, x + tm.right, y + tm.top))


npn = c.pcell("npn13G2", {"Nx": str(NX)})
npn2 = c.pcell("npn13G2", {"Nx": str(NX2)})

# ---- MT, the TAP sink: gate bar and drain bus (TAP trunk) on top ----------
mx, my = 8.0, 3.0
mt = c.mos("nmosHV", MT_W, MT_L, MT_NG, mx, my, bar="above", tap="ptap1", bus_h=1.7)
trunk = mt["drain"]                                   # TAP, Metal2

# ---- the HBT row ----------------------------------------------------------
qy = 24.0
qx = 12.0
gap = 1.0
q1x = qx
q1cx = q1x + (NB[2] - NB[0]) + gap
q2x = q1cx + (NB[2] - NB[0]) + gap
for x in (q1x, q1cx):
    c.place(npn, x, qy)
c.place(npn2, q2x, qy)

# ---- input row: R_IN, RF, C_F under Q1's base strip ------------------------
top_y = min(qy + NB[1] - 1.11, 19.0)          # R_IN's and RF's upper terminals (Metal1)
cf_x = q1x + 11.8                              # C_F's place is fixed ...
rf_x = cf_x - 1.6 - RF_W                       # ... RF and R_IN to its left
rf_y = top_y - 0.13 - RF_L
rf_b, rf_t = rppd(RF_W, RF_L, rf_x, rf_y)
rin_x = rf_x - 1.0 - RIN_W
rin_y = top_y - 0.13 - RIN_L
rin_b, rin_t = rppd(RIN_W, RIN_L, rin_x, rin_y)
b_bot = qy + B_Y[0]
b_top = qy + B_Y[1]
# C_F hangs below the base strip: its lower plate's top edge 1.2 um under it
cf_y = b_bot - 1.2 - (CF_W + 0.6)
cf_m5, cf_tm = cmim(CF_W, cf_x, cf_y)

# TIA_IN: the base strip and three short straps into it
sw = min(2.0, RIN_W - 0.04)
xm = rin_x + RIN_W / 2
c.box("Metal1", max(xm - sw / 2, q1x - 0.9), rin_t[1], max(xm + sw / 2, q1x - 0.9 + sw), b_top)
c.box("Metal1", min(xm - sw / 2, rin_t[0]), rin_t[1], max(xm + sw / 2, rin_t[2]), rin_t[3])
c.box("Metal1", rf_t[0], rf_t[1], rf_t[2], b_top)
# C_F's lower plate (Metal5) up to a via stack at its top left corner
v = (cf_m5[0] + 0.3, b_bot - 1.05, cf_m5[0] + 1.0, b_bot - 0.35)
c.box("Metal5", cf_m5[0], cf_m5[3] - 0.1, cf_m5[0] + 1.3, v[3])
c.via_stack("Metal1", "Metal5", *v)
c.box("Metal1", v[0], v[1], v[2], b_top)
if v[2] > q1x + E_X[1]:                       # beyond Q1's base strip
    c.box("Metal1", q1x + 13.0, b_bot, v[2], b_top)
# TAP: RF's lower end onto the trunk; C_F's upper plate (TopMetal1) to a
# stack right of the plate, on Metal2 down to the trunk
c.via_stack("Metal1", "Metal2", rf_b[0], rf_b[1], rf_b[2], rf_b[3])
c.box("Metal2", rf_b[0], trunk[1], rf_b[2], rf_b[3])
t = (cf_m5[2] + 0.4, cf_tm[3] - 1.64, cf_m5[2] + 2.04, cf_tm[3])
c.box("TopMetal1", cf_tm[0], t[1], t[2], t[3])
c.via_stack("Metal2", "TopMetal1", *t)
c.box("Metal2", t[0], trunk[1], t[2], t[3])
# IN on R_IN's lower terminal
c.label("Metal1", "IN", (rin_b[0] + rin_b[2]) / 2, (rin_b[1] + rin_b[3]) / 2, w=0.8, h=0.2)

# ---- C1: Q1's collector to Q1C's emitter in the first gap, up to MB ------
g1 = (q1x + 14.4, q1cx - 1.6)                 # Metal2 column in the gap
c.box("Metal1", q1x + 13.0, qy + C_Y[0], g1[1], qy + C_Y[1])
c.via_stack("Metal1", "Metal2", g1[0], qy + C_Y[0], g1[1], qy + C_Y[1])
c.box("Metal2", g1[0], qy + E_Y[0], q1cx + 0.0, qy + E_Y[1])

# ---- MB above Q1: gate bar and drain bus (C1) below, ntap bus (VDD) on top
mbx = q1x - 2.5
mby = qy + NB[3] + 0.5 + 2.1 + 0.62
mb = c.mos("pmosHV", MB_W, MB_L, MB_NG, mbx, mby, bar="below", tap="ntap1")
c1y = (qy + NB[3] + 0.17, mb["drain"][1] - 0.45)     # C1's run under the drain bus
c.box("Metal2", g1[0], qy + E_Y[0], g1[1], c1y[1])
# R_MBD right of MB: lower end on C1's run, upper end to the drain bus (MBD)
rm_x = mb["extent"][2] + 1.75
rm_b, rm_t = rppd(RMBD_W, RMBD_L, rm_x, c1y[1] + 0.6)   # pSD clear of Q1C
c.box("Metal2", g1[0], c1y[0], rm_b[2] + 2.14, c1y[1])   # on to C1's TopMetal1 stack
c.box("Metal2", rm_b[0], c1y[0], rm_b[2], rm_b[3])
c.via_stack("Metal1", "Metal2", *rm_b)
d = mb["drain"]
mv = (d[2] + 0.07, d[2] + 0.87)                      # MBD up MB's right side
c.box("Metal2", d[2] - 0.5, d[1], mv[1], d[3])
c.via_stack("Metal1", "Metal2", *rm_t)
c.box("Metal2", mv[0], rm_t[1], rm_t[2], rm_t[3])
c.label("Metal1", "VBP", mb["gate"][0] + 1.0, (mb["gate"][1] + mb["gate"][3]) / 2, w=0.5, h=0.2)
vdd = mb["source"]                            # VDD, Metal1 over the ntap
c.label("Metal1", "VDD", vdd[0] + 1.0, (vdd[1] + vdd[3]) / 2, w=0.5, h=0.5)

# ---- Q1's emitter to VSS: Metal2 to a Metal3 rail on the left -------------
rail = (mx - 6.0, mt["source"][1], mx - 4.5, qy + E_Y[1])
c.box("Metal3", *rail)
c.box("Metal2", rail[0], qy + E_Y[0], q1x, qy + E_Y[1])
c.via_stack("Metal2", "Metal3", rail[0], qy + E_Y[0], rail[2], qy + E_Y[1])
s = mt["source"]
c.box("Metal1", rail[0], s[1], s[0] + 1.0, s[3])
c.via_stack("Metal1", "Metal3", rail[0], s[1], rail[2], s[3])
c.label("Metal3", "VSS", (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2, w=0.5, h=0.5)
c.label("Metal1", "VBN", mt["gate"][0] + 1.0, (mt["gate"][1] + mt["gate"][3]) / 2, w=0.5, h=0.2)

# ---- VBCAS: Q1C's base strip, down on Metal1, up to Metal3 ----------------
vb_x = q1cx + 6.0
c.box("Metal1", vb_x, qy + NB[1] + 0.4, vb_x + 1.0, b_top)
c.via_stack("Metal1", "Metal3", vb_x, qy + NB[1] + 0.4, vb_x + 1.0, qy + NB[1] + 1.1)
c.box("Metal3", vb_x, qy + NB[1] + 0.4, vb_x + 1.0, qy + NB[1] + 1.1)
c.label("Metal3", "VBCAS", vb_x + 0.5, qy + NB[1] + 0.75, w=0.5, h=0.4)

# ---- X: Q1C's collector to Q2's base in the second gap, up to RC ----------
g2 = (q1cx + 14.5, q2x - 1.8)
g2 = (g2[0], g2[0] + 1.0)                     # one Metal1 column
c.box("Metal1", q1cx + 13.0, qy + C_Y[0], g2[1], qy + C_Y[1])
c.box("Metal1", g2[0], qy + B_Y[0], q2x + 0.0, qy + B_Y[1])
c.box("Metal1", g2[0], qy + B_Y[0], g2[1], qy + C_Y[1])
rc_y = qy + NB[3] + 1.2
rc_x = (g2[0] + g2[1]) / 2 - RC_W / 2
rc_b, rc_t = rppd(RC_W, RC_L, rc_x, rc_y)
c.box("Metal1", g2[0], qy + C_Y[1], g2[1], rc_b[3])

# ---- Q2: collector (C2) up to RC2 and CC2, emitter is OUT -----------------
rc2_x = q2x + 4.0
rc2_b, rc2_t = rppd(RC2_W, RC2_L, rc2_x, rc_y)
c.box("Metal1", rc2_x + 0.5, qy + C_Y[0], rc2_x + 1.5, rc2_b[3])
c.box("Metal2", q2x + E_X2[1], qy + E_Y[0], q2x + NB2[2] + 1.0, qy + E_Y[1])
c.label("Metal2", "OUT", q2x + NB2[2] + 0.5, qy, w=0.5, h=0.5)

# VDD: RC's and RC2's upper ends to the ntap bus of MB on Metal1
vy = (vdd[1], vdd[3])
c.box("Metal1", vdd[2] - 0.5, vy[0], rc2_t[2], vy[1])
c.box("Metal1", rc_t[0], rc_t[1], rc_t[0] + 1.0, vy[1])
c.box("Metal1", rc2_t[2] - 1.0, rc2_t[1], rc2_t[2], vy[1])

# CC2 above, its upper plate (C2) down to RC2's lower end, its lower plate
# (VSS) to the VSS rail on Metal3 along the top
cc_x = q2x - 14.0
cc_y = vy[1] + 3.0
cc_m5, cc_tm = cmim(CC2_W, cc_x, cc_y)
p = (rc2_b[2] + 0.6, rc2_b[1], rc2_b[2] + 0.6 + 1.64, rc2_b[1] + 1.64)
c.box("Metal1", rc2_b[2] - 0.5, rc2_b[1], p[2], rc2_b[3])
c.via_stack("Metal1", "TopMetal1", *p)
c.box("TopMetal1", p[0], p[1], p[2], cc_tm[1] + 1.0)
c.box("TopMetal1", p[0], cc_tm[1], cc_tm[2], cc_tm[1] + 1.64)
v5 = (cc_m5[0] - 2.0, cc_m5[1], cc_m5[0] + 0.3, cc_m5[1] + 1.5)
c.box("Metal5", *v5)
c.via_stack("Metal3", "Metal5", v5[0], v5[1], v5[0] + 1.5, v5[3])
c.box("Metal3", rail[0], v5[1], v5[0] + 1.5, v5[3])
c.box("Metal3", rail[0], rail[1], rail[2], v5[3])

# ---- C_MBD above MB, left of CC2: lower plate (Metal5) MBD, upper plate
# (TopMetal1) C1 --------------------------------------------------------------
cm_x = cc_m5[0] - 0.6 - 0.6 - CMBD_W
cm_y = v5[3] + 0.6 + 0.6
cm_m5, cm_tm = cmim(CMBD_W, cm_x, cm_y)
# MBD: on up MB's right side, left under the VSS run to a stack, Metal5 up
s5 = (cm_m5[2] - 5.0, v5[1] - 0.27 - 1.5, cm_m5[2] - 3.4, v5[1] - 0.27)
c.box("Metal2", mv[0], d[1], mv[1], s5[3])
c.box("Metal2", s5[0], s5[1], mv[1], s5[3])
c.via_stack("Metal2", "Metal5", *s5)
c.box("Metal5", s5[0], s5[1], s5[2], cm_m5[1] + 0.5)
# C1: from its run right of R_MBD up a TopMetal1 stack, on TopMetal1 over
# MB's ntap bus (under CC2's plate, 2.3 um clear) and up into the plate:
# short, and high above the substrate, so C1 gains little capacitance
t1 = (rm_b[2] + 0.5, c1y[0], rm_b[2] + 2.14, c1y[0] + 1.64)
c.box("Metal2", t1[0], t1[1], t1[2], t1[3])
c.via_stack("Metal2", "TopMetal1", *t1)
th = (vdd[1] + 0.47, vdd[1] + 2.11)                  # the run over the ntap bus
c.box("TopMetal1", t1[0], t1[1], t1[2], th[1])
tx = cm_tm[2] - 8.0
c.box("TopMetal1", tx, th[0], t1[2], th[1])
c.box("TopMetal1", tx, th[0], tx + 1.64, cm_tm[1] + 1.64)

# ---- R_LS at the right end of the TAP trunk, CLS on the right --------------
ls_x = trunk[2] - RLS_W - 0.5
ls_y = trunk[1] + 0.97                         # lower end on the trunk
ls_b, ls_t = rppd(RLS_W, RLS_L, ls_x, ls_y)
c.via_stack("Metal1", "Metal2", ls_b[0], ls_b[1], ls_b[2], ls_b[3])
c.box("Metal2", ls_b[0], trunk[1], ls_b[2], ls_b[3])
# CLS's lower plate 0.6 um clear of CC2's (Mn.f: both plates are wider
# than 10 um and run side by side over more than 10 um); the cmim's
# Metal5 plate reaches 0.6 um past its MIM
cl_x = max(trunk[2] + 4.0, q2x + NB2[2] + 5.0, cc_m5[2] + 0.6 + 0.6)
cl_y = my - 2.0
cl_m5, cl_tm = cmim(CLS_W, cl_x, cl_y)
# the other CLS devices to its right, plates joined across the gaps:
# lower plates (TAP) on Metal5, upper plates (FB) on TopMetal1
pm5, ptm = cl_m5, cl_tm
for k in range(1, CLS_N):
    pitch = (cl_m5[2] - cl_m5[0]) + 3.0
    m5k, tmk = cmim(CLS_W, cl_x + k * pitch, cl_y)
    c.box("Metal5", pm5[2] - 0.5, m5k[1], m5k[0] + 0.5, m5k[3])
    c.box("TopMetal1", ptm[2] - 0.5, tmk[1], tmk[0] + 0.5, tmk[3])
    pm5, ptm = m5k, tmk
# TAP: the trunk on to CLS's lower plate
t5 = (trunk[2] - 1.5, trunk[1], cl_m5[0] + 0.3, trunk[3])
c.box("Metal2", trunk[2] - 1.5, trunk[1], t5[2], trunk[3])
c.box("Metal5", t5[0], t5[1], t5[2], t5[3])
c.via_stack("Metal2", "Metal5", t5[0], t5[1], t5[0] + 1.2, t5[3])
# FB: R_LS's upper end to CLS's upper plate through a TopMetal1 stack
f = (ls_t[0], ls_t[3] + 1.2, ls_t[0] + 1.64, ls_t[3] + 2.84)
c.box("Metal1", ls_t[0], ls_t[1], ls_t[0] + 1.64, f[3])
c.via_stack("Metal1", "TopMetal1", *f)
c.box("TopMetal1", f[0], f[1], cl_tm[0] + 1.0, f[3])
c.label("Metal1", "FB", ls_t[0] + 0.82, (ls_t[1] + ls_t[3]) / 2, w=0.5, h=0.2)

c.write(C.out_path("tia_core"))
