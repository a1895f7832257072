# spolt_core layout: ota_fc + boost_n + boost_p (cir/core.sp), IHP SG13G2 sg13_hv MOS.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/core.py OUT.gds
#  or: klayout -zz -r layout/core.py -rd out=OUT.gds
# The kit's SG13_dev PCells (nmosHV, pmosHV, ptap1, ntap1) are placed from the device table
# below and wired with straight hand-placed metal:
#   Metal1  the PCells' source/drain strips, gate bars over poly bars, tap rings;
#   Metal2  horizontal tracks over each row (one a net) and ring stubs;
#   Metal3  vertical columns beside the blocks (one a net), where the ports are labelled.
# Each block sits in a tap ring (substrate ties to vss around NMOS, well ties around PMOS);
# the input pair has its own n-well at tail and a substrate guard ring around that well.
# An n-well on vdd spans the core's width; an n-well on a signal net (the input pair's at
# tail, boost_n's pair at its tail, boost_n's two followers at their sources) is drawn tight
# to its own ring, since its junction to the substrate loads that net (layout/wells.py adds
# it to the extracted netlist; Magic's IHP rules hold no well capacitance). Each n-well
# carries its net's name (as in the extracted netlist) on the TEXT layer, for wells.py.
# The p half of the circuit is wired to the left columns and the n half to the right ones,
# mirrored about x = 0; nets common to both halves have a column on each side.
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------------------
# Device table (cir/ota_fc.sp, cir/boost_n.sp, cir/boost_p.sp, nets as in cir/core.sp).
# name: (type, W per finger um, L um, fingers, drain, gate, source, body)
# A change of sizes is an edit here; the rows below say only where the fingers go.
# ---------------------------------------------------------------------------------------
DEV = {
    # ota_fc
    'mt':    ('p', 8.0, 1.5, 50, 'ts', 'vbtail', 'vdd', 'vdd'),      # tail source
    'mtc':   ('p', 5.0, 0.5, 50, 'tail', 'vbtc', 'ts', 'vdd'),       # tail cascode
    'm1':    ('p', 10.0, 0.4, 18, 'fn_n', 'inp', 'tail', 'tail'),    # input pair, own n-well
    'm2':    ('p', 10.0, 0.4, 18, 'fn_p', 'inn', 'tail', 'tail'),
    'msp':   ('n', 2.0, 3.0, 25, 'fn_p', 'vbn', 'vss', 'vss'),       # sinks on vbn
    'msn':   ('n', 2.0, 3.0, 25, 'fn_n', 'vbn', 'vss', 'vss'),
    'mcp':   ('n', 2.0, 1.5, 30, 'fn_p', 'cmfb', 'vss', 'vss'),      # sinks on cmfb
    'mcn':   ('n', 2.0, 1.5, 30, 'fn_n', 'cmfb', 'vss', 'vss'),
    'mncp':  ('n', 6.0, 0.45, 10, 'outp', 'gcn_p', 'fn_p', 'vss'),   # N cascodes
    'mncn':  ('n', 6.0, 0.45, 10, 'outn', 'gcn_n', 'fn_n', 'vss'),
    'mpsp':  ('p', 8.0, 3.0, 30, 'fp_p', 'vbp', 'vdd', 'vdd'),       # P sources
    'mpsn':  ('p', 8.0, 3.0, 30, 'fp_n', 'vbp', 'vdd', 'vdd'),
    'mpcp':  ('p', 10.0, 0.5, 8, 'outp', 'gcp_p', 'fp_p', 'vdd'),    # P cascodes
    'mpcn':  ('p', 10.0, 0.5, 8, 'outn', 'gcp_n', 'fp_n', 'vdd'),
    # boost_n (xbn: in_p fn_p, in_n fn_n, out_p gcn_n, out_n gcn_p, vbias vbbn)
    'bn_mt':  ('p', 8.0, 0.5, 10, 'bn_tl', 'vbbn', 'vdd', 'vdd'),     # tail, short P1s finger
    'bn_sp':  ('p', 8.0, 0.5, 2, 'bn_lsp', 'vbbn', 'vdd', 'vdd'),   # the followers' sources
    'bn_sn':  ('p', 8.0, 0.5, 2, 'bn_lsn', 'vbbn', 'vdd', 'vdd'),
    'bn_fp':  ('p', 10.0, 0.5, 4, 'vss', 'fn_p', 'bn_lsp', 'bn_lsp'),  # followers, own n-wells
    'bn_fn':  ('p', 10.0, 0.5, 4, 'vss', 'fn_n', 'bn_lsn', 'bn_lsn'),
    'bn_m1':  ('p', 10.0, 1.0, 2, 'gcn_p', 'bn_lsp', 'bn_tl', 'bn_tl'),  # pair, n-well at its tail
    'bn_m2':  ('p', 10.0, 1.0, 2, 'gcn_n', 'bn_lsn', 'bn_tl', 'bn_tl'),
    'bn_mdp': ('n', 3.7, 6.4, 1, 'gcn_n', 'gcn_n', 'vss', 'vss'),    # Lu-Wu load of out_p
    'bn_mxp': ('n', 3.42, 6.4, 1, 'gcn_n', 'gcn_p', 'vss', 'vss'),
    'bn_mdn': ('n', 3.7, 6.4, 1, 'gcn_p', 'gcn_p', 'vss', 'vss'),    # Lu-Wu load of out_n
    'bn_mxn': ('n', 3.42, 6.4, 1, 'gcn_p', 'gcn_n', 'vss', 'vss'),
    # boost_p (xbp: in_p fp_p, in_n fp_n, out_p gcp_n, out_n gcp_p, vbias vbbp)
    'bp_fp':  ('n', 4.0, 0.5, 3, 'vdd', 'fp_p', 'bp_lsp', 'vss'),    # level-shift followers
    'bp_fn':  ('n', 4.0, 0.5, 3, 'vdd', 'fp_n', 'bp_lsn', 'vss'),
    'bp_sp':  ('n', 2.0, 1.5, 2, 'bp_lsp', 'vbbp', 'vss', 'vss'),    # their sinks
    'bp_sn':  ('n', 2.0, 1.5, 2, 'bp_lsn', 'vbbp', 'vss', 'vss'),
    'bp_mt':  ('n', 2.0, 1.5, 6, 'bp_tl', 'vbbp', 'vss', 'vss'),     # pair tail
    'bp_m1':  ('n', 15.0, 1.0, 2, 'gcp_p', 'bp_lsp', 'bp_tl', 'vss'),
    'bp_m2':  ('n', 15.0, 1.0, 2, 'gcp_n', 'bp_lsn', 'bp_tl', 'vss'),
    'bp_mdp': ('p', 4.75, 4.7, 1, 'gcp_n', 'gcp_n', 'vdd', 'vdd'),   # Lu-Wu load of out_p
    'bp_mxp': ('p', 4.4, 4.7, 1, 'gcp_n', 'gcp_p', 'vdd', 'vdd'),
    'bp_mdn': ('p', 4.75, 4.7, 1, 'gcp_p', 'gcp_p', 'vdd', 'vdd'),   # Lu-Wu load of out_n
    'bp_mxn': ('p', 4.4, 4.7, 1, 'gcp_p', 'gcp_n', 'vdd', 'vdd'),
}

# Ports of spolt_core, in the order of its .subckt line (cir/core.sp).
PORTS = 'vdd vss inp inn outp outn cmfb vbtail vbtc vbn vbp vbbn vbbp'.split()

# The name of each n-well's net in the extracted netlist (the schematic's flat names,
# cir/core.sp: x1/n becomes x1_n), written on the TEXT layer inside the well.
WELL_NET = {'vdd': 'vdd', 'tail': 'xota_tail', 'bn_tl': 'xbn_tl', 'bn_lsp': 'xbn_lsp',
            'bn_lsn': 'xbn_lsn'}
SUPPLIES = ('vdd', 'vss')

# Columns: (left, right) pairs of the two halves, mirrored; then the nets of both halves.
# A net that neither list names gets columns by its name (NAMEp left and NAMEn right, as
# for a half net, else one on each side).
HALVES = [('outp', 'outn'), ('fn_p', 'fn_n'), ('fp_p', 'fp_n'), ('gcn_p', 'gcn_n'),
          ('gcp_p', 'gcp_n'), ('inn', 'inp'), ('bp_lsp', 'bp_lsn')]
COMMON = ['tail', 'ts', 'bn_tl', 'bp_tl', 'cmfb', 'vbtail', 'vbtc', 'vbn', 'vbp',
          'vbbn', 'vbbp', 'vss', 'vdd']



def sides():
    """Each half net's side ('p': the left half, 'n': the right) and its other half: the
    pairs of HALVES, then NAMEp/NAMEn pairs of the device table that no list names."""
    side, other = {}, {}
    nets = {n for d in DEV.values() for n in d[4:8]}
    pairs_ = list(HALVES) + sorted((n, n[:-1] + 'n') for n in nets
                                   if n[-1] == 'p' and n[:-1] + 'n' in nets
                                   and n not in COMMON and all(n not in h for h in HALVES))
    for a, b in pairs_:
        side[a], side[b], other[a], other[b] = 'p', 'n', b, a
    return pairs_, side, other


PAIRS, SIDE, OTHER = sides()

def nf(name):
    return DEV[name][3]


def abba(a, b, n=None):
    """n fingers (default: all of a and b) in the order a b b a a b b a ...: each shared
    source strip between an a and a b finger, each drain strip between two fingers of one
    device (common centroid when n is a multiple of 4)."""
    assert nf(a) == nf(b), 'a matched pair: %s %s' % (a, b)
    return [(a, b, b, a)[i % 4] for i in range(n or nf(a) + nf(b))]


def pairs(a, b):
    """Islands of two fingers (a drain strip between two source strips) in the order a b b a
    ...; an odd finger of each device in a one-finger island at the end."""
    assert nf(a) == nf(b), 'a matched pair: %s %s' % (a, b)
    islands = [[x] * 2 for x in abba(a, b, nf(a) // 2 * 2)]
    return islands + ([[a], [b]] if nf(a) % 2 else [])


def shared(a, b):
    """Single-finger devices a and b on one active sharing their common strip; else apart."""
    return [[a, b]] if nf(a) == nf(b) == 1 else [[a] * nf(a), [b] * nf(b)]


def rows_abba(a, b, rows):
    """All fingers of a and b in rows of a b b a ..., every other row with a and b exchanged,
    so that the whole array is balanced where one row can't be."""
    n = (nf(a) + nf(b)) // rows
    out = [[abba(a, b, n) if k % 2 == 0 else abba(b, a, n)] for k in range(rows)]
    count = [f for r in out for f in r[0]]
    assert n * rows == nf(a) + nf(b) and count.count(a) == nf(a), 'rows of %s %s: %d' % (a, b, rows)
    return out


def split(name, rows):
    """The fingers of one device over several rows."""
    return [[[name] * (nf(name) // rows + (i < nf(name) % rows))] for i in range(rows)]


def centre(fingers, name):
    return sum(i for i, f in enumerate(fingers) if f == name) / fingers.count(name)


def pair_units(a, b, order, dummies=True):
    """One island of a and b two fingers at a time, each two around its own drain strip and
    joined by source strips, so that the island ends on source strips (and each device has
    as many drain strips, all shared), with a dummy at each end: order lists the units left
    to right ('a', 'b', or '-' for two dummies, which keep the gate pitch where a unit is
    left out). Both devices' centroids must coincide."""
    end = ['dum'] if dummies else []
    fingers = list(end)
    for u in order:
        fingers += {'a': [a, a], 'b': [b, b], '-': ['dum', 'dum']}[u]
    fingers += end
    assert fingers.count(a) == nf(a) and fingers.count(b) == nf(b), 'units of %s %s' % (a, b)
    assert abs(centre(fingers, a) - centre(fingers, b)) < 1e-9, 'centroids of %s %s' % (a, b)
    return [fingers]


def cross_quad(dp, xp, dn, xn):
    """The four single-finger devices of a Lu-Wu load pair in two rows, the diodes in one
    and the cross devices in the other, each row's two sharing their source strip: the
    diode and cross device of one side diagonal neighbours, the two sides crossed about
    one centre."""
    return [[[dp, dn]], [[xn, xp]]]


def turned(row, swap):
    """A row turned by 180 degrees in the plane (left to right), each device exchanged for
    its other half by swap."""
    return [[swap.get(f, f) for f in reversed(isl)] for isl in reversed(row)]


def interleaved(first, second, starts):
    """Two kinds of matched pairs in rows of two islands, one of each kind: the kinds'
    order alternates from row to row (interdigitated island by island), each island in
    a b b a order starting with the half that starts says (0: the first half, 1: the
    other). starts lists the first half of the rows; the second half is the first turned
    by 180 degrees with the halves exchanged, so that both halves of each kind are
    balanced about one centre."""
    (fa, fb), (sa, sb) = first, second
    rows = 2 * len(starts)
    nfst, nsnd = (nf(fa) + nf(fb)) // rows, (nf(sa) + nf(sb)) // rows
    out = []
    for k, (s1, s2) in enumerate(starts):
        one = abba(fb, fa, nfst) if s1 else abba(fa, fb, nfst)
        two = abba(sb, sa, nsnd) if s2 else abba(sa, sb, nsnd)
        out.append([one, two] if k % 2 == 0 else [two, one])
    swap = {fa: fb, fb: fa, sa: sb, sb: sa}
    out += [turned(r, swap) for r in reversed(out)]
    count = [f for r in out for isl in r for f in isl]
    for d in (fa, fb, sa, sb):
        assert count.count(d) == nf(d), 'interleaved rows of %s: %d' % (d, count.count(d))
    return out


# Blocks, bottom to top: (name, ring, rows). The ring: ('p', 'vss') substrate ties, or
# ('n', NET) well ties in the block's own n-well at NET; a third entry adds a substrate guard
# ring on that net around the well.
# A row is a list of islands (one PCell each, one active); an island lists its fingers
# left to right; 'dum' is a dummy finger, its gate, source and drain on a strip beside it
# (the outer strip at a row's end, the strip between two dummies inside a row).
# Finger counts come from the device table. The order puts each booster beside the
# cascodes it drives, so that gcp and gcn (and fp, fn to the booster inputs) stay within
# a few rows, and outp/outn, loaded by the next stage anyway, take the long way from the
# P cascodes past the sources to the N cascodes:
#   boost_p (pair, followers, sinks) | boost_p's loads, P cascodes | P sources |
#   boost_n (tail, pair) | boost_n's loads, N cascodes, sinks | input pair | tail
# A new device of a booster is a line of the device table and a row or block here (a
# device in its own n-well: a block ('n', its body net)).
BLOCKS = [
    ('boost_p_n', ('p', 'vss'), [
        [abba('bp_sp', 'bp_sn')],
        [['bp_mt'] * nf('bp_mt')],
        shared('bp_fp', 'bp_fn'),
        # one drain strip each between source strips: equal drain junctions on gcp_p and
        # gcp_n (a b b a would put both end strips on one side)
        [['bp_m1'] * nf('bp_m1') + ['bp_m2'] * nf('bp_m2')],
    ]),
    ('p_cascodes', ('n', 'vdd'), cross_quad('bp_mdp', 'bp_mxp', 'bp_mdn', 'bp_mxn') + [
        pairs('mpcp', 'mpcn'),
    ]),
    # P sources: six rows in two rings (each P+ active within 20 um of a well tie, LU.a)
    ('sources_1', ('n', 'vdd'), rows_abba('mpsp', 'mpsn', 6)[:3]),
    ('sources_2', ('n', 'vdd'), rows_abba('mpsp', 'mpsn', 6)[3:]),
    ('boost_n_p', ('n', 'vdd'), [
        [['bn_mt'] * nf('bn_mt')],
        shared('bn_sp', 'bn_sn'),
    ]),
    # boost_n's pair in its n-well at its tail; one drain strip each between source strips
    # (equal drain junctions on gcn_p and gcn_n, as boost_p's pair)
    ('boost_n_pair', ('n', 'bn_tl'), [
        [['bn_m1'] * nf('bn_m1') + ['bn_m2'] * nf('bn_m2')],
    ]),
    # the level-shift followers, each in its n-well at its source, side by side: the p
    # half's left of the centre and the n half's right, mirrored, so that lsp and lsn
    # run equal wiring to their columns (one above the other, lsn's column ran one block
    # further: 6% more capacitance)
    ('boost_n_f', 'twin', [('boost_n_fp', ('n', 'bn_lsp'), [[['bn_fp'] * nf('bn_fp')]]),
                           ('boost_n_fn', ('n', 'bn_lsn'), [[['bn_fn'] * nf('bn_fn')]])]),
    ('n_cascodes', ('p', 'vss'), cross_quad('bn_mdp', 'bn_mxp', 'bn_mdn', 'bn_mxn') + [
        pairs('mncp', 'mncn'),
    ]),
    # the sinks: ten rows of one island of each kind (vbn and cmfb), interdigitated
    ('sinks', ('p', 'vss'), interleaved(('msp', 'msn'), ('mcp', 'mcn'),
                                        [(0, 0), (1, 0), (1, 0), (0, 1), (0, 1)])),
    ('pair', ('n', 'tail', 'vss'), [pair_units('m1', 'm2', 'abbaababb-ababaabab')]),
    ('tail_cascode', ('n', 'vdd'), split('mtc', 2)),
    ('tail', ('n', 'vdd'), split('mt', 3)),
]

# ---------------------------------------------------------------------------------------
# Drawing rules used here (um); the PCells draw the devices and taps themselves.
# ---------------------------------------------------------------------------------------
ISLAND_GAP = 1.0     # active to active between islands of one row
ROW_GAP = 1.0        # between the gate bars of two rows
BAR_IN, BAR_OUT = 0.36, 0.76   # gate poly bar, from the active edge
CONT, VIA = 0.16, 0.19
RING_MARGIN = 1.3    # block contents to the inner edge of its tap ring
RING_W = 1.0         # ntap1 1 um wide (NBL.a)
BLOCK_GAP = 2.5    # wells of two nets 1.8 apart (NW.b1)
GUARD_GAP = 1.0    # n-well ring to substrate guard ring (the well's 0.24 and NW.f)
TRACK_W = 0.2        # Metal2
COL_W, COL_PITCH = 0.3, 0.8    # Metal3 columns
CHANNEL_GAP = 1.0    # ring to the first column

L_ACTIV, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_V2, L_M3, L_M3PIN, L_NWELL, L_TGO, L_TEXT = (
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (30, 2), (31, 0), (44, 0),
    (63, 0))
WELL_ENCL = 0.24     # the ntap1 PCells' own n-well enclosure


def snap(x):
    return round(x * 200) / 200.0   # 5 nm grid


def library():
    lib = db.Library.library_by_name('SG13_dev')
    if lib is None:   # outside the KLayout application: load the kit's PCell library
        tech = os.path.join(os.environ['KLAYOUT_PATH'].split(':')[0], 'python')
        sys.path += [tech, os.path.join(tech, 'pycell4klayout-api', 'source', 'python')]
        import sg13g2_pycell_lib  # noqa: F401
    return db.Library.library_by_name('SG13_dev')


class Drawing:
    def __init__(self, out):
        self.out = out
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        library()
        self.top = self.ly.create_cell('spolt_core')
        self.layer = {k: self.ly.layer(*k) for k in (L_ACTIV, L_POLY, L_CONT, L_M1, L_V1, L_M2,
                                                      L_V2, L_M3, L_M3PIN, L_NWELL, L_TGO, L_TEXT)}
        self.tracks = []     # (net, y, x0, x1, side)  Metal2; side 'p' or 'n': to that column only
        self.stubs = {}      # net -> list of (x, y) points that its Metal2 must reach
        self.hits = []       # (net, y): a Metal2 track at y that its column must meet

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, a):
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def pcell(self, name, params):
        """One PCell variant, drawn on its own (the kit's PCells are drawn one at a time)."""
        cell = self.ly.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})
        if cell is None:
            raise SystemExit('no PCell %s in SG13_dev' % name)
        return cell

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def shapes_of(self, cell, layer):
        return sorted((s.dbbox() for s in cell.shapes(self.ly.layer(*layer)).each()
                       if s.is_box() or s.is_polygon()), key=lambda b: (b.left, b.bottom))

    def via1(self, x, y):
        """Via1 with a Metal1 pad (0.01 side, 0.05 end enclosure) on a vertical strip."""
        self.square(L_V1, x, y, VIA)
        self.box(L_M1, x - VIA / 2 - 0.01, y - VIA / 2 - 0.05, x + VIA / 2 + 0.01, y + VIA / 2 + 0.05)


def strip_nets(fingers):
    """The net of each source/drain strip of an island: each finger's strips are its
    drain and source, and a shared strip has one net."""
    real = [i for i, f in enumerate(fingers) if f != 'dum']
    first = DEV[fingers[real[0]]]
    for start in (first[4], first[6]):
        nets, ok = [None] * (len(fingers) + 1), True
        nets[real[0]] = start
        for k in range(real[0], len(fingers)):
            if fingers[k] == 'dum':
                nets[k + 1] = nets[k]
                continue
            d, s = DEV[fingers[k]][4], DEV[fingers[k]][6]
            if nets[k] == d:
                nets[k + 1] = s
            elif nets[k] == s:
                nets[k + 1] = d
            else:
                ok = False
                break
        if ok:
            for k in range(real[0]):
                nets[k] = start
            return nets
    raise SystemExit('island %s: neighbouring fingers share no net' % fingers)


def row_width(dr, row):
    """The width of a row's actives, islands and gaps (draw_row's)."""
    x = 0.0
    for isl in row:
        (wf, l), = {(DEV[f][1], DEV[f][2]) for f in isl if f != 'dum'}
        name = 'pmosHV' if DEV[isl[0]][0] == 'p' else 'nmosHV'
        cell = dr.pcell(name, {'w': '%.3fu' % (wf * len(isl)), 'l': '%.3fu' % l, 'ng': len(isl)})
        x += max(dr.shapes_of(cell, L_ACTIV), key=lambda b: b.area()).width() + ISLAND_GAP
    return x - ISLAND_GAP


def draw_row(dr, row, y0, x_center, side=None):
    """Place one row with its active bottoms at y0, centred on x_center; return its top.
    side ('p' or 'n'): the row's tracks go to that side's columns only."""
    y0 = snap(y0)
    kinds = {DEV[f][0] for isl in row for f in isl if f != 'dum'}
    assert len(kinds) == 1, 'a row holds one device type: %s' % row
    kind = kinds.pop()
    # island sizes and total width
    specs = []
    for isl in row:
        devs = {(DEV[f][1], DEV[f][2]) for f in isl if f != 'dum'}
        assert len(devs) == 1, 'an island holds one W per finger and one L: %s' % isl
        wf, l = devs.pop()
        specs.append((wf, l))
    w_max = max(s[0] for s in specs)
    w_min = min(s[0] for s in specs)
    # place the islands
    cells, x = [], 0.0
    for isl, (wf, l) in zip(row, specs):
        name = 'pmosHV' if kind == 'p' else 'nmosHV'
        cell = dr.pcell(name, {'w': '%.3fu' % (wf * len(isl)), 'l': '%.3fu' % l, 'ng': len(isl)})
        active = max(dr.shapes_of(cell, L_ACTIV), key=lambda b: b.area())
        cells.append((cell, active.width()))
        x += active.width() + ISLAND_GAP
    width = x - ISLAND_GAP
    x = snap(x_center - width / 2)
    placed = []
    for (cell, w_act), isl, (wf, l) in zip(cells, row, specs):
        dr.place(cell, x, y0)
        strips = [b.moved(snap(x), snap(y0)) for b in dr.shapes_of(cell, L_M1) if b.height() > wf / 2]
        polys = [b.moved(snap(x), snap(y0)) for b in dr.shapes_of(cell, L_POLY)]
        assert len(strips) == len(isl) + 1 and len(polys) == len(isl), 'PCell %s: %d strips, %d gates' % (
            cell.name, len(strips), len(polys))
        placed.append((isl, wf, strips, polys, strip_nets(isl)))
        x += w_act + ISLAND_GAP
    # gate nets: at most two, one bar above the row and one below
    gates = []
    for isl, *_ in placed:
        for f in isl:
            if f != 'dum' and DEV[f][5] not in gates:
                gates.append(DEV[f][5])
    assert len(gates) <= 2, 'a row has at most two gate nets: %s' % gates
    # the first gate's bar above the row, the second's below; of two halves, the left (p)
    # half below and the right (n) half above, as the row's p tracks below its n tracks:
    # then in a block of such rows each half faces the same neighbours as the other, turned
    gates.sort(key=lambda g: SIDE.get(g) == 'p')
    top_y = snap(y0 + w_max)
    bar_y = {gates[0]: (top_y + BAR_IN, top_y + BAR_OUT)}
    if len(gates) == 2:
        bar_y[gates[1]] = (y0 - BAR_OUT, y0 - BAR_IN)
    contacts = {g: [] for g in gates}
    dummies = []
    for isl, wf, strips, polys, nets in placed:
        for k, (f, p) in enumerate(zip(isl, polys)):
            if f == 'dum':
                # dummy: gate up to a contact, tied by Metal1 to the strip on its outer side
                # (at a row's end) or to the strip it shares with another dummy
                lo, hi = top_y + BAR_IN, top_y + BAR_OUT
                dr.box(L_POLY, p.left, y0 + wf, p.right, hi)
                cx, cy = p.center().x, snap((lo + hi) / 2)
                dr.square(L_CONT, cx, cy, CONT)
                inner = k > 0 and isl[k - 1] == 'dum'
                outer = strips[k] if k == 0 or inner else strips[k + 1]
                dr.box(L_M1, cx, cy - CONT / 2 - 0.05, outer.center().x, cy + CONT / 2 + 0.05)
                dr.box(L_M1, outer.left, outer.top - 0.1, outer.right, cy + CONT / 2 + 0.05)
                dr.box(L_M1, cx - CONT / 2 - 0.05, cy - CONT / 2 - 0.05, cx + CONT / 2 + 0.05, cy + CONT / 2 + 0.05)
                dummies.append(cx)
                continue
            g = DEV[f][5]
            lo, hi = bar_y[g]
            if lo > y0:
                dr.box(L_POLY, p.left, y0 + wf, p.right, hi)
            else:
                dr.box(L_POLY, p.left, lo, p.right, y0)
            contacts[g].append((p.left, p.right))
    for g, spans in contacts.items():
        lo, hi = bar_y[g]
        cy = snap((lo + hi) / 2)
        # the bar in pieces between dummies (a dummy's gate contact sits where a bar would
        # pass); the Metal2 track joins the pieces
        spans.sort()
        runs = [[spans[0]]]
        for a, b in zip(spans, spans[1:]):
            if any(a[1] < d < b[0] for d in dummies):
                runs.append([])
            runs[-1].append(b)
        for run in runs:
            cxs = [(a + b) / 2 for a, b in run]
            dr.box(L_POLY, run[0][0], lo, run[-1][1], hi)
            for cx in cxs:
                dr.square(L_CONT, cx, cy, CONT)
                dr.square(L_V1, cx, cy, VIA)
            dr.box(L_M1, min(cxs) - CONT / 2 - 0.15, cy - CONT / 2 - 0.05, max(cxs) + CONT / 2 + 0.15, cy + CONT / 2 + 0.05)
        cxs = [(a + b) / 2 for a, b in spans]
        dr.tracks.append((g, cy, min(cxs) - 0.2, max(cxs) + 0.2, side))
    # source/drain tracks, evenly inside the narrowest active of the row
    sd = []
    for isl, wf, strips, polys, nets in placed:
        for n in nets:
            if n not in sd:
                sd.append(n)
    # the p halves from the bottom up, their n halves from the top down, the rest between
    low = [n for n in sd if SIDE.get(n) == 'p']
    high = [OTHER[n] for n in reversed(low) if OTHER[n] in sd]
    sd = low + [n for n in sd if n not in low and n not in high and SIDE.get(n) != 'n'] + high + [
        n for n in sd if SIDE.get(n) == 'n' and n not in high]
    pitch = w_min / (len(sd) + 1)
    assert pitch >= 0.45, 'row %s: %d tracks do not fit in %.2f um' % (row, len(sd), w_min)
    for j, n in enumerate(sd):
        ty = snap(y0 + pitch * (j + 1))
        xs = []
        for isl, wf, strips, polys, nets in placed:
            for s, sn in zip(strips, nets):
                if sn == n:
                    dr.via1(s.center().x, ty)
                    xs.append(s.center().x)
        dr.tracks.append((n, ty, min(xs) - 0.2, max(xs) + 0.2, side))
    left = min(p[2][0].left for p in placed)
    right = max(p[2][-1].right for p in placed)
    bottom = y0 - BAR_OUT if len(gates) == 2 else y0
    return bottom, top_y + BAR_OUT, left, right, kind


def draw_block(dr, block, y_base, x_center=0.0, side=None):
    name, (tie, tie_net, *guard), rows = block
    for f in {f for row in rows for isl in row for f in isl if f != 'dum'}:
        assert DEV[f][7] == tie_net, '%s: body %s, but block %s ties %s' % (f, DEV[f][7], name, tie_net)
    # first pass: heights (rows stacked from y_base + margin)
    y = y_base + RING_W + RING_MARGIN
    boxes = []
    for row in rows:
        w_max = max(DEV[f][1] for isl in row for f in isl if f != 'dum')
        n_gates = len({DEV[f][5] for isl in row for f in isl if f != 'dum'})
        y0 = y + (BAR_OUT if n_gates == 2 else 0)
        b, t, l, r, kind = draw_row(dr, row, y0, x_center, side)
        boxes.append((b, t, l, r, kind))
        y = t + ROW_GAP
    ib = y_base + RING_W
    it = max(b[1] for b in boxes) + RING_MARGIN
    # the ring a little taller where its side taps' contacts would come within the
    # contact space of the across taps' at a corner (the PCell spreads them by length)
    g = 2 * (RING_W + GUARD_GAP)
    while not (corners_clear(dr, tie, it - ib) and (not guard or corners_clear(dr, 'p', it - ib + g))):
        it = snap(it + 0.05)
    il = min(b[2] for b in boxes) - RING_MARGIN
    ir = max(b[3] for b in boxes) + RING_MARGIN
    assert {b[4] for b in boxes} == {'n' if tie == 'p' else 'p'}, 'block %s: NMOS in p rings, PMOS in n rings' % name
    return name, tie, tie_net, guard, (il, ib, ir, it), side


def corners_clear(dr, tie, height):
    """Whether a tap ring of this inner height keeps its corners' contacts 0.18 um apart
    (Cnt.b): the side taps' first and last contact against the across taps' row."""
    cellname = 'ptap1' if tie == 'p' else 'ntap1'
    side = dr.shapes_of(dr.pcell(cellname, {'w': '%.3fu' % RING_W, 'l': '%.3fu' % height}), L_CONT)
    across = dr.shapes_of(dr.pcell(cellname, {'w': '10.000u', 'l': '%.3fu' % RING_W}), L_CONT)
    low, high = min(b.bottom for b in side), max(b.top for b in side)
    a_low, a_high = min(b.bottom for b in across), max(b.top for b in across)
    return low + RING_W - a_high >= 0.18 + 1e-6 and height - high + a_low >= 0.18 + 1e-6


def tap_ring(dr, tie, net, il, ib, ir, it, side=None):
    """Four tap strips around the box (inner edges), one Metal1 wire, tied to net's columns."""
    cellname = 'ptap1' if tie == 'p' else 'ntap1'
    W = RING_W
    across = dr.pcell(cellname, {'w': '%.3fu' % (ir - il + 2 * W), 'l': '%.3fu' % W})
    side = dr.pcell(cellname, {'w': '%.3fu' % W, 'l': '%.3fu' % (it - ib)})
    dr.place(across, il - W, ib - W)
    dr.place(across, il - W, it)
    dr.place(side, il - W, ib)
    dr.place(side, ir, ib)
    e, s = 0.18, 0.08   # Metal1 over the whole ring (the taps' own insets), one wire
    dr.box(L_M1, il - W + s, ib - W + e, ir + W - s, ib - e)
    dr.box(L_M1, il - W + s, it + e, ir + W - s, it + W - e)
    dr.box(L_M1, il - W + s, ib - W + e, il - s, it + W - e)
    dr.box(L_M1, ir + s, ib - W + e, ir + W - s, it + W - e)
    # the ring's net: Metal2 along its bottom strip from one column to the other
    sy = ib - W / 2
    for sx in (il - W / 2, ir + W / 2):
        dr.square(L_V1, sx, sy, VIA)
    dr.tracks.append((net, sy, il - W / 2 - 0.2, ir + W / 2 + 0.2, side))


def tight(tie, net):
    """Whether a block's ring is drawn to its own contents: an n-well on a signal net."""
    return tie == 'n' and net not in SUPPLIES


def draw_ring(dr, tie, net, guard, box, half_width, side=None):
    il, ib, ir, it = box
    if not tight(tie, net):
        il, ir = -half_width, half_width
    W = RING_W
    tap_ring(dr, tie, net, il, ib, ir, it, side)
    if tie == 'n':
        g = WELL_ENCL
        dr.box(L_NWELL, il - W - g, ib - W - g, ir + W + g, it + W + g)
        # the well's net, for layout/wells.py (a documentation layer: no device, no wire)
        if net not in WELL_NET:
            raise SystemExit('n-well on %s: no name for it in WELL_NET' % net)
        dr.top.shapes(dr.layer[L_TEXT]).insert(
            db.DText(WELL_NET[net], db.DTrans(db.DVector(snap((il + ir) / 2), snap(ib - W / 2)))))
    if guard:
        g = W + GUARD_GAP
        tap_ring(dr, 'p', guard[0], il - g, ib - g, ir + g, it + g, side)
    # thick gate oxide over the block's devices, one region (TGO.e), clear of the taps (TGO.b)
    dr.box(L_TGO, il + 0.5, ib + 0.5, ir - 0.5, it - 0.5)


def main(out):
    dr = Drawing(out)
    # blocks, bottom to top
    y = 0.0
    placed = []
    guarded = RING_W + GUARD_GAP
    for block in BLOCKS:
        if block[1] == 'twin':
            # two blocks side by side, mirrored about x = 0, wells BLOCK_GAP apart: the
            # first (the p half) left with its tracks to the left columns, the second right
            left, right = block[2]
            width = max(row_width(dr, row) for b in (left, right) for row in b[2])
            xc = BLOCK_GAP / 2 + WELL_ENCL + RING_W + RING_MARGIN + width / 2
            boxes = [draw_block(dr, left, y, -xc, 'p'), draw_block(dr, right, y, xc, 'n')]
        else:
            if block[1][2:]:
                y += guarded
            boxes = [draw_block(dr, block, y)]
        for name, tie, net, guard, box, side in boxes:
            placed.append((tie, net, guard, box, side))
            y = max(y, box[3] + RING_W + BLOCK_GAP + (guarded if guard else 0))
    half = max(max(-p[3][0], p[3][2]) for p in placed)
    for tie, net, guard, box, side in placed:
        draw_ring(dr, tie, net, guard, box, half, side)
    # columns: p half left, n half right, common nets on both sides
    edge = half + RING_W + CHANNEL_GAP + (guarded if any(p[2] for p in placed) else 0)
    column = {}
    nets_used = {t[0] for t in dr.tracks}
    order = [p for p in PAIRS if p[0] in nets_used or p[1] in nets_used] + [(n, n) for n in COMMON]
    order += [(n, n) for n in sorted(nets_used - {n for p in order for n in p})]
    for i, (a, b) in enumerate(order):
        x = edge + COL_W / 2 + i * COL_PITCH
        column.setdefault(a, []).append(-x)
        column.setdefault(b, []).append(x)
    ys = {}
    for net, ty, x0, x1, side in dr.tracks:
        xs = column[net]
        if side and len(xs) == 2:
            xs = [xs[0]] if side == 'p' else [xs[1]]
        lo, hi = min(xs + [x0]), max(xs + [x1])
        # a track runs from its devices out to its net's column(s), and no further
        if len(xs) == 1:
            lo, hi = (xs[0] - 0.15, x1) if xs[0] < 0 else (x0, xs[0] + 0.15)
        else:
            lo, hi = xs[0] - 0.15, xs[1] + 0.15
        dr.box(L_M2, lo, ty - TRACK_W / 2, hi, ty + TRACK_W / 2)
        for cx in xs:
            dr.square(L_V2, cx, ty, VIA)
        ys.setdefault(net, []).append(ty)
    ends = {}
    for net, xs in column.items():
        if net not in ys:
            raise SystemExit('net %s has a column but no track' % net)
        lo, hi = min(ys[net]) - 0.3, max(ys[net]) + 0.3
        if net in PORTS:
            hi = max(hi, lo + 1.2)   # room for the pin
        ends[net] = hi
        for cx in xs:
            dr.box(L_M3, cx - COL_W / 2, lo, cx + COL_W / 2, hi)
    # ports: a pin and its label at the top end of each port's (left) column
    for net in PORTS:
        if net not in column:
            raise SystemExit('port %s has no wire' % net)
        cx, hi = column[net][0], ends[net]
        dr.box(L_M3PIN, cx - COL_W / 2, hi - 1.0, cx + COL_W / 2, hi)
        dr.top.shapes(dr.layer[L_M3PIN]).insert(db.DText(net, db.DTrans(db.DVector(cx, hi - 0.5))))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    dr.ly.write(out)
    bb = dr.top.dbbox()
    print('spolt_core: %.1f x %.1f um = %.0f um2 -> %s' % (bb.width(), bb.height(), bb.area(), out))


if __name__ == '__main__':
    target = globals().get('out') or (sys.argv[1] if len(sys.argv) > 1 else 'build/layout/spolt_core.gds')
    main(target)
