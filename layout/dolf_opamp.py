import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Drawing, mim, mos, mos_split, nwell, poly_resistor, row_length, tap, tap_ring, via  # noqa: E402

CELL = "dolf_opamp"

CAP = 37.0
CAP_GAP = 2.0
EDGE = CAP + CAP_GAP / 2 + 0.2

# m3 trunks of the p side, mirrored for the n side
PBIAS_X = (-0.25, 0.25)
NBIAS_X = (-2.8, -2.3)
TOP_X = (-3.5, -2.9)
FOLD_X = (-5.5, -4.5)
FIRST_X = (-7.9, -7.3)
TAIL_X = (-13.0, -12.0)
OUT_X = (-10.6, -9.6)
VDD_X = (-37.4, -36.4)

RESISTOR_X = -12.4
OFF_X = -10.0
GROUP_GAP = 0.4
TAP = 0.29


def link_gates(d, low, high, link):
    """Top bars of two split rows joined at the left end, bottom bars at the right end, mirrored about x = 0."""
    for row in (low, high):
        d.box("m1", link[0], row.gate[1], row.gate[2], row.gate[3])
        d.box("m1", row.lower[0], row.lower[1], -link[0], row.lower[3])
    d.box("m1", link[0], low.gate[1], link[1], high.gate[3])
    d.box("m1", -link[1], low.lower[1], -link[0], high.lower[3])


def shared_roles(each):
    """Strip roles of one diffusion holding both halves on one gate: p and n drains alternate, s between."""
    drains_even = each % 2 == 1
    roles = []
    for strip in range(2 * each + 1):
        if (strip % 2 == 0) == drains_even:
            roles.append("p" if (strip // 2) % 2 == 0 else "n")
        else:
            roles.append("s")
    return roles


def pairs_roles(sides, dummies):
    """Strip roles and gates of a row of two-finger units sharing their drain; sides gives each unit's half."""
    roles, gates = ["s"], []
    if dummies:
        roles.append("s")
        gates.append("d")
    for side in sides:
        roles += [side, "s"]
        gates += ["t" if side == "p" else "b"] * 2
    if dummies:
        roles.append("s")
        gates.append("d")
    return roles, gates


def pick(row, roles, role):
    return [strip for strip, name in zip(row.strips, roles) if name == role]


def bus(d, strips, y0, y1, x0=None, x1=None, lower="m1"):
    """An m2 bus from x0 to x1 (at least over the strips) joined to every strip by vias from lower."""
    left = min([s[0] for s in strips] + ([x0] if x0 is not None else []))
    right = max([s[2] for s in strips] + ([x1] if x1 is not None else []))
    d.box("m2", left, y0, right, y1)
    for strip in strips:
        via(d, lower, "m2", strip[0], y0, strip[2], y1)
    return left, y0, right, y1


def stretch(d, strips, y0, y1):
    """m1 strips run on beyond their diffusion, to a tap or a bus."""
    for x0, sy0, x1, sy1 in strips:
        d.box("m1", x0, min(y0, sy0), x1, max(y1, sy1))


def trunk(d, x, y0, y1):
    d.box("m3", x[0], y0, x[1], y1)
    d.box("m3", -x[1], y0, -x[0], y1)


def land(d, x, y0, y1, lower="m2", upper="m3"):
    via(d, lower, upper, x[0], y0, x[1], y1)
    via(d, lower, upper, -x[1], y0, -x[0], y1)


def join_tap(d, x0, y0, x1, y1):
    """A p tap that abuts others: contacts kept clear of its ends, li and m1 over its whole length."""
    if x1 - x0 >= y1 - y0:
        tap(d, x0 + 0.3, y0, x1 - 0.3, y1, "p")
        m1 = (x0, y0 - 0.03, x1, y1 + 0.03)
    else:
        tap(d, x0, y0 + 0.3, x1, y1 - 0.3, "p")
        m1 = (x0 - 0.03, y0, x1 + 0.03, y1)
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.box("li", x0, y0, x1, y1)
    return d.box("m1", *m1)


def groups(d, y, w, l, kind, gate_side):
    """Two devices sharing no diffusion, interdigitated as groups of one or two fingers.

    Returns the strips of each side by role: s for the outer strips of a unit, d for the shared one."""
    plan = [("p", 1), ("n", 2), ("p", 2), ("n", 2), ("p", 2), ("n", 1)]
    total = sum(row_length(n, l) for _, n in plan) + GROUP_GAP * (len(plan) - 1)
    x = -total / 2
    found = {(side, role): [] for side in "pn" for role in "sd"}
    bars = []
    for index, (side, n) in enumerate(plan):
        row = mos(d, x, y, w, l, n, kind=kind, gate_side=gate_side)
        bars.append(row.gate)
        if n == 2:
            roles = "sds"
        else:
            roles = "sd" if index == 0 else "ds"
        for strip, role in zip(row.strips, roles):
            found[(side, role)].append(strip)
        x += row_length(n, l) + GROUP_GAP
    d.box("nsdm" if kind == "n" else "psdm", -total / 2 - 0.125, y - 0.125, total / 2 + 0.125, y + w + 0.125)
    gate = d.box("m1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    return found, gate, total / 2


def build(path):
    d = Drawing(CELL)

    # tail well, set low enough that the n tap ring stays clear of the lower inn bar
    base = -0.5
    tail_half = row_length(45, 1.0) / 2
    rail = d.box("m1", VDD_X[0], base, -VDD_X[0], base + 0.8)
    tap(d, -tail_half - 0.15, base + 0.25, tail_half + 0.15, base + 0.54, "n")
    nwell(d, -tail_half - 0.35, base, tail_half + 0.35, base + 9.14)
    tail = mos(d, -tail_half, base + 0.96, 8.0, 1.0, 45, kind="p", gate_side="top")
    stretch(d, tail.terminal(0), base, base + 1)
    tail_bus = bus(d, tail.terminal(1), base + 6.0, base + 8.4, TAIL_X[0], -TAIL_X[0])
    pbias_low = tail.gate

    # input well on tail, inside an n tap ring on tail and a p guard ring on VSS
    pair_half = row_length(2 + 4 * 21, 0.35) / 2
    link_x = (-pair_half - 0.72, -pair_half - 0.4)
    ring_out = -link_x[0] + 0.14 + 0.03 + TAP + 0.1
    well_out = ring_out + 0.18
    guard_in = well_out + 0.16
    guard_out = guard_in + TAP
    well_low, well_high = base + 10.41, 36.67
    guard = tap_ring(d, -guard_out, base + 9.65, guard_out, 47.19, "p")
    guard_mid = join_tap(d, -guard_in, 36.85, guard_in, 36.85 + TAP)
    nwell(d, -well_out, well_low, well_out, well_high)
    ring = tap_ring(d, -ring_out, well_low + 0.18, ring_out, well_high - 0.18, "n")

    sides = ["p" if unit % 2 == 0 else "n" for unit in range(42)]
    low_roles, low_gates = pairs_roles(sides[::-1], True)
    high_roles, high_gates = pairs_roles(sides, True)
    pair_low = mos_split(d, -pair_half, 11.74, 7.0, 0.35, low_gates, kind="p", lvt=True, bare=True)
    pair_high = mos_split(d, -pair_half, 20.45, 7.0, 0.35, high_gates, kind="p", lvt=True, bare=True)
    clamp_half = row_length(16, 0.35) / 2
    clamp_roles = shared_roles(8)
    clamp = mos_split(d, -clamp_half, 28.55, 7.0, 0.35, "t" * 16, kind="p", lvt=True, bare=True)
    d.box("lvtn", -pair_half - 0.18, pair_low.diff[1] - 0.18, pair_half + 0.18, 35.55 + 0.18)

    # dummies tied to the strip outside them
    for row in (pair_low, pair_high):
        for pad, strip in zip(row.pads, (row.strips[0], row.strips[-1])):
            centre = (strip[0] + strip[2]) / 2
            d.box("li", centre - 0.085, strip[3], centre + 0.085, pad[3])
            d.box("li", min(centre - 0.085, pad[0]), pad[1], max(centre + 0.085, pad[2]), pad[3])

    # pair buses: foldn low, tail in the middle, foldp high
    spans = {}
    for name, row, roles in (("low", pair_low, low_roles), ("high", pair_high, high_roles),
                             ("clamp", clamp, clamp_roles)):
        y = row.diff[1]
        spans[name, "n"] = bus(d, pick(row, roles, "n"), y + 0.6, y + 1.4, -FOLD_X[1], -FOLD_X[0], "li")
        spans[name, "s"] = bus(d, pick(row, roles, "s"), y + 3.1, y + 3.9, TAIL_X[0], -TAIL_X[0], "li")
        spans[name, "p"] = bus(d, pick(row, roles, "p"), y + 5.6, y + 6.4, FOLD_X[0], FOLD_X[1], "li")

    # gate links at the row ends: inp on the top bars at the left, inn on the bottom bars at the right
    link_gates(d, pair_low, pair_high, link_x)
    pin_y = (19.45, 19.95)
    via(d, "m1", "m2", link_x[0], pin_y[0], link_x[1], pin_y[1])
    via(d, "m1", "m2", -link_x[1], pin_y[0], -link_x[0], pin_y[1])
    d.pin("m2", "INP", -EDGE, pin_y[0], link_x[1], pin_y[1])
    d.pin("m2", "INN", -link_x[1], pin_y[0], EDGE, pin_y[1])

    # tail from the tail row to the ring and the three rows
    trunk(d, TAIL_X, tail_bus[1], spans["clamp", "s"][3])
    land(d, TAIL_X, tail_bus[1], tail_bus[3])
    land(d, TAIL_X, ring[0][1], ring[0][3], "m1")
    for name in ("low", "high", "clamp"):
        land(d, TAIL_X, spans[name, "s"][1], spans[name, "s"][3])

    # sinks and cmc on the p substrate
    sink_low_half, sink_high_half = row_length(24, 2.0) / 2, row_length(22, 2.0) / 2
    sink_low_roles, sink_high_roles = shared_roles(12), shared_roles(11)
    sink_low = mos(d, -sink_low_half, 37.41, 4.0, 2.0, 24, gate_side="top")
    sink_high = mos(d, -sink_high_half, 42.6, 4.0, 2.0, 22, gate_side="bottom")
    stretch(d, pick(sink_low, sink_low_roles, "s"), guard_mid[1], 38)
    stretch(d, pick(sink_high, sink_high_roles, "s"), 46, guard[1][3])
    cmc_half = row_length(10, 1.0) / 2
    cmc_roles = shared_roles(5)
    cmc = mos(d, -cmc_half, 47.46, 2.0, 1.0, 10, gate_side="top")
    stretch(d, pick(cmc, cmc_roles, "s"), guard[1][1], 48)
    for name, row, roles, low, high in (("sink_low", sink_low, sink_low_roles, (0.6, 1.3), (2.7, 3.4)),
                                        ("sink_high", sink_high, sink_high_roles, (0.6, 1.3), (2.7, 3.4)),
                                        ("cmc", cmc, cmc_roles, (0.2, 0.7), (1.3, 1.8))):
        y = row.diff[1]
        spans[name, "n"] = bus(d, pick(row, roles, "n"), y + low[0], y + low[1], -FOLD_X[1], -FOLD_X[0])
        spans[name, "p"] = bus(d, pick(row, roles, "p"), y + high[0], y + high[1], FOLD_X[0], FOLD_X[1])

    # nbias: sink bars joined, and up from the clamp bar
    nbias_low, nbias_high = sink_low.gate, sink_high.gate
    for x in (-20, -10, 10, 20):
        d.box("m1", x, nbias_low[1], x + 0.4, nbias_high[3])
    d.box("npc", nbias_high[0] - 0.02, nbias_low[1] - 0.07, nbias_high[2] + 0.02, nbias_high[3] + 0.07)
    trunk(d, NBIAS_X, clamp.gate[1], nbias_low[3])
    land(d, NBIAS_X, clamp.gate[1], clamp.gate[3], "m1")
    land(d, NBIAS_X, nbias_low[1], nbias_low[3], "m1")
    via(d, "m1", "m2", nbias_low[2] - 0.6, nbias_low[1], nbias_low[2], nbias_low[3])
    d.pin("m2", "NBIAS", nbias_low[2] - 0.6, nbias_low[1] - 0.045, EDGE, nbias_low[3] + 0.045)

    # cmc gate out to the left edge
    via(d, "m1", "m2", cmc.gate[0], cmc.gate[1], cmc.gate[0] + 0.6, cmc.gate[3])
    d.pin("m2", "CMC", -EDGE, cmc.gate[1] - 0.045, cmc.gate[0] + 0.6, cmc.gate[3] + 0.045)

    # vss: guard ring out to both edges
    d.pin("m2", "VSS", -EDGE, 43.0, -guard_in, 44.5)
    d.pin("m2", "VSS", guard_in, 43.0, EDGE, 44.5)
    land(d, (-guard_out, -guard_in), 43.0, 44.5, "m1", "m2")

    # output drivers in a p tap ring, two rows with the pattern reversed
    drv_half = row_length(12, 0.3) / 2
    drv_link = (-drv_half - 0.62, -drv_half - 0.3)
    ring_in = -drv_link[0] + 0.2
    ring_outer = ring_in + TAP
    ring_low, ring_high = 50.15, 63.85 + TAP
    tap_ring(d, -ring_outer, ring_low, ring_outer, ring_high, "p")

    # the ring joins the guard ring around the cmc row
    for sign in (-1, 1):
        x0, x1 = sorted((sign * 7.5, sign * (7.5 + TAP)))
        join_tap(d, x0, guard[1][3] - 0.03, x1, ring_low)
        lo, hi = sorted((sign * ring_outer, sign * (7.5 + TAP)))
        join_tap(d, lo, ring_low, hi, ring_low + TAP)
    units = ["p" if unit % 2 == 0 else "n" for unit in range(6)]
    drv_low_roles, drv_low_gates = pairs_roles(units[::-1], False)
    drv_high_roles, drv_high_gates = pairs_roles(units, False)
    drv_low = mos_split(d, -drv_half, 51.3, 5.0, 0.3, drv_low_gates)
    drv_high = mos_split(d, -drv_half, 58.0, 5.0, 0.3, drv_high_gates)
    outs = {}
    for name, row, roles in (("low", drv_low, drv_low_roles), ("high", drv_high, drv_high_roles)):
        y = row.diff[1]
        outs[name, "n"] = bus(d, pick(row, roles, "n"), y + 0.5, y + 1.4, x1=-OUT_X[0])
        bus(d, pick(row, roles, "s"), y + 2.05, y + 2.95, -ring_outer, ring_outer)
        for x0, x1 in ((-ring_outer, -ring_in), (ring_in, ring_outer)):
            via(d, "m1", "m2", x0, y + 2.05, x1, y + 2.95)
        outs[name, "p"] = bus(d, pick(row, roles, "p"), y + 3.6, y + 4.5, x0=OUT_X[0])

    # first stage gates: firstp on the top bars at the left, firstn on the bottom bars at the right
    link_gates(d, drv_low, drv_high, drv_link)
    stub = (56.8, 57.4)
    via(d, "m1", "m2", drv_link[0], stub[0], drv_link[1], stub[1])
    via(d, "m1", "m2", -drv_link[1], stub[0], -drv_link[0], stub[1])

    # nulling resistors, bottom head on first, top head on zero
    heads = poly_resistor(d, RESISTOR_X, 56.0, 1.41, 3.0)
    heads_n = poly_resistor(d, -RESISTOR_X - 1.41, 56.0, 1.41, 3.0)
    d.box("m2", heads[0][0], stub[0], drv_link[1], stub[1])
    d.box("m2", -drv_link[1], stub[0], heads_n[0][2], stub[1])
    via(d, "m1", "m2", heads[0][0], stub[0], heads[0][2], stub[1])
    via(d, "m1", "m2", heads_n[0][0], stub[0], heads_n[0][2], stub[1])

    # power-down switches with their own taps, tied to the driver ring
    off_y = 63.57
    off = mos(d, OFF_X, off_y, 0.42, 0.15, 1, gate_side="top")
    off_n = mos(d, -OFF_X - row_length(1, 0.15), off_y, 0.42, 0.15, 1, gate_side="top")
    stretch(d, [off.strips[0], off_n.strips[1]], 62.9, off_y + 0.1)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * (-OFF_X + 0.1), sign * (-OFF_X - 0.6)))
        tap(d, x0, 62.6, x1, 62.6 + TAP, "p")
        lo, hi = sorted((sign * (-OFF_X + 0.1), sign * ring_in))
        d.box("m1", lo, 62.57, hi, 62.6 + TAP + 0.03)
    first_off = (off_y + 0.05, off_y + 0.37)
    via(d, "m1", "m2", off.strips[1][0], first_off[0], off.strips[1][2], first_off[1])
    via(d, "m1", "m2", off_n.strips[0][0], first_off[0], off_n.strips[0][2], first_off[1])
    d.box("m2", off.strips[1][0], first_off[0], FIRST_X[1], first_off[1])
    d.box("m2", -FIRST_X[1], first_off[0], off_n.strips[0][2], first_off[1])
    enb = (off.gate[1] - 0.045, off.gate[3] + 0.045)
    via(d, "m1", "m2", *off.gate)
    via(d, "m1", "m2", *off_n.gate)
    d.box("m2", off.gate[0], enb[0], off_n.gate[2], enb[1])
    d.pin("m2", "ENB", off_n.gate[2], enb[0], EDGE, enb[1])

    # nmos cascodes: sources down to the fold buses, drains on buses over the diffusion
    ncas, ncas_gate, ncas_half = groups(d, 66.1, 2.0, 0.5, "n", "top")
    stretch(d, ncas["p", "s"] + ncas["n", "s"], 64.6, 66.2)
    spans["ncas", "n"] = bus(d, ncas["n", "s"], 64.65, 65.15, -FOLD_X[1], -FOLD_X[0])
    spans["ncas", "p"] = bus(d, ncas["p", "s"], 65.35, 65.85, FOLD_X[0], FOLD_X[1])
    firsts = {}
    firsts["ncas", "n"] = bus(d, ncas["n", "d"], 66.3, 67.0, x1=-FIRST_X[0])
    firsts["ncas", "p"] = bus(d, ncas["p", "d"], 67.2, 67.9, x0=FIRST_X[0])
    tap(d, -ncas_half - 3.2, 68.75, ncas_half + 3.2, 68.75 + TAP, "p")
    for sign in (-1, 1):
        x0, x1 = sorted((sign * 8.4, sign * 8.7))
        d.box("m1", x0, 62.57, x1, 68.75 + TAP + 0.03)
    via(d, "m1", "m2", ncas_gate[2] - 0.6, ncas_gate[1], ncas_gate[2], ncas_gate[3])
    d.pin("m2", "NCAS", ncas_gate[2] - 0.6, ncas_gate[1] - 0.045, EDGE, ncas_gate[3] + 0.045)

    # fold trunks from the pair to the cascodes
    trunk(d, FOLD_X, spans["low", "n"][1], spans["ncas", "p"][3])
    for name in ("low", "high", "clamp", "sink_low", "sink_high", "cmc", "ncas"):
        via(d, "m2", "m3", FOLD_X[0], spans[name, "p"][1], FOLD_X[1], spans[name, "p"][3])
        via(d, "m2", "m3", -FOLD_X[1], spans[name, "n"][1], -FOLD_X[0], spans[name, "n"][3])

    # upper pmos well on vdd
    well_a = 69.2
    y = 69.7
    pcas, pcas_gate, _ = groups(d, y, 8.0, 0.5, "p", "bottom")
    firsts["pcas", "n"] = bus(d, pcas["n", "d"], y + 0.4, y + 1.0, x1=-FIRST_X[0])
    firsts["pcas", "p"] = bus(d, pcas["p", "d"], y + 1.8, y + 2.4, x0=FIRST_X[0])
    tops_up = {}
    tops_up["n"] = bus(d, pcas["n", "s"], y + 5.6, y + 6.2, x1=-TOP_X[0])
    tops_up["p"] = bus(d, pcas["p", "s"], y + 7.0, y + 7.6, x0=TOP_X[0])
    via(d, "m1", "m2", pcas_gate[2] - 0.6, pcas_gate[1], pcas_gate[2], pcas_gate[3])
    d.pin("m2", "PCAS", pcas_gate[2] - 0.6, pcas_gate[1] - 0.045, EDGE, pcas_gate[3] + 0.045)

    trunk(d, FIRST_X, stub[0], firsts["pcas", "p"][3])
    for name in ("ncas", "pcas"):
        via(d, "m2", "m3", FIRST_X[0], firsts[name, "p"][1], FIRST_X[1], firsts[name, "p"][3])
        via(d, "m2", "m3", -FIRST_X[1], firsts[name, "n"][1], -FIRST_X[0], firsts[name, "n"][3])
    land(d, FIRST_X, stub[0], stub[1])
    land(d, FIRST_X, first_off[0], first_off[1])

    tap(d, -32.4, 78.0, 32.4, 78.0 + TAP, "n")
    vdd_mid = d.box("m1", VDD_X[0], 77.97, -VDD_X[0], 78.32)
    tops_half = row_length(10, 1.0) / 2
    tops_roles = shared_roles(5)
    y = 78.56
    tops = mos(d, -tops_half, y, 8.0, 1.0, 10, kind="p", gate_side="top")
    stretch(d, pick(tops, tops_roles, "s"), vdd_mid[1], y + 0.5)
    tops_down = {}
    tops_down["n"] = bus(d, pick(tops, tops_roles, "n"), y + 0.4, y + 1.0, x1=-TOP_X[0])
    tops_down["p"] = bus(d, pick(tops, tops_roles, "p"), y + 1.8, y + 2.4, x0=TOP_X[0])
    d.box("m3", TOP_X[0], tops_up["p"][1], TOP_X[1], tops_down["p"][3])
    d.box("m3", -TOP_X[1], tops_up["n"][1], -TOP_X[0], tops_down["n"][3])
    for part in (tops_up, tops_down):
        via(d, "m2", "m3", TOP_X[0], part["p"][1], TOP_X[1], part["p"][3])
        via(d, "m2", "m3", -TOP_X[1], part["n"][1], -TOP_X[0], part["n"][3])

    loads_half = row_length(50, 1.0) / 2
    loads_roles = shared_roles(25)
    y = 87.8
    loads = mos(d, -loads_half, y, 8.0, 1.0, 50, kind="p", gate_side="bottom")
    top_rail = d.box("m1", VDD_X[0], 96.07, -VDD_X[0], 96.9)
    tap(d, -loads_half - 0.15, 96.1, loads_half + 0.15, 96.1 + TAP, "n")
    stretch(d, pick(loads, loads_roles, "s"), y + 7.5, top_rail[3])
    outs["loads", "n"] = bus(d, pick(loads, loads_roles, "n"), y + 1.0, y + 2.0, x1=-OUT_X[0])
    outs["loads", "p"] = bus(d, pick(loads, loads_roles, "p"), y + 3.5, y + 4.5, x0=OUT_X[0])
    nwell(d, -loads_half - 0.4, well_a, loads_half + 0.4, 96.6)

    # pbias: tops and loads bars joined, trunk down to the tail bar and the pin
    for x in (-6, -0.25, 5.6):
        d.box("m1", x, tops.gate[1], x + 0.4, loads.gate[3])
    d.box("npc", tops.gate[0] - 0.02, tops.gate[1] - 0.07, tops.gate[2] + 0.02, loads.gate[3] + 0.07)
    d.box("m3", PBIAS_X[0], rail[1], PBIAS_X[1], tops.gate[3])
    via(d, "m1", "m3", PBIAS_X[0], pbias_low[1], PBIAS_X[1], pbias_low[3])
    via(d, "m1", "m3", PBIAS_X[0], tops.gate[1], PBIAS_X[1], tops.gate[3])
    d.pin("m3", "PBIAS", PBIAS_X[0], rail[1], PBIAS_X[1], rail[1] + 0.6)

    # vdd trunks between the two wells
    trunk(d, VDD_X, rail[1], top_rail[3])
    for y0, y1 in ((rail[1], rail[3]), (vdd_mid[1], vdd_mid[3]), (top_rail[1], top_rail[3])):
        land(d, VDD_X, y0, y1, "m1")
    d.pin("m1", "VDD", -10, rail[1], 10, rail[3])

    # miller capacitors, bottom plates joined to the output trunks
    cap_y = 98.5
    mim(d, -CAP - CAP_GAP / 2, cap_y, CAP, CAP)
    mim(d, CAP_GAP / 2, cap_y, CAP, CAP)
    trunk(d, OUT_X, outs["low", "n"][1], cap_y)
    for name in ("low", "high", "loads"):
        via(d, "m2", "m3", OUT_X[0], outs[name, "p"][1], OUT_X[1], outs[name, "p"][3])
        via(d, "m2", "m3", -OUT_X[1], outs[name, "n"][1], -OUT_X[0], outs[name, "n"][3])
    d.pin("m3", "OUTP", -EDGE, cap_y + 17, -EDGE + 1, cap_y + 19)
    d.pin("m3", "OUTN", EDGE - 1, cap_y + 17, EDGE, cap_y + 19)

    # zero nodes up to the top plates on m4
    for head in (heads[1], heads_n[1]):
        x0, x1 = head[0] + 0.1, head[2] - 0.1
        via(d, "m1", "m4", x0, head[1] + 0.3, x1, head[3] - 0.3)
        d.box("m4", x0, head[1] + 0.3, x1, cap_y + 1)

    d.write(path)
    return d


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dolf_opamp.gds")
