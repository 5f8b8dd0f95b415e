# Drawing aid for the comparator and osc_ramp schematics, which are typed out by comparator_sch.py
# and osc_ramp_sch.py
import sys

class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.pins = 0
    def label(self, x, y, net, right):
        self.pins += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.pins} sig_type=std_logic lab={net}}}')
    def mos(self, kind, name, x, y, d, g, s, w, l, note, b=None):
        b = b or ('vssa' if kind == 'n' else 'vdda')
        model = f'sg13_lv_{kind}mos'
        self.lines.append(f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X}}')
        top, bottom = (d, s) if kind == 'n' else (s, d)
        self.label(x + 20, y - 30, top, True)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, b, True)
        if note:
            self.lines.append(f'T {{{note}}} {x + 80} {y - 20} 0 0 0.2 0.2 {{}}')
    def cmim(self, name, x, y, top, bottom, w, note):
        self.lines.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={w} m=1 spiceprefix=X}}')
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        if note:
            self.lines.append(f'T {{{note}}} {x + 60} {y + 10} 0 0 0.2 0.2 {{}}')
    def wire(self, name, x, y, net, value):
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device="wire estimate"}}')
        self.label(x, y - 30, net, True)
        self.label(x, y + 30, 'vssa', True)
        self.lines.append(f'T {{wire estimate}} {x + 60} {y + 10} 0 0 0.2 0.2 {{}}')
    def port(self, sym, net, x, y):
        self.lines.append(f'C {{{sym}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}')
    def text(self, words, x, y, size=0.3):
        self.lines.append(f'T {{{words}}} {x} {y} 0 0 {size} {size} {{}}')
    def write(self, script):
        self.text(f'Typed out by {script}. Change the script, not this file.', -500, -600)
        print('\n'.join(self.lines))
