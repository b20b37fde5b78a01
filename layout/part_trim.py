"""Layout of lfp_trim (cir/lfp_trim.spice): the 5-bit offset-trim current DAC of the OTA.

draw_trim(lib) -> (cell, ports) adds the cell "lfp_trim" to a gdstk.Library.

Floor plan (x to the right, y up):
  - The 31 unit cells (six pfet_01v8 w=0.5 l=13.8 in series each) form ONE row of 31 vertical
    diffusion columns at a 0.8 pitch. The six gates of a column are six horizontal poly bands
    shared by all columns: every cell's gates are on vbp, so one band per series position is the
    plain way to draw it, and each column sees the same poly around it. Between two bands the
    0.29 of diffusion is the cell's own uncontacted series node (m1..m5).
  - Slot s (0..30) carries bit 4 - (number of trailing ones of s): bit 4 on the even slots,
    bit 3 on slots 1, 5, 9 ..., bit 2 on 3, 11, 19, 27, bit 1 on 7 and 23, bit 0 on 15. Every
    bit's centroid is slot 15, the middle of the row, so a gradient along the row moves every
    bit by the same fraction.
  - Beyond each end of the row: the bands' vbp contact heads, a dummy cell (same column and
    six poly gates, every node on vdd, so LVS drops it as a shorted dummy) and an n-tap column
    that joins an n-tap row along the top. The row is 24.5 wide, so no p-diffusion is more than
    about 14 from an n-tap (LU.3 asks 15); a wider pitch would need a tap inside the row.
  - Sources on top go to a met1 vdd rail over the n-tap row; vbp leaves both ends of the bands
    on met1, climbs to met2 beside the row and runs along the top on a met2 line.
  - Drains at the bottom drop on met1 stubs to five met2 tracks c4..c0 under the row.
  - Under the tracks: the bit switches xb0..xb4 and the sign switches xsp/xsn (nfet), each
    switch's drain fed by a met1 riser from its track through the gaps between the stubs; the
    sources join a met1 sum bus; a p-tap row (vss) under it.
All units um on the 0.005 grid; li1, met1 and met2 only (met3/met4 stay free for the lead).
"""
import gdstk

# GDS layer, datatype (SKY130 layout facts for a gdstk-drawn OTA core, section 1, GDS layer/datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA, MET2 = (68, 44), (69, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
BOUNDARY = (235, 4)
PIN = {MET2: (69, 16)}

# ---- sizes -----------------------------------------------------------------------------------
W_CELL = 0.5          # cell device width (schematic)
L_CELL = 13.8         # cell device length (schematic); one poly band per series position
N_SER = 6             # devices in series per cell
GAP = 0.29            # band to band: an uncontacted node here, a contacted one in the dummy
PITCH = 0.8           # column pitch: diff 0.5 + 0.3 (difftap.3 asks 0.27); the row must stay
                      # narrow enough for the end n-taps to reach its middle (LU.3)
N_SLOT = 31
SD = 0.29             # contacted S/D: diff past the poly (recipe)
ROW_W = (N_SLOT - 1) * PITCH + W_CELL   # 24.5: first active diff left to last active diff right

# Outward distances from the row's outer diff edge (same on both ends, mirrored):
HEAD_LC0, HEAD_LC1 = 0.235, 0.405   # vbp poly licon column (licon.9+psdm.5a: 0.235 from p-diff)
BAND_END = 0.485                    # band poly end: licon + 0.08
DUM_P0 = BAND_END + 0.21            # dummy poly starts after poly.2 spacing
DUM_D0 = DUM_P0 + 0.13              # dummy diff (poly endcap 0.13 on its inner side)
DUM_D1 = DUM_D0 + W_CELL
DUM_LC0, DUM_LC1 = DUM_D1 + 0.235, DUM_D1 + 0.405   # dummy gate licon column
DUM_P1 = DUM_LC1 + 0.08
NT0 = DUM_P1 + 0.2                  # n-tap column (0.2 from poly)
NT1 = NT0 + 0.41                    # tap 0.41 wide: 0.17 licon + 0.12 each side (licon.7)
NW_OUT = NT1 + 0.38                 # nwell 0.38 past the tap (rule 0.18)
EDGE = NW_OUT + 0.5                 # free margin for the lead's 1.5 um spacing

# x of the first active diff's left edge, and the y of the lowest band's bottom edge
AX = EDGE
Y_BOT = 6.5
Y_TOP = Y_BOT + N_SER * L_CELL + (N_SER - 1) * GAP

# tracks under the row: bit k on TRACK_Y[k] (met2, 0.3 tall at a 0.6 pitch)
TRACK_Y = {4: Y_BOT - 1.0, 3: Y_BOT - 1.6, 2: Y_BOT - 2.2, 1: Y_BOT - 2.8, 0: Y_BOT - 3.4}
TRACK_H = 0.3
# switch row: drain contact centre YD, gate centre YG, source centre YS, sum bus, p-tap row
YD = Y_BOT - 4.1
YG = YD - 0.395
YS = YD - 0.79
YBUS = YD - 1.15
YPT = YD - 1.6


def g(v):
    """Snap to the 0.005 grid."""
    return round(v * 200) / 200


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cuts_line(cell, layer, x0, y0, x1, y1, size, pitch, vertical):
    """A line of square cuts of `size` at `pitch`, centred in the box (x0,y0)-(x1,y1)."""
    span = (y1 - y0) if vertical else (x1 - x0)
    n = int((span - size) / pitch + 1e-9) + 1
    start = g((span - (n - 1) * pitch - size) / 2)
    for k in range(n):
        if vertical:
            yc = y0 + start + k * pitch
            xc = (x0 + x1) / 2 - size / 2
            rect(cell, layer, xc, yc, xc + size, yc + size)
        else:
            xc = x0 + start + k * pitch
            yc = (y0 + y1) / 2 - size / 2
            rect(cell, layer, xc, yc, xc + size, yc + size)


def cut(cell, layer, xc, yc, size):
    rect(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def via1_pad(cell, xc, yc):
    """via1 with its met1 landing (0.055 across, 0.085 along y); the met2 is drawn by the caller."""
    cut(cell, VIA, xc, yc, 0.15)
    rect(cell, MET1, xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)


def m2_pad(cell, xc, yc):
    """Met2 landing pad 0.6 x 0.6 (room for the lead's via2: 0.2 cut, 0.085 enclosure)."""
    rect(cell, MET2, xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3)


def sd_contact(cell, xc, yc):
    """One diff licon with its li1 pad (0.08 all round) and an mcon on it."""
    cut(cell, LICON, xc, yc, 0.17)
    rect(cell, LI, xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
    cut(cell, MCON, xc, yc, 0.17)


def side_x(side, d):
    """x of outward distance d beyond the row's end: side -1 left, +1 right."""
    return AX - d if side < 0 else AX + ROW_W + d


def side_rect(cell, layer, side, d0, d1, y0, y1):
    rect(cell, layer, side_x(side, d0), y0, side_x(side, d1), y1)


def side_rect_cuts(cell, side, d0, d1, y0, y1):
    """A vertical column of poly licons between outward distances d0 and d1."""
    x0, x1 = side_x(side, d0), side_x(side, d1)
    cuts_line(cell, LICON, min(x0, x1), y0, max(x0, x1), y1, 0.17, 0.34, vertical=True)


def band_y(j):
    y0 = Y_BOT + j * (L_CELL + GAP)
    return y0, y0 + L_CELL


def slot_bit(s):
    """Bit of slot s: 4 - trailing ones of s (see the module doc)."""
    ones = 0
    while s & 1:
        ones += 1
        s >>= 1
    return 4 - ones


# ---- drawing functions -------------------------------------------------------------------------
def draw_bands(cell):
    """The six shared vbp gate bands over all active columns, with their contact heads."""
    x0, x1 = side_x(-1, BAND_END), side_x(1, BAND_END)
    for j in range(N_SER):
        y0, y1 = band_y(j)
        rect(cell, POLY, x0, y0, x1, y1)
        for side in (-1, 1):
            # poly licon column at both ends: 0.08 in from the band's ends and edges
            cuts_line(cell, LICON, side_x(side, HEAD_LC1), y0 + 0.08,
                      side_x(side, HEAD_LC0), y1 - 0.08, 0.17, 0.34, vertical=True)
    for side in (-1, 1):
        # one npc strip over all heads of a side (separate strips would be 0.25 apart: npc.2)
        side_rect(cell, NPC, side, HEAD_LC0 - 0.1, HEAD_LC1 + 0.1, Y_BOT - 0.02, Y_TOP + 0.02)
        side_rect(cell, LI, side, HEAD_LC0, HEAD_LC1, Y_BOT, Y_TOP)
        # met1 strip 0.26 wide (via1 needs 0.055) up to 0.14 under the vdd rail
        xm = (side_x(side, HEAD_LC0) + side_x(side, HEAD_LC1)) / 2
        cuts_line(cell, MCON, xm - 0.085, Y_BOT + 0.1, xm + 0.085, Y_TOP - 0.3, 0.17, 0.36,
                  vertical=True)
        rect(cell, MET1, xm - 0.13, Y_BOT + 0.04, xm + 0.13, Y_TOP - 0.14)
        # up to met2 below the rail, over the rail to the vbp line along the top
        via1_pad(cell, xm, Y_TOP - 0.37)
        rect(cell, MET2, xm - 0.13, Y_TOP - 0.53, xm + 0.13, Y_TOP + 1.6)
    # the vbp line (met2, 0.6 tall: itself a landing pad)
    xl = side_x(-1, (HEAD_LC0 + HEAD_LC1) / 2) - 0.13
    xr = side_x(1, (HEAD_LC0 + HEAD_LC1) / 2) + 0.13
    rect(cell, MET2, xl, Y_TOP + 1.0, xr, Y_TOP + 1.6)


def draw_column(cell, x0, out_track_y):
    """One active cell: a diffusion column under the six bands, source contact on top (vdd),
    drain contact at the bottom with a met1 stub to its bit's track (via1 on the met2 track)."""
    xc = x0 + W_CELL / 2
    rect(cell, DIFF, x0, Y_BOT - SD, x0 + W_CELL, Y_TOP + SD)
    sd_contact(cell, xc, Y_TOP + 0.145)          # licon 0.06 from the band, 0.06 from diff end
    sd_contact(cell, xc, Y_BOT - 0.145)
    rect(cell, MET1, xc - 0.13, Y_BOT, xc + 0.13, out_track_y - 0.16)
    cut(cell, VIA, xc, out_track_y, 0.15)


def draw_end(cell, side):
    """Dummy cell, its gates and the n-tap column at one end of the row (all on vdd)."""
    # dummy column: same diff and gates as a cell; every node contacted and tied by li1
    side_rect(cell, DIFF, side, DUM_D0, DUM_D1, Y_BOT - SD, Y_TOP + SD)
    xc = (side_x(side, DUM_D0) + side_x(side, DUM_D1)) / 2
    ys = [Y_BOT - 0.145, Y_TOP + 0.145] + [band_y(j)[1] + GAP / 2 for j in range(N_SER - 1)]
    for y in ys:
        cut(cell, LICON, xc, y, 0.17)            # 0.06 from the poly on both sides in a gap
    rect(cell, LI, xc - 0.085, Y_BOT - 0.31, xc + 0.085, Y_TOP + 0.31)
    cut(cell, MCON, xc, Y_TOP + 0.145, 0.17)    # to the vdd rail
    for j in range(N_SER):
        y0, y1 = band_y(j)
        side_rect(cell, POLY, side, DUM_P0, DUM_P1, y0, y1)
        side_rect_cuts(cell, side, DUM_LC0, DUM_LC1, y0 + 0.08, y1 - 0.08)
    side_rect(cell, NPC, side, DUM_LC0 - 0.1, DUM_LC1 + 0.1, Y_BOT - 0.02, Y_TOP + 0.02)
    # dummy implant, apart from the heads' poly licons by 0.11 (licon.9)
    side_rect(cell, PSDM, side, DUM_D0 - 0.125, DUM_D1 + 0.125, Y_BOT - SD - 0.125,
              Y_TOP + SD + 0.125)
    # n-tap column, from the bottom contacts up into the n-tap row along the top
    side_rect(cell, TAP, side, NT0, NT1, Y_BOT - 0.3, Y_TOP + 1.04)
    side_rect(cell, NSDM, side, NT0 - 0.125, NT1 + 0.125, Y_BOT - 0.425, Y_TOP + 1.165)
    xt = (side_x(side, NT0) + side_x(side, NT1)) / 2
    cuts_line(cell, LICON, xt - 0.085, Y_BOT - 0.3 + 0.06, xt + 0.085, Y_TOP + 0.55, 0.17, 0.34,
              vertical=True)
    cuts_line(cell, MCON, xt - 0.085, Y_BOT - 0.3 + 0.06, xt + 0.085, Y_TOP - 0.1, 0.17, 0.36,
              vertical=True)
    # one li1 over the tap licons and the dummy gate licons (both vdd)
    side_rect(cell, LI, side, DUM_LC0, NT1 - 0.12, Y_BOT - 0.3, Y_TOP + 1.0)
    rect(cell, MET1, xt - 0.115, Y_BOT - 0.3, xt + 0.115, Y_TOP + 0.5)


def draw_nfet(cell, xs, w, gate_pad_x, drain_to_m2):
    """One switch: vertical diff (w along x), a horizontal gate l=0.5, drain contact on top at
    YD, source at YS; gate head on the right with a met1 run to a met2 pad at gate_pad_x.
    drain_to_m2: the drain is a port (sign switches): via1 and a met2 pad on it."""
    rect(cell, DIFF, xs - w / 2, YD + 0.145, xs + w / 2, YS - 0.145)
    rect(cell, NSDM, xs - w / 2 - 0.125, YD + 0.27, xs + w / 2 + 0.125, YS - 0.27)
    rect(cell, POLY, xs - w / 2 - 0.13, YD - 0.145, xs + w / 2 + 0.44, YD - 0.645)
    for yc in (YD, YS):
        cuts_line(cell, LICON, xs - w / 2 + 0.04, yc - 0.085, xs + w / 2 - 0.04, yc + 0.085,
                  0.17, 0.34, vertical=False)
        # li1 over the licons, 0.08 past them along the row of cuts
        n = int((w - 0.08 - 0.17) / 0.34 + 1e-9) + 1
        half = ((n - 1) * 0.34 + 0.17) / 2
        if n == 1:
            rect(cell, LI, xs - 0.085, yc - 0.175, xs + 0.085, yc + 0.175)
        else:
            rect(cell, LI, xs - half - 0.08, yc - 0.085, xs + half + 0.08, yc + 0.085)
        cut(cell, MCON, xs, yc, 0.17)            # one mcon: the current is under 1.3 uA
    # gate head: licon 0.19 from the n-diff, 0.08 of poly beyond it
    xl = xs + w / 2 + 0.19 + 0.085
    cut(cell, LICON, xl, YG, 0.17)
    rect(cell, NPC, xl - 0.185, YG - 0.185, xl + 0.185, YG + 0.185)
    rect(cell, LI, xl - 0.165, YG - 0.085, xl + 0.165, YG + 0.085)
    cut(cell, MCON, xl, YG, 0.17)
    rect(cell, MET1, xl - 0.145, YG - 0.13, gate_pad_x + 0.16, YG + 0.13)
    cut(cell, VIA, gate_pad_x, YG, 0.15)
    m2_pad(cell, gate_pad_x, YG)
    # source: met1 down to the sum bus
    rect(cell, MET1, xs - 0.115, YS + 0.145, xs + 0.115, YBUS)
    if drain_to_m2:
        via1_pad(cell, xs, YD)
        m2_pad(cell, xs, YD)
    else:
        rect(cell, MET1, xs - 0.115, YD - 0.145, xs + 0.115, YD + 0.145)


# ---- the piece ---------------------------------------------------------------------------------
def draw_trim(lib):
    """Draw lfp_trim; return (cell, ports) with ports = {net: (x, y) or [(x, y), ...]} at the
    centres of met2 landing pads."""
    cell = lib.new_cell("lfp_trim")
    width = 2 * EDGE + ROW_W
    height = Y_TOP + 1.42 + 0.5                  # nwell top + free margin
    mid = AX + ROW_W / 2

    # --- current-cell row -------------------------------------------------------------------
    draw_bands(cell)
    cols = {k: [] for k in range(5)}
    for s in range(N_SLOT):
        k = slot_bit(s)
        x0 = AX + s * PITCH
        draw_column(cell, x0, TRACK_Y[k])
        cols[k].append(x0 + W_CELL / 2)
    for side in (-1, 1):
        draw_end(cell, side)
    # implant over the active columns only, 0.11 off the vbp head licons (licon.9)
    rect(cell, PSDM, AX - 0.125, Y_BOT - SD - 0.125, AX + ROW_W + 0.125, Y_TOP + SD + 0.125)
    # n-tap row along the top, joining both n-tap columns
    yt0, yt1 = Y_TOP + 0.63, Y_TOP + 1.04       # 0.34 from the column ends
    rect(cell, TAP, side_x(-1, NT1), yt0, side_x(1, NT1), yt1)
    rect(cell, NSDM, side_x(-1, NT1) - 0.125, yt0 - 0.125, side_x(1, NT1) + 0.125, yt1 + 0.125)
    xa, xb = side_x(-1, NT0), side_x(1, NT0)
    cuts_line(cell, LICON, xa, yt0, xb, yt1, 0.17, 0.34, vertical=False)
    rect(cell, LI, side_x(-1, NT1) + 0.12, Y_TOP + 0.835 - 0.085, side_x(1, NT1) - 0.12,
         Y_TOP + 0.835 + 0.085)
    cuts_line(cell, MCON, xa, yt0, xb, yt1, 0.17, 0.36, vertical=False)
    # vdd rail (met1) over the cell sources and the n-tap row
    rect(cell, MET1, side_x(-1, NT1) + 0.09, Y_TOP, side_x(1, NT1) - 0.09, Y_TOP + 0.98)
    vdd_pads = [(AX + 2.25, Y_TOP + 0.49), (mid, Y_TOP + 0.49), (AX + ROW_W - 2.25, Y_TOP + 0.49)]
    for (x, y) in vdd_pads:
        via1_pad(cell, x, y)
        m2_pad(cell, x, y)
    rect(cell, NWELL, side_x(-1, NW_OUT), Y_BOT - 0.7, side_x(1, NW_OUT), Y_TOP + 1.42)

    # --- bit switches and sign switches under the tracks -------------------------------------
    # switches at the gaps between stubs, 3 pitches apart; order xsp xb4 xb3 xb2 xb1 xb0 xsn
    def gap_x(i):
        return AX + i * PITCH + W_CELL + (PITCH - W_CELL) / 2
    order = [("sp", 5), (4, 8), (3, 11), (2, 14), (1, 17), (0, 20), ("sn", 23)]
    ports = {}
    for name, i in order:
        xs = gap_x(i)
        if name in ("sp", "sn"):
            w = 1.0
            xp = xs + w / 2 + 0.99
            draw_nfet(cell, xs, w, xp, drain_to_m2=True)
            ports["x1p" if name == "sp" else "x1n"] = (xs, YD)
            ports["sgnb" if name == "sp" else "sgn"] = (xp, YG)
        else:
            w = 0.42
            xp = xs + w / 2 + 0.99
            draw_nfet(cell, xs, w, xp, drain_to_m2=False)
            ports["t%d" % name] = (xp, YG)
            # riser (met1, 0.23 wide) from the drain up to its track, via1 on the track
            yk = TRACK_Y[name]
            rect(cell, MET1, xs - 0.115, YD - 0.145, xs + 0.115, yk)
            rect(cell, MET1, xs - 0.13, yk - 0.16, xs + 0.13, yk + 0.16)
            cut(cell, VIA, xs, yk, 0.15)
            cols[name].append(xs)
    # tracks: met2 from the bit's first to its last via
    for k, xs_k in cols.items():
        rect(cell, MET2, min(xs_k) - 0.2, TRACK_Y[k] - TRACK_H / 2, max(xs_k) + 0.2,
             TRACK_Y[k] + TRACK_H / 2)
    x_first, x_last = gap_x(order[0][1]), gap_x(order[-1][1])
    rect(cell, MET1, x_first - 0.115, YBUS - 0.15, x_last + 0.115, YBUS + 0.15)   # sum bus
    # p-tap row (vss) under the switches: 0.46 from their n-diff
    px0, px1 = x_first - 1.5, x_last + 2.3
    rect(cell, TAP, px0, YPT - 0.205, px1, YPT + 0.205)
    rect(cell, PSDM, px0 - 0.125, YPT - 0.33, px1 + 0.125, YPT + 0.33)
    cuts_line(cell, LICON, px0 + 0.06, YPT - 0.085, px1 - 0.06, YPT + 0.085, 0.17, 0.34,
              vertical=False)
    rect(cell, LI, px0 + 0.03, YPT - 0.085, px1 - 0.03, YPT + 0.085)
    cuts_line(cell, MCON, px0 + 0.06, YPT - 0.085, px1 - 0.06, YPT + 0.085, 0.17, 0.36,
              vertical=False)
    rect(cell, MET1, px0, YPT - 0.145, px1, YPT + 0.145)
    vss_pads = [(px0 + 0.5, YPT), (mid, YPT), (px1 - 0.5, YPT)]
    for (x, y) in vss_pads:
        cut(cell, VIA, x, y, 0.15)
        m2_pad(cell, x, y)

    rect(cell, BOUNDARY, 0, 0, width, height)
    ports["vdd"] = vdd_pads
    ports["vss"] = vss_pads
    ports["vbp"] = (mid, Y_TOP + 1.3)
    ports = {k: ([(g(x), g(y)) for x, y in v] if isinstance(v, list) else (g(v[0]), g(v[1])))
             for k, v in ports.items()}
    return cell, ports


if __name__ == "__main__":
    import os
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "h3")
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell, ports = draw_trim(lib)
    # test labels only (the lead labels the top cell): a pin square and text on met2 datatype 16
    for net, p in ports.items():
        x, y = p[0] if isinstance(p, list) else p
        rect(cell, PIN[MET2], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        cell.add(gdstk.Label(net, (x, y), layer=69, texttype=16))
    lib.write_gds(os.path.join(out, "lfp_trim.gds"))
    bb = cell.bounding_box()
    print("bbox", bb)
    for net, p in sorted(ports.items()):
        print(net, p)
