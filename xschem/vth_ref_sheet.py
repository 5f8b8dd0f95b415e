# Types out the vth_ref sheet: python3 xschem/vth_ref_sheet.py
# The resistor is a regular chain of the core's own segments, so it is typed out by the loop below;
# the rest of the sheet is listed as drawn.
from pathlib import Path

RPPD = "w=1e-6 l=122.3e-6 model=rppd body=vssa spiceprefix=X m=1 b=0"
RHIGH = "w=0.5e-6 l=8.0e-6 model=rhigh body=vssa spiceprefix=X m=1 b=0"
PITCH = 80

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def wire(x0, y0, x1, y1):
    lines.append(f"N {x0} {y0} {x1} {y1} {{}}")


def part(symbol, x, y, attributes, flip=0):
    lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{attributes}}}")


def text(words, x, y, size=0.2):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


# RAILS AND PORTS
wire(-400, -700, 200, -700)
wire(-400, 700, 1200, 700)
part("iopin.sym", -400, -700, "name=p_vdda lab=vdda")
part("iopin.sym", -400, 700, "name=p_vssa lab=vssa")
part("ipin.sym", -400, -230, "name=p_en lab=en")
part("iopin.sym", -400, -500, "name=p_iref lab=iref")
part("opin.sym", 1300, -300, "name=p_vref lab=vref")

# ENABLE INVERTER
part("sg13g2_pr/sg13_lv_pmos.sym", -200, -300, "name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X")
part("sg13g2_pr/sg13_lv_nmos.sym", -200, -160, "name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X")
part("lab_pin.sym", -180, -300, "name=l1 sig_type=std_logic lab=vdda", flip=1)
part("lab_pin.sym", -180, -160, "name=l2 sig_type=std_logic lab=vssa", flip=1)
wire(-180, -700, -180, -330)
wire(-180, -270, -180, -230)
wire(-180, -230, -180, -190)
wire(-180, -130, -180, 700)
wire(-400, -230, -240, -230)
wire(-240, -300, -240, -230)
wire(-240, -230, -240, -160)
wire(-220, -300, -240, -300)
wire(-220, -160, -240, -160)
wire(-180, -230, -100, -230)
wire(-100, -230, -100, -650)
wire(-100, -650, 1400, -650)
wire(1400, -650, 1400, 100)
wire(1400, 100, 1240, 100)
part("lab_wire.sym", -130, -230, "name=l3 sig_type=std_logic lab=en_b")

# IREF INTO THE TOP OF THE CHAIN
wire(-400, -500, 200, -500)
wire(200, -620, 200, -500)
wire(200, -500, 200, -460)

# RESISTOR
# Down the first column, then up the second, then over to the diode
segments = [("rppd", RPPD)] * 20 + [("rhigh", RHIGH)] * 4
for index, (model, attributes) in enumerate(segments):
    name = f"R{index + 1}" if model == "rppd" else f"RH{index - 19}"
    if index < 12:
        x, y = 200, -430 + PITCH * index
        if index < 11:
            wire(x, y + 30, x, y + PITCH - 30)
    else:
        x, y = 400, -430 + PITCH * (23 - index)
        if index < 23:
            wire(x, y - 30, x, y - PITCH + 30)
    part(f"sg13g2_pr/{model}.sym", x, y, f"name={name} {attributes}")
wire(200, 480, 200, 520)
wire(200, 520, 400, 520)
wire(400, 520, 400, 480)
wire(400, -460, 400, -560)
wire(400, -560, 620, -560)

# CTAT DIODE
part("sg13g2_pr/sg13_lv_nmos.sym", 600, 500, "name=MN l=30u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X")
part("lab_pin.sym", 620, 500, "name=l4 sig_type=std_logic lab=vssa", flip=1)
part("lab_wire.sym", 620, 300, "name=l5 sig_type=std_logic lab=ctat")
wire(620, -560, 620, 440)
wire(620, 440, 620, 470)
wire(620, 530, 620, 700)
wire(580, 500, 540, 500)
wire(540, 500, 540, 440)
wire(540, 440, 620, 440)

# OUTPUT FILTER AND CAPACITOR
wire(200, -620, 800, -620)
wire(800, -620, 800, -460)
part("sg13g2_pr/rppd.sym", 800, -430, f"name=RF {RPPD}")
wire(800, -400, 800, -300)
wire(800, -300, 1000, -300)
wire(1000, -300, 1200, -300)
wire(1200, -300, 1300, -300)
wire(1000, -300, 1000, -230)
part("sg13g2_pr/cap_cmim.sym", 1000, -200, "name=C1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X")
wire(1000, -170, 1000, 700)

# POWER-DOWN PULL-DOWN
part("sg13g2_pr/sg13_lv_nmos.sym", 1220, 100, "name=MPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X", flip=1)
part("lab_pin.sym", 1200, 100, "name=l6 sig_type=std_logic lab=vssa")
wire(1200, 70, 1200, -300)
wire(1200, 130, 1200, 700)

# NOTES
text("vth_ref: threshold reference, V_GS of MN plus iref across R_A = 2 R of the core", -400, -860, 0.4)
text("en inverter", -160, -360)
text("R_A: 20 rppd segments of 1 um x 122.3 um and 4 rhigh of 0.5 um x 8 um,", 240, -800)
text("twice the core's resistor in the same mix, so that iref R_A is 2 V_PTAT and its TC cancels", 240, -770)
text("MN: W/L 0.08 sets the inversion level that flattens vref at 0.35 V;", 660, 420)
text("L 30u halves the process spread of a 10u device and keeps V_DS above 7 U_T", 660, 450)
text("RF: no DC current, so vref equals the top of the chain", 840, -450)
text("C1 2.5 pF: a larger one takes less of the comparator's kick but settles too slowly at slow", 1040, -220)
text("vref to vssa with en low; narrow, as a 0.5u device leaked enough at ff 85 C", 1260, 40)
text("to bend vref down by 0.35 mV, and a stack of two left a floating node", 1260, 70)
Path(__file__).with_name("vth_ref.sch").write_text("\n".join(lines) + "\n")
