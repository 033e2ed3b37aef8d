import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices
from devices import CONTACTED, GATE_EXTENSION, LICON, IMPLANT_ENCLOSURE, row_length

# unit finger and finger counts
UNIT_WIDTH = 2.405
UNIT_LENGTH = 8.0
A_FINGERS = 5
B_FINGERS = 3

# each resistor half is split over two rows of equal length
ROW_FINGERS = (A_FINGERS + B_FINGERS) // 2
UPPER_A = (A_FINGERS + 1) // 2
LOWER_A = A_FINGERS - UPPER_A
assert (A_FINGERS + B_FINGERS) % 2 == 0 and 0 < LOWER_A and UPPER_A < ROW_FINGERS

# the gate trunks run over fingers that carry the same gate in every row
A_COLUMN = LOWER_A - 1
B_COLUMN = UPPER_A

# spacings
BAR_HEIGHT = 2 * 0.08 + LICON
BAR_GAP = 0.4
CHANNEL = 2 * (GATE_EXTENSION + BAR_HEIGHT) + BAR_GAP
DUMMY_GAP = 0.3
RING_GAP = 0.5
TAP_WIDTH = 0.29
TRACK = 0.32
STACK = 0.7
TIE = 0.3

# bus columns outside the guard ring, measured outwards from its outer edge
X_BUS_OFFSET, BUS_WIDTH = 0.8, 0.4
T_BUS_OFFSET = 2.0
PIN_REACH = 1.0

# blocks from the top, each holding one resistor of both halves in four rows
# the bottom block is n p p n, so that each x net has one row at an end of the array
BLOCKS = [("R2", {"p": "OUTN", "n": "OUTP"}, "pnnp"), ("R1", {"p": "INP", "n": "INN"}, "pnnp"),
          ("R3", {"p": "SP", "n": "SN"}, "nppn")]
SPLITS = [UPPER_A, UPPER_A, LOWER_A, LOWER_A]
X_NET = {"p": "XP", "n": "XN"}
GATE_NET = {"A": "VGA", "B": "VGB"}

PITCH = UNIT_LENGTH + CONTACTED
DUMMY_LENGTH = UNIT_LENGTH + 2 * CONTACTED
ROW_LENGTH = row_length(ROW_FINGERS, UNIT_LENGTH)
ROW_X = RING_GAP + DUMMY_LENGTH + DUMMY_GAP
INNER_RIGHT = ROW_X + ROW_LENGTH + DUMMY_GAP + DUMMY_LENGTH + RING_GAP


def finger_middle(finger):
    return ROW_X + finger * PITCH + CONTACTED + UNIT_LENGTH / 2


def dummy(d, x, y, gate_side, ring_side):
    """One shorted unit finger tied to the ring beside it."""
    device = devices.mos(d, x, y, UNIT_WIDTH, UNIT_LENGTH, 1, lvt=True, gate_side=gate_side)
    left, right = device.strips
    _, gy0, _, gy1 = device.gate

    # short ties at the corners keep the grounded m1 away from the tracks above
    inner = (gy0, y + TIE) if gate_side == "bottom" else (y + UNIT_WIDTH - TIE, gy1)
    d.box("m1", left[0], inner[0], left[2] + TIE, inner[1])
    d.box("m1", right[0] - TIE, inner[0], right[2], inner[1])
    if ring_side == "left":
        d.box("m1", -TAP_WIDTH, left[1], left[2], left[3])
    else:
        d.box("m1", right[0], right[1], INNER_RIGHT + TAP_WIDTH, right[3])


def row(d, y, a_fingers, a_top):
    """Active fingers on one diffusion, A gates first, with a dummy at each end."""
    a_side, b_side = ("top", "bottom") if a_top else ("bottom", "top")
    strips, stacks = [], {}
    x = ROW_X
    for gate, fingers, side, column in (("A", a_fingers, a_side, A_COLUMN),
                                        ("B", ROW_FINGERS - a_fingers, b_side, B_COLUMN)):
        device = devices.mos(d, x, y, UNIT_WIDTH, UNIT_LENGTH, fingers, lvt=True, gate_side=side)
        strips += device.strips if not strips else device.strips[1:]
        _, gy0, _, gy1 = device.gate
        middle = finger_middle(column)
        stacks[gate] = (middle - STACK / 2, gy0, middle + STACK / 2, gy1)
        devices.via(d, "m1", "m4", *stacks[gate])
        x += fingers * PITCH

    dummy(d, RING_GAP, y, b_side, "left")
    dummy(d, ROW_X + ROW_LENGTH + DUMMY_GAP, y, b_side, "right")

    # one implant over the row and its dummies, because the diffusion breaks are narrower than the nsdm spacing
    d.box("nsdm", RING_GAP - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
          INNER_RIGHT - RING_GAP + IMPLANT_ENCLOSURE, y + UNIT_WIDTH + IMPLANT_ENCLOSURE)
    return strips, stacks


def tap_strip(d, y):
    devices.tap(d, 0, y, INNER_RIGHT, y + TAP_WIDTH)
    d.box("li", -TAP_WIDTH, y, INNER_RIGHT + TAP_WIDTH, y + TAP_WIDTH)
    d.box("m1", -TAP_WIDTH - 0.03, y - 0.03, INNER_RIGHT + TAP_WIDTH + 0.03, y + TAP_WIDTH + 0.03)


def build():
    d = devices.Drawing("dolf_resistors")
    left_edge, right_edge = -TAP_WIDTH, INNER_RIGHT + TAP_WIDTH

    # rows from the bottom in pairs that share a B channel, a p tap strip across every A channel
    rows = []
    y = 0.0
    for block, (_, _, halves) in reversed(list(enumerate(BLOCKS))):
        for index in reversed(range(len(SPLITS))):
            half, a_fingers = halves[index], SPLITS[index]
            a_top = index % 2 == 0
            if not a_top and rows:
                tap_strip(d, y)
                y += TAP_WIDTH
            y += CHANNEL
            strips, stacks = row(d, y, a_fingers, a_top)
            rows.append((block, half, y, a_top, strips, stacks))
            y += UNIT_WIDTH
            if a_top:
                y += CHANNEL
    ring = devices.tap_ring(d, left_edge, -TAP_WIDTH, right_edge, y + TAP_WIDTH)
    top = y + TAP_WIDTH + PIN_REACH

    # source and drain tracks on m2, p half to the left and n half to the right
    side = {"p": -1, "n": 1}
    edge = {"p": left_edge, "n": right_edge}

    def column(half, offset, width):
        outer = edge[half] + side[half] * (offset + width)
        inner = edge[half] + side[half] * offset
        return min(outer, inner), max(outer, inner)

    x_bus = {half: column(half, X_BUS_OFFSET, BUS_WIDTH) for half in side}
    t_bus = {half: column(half, T_BUS_OFFSET, BUS_WIDTH) for half in side}
    x_low, t_span = float("inf"), {}
    for block, half, y, a_top, strips, _ in rows:
        # x track on the A side, so a p row and its n partner across the B channel are mirror images
        x_centre, t_centre = (0.75, 0.25) if a_top else (0.25, 0.75)
        for parity, centre, bus in ((0, x_centre, x_bus[half]), (1, t_centre, t_bus[half])):
            y0 = y + centre * UNIT_WIDTH - TRACK / 2
            y1 = y0 + TRACK
            for strip in strips[parity::2]:
                devices.via(d, "m1", "m2", strip[0], y0, strip[2], y1)

            # every track crosses the whole row, so both halves couple to the same A and B gates
            if half == "p":
                d.box("m2", bus[0], y0, strips[-1][2], y1)
            else:
                d.box("m2", strips[0][0], y0, bus[1], y1)
            devices.via(d, "m2", "m3", bus[0], y0, bus[1], y1)
            if parity:
                low, high = t_span.get(block, (y0, y1))
                t_span[block] = (min(low, y0), max(high, y1))
            else:
                x_low = min(x_low, y0)

    # x buses up to the top edge, in, out and s collectors at the sides
    # both collectors of a block span all four rows, although the inner half needs less, to keep the halves equal
    for half in side:
        d.box("m3", x_bus[half][0], x_low - 0.1, x_bus[half][1], top)
        d.pin("m3", X_NET[half], x_bus[half][0], top - PIN_REACH, x_bus[half][1], top)
        for block, (low, high) in t_span.items():
            d.pin("m3", BLOCKS[block][1][half], t_bus[half][0], low - 0.1, t_bus[half][1], high + 0.1)

    # gate trunks on m4 straight over their own fingers, crossing the tracks at right angles
    for gate, net in GATE_NET.items():
        low = min(stacks[gate][1] for *_, stacks in rows) - 0.1
        middle = finger_middle(A_COLUMN if gate == "A" else B_COLUMN)
        d.box("m4", middle - STACK / 2, low, middle + STACK / 2, top)
        d.pin("m4", net, middle - STACK / 2, top - PIN_REACH, middle + STACK / 2, top)

    d.pin("m1", "VSS", *ring[0])
    return d


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dolf_resistors.gds")
