# Types out xschem/ptat_core.sch: python3 xschem/ptat_core_sch.py > xschem/ptat_core.sch
# The schematic is generated, so change the devices here and run it again.
N = "sg13g2_pr/sg13_lv_nmos.sym"
P = "sg13g2_pr/sg13_lv_pmos.sym"
RP = "sg13g2_pr/rppd.sym"
RH = "sg13g2_pr/rhigh.sym"
C = "capa.sym"
NPINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PPINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
RPINS = {"p": (0, -30), "m": (0, 30)}

devices = []  # (sym, x, y, props, nets, note)

def mos(kind, name, x, y, d, g, s, w, l, ng=1, note=""):
    body = "vssa" if kind == "n" else "vdda"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    props = f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X"
    devices.append((N if kind == "n" else P, x, y, props, {"d": d, "g": g, "s": s, "b": body}, note))

def res(sym, name, x, y, p, m, w, l, model, note=""):
    props = f"name={name} w={w} l={l} model={model} body=vssa spiceprefix=X m=1 b=0"
    devices.append((sym, x, y, props, {"p": p, "m": m}, note))

def cap(name, x, y, p, value, note="wire estimate"):
    props = f"name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\""
    devices.append((C, x, y, props, {"p": p, "m": "vssa"}, note))

# power control
mos("n", "MENN", 0, 0, "en_b", "en", "vssa", "0.5u", "0.13u", note="en inverter")
mos("p", "MENP", 0, -160, "en_b", "en", "vdda", "1u", "0.13u")
mos("p", "MPEN", 200, -160, "vsw", "en_b", "vdda", "2u", "0.5u", note="supply cut, L 0.5u for low leakage hot")
mos("p", "MPU", 400, -160, "pb", "en", "vsw", "0.5u", "2u", note="holds mirror off, L 2u: at 0.13u its leak into pb cut iramp 0.45% at ff 85 C")
mos("n", "MGC", 200, 0, "g", "en_b", "vssa", "0.5u", "0.13u", note="common gate to vssa")
mos("n", "MSC", 400, 0, "sense", "en_b", "vssa", "0.5u", "0.13u", note="sense node to vssa")
mos("n", "MAC", 550, 0, "a", "en_b", "vssa", "0.5u", "0.13u", note="level shift input to vssa")

# mirror, with cascodes on the a and iramp legs
x0 = 700
for i, (name, drain, w) in enumerate([("MPB", "pb", "8u"), ("MPA", "ac", "8u"), ("MPR1", "ir", "8u"),
                                      ("MPR2", "ir", "8u"), ("MPI", "ibias", "8u"), ("MPS", "sc", "2u")]):
    note = {"MPB": "unit, L 8u for output resistance", "MPA": "unit", "MPS": "1:4 sense copy",
            "MPR1": "iramp, 2 units", "MPI": "ibias, 1 unit"}.get(name, "")
    mos("p", name, x0 + 200 * i, -160, drain, "pb", "vsw", w, "8u", note=note)
mos("p", "MCA", 900, -90, "a", "pc", "ac", "8u", "8u", note="cascode, MPA V_SD off the supply")
mos("p", "MCR1", 1100, -90, "iramp", "pc", "ir", "8u", "8u", note="iramp cascode, saturated to 0.66 V at slow")
mos("p", "MCR2", 1300, -90, "iramp", "pc", "ir", "8u", "8u")
mos("p", "MCS", 1700, -90, "sense", "pc", "sc", "2u", "8u", note="cascoded, so sense stays low while pc holds the core off")

# cascode bias
mos("p", "MPC", 1900, -160, "pc", "pc", "vsw", "1u", "64u", note="V_SD of the units about 0.15 V at ss -40 C")
chain = ["pc", "b1", "b2", "b3", "vssa"]
for i in range(4):
    mos("n", f"MB{i + 1}", 1900 + 200 * i, 280, chain[i], "g", chain[i + 1], "8u", "2u",
        note="bias sink, I_0/4" if i == 0 else "")

# cascodes and pair
mos("n", "MC2T", 500, 40, "a", "a", "c2", "32u", "2u", note="self-cascode top, W/L 16 times MC2")
mos("n", "MC2", 700, 40, "c2", "a", "d2", "8u", "8u", note="V_GS above 4 U_T, so D2 = D3")
mos("n", "MC3T", 1000, 40, "pb", "a", "c3", "32u", "2u", note="keeps d3 still as pb follows the supply")
mos("n", "MC3", 900, 40, "c3", "a", "d3", "8u", "8u", note="matched to MC2")
mos("n", "M2", 700, 200, "d2", "g", "x", "160u", "2u", ng=20, note="20 units of M1")
mos("n", "M1", 700, 360, "x", "g", "vssa", "8u", "2u", note="unit, W/L 4 for weak inversion")
mos("n", "M3", 900, 200, "d3", "g", "vr", "160u", "2u", ng=20, note="matched to M2")

# resistor: 88% rppd, 12% rhigh
nodes = ["vr"] + [f"r{i}" for i in range(1, 12)] + ["vssa"]
for i in range(10):
    res(RP, f"R{i + 1}", 1200 + 120 * i, 200, nodes[i], nodes[i + 1], "1e-6", "125.3e-6", "rppd",
        note="rppd segment" if i == 0 else "")
for i in range(2):
    res(RH, f"RH{i + 1}", 1200 + 120 * (10 + i), 200, nodes[10 + i], nodes[11 + i], "0.5e-6", "8.2e-6", "rhigh",
        note="rhigh 12% of R, least worst-corner bow" if i == 0 else "")

# level shift
mos("n", "MSF", 1100, -20, "vsw", "a", "g", "0.15u", "40u", note="level shift, long for V_GS")
chain = ["g", "k1", "k2", "k3", "vssa"]
for i in range(4):
    mos("n", f"MK{i + 1}", 1100 + 200 * i, 440, chain[i], "g", chain[i + 1], "8u", "2u",
        note="follower sink, 4 units in series" if i == 0 else "")

# sense stack, biased from the supply so that it pulls sense down whenever the core is off
chain = ["vdda", "sb1", "sb2", "sb3", "sbias"]
for i in range(4):
    mos("p", f"MLK{i + 1}", 2100 + 200 * i, -160, chain[i + 1], "en_b", chain[i], "0.15u", "40u",
        note="leaker, 19 to 67 nA over corners" if i == 0 else "")
mos("n", "MLD", 2900, 0, "sbias", "sbias", "vssa", "8u", "2u", note="unit diode")
chain = ["sense"] + [f"s{i}" for i in range(1, 8)] + ["vssa"]
for i in range(8):
    mos("n", f"MS{i + 1}", 1100 + 200 * i, 600, chain[i], "sbias", chain[i + 1], "8u", "2u",
        note="pull-down, 8 units in series, 3 to 13 nA" if i == 0 else "")

# start-up and ready
mos("n", "MST", 2400, 40, "pb", "startb", "st1", "0.5u", "0.13u", note="start-up, pulls pb")
mos("n", "MST2", 2400, 120, "st1", "startb", "st", "0.5u", "0.13u", note="stacked: one 0.13u device leaked 2 nA from pb at ff 85 C")
mos("n", "MSTC", 2600, 120, "pc", "startb", "st", "0.5u", "0.13u", note="start-up, pulls the cascode gates")
mos("n", "MSTE", 2400, 200, "st", "en", "vssa", "0.5u", "0.13u", note="leg off with en low")
mos("p", "MI1P", 2600, -160, "startb", "sense", "vdda", "1u", "0.13u", note="sense inverter")
mos("n", "MI1N", 2600, 0, "startb", "sense", "vssa", "0.5u", "0.13u")
mos("p", "MI2P", 2800, -160, "ready", "startb", "vdda", "1u", "0.13u", note="ready driver")
mos("n", "MI2N", 2800, 0, "ready", "startb", "vssa", "0.5u", "0.13u")

# wire loads
loads = [("pb", "20f"), ("g", "20f"), ("a", "10f"), ("vr", "20f"),
         ("en", "10f"), ("iramp", "10f"), ("ibias", "10f"), ("ready", "10f"), ("en_b", "10f"), ("vsw", "10f"),
         ("pc", "5f"), ("sense", "5f"), ("startb", "5f"), ("sbias", "2f"), ("st", "2f"),
         ("ac", "0.5f"), ("ir", "0.5f"), ("sc", "0.5f"), ("c2", "0.5f"), ("c3", "0.5f"), ("d2", "0.5f"), ("d3", "0.5f"), ("x", "0.5f"), ("st1", "0.5f")]
loads += [(f"k{i}", "0.5f") for i in range(1, 4)] + [(f"b{i}", "0.5f") for i in range(1, 4)]
loads += [(f"s{i}", "0.5f") for i in range(1, 8)] + [(f"sb{i}", "0.5f") for i in range(1, 4)]
loads += [(f"r{i}", "0.5f") for i in range(1, 12)]
for i, (net, value) in enumerate(loads):
    cap(f"CW{i + 1}", 3000 + 120 * (i % 12), 120 * (i // 12), net, value)

out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label = 0
for sym, x, y, props, nets, note in devices:
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{{props}}}")
    pins = NPINS if sym == N else PPINS if sym == P else RPINS
    for pin, net in nets.items():
        px, py = pins[pin]
        label += 1
        flip = 1 if px > 0 else 0
        out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
    if note:
        out.append(f"T {{{note}}} {x + 40} {y + 36} 0 0 0.2 0.2 {{}}")

for i, (port, sym) in enumerate([("vdda", "iopin"), ("vssa", "iopin"), ("en", "ipin"), ("iramp", "opin"),
                                 ("ibias", "opin"), ("ready", "opin")]):
    out.append(f"C {{{sym}.sym}} -300 {-160 + 40 * i} 0 0 {{name=p{i + 1} lab={port}}}")

out.append("T {Typed out by ptat_core_sch.py. Change the script, not this file.} -300 -300 0 0 0.3 0.3 {}")

print("\n".join(out))
