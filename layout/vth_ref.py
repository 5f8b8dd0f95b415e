# Run as: klayout -zz -r layout/vth_ref.py -rd out=build/gds/vth_ref.gds
# (KLAYOUT_PATH must point at the kit's klayout folder, which registers its SG13_dev PCells)
#
# Floorplan, bottom to top: an NMOS row (MENN, MN, MPD) over a substrate tie strip, the PMOS row
# (MENP) in its n-well, the resistor channel, then the resistor array. C1 sits over the top third
# of the array, so that its Metal5 bottom plate at vssa shields the resistor from above. Nets that
# leave a channel run on Metal2 spines at the right-hand edge, where the ports are pinned.
#
# Matching:
# - R_A is made of the core's own segments (rppd 1 um x 122.3 um, rhigh 0.5 um x 8 um), twice as
#   many, so R_A / R = 2 is set by the count. The twenty rppd segments form a serpentine; the four
#   rhigh sit half-way up, two at each end of it, so that both sections share the array's centroid.
#   A dummy segment with all its terminals on vssa closes each end.
# - The ratio is taken across two cells, since the core's R lies in ptat_core. A gradient over the
#   distance between the two arrays and the random mismatch of the segments both go straight into
#   vref. The models hold no gradient; the 8 mismatch samples at tt on the schematic, with every
#   device's mismatch in them, put vref between 354.3 and 360.7 mV. Placing the two arrays side by
#   side at the level above would take out most of the gradient part, and the random part would
#   stay as it is.
# - RF is one more segment of the same kind, inside the right-hand dummy; it carries no DC current
#   and needs no match.
# - C1 covers every rppd segment over the same third of its length and none of the rhigh.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import GAP, Mos, Row, box, horizontal, label, pcell, spines, stack, substrate_tie, \
    vertical, via1, via2, well_tie  # noqa: E402
import draw  # noqa: E402

OUT = globals().get("out", "build/gds/vth_ref.gds")
layout, top = draw.begin("vth_ref")

SEGMENT_L = 122.3   # rppd segment length, as in the core
RHIGH_L = 8.0       # rhigh segment length, as in the core
PITCH = 2.0         # resistor column pitch, as in the core


# VIA STACKS
def pad(name, x, y):
    """0.4 um square, which meets the 0.144 um2 minimum area where a stack passes through a metal."""
    box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# DEVICES
nmos_row = Row("devices", [
    Mos("MENN", "nmos", "0.5u", "0.13u", ["en_b", "vssa"], "en"),
    Mos("MN", "nmos", "2.4u", "30u", ["vssa", "ctat"], "ctat"),
    # last, so that vref's track is short and has the ctat and vssa tracks between it and en_b's
    Mos("MPD", "nmos", "0.15u", "0.13u", ["vssa", "vref"], "en_b"),
])
pmos_row = Row("inverter", [Mos("MENP", "pmos", "1u", "0.13u", ["vdda", "en_b"], "en")])


# RESISTOR
def resistor_array(x, y):
    """R_A as a serpentine from iref to ctat, RF beside it; returns (stubs, (dummy x, RF x, top end))."""
    segment = pcell("rppd", w="1u", l=f"{SEGMENT_L:g}u", b="0")
    high = pcell("rhigh", w="0.5u", l=f"{RHIGH_L:g}u", b="0")
    high_y = y + SEGMENT_L / 2 - RHIGH_L / 2
    columns = ["D", "H1", "H2"] + [f"P{i}" for i in range(20, 0, -1)] + ["H3", "H4", "RF", "D"]
    ends = {}
    for index, column in enumerate(columns):
        cx = x + index * PITCH
        if column.startswith("H"):
            top.insert(pya.DCellInstArray(high.cell_index(), pya.DTrans(cx + 0.25, high_y)))
            ends[column] = (cx + 0.5, high_y - 0.28, high_y + RHIGH_L + 0.28)
        else:
            top.insert(pya.DCellInstArray(segment.cell_index(), pya.DTrans(cx, y)))
            ends[column if column != "D" else f"D{index}"] = (cx + 0.5, y - 0.28, y + SEGMENT_L + 0.28)
    bottom, top_end = y - 0.28, y + SEGMENT_L + 0.28

    # serpentine jumpers on Metal1, P1 at the right-hand end
    for i in range(1, 20):
        left, right = ends[f"P{i + 1}"], ends[f"P{i}"]
        level = top_end if i % 2 else bottom
        box("Metal1", left[0] - 0.48, level - 0.15, right[0] + 0.48, level + 0.15)

    # P20 up to H2, H2 to H1 over the top, H1 across the array on Metal3 to H4, H4 to H3
    p20, h1, h2, h3, h4 = (ends[key] for key in ("P20", "H1", "H2", "H3", "H4"))
    via1(p20[0], bottom)
    vertical("Metal2", p20[0], bottom, h2[1] - 0.6, 0.3)
    horizontal("Metal2", h2[1] - 0.6, h2[0] - 0.15, p20[0] + 0.15, 0.3)
    vertical("Metal2", h2[0], h2[1] - 0.6, h2[1], 0.3)
    via1(h2[0], h2[1])
    for left, right in ((h1, h2), (h3, h4)):
        box("Metal1", left[0] - 0.23, left[2] - 0.13, right[0] + 0.23, left[2] + 0.13)
    for end in (h1, h4):
        via1(end[0], end[1])
        via2(end[0], end[1])
        pad("Metal2", end[0], end[1])
    horizontal("Metal3", h1[1], h1[0] - 0.145, h4[0] + 0.145, 0.29)

    # iref at the foot of P1 and RF, vref at the head of RF
    p1, rf = ends["P1"], ends["RF"]
    box("Metal1", p1[0] - 0.48, bottom - 0.15, rf[0] + 0.48, bottom + 0.15)
    via1(p1[0], bottom)
    via1(rf[0], top_end)
    pad("Metal2", rf[0], top_end)

    # ctat from the foot of H3, vssa at both ends of each dummy
    via1(h3[0], h3[1])
    stubs = [("iref", p1[0], bottom), ("ctat", h3[0], h3[1])]
    for key in ("D0", f"D{len(columns) - 1}"):
        xc = ends[key][0]
        via1(xc, bottom)
        via1(xc, top_end)
        vertical("Metal2", xc, bottom, top_end, 0.3)
        stubs.append(("vssa", xc, bottom))
    return stubs, (ends["D0"][0], rf[0], top_end)


# ASSEMBLY
x0 = 0.0
y = 0.0
tie_strips = [("vssa", y + 0.4)]
y = nmos_row.place(x0, y + 1.2) + 0.2

nwell_bottom = y + 2.5
y += 3.5
tie_strips.append(("vdda", y + 0.4))
y = pmos_row.place(x0, y + 1.2) + 0.2
nwell_top = y + 0.5

# resistor channel, then the array
channel = {"vssa": y + 1.0, "ctat": y + 1.55, "iref": y + 2.1}
stubs, (dummy_x, rf_x, rf_y) = resistor_array(x0, y + 4.0)
tracks = []
for net, xc, y_from in stubs:
    vertical("Metal2", xc, channel[net], y_from)
    via2(xc, channel[net])
    tracks.append((net, channel[net], [xc]))
for row in (nmos_row, pmos_row):
    tracks.extend(row.tracks())

SPINE_X = max(rf_x + 3.0, nmos_row.right + 2.0)
substrate_tie(x0 - 1.0, nmos_row.right - GAP, tie_strips[0][1])
well_tie(x0 - 1.0, pmos_row.right - GAP, tie_strips[1][1])
box("NWell", x0 - 2.0, nwell_bottom, pmos_row.right + 1.0, nwell_top)
for row, (_, ty) in zip((nmos_row, pmos_row), tie_strips):
    box("Metal1", row.right - GAP, ty - 0.25, SPINE_X - 3.0, ty + 0.25)

# C1 over the top third of the array, centred on the rppd columns (MIM 41 um square, Metal5 plate
# 0.6 um beyond it). vref leaves the top plate on TopMetal1 for a stack on the head of RF. The
# plate's TopMetal1 ends 40.66 um up the PCell, so the PCell is set to end it 1.16 um above that
# stack, and the 1.64 um lead lies wholly on the plate.
C1_W = 41.0
c1_x = x0 + 3 * PITCH + (20 * PITCH - 1.0) / 2 - C1_W / 2
c1_y = rf_y + 1.16 - 40.66
capacitor = pcell("cmim", w="41u", l="41u")
top.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(c1_x, c1_y)))
stack(rf_x, rf_y, 2, 6)
box("TopMetal1", c1_x + 40.0, rf_y - 0.82, rf_x + 0.82, rf_y + 0.82)
tracks.append(("vref", rf_y, [rf_x]))

# the bottom plate to vssa on the left-hand dummy's Metal2 line
tab_y = c1_y + C1_W / 2
box("Metal5", dummy_x - 0.5, tab_y - 0.5, c1_x, tab_y + 0.5)
stack(dummy_x, tab_y, 2, 5)

# SPINES
# vref runs outermost, away from en and en_b, with vssa between it and iref
PORTS = ["vdda", "vssa", "en", "iref", "vref"]
cell_top = c1_y + C1_W + 2.0
runs = spines(tracks, tie_strips, PORTS, SPINE_X, cell_top, outermost=["iref", "vssa", "vref"])

for net in ["ctat", "en_b"]:
    x, low, high = runs[net]
    label(net, x, (low + high) / 2)

draw.finish(OUT, f", {len(runs)} spines, {len(tracks)} tracks")
