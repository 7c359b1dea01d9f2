"""Draws the output buffer (spice/buffer.sp) on IHP SG13G2 and writes build/gds/buffer.gds.

The floor plan, in micrometres, x = 0 on the axis of symmetry, from the bottom up:
  - the tail switches (sg13_lv_nmos, 0.5 um fingers at 1.2 um) in rows, under the two MIM tail caps;
  - three rows of tail HBTs sharing substrate rings (qd and the first tail, then the output tail in two);
  - the emitter resistors, the signal row (q1p q2n q2p q1n, inputs outside, outputs inside),
    the loads over their collectors, the common resistor and the vcc rail;
  - on the right, the standby bias column of rhigh resistors and the two thick-oxide switches.
Metal use: Metal1 in the devices, Metal2 for the emitter and drain buses, Metal3 for long
vertical and horizontal runs, Metal4 for the two vss spines, Metal5 and TopMetal1 for the caps.
Devices are the kit's: npn13G2 from sg13g2_pr.gds, the rest from the SG13_dev PCells.

    $PYTHON_EXE layout/buffer.py [out.gds]
"""
import os
import sys

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[:0] = [PDK + "/libs.tech/klayout/python",
                PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402  (the kit's PCells register through pya)
import sg13g2_pycell_lib  # noqa: E402,F401
import klayout.db as db  # noqa: E402

LAYERS = {"activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
          "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("buffer")


def um(v):
    """Micrometres to database units (nm), on the kit's 5 nm grid."""
    return 5 * int(round(v * 200))


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via(x, y, lo, hi, nx=1, ny=1):
    """A stack of 0.19 um cuts from metal lo to metal hi, nx by ny at 0.41 um pitch,
    with 0.4 um pads (or the array plus 0.105 um) on every metal it passes."""
    half_x = 0.19 / 2 + 0.41 * (nx - 1) / 2
    half_y = 0.19 / 2 + 0.41 * (ny - 1) / 2
    px, py = max(0.2, half_x + 0.105), max(0.2, half_y + 0.105)
    for k in range(METALS.index(lo), METALS.index(hi) + 1):
        box(METALS[k], x - px, y - py, x + px, y + py)
        if k < METALS.index(hi):
            cut = "v%d" % (k + 1)
            for i in range(nx):
                for j in range(ny):
                    cx = x - 0.41 * (nx - 1) / 2 + 0.41 * i
                    cy = y - 0.41 * (ny - 1) / 2 + 0.41 * j
                    box(cut, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def contacts(x1, y1, x2, y2):
    """Contacts of 0.16 um at 0.5 um pitch along a line (one of the two spans is thin)."""
    span = max(x2 - x1, y2 - y1)
    n = int(span / 0.5) + 1
    start = (span - 0.5 * (n - 1)) / 2
    for i in range(n):
        d = start + 0.5 * i
        cx, cy = (x1 + d, y1) if x2 - x1 > y2 - y1 else (x1, y1 + d)
        cx, cy = round(cx * 200) / 200, round(cy * 200) / 200
        box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def label(layer, net, x, y):
    a, _ = LAYERS[layer]
    top.shapes(ly.layer(a, 25)).insert(db.Text(net, um(x), um(y)))
    top.shapes(ly.layer(a, 2)).insert(db.Box(um(x) - 100, um(y) - 100, um(x) + 100, um(y) + 100))


_cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", params)
    return _cells[key]


def place(cell, x, y, rot=0, mirror=False):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, mirror, um(x), um(y))))


_kit = db.Layout()
_kit.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
NPN = ly.create_cell("npn13G2")
NPN.copy_tree(_kit.cell("npn13G2"))   # the kit's drawn npn13G2, Nx = 1 (its generator's GDS fails DRC)


def ptap(x1, y1, x2, y2):
    """A substrate tie: Activ in pSD with a row of contacts under Metal1."""
    box("activ", x1, y1, x2, y2)
    box("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box("m1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    if x2 - x1 > y2 - y1:
        contacts(x1 + 0.25, (y1 + y2) / 2, x2 - 0.25, (y1 + y2) / 2)
    else:
        contacts((x1 + x2) / 2, y1 + 0.25, (x1 + x2) / 2, y2 - 0.25)


# ---------------------------------------------------------------------------------------
# HBT rows. The kit cell's origin is its emitter; C is the Metal1 bar above it (y + 1.13),
# B the bar below (y - 1.14), E the Metal2 plate at the origin. Cells at 5.8 um share one
# side of their substrate ring; each side gets a column of contacts under Metal1.
P = 5.8


def hbt_row(xs, y, vss_sides):
    for x in xs:
        place(NPN, x, y)
    sides = sorted({round(x + s, 3) for x in xs for s in (-P / 2, P / 2)})
    for sx in sides:
        contacts(sx, y - 2.3, sx, y + 2.2)
        box("m1", sx - 0.2, y - 2.43, sx + 0.2, y + 2.33)
    for sx, to in vss_sides:      # outer sides out to a vss spine at x = to
        box("m1", sx, y + 1.3, to, y + 1.7)
        via(to, y + 1.5, "m1", "m4")


def collector_up(x, y, y_to):
    box("m1", x - 0.3, y + 1.01, x + 0.3, y_to)


def base_down(x, y, y_to):
    box("m1", x - 0.3, y_to, x + 0.3, y - 1.02)


VSS_L, VSS_R = -26.5, 26.5       # vss spines, Metal4, 1 um wide
T2_X, T1_X, IBUF_X = -25.0, 25.0, -21.5

# ---------------------------------------------------------------------------------------
# Tail switches: rows of sg13_lv_nmos at 1.2 um, 0.5 um fingers like the reference's xmd.
# Even Metal1 strips are the sources (vss, to a tie column on the right), odd ones the drains
# (Metal2 bar), the gates one poly bar with a contact under every finger (en, spine on the left).
EN_X = -19.0


def nmos_row(x0, y0, ng, drain_to):
    place(pcell("nmos", w="%gu" % (0.5 * ng), l="1.2u", ng=ng), x0, y0)
    xs = [x0 + 0.15 + 1.58 * k for k in range(ng + 1)]
    box("poly", x0 + 0.34, y0 - 0.6, x0 + 1.54 + 1.58 * (ng - 1), y0 - 0.18)
    for k in range(ng):
        cx = x0 + 0.94 + 1.58 * k
        box("cont", cx - 0.08, y0 - 0.47, cx + 0.08, y0 - 0.31)
    box("m1", EN_X - 0.15, y0 - 0.55, x0 + 0.94 + 1.58 * (ng - 1) + 0.13, y0 - 0.23)
    for k in range(0, ng + 1, 2):
        box("m1", xs[k] - 0.08, y0, xs[k] + 0.08, y0 + 1.1)
    box("m1", xs[0] - 0.08, y0 + 0.8, 18.6, y0 + 1.1)
    for k in range(1, ng + 1, 2):
        via(xs[k], y0 + 0.25, "m1", "m2")
    drains = xs[1::2]
    d1, d2 = min(drain_to, drains[0]), max(drain_to, drains[-1])
    box("m2", d1 - 0.3, y0 + 0.05, d2 + 0.3, y0 + 0.45)


for r in range(5):                                   # xmt2: 110 fingers, 1.88 mA tail
    nmos_row(-17.53, 2.2 * r, 22, T2_X)
nmos_row(-12.79, 11.0, 16, T1_X)                     # xmt1: 16 fingers, 0.3 mA tail
nmos_row(-15.44, 13.2, 1, -14.5)                     # xmd: one finger, under qd
box("m1", EN_X - 0.15, -1.6, EN_X + 0.15, 12.97)     # en spine
via(EN_X, -1.4, "m1", "m3")
ptap(18.5, -0.6, 19.5, 14.3)                         # tie column of the switches' sources
box("m1", 19.0, 6.8, VSS_R, 7.2)
via(VSS_R, 7.0, "m1", "m4")
ptap(-21.0, -0.6, -20.0, 14.3)                       # tie column on the gate side
box("m1", VSS_L, 6.8, -20.5, 7.2)
via(VSS_L, 7.0, "m1", "m4")
box("m2", T2_X - 0.4, -2.4, T2_X + 0.4, 36.6)         # t2 spine
box("m2", T1_X - 0.4, -0.8, T1_X + 0.4, 19.4)         # t1 spine
box("m2", -14.65, 13.3, -14.35, 18.4)                # bd: xmd's drain up to qd's emitter
via(-14.5, 13.45, "m2", "m3")

# ---------------------------------------------------------------------------------------
# Tail HBTs. Row C: qd (the reference diode) and the four emitters of the 0.3 mA tail.
# Rows A and B: the sixteen emitters of the 1.88 mA tail. Bases (ibuf) on a Metal1 bus
# under each row, collectors on one over it, emitters on a Metal2 bus through the row.
yC, yA, yB = 19.0, 27.6, 36.2
QT1 = [-8.7, -2.9, 2.9, 8.7]
hbt_row([-14.5] + QT1, yC, [(-17.4, VSS_L), (11.6, VSS_R)])
for x in [-14.5] + QT1:
    base_down(x, yC, yC - 4.0)
box("m1", IBUF_X - 0.2, yC - 4.0, 9.0, yC - 3.7)
for x in QT1:
    collector_up(x, yC, yC + 4.0)
box("m1", -9.0, yC + 3.7, 9.0, yC + 4.0)                     # e1
collector_up(-14.5, yC, yC + 4.0)                             # qd: collector to ibuf
box("m1", IBUF_X - 0.2, yC + 3.7, -14.2, yC + 4.0)
box("m2", -9.625, yC - 0.4, T1_X + 0.4, yC + 0.4)             # t1 emitters
QT2 = [-20.3, -14.5, -8.7, -2.9, 2.9, 8.7, 14.5, 20.3]
for yr in (yA, yB):
    hbt_row(QT2, yr, [(-23.2, VSS_L), (23.2, VSS_R)])
    for x in QT2:
        base_down(x, yr, yr - 4.0)
        collector_up(x, yr, yr + 4.0)
    box("m1", IBUF_X - 0.2, yr - 4.0, 20.6, yr - 3.7)
    box("m1", -20.6, yr + 3.7, 20.6, yr + 4.0)                # e2
    box("m2", T2_X - 0.4, yr - 0.4, 21.225, yr + 0.4)         # t2 emitters
    via(0.0, yr + 3.85, "m1", "m3")
for yy in (yC - 3.85, yC + 3.85, yA - 3.85, yB - 3.85):
    via(IBUF_X, yy, "m1", "m3")
box("m3", IBUF_X - 0.2, yC - 4.0, IBUF_X + 0.2, yB - 3.7)     # ibuf spine

# ---------------------------------------------------------------------------------------
# Signal row: q1p q2n | q2p q1n, mirrored about x = 0. Emitters go down on Metal2 to their
# resistors, collectors up on Metal1 to their loads; each first-stage collector crosses on
# Metal2 to the base of the output device beside it.
yS = 47.2
hbt_row([-8.7, -2.9, 2.9, 8.7], yS, [(-11.6, VSS_L), (11.6, VSS_R)])
re1 = pcell("rppd", w="1u", l="1.1u")     # xre1p, xre1n: 360 ohm
re2 = pcell("rppd", w="7u", l="0.5u")     # xre2p, xre2n: 26 ohm
yR1, yR2 = yS - 5.73, yS - 5.13           # both top pads end at yS - 4.2
y_e1, y_e2 = yR1 - 0.28, yR2 - 0.28       # centres of the bottom pads
for s in (-1, 1):
    place(re1, s * 8.9 - 0.5, yR1)
    place(re2, 0.5 if s > 0 else -7.5, yR2)
    # emitters down to the tops of their resistors
    box("m2", s * 8.7 - 0.3, yS - 4.35, s * 8.7 + 0.3, yS - 0.5)
    via(s * 8.8, yS - 4.35, "m1", "m2")
    box("m2", s * 2.9 - 0.3, yS - 4.35, s * 2.9 + 0.3, yS - 0.5)
    via(s * 2.9, yS - 4.35, "m1", "m2")
    # e1 down to row C's collector bus on Metal3
    via(s * 8.9, y_e1, "m1", "m3")
    via(s * 8.9, yC + 3.85, "m1", "m3")
    box("m3", s * 8.9 - 0.2, yC + 3.85, s * 8.9 + 0.2, y_e1)
    # first-stage collector (o1n on the left) across to the output device's base
    xc, xm, xb = s * 8.2, s * 5.2, s * 3.7
    box("m1", xc - 0.145, yS + 1.035, xc + 0.145, yS + 1.225)
    box("v1", xc - 0.095, yS + 1.035, xc + 0.095, yS + 1.225)
    box("m2", min(xc, xm) - 0.15, yS + 1.03, max(xc, xm) + 0.15, yS + 1.23)
    box("m2", xm - 0.15, yS - 1.24, xm + 0.15, yS + 1.23)
    box("m2", min(xb, xm) - 0.15, yS - 1.24, max(xb, xm) + 0.15, yS - 1.04)
    box("v1", xb - 0.095, yS - 1.235, xb + 0.095, yS - 1.045)
    # the input to the block's side
    xi = s * 9.45
    box("v1", xi - 0.095, yS - 1.235, xi + 0.095, yS - 1.045)
    box("m2", min(xi, s * 27.5) - 0.15, yS - 1.24, max(xi, s * 27.5) + 0.15, yS - 1.04)
box("m1", -0.6, y_e2 - 0.15, 0.6, y_e2 + 0.15)               # e2: the two bottom pads
via(0.0, y_e2, "m1", "m3")
box("m3", -0.2, yA + 3.85, 0.2, y_e2)

# Loads over their collectors, the common resistor over the loads, then the vcc rail.
yL = yS + 4.8
r1 = pcell("rppd", w="1u", l="2.55u")     # xr1p, xr1n: 780 ohm
r2 = pcell("rppd", w="2u", l="1.6u")      # xr2p, xr2n: 250 ohm
for s in (-1, 1):
    place(r1, s * 8.7 - 0.5, yL)
    place(r2, s * 2.9 - 1.0, yL)
    collector_up(s * 8.7, yS, yL - 0.13)
    collector_up(s * 2.9, yS, yL - 0.13)
    via(s * 2.9, yL + 1.88, "m1", "m2")                       # load top to vcc
    box("m2", s * 2.9 - 0.3, yL + 1.88, s * 2.9 + 0.3, 58.6)
box("m1", -9.18, yL + 2.68, 9.18, yL + 2.98)                  # top1
place(pcell("rppd", w="2u", l="8u"), 4.0, 55.8, rot=1)         # xrc1: 1.2 kohm, lying
box("m1", 4.13, yL + 2.68, 4.43, 55.9)
box("m1", -4.43, 55.9, -4.13, 58.6)
VCC_Y = (58.6, 59.8)
box("m1", -12.0, VCC_Y[0], 48.0, VCC_Y[1])
box("m2", -12.0, VCC_Y[0], 48.0, VCC_Y[1])
for i in range(30):
    via(-11.0 + 2.0 * i, 59.2, "m1", "m2", nx=1, ny=2)

# ---------------------------------------------------------------------------------------
# Standby bias column: rhigh at 0.5 um in straight segments of one PCell each, bottoms at y = 2.
# Terminals: n even, both at the bottom; n = 1, bottom and top. th runs on Metal3 at y = 1.72.
RY = 2.0
PAD = RY - 0.28


def rhigh(x0, length, n):
    place(pcell("rhigh", w="0.5u", l="%gu" % (length / n), NumberOfSegments=n,
                SegmentSpacing="1.4u"), x0, RY)
    return x0 + 0.25, x0 + 1.4 * (n - 1) + 0.25


rt1 = rhigh(29.0, 338.0, 8)      # xrt1: 1 Mohm, th to t1
rh1 = rhigh(40.2, 97.0, 2)       # xrh1: 286 kohm, vcc to th
rh2 = rhigh(43.0, 70.0, 2)       # xrh2: 207 kohm, th to vss
rt2 = rhigh(45.8, 17.0, 1)       # xrt2: 50 kohm, t2 (bottom) to th (top)
roff = rhigh(47.2, 37.5, 1)      # xroff: 100 kohm, off (bottom) to vcc (top)
TH_Y, T1_Y, EN_Y, T2_Y = PAD, -0.6, -1.4, -2.2
box("m3", rt1[0] - 0.2, TH_Y - 0.2, rt2[0] + 0.2, TH_Y + 0.2)
for x in (rt1[0], rh1[1], rh2[0]):
    via(x, TH_Y, "m1", "m3")
top_rt2 = RY + 17.0 + 0.28
via(rt2[0], top_rt2, "m1", "m2")
box("m2", rt2[0] - 0.2, TH_Y - 0.2, rt2[0] + 0.2, top_rt2)
via(rt2[0], TH_Y, "m2", "m3")
box("m1", rt1[1] - 0.2, T1_Y, rt1[1] + 0.2, PAD)              # t1
via(rt1[1], T1_Y, "m1", "m3")
box("m3", T1_X - 0.2, T1_Y - 0.2, rt1[1] + 0.2, T1_Y + 0.2)
via(T1_X, T1_Y, "m2", "m3")
via(rh1[0], PAD, "m1", "m2")                                  # vcc down to xrh1
box("m2", rh1[0] - 0.2, PAD, rh1[0] + 0.2, VCC_Y[0])
top_roff = RY + 37.5 + 0.28
via(roff[0], top_roff, "m1", "m2")                            # vcc down to xroff
box("m2", roff[0] - 0.2, top_roff, roff[0] + 0.2, VCC_Y[0])
box("m1", rt2[0] - 0.2, T2_Y, rt2[0] + 0.2, PAD)              # t2
via(rt2[0], T2_Y, "m1", "m3")
via(T2_X, T2_Y, "m2", "m3")
box("m3", T2_X - 0.2, T2_Y - 0.2, rt2[0] + 0.2, T2_Y + 0.2)
box("m3", EN_X - 0.2, EN_Y - 0.2, 51.4, EN_Y + 0.2)           # en
ptap(28.5, -3.3, 54.5, -2.7)                                  # the column's substrate tie
box("m1", VSS_R, -3.2, 29.0, -2.8)
via(VSS_R, -3.0, "m1", "m4")
box("m1", rh2[1] - 0.2, -3.0, rh2[1] + 0.2, PAD)              # xrh2 to vss

# Thick-oxide switches, sources on the right strip: xnoff (4 um) drives off, xnclamp (1 um) bd.
hv_noff = pcell("nmosHV", w="4u", l="0.45u", ng=1)
hv_clamp = pcell("nmosHV", w="1u", l="0.45u", ng=1)
place(hv_noff, 49.5, 3.0)
place(hv_clamp, 52.5, 3.0)
box("m1", roff[0] - 0.2, PAD - 0.13, 49.73, PAD + 0.13)       # off: xroff to xnoff's drain
box("m1", 49.57, PAD - 0.13, 49.73, 3.0)
via(49.65, 3.5, "m1", "m2")
box("m2", 49.45, 3.3, 53.2, 3.7)                              # off to xnclamp's gate
box("m2", 52.8, 3.3, 53.2, 4.86)
box("poly", 52.84, 4.18, 53.29, 4.95)                         # xnclamp gate contact
box("cont", 52.91, 4.58, 53.07, 4.74)
box("m1", 52.86, 4.46, 53.12, 4.86)
box("v1", 52.895, 4.565, 53.085, 4.755)
box("poly", 49.84, 7.18, 50.29, 7.95)                         # xnoff gate contact (en)
box("cont", 49.985, 7.5, 50.145, 7.66)
via(50.065, 7.58, "m1", "m3")
box("m3", 50.065, EN_Y - 0.2, 51.4, EN_Y + 0.2)
box("m3", 51.0, EN_Y - 0.2, 51.4, 7.78)
box("m3", 50.065, 7.38, 51.4, 7.78)
for xs in (50.48, 52.65):                                     # sources to the tie
    box("m1", xs - 0.08, -3.0, xs + 0.08, 3.0)
box("m1", 53.4, 4.0, 53.56, 13.45)                            # bd: xnclamp's drain
via(53.48, 13.45, "m1", "m3")
box("m3", -14.5, 13.25, 53.48, 13.65)

# ---------------------------------------------------------------------------------------
# Tail caps over the switches: xct2 (0.3 pF) on t2, xct1 (0.15 pF) on t1, top plates first.
place(pcell("cmim", w="14u", l="14u"), -16.5, 0.0)
place(pcell("cmim", w="10u", l="10u"), 1.5, 2.0)


def top_plate_to(x, y, x_plate):
    """A TopMetal1 strap from a cap's plate edge to a stack down to Metal2 at (x, y)."""
    box("tm1", min(x - 0.85, x_plate), y - 0.82, max(x + 0.85, x_plate), y + 0.82)
    box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    via(x, y, "m2", "m5", nx=2, ny=2)


top_plate_to(T2_X, 6.82, -16.04)
top_plate_to(T1_X, 9.82, 11.04)
box("m5", VSS_L - 0.5, 1.0, -16.9, 2.0)                       # bottom plates to the vss spines
via(VSS_L, 1.5, "m4", "m5", nx=2)
box("m5", 11.9, 3.0, VSS_R + 0.5, 4.0)
via(VSS_R, 3.5, "m4", "m5", nx=2)

# vss spines
for x in (VSS_L, VSS_R):
    box("m4", x - 0.5, -3.3, x + 0.5, yS + 1.8)

# ---------------------------------------------------------------------------------------
# Ports, labelled on metal in this cell
label("m2", "inp", -27.4, yS - 1.14)
label("m2", "inn", 27.4, yS - 1.14)
label("m1", "outp", -2.9, yS + 3.0)
label("m1", "outn", 2.9, yS + 3.0)
label("m1", "en", EN_X, 5.0)
label("m3", "ibuf", IBUF_X, 25.0)
label("m2", "vcc", 0.0, 59.2)
label("m4", "vss", VSS_L, 20.0)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/buffer.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
