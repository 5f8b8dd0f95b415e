# Run as: klayout -zz -r layout/osc_ramp.py -rd out=build/gds/osc_ramp.gds
# (KLAYOUT_PATH must point at the kit's klayout folder, which registers its SG13_dev PCells)
#
# Floorplan, left to right: C1, an NMOS row over a substrate tie with a PMOS row above it in one
# vdda well, the spines, then C7, C2 and C28.
#
# The ramp node's whole capacitance sets the frequency, so its wiring is short and shielded.
# XM23 and XM21 stand at the left-hand end of the NMOS row beside C1, and their ramp stubs meet on
# the lowest track of the channel, which runs straight into the via stack at C1's edge, where the
# ramp port is pinned. The substrate tie lies under that track and the vssa track over it, and
# C1's bottom plate shields its top plate from everything below. rst, rstb, q and osc have their
# stubs further right, so none of their tracks comes near the ramp.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, Row, box, horizontal, label, pcell, spines, stack, substrate_tie, vertical, \
    well_tie  # noqa: E402
import draw  # noqa: E402

OUT = globals().get("out", "build/gds/osc_ramp.gds")
layout, top = draw.begin("osc_ramp")

# Channel tracks at twice the usual pitch. At 0.55 um the coupling on q, rstb, done and cp slowed
# the latch and the pulse at low supply, and the frequency with vref moved 1.28 %/V at slow.
TRACK = 1.1

RAMP_W = "41u"   # C1, most of the ramp node
RAMP_L = "41u"


def capacitor(w, l, x, y):
    """A cap_cmim with its MIM's lower left corner at (x, y); returns its top plate's box."""
    cell = pcell("cmim", w=w, l=l)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    iterator = cell.begin_shapes_rec(draw.layer["TopMetal1"])
    plate = iterator.shape().dbbox().transformed(iterator.dtrans()).moved(x, y)
    return plate


# DEVICES
def nmos(name, left, gate, right, w):
    return Mos(name, "nmos", w, "0.13u", [left, right], gate)


def pmos(name, left, gate, right, w, l="0.13u"):
    return Mos(name, "pmos", w, l, [left, right], gate)


# The pulse timer stands at the right-hand ends of the rows, next to C2 and C28, so that cp and
# dly stay short: their capacitance sets the pulse and the clear delay.
nmos_row = Row("nmos", [
    nmos("XM23", "iramp", "rstb", "ramp", "1u"),
    nmos("XM21", "ramp", "rst", "sw", "1u"),
    nmos("XM22", "sw", "rst", "vssa", "1u"),
    nmos("XM1", "vssa", "en", "enb", "0.15u"),
    nmos("XM5", "qb", "cmp", "vssa", "0.3u"),
    nmos("XM6", "vssa", "q", "qb", "0.3u"),
    nmos("XM10", "q", "done", "vssa", "0.3u"),
    nmos("XM11", "vssa", "qb", "q", "0.3u"),
    nmos("XM12", "q", "enb", "vssa", "0.3u"),
    nmos("XM13", "vssa", "q", "rstb", "0.6u"),
    nmos("XM16", "vssa", "en", "c3", "0.6u"),
    nmos("XM15", "c3", "rstb", "rst", "0.6u"),
    nmos("XM19", "vssa", "rstb", "osc", "0.6u"),
    nmos("XM38", "vssa", "q", "dly", "0.15u"),
    nmos("XM25", "vssa", "dly", "cp", "0.3u"),
    nmos("XM26", "cp", "enb", "vssa", "0.15u"),
    nmos("XM28", "vssa", "cp", "dn", "0.5u"),
    nmos("XM29", "vssa", "dn", "sn", "0.15u"),
    nmos("XM34", "sn", "dn", "done", "0.15u"),
    nmos("XM36", "sn", "done", "vdda", "0.15u"),
], track=TRACK)

pmos_row = Row("pmos", [
    pmos("XM2", "vdda", "en", "enb", "0.3u"),
    pmos("XM3", "vdda", "cmp", "a1", "0.6u"),
    pmos("XM4", "a1", "q", "qb", "0.6u"),
    pmos("XM7", "vdda", "enb", "b1", "1.8u"),
    pmos("XM8", "b1", "qb", "b2", "1.8u"),
    pmos("XM9", "b2", "done", "q", "1.8u"),
    pmos("XM14", "vdda", "q", "rstb", "1.2u"),
    pmos("XM17", "vdda", "rstb", "rst", "0.6u"),
    pmos("XM18", "rst", "en", "vdda", "0.6u"),
    pmos("XM20", "vdda", "rstb", "osc", "1.2u"),
    pmos("XM24", "iramp", "rstb", "cp", "1u"),
    pmos("XM37", "vdda", "q", "dly", "0.15u", "8u"),
    pmos("XM27", "vdda", "enb", "dn", "0.15u", "2u"),
    pmos("XM32", "dn", "en", "vdda", "0.15u"),
    pmos("XM30", "vdda", "dn", "sp", "0.3u"),
    pmos("XM33", "sp", "dn", "done", "0.3u"),
    pmos("XM35", "sp", "done", "vssa", "0.15u"),
], track=TRACK)

# Channel order, bottom up: ramp under vssa, then sw between vssa and enb, with cp and dly apart.
# sw floats while the switch is open, and a switching track beside it would kick it below ground
# and turn XM21 on against the ramp.
QUIET = ["iramp", "dly", "vdda", "cp", "enb", "sw", "vssa", "ramp"]
nmos_row.bottom_nets = [net for net in nmos_row.bottom_nets if net not in QUIET] + QUIET

# cp and dly at opposite ends of the other channels
nmos_row.top_nets = ["cp"] + [net for net in nmos_row.top_nets if net not in ("cp", "dly")] + ["dly"]
pmos_row.bottom_nets = ["dly"] + [net for net in pmos_row.bottom_nets if net not in ("cp", "dly")] + ["cp"]


# ASSEMBLY
# C1 first, since the rows start at its right-hand edge
plate = capacitor(RAMP_W, RAMP_L, 0.6, 1.2)
ramp_x = plate.right + 0.94 + 0.6 + 0.31    # Metal5 island 0.6 um clear of the bottom plate
ROWS_X = round(ramp_x + 1.9, 1)

y = 2.0
tie_strips = [("vssa", y + 0.4)]
channel_bottom = y + 1.2
y = nmos_row.place(ROWS_X, channel_bottom) + 0.2

# a second tie above each row's gate channel keeps every device within 20 um of a tie (LU.a, LU.b)
tie_strips.append(("vssa", y + 0.4))
y += 1.2
nwell_bottom = y + 2.5
y += 3.5
tie_strips.append(("vdda", y + 0.4))
y = pmos_row.place(ROWS_X, y + 1.2) + 0.2
tie_strips.append(("vdda", y + 0.4))
y += 1.2
nwell_top = y + 0.5

rows_right = max(nmos_row.right, pmos_row.right)
for net, tie_y in tie_strips:
    (substrate_tie if net == "vssa" else well_tie)(ROWS_X - 1.0, rows_right, tie_y)
box("NWell", ROWS_X - 2.0, nwell_bottom, rows_right + 1.0, nwell_top)

tracks = nmos_row.tracks() + pmos_row.tracks()
track_y = nmos_row.bottom_tracks

# SPINES
# Every spine in a set order, so that the pulse timer's slow nodes (dn, cp, dly) lie between
# static ones, and the rails run outermost, beside sw up to the small capacitors
PORTS = ["vdda", "vssa", "en", "iramp", "cmp", "osc"]
ORDER = ["q", "qb", "rst", "rstb", "osc", "done", "cmp", "en", "dn", "enb", "cp", "iramp", "dly", "vdda", "vssa"]
cell_top = y + 1.0
runs = spines(tracks, tie_strips, PORTS, rows_right + 3.0, cell_top, outermost=ORDER)

# RAMP CAPACITOR
ramp_y = track_y["ramp"]
first_ramp_stub = min(x for net, x, _ in nmos_row.stubs if net == "ramp")
stack(ramp_x, ramp_y, 2, 6)
box("TopMetal1", plate.right - 1.0, ramp_y - 0.82, ramp_x + 0.63, ramp_y + 0.82)
horizontal("Metal3", ramp_y, ramp_x, first_ramp_stub)
vertical("Metal2", ramp_x, ramp_y - 1.4, ramp_y, 0.3)
label("ramp", ramp_x, ramp_y - 0.9, pin=True)

# bottom plate from the vssa track, inside the plate's margin around the MIM
vssa_x = plate.right + 0.64
stack(vssa_x, track_y["vssa"], 3, 5)
horizontal("Metal3", track_y["vssa"], vssa_x, min(x for net, x, _ in nmos_row.stubs if net == "vssa"))

# SMALL CAPACITORS
# Each top plate drops a TopMetal1 tab onto its net's track, carried on from the row channel.
caps_x = runs["vssa"][0] + 2.0
caps_y = max(track_y.values()) + 2.5
small_caps = [("sw", 3.6), ("cp", 3.0), ("dly", 5.5)]    # C2 small, since cp's wiring adds about 33 fF
x = caps_x
for net, width in small_caps:
    small_plate = capacitor(f"{width}u", f"{width}u", x, caps_y)
    tab_x = small_plate.left + 0.82
    box("TopMetal1", small_plate.left, track_y[net] - 0.82, small_plate.left + 1.64, small_plate.top)
    stack(tab_x, track_y[net], 3, 6)
    start = min(xc for name, xc, ty in nmos_row.stubs if name == net and ty == track_y[net])
    horizontal("Metal3", track_y[net], start, tab_x)
    x += width + 2.5
caps_right = x - 2.5

# shared bottom plate, fed from the vssa spine in the row's device band
vssa_y = caps_y + 2.0
box("Metal5", caps_x - 0.6, caps_y - 0.6, caps_right + 0.6, caps_y + 6.1)
box("Metal5", runs["vssa"][0] - 0.31, vssa_y - 0.31, caps_x, vssa_y + 0.31)
stack(runs["vssa"][0], vssa_y, 2, 5)

# INNER NETS
# labelled so that the extracted netlist keeps the names that the benches probe
for net in ["q", "rst", "dly"]:
    x, low, high = runs[net]
    label(net, x, (low + high) / 2)
sw_stub = min(xc for name, xc, _ in nmos_row.stubs if name == "sw")
label("sw", sw_stub, track_y["sw"])

draw.finish(OUT, f", {len(runs)} spines, {len(tracks)} tracks")
