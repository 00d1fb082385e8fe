#!/usr/bin/env python3
"""Draws plumram's bitline column (cells/column.sp) as GDS with klayout.db, by hand, on IHP SG13G2.

    $PYTHON_EXE layout/column.py [build/layout/column.gds]      (make layout; layout/plot.py draws the PNG)

Every device is drawn (Activ, GatPoly, pSD, NWell), sized exactly as the schematics give it; no PCell,
router or generator library. Layers: Metal1 local wiring and rails; Metal2 vertical lines along the
column (BL, VSS, VDD, FGND) and the foot's jumpers; Metal3 WL and WAZ across each row and the foot's
horizontal tracks. Units: um; every rectangle is snapped to the kit's 5 nm grid.

The array: 16 wacells in 8 mirrored pairs along BL. Cell A of a pair runs from its rail line (y = 0:
N1's VSS, P1's VDD and P3's FGND sources and a substrate tie, all shared with the pair below) to
its BL line (y = H: the N3 drains on BL, N2's VSS and P2's VDD sources and an NWell tie, shared with
its mirror B). Word r is cell r from the foot (xcell0 at the bottom, next to the foot).
"""
import sys
from pathlib import Path

import klayout.db as db

# ---- layers (GDS layer, datatype) --------------------------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

ly = db.Layout()
ly.dbu = 0.001
LI = {name: ly.layer(*gds) for name, gds in {**L, **{f"{k}.pin": v for k, v in PIN.items()},
                                             **{f"{k}.txt": v for k, v in TXT.items()}}.items()}


def nm(v):
    return int(round(v * 1000))


def snap(v):
    """The kit's drawing grid is 5 nm."""
    return round(v / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (round(v / 0.005) * 0.005 for v in (x1, y1, x2, y2))   # the 5 nm grid
    cell.shapes(LI[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cont(cell, x, y):
    square(cell, "Cont", x, y, 0.16)


def via1(cell, x, y):
    square(cell, "Via1", x, y, 0.19)


def via2(cell, x, y):
    square(cell, "Via2", x, y, 0.19)


def conts_x(cell, x1, x2, y):
    """A row of contacts across an S/D region from x1 to x2 (0.07 inside each end), pitch >= 0.34."""
    n = max(1, int((x2 - x1 - 0.30) // 0.34) + 1)
    if n == 1:
        cont(cell, (x1 + x2) / 2, y)
        return
    step = (x2 - x1 - 0.30) / (n - 1)
    for i in range(n):
        cont(cell, snap(x1 + 0.15 + i * step), y)


def conts_y(cell, x, y1, y2):
    n = max(1, int((y2 - y1 - 0.30) // 0.34) + 1)
    if n == 1:
        cont(cell, x, (y1 + y2) / 2)
        return
    step = (y2 - y1 - 0.30) / (n - 1)
    for i in range(n):
        cont(cell, x, snap(y1 + 0.15 + i * step))


def label(cell, layer, x, y, text, w=0.2, h=0.2, port=True):
    """A label on metal in the top cell; a port also gets a pin shape."""
    if port:
        rect(cell, f"{layer}.pin", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        cell.shapes(LI[f"{layer}.pin"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    cell.shapes(LI[f"{layer}.txt"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# ---- the bit cell (cell A; B is its mirror about y = H) -----------------------------------------
H = 2.2            # cell height along BL: the pair is 2H
WC = 9.8           # column width
# x columns
N3X = (0.8, 1.8)       # N3, W = 1.0 along x, gate (WL) horizontal, L = 1.0
BLX = 1.3              # BL Metal2 line
NX = 2.9               # N1 (lower band) and N2 (upper band) centre; VSS Metal2 line
PX = 4.9               # P1 (lower) and P2 (upper) centre; VDD Metal2 line
P3X = (5.8, 8.8)       # P3, W = 3.0
FGX = 7.3              # FGND Metal2 line
NW_LEFT = 3.61         # NWell edge: N2's right edge (3.3) + 0.31
NW_RIGHT = 9.65
M2W = 0.24             # width of the vertical Metal2 lines
VLINES = {"BL": BLX, "VSS": NX, "VDD": PX, "FGND": FGX}
WLY = H - 0.69         # WL Metal3 line (cell A)
WAZY = 0.34            # WAZ Metal3 line (cell A)


def draw_cell(c):
    # -- N3: BL contacts on y = H (shared with B), gate [H-1.19, H-0.19], q contacts at H-1.38
    x1, x2 = N3X
    rect(c, "Activ", x1, H - 1.53, x2, H + 0.15)
    rect(c, "GatPoly", x1 - 0.18, H - 1.19, x2 + 0.18, H - 0.19)
    conts_x(c, x1, x2, H)
    conts_x(c, x1, x2, H - 1.38)
    rect(c, "Metal1", x1 + 0.02, H - 0.15, x2 - 0.02, H + 0.15)          # BL pad
    via1(c, BLX, H)
    # WL: poly pad left of N3, contact, Via1, Metal2 pad, Via2 to the WL Metal3 line
    wx = 0.45
    rect(c, "GatPoly", wx - 0.15, WLY - 0.15, x1 - 0.18, WLY + 0.15)
    cont(c, wx, WLY)
    rect(c, "Metal1", wx - 0.15, WLY - 0.15, wx + 0.15, WLY + 0.15)
    via1(c, wx, WLY)
    rect(c, "Metal2", wx - 0.17, WLY - 0.22, wx + 0.17, WLY + 0.22)
    via2(c, wx, WLY)
    # -- N1 (lower band): VSS source on y = 0, gate [0.19, 0.54] (L 0.35), qz drain at 0.73
    n1 = (NX - 0.25, NX + 0.25)
    rect(c, "Activ", n1[0], -0.15, n1[1], 0.88)
    cont(c, NX, 0.0)
    cont(c, NX, 0.73)
    # -- N2 (upper band): VSS source on y = H, gate [H-0.32, H-0.19] (L 0.13), q drain at H-0.51
    n2 = (NX - 0.4, NX + 0.4)
    rect(c, "Activ", n2[0], H - 0.66, n2[1], H + 0.15)
    conts_x(c, n2[0], n2[1], H)
    conts_x(c, n2[0], n2[1], H - 0.51)
    # -- P1 (lower band, dog-bone, W 0.15): VDD source pad on y = 0, gate [0.22, 0.62] (L 0.4),
    #    qz drain pad [0.69, 0.99]
    rect(c, "Activ", PX - 0.15, -0.15, PX + 0.15, 0.15)
    rect(c, "Activ", PX - 0.075, 0.0, PX + 0.075, 0.99)
    rect(c, "Activ", PX - 0.15, 0.69, PX + 0.15, 0.99)
    cont(c, PX, 0.0)
    cont(c, PX, 0.84)
    # -- P2 (upper band, W 0.65): VDD source on y = H, gate [H-0.44, H-0.19] (L 0.25), q at H-0.63
    p2 = (PX - 0.325, PX + 0.325)
    rect(c, "Activ", p2[0], H - 0.78, p2[1], H + 0.15)
    conts_x(c, p2[0], p2[1], H)
    conts_x(c, p2[0], p2[1], H - 0.63)
    # -- P3 (lower band, W 3.0): FGND source on y = 0, gate [0.19, 0.49] (L 0.3), qz at 0.68
    rect(c, "Activ", P3X[0], -0.15, P3X[1], 0.83)
    conts_x(c, P3X[0], P3X[1], 0.0)
    conts_x(c, P3X[0], P3X[1], 0.68)
    rect(c, "GatPoly", P3X[0] - 0.18, 0.19, P3X[1] + 0.18, 0.49)
    # WAZ: poly pad right of P3, stack to the WAZ Metal3 line
    zx = P3X[1] + 0.45
    rect(c, "GatPoly", P3X[1] + 0.18, 0.19, zx + 0.15, 0.49)
    cont(c, zx, WAZY)
    rect(c, "Metal1", zx - 0.15, WAZY - 0.15, zx + 0.15, WAZY + 0.15)
    via1(c, zx, WAZY)
    rect(c, "Metal2", zx - 0.17, WAZY - 0.22, zx + 0.17, WAZY + 0.22)
    via2(c, zx, WAZY)
    # -- gate q (N1, P1; lower band): N1 part L 0.35, bridge, P1 part L 0.4; strip S2 up to a
    #    contact at H-0.77 on the q line
    rect(c, "GatPoly", n1[0] - 0.18, 0.19, PX - 0.275, 0.54)
    rect(c, "GatPoly", PX - 0.275, 0.22, PX + 0.255, 0.62)
    s2 = NW_LEFT + 0.52              # strip S2's centre
    rect(c, "GatPoly", s2 - 0.065, 0.19, s2 + 0.065, H - 0.77)
    rect(c, "GatPoly", s2 - 0.15, H - 0.92, s2 + 0.15, H - 0.62)
    cont(c, s2, H - 0.77)
    # -- gate qz (N2, P2; upper band): N2 part L 0.13, bridge, P2 part L 0.25; strip S1 down to a
    #    contact at 0.95 on the qz line
    rect(c, "GatPoly", n2[0] - 0.18, H - 0.32, PX - 0.325 - 0.18, H - 0.19)
    rect(c, "GatPoly", p2[0] - 0.18, H - 0.44, p2[1] + 0.18, H - 0.19)
    s1 = NW_LEFT + 0.04
    rect(c, "GatPoly", s1 - 0.065, 0.80, s1 + 0.065, H - 0.19)
    rect(c, "GatPoly", s1 - 0.15, 0.80, s1 + 0.15, 1.10)
    cont(c, s1, 0.95)
    # -- Metal1: q (N3 drain, N2 and P2 drains, gate contact S2)
    rect(c, "Metal1", x1 + 0.02, H - 1.46, NX - 0.75, H - 1.30)
    rect(c, "Metal1", NX - 0.95, H - 1.46, NX - 0.75, H - 0.43)
    rect(c, "Metal1", NX - 0.95, H - 0.71, PX + 0.4, H - 0.43)
    rect(c, "Metal1", s2 - 0.13, H - 0.85, s2 + 0.13, H - 0.6)
    # -- Metal1: qz (N1, P1, P3 drains, gate contact S1)
    rect(c, "Metal1", NX - 0.13, 0.60, P3X[1] - 0.02, 0.92)
    rect(c, "Metal1", s1 - 0.13, 0.60, s1 + 0.13, 1.03)
    # -- rails on y = 0: VSS (substrate tie, N1), VDD (P1), FGND (P3)
    tx = (x1 + 0.18, x1 + 0.82)      # substrate tie under the N3 column
    rect(c, "Activ", tx[0], -0.15, tx[1], 0.15)
    rect(c, "pSD", x1, -0.33, x2, 0.33)
    conts_x(c, tx[0], tx[1], 0.0)
    rect(c, "Metal1", tx[0] + 0.02, -0.15, NX + 0.25, 0.15)
    via1(c, NX, 0.0)
    rect(c, "Metal1", PX - 0.15, -0.15, PX + 0.15, 0.15)
    via1(c, PX, 0.0)
    rect(c, "Metal1", P3X[0] + 0.02, -0.15, P3X[1] - 0.02, 0.15)
    via1(c, FGX, 0.0)
    # -- rails on y = H: VSS (N2), VDD (P2 and an NWell tie over the P3 column)
    rect(c, "Metal1", n2[0] + 0.02, H - 0.15, n2[1] - 0.02, H + 0.15)
    via1(c, NX, H)
    ntx = (6.2, 6.84)
    rect(c, "Activ", ntx[0], H - 0.15, ntx[1], H + 0.15)
    conts_x(c, ntx[0], ntx[1], H)
    rect(c, "Metal1", p2[0] + 0.02, H - 0.15, ntx[1] - 0.02, H + 0.15)
    via1(c, PX, H)
    # -- wells and implants
    rect(c, "NWell", NW_LEFT, 0.0, NW_RIGHT, H)
    rect(c, "pSD", PX - 0.325 - 0.3, 0.0, PX + 0.325 + 0.3, H)
    rect(c, "pSD", P3X[0] - 0.3, -1.01, zx + 0.25, 1.01)
    # -- vertical Metal2 lines and horizontal Metal3 lines of this cell
    for x in VLINES.values():
        rect(c, "Metal2", x - M2W / 2, 0.0, x + M2W / 2, H)
    rect(c, "Metal3", 0.0, WLY - 0.1, WC, WLY + 0.1)
    rect(c, "Metal3", 0.0, WAZY - 0.1, WC, WAZY + 0.1)


# ---- the foot: sense amplifier (row R1) and write driver with precharge (row R2) ---------------
# Standard-cell-like rows with vertical gates (W along y). R1: VSS rail on top, nMOS strip, routing
# channel, pMOS strip, VDD rail (shared with R2). R2: pMOS strip, channel, nMOS strip, VSS rail.
# In a channel, gate contacts and S/D columns reach Metal3 tracks by Metal2 stubs; a gate shared by
# the nMOS and the pMOS strip is one poly line with its contact on its track.
SD = 0.7       # a contacted S/D column with a Metal2 stub (stub pitch 0.415 from the next gate)
SDR = 0.38     # a contacted S/D column that only goes to a rail
SDI = 0.30     # an internal node with no contact


def layout_strip(x0, seq):
    """x positions of a strip. seq: ('s', net, width) and ('g', net, L, W). Returns a list of
    dicts with x1, x2 and the item's data."""
    out, x = [], x0
    for item in seq:
        if item[0] == "s":
            out.append({"kind": "s", "net": item[1], "x1": x, "x2": x + item[2]})
            x += item[2]
        else:
            out.append({"kind": "g", "net": item[1], "L": item[2], "W": item[3], "x1": x, "x2": x + item[2]})
            x += item[2]
    return out


def draw_strip(c, items, edge, dirn):
    """Actives, gates (poly 0.18 beyond the active at both ends) and S/D contacts with their Metal1.
    edge: the strip's aligned edge; dirn +1: the devices grow up from it, -1: down. Where two gates
    of a strip differ in W, the S/D between them has the narrower W, and the wider device's active
    goes on only 0.23 beyond its gate (Act.c), 0.07 or more from the narrower gate (Gat.d): a node
    gets no more junction than it needs. Contacts sit in the narrower part."""
    def span(w):
        return sorted((edge, edge + dirn * w))
    for i, it in enumerate(items):
        if it["kind"] == "g":
            lo, hi = span(it["W"])
            rect(c, "Activ", it["x1"], lo, it["x2"], hi)
            rect(c, "GatPoly", it["x1"], lo - 0.18, it["x2"], hi + 0.18)
            continue
        ws = [items[j]["W"] for j in (i - 1, i + 1) if 0 <= j < len(items)]
        lo, hi = span(min(ws))
        rect(c, "Activ", it["x1"], lo, it["x2"], hi)
        it["far"] = edge + dirn * min(ws)
        if len(ws) == 2 and ws[0] != ws[1]:
            lo, hi = span(max(ws))
            if ws[1] > ws[0]:
                rect(c, "Activ", it["x2"] - 0.23, lo, it["x2"], hi)
            else:
                rect(c, "Activ", it["x1"], lo, it["x1"] + 0.23, hi)
        if it.get("nocont"):
            continue
        xc = (it["x1"] + it["x2"]) / 2
        it["xc"] = xc
        lo, hi = span(min(ws))
        conts_y(c, xc, lo, hi)
        rect(c, "Metal1", xc - 0.13, lo + 0.02, xc + 0.13, hi - 0.02)
        it["m1"] = (lo + 0.02, hi - 0.02)


def sd_via(c, it, dirn, xv=None):
    """Via1 just past the S/D's active on its channel side (dirn: the way to the channel), on a
    Metal1 extension of its strip; xv moves the via sideways on a Metal1 tab. Returns (x, y)."""
    yv = it["far"] + dirn * 0.05
    xc = it["xc"]
    rect(c, "Metal1", xc - 0.13, yv - 0.145, xc + 0.13, yv + 0.145)
    rect(c, "Metal1", xc - 0.13, it["far"], xc + 0.13, yv)
    if xv is not None:
        rect(c, "Metal1", min(xv, xc) - 0.145, yv - 0.13, max(xv, xc) + 0.145, yv + 0.13)
        xc = xv
    via1(c, xc, yv)
    return xc, yv


def gate_pad(c, x, y, poly_to):
    """A poly contact pad centred at (x, y), a poly leg to poly_to (a y on the gate), Metal1 and Via1."""
    rect(c, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(c, "GatPoly", x - 0.065, min(y, poly_to), x + 0.065, max(y, poly_to))
    cont(c, x, y)
    rect(c, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via1(c, x, y)


def m2_stub(c, x, y1, y2):
    lo, hi = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if hi - lo < 0.74:                      # Metal2 area >= 0.144 um2
        lo, hi = (lo + hi) / 2 - 0.37, (lo + hi) / 2 + 0.37
    rect(c, "Metal2", x - 0.1, lo, x + 0.1, hi)


def track(c, y, x1, x2):
    rect(c, "Metal3", min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def gx(it):
    return (it["x1"] + it["x2"]) / 2


def draw_foot(c):
    # ---- R1: the sense amplifier ----------------------------------------------------------
    # One nMOS strip and one pMOS strip, gate columns aligned: SAE inverter (g1), header/foot of
    # the input stage (g2), the input pair on one straight poly line (g3, L 0.25, in the middle of
    # both strips), transmission gate (g4), feedback clocked inverter (g5, g6), output inverter (g7).
    y_vss1, y_nt = -2.2, -2.75
    yA = y_nt - 1.0 - 0.36                   # nMOS-only gate contacts under the tallest nMOS
    TS2, TSAE, TBL, TSB, TQ, TY = (yA - 0.45 - 0.5 * k for k in range(6))
    yD = TY - 0.5                            # pMOS-only gate contacts over the tallest pMOS
    y_pb = yD - 0.36 - 2.0
    y_vdd = y_pb - 0.55
    x0 = 2.6
    nseq = [("s", "saeb", SDR), ("g", "SAE", 0.13, 0.5), ("s", "VSS", SD), ("g", "SAE", 0.13, 1.0),
            ("s", "sf", SDI), ("g", "BL", 0.25, 0.6), ("s", "x", SD), ("g", "SAE", 0.13, 0.5),
            ("s", "y", SD), ("g", "saeb", 0.13, 0.3), ("s", "fb", SDI), ("g", "Q", 0.13, 0.3),
            ("s", "VSS", SD), ("g", "y", 0.13, 0.6), ("s", "Q", SDR)]
    pseq = [("s", "saeb", SDR), ("g", "SAE", 0.13, 1.0), ("s", "VDD", SD), ("g", "saeb", 0.13, 2.0),
            ("s", "sh", SDI), ("g", "BL", 0.25, 2.0), ("s", "x", SD), ("g", "saeb", 0.13, 0.5),
            ("s", "y", SD), ("g", "SAE", 0.13, 0.3), ("s", "fa", SDI), ("g", "Q", 0.13, 0.3),
            ("s", "VDD", SD), ("g", "y", 0.13, 1.2), ("s", "Q", SDR)]
    N = layout_strip(x0, nseq)
    P = layout_strip(x0, pseq)
    for it in N + P:
        if it["kind"] == "s" and it["net"] in ("sf", "fb", "sh", "fa"):
            it["nocont"] = True
    draw_strip(c, N, y_nt, -1)
    draw_strip(c, P, y_pb, +1)
    # S/D columns on VSS / VDD run to their rails
    for it in N:
        if it["kind"] == "s" and it["net"] == "VSS":
            rect(c, "Metal1", it["xc"] - 0.13, y_vss1, it["xc"] + 0.13, it["m1"][1])
    for it in P:
        if it["kind"] == "s" and it["net"] == "VDD":
            rect(c, "Metal1", it["xc"] - 0.13, y_vdd, it["xc"] + 0.13, it["m1"][0])
    # gates shared by both strips: one poly line, contacted on its track
    for i, ty in {1: TSAE, 5: TBL, 13: TY}.items():
        x = gx(N[i])
        rect(c, "GatPoly", N[i]["x1"], y_pb + P[i]["W"], N[i]["x2"], y_nt - N[i]["W"])
        gate_pad(c, x, ty, ty)
        m2_stub(c, x, ty, ty)
        via2(c, x, ty)
    x6 = gx(N[11])                                    # Q into the feedback inverter
    rect(c, "GatPoly", N[11]["x1"], y_pb + P[11]["W"], N[11]["x2"], y_nt - N[11]["W"])
    gate_pad(c, x6, TQ, TQ)
    rect(c, "Metal2", x6 - 0.1, TQ - 0.145, x6 + 0.4, TQ + 0.145)
    via2(c, x6, TQ)
    # split gates: nMOS part contacted in row A, pMOS part in row D
    for i, ty in {3: TSAE, 7: TSAE, 9: TS2}.items():
        x = gx(N[i])
        gate_pad(c, x, yA, y_nt - N[i]["W"])
        m2_stub(c, x, yA, ty)
        via2(c, x, ty)
    for i, ty in {3: TSB, 7: TSB, 9: TSAE}.items():
        x = gx(P[i])
        gate_pad(c, x, yD, y_pb + P[i]["W"])
        m2_stub(c, x, yD, ty)
        via2(c, x, ty)
    # saeb of g5's nMOS: TS2 to g6's column, down to TSB
    track(c, TS2, gx(N[9]), x6)
    via2(c, x6, TS2)
    m2_stub(c, x6, TS2, TSB)
    via2(c, x6, TSB)
    # S/D columns that join the strips: saeb (0, Metal2 left of the strip) and Q (14, Metal2
    # right of the strip); x (6) and y (8) on narrow Metal1 straight down the channel, so that
    # the gate stubs beside them on Metal2 couple little into these slow nodes
    ends = {}
    for i, xv in {0: N[0]["x1"] - 0.25, 14: N[14]["x2"] + 0.25}.items():
        xa, ya = sd_via(c, N[i], -1, xv)
        xb, yb = sd_via(c, P[i], +1, xv)
        m2_stub(c, xa, ya, yb)
        ends[i] = xa
    for i in (6, 8):
        x = N[i]["xc"]
        rect(c, "Metal1", x - 0.08, P[i]["m1"][1], x + 0.08, N[i]["m1"][0])
        ends[i] = x
    rect(c, "Metal1", ends[8] - 0.105, TY - 0.145, ends[8] + 0.105, TY + 0.145)
    via1(c, ends[8], TY)
    m2_stub(c, ends[8], TY, TY)
    via2(c, ends[0], TSB)
    via2(c, ends[8], TY)
    via2(c, ends[14], TQ)
    # tracks
    track(c, TBL, BLX, gx(N[5]))                        # BL (the trunk) to the input pair's gate
    via2(c, BLX, TBL)
    track(c, TSAE, 0.1, gx(N[9]))                       # SAE, port on the left edge
    track(c, TSB, ends[0], x6)                          # saeb
    track(c, TY, ends[8], gx(N[13]))                    # y
    track(c, TQ, x6, WC - 0.1)                          # Q, port on the right edge
    label(c, "Metal3", 0.2, TSAE, "SAE")
    label(c, "Metal3", WC - 0.2, TQ, "Q")
    # rails, ties, wells and implants of R1
    rect(c, "Metal1", 0.73, y_vss1 - 0.15, WC - 0.05, y_vss1 + 0.15)
    xt = P[-1]["x2"] + 0.1
    rect(c, "Activ", x0, y_vss1 - 0.15, xt, y_vss1 + 0.15)
    rect(c, "pSD", x0 - 0.03, y_vss1 - 0.18, xt + 0.03, y_vss1 + 0.18)
    conts_x(c, x0, xt, y_vss1)
    rect(c, "pSD", x0 - 0.3, y_pb - 0.3, P[-1]["x2"] + 0.3, y_pb + 2.0 + 0.3)
    return {"x0": x0, "y_vdd": y_vdd, "y_vss1": y_vss1, "nw_top": TSB}


def draw_foot2(c, r1):
    # ---- R2: write driver and precharge -----------------------------------------------------
    y_vdd = r1["y_vdd"]
    y_pt = y_vdd - 0.55
    yA = y_pt - 1.0 - 0.36
    TBL, TP, TW, TDZ, TD, TWE = (yA - 0.45 - 0.5 * k for k in range(6))
    yD = TWE - 0.45
    y_nb = yD - 0.36 - 1.5
    y_vss2 = y_nb - 0.55
    x3, x2_, x1_ = 1.8, 4.97, 6.99
    p3 = layout_strip(x3, [("s", "BL", SD), ("g", "wez", 0.13, 1.0), ("s", "pu", SD), ("g", "wez", 0.13, 1.0),
                           ("s", "BL", SD), ("g", "PRE_N", 0.13, 1.0), ("s", "VDD", SDR)])
    n3 = layout_strip(x3, [("s", "BL", SD), ("g", "WE", 0.13, 1.5), ("s", "pd", SD), ("g", "WE", 0.13, 1.5),
                           ("s", "BL", SD)])
    p2 = layout_strip(x2_, [("s", "VDD", SDR), ("g", "dz", 0.13, 1.0), ("s", "pu", SD), ("g", "dz", 0.13, 1.0),
                            ("s", "VDD", SDR)])
    n2 = layout_strip(x2_, [("s", "VSS", SDR), ("g", "dz", 0.13, 1.5), ("s", "pd", SD), ("g", "dz", 0.13, 1.5),
                            ("s", "VSS", SDR)])
    p1 = layout_strip(x1_, [("s", "dz", SD), ("g", "D", 0.13, 1.0), ("s", "VDD", SDR), ("g", "WE", 0.13, 1.0),
                            ("s", "wez", SD)])
    n1 = layout_strip(x1_, [("s", "dz", SD), ("g", "D", 0.13, 0.5), ("s", "VSS", SDR), ("g", "WE", 0.13, 0.5),
                            ("s", "wez", SD)])
    for s in (p3, p2, p1):
        draw_strip(c, s, y_pt, -1)
    for s in (n3, n2, n1):
        draw_strip(c, s, y_nb, +1)
    # rails
    for s in (p3, p2, p1):
        for it in s:
            if it["kind"] == "s" and it["net"] == "VDD":
                rect(c, "Metal1", it["xc"] - 0.13, it["m1"][0], it["xc"] + 0.13, y_vdd)
    for s in (n3, n2, n1):
        for it in s:
            if it["kind"] == "s" and it["net"] == "VSS":
                rect(c, "Metal1", it["xc"] - 0.13, y_vss2, it["xc"] + 0.13, it["m1"][1])
    # common gates: dz (group 2, twice), D, WE (group 1)
    for s_p, s_n, i, ty in ((p2, n2, 1, TDZ), (p2, n2, 3, TDZ), (p1, n1, 1, TD), (p1, n1, 3, TWE)):
        x = gx(s_p[i])
        rect(c, "GatPoly", s_p[i]["x1"], y_pt - s_p[i]["W"], s_p[i]["x2"], y_nb + s_n[i]["W"])
        gate_pad(c, x, ty, ty)
        m2_stub(c, x, ty, ty)
        via2(c, x, ty)
    # split gates of group 3: wez on the pMOS, WE on the nMOS; PRE_N on the precharge
    for i in (1, 3):
        x = gx(p3[i])
        gate_pad(c, x, yA, y_pt - p3[i]["W"])
        m2_stub(c, x, yA, TW)
        via2(c, x, TW)
        gate_pad(c, x, yD, y_nb + n3[i]["W"])
        m2_stub(c, x, yD, TWE)
        via2(c, x, TWE)
    x = gx(p3[5])
    gate_pad(c, x, yA, y_pt - p3[5]["W"])
    m2_stub(c, x, yA, TP)
    via2(c, x, TP)
    # S/D columns joining the strips: BL (group 3, twice), dz and wez (group 1)
    for s_p, s_n, i, ty in ((p3, n3, 0, TBL), (p3, n3, 4, TBL), (p1, n1, 0, TDZ), (p1, n1, 4, TW)):
        x = s_p[i]["xc"]
        yp = s_p[i]["m1"][0] + 0.145
        yn = s_n[i]["m1"][1] - 0.145
        via1(c, x, yp)
        via1(c, x, yn)
        m2_stub(c, x, yn, yp)
        via2(c, x, ty)
    # pu (pMOS, above the strip) and pd (nMOS, below the strip) on Metal2
    ypu, ypd = y_pt + 0.2, y_nb - 0.2
    for s, yy, y_end in ((p3, ypu, 1), (p2, ypu, 1), (n3, ypd, 0), (n2, ypd, 0)):
        it = s[2]
        ym = it["m1"][y_end] - (0.145 if y_end else -0.145)
        via1(c, it["xc"], ym)
        m2_stub(c, it["xc"], ym, yy)
    rect(c, "Metal2", p3[2]["xc"] - 0.1, ypu - 0.1, p2[2]["xc"] + 0.1, ypu + 0.1)
    rect(c, "Metal2", n3[2]["xc"] - 0.1, ypd - 0.1, n2[2]["xc"] + 0.1, ypd + 0.1)
    # tracks and ports
    track(c, TP, 0.1, gx(p3[5]))
    track(c, TW, gx(p3[1]), p1[4]["xc"])
    track(c, TDZ, gx(p2[1]), p1[0]["xc"])
    track(c, TD, gx(p1[1]), WC - 0.1)
    track(c, TWE, gx(p3[1]), WC - 0.1)
    track(c, TBL, BLX, p3[4]["xc"])
    via2(c, BLX, TBL)
    label(c, "Metal3", 0.2, TP, "PRE_N")
    label(c, "Metal3", WC - 0.2, TD, "D")
    label(c, "Metal3", WC - 0.2, TWE, "WE")
    # rails, ties, wells and implants
    xr = p1[-1]["x2"] + 0.3
    rect(c, "Metal1", 0.28, y_vdd - 0.15, xr, y_vdd + 0.15)
    xr = WC - 0.05
    rect(c, "Activ", x3, y_vdd - 0.15, p1[-1]["x2"], y_vdd + 0.15)
    conts_x(c, x3, p1[-1]["x2"], y_vdd)
    rect(c, "Metal1", x3, y_vss2 - 0.15, xr, y_vss2 + 0.15)
    xt = p1[-1]["x2"]
    rect(c, "Activ", x3, y_vss2 - 0.15, xt, y_vss2 + 0.15)
    rect(c, "pSD", x3 - 0.03, y_vss2 - 0.18, xt + 0.03, y_vss2 + 0.18)
    conts_x(c, x3, xt, y_vss2)
    rect(c, "pSD", x3 - 0.3, y_pt - 1.0 - 0.3, p1[-1]["x2"] + 0.3, y_pt + 0.3)
    rect(c, "NWell", 1.45, yA - 0.2, p1[-1]["x2"] + 0.5, r1["nw_top"])
    return {"y_vss2": y_vss2, "xr": xr, "TBL": TBL}


def draw_trunks(c, r1, r2):
    """Supplies and BL between the array and the foot: VDD down the left edge, VSS down the right
    edge, BL straight down from the array to the write driver's track."""
    yj = -1.2                                  # the array's VDD line jogs left on Metal1
    rect(c, "Metal1", 0.28, yj - 0.15, PX + 0.15, yj + 0.15)
    rect(c, "Metal2", PX - M2W / 2, yj - 0.15, PX + M2W / 2, 0.0)
    via1(c, PX, yj)
    vx, sx = 0.4, WC - 0.2
    rect(c, "Metal2", vx - 0.12, r1["y_vdd"] - 0.15, vx + 0.12, yj + 0.15)
    via1(c, vx, yj)
    via1(c, vx, r1["y_vdd"])
    rect(c, "Metal2", NX - M2W / 2, r1["y_vss1"] - 0.15, NX + M2W / 2, 0.0)   # the array's VSS line
    via1(c, NX, r1["y_vss1"])
    rect(c, "Metal2", sx - 0.12, r2["y_vss2"] - 0.15, sx + 0.12, r1["y_vss1"] + 0.15)
    via1(c, sx, r1["y_vss1"])
    via1(c, sx, r2["y_vss2"])
    rect(c, "Metal2", BLX - M2W / 2, r2["TBL"] - 0.15, BLX + M2W / 2, 0.0)    # BL trunk
    label(c, "Metal2", vx, -5.0, "VDD", w=0.2, h=0.4)
    label(c, "Metal2", sx, -8.0, "VSS", w=0.2, h=0.4)
    label(c, "Metal2", FGX, -0.2, "FGND", w=0.2, h=0.2)
    label(c, "Metal2", BLX, -1.8, "bl", port=False)


def main(argv):
    out = Path(argv[0] if argv else "build/layout/column.gds")
    top = ly.create_cell("column")
    cellA = ly.create_cell("column_wacell")
    draw_cell(cellA)
    for k in range(8):
        y0 = 2 * H * k
        top.insert(db.CellInstArray(cellA.cell_index(), db.Trans(0, False, 0, nm(y0))))
        top.insert(db.CellInstArray(cellA.cell_index(), db.Trans(0, True, 0, nm(y0 + 2 * H))))
    # the array's two ends (its rail lines at y = 0 and y = 16 H): the well, the pSD of the P column
    # and the vertical Metal2 lines go on past the shared contacts
    for yend, sign in ((0.0, -1), (16 * H, 1)):
        rect(top, "NWell", NW_LEFT, yend, NW_RIGHT, yend + sign * 0.6)
        rect(top, "pSD", PX - 0.625, yend, PX + 0.625, yend + sign * 0.5)
        for x in VLINES.values():
            rect(top, "Metal2", x - M2W / 2, yend, x + M2W / 2, yend + sign * 0.3)
    r1 = draw_foot(top)
    r2 = draw_foot2(top, r1)
    draw_trunks(top, r1, r2)
    for r in range(16):
        mirrored = r % 2
        base = 2 * H * (r // 2)
        wl = base + (2 * H - WLY if mirrored else WLY)
        waz = base + (2 * H - WAZY if mirrored else WAZY)
        label(top, "Metal3", 0.1, wl, f"WL{r}")
        label(top, "Metal3", 0.1, waz, f"WAZ{r}")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
