import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db

from devices import CONTACTED, GATE_EXTENSION, Drawing, cut_array, mim, mos, mos_split, nwell, snap, tap, via
from devices import row_length
from devices import IMPLANT_ENCLOSURE as IMPLANT, LVTN_ENCLOSURE as LVTN, NWELL_ENCLOSURE as WELL_MARGIN

CELL = "dolf_cmfb"

DIFF_GAP = 0.27
TAP_WIDTH = 0.29
WELL_GAP = 1.27
WIRE = 0.2
TRACK = 0.14
CMC_WIRE = 0.14
STRIP_HALF = 0.13
OVERLAP = 0.1
BAR_MID = GATE_EXTENSION + 0.165
BAR_TOP = GATE_EXTENSION + 0.28

# pair rows, diffusion tops at y = 0
FAST_W, FAST_L = 4.0, 0.5
SLOW_W, SLOW_L = 4.0, 4.0
IN_Y, OUT_Y = 0.85, 2.35
OUT_PIN, IN_PIN = -10.5, -8.5

# tracks over and under the rows
DRAIN_Y, SOURCE_Y = -1.0, -3.0
SLOW_DROP_Y = -4.8
CMC_Y, DUMP_Y = -4.45, -5.4

# tails
TAIL_TOP = -5.63
TAIL_W, STAIL_W, TAIL_L = 8.0, 2.0, 1.0
TAIL_BOTTOM = TAIL_TOP - TAIL_W
TAIL_NET_Y, VDD_Y = -7.0, -12.63
PBIAS_Y = TAIL_BOTTOM - BAR_MID

# centre column
LOAD_TOP, LOAD_W, LOAD_L = -6.3, 2.0, 1.0
LOAD_VSS_Y = LOAD_TOP - 1.0
STEAL_W, STEAL_L = 16.0, 2.0
STEAL_TOP = LOAD_TOP - LOAD_W - 0.85
STEAL_VSS_Y = -15.0
CENTRE_TAP = 4.29

# mirror, eight fingers
MIRROR_W, MIRROR_L = 8.0, 4.0
MIRROR_TOP = STEAL_TOP - STEAL_W - 1.05
MIRROR_BOTTOM = MIRROR_TOP - MIRROR_W
MIRROR_Y = MIRROR_TOP + 0.5
MIRROR_VSS_Y = MIRROR_TOP - 5.7
MIRROR_TAP_TOP = MIRROR_BOTTOM - GATE_EXTENSION - 0.33 - 0.375
TRIM_STACK_Y = MIRROR_TOP - 1.7

# integrator halves, 3 pF each, with the trim bus above them
CAP_SIDE = 39.0
CAP_GAP = 0.84
CAP_TOP = MIRROR_TAP_TOP - TAP_WIDTH - 3.0
BUS_Y = CAP_TOP + 2.0
EDGE = CAP_GAP / 2 + CAP_SIDE + 0.2

# presets, logic and the side rails
SWITCH_W, SWITCH_L = 0.42, 0.15
PRESET_BOTTOM = OUT_Y + 0.45
PRESET_TRIM_Y = PRESET_BOTTOM + 0.2
ENB_HALF = 0.145
ENB_Y = PRESET_BOTTOM + 0.74
TOP = PRESET_BOTTOM + 1.6
ENB_COLUMN = 34.5
TRIMB_COLUMN = 38.3
VSS_RAIL = 39.1


# draws with x negated and returns places in the caller's own frame, so one half drawing serves both sides
class Mirrored:

    def __init__(self, drawing, sign):
        self.drawing, self.sign = drawing, sign

    def box(self, name, x0, y0, x1, y1, purpose=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.drawing.box(name, self.sign * x0, y0, self.sign * x1, y1, purpose)
        return x0, y0, x1, y1


def pitch(l):
    return l + CONTACTED


def strip_x(x0, l, k):
    return x0 + CONTACTED / 2 + k * pitch(l)


def gate_x(x0, l, k):
    return x0 + CONTACTED + k * pitch(l) + l / 2


def well_width(l):
    return 2 * (WELL_MARGIN + TAP_WIDTH + DIFF_GAP + row_length(1, l) + DIFF_GAP) + row_length(4, l)


def vertical(d, layer, x, y0, y1, width=WIRE):
    return d.box(layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(d, layer, y, x0, x1, width=WIRE):
    return d.box(layer, x0, y - width / 2, x1, y + width / 2)


def contact(d, lower, upper, x, y):
    via(d, lower, upper, x, y, x, y)


def stack_to_m4(d, x, y):
    # the via landings alone are under the m3 minimum area
    via(d, "m1", "m4", x, y, x, y)
    d.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def strip_drop(d, x, y0, y1):
    return d.box("m1", x - STRIP_HALF, y0, x + STRIP_HALF, y1)


def tap_corner(d, x0, x1, y0, y1):
    # abutting taps leave their li and m1 apart by less than the spacing
    d.box("li", x0, y0, x1, y1)
    d.box("m1", x0 - 0.03, y0, x1 + 0.03, y1)


def row_centres():
    fast_centre = -(WELL_GAP / 2 + well_width(FAST_L) / 2)
    return fast_centre, fast_centre - well_width(FAST_L) / 2 - WELL_GAP - well_width(SLOW_L) / 2


def slow_strips():
    centre = row_centres()[1]
    x0 = centre - row_length(4, SLOW_L) / 2
    return [strip_x(x0, SLOW_L, k) for k in range(5)]


def mirror_strips():
    x0 = -row_length(8, MIRROR_L) / 2
    return [strip_x(x0, MIRROR_L, k) for k in range(9)]


# shorted dummy, its gate, strips and the well tap beside it joined in m1
def pair_dummy(d, x0, w, l, tap_x):
    mos(d, x0, -w, w, l, 1, "p", lvt=True)
    left = min(x0 + CONTACTED / 2 - STRIP_HALF, tap_x - 0.03)
    right = max(x0 + row_length(1, l) - CONTACTED / 2 + STRIP_HALF, tap_x + TAP_WIDTH + 0.03)
    d.box("m1", left, -0.3, right, BAR_TOP)


# abba row of an lvt pair in its own well, reference fingers outside and sense fingers inside
def pair(d, centre, w, l):
    length = row_length(4, l)
    x0 = centre - length / 2
    mos(d, x0, -w, w, l, 1, "p", lvt=True)
    mos_split(d, x0 + pitch(l), -w, w, l, "tt", "p", lvt=True, bare=True)
    mos(d, x0 + 3 * pitch(l), -w, w, l, 1, "p", lvt=True)

    # the sense drain stays on li, with its m1 only at the bottom end where it drops
    drain = strip_x(x0, l, 2)
    cut_array(d, "mcon", drain - 0.085, -w + 0.08, drain + 0.085, -w + 0.6)
    d.box("m1", drain - STRIP_HALF, -w + 0.02, drain + STRIP_HALF, -w + 0.62)

    # the two gates' bars are closer than the npc spacing, so one npc covers them all
    licon_y = GATE_EXTENSION + 0.08
    d.box("npc", x0 + CONTACTED - 0.02, licon_y - 0.1, x0 + length - CONTACTED + 0.02, licon_y + 0.27)

    # dummies, well taps, well and implants
    dummy_length = row_length(1, l)
    left = x0 - DIFF_GAP - dummy_length
    right = x0 + length + DIFF_GAP
    left_tap = left - DIFF_GAP - TAP_WIDTH
    right_tap = right + dummy_length + DIFF_GAP
    pair_dummy(d, left, w, l, left_tap)
    pair_dummy(d, right, w, l, right_tap)
    tap(d, left_tap, -w, left_tap + TAP_WIDTH, 0, "n")
    tap(d, right_tap, -w, right_tap + TAP_WIDTH, 0, "n")
    nwell(d, left_tap - WELL_MARGIN, -w - WELL_MARGIN, right_tap + TAP_WIDTH + WELL_MARGIN, WELL_MARGIN)
    d.box("psdm", left - IMPLANT, -w - IMPLANT, right + dummy_length + IMPLANT, IMPLANT)
    d.box("lvtn", left + CONTACTED - LVTN, -w - LVTN, right + CONTACTED + l + LVTN, LVTN)

    strips = [strip_x(x0, l, k) for k in range(5)]
    sense = (x0 + CONTACTED + pitch(l), x0 + CONTACTED + 2 * pitch(l) + l)
    return strips, (strip_x(left, l, 1), strip_x(right, l, 0)), (gate_x(x0, l, 0), gate_x(x0, l, 3)), sense


# drain strips of a pair on one track, the sources and dummies on another
def pair_tracks(d, strips, dummies):
    for x in (strips[0], strips[4]):
        contact(d, "m1", "m2", x, DRAIN_Y)
    horizontal(d, "m2", DRAIN_Y, strips[0], strips[4])
    for x in (strips[1], strips[3]) + dummies:
        contact(d, "m1", "m2", x, SOURCE_Y)
    horizontal(d, "m2", SOURCE_Y, dummies[0], dummies[1])


# one side in the left-hand frame: fast and slow pair, tails, and the drops to the centre, the mirror and the bus
def half(d, left_side):
    fast_centre, slow_middle = row_centres()
    fast, fast_dummies, fast_ref, fast_sense = pair(d, fast_centre, FAST_W, FAST_L)
    slow, slow_dummies, slow_ref, slow_sense = pair(d, slow_middle, SLOW_W, SLOW_L)

    # reference gates joined in m2 just above the bars; it must not run along the sense bars below it
    for x in fast_ref + slow_ref:
        contact(d, "m1", "m2", x, BAR_MID)
        vertical(d, "m2", x, BAR_MID, IN_Y + TRACK / 2)
    horizontal(d, "m2", IN_Y, slow_ref[0] - WIRE / 2, fast_ref[1] + WIRE / 2, TRACK)
    vertical(d, "m2", IN_PIN, IN_Y, TOP)

    # sense gates carried up in m1 from the near ends of their bars to a track above
    stubs = (slow_sense[1] - STRIP_HALF, fast_sense[0] + STRIP_HALF)
    for x in stubs:
        vertical(d, "m1", x, BAR_TOP - 0.05, OUT_Y + TRACK / 2, 2 * STRIP_HALF)
    horizontal(d, "m1", OUT_Y, stubs[0] - STRIP_HALF, stubs[1] + STRIP_HALF, TRACK)
    vertical(d, "m1", OUT_PIN, OUT_Y, TOP)

    pair_tracks(d, fast, fast_dummies)
    pair_tracks(d, slow, slow_dummies)

    # sense drain to the cmc track, reference drain to the dump track, source down to the tail
    strip_drop(d, fast[2], -FAST_W + OVERLAP, CMC_Y)
    contact(d, "m1", "m2", fast[2], CMC_Y)
    horizontal(d, "m2", CMC_Y, fast[2], 0, CMC_WIRE)
    strip_drop(d, fast[4], -FAST_W + OVERLAP, DUMP_Y)
    contact(d, "m1", "m2", fast[4], DUMP_Y)
    horizontal(d, "m2", DUMP_Y, fast[4], 0)
    strip_drop(d, fast[1], -FAST_W + OVERLAP, TAIL_TOP - OVERLAP)

    # tails in one vdd well, the fast tail's last strip under the fast source drop
    tail_x0 = fast[1] + CONTACTED / 2 - row_length(3, TAIL_L)
    stail_x0 = tail_x0 - DIFF_GAP - row_length(1, TAIL_L)
    vdd_tap = stail_x0 - DIFF_GAP - TAP_WIDTH
    tail_x1 = tail_x0 + row_length(3, TAIL_L)
    mos(d, tail_x0, TAIL_BOTTOM, TAIL_W, TAIL_L, 3, "p", gate_side="bottom")
    mos(d, stail_x0, TAIL_BOTTOM, STAIL_W, TAIL_L, 1, "p", gate_side="bottom")
    tap(d, vdd_tap, TAIL_BOTTOM, vdd_tap + TAP_WIDTH, TAIL_TOP, "n")
    nwell(d, vdd_tap - WELL_MARGIN, TAIL_BOTTOM - WELL_MARGIN, tail_x1 + WELL_MARGIN, TAIL_TOP + WELL_MARGIN)
    d.box("psdm", stail_x0 - IMPLANT, TAIL_BOTTOM - IMPLANT, tail_x1 + IMPLANT, TAIL_TOP + IMPLANT)
    tail = [strip_x(tail_x0, TAIL_L, k) for k in range(4)]
    stail = [strip_x(stail_x0, TAIL_L, k) for k in range(2)]

    for x in (gate_x(stail_x0, TAIL_L, 0), gate_x(tail_x0, TAIL_L, 0), gate_x(tail_x0, TAIL_L, 2)):
        contact(d, "m1", "m2", x, PBIAS_Y)
    horizontal(d, "m2", PBIAS_Y, gate_x(stail_x0, TAIL_L, 0), 0)
    for x in (vdd_tap + TAP_WIDTH / 2, stail[1], tail[0], tail[2]):
        contact(d, "m1", "m2", x, VDD_Y)
    horizontal(d, "m2", VDD_Y, vdd_tap + TAP_WIDTH / 2, 0)
    for x in (tail[1], tail[3]):
        contact(d, "m1", "m2", x, TAIL_NET_Y)
    horizontal(d, "m2", TAIL_NET_Y, tail[1], tail[3])

    # slow source down and across to its tail
    strip_drop(d, slow[3], -SLOW_W + OVERLAP, SLOW_DROP_Y - 0.16)
    contact(d, "m1", "m2", slow[3], SLOW_DROP_Y)
    horizontal(d, "m2", SLOW_DROP_Y, slow[3], stail[0])
    contact(d, "m1", "m2", stail[0], SLOW_DROP_Y)
    strip_drop(d, stail[0], SLOW_DROP_Y, TAIL_BOTTOM + STAIL_W - OVERLAP)

    # slow sense drain to the nearer mirror diode drain
    mirror = mirror_strips()
    strip_drop(d, slow[2], -SLOW_W + OVERLAP, MIRROR_Y)
    contact(d, "m1", "m2", slow[2], MIRROR_Y)
    horizontal(d, "m2", MIRROR_Y, slow[2], mirror[2])
    contact(d, "m1", "m2", mirror[2], MIRROR_Y)
    strip_drop(d, mirror[2], MIRROR_Y, MIRROR_TOP - OVERLAP)

    # slow reference drain down to the trim bus, and on the trim side onto its plate
    strip_drop(d, slow[0], -SLOW_W + OVERLAP, BUS_Y)
    stack_to_m4(d, slow[0], BUS_Y)
    if left_side:
        vertical(d, "m4", slow[0], CAP_TOP - 0.3, BUS_Y, 0.4)

    # mirror diode drain to the gate bar
    d.box("m1", mirror[2] - STRIP_HALF, MIRROR_BOTTOM - BAR_TOP, mirror[2] + 0.28, MIRROR_BOTTOM + 0.02)

    # mirror dummy and end tap
    mirror_x0 = -row_length(8, MIRROR_L) / 2
    mirror_dummy = mirror_x0 - DIFF_GAP - row_length(1, MIRROR_L)
    mirror_tap = mirror_dummy - DIFF_GAP - TAP_WIDTH
    dummy_inner = strip_x(mirror_dummy, MIRROR_L, 1)
    mos(d, mirror_dummy, MIRROR_BOTTOM, MIRROR_W, MIRROR_L, 1, "n", gate_side="bottom")
    d.box("m1", strip_x(mirror_dummy, MIRROR_L, 0) - STRIP_HALF, MIRROR_BOTTOM - BAR_TOP,
          dummy_inner + STRIP_HALF, MIRROR_BOTTOM + 0.3)
    tap(d, mirror_tap, MIRROR_TAP_TOP, mirror_tap + TAP_WIDTH, MIRROR_TOP, "p")
    tap_corner(d, mirror_tap, mirror_tap + TAP_WIDTH, MIRROR_TAP_TOP - 0.2, MIRROR_TAP_TOP + 0.3)

    # mirror sources, dummy and tap on vss, down to the bottom plate
    vss_x = mirror_tap + TAP_WIDTH / 2
    for x in (vss_x, dummy_inner, mirror[1], mirror[3]):
        contact(d, "m1", "m2", x, MIRROR_VSS_Y)
    horizontal(d, "m2", MIRROR_VSS_Y, vss_x, 0)
    contact(d, "m2", "m3", vss_x, MIRROR_VSS_Y)
    vertical(d, "m3", vss_x, CAP_TOP + 0.1, MIRROR_VSS_Y, 0.4)

    # outer mirror output up to the bus
    stack_to_m4(d, mirror[0], TRIM_STACK_Y)
    vertical(d, "m4", mirror[0], CAP_TOP - 0.3 if left_side else BUS_Y, TRIM_STACK_Y, 0.4)

    # centre tap beside the diode, load and steal device, joined to a mirror source below it
    tap(d, -CENTRE_TAP - TAP_WIDTH / 2, MIRROR_TOP + 0.3, -CENTRE_TAP + TAP_WIDTH / 2, LOAD_TOP, "p")
    d.box("m1", -CENTRE_TAP - 0.175, MIRROR_TOP - OVERLAP, -CENTRE_TAP + 0.175, MIRROR_TOP + 0.4)
    return stubs[0]


def centre(d):
    # diode and load side by side on one diffusion, gates on opposite sides
    load_x0 = -row_length(4, LOAD_L) / 2
    mos(d, load_x0, LOAD_TOP - LOAD_W, LOAD_W, LOAD_L, 2, "n", gate_side="top")
    mos(d, load_x0 + 2 * pitch(LOAD_L), LOAD_TOP - LOAD_W, LOAD_W, LOAD_L, 2, "n", gate_side="bottom")
    load = [strip_x(load_x0, LOAD_L, k) for k in range(5)]
    strip_drop(d, load[1], LOAD_TOP - OVERLAP, LOAD_TOP + BAR_TOP - 0.05)
    strip_drop(d, load[3], LOAD_TOP - LOAD_W - BAR_TOP + 0.05, LOAD_TOP - LOAD_W + OVERLAP)
    # outer sources straight to the centre taps; the middle one crosses the dump strip, not the cmc strip
    horizontal(d, "m1", LOAD_VSS_Y, -CENTRE_TAP, load[0])
    horizontal(d, "m1", LOAD_VSS_Y, load[4], CENTRE_TAP)
    for x in (load[2], load[4]):
        contact(d, "m1", "m2", x, LOAD_VSS_Y)
    horizontal(d, "m2", LOAD_VSS_Y, load[2], load[4])

    # cmc and dump down from their tracks
    contact(d, "m1", "m2", load[1], CMC_Y)
    strip_drop(d, load[1], CMC_Y, LOAD_TOP + BAR_TOP - 0.1)
    contact(d, "m1", "m2", load[3], DUMP_Y)
    strip_drop(d, load[3], DUMP_Y, LOAD_TOP - OVERLAP)

    # steal device under the diode, its drain in line with the diode's
    steal_x0 = load[1] - CONTACTED / 2
    steal_bottom = STEAL_TOP - STEAL_W
    mos_split(d, steal_x0, steal_bottom, STEAL_W, STEAL_L, "b", "n", bare=True)
    steal_source = strip_x(steal_x0, STEAL_L, 1)
    cut_array(d, "mcon", steal_source - 0.085, steal_bottom + 0.08, steal_source + 0.085, STEAL_TOP - 0.08)
    d.box("m1", steal_source - STRIP_HALF, steal_bottom + 0.02, steal_source + STRIP_HALF, STEAL_TOP - 0.02)
    cut_array(d, "mcon", load[1] - 0.085, STEAL_TOP - 0.6, load[1] + 0.085, STEAL_TOP - 0.08)
    strip_drop(d, load[1], STEAL_TOP - 0.62, LOAD_TOP - LOAD_W + OVERLAP)
    contact(d, "m1", "m2", steal_source, STEAL_VSS_Y)
    horizontal(d, "m2", STEAL_VSS_Y, steal_source, CENTRE_TAP)
    contact(d, "m1", "m2", CENTRE_TAP, STEAL_VSS_Y)

    # mirror: outputs on strips 0, 4 and 8, diode drains on 2 and 6, all gates on one bar
    mirror_x0 = -row_length(8, MIRROR_L) / 2
    mos(d, mirror_x0, MIRROR_BOTTOM, MIRROR_W, MIRROR_L, 8, "n", gate_side="bottom")
    trim = mirror_strips()[4]
    strip_drop(d, trim, MIRROR_TOP - OVERLAP, STEAL_TOP - STEAL_W - BAR_TOP + 0.05)
    stack_to_m4(d, trim, TRIM_STACK_Y)
    vertical(d, "m4", trim, BUS_Y, TRIM_STACK_Y, 0.4)

    # one nsdm over the mirror and its dummies, substrate tap under them
    outer = -mirror_x0 + DIFF_GAP + row_length(1, MIRROR_L)
    d.box("nsdm", -outer - IMPLANT, MIRROR_BOTTOM - IMPLANT, outer + IMPLANT, MIRROR_TOP + IMPLANT)
    tap_outer = outer + DIFF_GAP + TAP_WIDTH
    tap(d, -tap_outer, MIRROR_TAP_TOP - TAP_WIDTH, tap_outer, MIRROR_TAP_TOP, "p")

    # two plates on one bottom plate, trim bus across both slow columns
    for x in (-EDGE + 0.2, CAP_GAP / 2):
        mim(d, x, CAP_TOP - CAP_SIDE, CAP_SIDE, CAP_SIDE)
    d.box("m3", -CAP_GAP / 2 - 0.2, CAP_TOP - CAP_SIDE - 0.2, CAP_GAP / 2 + 0.2, CAP_TOP + 0.2)
    trim_x = -slow_strips()[0]
    horizontal(d, "m4", BUS_Y, -trim_x - 0.2, trim_x + 0.2, 0.4)

    # cmc up to its pin between the fast wells
    vertical(d, "m2", 0, CMC_Y - CMC_WIRE / 2, TOP, CMC_WIRE)


# preset switch in the left-hand frame, source on the output track, with its substrate tap and the vss rail
def preset(d, outp_stub):
    source = outp_stub
    drain = source - pitch(SWITCH_L)
    x0 = drain - CONTACTED / 2
    switch = mos(d, x0, PRESET_BOTTOM, SWITCH_W, SWITCH_L, 1, "n")
    gate = (switch.gate[0] + switch.gate[2]) / 2
    d.box("m1", gate - ENB_HALF, switch.gate[1], gate + ENB_HALF, ENB_Y + 0.2)
    stack_to_m4(d, gate, ENB_Y)

    d.box("m1", source - STRIP_HALF, OUT_Y, source + STRIP_HALF, PRESET_BOTTOM + 0.02)
    contact(d, "m1", "m2", drain, PRESET_TRIM_Y)

    # substrate tap up and outward, tied to the side rail in m3
    tap_x1 = x0 - DIFF_GAP
    tap_y0 = PRESET_BOTTOM + SWITCH_W + 0.28
    tap(d, tap_x1 - 0.7, tap_y0, tap_x1, tap_y0 + 0.42, "p")
    rail_y = tap_y0 + 0.21
    contact(d, "m1", "m3", tap_x1 - 0.35, rail_y)
    horizontal(d, "m3", rail_y, -VSS_RAIL - 0.15, tap_x1 - 0.1, 0.3)
    vertical(d, "m3", -VSS_RAIL, CAP_TOP + 0.1, rail_y + 0.15, 0.3)
    return gate, drain, rail_y


# enable inverter and the switch that joins the two plates, left of the right-hand trim column
def logic(d):
    trim_x = -slow_strips()[0]
    join_x = trim_x - 0.65 - row_length(1, SWITCH_L)
    inverter_x = join_x - 1.23
    pmos_y = VDD_Y + 0.22
    # the nmos bar lands exactly on the pmos bar, so both gates share one contact
    nmos_y = pmos_y + 2 * SWITCH_W + 2 * GATE_EXTENSION + 0.33

    pmos = mos(d, inverter_x, pmos_y, 2 * SWITCH_W, SWITCH_L, 1, "p", gate_side="top")
    nmos = mos(d, inverter_x, nmos_y, SWITCH_W, SWITCH_L, 1, "n", gate_side="bottom")
    join = mos(d, join_x, nmos_y, SWITCH_W, SWITCH_L, 1, "n", gate_side="bottom")
    join_x1 = join_x + row_length(1, SWITCH_L)
    d.box("nsdm", inverter_x - IMPLANT, nmos_y - IMPLANT, join_x1 + IMPLANT, nmos_y + SWITCH_W + IMPLANT)

    # pmos well and its vdd tap, tied to the source under the row
    well_tap = inverter_x - DIFF_GAP - TAP_WIDTH
    source = pmos.strips[0]
    tap(d, well_tap, pmos_y, well_tap + TAP_WIDTH, pmos_y + 2 * SWITCH_W, "n")
    nwell(d, well_tap - WELL_MARGIN, pmos_y - WELL_MARGIN, inverter_x + row_length(1, SWITCH_L) + WELL_MARGIN,
          pmos_y + 1.1)
    d.box("m1", well_tap - 0.03, pmos_y - 0.35, source[2], pmos_y - 0.09)
    d.box("m1", well_tap - 0.03, pmos_y - 0.35, well_tap + TAP_WIDTH + 0.03, pmos_y + 0.1)
    d.box("m1", source[0], pmos_y - 0.35, source[2], pmos_y + 0.1)
    vdd_x = (well_tap + source[2]) / 2
    contact(d, "m1", "m2", vdd_x, VDD_Y)
    horizontal(d, "m2", VDD_Y, 0, vdd_x)

    # substrate tap over the nmos row, on the side rail
    tap_y0 = nmos_y + SWITCH_W + DIFF_GAP
    tap(d, inverter_x, tap_y0, join_x1, tap_y0 + TAP_WIDTH, "p")
    d.box("m1", nmos.strips[0][0], nmos_y + 0.3, nmos.strips[0][2], tap_y0 + 0.1)
    contact(d, "m1", "m3", join_x, tap_y0 + TAP_WIDTH / 2)
    horizontal(d, "m3", tap_y0 + TAP_WIDTH / 2, join_x, VSS_RAIL + 0.15, 0.3)

    # enb out along the shared bar and up in m4
    bar_y = (nmos.gate[1] + nmos.gate[3]) / 2
    d.box("m1", inverter_x - 1.0, nmos.gate[1], nmos.gate[2], nmos.gate[3])
    stack_to_m4(d, inverter_x - 0.8, bar_y)
    horizontal(d, "m4", bar_y, inverter_x - 1.0, ENB_COLUMN + 0.2, 0.4)
    vertical(d, "m4", ENB_COLUMN, bar_y - 0.2, ENB_Y + 0.2, 0.4)

    # en from both drains to the join gate
    en_x = (pmos.strips[1][0] + pmos.strips[1][2]) / 2
    contact(d, "m1", "m2", en_x, pmos_y + SWITCH_W)
    contact(d, "m1", "m2", en_x, nmos_y + SWITCH_W / 2)
    vertical(d, "m2", en_x, pmos_y + SWITCH_W, nmos_y + SWITCH_W / 2)
    join_gate = (join.gate[0] + join.gate[2]) / 2
    horizontal(d, "m2", bar_y, en_x, join_gate)
    contact(d, "m1", "m2", join_gate, bar_y)

    # trim from the column in m1, trimb to its own column in m2
    d.box("m1", join.strips[1][0], nmos_y + 0.1, trim_x, nmos_y + 0.32)
    trimb_x = (join.strips[0][0] + join.strips[0][2]) / 2
    contact(d, "m1", "m2", trimb_x, nmos_y + SWITCH_W / 2)
    horizontal(d, "m2", nmos_y + SWITCH_W / 2, trimb_x, TRIMB_COLUMN)


def build():
    d = Drawing(CELL)
    left_stub = half(Mirrored(d, 1), True)
    right_stub = half(Mirrored(d, -1), False)
    centre(d)
    gate, drain, rail_y = preset(Mirrored(d, 1), left_stub)
    preset(Mirrored(d, -1), right_stub)
    logic(d)

    # trim from the left preset straight down onto the slow reference drains
    trim_x = slow_strips()[0]
    horizontal(d, "m2", PRESET_TRIM_Y, trim_x, drain)
    vertical(d, "m2", trim_x, DRAIN_Y, PRESET_TRIM_Y)

    # trimb from the right preset down the right side onto its own plate
    horizontal(d, "m2", PRESET_TRIM_Y, -drain, TRIMB_COLUMN + WIRE / 2)
    vertical(d, "m2", TRIMB_COLUMN, BUS_Y, PRESET_TRIM_Y + WIRE / 2)
    stack_to_m4(d, TRIMB_COLUMN, BUS_Y)
    vertical(d, "m4", TRIMB_COLUMN, CAP_TOP - 0.3, BUS_Y, 0.4)

    # enb across the top; vdd and pbias out to the left edge
    horizontal(d, "m4", ENB_Y, gate - 0.2, ENB_COLUMN + 0.2, 0.4)
    horizontal(d, "m2", VDD_Y, -EDGE, 0)
    horizontal(d, "m2", PBIAS_Y, -EDGE, 0)

    # pins
    for sign, out, into in ((1, "OUTP", "INP"), (-1, "OUTN", "INN")):
        d.pin("m1", out, sign * OUT_PIN - WIRE / 2, TOP - 0.4, sign * OUT_PIN + WIRE / 2, TOP)
        d.pin("m2", into, sign * IN_PIN - WIRE / 2, TOP - 0.4, sign * IN_PIN + WIRE / 2, TOP)
    d.pin("m2", "CMC", -CMC_WIRE / 2, TOP - 0.4, CMC_WIRE / 2, TOP)
    d.box("m1", gate - ENB_HALF, ENB_Y, gate + ENB_HALF, TOP)
    d.pin("m1", "ENB", gate - ENB_HALF, TOP - 0.4, gate + ENB_HALF, TOP)
    d.pin("m2", "VDD", -EDGE, VDD_Y - WIRE / 2, -EDGE + 0.4, VDD_Y + WIRE / 2)
    d.pin("m2", "PBIAS", -EDGE, PBIAS_Y - WIRE / 2, -EDGE + 0.4, PBIAS_Y + WIRE / 2)
    d.pin("m3", "VSS", -EDGE, rail_y - 0.15, -VSS_RAIL + 0.15, rail_y + 0.15)

    x0, y0, _, _ = d.bbox()
    d.cell.transform(db.DTrans(db.DVector(-x0, -y0)))
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds")
