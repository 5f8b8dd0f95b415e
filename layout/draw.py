# Placement helpers shared by the drawing scripts of the leaf cells (layout/ptat_core.py,
# layout/comparator.py, layout/osc_ramp.py, layout/vth_ref.py). A script calls begin() once,
# places the kit's PCells one at a time with Mos and Row or pcell(), draws its own wiring with
# box(), via1(), via2(), vertical() and horizontal(), joins its channels with spines() and writes
# the cell with finish().
#
# The pattern: devices stand in rows; each row has a channel of Metal3 tracks below it (drains and
# sources, through Metal2 stubs from Metal1 pads under the devices) and one above it (gates). A
# net that leaves a channel, or is a port, runs on a vertical Metal2 spine at the right-hand edge,
# and each port is pinned at the top of its spine.

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
}

TRACK = 0.55     # Metal3 track pitch in a channel
SPINE = 0.8      # Metal2 spine pitch
GAP = 1.0        # between devices in a row

layout = None
top = None
layer = {}
pcells = {}


def begin(name):
    """A new layout with one top cell; returns (layout, top)."""
    global layout, top
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer.clear()
    layer.update({key: layout.layer(*number) for key, number in LAYERS.items()})
    pcells.clear()
    return layout, top


def finish(out, note=""):
    layout.write(out)
    print(f"{out}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um{note}")


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def vertical(name, x, y0, y1, width=0.24):
    box(name, x - width / 2, y0, x + width / 2, y1)


def horizontal(name, y, x0, x1, width=0.24):
    box(name, x0, y - width / 2, x1, y + width / 2)


def label(net, x, y, pin=False):
    """A Metal2 text on net at (x, y); with pin, also a 1 um pin box below it (a port)."""
    if pin:
        box("Metal2.pin", x - 0.15, y - 0.5, x + 0.15, y + 0.5)
    top.shapes(layer["Metal2.text"]).insert(pya.DText(net, pya.DTrans(x, y)))


# VIA STACKS
def via(name, lower, upper, x, y, size, pad):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal, half in ((lower, pad[0] / 2), (upper, pad[1] / 2)):
        box(metal, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    """Vias from Metal<low> up to Metal<high> (6 is TopMetal1) at (x, y); pads meet the
    minimum area of the inner metals."""
    steps = {
        2: ("Via2", "Metal2", "Metal3", 0.19, (0.38, 0.38)),
        3: ("Via3", "Metal3", "Metal4", 0.19, (0.38, 0.38)),
        4: ("Via4", "Metal4", "Metal5", 0.19, (0.38, 0.62)),
        5: ("TopVia1", "Metal5", "TopMetal1", 0.42, (0.62, 1.64)),
    }
    for level in range(low, high):
        via(steps[level][0], *steps[level][1:3], x, y, *steps[level][3:])


# PCELLS
def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            # not SystemExit, which klayout -zz ends with code 0 and no message
            raise RuntimeError(f"no PCell {kind}: is KLAYOUT_PATH set to the kit's klayout folder?")
        pcells[key] = cell
    return pcells[key]


def shapes_of(cell, name, dx, dy):
    found = set()
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        shape_box = iterator.shape().dbbox().transformed(iterator.dtrans()).moved(dx, dy)
        found.add((round(shape_box.left, 3), round(shape_box.bottom, 3),
                   round(shape_box.right, 3), round(shape_box.top, 3)))
        iterator.next()
    return sorted(found)


class Mos:
    """One PCell transistor; nets are its diffusion stripes left to right, then its gate.
    lift raises it above the row's active bottom line."""

    def __init__(self, name, kind, w, l, stripes, gate, ng=1, lift=0.0):
        self.name, self.kind, self.stripes, self.gate, self.lift = name, kind, stripes, gate, lift
        self.cell = pcell(kind, w=w, l=l, ng=str(ng))
        bbox = self.cell.dbbox()
        self.left, self.right = bbox.left, bbox.right
        assert len(stripes) == ng + 1, name

    def place(self, x, y):
        y += self.lift
        dx = x - self.left
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(dx, y)))
        metal = [b for b in shapes_of(self.cell, "Metal1", dx, y) if b[3] - b[1] > 0.2]
        self.stripe_boxes = sorted({(b[0], b[1], b[2], b[3]) for b in metal})[:len(self.stripes)]
        active = shapes_of(self.cell, "Activ", dx, y)
        self.active_top = max(b[3] for b in active)
        self.active_bottom = min(b[1] for b in active)
        self.fingers = shapes_of(self.cell, "GatPoly", dx, y)
        return x + (self.right - self.left)


def dummy(kind, rail, w="8u", l="2u"):
    return Mos("dummy", kind, w, l, [rail, rail], rail)


# ROWS
class Row:
    """Devices side by side, aligned on their active bottoms, with a channel below and above,
    whose tracks lie track apart."""

    def __init__(self, name, devices, track=TRACK):
        self.name, self.devices, self.track = name, devices, track
        self.bottom_nets = list(dict.fromkeys(n for d in devices for n in d.stripes))
        self.gate_runs = []
        for device in devices:
            run = self.gate_runs[-1] if self.gate_runs else None
            if run and run[0].gate == device.gate and run[0].cell.dbbox().height() == device.cell.dbbox().height():
                run.append(device)
            else:
                self.gate_runs.append([device])
        self.top_nets = list(dict.fromkeys(run[0].gate for run in self.gate_runs))

    def width(self):
        return sum(d.right - d.left + GAP for d in self.devices) - GAP

    def place(self, x, y):
        """Place with the bottom channel starting at y; returns the row's top edge."""
        self.bottom_tracks = {net: y + 0.4 + i * self.track for i, net in enumerate(reversed(self.bottom_nets))}
        device_y = y + len(self.bottom_nets) * self.track + 2.2
        cursor = x
        for device in self.devices:
            cursor = device.place(cursor, device_y) + GAP
        self.right = cursor
        highest = max(d.active_top for d in self.devices) + 1.0
        self.top_tracks = {net: highest + 0.3 + i * self.track for i, net in enumerate(self.top_nets)}
        self.stubs = []

        # source and drain pads, staggered so that close stripes keep Metal1 space
        for device in self.devices:
            for index, (stripe, net) in enumerate(zip(device.stripe_boxes, device.stripes)):
                xc = (stripe[0] + stripe[2]) / 2
                yc = device.active_bottom - 0.55 - 0.7 * (index % 2)
                box("Metal1", stripe[0], yc, stripe[2], stripe[1] + 0.2)
                via1(xc, yc)
                track = self.bottom_tracks[net]
                vertical("Metal2", xc, track, yc)
                via2(xc, track)
                self.stubs.append((net, xc, track))

        # gate contacts, one Metal1 bar for each run of devices on the same gate
        for run in self.gate_runs:
            bar_y = run[0].active_top + 0.45
            xs = []
            for device in run:
                for finger in device.fingers:
                    xs.extend(gate_contacts(finger, device.active_top))
            box("Metal1", min(xs) - 0.13, bar_y - 0.2, max(xs) + 0.13, bar_y + 0.2)
            net = run[0].gate
            track = self.top_tracks[net]
            via1(xs[0], bar_y)
            vertical("Metal2", xs[0], bar_y, track)
            via2(xs[0], track)
            self.stubs.append((net, xs[0], track))
        return max(self.top_tracks.values()) + 0.6

    def tracks(self):
        """The row's channel tracks as (net, y, [stub x])."""
        by_net = {}
        for net, xc, ty in self.stubs:
            by_net.setdefault((net, ty), []).append(xc)
        return [(net, ty, xs) for (net, ty), xs in by_net.items()]


def gate_contacts(finger, active_top):
    """Poly extension above the active with up to four contacts; returns their x centres."""
    x0, _, x1, _ = finger
    length = x1 - x0
    count = max(1, min(4, int((length - 0.14 + 0.18) / 0.34)))
    span = count * 0.34 - 0.18
    first = (x0 + x1) / 2 - span / 2 + 0.08
    centres = [first + i * 0.34 for i in range(count)]
    pad_half = max(length, 0.30) / 2
    middle = (x0 + x1) / 2
    box("GatPoly", x0, active_top, x1, active_top + 0.30)
    box("GatPoly", middle - pad_half, active_top + 0.30, middle + pad_half, active_top + 0.60)
    for xc in centres:
        box("Cont", xc - 0.08, active_top + 0.37, xc + 0.08, active_top + 0.53)
    return centres


# TIES
def substrate_tie(x0, x1, y):
    """P+ strip on Metal1, 0.6 um high, centred on y."""
    box("Activ", x0, y - 0.3, x1, y + 0.3)
    box("pSD", x0 - 0.1, y - 0.4, x1 + 0.1, y + 0.4)
    box("Metal1", x0, y - 0.25, x1, y + 0.25)
    contact_row(x0, x1, y)


def well_tie(x0, x1, y):
    """N+ strip inside an n-well on Metal1."""
    box("Activ", x0, y - 0.3, x1, y + 0.3)
    box("Metal1", x0, y - 0.25, x1, y + 0.25)
    contact_row(x0, x1, y)


def contact_row(x0, x1, y):
    x = x0 + 0.15
    while x + 0.31 <= x1:
        box("Cont", x, y - 0.08, x + 0.16, y + 0.08)
        x += 0.5


# SPINES
def spines(tracks, tie_strips, ports, x_start, cell_top, outermost=(), blocked=()):
    """Join the channels: one Metal2 spine, SPINE apart from x_start on, for each net that has
    tracks at more than one height or is a port, and for each tie strip's net; the nets in
    outermost come last, and no spine comes within a pitch of an x in blocked. Each track runs on
    Metal3 from its stubs to its spine, each tie strip on Metal1, and each port's spine up to
    cell_top, where it is pinned and labelled. tracks are (net, y, [stub x]), tie_strips (net, y).
    Returns {net: (x, lowest y, highest y)}."""
    channels_of = {}
    for net, ty, _ in tracks:
        channels_of.setdefault(net, set()).add(ty)
    spine_nets = sorted(n for n in channels_of if len(channels_of[n]) > 1 or n in ports)
    for net, _ in tie_strips:
        if net not in spine_nets:
            spine_nets.append(net)
    for net in outermost:
        spine_nets.remove(net)
        spine_nets.append(net)

    spine_x = {}
    slot = 0
    for net in spine_nets:
        while any(abs(x_start + slot * SPINE - xc) < SPINE for xc in blocked):
            slot += 1
        spine_x[net] = x_start + slot * SPINE
        slot += 1

    for net, ty, xs in tracks:
        ends = xs + [spine_x[net]] if net in spine_x else xs
        x0, x1 = min(ends), max(ends)
        if x1 - x0 < 1.0:
            x1 = x0 + 1.0
        horizontal("Metal3", ty, x0 - 0.145, x1 + 0.145)
        if net in spine_x:
            via2(spine_x[net], ty)

    heights = {}
    for net, ty, _ in tracks:
        heights.setdefault(net, []).append(ty)
    for net, ty in tie_strips:
        box("Metal1", x_start - 3.0, ty - 0.25, spine_x[net] + 0.2, ty + 0.25)
        via1(spine_x[net], ty)
        heights.setdefault(net, []).append(ty)

    runs = {}
    for net in spine_nets:
        low, high = min(heights[net]), max(heights[net])
        if net in ports:
            high = cell_top
        vertical("Metal2", spine_x[net], low - 0.145, high, 0.3)
        runs[net] = (spine_x[net], low, high)
    for net in ports:
        label(net, spine_x[net], cell_top - 0.5, pin=True)
    return runs
