#!/usr/bin/env python3
"""Stage-1 MDAC core of foyfront, drawn in hand-placed rows."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (  # noqa: E402
    LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP,
    PLATE_MARGIN, SPINE, SPINE_PITCH, STUB, TRACK, TRACK_PITCH,
    Canvas, Segment, contacts, mim,
)

TOP = "mdac1_core"
PORTS = """vdd vss vinp vinn refp refn vcm ibias amp1p amp1n out1p out1n s2p s2n
out2p out2n dac2p dac2n phi1 phi1b phi1e phi1eb phi2 phi2b a1t a1tb a1b a1bb a2
a2b ar arb b1t b1tb b1b b1bb b2 b2b br brb selp selpb sel0 sel0b seln selnb pre
preb bopp bopn bonp bonn gpp gpn gnp gnn""".split()


# device helpers

def device(drain, gate, source, width, length, fingers=1, lvt=False, dummies=False):
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    gates = [gate] * fingers
    if dummies:
        strips = [strips[0]] + strips + [strips[-1]]
        gates = [strips[0]] + gates + [strips[-1]]
    return Segment(strips, gates, length, width / fingers, lvt)


def paired(source, units, width, length, lvt=False):
    """Finger pairs around a common source, each pair (drain, left gate,
    right gate) sharing its drain, with a dummy finger at both ends."""
    strips, gates = [source, source], [source]
    for drain, left, right in units:
        strips += [drain, source]
        gates += [left, right]
    strips.append(source)
    gates.append(source)
    return Segment(strips, gates, length, width, lvt)


def switch(a, b, gate, gate_bar, n_width, p_width, n_fingers, p_fingers):
    """n and p halves of a transmission gate."""
    n = device(b, gate, a, n_width, 0.35, n_fingers, lvt=True)
    p = device(b, gate_bar, a, p_width, 0.35, p_fingers, lvt=True)
    return n, p


def tg_m(a, b, gate, gate_bar):
    return switch(a, b, gate, gate_bar, 12, 24, 2, 4)


def tg_l(a, b, gate, gate_bar):
    return switch(a, b, gate, gate_bar, 20, 40, 4, 8)


# a guard gap in a list of switches, in both rows of a pair
GUARD = (None, None)


def cmsw(a, b, gate, gate_bar):
    return switch(a, b, gate, gate_bar, 1, 2, 1, 1)


# schematic, row by row

def bank_switches(prefix, c1t, c1tb, c1b, c1bb, c2, c2b, cr, crb):
    tp, tn, fp, dp, fn, dn = (prefix + name for name in ("tp", "tn", "fp", "dp", "fn", "dn"))
    summing = [tg_m(tp, "s1p", c1t, c1tb), tg_m(tn, "s1n", c1t, c1tb)]
    output = [tg_m(fp, "out1p", c1b, c1bb), tg_m(dp, "out1p", c1b, c1bb),
              tg_m(fn, "out1n", c1b, c1bb), tg_m(dn, "out1n", c1b, c1bb)]
    bottoms = [tg_m(fp, "out2p", c2, c2b), tg_m(fn, "out2n", c2, c2b),
               tg_m(dp, "dac2p", c2, c2b), tg_m(dn, "dac2n", c2, c2b)]
    bottoms += [tg_m(net, "vcm", cr, crb) for net in (fp, dp, fn, dn)]
    tops = [tg_m(tp, "s2p", c2, c2b), tg_m(tn, "s2n", c2, c2b),
            tg_m(tp, "vcm", cr, crb), tg_m(tn, "vcm", cr, crb)]
    return summing, output, bottoms, tops


bank_a = bank_switches("a_", "a1t", "a1tb", "a1b", "a1bb", "a2", "a2b", "ar", "arb")
bank_b = bank_switches("b_", "b1t", "b1tb", "b1b", "b1bb", "b2", "b2b", "br", "brb")

# autozero tee: summing-node half, output half and middle shunt
tee_summing = [switch(side, middle, "phi1e", "phi1eb", 50, 100, 10, 20)
               for side, middle in (("s1p", "azp_m"), ("s1n", "azn_m"))]
tee_output = [switch(middle, out, "phi1e", "phi1eb", 50, 100, 10, 20)
              for middle, out in (("azp_m", "out1p"), ("azn_m", "out1n"))]
tee_shunt = [device("vcm", "phi1eb", middle, 2, 0.35, lvt=True) for middle in ("azp_m", "azn_m")]

# The input switches read the same from either end with p and n swapped,
# so a net meets its neighbour at a segment edge exactly where its mirror
# meets the mirror net. Guard gaps part the two Cs1 halves, and the vcm
# switches of the b halves turn vcm outwards, so no plate of one half faces
# a plate of the other.
inputs = [tg_l("vcm", "hbn", "phi2", "phi2b"), GUARD, tg_l("han", "refp", "seln", "selnb"),
          tg_l("han", "vcm", "sel0", "sel0b"), tg_l("han", "refn", "selp", "selpb"),
          tg_l("vinn", "han", "phi1", "phi1b"), GUARD, tg_l("vinn", "hbn", "phi1", "phi1b"),
          tg_l("vinp", "hbp", "phi1", "phi1b"), GUARD, tg_l("vinp", "hap", "phi1", "phi1b"),
          tg_l("hap", "refp", "selp", "selpb"), tg_l("hap", "vcm", "sel0", "sel0b"),
          tg_l("hap", "refn", "seln", "selnb"), GUARD, tg_l("vcm", "hbp", "phi2", "phi2b")]

cmfb = [cmsw("ctrl", "level", "pre", "preb"),
        cmsw("bp", "ctrl", "phi2", "phi2b"), cmsw("bn", "ctrl", "phi2", "phi2b"),
        cmsw("bp", "level", "phi1", "phi1b"), cmsw("bn", "level", "phi1", "phi1b"),
        cmsw("ap", "vcm", "phi1", "phi1b"), cmsw("an", "vcm", "phi1", "phi1b"),
        cmsw("ap", "amp1p", "phi2", "phi2b"), cmsw("an", "amp1n", "phi2", "phi2b"),
        cmsw("amp1p", "vcm", "pre", "preb"), cmsw("amp1n", "vcm", "pre", "preb")]


def halves(pairs, index):
    return [pair[index] for pair in pairs]


SIDES = """s1p s1n a_tp a_tn b_tp b_tn a_fp a_fn a_dp a_dn b_fp b_fn b_dp b_dn s2p s2n
out2p out2n dac2p dac2n azp_m azn_m hap han hbp hbn vinp vinn refp refn""".split()
OPPOSITE = {**dict(zip(SIDES[::2], SIDES[1::2])), **dict(zip(SIDES[1::2], SIDES[::2]))}


def mirrored(switches):
    """Each switch in the place of its mirror, for the second row of a pair
    of rows, so every segment edge of one row is mirrored in the other."""
    place = {frozenset(switch[0].strips): switch for switch in switches if switch is not GUARD}
    return [switch if switch is GUARD else place[frozenset(OPPOSITE.get(net, net) for net in switch[0].strips)]
            for switch in switches]


# boosters, split over the rows by device kind and length

def boost_p_sinks(name, out):
    return [device(name + "_tail", "ibias", "vss", 4, 1),
            device(name + "_dn", name + "_dn", "vss", 2, 1),
            device(out, name + "_dn", "vss", 2, 1)]


def boost_p_pair(name, inp):
    return [device(name + "_da", inp, name + "_tail", 1, 0.5),
            device(name + "_db", "brefp", name + "_tail", 1, 0.5)]


def boost_p_loads(name, out):
    return [device(name + "_da", name + "_da", "vdd", 5, 0.5, lvt=True),
            device(name + "_db", name + "_db", "vdd", 5, 0.5, lvt=True),
            device(out, name + "_db", "vdd", 5, 0.5, lvt=True),
            device(name + "_dn", name + "_da", "vdd", 5, 0.5, lvt=True)]


def boost_n_pair(name, inp, out):
    return [device(out, inp, name + "_tail", 10, 0.5, 2),
            device(name + "_mir", "brefn", name + "_tail", 10, 0.5, 2)]


def boost_n_mirror(name, out):
    return [device(name + "_mir", name + "_mir", "vss", 2, 1),
            device(out, name + "_mir", "vss", 2, 1)]


sinks = []
for index in range(22):
    sinks += [("xn", "ibias", "ctrl"), ("xp", "ctrl", "ibias")] if index % 2 == 0 else \
             [("xp", "ibias", "ctrl"), ("xn", "ctrl", "ibias")]
# Input pair units in ABBA groups, BAAB on the right half, so one end of the
# row has an s1n finger and the other an s1p finger beside the dummies.
a_unit, b_unit = ("fn", "s1n", "s1n"), ("fp", "s1p", "s1p")
pair = [a_unit, b_unit, b_unit, a_unit] * 6 + [a_unit, b_unit, a_unit, b_unit] + [b_unit, a_unit, a_unit, b_unit] * 6
# The fold sources keep the 12 um units of the schematic, one finger each, so
# they and the vbp diode sit in the same model bins as simulated. A single
# fn finger at either end makes the order read the same both ways.
fold_strips = ["fn", "fn", "vdd"] + ["fp", "vdd", "fn", "vdd"] * 10 + ["fp", "vdd", "fn", "fn"]
fold_gates = ["fn"] + ["vbp"] * 44 + ["fn"]

sink_row = [
    paired("vss", sinks, 1.4, 1),
    device("ibias", "ibias", "vss", 4, 1),
    device("vbp", "ibias", "vss", 4, 1),
    device("sense", "ibias", "vss", 1, 1),
    device("brefn", "ibias", "vss", 2, 1),
    device("rc", "ibias", "vss", 2, 1),
    device("lvl_rc", "ibias", "vss", 2, 1),
    device("lvl_tail", "ibias", "vss", 2, 1),
    device("lvl_sink", "ibias", "vss", 1.4, 1),
    device("lvl_sink", "level", "vss", 1.4, 1),
    *boost_p_sinks("bpp", "bopp"), *boost_p_sinks("bpn", "bopn"),
    *boost_n_mirror("bnp", "bonp"), *boost_n_mirror("bnn", "bonn"),
]
pair_row = [
    paired("vss", [("tail", "ibias", "ibias")] * 22, 2, 1),
    paired("tail", pair, 2.5, 0.5, lvt=True),
    device("lvl_fold", "vcm", "lvl_tail", 5, 0.5, 2, lvt=True),
]
ncascodes = [
    device("amp1n", "gnn", "xn", 78, 0.5, 12, lvt=True, dummies=True),
    device("amp1p", "gnp", "xp", 78, 0.5, 12, lvt=True, dummies=True),
]
ncascode_row = [
    device("ra", "ra", "vss", 0.5, 1.5),
    device("vdd", "ra", "brefn", 10, 1),
    device("lvl_ra", "lvl_ra", "vss", 0.5, 1.5),
    device("level", "lvl_ra", "lvl_sink", 14, 1, 2),
    device("kick", "sense", "vss", 1, 0.5),
    device("vbp", "kick", "vss", 2, 0.5),
    *boost_p_pair("bpp", "fp"), *boost_p_pair("bpn", "fn"),
]
pcascode_row = [
    *boost_p_loads("bpp", "bopp"), *boost_p_loads("bpn", "bopn"),
    *boost_n_pair("bnp", "xp", "bonp"), *boost_n_pair("bnn", "xn", "bonn"),
    device("kick", "sense", "vdd", 1, 0.5),
    device("rc", "rc", "vdd", 0.5, 1.2),
    device("vss", "rc", "brefp", 5, 1),
    device("lvl_rc", "lvl_rc", "vdd", 0.5, 1.2),
    device("level", "lvl_rc", "lvl_fold", 7, 1),
    device("amp1n", "gpn", "fn", 260, 0.5, 40, lvt=True, dummies=True),
    device("amp1p", "gpp", "fp", 260, 0.5, 40, lvt=True, dummies=True),
]
fold_row = [
    Segment(fold_strips, fold_gates, 1, 12),
    device("vbp", "vbp", "vdd", 10, 1),
    device("sense", "vbp", "vdd", 5, 1),
    device("ra", "vbp", "vdd", 5, 1),
    device("brefp", "vbp", "vdd", 5, 1),
    device("lvl_ra", "vbp", "vdd", 5, 1),
    device("lvl_fold", "vbp", "vdd", 12, 1),
    device("bnp_tail", "vbp", "vdd", 10, 1),
    device("bnn_tail", "vbp", "vdd", 10, 1),
]
output_switches = bank_a[1] + bank_b[1] + tee_output
# Each group edge in the summing row shows up crossed in the mirrored row
# (a_tn beside b_tp there puts a_tp beside b_tn here). So no top plate of
# one bank meets a bottom plate of the other, the two edges between the
# banks' top plates come in opposite kinds (a_tn by b_tp, a_tp by b_tp) and
# cancel, and each bank's top plates meet its own d plates once, across a
# guard gap and alike in both banks, so the banks' ratios stay alike. The
# bottom-plate groups are reordered so the dp switch to vcm (index 5) is the
# one that meets the top plates.
summing_switches = (tee_summing + [GUARD] + bank_a[0] + [GUARD] + bank_b[0] + [GUARD]
                    + [bank_b[2][index] for index in (5, 4, 6, 7, 0, 1, 2, 3)]
                    + [bank_a[2][index] for index in (0, 1, 2, 3, 6, 4, 7, 5)] + [GUARD]
                    + bank_a[3][::-1] + [GUARD] + bank_b[3])

# bottom up, the switches next to the MIM array; the channel above a row
# carries its sources and drains, the one below its gates, so no channel
# holds both a summing node and an output. The bank switches sit near the
# left ends of the rows, next to the spines of out1 and the bottom plates,
# and everything on amp1 at the right ends, next to its own spines. Where a
# row also holds summing-node switches, those come first, so no bottom-plate
# stub crosses under a summing-node track. A guard gap (None) parts groups
# whose facing edges would not be mirrored elsewhere, and keeps the end of a
# row, with its tap tie, away from a charge net.
ROWS = [
    ("n", pair_row + ncascode_row),
    ("n", sink_row),
    ("p", fold_row),
    ("p", pcascode_row),
    ("n", halves(output_switches, 0) + tee_shunt + halves(cmfb, 0) + ncascodes),
    ("n", [None] + halves(summing_switches, 0) + [None] + halves(inputs, 0) + [None]),
    ("p", [None] + halves(mirrored(summing_switches), 1) + [None]),
    ("p", halves(output_switches, 1) + [None] + halves(inputs, 1) + [None] + halves(cmfb, 1)),
]

# small MIMs: size, top plate, bottom plate; those of the CMFB at the right
# end, next to the amp1 spines
SMALL_MIMS = [
    (10, "gpp", "vdd"), (10, "gpn", "vdd"), (8.7, "gnp", "vss"), (8.7, "gnn", "vss"),
    (10, "level", "vss"),
]
CMFB_MIMS = [(5, "bp", "ap"), (5, "bn", "an"), (7, "ctrl", "amp1n"), (7, "ctrl", "amp1p")]

# signal units in the two middle rows of the MIM array: (top, bottom).
# Every n unit sits opposite its p unit through the centre of the array, so
# a linear gradient cancels in the differential ratios. Columns pair up in
# rings of equal distance from the centre (0 and 7, 1 and 6, ...): both
# banks' f units share a ring, so do both banks' d units, and each Cs1 half
# has a unit in the inner and the outer ring, so a gradient that grows with
# the distance from the centre leaves the two banks alike. The p units fill
# the left half and the n units the right half.
ARRAY = [
    [("s1p", "hap"), ("a_tp", "a_fp"), ("a_tp", "a_dp"), ("s1p", "hbp"),
     ("s1n", "han"), ("b_tn", "b_dn"), ("b_tn", "b_fn"), ("s1n", "hbn")],
    [("s1p", "hbp"), ("b_tp", "b_fp"), ("b_tp", "b_dp"), ("s1p", "hap"),
     ("s1n", "hbn"), ("a_tn", "a_dn"), ("a_tn", "a_fn"), ("s1n", "han")],
]
UNIT = 22
# room between units for a ground strip 1.34 um clear of the next capm
# (Magic capm.11)
UNIT_GAP = 2.2
STRIP = 0.4
# middle channel of the array, from row 0 up. It reads the same from the
# top with p and n swapped, like the array, so every net meets there what
# its mirror meets. The bottom plates of each row lie next to it, each
# with an empty track after it, and the top-plate lines in the middle,
# bank B's around bank A's.
LOWER = ["vss", None, "a_fp", None, "a_dp", None, "b_dn", None, "b_fn", None,
         "vss", "vss", "b_tp", "vss", "vss", "vss", "a_tp"]
MIDDLE = LOWER + ["vss"] + [OPPOSITE.get(net, net) for net in reversed(LOWER)]

# spines, left to right; the summing nodes sit between ground spines at the
# inner edge of the left bus, the other charge nets next to them, each pair
# between ground spines of its own, and out1 and the bank bottom plates
# beyond those at a wider pitch; amp1 and the CMFB's own nets have the right
# bus
LEFT_BUS = """vdd ibias vbp kick sense ra rc brefp brefn lvl_ra lvl_rc lvl_fold
lvl_sink lvl_tail level ctrl bopp bopn bonp bonn gpp gpn gnp gnn fp fn xp xn
bpp_tail bpp_da bpp_db bpp_dn bpn_tail bpn_da bpn_db bpn_dn bnp_tail bnp_mir
bnn_tail bnn_mir tail
phi1 phi1e phi1eb phi2 vinp vinn refp refn vcm out2p out2n dac2p dac2n azp_m azn_m
a_fp a_dp out1p b_dp b_fp a_fn a_dn out1n b_dn b_fn
vss s2p vss s2n vss vss a_tp vss a_tn vss vss b_tp vss b_tn vss vss hap vss han vss
vss hbp vss hbn vss vss vss s1n vss s1p vss""".split()
RIGHT_BUS = "amp1p amp1n ap an bp bn".split()
SHIELDED = ("s1n", "s1p")
# the other nets that hold the signal charge, with their mirrors
CHARGE = (("a_tp", "a_tn"), ("s2p", "s2n"), ("b_tp", "b_tn"), ("hap", "han"), ("hbp", "hbn"))
# pairs that may lie next in a channel: a switch joins each bank to s2
NEIGHBOURS = ({"a_tp", "s2p"}, {"s2p", "b_tp"})
PAIRS = CHARGE + (("s1p", "s1n"),)
MIRROR = {**dict(PAIRS), **{negative: positive for positive, negative in PAIRS}}
# stage-1 output nets by side, in track order; out1 and amp1 part the two
# banks, which take turns on them
LOADED_ORDER = ("a_fp a_dp out1p amp1p b_dp b_fp".split(), "a_fn a_dn out1n amp1n b_dn b_fn".split())
LOADED = tuple(set(nets) for nets in LOADED_ORDER)
SHIELD_PITCH = 1.2
LOADED_PITCH = 1.5

ROW_BASE = 2.0
TAP_LOW, TAP_HIGH = 0.4, 1.0
SEGMENT_GAP = 0.6
# room where the edges of two segments would not be mirrored
GUARD_GAP = 4.0
CHANNEL_MARGIN = 0.45
# line centres from the plates: 1.34 from capm to unrelated met3 (Magic capm.11)
ARRAY_MARGIN = 1.7


class Row:
    def __init__(self, kind, segments):
        self.kind = kind
        self.segments = segments
        self.height = ROW_BASE + max(segment.width for segment in segments if segment) + 0.4
        self.up, self.down = [], []
        self.canvas = Canvas("row")
        self.gaps = []
        x = 0.0
        tie = None
        for segment in segments:
            # no tap tie in a guard gap, so the segments on either side of
            # it do not see one
            if segment is None:
                x += GUARD_GAP
                tie = None
                continue
            if tie is not None:
                self.gaps.append(tie)
            up, down = segment.draw(self.canvas, x, ROW_BASE)
            self.up += up
            self.down += down
            x += segment.span + SEGMENT_GAP
            tie = x - SEGMENT_GAP / 2
        self.width = x - SEGMENT_GAP
        self.draw_well()

    def draw_well(self):
        canvas = self.canvas
        tap_net = "vss" if self.kind == "n" else "vdd"
        left, right = -1.6, self.width + 1.6
        tap_y = (TAP_LOW + TAP_HIGH) / 2
        canvas.rect(TAP, left, TAP_LOW, right, TAP_HIGH)
        for x in contacts(left + 0.1, right - 0.1, 1.0):
            canvas.square(LICON, x, tap_y, 0.17)
        canvas.rect(LI, left, tap_y - 0.165, right, tap_y + 0.165)
        # tap ties at both ends and between segments
        for x in [left + 0.6, right - 0.6] + self.gaps:
            canvas.square(MCON, x, tap_y, 0.17)
            canvas.rect(MET1, x - STUB / 2, tap_y - 0.145, x + STUB / 2, tap_y + 0.145)
            self.down.append((x, tap_net, tap_y - 0.145))
        implant, tap_implant = (NSDM, PSDM) if self.kind == "n" else (PSDM, NSDM)
        top = ROW_BASE + max(segment.width for segment in self.segments if segment)
        canvas.rect(tap_implant, left - 0.125, TAP_LOW - 0.125, right + 0.125, TAP_HIGH + 0.125)
        canvas.rect(implant, -0.125, ROW_BASE - 0.125, self.width + 0.125, top + 0.125)
        if self.kind == "p":
            canvas.rect(NWELL, left - 0.4, 0.0, right + 0.4, top + 0.6)


def order_tracks(stubs):
    """Nets of one channel half, nearest the row first."""
    nets = []
    for x, net, _ in sorted(stubs):
        if net not in nets:
            nets.append(net)
    return shield(nets)


def shield(nets):
    """The summing nodes get ground tracks on both sides. The nets on the
    stage-1 outputs come next, nearest the row, each followed by an empty
    track (None) and with a second one between the two sides, because
    every fF on them loads the stage-1 loop. Then the other charge nets,
    each pair side by side with ground on both sides of each, so a net and
    its mirror see the same neighbours. Over a long run the n net of one
    pair still couples to the p net of the next through two ground tracks,
    and not the other way round, so three part two pairs whose coupling
    counts, and the charge nets from the rest."""
    shielded = [net for net in SHIELDED if net in nets]
    pairs = [pair for pair in CHARGE if set(pair) & set(nets)]
    charged = [net for pair in pairs for net in pair]
    rest = [net for net in nets if net not in shielded and net not in charged]
    positive = [net for net in LOADED_ORDER[0] if net in rest]
    negative = [net for net in LOADED_ORDER[1] if net in rest]
    others = [net for net in rest if net not in LOADED[0] | LOADED[1]]
    if shielded or charged:
        others = [net for net in others if net != "vss"]
    rest = [slot for net in positive for slot in (net, None)]
    rest += [None] if positive and negative else []
    rest += [slot for net in negative for slot in (net, None)]
    rest = rest if others or charged else rest[:-1]
    for index, (net, other) in enumerate(pairs):
        if index == 0:
            rest += ["vss", "vss"]
        else:
            rest += ["vss", "vss"] if {pairs[index - 1][0], net} in NEIGHBOURS else ["vss", "vss", "vss"]
        rest += [net, "vss", other]
    if pairs:
        rest += ["vss", "vss", "vss"] if others else ["vss", "vss"]
    rest += others
    if not shielded:
        return rest
    front = ["vss"]
    for net in shielded:
        front += [net, "vss"]
    return front + rest


class Layout:
    def __init__(self):
        self.canvas = Canvas(TOP)
        self.left_x = {}
        self.right_x = {}
        self.taps = {}
        self.pins = {}
        x = 0.5
        for index, net in enumerate(LEFT_BUS):
            if index:
                group = set(LEFT_BUS[index - 1:index + 2]) & set(SHIELDED)
                loaded = set(LEFT_BUS[index - 1:index + 1]) & (LOADED[0] | LOADED[1])
                x += SHIELD_PITCH if group else LOADED_PITCH if loaded else SPINE_PITCH
            self.left_x.setdefault(net, []).append(x)
        self.origin = x + 2.0

    def track(self, net, y, xs, local):
        """A met2 track at height y from the stubs at xs to the net's spines."""
        canvas = self.canvas
        spines = self.left_x.get(net) or self.right_x.get(net) or []
        if local:
            lo, hi = min(xs), max(xs)
        elif net in self.left_x:
            lo, hi = min(spines + xs), max(xs)
        else:
            lo, hi = min(xs), max(spines)
        canvas.rect(MET2, lo - 0.2, y - TRACK / 2, hi + 0.2, y + TRACK / 2)
        if local and net in PORTS and net not in self.pins:
            self.pins[net] = (MET2, (lo + hi) / 2, y)
        if not local:
            for x in spines:
                if net in SHIELDED:
                    canvas.stack_m4_to_m2(x, y)
                else:
                    canvas.via2(x, y)
                self.taps.setdefault(net, []).append(y)

    def build(self):
        rows = [Row(kind, segments) for kind, segments in ROWS]
        self.rows = rows
        # the right bus starts above the lowest row that it serves, so it
        # clears only the rows from there up
        served = [index for index, row in enumerate(rows)
                  if {net for _, net, _ in row.up + row.down} & set(RIGHT_BUS)]
        width = max(row.width for row in rows[min(served):]) + 3.2
        right0 = self.origin + width + 2.0
        x = right0
        for index, net in enumerate(RIGHT_BUS):
            if index:
                x += LOADED_PITCH * 2 if RIGHT_BUS[index - 1] in LOADED[0] | LOADED[1] else SPINE_PITCH
            self.right_x.setdefault(net, []).append(x)

        # count where each net is used, to tell local nets from spined ones
        halves_of = {}
        for index, row in enumerate(rows):
            for _, net, _ in row.up:
                halves_of.setdefault(net, set()).add(("up", index))
            for _, net, _ in row.down:
                halves_of.setdefault(net, set()).add(("down", index))
        for size, top, bottom in SMALL_MIMS + CMFB_MIMS:
            for net in (top, bottom):
                halves_of.setdefault(net, set()).add(("mim", 0))
        for line in ARRAY:
            for top, bottom in line:
                for net in (top, bottom):
                    halves_of.setdefault(net, set()).add(("array", 0))
        spined = set(LEFT_BUS) | set(RIGHT_BUS)
        needed = {net for net, places in halves_of.items() if len(places) > 1}
        missing = needed - spined
        if missing:
            sys.exit("nets without a spine: " + " ".join(sorted(missing)))
        self.local = {net for net in halves_of if net not in spined}
        unused = spined - needed
        if unused:
            sys.exit("spines that no two places share: " + " ".join(sorted(unused)))

        # rows and channels, bottom up
        y = 1.0
        below = None
        for row in rows:
            y = self.channel(below, row, y)
            self.place(row, y)
            below = row
            row.y = y
            y += row.height
        mims_y = self.channel(below, None, y, extra=self.small_mims_stubs())
        self.draw_small_mims(mims_y)
        array_y = mims_y + 11.0 + 3.0
        top = self.draw_array(array_y)

        self.draw_spines()
        self.draw_labels()
        return top

    def place(self, row, y):
        x0 = self.origin + 1.6
        for polygon in row.canvas.cell.polygons:
            self.canvas.cell.add(polygon.copy().translate(x0, y))
        row.x0 = x0

    def channel(self, below, above, y, extra=None):
        """Channel between two rows starting at y; returns the y of the row above."""
        lower = [(below.x0 + x, net, below.y + top) for x, net, top in below.up] if below else []
        lower_nets = order_tracks(lower)
        y_track = y + CHANNEL_MARGIN + TRACK / 2
        for index, net in enumerate(lower_nets):
            if net is None:
                continue
            ty = y_track + index * TRACK_PITCH
            xs = self.reach(net, [(x, n) for x, n, _ in lower])
            far = y_track + self.farther(net, lower_nets) * TRACK_PITCH
            self.track_with_stubs(net, ty, xs, lower, index == lower_nets.index(net), up=True, far=far)
        y_upper = y_track + len(lower_nets) * TRACK_PITCH + (TRACK_PITCH if lower_nets else 0)

        if above is not None:
            x0 = self.origin + 1.6
            upper = [(x0 + x, net, bottom) for x, net, bottom in above.down]
            upper_nets = order_tracks(upper)
            row_y = y_upper + len(upper_nets) * TRACK_PITCH + CHANNEL_MARGIN
            row_y = max(row_y, y + 1.2)
            for index, net in enumerate(upper_nets):
                if net is None:
                    continue
                ty = row_y - CHANNEL_MARGIN - TRACK / 2 - index * TRACK_PITCH
                xs = [x for x, n, _ in upper if n == net]
                first = index == upper_nets.index(net)
                far = row_y - CHANNEL_MARGIN - TRACK / 2 - self.farther(net, upper_nets) * TRACK_PITCH
                self.track_with_stubs(net, ty, xs, [(x, n, row_y + b) for x, n, b in upper], first, up=False, far=far)
            return row_y

        # the small MIM row above the last channel
        upper = extra
        upper_nets = order_tracks(upper)
        row_y = y_upper + len(upper_nets) * TRACK_PITCH + CHANNEL_MARGIN + 1.0
        self.mim_tracks = []
        for index, net in enumerate(upper_nets):
            if net is None:
                continue
            ty = row_y - 1.0 - CHANNEL_MARGIN - TRACK / 2 - index * TRACK_PITCH
            xs = [x for x, n, _ in upper if n == net]
            if index == upper_nets.index(net):
                self.track(net, ty, xs, net in self.local)
                self.mim_tracks.append((net, ty))
            else:
                self.track(net, ty, xs or [self.origin], net in self.local)
        return row_y

    def reach(self, net, places):
        """Where a track must run: its own stubs, and for a charge net also
        its mirror's stubs and spine, so the two tracks lie alike. Those
        other than the summing nodes run past every stub of the half, so a
        stub that crosses one crosses the other."""
        xs = [x for x, other in places if other == net]
        if net in MIRROR and xs:
            xs += [x for x, other in places if other == MIRROR[net]] + self.left_x[MIRROR[net]]
        if net in MIRROR and net not in SHIELDED and xs:
            xs += [x for x, _ in places]
        return xs

    @staticmethod
    def farther(net, nets):
        """Index of the farther track of a net and its mirror."""
        return max(nets.index(other) for other in (net, MIRROR.get(net, net)) if other in nets)

    def track_with_stubs(self, net, ty, xs, stubs, first, up, far):
        """Stubs of the nearer net of a pair run on past its own track as far
        as its mirror's, so both cross the same tracks."""
        canvas = self.canvas
        if not xs or not first:
            # ground beside a summing node, as long as the half
            span = [x for x, _, _ in stubs]
            self.track(net, ty, [max(span)], net in self.local)
            return
        self.track(net, ty, xs, net in self.local)
        for x, n, end in stubs:
            if n != net:
                continue
            if up:
                canvas.rect(MET1, x - STUB / 2, end - 0.01, x + STUB / 2, far + TRACK / 2)
            else:
                canvas.rect(MET1, x - STUB / 2, far - TRACK / 2, x + STUB / 2, end + 0.01)
            canvas.via1(x, ty)

    # MIMs

    def small_mims_stubs(self):
        """Down tabs of the small MIM row: (x, net, layer)."""
        self.small = []
        stubs = []
        cmfb_span = sum(size + 2 * PLATE_MARGIN + 2.0 for size, _, _ in CMFB_MIMS)
        starts = [self.origin + 1.6, min(self.right_x["amp1p"]) - 1.0 - cmfb_span]
        for start, mims in zip(starts, (SMALL_MIMS, CMFB_MIMS)):
            x = start
            for size, top, bottom in mims:
                plate = size + 2 * PLATE_MARGIN
                stubs.append((x + 1.0, bottom, "met3"))
                stubs.append((x + plate / 2, top, "met4"))
                self.small.append((x, size, top, bottom))
                x += plate + 2.0
        return stubs

    def draw_small_mims(self, y):
        canvas = self.canvas
        tracks = dict(self.mim_tracks)
        for x, size, top, bottom in self.small:
            mim(canvas, x, y, size)
            plate = size + 2 * PLATE_MARGIN
            self.tab(x + 1.0, y, tracks[bottom], "met3")
            self.tab(x + plate / 2, y + PLATE_MARGIN + 0.1 + 0.3, tracks[top], "met4")

    def tab(self, x, y_from, y_track, layer):
        canvas = self.canvas
        lo, hi = sorted((y_from, y_track))
        if layer == "met3":
            canvas.rect(MET3, x - 0.2, lo - 0.25, x + 0.2, hi + 0.25)
            canvas.via2(x, y_track)
        else:
            canvas.rect(MET4, x - 0.2, lo - 0.25, x + 0.2, hi + 0.25)
            canvas.stack_m4_to_m2(x, y_track)

    def draw_array(self, y0):
        """The signal units in the two middle rows, ringed by dummies on vss.
        Cs1 and dummy units tab into the outer channels, the bank units into
        the middle one, so no bottom-plate tab of a bank crosses a summing-node
        line and the two outer channels hold the same nets."""
        plate = UNIT + 2 * PLATE_MARGIN
        pitch_x = plate + UNIT_GAP
        x0 = self.origin + 1.6
        columns = len(ARRAY[0]) + 2
        grid = [[("vss", "vss")] * columns for _ in range(4)]
        for r, line in enumerate(ARRAY):
            for c, unit in enumerate(line):
                grid[r + 1][c + 1] = unit

        def route(r, unit):
            """Channel (by the row below it) and whether the tabs go up."""
            outer = unit[0] in SHIELDED or unit[0] == "vss"
            if r == 0 or (r == 1 and outer):
                return 0, r == 0
            if r == 3 or (r == 2 and outer):
                return 2, r == 2
            return 1, r == 1

        # The upper outer channel is the lower one turned through the
        # centre, so each net meets in it what its mirror meets below.
        lower = []
        for r in (0, 1):
            for unit in grid[r]:
                lower += [net for net in unit if route(r, unit)[0] == 0 and net not in lower]
        lower = shield(lower)
        upper = [MIRROR.get(net, net) for net in reversed(lower)]
        channels = {0: lower, 1: MIDDLE, 2: upper}

        y = y0
        row_y, channel_y = [], {}
        for r in range(4):
            row_y.append(y)
            y += plate
            if r < 3:
                channel_y[r] = y
                y += 2 * ARRAY_MARGIN + (len(channels[r]) - 1) * TRACK_PITCH

        for r in range(4):
            for c in range(columns):
                ux, uy = x0 + c * pitch_x, row_y[r]
                mim(self.canvas, ux, uy, UNIT)
                channel, up = route(r, grid[r][c])
                for net, layer in zip(grid[r][c], ("met4", "met3")):
                    nets = channels[channel]
                    # tabs going up sit where those going down would after
                    # a half turn of the array
                    offset = 12.0 + (4.0 if layer == "met4" else 0.0)
                    inset = (0.8 if layer == "met4" else 0.3)
                    start = uy + plate - inset if up else uy + inset
                    x = ux + plate - offset if up else ux + offset
                    # a dummy tabs to the nearest ground line
                    index = nets.index(net) if up else len(nets) - 1 - nets[::-1].index(net)
                    self.tab(x, start, channel_y[channel] + ARRAY_MARGIN + index * TRACK_PITCH, layer)

        # Every line runs across the whole array, so a tab that crosses one
        # net of a pair crosses the other as well and the two ends of the
        # array look alike, and a charge net's line starts at its mirror's
        # spine if that lies further out.
        far = x0 + (columns - 1) * pitch_x + plate
        for channel, nets in channels.items():
            base = channel_y[channel] + ARRAY_MARGIN
            for index, net in enumerate(nets):
                if net is not None:
                    xs = [far] + self.left_x.get(MIRROR.get(net), [])
                    self.track(net, base + index * TRACK_PITCH, xs, False)

        # A ground strip between every two columns takes the coupling of
        # side-by-side plates, which no order of the units could balance.
        grounds = [channel_y[channel] + ARRAY_MARGIN + index * TRACK_PITCH
                   for channel, nets in channels.items() for index, net in enumerate(nets) if net == "vss"]
        low, high = row_y[0], row_y[3] + plate
        for c in range(columns - 1):
            x = x0 + c * pitch_x + plate + UNIT_GAP / 2
            self.canvas.rect(MET3, x - STRIP / 2, low, x + STRIP / 2, high)
            for y_ground in grounds:
                self.canvas.via2(x, y_ground)
        return y

    def draw_spines(self):
        canvas = self.canvas
        for net, ys in self.taps.items():
            if net in SHIELDED:
                continue
            # a charge spine spans its mirror's taps too, so both are as long
            if net in MIRROR:
                ys = ys + self.taps[MIRROR[net]]
            for x in self.left_x.get(net, []) + self.right_x.get(net, []):
                low, high = min(ys) - 0.2, max(ys) + 0.2
                if high - low < 0.8:
                    low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
                canvas.rect(MET3, x - SPINE / 2, low, x + SPINE / 2, high)

        # The summing nodes rise on met4 over a met3 ground plate, so the
        # tracks that pass under them on met2 see ground, not a summing node.
        first = min(self.left_x[net][0] for net in SHIELDED)
        ground = [x for x in self.left_x["vss"] if x > first - SHIELD_PITCH - 0.01]
        taps = [(self.left_x[net][0], y) for net in SHIELDED for y in self.taps[net]]
        low = min(y for _, y in taps) - 1.0
        high = max(y for _, y in taps) + 1.0
        plate = gdstk.rectangle((min(ground) - SPINE / 2, low), (max(ground) + SPINE / 2, high))
        holes = [gdstk.rectangle((x - 0.7, y - 0.7), (x + 0.7, y + 0.7)) for x, y in taps]
        for polygon in gdstk.boolean(plate, holes, "not", layer=MET3[0], datatype=MET3[1]):
            canvas.cell.add(polygon)
        for net in SHIELDED:
            x, ys = self.left_x[net][0], self.taps[net]
            canvas.rect(MET4, x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)

        # met4 ground lines between and beside the two
        for x in ground:
            canvas.rect(MET4, x - 0.2, low + 0.2, x + 0.2, high - 0.2)
            for y in contacts(low + 0.3, high - 0.3, 10.0):
                canvas.via3(x, y)

    def draw_labels(self):
        for net in PORTS:
            if net in self.pins:
                layer, x, y = self.pins[net]
            else:
                x = (self.left_x.get(net, []) + self.right_x.get(net, []))[0]
                layer, y = MET3, (min(self.taps[net]) + max(self.taps[net])) / 2
            self.canvas.label(layer, net, x, y)


def main():
    layout = Layout()
    layout.build()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(layout.canvas.cell)
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mdac1_core.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    cell = layout.canvas.cell
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{TOP}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(cell.polygons)} shapes")


if __name__ == "__main__":
    main()
