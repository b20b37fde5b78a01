"""hesper-lfp layout pieces: Miller network, CMFB and output chopper (SKY130, gdstk).

draw_miller(lib), draw_cmfb(lib), draw_chop(lib) each add one cell to `lib` and return
(cell, ports); ports = {net: (x, y) or [(x, y), ...]}, centres of met2 landing pads (0.7 x 0.7)
in the piece's own coordinates, lower left of the bounding box at (0, 0).
Wiring inside a piece: li1, met1, met2 only (met3/met4 only for the MIM capacitors of the Miller
piece). Rules and device recipes: SKY130 layout facts for a gdstk-drawn OTA core, sections 3 and 4.
Run as a script: writes the test GDS files to build/h2/.
"""
import os
import gdstk

GRID = 0.005
LAY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "rbody": (66, 13), "bound": (235, 4),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

SD = 0.29      # S/D diff between gates or past the last gate: 0.06 + licon 0.17 + 0.06
PAD = 0.7      # met2 landing pad side (contract: >= 0.6)


def sn(v):
    """Snap to the 5 nm grid."""
    return round(round(v / GRID) * GRID, 3)


def rect(c, lay, x0, y0, x1, y1):
    l, d = LAY[lay]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    c.add(gdstk.rectangle((sn(x0), sn(y0)), (sn(x1), sn(y1)), layer=l, datatype=d))


def rc(c, lay, cx, cy, w, h):
    """Rectangle by centre and size."""
    rect(c, lay, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)


def ncut(length, size, pitch, margin):
    """How many cuts of `size` at `pitch` fit in `length` with `margin` at both ends."""
    return max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)


def cuts(c, lay, cx, cy, n, size, pitch, vertical=True):
    """A centred row (vertical=False) or column of n square cuts; returns the centres."""
    pos = []
    for k in range(n):
        o = (k - (n - 1) / 2) * pitch
        x, y = (cx, cy + o) if vertical else (cx + o, cy)
        rc(c, lay, x, y, size, size)
        pos.append((x, y))
    return pos


# ---- contacts ----------------------------------------------------------------------------------
def v1(c, x, y):
    """via1 with 0.32 met1 and met2 pads (0.085 enclosure all round covers via.4a/5a, m2.4/5)."""
    rc(c, "via", x, y, 0.15, 0.15)
    rc(c, "met1", x, y, 0.32, 0.32)
    rc(c, "met2", x, y, 0.32, 0.32)


def mc(c, x, y):
    """mcon on a 0.33 li pad with a 0.32 met1 pad (li.6 area, m1.4/m1.5)."""
    rc(c, "mcon", x, y, 0.17, 0.17)
    rc(c, "li", x, y, 0.33, 0.33)
    rc(c, "met1", x, y, 0.32, 0.32)


def pad2(c, x, y):
    """met2 landing pad for a port (room for a via2 from the lead's met3)."""
    rc(c, "met2", x, y, PAD, PAD)
    return (sn(x), sn(y))


def gcon(c, x, y):
    """Poly contact on a 0.33 tall gate bar: licon 0.08 inside the poly (licon.8/8a), npc 0.10
    around it, li pad, mcon, met1 pad. The bar itself is drawn by the caller."""
    rc(c, "licon", x, y, 0.17, 0.17)
    rc(c, "npc", x, y, 0.37, 0.37)
    mc(c, x, y)


# ---- transistor row ------------------------------------------------------------------------------
def mos_row(c, x0, y0, w, l, nf, pch, lvt=False, bar="top", bars=None):
    """nf vertical gates (width l) on one horizontal diff strip of height w, lower left (x0, y0).
    Every S/D region is one licon column with li and a 0.26 wide met1 column (wide enough for a
    via1 anywhere along it). Gates run into poly bars `bars` = [(xa, xb), ...] 0.155 beyond the
    diff on side `bar` (0.235 to the bar's licon: licon.14 and psdm rule for p-diff), endcap 0.13
    on the other side. Returns a dict: cols (S/D column x), gates (gate left x), m1 (met1 column
    y range), bary (bar centre y), xr (diff right edge)."""
    pitch = l + SD
    xr = x0 + nf * l + (nf + 1) * SD
    rect(c, "diff", x0, y0, xr, y0 + w)
    rect(c, "psdm" if pch else "nsdm", x0 - 0.125, y0 - 0.125, xr + 0.125, y0 + w + 0.125)
    if lvt:
        rect(c, "lvtn", x0 - 0.18, y0 - 0.18, xr + 0.18, y0 + w + 0.18)
    if bar == "top":
        by0, by1 = y0 + w + 0.155, y0 + w + 0.485
        py0, py1 = y0 - 0.13, by1
    else:
        by0, by1 = y0 - 0.485, y0 - 0.155
        py0, py1 = by0, y0 + w + 0.13
    gates = [x0 + SD + i * pitch for i in range(nf)]
    for g in gates:
        rect(c, "poly", g, py0, g + l, py1)
    for xa, xb in (bars or [(gates[0], gates[-1] + l)]):
        rect(c, "poly", xa, by0, xb, by1)
    cols = [x0 + SD / 2 + j * pitch for j in range(nf + 1)]
    nl = ncut(w, 0.17, 0.34, 0.06)
    ym = y0 + w / 2
    lil = (nl - 1) * 0.34 + 0.17 + 0.16        # li column: 0.08 past the end licons
    nm = ncut(lil, 0.17, 0.36, 0.0)
    m1h = (nm - 1) * 0.36 + 0.17 + 0.12         # met1: 0.06 past the end mcons
    for cx in cols:
        cuts(c, "licon", cx, ym, nl, 0.17, 0.34)
        rc(c, "li", cx, ym, 0.17, lil)
        cuts(c, "mcon", cx, ym, nm, 0.17, 0.36)
        rc(c, "met1", cx, ym, 0.26, m1h)
    return dict(cols=[sn(x) for x in cols], gates=gates, m1=(sn(ym - m1h / 2), sn(ym + m1h / 2)),
                bary=sn((by0 + by1) / 2), xr=sn(xr), by=(by0, by1))


def col_to(c, x, ya, yb, vias=()):
    """Extend a met1 column (0.26 wide) from ya to yb and put via1 at the given y values."""
    rect(c, "met1", x - 0.13, ya, x + 0.13, yb)
    for y in vias:
        v1(c, x, y)


def strap(c, xa, xb, y, wd=0.32):
    """Horizontal met2 strap."""
    rect(c, "met2", xa, y - wd / 2, xb, y + wd / 2)


def tap(c, x0, y0, x1, y1, ntap):
    """Tap rectangle (0.41 across: licon 0.17 + 0.12 each side, licon.7) with licons, li, mcons and
    a met1 strip along its length; implant 0.125 past it. Returns the centre line."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    rect(c, "tap", x0, y0, x1, y1)
    rect(c, "nsdm" if ntap else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    vert = (y1 - y0) >= (x1 - x0)
    L = (y1 - y0) if vert else (x1 - x0)
    nl = ncut(L, 0.17, 0.34, 0.06)
    cuts(c, "licon", cx, cy, nl, 0.17, 0.34, vert)
    lil = (nl - 1) * 0.34 + 0.33
    nm = ncut(lil, 0.17, 0.36, 0.0)
    m1l = (nm - 1) * 0.36 + 0.29
    cuts(c, "mcon", cx, cy, nm, 0.17, 0.36, vert)
    if vert:
        rc(c, "li", cx, cy, 0.17, lil)
        rc(c, "met1", cx, cy, 0.26, m1l)
    else:
        rc(c, "li", cx, cy, lil, 0.17)
        rc(c, "met1", cx, cy, m1l, 0.26)
    return sn(cx), sn(cy)


def finish(c, ports, margins=None):
    """Move the cell so that its bounding box starts at (0, 0), with the outermost 0.5 um free of
    nwell/diff/tap (and other margins per layer if given): a prBoundary rectangle is drawn that far
    outside those layers (and around all else). Returns the moved ports."""
    keep = {LAY[k]: 0.5 for k in ("nwell", "diff", "tap")}
    keep.update({LAY[k]: v for k, v in (margins or {}).items()})
    xs, ys = [], []
    for p in c.polygons:
        bb = p.bounding_box()
        g = keep.get((p.layer, p.datatype), 0.0)
        xs += [bb[0][0] - g, bb[1][0] + g]
        ys += [bb[0][1] - g, bb[1][1] + g]
    x0, y0, x1, y1 = sn(min(xs)), sn(min(ys)), sn(max(xs)), sn(max(ys))
    rect(c, "bound", x0, y0, x1, y1)
    for p in c.polygons:
        p.translate(-x0, -y0)
    for lab in c.labels:
        lab.origin = (lab.origin[0] - x0, lab.origin[1] - y0)
    out = {}
    for k, v in ports.items():
        if isinstance(v, list):
            out[k] = [(sn(x - x0), sn(y - y0)) for x, y in v]
        else:
            out[k] = (sn(v[0] - x0), sn(v[1] - y0))
    return out


# ---- Miller network -------------------------------------------------------------------------------
def res_hpo(c, xc, y0, w, l, ns=2, sp=0.17, marks=True):
    """Vertical res_high_po, body (66/13 marker, = l) from y0 to y0 + l, poly w wide centred at xc.
    Heads 2.08 long (Magic's 0.08 makes the 2.16 minimum), each with ns licon slots 0.19 x 2.0 from
    the marker edge, sp apart (w=1: two slots 0.225 from the poly sides; w=0.35: one slot, 0.08 of
    poly each side, licon.8), li over the head, mcons, met1 0.03 inside the poly. rpm 0.2, psdm
    0.11, npc 0.095 past the poly (marks=False: the caller draws them once over a block): Magic
    needs poly + rpm + 66/13 + psdm + npc together. Returns the head met1 centres (bottom, top)
    and the met1 head size."""
    hd = 2.08
    x0, x1 = xc - w / 2, xc + w / 2
    rect(c, "poly", x0, y0 - hd, x1, y0 + l + hd)
    rect(c, "rbody", x0, y0, x1, y0 + l)
    if marks:
        rect(c, "rpm", x0 - 0.2, y0 - hd - 0.2, x1 + 0.2, y0 + l + hd + 0.2)
        rect(c, "psdm", x0 - 0.11, y0 - hd - 0.11, x1 + 0.11, y0 + l + hd + 0.11)
        rect(c, "npc", x0 - 0.095, y0 - hd - 0.095, x1 + 0.095, y0 + l + hd + 0.095)
    heads = []
    for ya, yb in ((y0 - hd, y0), (y0 + l, y0 + l + hd)):
        top = yb > y0
        s0 = ya if top else yb - 2.0        # slots start at the marker edge
        for k in range(ns):
            sx = xc + (k - (ns - 1) / 2) * (0.19 + sp)
            rect(c, "licon", sx - 0.095, s0, sx + 0.095, s0 + 2.0)
        rect(c, "li", x0, ya, x1, yb)
        m1w, m1h = w - 0.06, hd - 0.03
        my = (ya + yb) / 2 + (0.015 if not top else -0.015)
        my0 = my - m1h / 2
        rect(c, "met1", xc - m1w / 2, my0, xc + m1w / 2, my0 + m1h)
        nx = ncut(m1w, 0.17, 0.36, 0.06)
        ny = ncut(m1h, 0.17, 0.36, 0.06)
        for k in range(ny):
            cuts(c, "mcon", xc, my + (k - (ny - 1) / 2) * 0.36, nx, 0.17, 0.36, vertical=False)
        heads.append((sn(xc), sn(my)))
    return heads, (w - 0.06, hd - 0.03)


def miller_side(c, sx):
    """One side of the Miller network, drawn at x = sx * u (sx = -1: p side, left of the axis).
    The resistor and its substrate tap lie under the outer part of the cap (the MIM cap is met3/
    met4 only, so poly and tap may sit below it); the resistor's z head sits above the cap top,
    where its via stack rises to the top plate's met4 with the met3 island 1.34 clear of capm
    (capm.11, Magic). Returns port centres."""
    X = lambda u: sx * u
    cs = 26.0
    l = 60.0                                    # resistor body (66/13 marker) = l
    ry0 = 2.8                                   # body bottom; x1 head 2.08 below it
    ht_y = ry0 + l + 2.08 / 2 - 0.015           # z head met1 centre (as res_hpo draws it)
    cu0, cu1 = 1.0, 1.0 + cs                    # capm across (u): 2 um between the two caps
    cy1 = ht_y - 0.7 - 1.4                      # capm top: met3 island (1.4 tall) 1.4 above it
    cy0 = cy1 - cs
    rect(c, "capm", X(cu0), cy0, X(cu1), cy1)
    # bottom plate (met3): 0.2 around capm (capm.3 0.14), flange 1.1 below for the via2 row
    rect(c, "met3", X(cu0 - 0.2), cy0 - 1.1, X(cu1 + 0.2), cy1 + 0.2)
    # top plate (met4) 0.195 inside capm, via3 0.2 at 0.4 pitch, 0.3 inside capm (capm.4)
    rect(c, "met4", X(cu0 + 0.195), cy0 + 0.195, X(cu1 - 0.195), cy1 - 0.195)
    n = ncut(cs, 0.2, 0.4, 0.3)
    for i in range(n):
        cuts(c, "via3", X((cu0 + cu1) / 2), cy0 + 0.4 + i * 0.4, n, 0.2, 0.4, vertical=False)
    # bottom plate down to met2: a via2 row 0.7 below capm (capm.8), met2 strip, met2 to the op pad
    # 2.5 below capm (the lead's via2/met3 there stays 1.34 from capm, capm.11)
    yv = cy0 - 0.8
    nv = ncut(cs - 2.0, 0.2, 0.4, 0.0)
    cuts(c, "via2", X((cu0 + cu1) / 2), yv, nv, 0.2, 0.4, vertical=False)
    rect(c, "met2", X(cu0 + 0.5), yv - 0.2, X(cu1 - 0.5), yv + 0.2)
    uo = (cu0 + cu1) / 2
    rect(c, "met2", X(uo - 0.35), cy0 - 2.5, X(uo + 0.35), yv)
    p_o = pad2(c, X(uo), cy0 - 2.5)
    # nulling resistor, 2 um inside the cap's outer edge, straight body from y 2.8 to 62.8
    ur = cu1 - 2.0
    (hb, ht), (hw, hh) = res_hpo(c, X(ur), ry0, 1.0, l)
    # x1 end: via1 pair to the met2 landing pad
    for dy in (-0.17, 0.17):
        rc(c, "via", hb[0], hb[1] + dy, 0.15, 0.15)
    p_x = pad2(c, hb[0], hb[1])
    # z end: via1 to a met2 plate, via2 to a met3 island, via3 to a met4 strip from the top plate
    for dy in (-0.6, -0.25, 0.25, 0.6):
        rc(c, "via", ht[0], ht[1] + dy, 0.15, 0.15)
    rc(c, "met2", ht[0], ht[1], 0.7, hh)
    rc(c, "via2", ht[0], ht[1] - 0.35, 0.2, 0.2)
    rc(c, "met3", ht[0], ht[1], 0.6, 1.4)
    rc(c, "via3", ht[0], ht[1] + 0.35, 0.2, 0.2)
    rect(c, "met4", X(ur - 0.5), cy1 - 1.0, X(ur + 0.5), ht[1] + 0.6)
    # substrate tap (vss) on the inner side of the resistor, 0.8 from its poly, body length
    ut = ur - 0.5 - 0.8 - 0.41
    tx, ty = tap(c, X(ut), ry0, X(ut + 0.41), ry0 + l, False)
    v1(c, tx, ry0 + 1.0)
    p_s = pad2(c, tx, ry0 + 1.0)
    return p_x, p_o, p_s


def draw_miller(lib):
    """Miller compensation of lfp_ota: xrz1/xrz2 (res_high_po w=1 l=60, x1p-zp / x1n-zn, body
    vss) and xcc1/xcc2 (cap_mim_m3_1 26 x 26, top plate zp/zn, bottom plate op/on). The two
    sides mirror about the vertical axis, p side left. capm/met3/met4 only over the caps."""
    c = lib.new_cell("lfp_miller")
    ports = {"vss": []}
    for sx, (xn, on) in ((-1, ("x1p", "op")), (1, ("x1n", "on"))):   # zp / zn stay inside
        p_x, p_o, p_s = miller_side(c, sx)
        ports[xn], ports[on] = p_x, p_o
        ports["vss"].append(p_s)
    # capm 1.5 inside the piece's edge: met3 routed just outside the piece keeps capm.11 (1.34)
    return c, finish(c, ports, margins={"capm": 1.5})


# ---- CMFB ------------------------------------------------------------------------------------------
def res_block(c, xc, yr, out):
    """One 100 um degeneration resistor: five res_high_po_0p35 segments of l=20 in series (netgen
    adds their l), poly 0.35 at a 1.0 pitch, centred at xc, poly from yr. Segment 1 (the source
    end, bottom head) is the inner one, segment 5 (the tail end, top head) the outer one;
    `out` = -1 when outer is to the left. Heads joined by met1: 1-2 and 3-4 at the top, 2-3 and
    4-5 at the bottom. One rpm/psdm/npc over the block. Returns (source head, tail head)."""
    l, hd, w = 20.0, 2.08, 0.35
    xs = [xc + out * (k - 2) * 1.0 for k in range(5)]      # segment 1 .. 5, inner to outer
    heads = []
    for x in xs:
        (hb, ht), _ = res_hpo(c, x, yr + hd, w, l, ns=1, marks=False)
        heads.append((hb, ht))
    xa, xb = min(xs) - w / 2, max(xs) + w / 2
    y0, y1 = yr, yr + l + 2 * hd
    rect(c, "rpm", xa - 0.2, y0 - 0.2, xb + 0.2, y1 + 0.2)
    rect(c, "psdm", xa - 0.11, y0 - 0.11, xb + 0.11, y1 + 0.11)
    rect(c, "npc", xa - 0.095, y0 - 0.095, xb + 0.095, y1 + 0.095)
    for k, end in ((0, 1), (2, 1), (1, 0), (3, 0)):          # (segment k to k+1, 1 = top heads)
        ya = heads[k][end][1]
        rect(c, "met1", xs[k], ya - 0.15, xs[k + 1], ya + 0.15)
    return heads[0][0], heads[4][1]


def draw_cmfb(lib):
    """lfp_cmfb, bottom to top: NMOS diode rows (vref stack, then vcmfb stack with xmoff at its
    right end), the four low-Vt pair devices each in its own n-well (A1 A2 | B2 B1, mirrored
    about the vertical axis: opx left, onx right, the vcm devices inside), the four 100 um
    degeneration resistors above their devices, the tail row (ABBA, common centroid) at the top.
    Each diode row: 8 gates of w=1 l=4, columns X sd vss sd X sd vss sd X (X = vcmfb or vref, the
    gates too), so the a devices (X-sd) and b devices (sd-vss) alternate symmetrically."""
    c = lib.new_cell("lfp_cmfb")
    ports = {"vss": [], "vdd": []}
    # ---- NMOS diode rows ----
    ln, nfn = 4.0, 8
    spanN = nfn * ln + (nfn + 1) * SD           # 34.61
    xN = -spanN / 2
    xNr = -xN
    gcx = spanN / 2 + 0.35                      # gate contacts 0.35 beyond the row ends (their via1
                                                # pads clear the end columns' by 0.14)
    xvr = -(gcx + 0.9)                          # vref riser (met1) left of everything
    xm0 = xNr + 1.3                             # xmoff diff (w=1 l=0.5) 1.3 right of the d1 row
    xmr = xm0 + 2 * SD + 0.5                    # its right edge
    xmd = xm0 + SD / 2                          # its drain column
    rowsN = {}
    for key, ybase, X, sd in (("d2", 0.0, "vref", "sd2"), ("d1", 4.0, "vcmfb", "sd1")):
        ytap, yX, ysd, yd = ybase, ybase + 1.0, ybase + 1.6, ybase + 2.2
        r = mos_row(c, xN, yd, 1.0, ln, nfn, False, bar="top",
                    bars=[(-gcx - 0.165, gcx + 0.165)])
        rowsN[key] = r
        nets = [X, sd, "vss", sd] * 2 + [X]
        for x, net in zip(r["cols"], nets):
            if net == "vss":
                col_to(c, x, ytap + 0.205, r["m1"][1])
            else:
                yy = yX if net == X else ysd
                col_to(c, x, yy, r["m1"][1], vias=[yy])
        sdx = [x for x, n in zip(r["cols"], nets) if n == sd]
        strap(c, sdx[0], sdx[-1], ysd)
        xe = xmr if key == "d1" else xNr      # the d1 tap runs on under xmoff
        tx, ty = tap(c, xN, ytap, xe, ytap + 0.41, False)
        for xp in (xN + 0.8, xNr - 0.8):
            v1(c, xp, ty)
            ports["vss"].append(pad2(c, xp, ty))
        # gates: contacts at both bar ends, met1 down to the X strap (diode connection)
        for xg in (-gcx, gcx):
            gcon(c, xg, r["bary"])
            col_to(c, xg, yX, r["bary"], vias=[yX])
        xs_end = xmd if key == "d1" else gcx  # d1's X strap reaches xmoff's drain
        strap(c, xvr if key == "d2" else -gcx, xs_end, yX)
        if key == "d2":
            v1(c, xvr, yX)
    # xmoff (vcmfb, enb, vss) w=1 l=0.5 right of the vcmfb row: drain to the vcmfb strap,
    # source to the tap strip, gate contact at the right end with the enb pad on it
    y1 = 4.0                                    # the d1 row's base (tap), as in the loop above
    r = mos_row(c, xm0, y1 + 2.2, 1.0, 0.5, 1, False, bar="top",
                bars=[(xm0 + SD, xmr + 0.3 + 0.165)])
    col_to(c, r["cols"][0], y1 + 1.0, r["m1"][1], vias=[y1 + 1.0])
    col_to(c, r["cols"][1], y1 + 0.205, r["m1"][1])
    xg = xmr + 0.3
    gcon(c, xg, r["bary"])
    v1(c, xg, r["bary"])
    ports["enb"] = pad2(c, xg, r["bary"])
    # ---- low-Vt pair wells ----
    yw = 10.4                                   # pair diff bottom
    yW1, yW2 = yw - 1.2, yw - 1.8               # drain straps: vcmfb, vref
    lp, wp = 2.0, 5.0                           # w=10 as two fingers of 5: S D S
    spanP = 2 * lp + 3 * SD                     # 4.87
    pitchW = spanP + 0.76 + 1.3                 # n-wells 1.3 apart (nwell.2a 1.27)
    wells = [("sa1", "opx", "vcmfb", -1.5, -1), ("sa2", "vcm", "vref", -0.5, 1),
             ("sb2", "vcm", "vref", 0.5, -1), ("sb1", "onx", "vcmfb", 1.5, 1)]
    dcols = {"vcmfb": [], "vref": []}
    gpos = {}
    res_heads = {}
    for src, gate, drn, k, cside in wells:
        xc = k * pitchW
        x0 = xc - spanP / 2
        xr = xc + spanP / 2
        xgc = (x0 - 0.3) if cside < 0 else (xr + 0.3)
        bars = [(x0 - 0.465, x0 + SD + lp + SD + lp)] if cside < 0 else [(x0 + SD, xr + 0.465)]
        r = mos_row(c, x0, yw, wp, lp, 2, True, lvt=True, bar="bottom", bars=bars)
        # n-tap across the top of the well, tied to the sources (cols 0 and 2) in met1
        tx, ty = tap(c, x0, yw + wp + 0.34, xr, yw + wp + 0.75, True)
        for x in (r["cols"][0], r["cols"][2]):
            col_to(c, x, r["m1"][0], ty)
        rect(c, "nwell", x0 - 0.38, yw - 0.38, xr + 0.38, yw + wp + 0.75 + 0.38)
        yd = yW1 if drn == "vcmfb" else yW2
        col_to(c, r["cols"][1], yd, r["m1"][1], vias=[yd])
        dcols[drn].append(r["cols"][1])
        gcon(c, xgc, r["bary"])
        gpos[src] = (xgc, r["bary"])
        # degeneration resistor above the well; source head down to the n-tap met1
        out = -1 if xc < 0 else 1
        hs, ht = res_block(c, xc, yw + wp + 0.75 + 0.38 + 0.67, out)
        rect(c, "met1", hs[0] - 0.145, ty, hs[0] + 0.145, hs[1])
        res_heads[src] = ht
    # gates: opx / onx pads on the outer contacts, vcm joined between the inner ones
    for src, net in (("sa1", "opx"), ("sb1", "onx")):
        v1(c, *gpos[src])
        ports[net] = pad2(c, *gpos[src])
    ya = gpos["sa2"][1]
    rect(c, "met1", gpos["sa2"][0], ya - 0.16, gpos["sb2"][0], ya + 0.16)
    v1(c, 0.0, ya)
    ports["vcm"] = pad2(c, 0.0, ya)
    # drain straps: vcmfb over the whole width, down at both ends onto the d1 gate contacts;
    # vref from the B2 drain to the riser on the left, down to the d2 strap
    strap(c, -gcx, gcx, yW1)
    for xg in (-gcx, gcx):
        col_to(c, xg, rowsN["d1"]["bary"], yW1, vias=[yW1])
    strap(c, xvr, max(dcols["vref"]), yW2)
    col_to(c, xvr, 1.0, yW2, vias=[yW2])
    ports["vcmfb"] = pad2(c, 15.5, yW1)
    # ---- tail row: ABBA (ta vdd tb vdd ta), 4 x w=2 l=4, bar below, n-tap above ----
    rtop = yw + wp + 0.75 + 0.38 + 0.67 + 20.0 + 2 * 2.08 + 0.2
    yTa, yTb = rtop + 0.55, rtop + 1.15          # straps: ta (lower), tb (upper)
    yt = rtop + 2.15
    lt = 4.0
    spanT = 4 * lt + 5 * SD
    xT = -spanT / 2
    r = mos_row(c, xT, yt, 2.0, lt, 4, True, bar="bottom", bars=[(xT - 0.465, xT + spanT - SD)])
    tnets = ["ta", "vdd", "tb", "vdd", "ta"]
    tx, ty = tap(c, xT, yt + 2.34, xT + spanT, yt + 2.75, True)
    for x, net in zip(r["cols"], tnets):
        if net == "vdd":
            col_to(c, x, r["m1"][0], ty)
        else:
            yy = yTa if net == "ta" else yTb
            col_to(c, x, yy, r["m1"][1], vias=[yy])
    for xp in (xT + 0.8, -xT - 0.8):
        v1(c, xp, ty)
        ports["vdd"].append(pad2(c, xp, ty))
    rect(c, "nwell", xT - 0.38, yt - 0.38, xT + spanT + 0.38, yt + 2.75 + 0.38)
    gcon(c, xT - 0.3, r["bary"])
    v1(c, xT - 0.3, r["bary"])
    ports["vbp"] = pad2(c, xT - 0.3, r["bary"])
    # resistor tail ends up to their straps
    for src, yy in (("sa1", yTa), ("sa2", yTa), ("sb2", yTb), ("sb1", yTb)):
        hx, hy = res_heads[src]
        col_to(c, hx, hy, yy, vias=[yy])
    xa_s = [res_heads["sa1"][0], res_heads["sa2"][0], r["cols"][0], r["cols"][4]]
    strap(c, min(xa_s), max(xa_s), yTa)
    xb_s = [res_heads["sb1"][0], res_heads["sb2"][0], r["cols"][2]]
    strap(c, min(xb_s), max(xb_s), yTb)
    return c, finish(c, ports)


# ---- output chopper -------------------------------------------------------------------------------
def draw_chop(lib):
    """CHout: lfp_chop with wn=8, wp=32, l=0.15 as `xchout opx onx outn outp ch1 ch1b ch2 ch2b vdd
    vss lfp_chop` (ap=opx, an=onx, bp=outn, bn=outp).
    One nfet row and one pfet row with the same 9 S/D columns per half, so each column is one met1
    line from the nfet to the pfet diff: half p (left) = opx outn opx outn opx outp opx outp opx,
    gates 1-4 the straight gate (ch1/ch1b, opx-outn), gates 5-8 the crossed gate (ch2/ch2b,
    opx-outp); the right half is its mirror (onx; gates 5-8 ch1, onx-outp; 1-4 ch2, onx-outn).
    nfet 4 fingers x 2 um (wn=8), pfet 4 fingers x 8 um (wp=32) per transmission gate. The
    straight gates sit outside, the crossed ones inside; their poly bars run through the middle."""
    c = lib.new_cell("lfp_chout")
    l, nf = 0.15, 8
    pitch = l + SD
    span = nf * l + (nf + 1) * SD               # 3.81 um per half
    gap = 1.0                                   # between the halves: room for the middle gate contacts
    xl0 = -gap / 2 - span                       # left island lower left x
    xr0 = gap / 2                               # right island lower left x
    wn, wp = 2.0, 8.0
    yn, yp = 0.0, 5.3                           # nfet / pfet diff bottoms
    ys = {"A": 2.75, "B": 3.65, "C": 4.55}      # S/D straps between the rows (0.9 pitch: room for pads)
    cxo = 0.3                                   # gate contact: 0.3 outside the diff end (met1/li clear)
    left = ["opx", "outn", "opx", "outn", "opx", "outp", "opx", "outp", "opx"]
    right = ["onx", "outn", "onx", "outn", "onx", "outp", "onx", "outp", "onx"]
    lvl = {"opx": "A", "onx": "A", "outn": "B", "outp": "C"}
    # poly bars: outer bar from the end contact to gate 4 (left) / from gate 5 (right);
    # inner bar from gate 5 (left) through the gap to gate 4 (right)
    g4l = xl0 + SD + 3 * pitch + l
    g5l = xl0 + SD + 4 * pitch
    g4r = xr0 + SD + 3 * pitch + l
    g5r = xr0 + SD + 4 * pitch
    ext = cxo + 0.165
    bars_l = [(xl0 - ext, g4l), (g5l, 0.2)]
    bars_r = [(-0.2, g4r), (g5r, xr0 + span + ext)]
    rows = {}
    for name, y0, w, pch, bar in (("n", yn, wn, False, "bottom"), ("p", yp, wp, True, "top")):
        rows[name + "l"] = mos_row(c, xl0, y0, w, l, nf, pch, bar=bar, bars=bars_l)
        rows[name + "r"] = mos_row(c, xr0, y0, w, l, nf, pch, bar=bar, bars=bars_r)
    # S/D columns: one met1 line from the nfet column to the pfet column, via1 on its strap
    for side, nets in (("l", left), ("r", right)):
        rn, rp = rows["n" + side], rows["p" + side]
        for x, net in zip(rn["cols"], nets):
            col_to(c, x, rn["m1"][0], rp["m1"][1], vias=[ys[lvl[net]]])
    ports = {}
    xa = xl0 - 0.9                              # strap pads outside the rows
    xb = xr0 + span + 0.9
    strap(c, xa, rows["nl"]["cols"][-1], ys["A"])
    strap(c, rows["nr"]["cols"][0], xb, ys["A"])
    strap(c, xa, xb, ys["B"])
    strap(c, xa, xb, ys["C"])
    ports["opx"] = pad2(c, xa, ys["A"])
    ports["onx"] = pad2(c, xb, ys["A"])
    ports["outn"] = [pad2(c, xa, ys["B"]), pad2(c, xb, ys["B"])]
    ports["outp"] = [pad2(c, xa, ys["C"]), pad2(c, xb, ys["C"])]
    # gates: outer contacts tied by a strap beyond the bar; inner contact in the gap, its own pad
    for r, inner, outer, dy in (("n", "ch2", "ch1", -1.0), ("p", "ch2b", "ch1b", 1.0)):
        yb = rows[r + "l"]["bary"]
        ysg = yb + dy
        xlc, xrc = xl0 - cxo, xr0 + span + cxo
        for x in (xlc, xrc):
            gcon(c, x, yb)
            col_to(c, x, yb, ysg, vias=[ysg])
        gcon(c, 0.0, yb)
        v1(c, 0.0, yb)
        ports[inner] = pad2(c, 0.0, yb)
        strap(c, xa, xb, ysg)
        ports[outer] = [pad2(c, xa, ysg), pad2(c, xb, ysg)]
    # taps: p-tap columns beside the nfet rows (vss), n-tap columns beside the pfet rows (vdd),
    # 1.2 from the diff so that their met1 clears the gate contacts
    ports["vss"], ports["vdd"] = [], []
    for xt in (xl0 - 1.2 - 0.41, xr0 + span + 1.2):
        tx, ty = tap(c, xt, yn, xt + 0.41, yn + wn, False)
        v1(c, tx, ty)
        ports["vss"].append(pad2(c, tx, ty))
        tx, ty = tap(c, xt, yp, xt + 0.41, yp + wp, True)
        v1(c, tx, ty)
        ports["vdd"].append(pad2(c, tx, ty))
    # n-well: 0.38 around the pfet rows and n-taps (rule 0.18)
    rect(c, "nwell", xl0 - 1.61 - 0.38, yp - 0.38, xr0 + span + 1.61 + 0.38, yp + wp + 0.38)
    return c, finish(c, ports)


# ---- test block -----------------------------------------------------------------------------------
def label_ports(cell, ports):
    """Test-only port labels: a pin rectangle and TEXT on met2.pin (69/16) on each landing pad."""
    l, d = PIN["met2"]
    for net, v in ports.items():
        for k, (x, y) in enumerate(v if isinstance(v, list) else [v]):
            cell.add(gdstk.rectangle((x - 0.3, y - 0.3), (x + 0.3, y + 0.3), layer=l, datatype=d))
            cell.add(gdstk.Label(net, (x, y), layer=l, texttype=d))


if __name__ == "__main__":
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "h2")
    for fn in (draw_miller, draw_cmfb, draw_chop):
        lib = gdstk.Library(unit=1e-6, precision=5e-9)
        cell, ports = fn(lib)
        label_ports(cell, ports)
        bb = cell.bounding_box()
        print(cell.name, "size %.3f x %.3f" % (bb[1][0] - bb[0][0], bb[1][1] - bb[0][1]), ports)
        lib.write_gds(os.path.join(out, cell.name + ".gds"))
