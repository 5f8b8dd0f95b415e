# Run as: klayout -zz -r layout/comparator.py -rd out=build/gds/comparator.gds
# (KLAYOUT_PATH must point at the kit's klayout folder, which registers its SG13_dev PCells)
#
# Floorplan, bottom to top: the NMOS switches with the inverter's NMOS, the NMOS row with the
# bias diode, the load mirror and the second stage, then one n-well with the input pair, the bias
# mirror above it and the PMOS switches with the inverter's PMOS. Channels and spines are drawn
# as in the core, except for n1, d1, tail and n2. Each of these joins its channels on a short
# Metal2 column of its own, in a space between devices, and the rows are aligned on the columns.
# With every net on the right-hand spines n1 carried 15 fF and n2 27 fF, and the trip delay at
# tt was 78 ns.
#
# Matching patterns:
# - Input pair: each 4 um device is two 2 um / 1 um halves in an A B B A row (A = M8 on inp,
#   B = M9 on inn), mirrored about the row's centre, with a 1 um-long dummy at each end.
# - Bias mirror: M5, M7 and M14 are 1, 2 and 2 units of 2 um / 2 um, interdigitated as
#   7 14 5 14 7 and mirrored about M5, with dummies at the ends, in the pair's well.
# - Load mirror: M10 and M11 side by side under the pair, a dummy on each side.
# - The switches and the output inverter stand in rows of their own, above and below.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import GAP, Mos, Row, box, dummy, horizontal, label, spines, substrate_tie, vertical, \
    via2, well_tie  # noqa: E402
import draw  # noqa: E402

OUT = globals().get("out", "build/gds/comparator.gds")
layout, top = draw.begin("comparator")


# DEVICES
def pmos(name, stripes, gate, w, l):
    return Mos(name, "pmos", w, l, stripes, gate)


def nmos(name, stripes, gate, w, l):
    return Mos(name, "nmos", w, l, stripes, gate)


def width(devices):
    return sum(device.right - device.left + GAP for device in devices)


def stripe_x(device, index):
    """Centre of a diffusion stripe, from the device's left edge."""
    metal = sorted(b for b in draw.shapes_of(device.cell, "Metal1", 0, 0) if b[3] - b[1] > 0.2)
    return (metal[index][0] + metal[index][2]) / 2 - device.left


def shift(row, x, targets):
    """Move devices of a row that starts at x to the right, each to its target left edge."""
    cursor = x
    for device in row.devices:
        if device in targets:
            lead = targets[device] - cursor
            assert lead >= 0, (row.name, device.name, lead)
            device.left -= lead
        cursor += device.right - device.left + GAP


def nearest(nets, first):
    """A channel's nets with those given first, which come nearest the devices."""
    return first + [net for net in nets if net not in first]


# INPUT PAIR
# The pair's row is the anchor. It starts at PAIR_X, which leaves room for the bias devices at
# the left-hand end of the load row.
PAIR_X = 6.0
pair = Row("pair", [
    dummy("pmos", "vdda", "2u", "1u"),
    pmos("M8", ["d1", "tail"], "inp", "2u", "1u"),
    pmos("M9", ["tail", "n1"], "inn", "2u", "1u"),
    pmos("M9", ["n1", "tail"], "inn", "2u", "1u"),
    pmos("M8", ["tail", "d1"], "inp", "2u", "1u"),
    dummy("pmos", "vdda", "2u", "1u"),
])


def after(index):
    """Centre of the space after the pair's device number index."""
    return PAIR_X + width(pair.devices[:index + 1]) - GAP / 2


# COLUMNS
# n1 drops from between the two halves of M9, and tail rises from between M8 and M9 on the left.
# d1 drops onto M10's drain one device pitch left of M11's, which falls in the same space, clear
# of the tail stubs. n2 passes the pair's right-hand end, clear of the dummy's stub.
N1_X = after(2)
TAIL_X = after(1)
N2_X = after(5) + 0.6

m10 = nmos("M10", ["vssa", "d1"], "d1", "1u", "1u")
m11 = nmos("M11", ["vssa", "n1"], "d1", "1u", "1u")
D1_X = N1_X - width([m11])

# NMOS ROWS
load = Row("load", [
    nmos("M1", ["vssa", "ibias"], "ibias", "1u", "2u"),
    nmos("M3", ["nms", "pb"], "ibias", "1u", "2u"),
    dummy("nmos", "vssa", "1u", "1u"), m10, m11, dummy("nmos", "vssa", "1u", "1u"),
    nmos("M15", ["n1", "vssa"], "enb", "0.15u", "0.13u"),
    nmos("M12", ["css", "n2"], "n1", "2u", "1u"),
])
load_x = D1_X - stripe_x(m10, 1) - width(load.devices[:3])

# the inverter's NMOS sits right of the n2 column, the switches 2 um left of it
m17 = nmos("M17", ["out", "vssa"], "n2", "0.3u", "0.5u")
switches_n = Row("switches", [
    nmos("M19", ["vssa", "enb"], "en", "0.15u", "0.13u"),
    nmos("M2", ["vssa", "ibias"], "enb", "0.15u", "0.13u"),
    nmos("M4", ["vssa", "nms"], "en", "1u", "0.13u"),
    nmos("M13", ["vssa", "css"], "en", "2u", "0.13u"),
    m17,
])
switches_n_x = N2_X - 2.0 - width(switches_n.devices[:-1]) + GAP
shift(switches_n, switches_n_x, {m17: N2_X + 0.5})

# PMOS ROWS
mirror = Row("mirror", [dummy("pmos", "vdda", "2u", "2u")]
             + [pmos(name, stripes, "pb", "2u", "2u") for name, stripes in [
                 ("M7", ["vdda", "tail"]), ("M14", ["vdda", "n2"]), ("M5", ["vdda", "pb"]),
                 ("M14", ["n2", "vdda"]), ("M7", ["tail", "vdda"])]]
             + [dummy("pmos", "vdda", "2u", "2u")])
# n2 rises through the space between the right-hand M14 and M7
mirror_x = N2_X - width(mirror.devices[:5]) + GAP / 2

m16 = pmos("M16", ["n2", "vdda"], "en", "0.3u", "0.13u")
switches_p = Row("switches", [
    pmos("M20", ["vdda", "enb"], "en", "0.3u", "0.13u"),
    pmos("M6", ["vdda", "pb"], "en", "0.3u", "0.13u"),
    m16,
    pmos("M18", ["vdda", "out"], "n2", "0.6u", "0.5u"),
])
# n2 rises over M16's drain to the gate of M18
switches_p_x = N2_X - stripe_x(m16, 0) - width(switches_p.devices[:2])

# CHANNELS
# The columns stand in spaces between devices, so the order of a channel is free: the nets on
# columns take the tracks nearest the devices, which keeps their stubs short.
pair.bottom_nets = nearest(pair.bottom_nets, ["n1", "tail", "d1"])
load.bottom_nets = nearest(load.bottom_nets, ["n1", "d1", "n2", "css"])
load.top_nets = nearest(load.top_nets, ["n1", "d1"])
mirror.bottom_nets = nearest(mirror.bottom_nets, ["tail", "n2"])
switches_n.top_nets = nearest(switches_n.top_nets, ["n2"])
switches_p.bottom_nets = nearest(switches_p.bottom_nets, ["n2"])
switches_p.top_nets = nearest(switches_p.top_nets, ["n2"])

# ASSEMBLY
nmos_rows = [(switches_n, switches_n_x), (load, load_x)]
pmos_rows = [(pair, PAIR_X), (mirror, mirror_x), (switches_p, switches_p_x)]
left = min(x for _, x in nmos_rows + pmos_rows) - 1.0
tie_strips = []
y = 0.0
for row, x in nmos_rows:
    tie_strips.append(("vssa", y + 0.4))
    y = row.place(x, y + 1.2) + 0.2

# the load row's top channel holds no diffusion, so the well starts right above it
nwell_bottom = y + 0.2
y += 1.0
for row, x in pmos_rows:
    tie_strips.append(("vdda", y + 0.4))
    y = row.place(x, y + 1.2) + 0.2
nwell_top = y + 0.5

rows = [row for row, _ in nmos_rows + pmos_rows]
rows_right = max(row.right for row in rows)
for net, ty in tie_strips:
    if net == "vssa":
        substrate_tie(left, rows_right, ty)
    else:
        well_tie(left, rows_right, ty)
box("NWell", left - 1.0, nwell_bottom, rows_right + 1.0, nwell_top)

tracks = []
for row in rows:
    tracks.extend(row.tracks())

# COLUMNS
COLUMNS = {"n1": N1_X, "d1": D1_X, "tail": TAIL_X, "n2": N2_X}
columns = {}
for net, x in COLUMNS.items():
    heights = []
    for track_net, ty, xs in tracks:
        if track_net == net:
            x0, x1 = min(xs + [x]), max(xs + [x])
            horizontal("Metal3", ty, x0 - 0.145, max(x1, x0 + 1.0) + 0.145)
            # a stub that close already has its via under the column
            if all(abs(xc - x) > 0.3 for xc in xs):
                via2(x, ty)
            heights.append(ty)
    vertical("Metal2", x, min(heights) - 0.145, max(heights) + 0.145, 0.3)
    columns[net] = (x, min(heights), max(heights))

# SPINES
PORTS = ["vdda", "vssa", "en", "ibias", "inp", "inn", "out"]
runs = spines([t for t in tracks if t[0] not in COLUMNS], tie_strips, PORTS, rows_right + 3.0, y + 1.0)

# inner nets that the benches probe, labelled so that a changed layout keeps their names
for net in ["n1", "d1", "tail", "n2"]:
    x, low, high = columns[net]
    label(net, x, (low + high) / 2)
x, low, high = runs["pb"]
label("pb", x, (low + high) / 2)

draw.finish(OUT, f", {len(runs)} spines, {len(columns)} columns")
