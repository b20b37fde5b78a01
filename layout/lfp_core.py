"""Layout of lfp_core (cir/lfp_core.spice): the four drawn pieces placed and routed on met3/met4.

Run: python3 layout/lfp_core.py [out.gds]   (default build/gds/lfp_core.gds; `make layout` does this)

Floor plan (y up, one column on the core's vertical axis, 2 um between pieces: the contract asks 1.5):
  - bottom: the trim DAC (part_trim), mirrored top to bottom so that its switches sit at its
    upper edge, 4.4 um under the OTA: the x1p/x1n sign-switch drains climb to the OTA on two short
    met4 trunks, and the static inputs t0..t4 sgn sgnb run down over the cell row on met4 to the
    core's lower edge.
  - the OTA devices (part_ota), the widest piece: its width is the core's width, and its port pads
    sit on its left (x1p side) and right (x1n side) edges, which are the core's edges.
  - the Miller network (part_mcc.draw_miller) right above the OTA: the x1p/x1n ends of Rz at its
    lower edge face the OTA, Cc's bottom plates (op/on) drop to the OTA's op/on pads.
  - the CMFB (part_mcc.draw_cmfb), then the output chopper (part_mcc.draw_chop) on top: both read
    opx/onx, so they sit next to each other, and the chopper's outputs leave at the core's edges.
  Every piece's device axis (not its box centre: the OTA and CMFB boxes are a little lopsided) lies
  on the core's axis, so the Miller sides, the pair and the chopper halves mirror about one line.
Routing: met3 runs horizontally and met4 vertically; via2 drops onto the pieces' met2 pads, via3
joins a met3 run to a met4 run. Every run belongs to one net and has its own track; the script
checks that no two runs of different nets come closer than the metal's spacing. vdd and vss are
2 um met4 straps at both edges of the core, fed by met3 lines from every piece's supply pads.
The Miller piece's capm keeps its 1.5 um margin; no met3 of the core comes near it (the nearest,
op/on under the caps, is 2.3 um from capm: Magic's capm.11 asks 1.34), no met4 passes over it.
Units um, every coordinate on the 0.005 grid.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import part_mcc    # noqa: E402  (draw_miller, draw_cmfb, draw_chop)
import part_ota    # noqa: E402
import part_trim   # noqa: E402

# GDS layer, datatype (SKY130 layout facts for a gdstk-drawn OTA core, section 1, GDS layer/datatype)
VIA2, MET3, VIA3, MET4 = (69, 44), (70, 20), (70, 44), (71, 20)
PIN3, PIN4 = (70, 16), (71, 16)
CAPM = (89, 44)

GAP = 2.0        # between pieces (contract 1.5; 2 keeps the pieces' edge pads apart)
W3 = 0.4         # signal met3 run: via2 0.2 + 0.1 each side (m3.4 asks 0.065, via3.4/5 0.06/0.09)
W4 = 0.4         # signal met4 run: via3 0.2 + 0.1 each side (m4.3 asks 0.065)
WS3 = 0.6        # supply met3 line
STRAP = 2.0      # supply met4 strap
END = 0.2        # a run goes 0.2 past its end via's centre: 0.1 of metal past the cut
S3, S4 = 0.3, 0.3   # m3.2, m4.2 (no shape here is wider than 3 um, so m3.3cd/m4.5ab do not apply)


def g(v):
    """Snap to the 0.005 grid."""
    return round(round(v * 200) / 200, 3)


class Router:
    """Draws the core's met3/met4 runs, vias and pins, and keeps every run with its net so that
    runs of different nets can be checked for shorts and spacing before writing."""

    def __init__(self, cell, box):
        self.c = cell
        self.box = box                          # runs to an edge stop at it: (x0, y0, x1, y1)
        self.shapes = {MET3: [], MET4: []}     # (net, x0, y0, x1, y1)

    def rect(self, lay, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        self.c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay[0], datatype=lay[1]))
        if lay in self.shapes:
            self.shapes[lay].append((net, x0, y0, x1, y1))

    # ---- one function per kind of wire ---------------------------------------------------------
    def h3(self, net, xa, xb, y, w=W3):
        """Horizontal met3 run from via centre xa to via centre xb (0.2 past each)."""
        xa, xb = sorted((xa, xb))
        self.rect(MET3, max(xa - END, self.box[0]), y - w / 2, min(xb + END, self.box[2]),
                  y + w / 2, net)

    def v4(self, net, x, ya, yb, w=W4):
        """Vertical met4 run from via centre ya to via centre yb."""
        ya, yb = sorted((ya, yb))
        self.rect(MET4, x - w / 2, max(ya - END, self.box[1]), x + w / 2,
                  min(yb + END, self.box[3]), net)

    def via2(self, net, x, y):
        """via2 onto a piece's met2 landing pad (>= 0.6 square: 0.2 of met2 round the cut, via2.4/5),
        with a 0.4 met3 landing (0.1 round the cut, m3.4)."""
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    def via3(self, net, x, y):
        """via3 from met3 to met4 on 0.5 square landings: 0.15 of metal round the cut (via3.4/5,
        m4.3 ask 0.06/0.09 and 0.065), and 0.25 um^2, so that a via2-via3 stack standing alone
        still has the met3 area (m3.6 0.24)."""
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)
        self.rect(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)

    def via3_array(self, x0, y0, x1, y1):
        """via3 cuts (0.2 at a 0.4 pitch) over the overlap of a met3 line and a met4 strap,
        0.1 inside it on every side."""
        def pos(a, b):
            n = int((b - a - 0.2 - 0.2) / 0.4 + 1e-6) + 1
            s = (a + b) / 2 - (n - 1) * 0.2
            return [g(s + k * 0.4) for k in range(n)]
        for x in pos(x0, x1):
            for y in pos(y0, y1):
                self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def pin(self, lay, net, x0, y0, x1, y1):
        """Port: pin rectangle on the metal's datatype 16 inside drawn metal of the net, plus TEXT
        on the same layer/datatype (SKY130 layout facts for a gdstk-drawn OTA core, traps seen: X/5 text gives no port)."""
        self.rect(lay, x0, y0, x1, y1)
        self.c.add(gdstk.Label(net, (g((x0 + x1) / 2), g((y0 + y1) / 2)),
                               layer=lay[0], texttype=lay[1]))

    def check(self, keepout3=(), keepout4=()):
        """No two shapes of different nets on met3 (met4) closer than 0.3 (touching is a short);
        keepout: (name, x0, y0, x1, y1, distance) regions of a piece (capm, the MIM plates)."""
        bad = []
        for lay, sp, ko in ((MET3, S3, keepout3), (MET4, S4, keepout4)):
            sh = sorted(self.shapes[lay], key=lambda s: s[1])
            for i, a in enumerate(sh):
                for b in sh[i + 1:]:
                    if b[1] >= a[3] + sp:
                        break
                    if a[0] != b[0] and b[2] < a[4] + sp and a[2] < b[4] + sp:
                        bad.append((lay, a, b))
                for k in ko:
                    d = k[5]
                    if a[1] < k[3] + d and k[1] < a[3] + d and a[2] < k[4] + d and k[2] < a[4] + d:
                        bad.append((lay, a, k))
        assert not bad, bad[:10]


def pts(v):
    return v if isinstance(v, list) else [v]


def axis_of(ports, left, right):
    """A piece's device axis: midway between a mirrored pair of its pads."""
    return g((ports[left][0] + ports[right][0]) / 2)


def draw_core(lib):
    # ---- the pieces ---------------------------------------------------------------------------
    ota, p_ota = part_ota.draw_ota(lib)
    mil, p_mil = part_mcc.draw_miller(lib)
    cmf, p_cmf = part_mcc.draw_cmfb(lib)
    cho, p_cho = part_mcc.draw_chop(lib)
    trm, p_trm = part_trim.draw_trim(lib)
    size = {c.name: c.bounding_box()[1] for c in (ota, mil, cmf, cho, trm)}

    # Device axes in each piece's own coordinates. The OTA's left and right port pads are mirror
    # images except for one more trunk on the right (0.5 um): its axis is 0.25 left of the pads'
    # middle (part_ota: rows centred on x = 0, pads 0.79 beyond the outermost trunk).
    ax_ota = g((p_ota['gp'][0] + p_ota['gn'][0] - 0.5) / 2)
    ax_mil = axis_of(p_mil, 'x1p', 'x1n')
    ax_cmf = p_cmf['vcm'][0]                   # vcm joins the two inner gates on the axis
    ax_cho = p_cho['ch2'][0]                   # the inner gate contact sits in the halves' gap
    ax_trm = p_trm['vbp'][0]                   # the vbp line's port is at the row's middle (slot 15)

    # Stack from the bottom: trim, OTA, Miller, CMFB, chopper; the OTA (widest) starts at x = 0.
    # The trim is mirrored top to bottom (x_reflection): its switch drains x1p/x1n then face the
    # OTA's stage-1 nodes 4.4 um under the OTA instead of 94 um under it (the x1 trunks stay
    # short: x1 is the high-impedance node), and its static trim inputs run down over it on met4.
    AX = ax_ota
    place = {}                                 # name -> (dx, dy, mirrored top to bottom)
    y = 0.0
    for cell, ax in ((trm, ax_trm), (ota, ax_ota), (mil, ax_mil), (cmf, ax_cmf), (cho, ax_cho)):
        flip = cell is trm
        place[cell.name] = (g(AX - ax), g(y + size[cell.name][1]) if flip else g(y), flip)
        y += size[cell.name][1] + GAP
    top = g(y - GAP)
    width = size[ota.name][0]

    core = lib.new_cell('lfp_core')
    for cell in (trm, ota, mil, cmf, cho):
        dx, dy, flip = place[cell.name]
        core.add(gdstk.Reference(cell, (dx, dy), x_reflection=flip))
        assert dx >= 0 and dx + size[cell.name][0] <= width + 1e-9, cell.name

    def P(piece, ports, net):
        """A piece's pad(s) of a net in core coordinates."""
        dx, dy, flip = place[piece.name]
        return [(g(x + dx), g(dy - y if flip else y + dy)) for x, y in pts(ports[net])]

    R = Router(core, (0.0, 0.0, width, top))
    xL, xR = 0.0, width                         # core edges

    # ---- track plan (x of the met4 runs) ------------------------------------------------------
    # Supply straps at both edges, mirrored about the axis; vss outermost.
    # 2 um in from the edge: the op/on runs (met4) climb the edge itself, outside them.
    vss_L, vdd_L = (2.0, 2.0 + STRAP), (5.0, 5.0 + STRAP)
    vss_R = (g(2 * AX - vss_L[1]), g(2 * AX - vss_L[0]))
    vdd_R = (g(2 * AX - vdd_L[1]), g(2 * AX - vdd_L[0]))
    # Right-hand signal trunks between the OTA's right pads and the CMFB, in the free column
    # beside the Miller piece (its box ends 17 um from the core's edge): one track each.
    X_VBP, X_VCMFB, X_ENB = g(vdd_R[0] - 1.0), g(vdd_R[0] - 2.0), g(vdd_R[0] - 3.0)
    assert X_ENB - W4 / 2 > place[mil.name][0] + size[mil.name][0] + 0.3    # beside the Miller

    # ---- supplies -------------------------------------------------------------------------------
    straps = {'vss': [vss_L, vss_R], 'vdd': [vdd_L, vdd_R]}
    for net, pair in straps.items():
        for xa, xb in pair:
            R.rect(MET4, xa, 0.0, xb, top, net)

    def supply_line(net, y, xs, w=WS3, sides='LR'):
        """A met3 line at y through the supply pads at xs, out to the straps of `sides`, with a
        via3 array where it crosses a strap."""
        L, Rr = straps[net]
        xa, xb = min(xs) - 0.3, max(xs) + 0.3          # over the pads' via2 landings
        if 'L' in sides:
            xa, xb = min(xa, L[0]), max(xb, L[1])
        if 'R' in sides:
            xa, xb = min(xa, Rr[0]), max(xb, Rr[1])
        R.rect(MET3, xa, y - w / 2, xb, y + w / 2, net)
        for s, (u, v) in (('L', L), ('R', Rr)):
            if s in sides:
                R.via3_array(u, y - w / 2, v, y + w / 2)
        for x in xs:
            R.via2(net, x, y)

    # trim (mirrored): vss pads along the p-tap row (its upper edge here), vdd pads along the
    # n-tap row (lower edge); the vdd line is 0.5 tall to keep 0.36 from the vbp run 0.81 below
    for net, w in (('vss', WS3), ('vdd', 0.5)):
        q = P(trm, p_trm, net)
        supply_line(net, q[0][1], [x for x, _ in q], w)
    # OTA: one vss and one vdd pad on each edge, each into the strap on its side
    for net in ('vss', 'vdd'):
        for x, y in P(ota, p_ota, net):
            side = 'L' if x < AX else 'R'
            supply_line(net, y, [x], sides=side)
    # Miller: the two substrate taps of the resistors (vss), one line across
    q = P(mil, p_mil, 'vss')
    supply_line('vss', q[0][1], [x for x, _ in q])
    # CMFB: vss pads on both NMOS tap strips (two lines), vdd on the tail row's n-tap
    q = P(cmf, p_cmf, 'vss')
    for yy in sorted(set(y for _, y in q)):
        supply_line('vss', yy, [x for x, y in q if y == yy])
    q = P(cmf, p_cmf, 'vdd')
    supply_line('vdd', q[0][1], [x for x, _ in q])
    # chopper: n-tap (vdd) and p-tap (vss) columns on both sides
    for net in ('vss', 'vdd'):
        q = P(cho, p_cho, net)
        supply_line(net, q[0][1], [x for x, _ in q])

    # ---- x1p / x1n: trim sign switches -> OTA stage-1 nodes -> Rz --------------------------------
    # met4 trunk straight up from the trim's sign-switch drain (just under the OTA) over the OTA
    # to the Miller's lower edge; met3 jogs to the OTA's edge pad and to the Rz head pad.
    for net in ('x1p', 'x1n'):
        (xt, yt), = P(trm, p_trm, net)
        (xo, yo), = P(ota, p_ota, net)
        (xm, ym), = P(mil, p_mil, net)
        R.via2(net, xt, yt)
        R.via3(net, xt, yt)
        R.v4(net, xt, yt, ym)
        for x, y in ((xo, yo), (xm, ym)):
            R.via2(net, x, y)
            R.h3(net, x, xt, y)
            R.via3(net, xt, y)

    # ---- op / on: OTA stage-2 drain (edge pad) <-> Cc bottom plate (Miller pad under the cap) -----
    # met4 up the core's edge from the OTA pad, met3 in under the cap (2.3 below capm).
    for net in ('op', 'on'):
        (xo, yo), = P(ota, p_ota, net)
        (xm, ym), = P(mil, p_mil, net)
        R.via2(net, xo, yo)
        R.via3(net, xo, yo)
        R.v4(net, xo, yo, ym)
        R.via3(net, xo, ym)
        R.via2(net, xm, ym)
        R.h3(net, xm, xo, ym)

    # ---- right-hand trunks: vbp (trim, OTA, CMFB), vcmfb (OTA, CMFB), enb (OTA, CMFB) ----------
    for net, xtr, pads in (('vbp', X_VBP, P(trm, p_trm, 'vbp') + P(ota, p_ota, 'vbp')
                            + P(cmf, p_cmf, 'vbp')),
                           ('vcmfb', X_VCMFB, P(ota, p_ota, 'vcmfb') + P(cmf, p_cmf, 'vcmfb')),
                           ('enb', X_ENB, P(ota, p_ota, 'enb') + P(cmf, p_cmf, 'enb'))):
        ys = []
        for x, y in pads:
            R.via2(net, x, y)
            R.h3(net, x, xtr, y)
            R.via3(net, xtr, y)
            ys.append(y)
        R.v4(net, xtr, min(ys), max(ys))

    # ---- opx / onx: CMFB gates <-> chopper inputs, out to the core's edges ----------------------
    # met4 up from the CMFB gate pad (it cannot leave sideways: vcm sits between them at the same
    # height), then the chopper's input line out to the edge, through the trunk's via3.
    for net, edge in (('opx', xL), ('onx', xR)):
        (xc, yc), = P(cmf, p_cmf, net)
        (xh, yh), = P(cho, p_cho, net)
        R.via2(net, xc, yc)
        R.via3(net, xc, yc)
        R.v4(net, xc, yc, yh)
        R.via3(net, xc, yh)
        R.via2(net, xh, yh)
        R.h3(net, xh, edge, yh)

    # ---- vcm: CMFB reference gates (on the axis) -> left edge, over the opx trunk ---------------
    (xc, yc), = P(cmf, p_cmf, 'vcm')
    y_vcm = g(yc + 4.4)                # a free met3 track over the CMFB, above its gate-pad row
    R.via2('vcm', xc, yc)
    R.via3('vcm', xc, yc)
    R.v4('vcm', xc, yc, y_vcm)
    R.via3('vcm', xc, y_vcm)
    R.h3('vcm', xc, xL, y_vcm)

    # ---- chopper outputs and clocks: a met3 line from one pad of each straight out to an edge ----
    # (the chopper joins its two pads of outp, outn, ch1, ch1b inside by met2 straps)
    edge_runs = {'outn': 'L', 'ch1': 'L', 'ch1b': 'L', 'outp': 'R', 'ch2': 'R', 'ch2b': 'R'}
    for net, side in edge_runs.items():
        q = P(cho, p_cho, net)
        x, y = min(q) if side == 'L' else max(q)
        R.via2(net, x, y)
        R.h3(net, x, xL if side == 'L' else xR, y)

    # ---- trim switch gates: met4 straight down over the trim to the core's lower edge (static
    # inputs: their crossing over the current cells' gate bands carries no signal) ---------------
    for net in ('t0', 't1', 't2', 't3', 't4', 'sgn', 'sgnb'):
        (x, y), = P(trm, p_trm, net)
        R.via2(net, x, y)
        R.via3(net, x, y)
        R.v4(net, x, 0.0, y)

    # ---- OTA inputs and biases: pins on their edge pads (the OTA's edges are the core's) --------
    # (op, on, vbp and enb have their via2 there already, from their routes above)
    pinpads = {}
    for net in ('gp', 'gn', 'vbn', 'vclamp', 'op', 'on', 'vbp', 'enb'):
        (x, y), = P(ota, p_ota, net)
        if net in ('gp', 'gn', 'vbn', 'vclamp'):
            R.via2(net, x, y)
        R.rect(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)   # 0.36 um^2 (m3.6 asks 0.24)
        pinpads[net] = (x, y)

    # ---- pins ---------------------------------------------------------------------------------------
    for net, (x, y) in pinpads.items():
        R.pin(PIN3, net, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    for net, (xh, yh) in (('opx', P(cho, p_cho, 'opx')[0]), ('onx', P(cho, p_cho, 'onx')[0])):
        xa = xL if net == 'opx' else xR - 0.6
        R.pin(PIN3, net, xa, yh - 0.15, xa + 0.6, yh + 0.15)
    R.pin(PIN3, 'vcm', xL, y_vcm - 0.15, xL + 0.6, y_vcm + 0.15)
    for net, side in edge_runs.items():
        q = P(cho, p_cho, net)
        x, y = min(q) if side == 'L' else max(q)
        if side == 'L':
            R.pin(PIN3, net, xL, y - 0.15, xL + 0.6, y + 0.15)
        else:
            R.pin(PIN3, net, xR - 0.6, y - 0.15, xR, y + 0.15)
    for net in ('t0', 't1', 't2', 't3', 't4', 'sgn', 'sgnb'):
        (x, y), = P(trm, p_trm, net)
        R.pin(PIN4, net, x - 0.15, 0.0, x + 0.15, 0.6)
    R.pin(PIN4, 'vss', vss_L[0], 0.0, vss_L[1], 1.0)
    R.pin(PIN4, 'vdd', vdd_L[0], 0.0, vdd_L[1], 1.0)

    # ---- checks -------------------------------------------------------------------------------------
    # the Miller piece's own met3/met4 (caps, z islands, top-plate strips) as keep-outs: 0.3 from
    # its met3 and met4, 1.34 from its capm for met3 (Magic's capm.11)
    dx, dy, _ = place[mil.name]
    ko3, ko4 = [], []
    for p in mil.polygons:
        (a, b), (c, d) = p.bounding_box()
        box = (g(a + dx), g(b + dy), g(c + dx), g(d + dy))
        if (p.layer, p.datatype) == MET3:
            ko3.append(('miller met3',) + box + (S3,))
        elif (p.layer, p.datatype) == CAPM:
            ko3.append(('miller capm',) + box + (1.34,))
        elif (p.layer, p.datatype) == MET4:
            ko4.append(('miller met4',) + box + (S4,))
    R.check(ko3, ko4)
    (bx0, by0), (bx1, by1) = core.bounding_box()
    assert abs(bx0) < 1e-6 and abs(by0) < 1e-6, (bx0, by0)
    return core, place


def main(out):
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    core, place = draw_core(lib)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = core.bounding_box()
    w, h = x1 - x0, y1 - y0
    print('lfp_core: %.3f x %.3f um = %.0f um^2 (%.4f mm^2)' % (w, h, w * h, w * h * 1e-6))
    for name, (x, y, flip) in place.items():
        print('  %-12s at (%.3f, %.3f)%s' % (name, x, y, ' mirrored top to bottom' if flip else ''))


if __name__ == '__main__':
    here = os.path.dirname(os.path.abspath(__file__))
    main(sys.argv[1] if len(sys.argv) > 1 else
         os.path.join(here, '..', 'build', 'gds', 'lfp_core.gds'))
