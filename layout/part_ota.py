"""Layout of the transistors of lfp_ota (cir/lfp_ota.spice), all but the Miller network.

draw_ota(lib) -> (cell, ports) adds the cell "lfp_ota_dev" to a gdstk.Library.

Floor plan (y up; every row is centred on x = 0, the piece's vertical axis, and each row's order
of devices is its own mirror image, so every device's centroid lies on the axis):
  - top: PMOS current sources at vbp (xmt tail, xm9 op, xm10 on) in one n-well on vdd: four rows
    of nine drain pairs (w=2 l=4 fingers, vdd sources shared between pairs), rows
    A = op T on op T op on T op and B (A with op and on swapped), stacked A B B A, so that op
    and on also share their centroid in y. n-tap strips above and below.
  - middle: the input pair xm1/xm2 and the clamps xmc1/xmc2 in one n-well on tail, one row of
    w=20 fingers. Pair: drain pairs at +-(1..5) pair pitches from the axis, xm1 (A) at -1 -2 -3
    +2 +4, xm2 (B) at -4 -5 +1 +3 +5: both sums are zero, both centroids on the axis (ten equal
    slots in a row cannot do it: 0+...+9 is odd), two dummies fill the middle pitch. Clamps:
    ABABAB left, its mirror BABABA right. Dummies close each section (l=2 beside the pair,
    l=0.5 at the row ends) with gate, source and drain on tail. n-tap guard ring on tail round
    the row, p-tap ring on vss outside the well.
  - below: the stage-1 NMOS load stacks (two l=4 w=1 units in series per leg, each middle
    diffusion wired to s3/s4/s5/s6), rows of stacks sharing their drain or their vss source:
    P NN PP NN P and N PP NN PP N (P = x1p side, N = x1n side); vbn five rows, vcmfb one such
    row plus P NN P. p-tap strips below, between vcmfb and vbn rows, and the p-ring above.
  - bottom: stage 2 xm7/xm8 as A B B A A B B A drain pairs of w=2.25 (8 fingers = w 18) with l=1
    dummies on vss at the ends, then the power-down pair xmd1 | xmd2 sharing its vss source.
Wiring: every row has horizontal met2 tracks, one per net (S/D tracks over the diffusion or
beside it, gate tracks beyond the gate heads); each S/D diffusion is a met1 column with a via
on each track of its net; gates are joined by poly bars and li along the heads. Tracks run out
to vertical met1 trunks in a channel on each side: left x1p op tail s3 s5 vbn vdd vss, right
x1n on s4 s6 vcmfb vbp gn vdd vss (the x1p/op side on the left). Ports are 0.7 x 0.7 met2 pads
at the outer ends of chosen tracks, beyond the outermost trunk, 1.0 apart in y.
LVS: netgen with the kit's setup alone keeps the shorted dummies (signoff drops them);
draw_ota(lib, 'poly') draws them as poly only (diffusion cut), which the kit's setup matches.
Units: nm integers inside (every value a multiple of 5, so the 0.005 um grid holds), um in GDS.
"""
import gdstk

# GDS layer, datatype (SKY130 layout facts for a gdstk-drawn OTA core, section 1, GDS layer/datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA, MET2 = (68, 44), (69, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)

# ---- recipe values (SKY130 layout facts for a gdstk-drawn OTA core, section 4, working recipe), nm ---------------------------------------------
SD = 290        # contacted S/D diffusion between gates: one licon column
ENDCAP = 130    # poly past the diff on the far side (poly.8)
BAR0 = 155      # gate head poly starts this far from the diff
HLC0 = 235      # head licon from the diff (licon.9 + psdm.5a for p-diff; n-diff needs 0.19)
HLC1 = HLC0 + 170
HEAD = HLC1 + 80  # head poly end (licon.8a)
LIC = 170       # licon / mcon size
LIC_P = 340     # licon pitch
MC_P = 360      # mcon pitch
VIA1 = 150      # via1 size
M1W = 260       # met1 column / pad width: via1 0.15 + 0.055 each side (via.4a)
M2W = 260       # met2 track width: via1 + 0.055 each side (m2.4)
VEXT = 160      # metal past a via centre along a line: 0.075 + 0.085 (via.5a / m2.5)
TAPW = 410      # tap 0.17 licon + 0.12 each side (licon.7)
IMP = 125       # nsdm/psdm past diff and tap
LVT = 180       # lvtn past the p-diff (generator value)
NWM = 300       # nwell past p-diff / n-tap (rule 0.18)
GPAD0 = HLC0 + 85 - 145   # gate pad met1 starts 0.175 from the diff: 0.145 clear of a S/D column
                          # that ends 0.03 past the diff (m1.2 0.14)
GTRK = HLC0 + 85 + 30     # gate track centre from the diff edge (0.35)


def _r(cell, lay, x0, y0, x1, y1):
    """A rectangle in nm (must be on the 5 nm grid)."""
    assert x0 < x1 and y0 < y1, (lay, x0, y0, x1, y1)
    for v in (x0, y0, x1, y1):
        assert v % 5 == 0, (lay, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=lay[0], datatype=lay[1]))


def _cuts(a, b, size, pitch, margin):
    """Lower edges of cuts of `size` at `pitch`, centred in [a+margin, b-margin], on the grid."""
    span = b - a - 2 * margin
    n = max(1, (span - size) // pitch + 1)
    used = size + (n - 1) * pitch
    s = a + margin + ((span - used) // 2) // 5 * 5
    return [s + k * pitch for k in range(n)]


class Piece:
    """Collects the shapes of the piece plus its met2 tracks, so that they can be run out to
    the trunks once every row is placed."""

    def __init__(self, cell, dummies):
        self.c = cell
        self.tracks = []     # [net, y, x0, x1]
        # 'device': dummy gates over the diffusion (gate, source and drain on one net);
        # 'poly': the diffusion is cut 0.1 from the dummy gate (poly.4 asks 0.075), so the
        # dummy keeps the poly pitch and the head but is no device
        assert dummies in ('device', 'poly')
        self.dgap = 0 if dummies == 'device' else 100

    def width(self, fingers):
        n_dummy = sum(1 for f in fingers if f[2] != 'g')
        return sum(f[0] for f in fingers) + SD * (len(fingers) + 1) + 2 * self.dgap * n_dummy

    def r(self, lay, x0, y0, x1, y1):
        _r(self.c, lay, x0, y0, x1, y1)

    def via1(self, x, y):
        self.r(VIA, x - 75, y - 75, x + 75, y + 75)

    def mcon(self, x, y):
        self.r(MCON, x - 85, y - 85, x + 85, y + 85)

    def track(self, net, y, x0, x1):
        self.tracks.append([net, y, x0, x1])

    # ---- a row of fingers --------------------------------------------------------------------
    def row(self, x0, yd, W, fingers, sd, kind, gside, sdtracks, gtracks, gpads):
        """One diffusion strip of fingers, left edge x0, diff bottom yd, width W.
        fingers: (L, gate net, mode): mode 'g' a gate, 'drop' a dummy whose head is tied by met1
          over its gate down to the tracks of its net, 'bridgeL'/'bridgeR' a dummy tied by li
          to the S/D beside it (used at a row end, for l=0.5 where met1 does not fit over the gate).
        sd: the S/D nets, len(fingers)+1.  kind: 'n', 'p' or 'plvt'.
        gside: net -> 'T'/'B' (gate head above or below the diff); dummies use gside['dummy'].
        sdtracks: net -> [y]; gtracks: gate net -> y; gpads: [finger index] with a gate pad."""
        c = self
        nf = len(fingers)
        assert len(sd) == nf + 1
        xs, fx = [], []
        x = x0
        cuts = []                  # diffusion breaks under poly-only dummies
        for L, _, mode in fingers:
            xs.append(x)
            x += SD
            if mode != 'g' and self.dgap:
                cuts.append((x, x + L + 2 * self.dgap))
                x += self.dgap
            fx.append((x, x + L))
            x += L
            if mode != 'g' and self.dgap:
                x += self.dgap
        xs.append(x)
        xe = x + SD
        assert xe - x0 == self.width(fingers)
        yt = yd + W
        a = x0
        for u, v in cuts:
            c.r(DIFF, a, yd, u, yt)
            a = v
        c.r(DIFF, a, yd, xe, yt)
        c.r(PSDM if kind != 'n' else NSDM, x0 - IMP, yd - IMP, xe + IMP, yt + IMP)
        if kind == 'plvt':
            c.r(LVTN, x0 - LVT, yd - LVT, xe + LVT, yt + LVT)

        def side(i):
            L, net, mode = fingers[i]
            return gside['dummy'] if mode != 'g' else gside[net]

        def hy(s):  # head licon row (y0, y1) for a side
            return (yt + HLC0, yt + HLC1) if s == 'T' else (yd - HLC1, yd - HLC0)

        # gates, heads, bars
        heads = {}
        for i, (L, net, mode) in enumerate(fingers):
            a, b = fx[i]
            s = side(i)
            if s == 'T':
                c.r(POLY, a, yd - ENDCAP, b, yt + HEAD)
            else:
                c.r(POLY, a, yd - HEAD, b, yt + ENDCAP)
            ly0, ly1 = hy(s)
            lx = _cuts(a, b, LIC, LIC_P, 80)
            for u in lx:
                c.r(LICON, u, ly0, u + LIC, ly1)
            heads[i] = (lx[0], lx[-1] + LIC)
            # poly bar to the next finger of the same gate net on the same side
            if i + 1 < nf and mode == 'g' and fingers[i + 1][2] == 'g' \
                    and fingers[i + 1][1] == net and side(i + 1) == s:
                by0, by1 = (yt + BAR0, yt + HEAD) if s == 'T' else (yd - HEAD, yd - BAR0)
                c.r(POLY, b, by0, fx[i + 1][0], by1)
        for s in ('T', 'B'):
            if any(side(i) == s for i in range(nf)):
                ly0, ly1 = hy(s)
                c.r(NPC, x0, ly0 - 100, xe, ly1 + 100)
        # li runs along the heads: consecutive heads (on that side) of one gate net
        for s in ('T', 'B'):
            order = [i for i in range(nf) if side(i) == s]
            runs = []
            for i in order:
                key = fingers[i][1] if fingers[i][2] == 'g' else ('dummy', i)
                if runs and runs[-1][0] == key:
                    runs[-1][1].append(i)
                else:
                    runs.append([key, [i]])
            ly0, ly1 = hy(s)
            prev = None
            for key, idx in runs:
                a = heads[idx[0]][0] - 80
                b = heads[idx[-1]][1] + 80
                c.r(LI, a, ly0, b, ly1)
                assert prev is None or a - prev >= 170, ('li run spacing', a - prev)
                prev = b
        # S/D columns
        trk = {}
        for net, ys in sdtracks.items():
            trk[net] = sorted(ys)
        capT = any(side(i) == 'T' for i in range(nf))
        capB = any(side(i) == 'B' for i in range(nf))
        cols = []
        for j, net in enumerate(sd):
            xa = xs[j]
            xc = xa + SD // 2
            cols.append((xc, net))
            ly = _cuts(yd, yt, LIC, LIC_P, 60)
            for u in ly:
                c.r(LICON, xa + 60, u, xa + 60 + LIC, u + LIC)
            li0, li1 = ly[0] - 80, ly[-1] + LIC + 80
            c.r(LI, xa + 60, li0, xa + 60 + LIC, li1)
            my = _cuts(max(li0, yd + 30), min(li1, yt - 30), LIC, MC_P, 0)
            for u in my:
                c.r(MCON, xa + 60, u, xa + 60 + LIC, u + LIC)
            m0, m1 = my[0] - 60, my[-1] + LIC + 60
            ys = [y for n in sd for y in trk.get(n, [])]
            if ys:
                m0 = min(m0, min(ys) - VEXT)
                m1 = max(m1, max(ys) + VEXT)
            if capT:
                assert m1 <= yt + 30, ('S/D column into the top heads', m1 - yt)
            if capB:
                assert m0 >= yd - 30, ('S/D column into the bottom heads', yd - m0)
            c.r(MET1, xc - M1W // 2, m0, xc + M1W // 2, m1)
            for y in trk.get(net, []):
                c.via1(xc, y)
        # dummies
        for i, (L, net, mode) in enumerate(fingers):
            if mode == 'g':
                continue
            s = side(i)
            ly0, ly1 = hy(s)
            a, b = fx[i]
            xc = (a + b) // 2
            if mode == 'drop':
                assert L >= 1000
                c.mcon(xc, (ly0 + ly1) // 2)
                ys = trk[net]
                if s == 'T':
                    c.r(MET1, xc - M1W // 2, min(ys) - VEXT, xc + M1W // 2, ly1 + 60)
                else:
                    c.r(MET1, xc - M1W // 2, ly0 - 60, xc + M1W // 2, max(ys) + VEXT)
                for y in ys:
                    c.via1(xc, y)
            else:
                j = i if mode == 'bridgeL' else i + 1
                assert sd[j] == net
                xa = xs[j] + 60
                if s == 'T':
                    c.r(LI, xa, yt - 400, xa + LIC, ly1)
                else:
                    c.r(LI, xa, ly0, xa + LIC, yd + 400)
                c.r(LI, min(xa, heads[i][0] - 80), ly0, max(xa + LIC, heads[i][1] + 80), ly1)
        # gate pads: mcon on the head li, met1 up/down to the gate track, via1
        for i in gpads:
            L, net, mode = fingers[i]
            s = side(i)
            ly0, ly1 = hy(s)
            a, b = fx[i]
            xc = (a + b) // 2
            y = gtracks[net]
            c.mcon(xc, (ly0 + ly1) // 2)
            if s == 'T':
                assert y >= yt + GTRK
                c.r(MET1, xc - M1W // 2, yt + GPAD0, xc + M1W // 2, y + VEXT)
            else:
                assert y <= yd - GTRK
                c.r(MET1, xc - M1W // 2, y - VEXT, xc + M1W // 2, yd - GPAD0)
            c.via1(xc, y)
        # tracks over this row
        for net, ys in trk.items():
            xx = [xc for xc, n in cols if n == net]
            if net in [f[1] for f in fingers if f[2] != 'g']:
                xx += [(fx[i][0] + fx[i][1]) // 2 for i, f in enumerate(fingers)
                       if f[2] == 'drop' and f[1] == net]
            for y in ys:
                c.track(net, y, min(xx) - VEXT, max(xx) + VEXT)
        for net, y in gtracks.items():
            xx = [(fx[i][0] + fx[i][1]) // 2 for i in gpads if fingers[i][1] == net]
            if xx:
                c.track(net, y, min(xx) - VEXT, max(xx) + VEXT)
        return dict(x0=x0, x1=xe, cols=cols, fx=fx)

    # ---- taps --------------------------------------------------------------------------------
    def tap_h(self, x0, x1, yc, ntap, metal=True, net=None, lmargin=120):
        """Horizontal tap strip centred on yc from x0 to x1 (tap edges), contacted along its
        length; with metal: li, mcons, met1 and a met2 track on `net` with vias."""
        c = self
        c.r(TAP, x0, yc - TAPW // 2, x1, yc + TAPW // 2)
        c.r(NSDM if ntap else PSDM, x0 - IMP, yc - TAPW // 2 - IMP, x1 + IMP, yc + TAPW // 2 + IMP)
        lx = _cuts(x0, x1, LIC, LIC_P, lmargin)
        for u in lx:
            c.r(LICON, u, yc - 85, u + LIC, yc + 85)
        c.r(LI, lx[0] - 80, yc - 85, lx[-1] + LIC + 80, yc + 85)
        if metal:
            mx = _cuts(lx[0] - 80, lx[-1] + LIC + 80, LIC, MC_P, 0)
            for u in mx:
                c.r(MCON, u, yc - 85, u + LIC, yc + 85)
            c.r(MET1, mx[0] - 60, yc - 145, mx[-1] + LIC + 60, yc + 145)
            vx = list(range(mx[0] + 115, mx[-1] + 55, 1080))   # 0.085 of met1 past the end via
            for v in vx:
                c.via1(v, yc)
            c.track(net, yc, vx[0] - VEXT, vx[-1] + VEXT)

    def tap_v(self, xc, y0, y1, ntap):
        """Vertical tap strip (ring side): tap, implant, licons, li, mcons, met1 (0.29 wide)."""
        c = self
        c.r(TAP, xc - TAPW // 2, y0, xc + TAPW // 2, y1)
        c.r(NSDM if ntap else PSDM, xc - TAPW // 2 - IMP, y0 - IMP, xc + TAPW // 2 + IMP, y1 + IMP)
        ly = _cuts(y0, y1, LIC, LIC_P, 120)
        for u in ly:
            c.r(LICON, xc - 85, u, xc + 85, u + LIC)
        c.r(LI, xc - 85, ly[0] - 80, xc + 85, ly[-1] + LIC + 80)
        my = _cuts(ly[0] - 80, ly[-1] + LIC + 80, LIC, MC_P, 0)
        for u in my:
            c.r(MCON, xc - 85, u, xc + 85, u + LIC)
        c.r(MET1, xc - 145, my[0] - 60, xc + 145, my[-1] + LIC + 60)

    def ring(self, x0, y0, x1, y1, ntap, net):
        """Tap ring whose tap centre lines are x0, x1 (vertical sides) and y0, y1 (horizontal
        sides). The horizontal sides carry met2 tracks on `net` (run out to the trunks)."""
        h = TAPW // 2
        self.tap_h(x0 - h, x1 + h, y0, ntap, True, net)
        self.tap_h(x0 - h, x1 + h, y1, ntap, True, net)
        self.tap_v(x0, y0 + h, y1 - h, ntap)
        self.tap_v(x1, y0 + h, y1 - h, ntap)
        # join the side met1 to the top and bottom met1 (they stop short at the corners)
        for xc in (x0, x1):
            self.r(MET1, xc - 145, y0 - 145, xc + 145, y1 + 145)
            self.r(LI, xc - 85, y0 - 85, xc + 85, y1 + 85)


# ---- row contents ----------------------------------------------------------------------------
def _pairs(drains, L, gate, src):
    """Drain pairs: src g D g src g D g src ...; returns (fingers, sd)."""
    fingers, sd = [], [src]
    for d in drains:
        fingers += [(L, gate, 'g'), (L, gate, 'g')]
        sd += [d, src]
    return fingers, sd


def _tail_row(clampL, pairL, pairR, clampR):
    """The row of the tail well, left to right: end dummy (l=0.5), clamp drain-pairs, dummy (l=2),
    pair drain-pairs, two dummies (l=2), pair drain-pairs, dummy, clamp drain-pairs, end dummy.
    Strings over A (x1p side) and B (x1n side), one letter per drain pair."""
    dn = {'A': 'x1p', 'B': 'x1n'}
    gp = {'A': 'gp', 'B': 'gn'}
    f, sd = [(500, 'tail', 'bridgeL')], ['tail', 'tail']

    def pairs(seq, L, gate):
        nonlocal f, sd
        for s in seq:
            f += [(L, gate(s), 'g')] * 2
            sd += [dn[s], 'tail']

    def dummy(L):
        nonlocal f, sd
        f += [(L, 'tail', 'drop')]
        sd += ['tail']
    pairs(clampL, 500, lambda s: 'vclamp')
    dummy(2000)
    pairs(pairL, 2000, lambda s: gp[s])
    dummy(2000)
    dummy(2000)
    pairs(pairR, 2000, lambda s: gp[s])
    dummy(2000)
    pairs(clampR, 500, lambda s: 'vclamp')
    f += [(500, 'tail', 'bridgeR')]
    sd += ['tail']
    return f, sd


def _stack_row(pattern, g, sP, sN):
    """NMOS load stacks: a string over P/N, drain-first; adjacent stacks share their drain
    (same side) or their vss source. Each stack: D a s b vss (two l=4 fingers)."""
    dnet = {'P': 'x1p', 'N': 'x1n'}
    snet = {'P': sP, 'N': sN}
    sd = []
    drain_first = True
    for k, s in enumerate(pattern):
        seq = [dnet[s], snet[s], 'vss'] if drain_first else ['vss', snet[s], dnet[s]]
        if sd:
            assert sd[-1] == seq[0], (pattern, k)
            sd += seq[1:]
        else:
            sd += seq
        drain_first = not drain_first
    fingers = [(4000, g, 'g')] * (len(sd) - 1)
    return fingers, sd


def draw_ota(lib, dummies='device'):
    """The piece; dummies='poly' draws the dummies as poly only (see Piece)."""
    cell = lib.new_cell("lfp_ota_dev")
    p = Piece(cell, dummies)

    def _centre(fingers):
        return p.width(fingers) // 2

    # ============ bottom: vss tap, xmd, stage 2, vss tap ============
    # tap strips reach the tail well's p-ring outer edge (the widest part of the piece)
    HALF = _centre(_tail_row('ABABAB', 'BBAAA', 'BABAB', 'BABABA')[0]) + 605 + 1010 + 205
    t0 = 0
    p.tap_h(-HALF, HALF, t0, False, True, 'vss')
    # xmd1 | xmd2: op enb vss enb on, gate enb on top
    f = [(500, 'enb', 'g'), (500, 'enb', 'g')]
    sd = ['op', 'vss', 'on']
    yd = t0 + 205 + 435        # tap edge to endcap 0.3
    w = 1000
    trk = {'op': [yd + w - 130], 'vss': [yd + w - 530], 'on': [yd + w - 930]}
    p.row(-_centre(f), yd, w, f, sd, 'n', {'enb': 'T'}, trk, {'enb': yd + w + GTRK}, [0, 1])
    ytop = yd + w + 510
    # stage 2: A B B A A B B A drain pairs of w=2.25 (A = xm7 op, gate x1p on top; B = xm8 on,
    # gate x1n below): eight fingers per side give w=18 (netgen adds parallel w)
    yd = ytop + 300 + 510
    w = 2250
    f = [(1000, 'vss', 'drop')]
    sd = ['vss', 'vss']
    for s in 'ABBAABBA':
        g, d = ('x1p', 'op') if s == 'A' else ('x1n', 'on')
        f += [(1000, g, 'g')] * 2
        sd += [d, 'vss']
    f += [(1000, 'vss', 'drop')]
    sd += ['vss']
    trk = {'on': [yd + 525], 'vss': [yd + 1125], 'op': [yd + 1725]}
    gpads = [i for i, ff in enumerate(f) if ff[2] == 'g']
    p.row(-_centre(f), yd, w, f, sd, 'n', {'x1p': 'T', 'x1n': 'B', 'dummy': 'T'}, trk,
          {'x1p': yd + w + GTRK, 'x1n': yd - GTRK}, gpads)
    ytop = yd + w + 510
    t1 = ytop + 300 + 205 + 100
    p.tap_h(-HALF, HALF, t1, False, True, 'vss')

    # ============ NMOS loads ============
    def stack_rows(yc_tap, patterns, g, sP, sN):
        yd = yc_tap + 1200
        for pat in patterns:
            f, sd = _stack_row(pat, g, sP, sN)
            w = 1000
            nets = ['x1p', sP, 'vss', sN, 'x1n']
            trk = {n: [yd + w - 130 - 400 * k] for k, n in enumerate(nets)}
            nf = len(f)
            p.row(-_centre(f), yd, w, f, sd, 'n', {g: 'T'}, trk, {g: yd + w + GTRK},
                  [0, nf // 2 - 1, nf // 2, nf - 1])
            last = yd
            yd += 2600
        return last + 1000 + 485 + 300 + 205    # next tap centre

    X8, Y8, Z = 'PNNPPNNP', 'NPPNNPPN', 'PNNP'
    t2 = stack_rows(t1, [Z, X8], 'vcmfb', 's5', 's6')
    p.tap_h(-HALF, HALF, t2, False, True, 'vss')
    t3 = stack_rows(t2, [X8, Y8, X8, Y8, X8], 'vbn', 's3', 's4')

    # ============ tail well: pair and clamps in one row ============
    # Pair: drain pairs at +-(1..5) pair pitches from the axis; A (xm1) at -1 -2 -3 and +2 +4,
    # B (xm2) at -4 -5 and +1 +3 +5: both sums are zero, so both centroids sit on the axis
    # (a row of ten equal slots cannot do that: 0+..+9 is odd). The two dummies between the
    # halves make the gap of one pitch. Clamps: 3 A + 3 B per side, the right side the mirror.
    f, sd = _tail_row('ABABAB', 'BBAAA', 'BABAB', 'BABABA')
    xw = _centre(f)
    W = 20000
    nr_x = xw + 605                 # n-ring 0.4 from the diff
    pr_x = nr_x + 1010              # p-ring: nwell 0.3 past the n-tap, p-tap 0.3 from the nwell
    pr_y0 = t3                      # p-ring bottom side centre (replaces the next NMOS tap)
    nr_y0 = pr_y0 + 1010
    yd = nr_y0 + 990
    yt = yd + W
    ygp, yvc = yt + GTRK, yt + GTRK + 500
    nr_y1 = yt + 1300               # above the vclamp pads (to yvc + 0.16) by 0.14 of met1
    pr_y1 = nr_y1 + 1010
    sdt = {n: [yd + 2000 + 2000 * (3 * k + m) for k in range(3)]
           for m, n in enumerate(['tail', 'x1p', 'x1n'])}
    gpads = [i for i, ff in enumerate(f) if ff[2] == 'g'
             and (i == 0 or f[i - 1][1] != ff[1] or f[i - 1][2] != 'g')]
    gpads += [i for i, ff in enumerate(f) if ff[2] == 'g' and ff[1] == 'vclamp'
              and (i + 1 == len(f) or f[i + 1][1] != 'vclamp')]
    p.row(-xw, yd, W, f, sd, 'plvt', {'gp': 'T', 'vclamp': 'T', 'gn': 'B', 'dummy': 'B'},
          sdt, {'gp': ygp, 'vclamp': yvc, 'gn': yd - GTRK}, sorted(set(gpads)))
    p.ring(-nr_x, nr_y0, nr_x, nr_y1, True, 'tail')
    for yy in sdt['tail']:
        p.via1(-nr_x, yy)          # tail tracks land on the n-ring's left side
    assert pr_x + 205 <= HALF
    p.ring(-pr_x, pr_y0, pr_x, pr_y1, False, 'vss')
    nw_tail = (-nr_x - 205 - NWM, nr_y0 - 205 - NWM, nr_x + 205 + NWM, nr_y1 + 205 + NWM)
    p.r(NWELL, *nw_tail)

    # ============ PMOS current sources (vdd well) ============
    # rows of nine drain pairs, mirror-symmetric with a tail pair in the middle; rows A B B A
    # give op and on the same centroid in y too
    nw_y0 = nw_tail[3] + 1270      # nwell.2a
    t4 = nw_y0 + NWM + 205
    p.tap_h(-HALF, HALF, t4, True, True, 'vdd')
    rA = ('op', 'tail', 'on', 'op', 'tail', 'op', 'on', 'tail', 'op')
    rB = tuple({'op': 'on', 'on': 'op', 'tail': 'tail'}[n] for n in rA)
    yd = t4 + 205 + 300 + ENDCAP + 80
    for pat in (rA, rB, rB, rA):
        f, sd = _pairs(pat, 4000, 'vbp', 'vdd')
        w = 2000
        trk = {n: [yd + w - 130 - 400 * k] for k, n in enumerate(['vdd', 'op', 'on', 'tail'])}
        p.row(-_centre(f), yd, w, f, sd, 'p', {'vbp': 'T'}, trk, {'vbp': yd + w + GTRK},
              [0, 8, 9, 17])
        last = yd
        yd += 2900
    t5 = last + 2000 + 485 + 300 + 205
    p.tap_h(-HALF, HALF, t5, True, True, 'vdd')
    p.r(NWELL, -HALF - NWM, t4 - 205 - NWM, HALF + NWM, t5 + 205 + NWM)

    # ============ trunks and ports ============
    left = ['x1p', 'op', 'tail', 's3', 's5', 'vbn', 'vdd', 'vss']
    right = ['x1n', 'on', 's4', 's6', 'vcmfb', 'vbp', 'gn', 'vdd', 'vss']
    x_in = HALF + NWM + 300 + 150   # first trunk centre: clear of the widest met1
    tx = {}
    for k, n in enumerate(left):
        tx[('L', n)] = -(x_in + 500 * k)
    for k, n in enumerate(right):
        tx[('R', n)] = x_in + 500 * k
    xoutL = -(x_in + 500 * (len(left) - 1))
    xoutR = x_in + 500 * (len(right) - 1)
    port_side = {'vdd': 'LR', 'vss': 'LR', 'gp': 'L', 'x1p': 'L', 'op': 'L', 'vbn': 'L',
                 'gn': 'R', 'x1n': 'R', 'on': 'R', 'vcmfb': 'R', 'vbp': 'R', 'vclamp': 'R',
                 'enb': 'R'}
    # pick one track per port and side, 1.0 apart from the other pads on that side
    ports = {}
    used = {'L': [], 'R': []}
    chosen = {}
    for net in ['gp', 'vclamp', 'enb', 'gn', 'vcmfb', 'vbn', 'vbp', 'x1p', 'x1n', 'op', 'on',
                'vdd', 'vss']:
        for s in port_side[net]:
            ys = sorted(set(t[1] for t in p.tracks if t[0] == net))
            ok = [yy for yy in ys if all(abs(yy - u) >= 1000 for u in used[s])]
            assert ok, ('no port track', net, s)
            yy = ok[len(ok) // 2]
            used[s].append(yy)
            chosen[(net, s)] = yy
    trunk_y = {}
    for t in p.tracks:
        net, yy, a, b = t
        for s in 'LR':
            if (s, net) in tx:
                xt = tx[(s, net)]
                if s == 'L':
                    t[2] = min(a, xt - VEXT)
                else:
                    t[3] = max(b, xt + VEXT)
                p.via1(xt, yy)
                trunk_y.setdefault((s, net), []).append(yy)
            if chosen.get((net, s)) == yy:
                if s == 'L':
                    xp = xoutL - 150 - 140 - 500
                    t[2] = min(t[2], xp)
                else:
                    xp = xoutR + 150 + 140 + 500
                    t[3] = max(t[3], xp)
                ports.setdefault(net, []).append((xp, yy))
                chosen[(net, s)] = None
    for (s, net), ys in trunk_y.items():
        xt = tx[(s, net)]
        p.r(MET1, xt - 150, min(ys) - VEXT, xt + 150, max(ys) + VEXT)
    for net, yy, a, b in p.tracks:
        p.r(MET2, a, yy - M2W // 2, b, yy + M2W // 2)
    for net, pts in ports.items():
        for (xp, yy) in pts:
            p.r(MET2, xp - 350, yy - 350, xp + 350, yy + 350)
    # check: no two met2 tracks closer than 0.14 where they overlap in x
    ts = sorted(p.tracks, key=lambda t: t[1])
    for i in range(len(ts)):
        for j in range(i + 1, len(ts)):
            if ts[j][1] - ts[i][1] >= M2W + 140:
                break
            if ts[i][0] != ts[j][0] and ts[i][2] < ts[j][3] + 140 and ts[j][2] < ts[i][3] + 140:
                raise AssertionError(('met2 tracks clash', ts[i], ts[j]))

    # ---- the supply trunks run the full height, 0.6 past every other shape: the outer 0.5 of
    # the box then holds metal only (wells and diffusion stay 0.5 inside, for 1.5 um spacing)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    ya, yb = round(by0 * 1000) - 600, round(by1 * 1000) + 600
    for s in 'LR':
        for net in ('vdd', 'vss'):
            xt = tx[(s, net)]
            p.r(MET1, xt - 150, ya, xt + 150, yb)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    dx, dy = -round(bx0 * 200) / 200, -round(by0 * 200) / 200
    for poly in cell.polygons:
        poly.translate(dx, dy)
    out = {}
    for net, pts in ports.items():
        q = [(round(x / 1000 + dx, 3), round(yy / 1000 + dy, 3)) for x, yy in pts]
        out[net] = q if len(q) > 1 else q[0]
    return cell, out


if __name__ == "__main__":
    import os
    here = os.path.dirname(os.path.abspath(__file__))
    outdir = os.path.join(here, '..', 'build', 'h1')
    os.makedirs(outdir, exist_ok=True)
    import sys
    lib = gdstk.Library()
    cell, ports = draw_ota(lib, *(sys.argv[1:2]))   # optional argument: device | poly
    # test-only port labels: pin rectangle and text on met2 pin (69/16) on each pad
    for net, pts in ports.items():
        for (x, y) in (pts if isinstance(pts, list) else [pts]):
            cell.add(gdstk.rectangle((x - 0.3, y - 0.3), (x + 0.3, y + 0.3), layer=69, datatype=16))
            cell.add(gdstk.Label(net, (x, y), layer=69, texttype=16))
    lib.write_gds(os.path.join(outdir, 'ota.gds'))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print('size %.3f x %.3f' % (x1 - x0, y1 - y0))
    for k, v in ports.items():
        print(k, v)
