# Run as: klayout -zz -r layout/ptat_core.py -rd out=build/gds/ptat_core.gds
# (KLAYOUT_PATH must point at the kit's klayout folder, which registers its SG13_dev PCells)
#
# Floorplan, bottom to top: the resistor array on the left, NMOS rows with a substrate tie
# strip under each, then the PMOS rows in two n-wells (vdda, then vsw with the bias row under the
# two mirror rows). Every row has a wiring channel of Metal3 tracks below it (drains and
# sources, via Metal2 stubs from pads under the devices) and one above it (gates). Nets that
# leave a channel run on Metal2 spines at the right-hand edge.
#
# Matching patterns:
# - Composite pair: 41 units of 6 um / 2 um in three rows. The middle row has M1 at its centre
#   and the whole array has 180-degree symmetry about M1, so the centroids of M1, M2 and M3
#   fall on one point and a linear gradient in any direction cancels in V_PTAT.
# - PMOS mirror: each 16 um unit is drawn as two 8 um halves in two rows, again point-symmetric
#   (A B R F I R over R I F R B A), so that MPA, MPB, the ramp pair, MPF and MPI share one
#   centroid. MPF, a half unit, is two 4 um halves, centred on the rows' 8 um height.
# - Resistor: ten rppd segments in a row, chained in a serpentine; the two rhigh segments sit
#   at its ends, half-way up, so that both sections share the array's centroid.
# - Every row ends in a dummy device or segment with all its terminals on its rail.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import GAP, Mos, Row, box, dummy, horizontal, label, pcell, spines, substrate_tie, \
    vertical, via1, via2, well_tie  # noqa: E402
import draw  # noqa: E402

OUT = globals().get("out", "build/gds/ptat_core.gds")
layout, top = draw.begin("ptat_core")

PAIR_W = "6u"    # unit of M1, M2, M3 and the sinks on g
RHIGH_L = 8.0    # length of each rhigh segment


# DEVICES
def nunit(name, left, gate, right, w="8u"):
    return Mos(name, "nmos", w, "2u", [left, right], gate)


def composite_row(pattern):
    nets = {"1": ("vssa", "x"), "2": ("x", "d2"), "3": ("vr", "d3")}
    devices = [dummy("nmos", "vssa", PAIR_W)]
    for index, unit in enumerate(pattern):
        devices.append(nunit(f"M{unit}.{index}", nets[unit][0], "g", nets[unit][1], PAIR_W))
    devices.append(dummy("nmos", "vssa", PAIR_W))
    return Row("composite", devices)


def mirror_row(pattern):
    nets = {"A": "a", "B": "pb", "R": "ir", "F": "iref", "I": "ibias"}
    devices = [dummy("pmos", "vsw", "8u", "16u")]
    for unit in pattern:
        # F is half a unit: 4 um wide, centred on the others so that the rows stay point-symmetric
        w, lift = ("4u", 2.0) if unit == "F" else ("8u", 0.0)
        devices.append(Mos("MP" + unit, "pmos", w, "16u", ["vsw", nets[unit]], "pb", lift=lift))
    devices.append(dummy("pmos", "vsw", "8u", "16u"))
    return Row("mirror", devices)


# Rows are listed bottom to top. The start-up and ready devices sit at the right-hand ends of
# their rows, next to the spines, to keep the sense and pb wiring short: the sense node is
# pulled down by a current of a few nA, so its capacitance sets the dead-core restart time.
nmos_rows = [
    composite_row("32323232323232"),
    composite_row("2323231323232"),
    composite_row("23232323232323"),
    Row("cascodes", [
        dummy("nmos", "vssa"),
        Mos("MC2T", "nmos", "64u", "2u", ["c2", "a"] * 4 + ["c2"], "a", ng=8),
        Mos("MC2", "nmos", "8u", "8u", ["d2", "c2"], "a"),
        Mos("MC3", "nmos", "8u", "8u", ["d3", "c3"], "a"),
        Mos("MC3T", "nmos", "64u", "2u", ["c3", "pb"] * 4 + ["c3"], "a", ng=8),
        dummy("nmos", "vssa"),
    ]),
    Row("stacks", [dummy("nmos", "vssa")]
        + [nunit(f"MK{i}", f"k{i}" if i < 4 else "vssa", "g", "g" if i == 1 else f"k{i - 1}", PAIR_W) for i in range(1, 5)]
        + [nunit(f"MB{i}", f"b{i}" if i < 4 else "vssa", "g", "pc" if i == 1 else f"b{i - 1}", PAIR_W) for i in range(1, 5)]
        + [nunit("MLD", "vssa", "sbias", "sbias")]
        + [nunit(f"MS{i}", f"s{i}" if i < 8 else "vssa", "sbias", "sense" if i == 1 else f"s{i - 1}") for i in range(8, 0, -1)]
        + [dummy("nmos", "vssa")]),
    Row("switches", [
        Mos("MSF", "nmos", "0.15u", "40u", ["g", "vsw"], "a"),
        Mos("MENN", "nmos", "0.5u", "0.13u", ["vssa", "en_b"], "en"),
        Mos("MI2N", "nmos", "0.5u", "0.13u", ["vssa", "ready"], "startb"),
        Mos("MSTE", "nmos", "0.5u", "0.13u", ["vssa", "st"], "en"),
        Mos("MST2", "nmos", "0.5u", "0.13u", ["st", "st1"], "startb"),
        Mos("MST", "nmos", "0.5u", "0.13u", ["st1", "pb"], "startb"),
        Mos("MAC", "nmos", "0.5u", "0.13u", ["vssa", "a"], "en_b"),
        Mos("MGC", "nmos", "0.5u", "0.13u", ["vssa", "g"], "en_b"),
        Mos("MI1N", "nmos", "0.5u", "0.13u", ["vssa", "startb"], "sense"),
        Mos("MSC", "nmos", "0.5u", "0.13u", ["vssa", "sense"], "en_b"),
    ]),
]

vdda_rows = [
    Row("supply", [
        Mos("MPEN", "pmos", "2u", "0.5u", ["vdda", "vsw"], "en_b"),
        Mos("MENP", "pmos", "1u", "0.13u", ["vdda", "en_b"], "en"),
        Mos("MI2P", "pmos", "1u", "0.13u", ["vdda", "ready"], "startb"),
        Mos("MI1P", "pmos", "1u", "0.13u", ["vdda", "startb"], "sense"),
    ]),
    # the 160 um leaker runs on under the spines, so that they stay close to the other rows
    Row("leaker", [Mos("MLK1", "pmos", "0.15u", "160u", ["vdda", "sbias"], "en_b")]),
]

vsw_rows = [
    Row("bias", [
        Mos("MPC", "pmos", "1u", "64u", ["vsw", "pc"], "pc"),
        Mos("MCR1", "pmos", "8u", "8u", ["ir", "iramp"], "pc"),
        Mos("MCR2", "pmos", "8u", "8u", ["ir", "iramp"], "pc"),
        Mos("MPU", "pmos", "0.5u", "2u", ["vsw", "pb"], "en"),
        Mos("MPS", "pmos", "4u", "16u", ["vsw", "sense"], "pb"),
    ]),
    mirror_row("ABRFIR"),
    mirror_row("RIFRBA"),
]


# RESISTOR
def resistor_array(x, y):
    """Ten rppd segments in a serpentine from vr to r10, rhigh at both ends, dummies outside."""
    stubs = []
    segment = pcell("rppd", w="1u", l="122.3u", b="0")
    high = pcell("rhigh", w="0.5u", l=f"{RHIGH_L:g}u", b="0")
    pitch = 2.0
    length = 122.3
    high_y = y + length / 2 - RHIGH_L / 2
    columns = ["D", "H1"] + [f"P{i}" for i in range(1, 11)] + ["H2", "D"]
    ends = {}
    for index, column in enumerate(columns):
        cx = x + index * pitch
        if column.startswith("H"):
            top.insert(pya.DCellInstArray(high.cell_index(), pya.DTrans(cx + 0.25, high_y)))
            ends[column] = (cx + 0.5, high_y - 0.28, high_y + RHIGH_L + 0.28)
        else:
            top.insert(pya.DCellInstArray(segment.cell_index(), pya.DTrans(cx, y)))
            ends[column + str(index)] = (cx + 0.5, y - 0.28, y + length + 0.28)
    bottom, top_end = y - 0.28, y + length + 0.28

    # serpentine jumpers on Metal1
    for i in range(1, 10):
        left, right = ends[f"P{i}{i + 1}"], ends[f"P{i + 1}{i + 2}"]
        level = top_end if i % 2 else bottom
        box("Metal1", left[0] - 0.48, level - 0.15, right[0] + 0.48, level + 0.15)

    # r10 from P10 up to H2, r11 across the top of the rhigh pair
    p10, h1, h2 = ends["P1011"], ends["H1"], ends["H2"]
    via1(p10[0], bottom)
    vertical("Metal2", p10[0], bottom, h2[1] - 0.6, 0.3)
    horizontal("Metal2", h2[1] - 0.6, p10[0] - 0.15, h2[0] + 0.15, 0.3)
    vertical("Metal2", h2[0], h2[1] - 0.6, h2[1], 0.3)
    via1(h2[0], h2[1])
    via1(h2[0], h2[2])
    via1(h1[0], h1[2])
    vertical("Metal2", h2[0], h2[2], h2[2] + 0.6, 0.3)
    vertical("Metal2", h1[0], h1[2], h1[2] + 0.6, 0.3)
    horizontal("Metal2", h2[2] + 0.6, h1[0] - 0.15, h2[0] + 0.15, 0.3)

    # terminals to the channel: vr at P1, vssa at H1 and at both ends of each dummy
    via1(ends["P12"][0], bottom)
    stubs.append(("vr", ends["P12"][0], bottom))
    via1(h1[0], h1[1])
    stubs.append(("vssa", h1[0], h1[1]))
    for key in ("D0", "D13"):
        xc = ends[key][0]
        via1(xc, bottom)
        via1(xc, top_end)
        vertical("Metal2", xc, bottom, top_end, 0.3)
        stubs.append(("vssa", xc, bottom))
    return stubs, x + len(columns) * pitch, top_end + 1.0


# ASSEMBLY
RESISTOR_X = 0.0
ROWS_X = 32.0
y = 0.0

# resistor channel, then the array
resistor_stubs, _, resistor_top = resistor_array(RESISTOR_X, 4.0)
channel = {"vr": 1.2, "vssa": 0.6}
tracks = []       # (net, y, x0, x1)
for net, xc, y_from in resistor_stubs:
    vertical("Metal2", xc, channel[net], y_from)
    via2(xc, channel[net])
    tracks.append((net, channel[net], [xc]))

rows = nmos_rows + vdda_rows + vsw_rows
centre = ROWS_X + max(row.width() + GAP for row in nmos_rows) / 2
tie_strips = []   # (net, y, x0, x1)
y = 2.0
for row in nmos_rows:
    tie_strips.append(("vssa", y + 0.4))
    start = centre - row.width() / 2 if row.name == "composite" else ROWS_X
    y = row.place(start, y + 1.2) + 0.2

nwell_vdda = [y + 2.5]
y += 3.5
for row in vdda_rows:
    tie_strips.append(("vdda", y + 0.4))
    y = row.place(ROWS_X, y + 1.2) + 0.2
nwell_vdda.append(y + 0.5)

nwell_vsw = [y + 3.5]
y += 4.5
for row in vsw_rows:
    tie_strips.append(("vsw", y + 0.4))
    y = row.place(ROWS_X, y + 1.2) + 0.2
nwell_vsw.append(y + 0.5)

rows_right = max(row.right for row in rows if row.name != "leaker")
for net, ty in tie_strips:
    if net == "vssa":
        substrate_tie(ROWS_X - 1.0, rows_right, ty)
    elif net == "vdda":
        well_tie(ROWS_X - 1.0, max(row.right for row in vdda_rows) - GAP, ty)
    else:
        well_tie(ROWS_X - 1.0, rows_right, ty)
box("NWell", ROWS_X - 2.0, nwell_vsw[0], rows_right + 1.0, nwell_vsw[1])
box("NWell", ROWS_X - 2.0, nwell_vdda[0], max(row.right for row in vdda_rows) + 1.0, nwell_vdda[1])

# channel tracks: one for each net on each side of each row
for row in rows:
    tracks.extend(row.tracks())

# SPINES
# iref runs outermost, beyond the rails, because the ramp swings iramp by 0.35 V each period and a
# few fF from it into iref's 1 MOhm node moved the threshold by 0.26%. The leaker's drain stub
# stands among the spines, so no spine comes within a pitch of it.
PORTS = ["vdda", "vssa", "en", "iramp", "ibias", "iref", "ready"]
blocked = [xc for row in rows for _, xc, _ in row.stubs if xc > rows_right]
runs = spines(tracks, tie_strips, PORTS, rows_right + 3.0, y + 1.0, outermost=["iref"], blocked=blocked)

# inner nets that the benches probe, labelled so that a changed layout keeps their names
for net in ["vr", "x", "d2", "g", "a", "pb", "vsw", "sense"]:
    x, low, high = runs[net]
    label(net, x, (low + high) / 2)

draw.finish(OUT, f", {len(runs)} spines, {len(tracks)} tracks")
