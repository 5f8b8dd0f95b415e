# Types out the symbols of comparator, osc_ramp and vth_ref: python3 xschem/symbols.py
import sys
from pathlib import Path
def sym(path, left, right):
    rows = max(len(left), len(right))
    height = 40 * rows + 40
    lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             'V {}', 'S {}', 'E {}',
             f'P 4 5 -100 -20 100 -20 100 {height - 20} -100 {height - 20} -100 -20 {{}}']
    body = []
    pins = []
    for side, names in (('left', left), ('right', right)):
        for i, (name, direction) in enumerate(names):
            y = 40 * i + 20
            if side == 'left':
                pins.append((name, direction, -140, y))
                body.append(f'L 4 -140 {y} -100 {y} {{}}')
                body.append(f'T {{{name}}} -90 {y - 6} 0 0 0.2 0.2 {{}}')
            else:
                pins.append((name, direction, 140, y))
                body.append(f'L 4 100 {y} 140 {y} {{}}')
                body.append(f'T {{{name}}} 90 {y - 6} 0 1 0.2 0.2 {{}}')
    return lines, body, pins

def write(path, order, left, right):
    lines, body, pins = sym(path, left, right)
    where = {name: (direction, x, y) for name, direction, x, y in pins}
    for name in order:
        direction, x, y = where[name]
        lines.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}')
    lines += body
    lines.append('T {@symname} -60 -45 0 0 0.25 0.25 {}')
    lines.append('T {@name} -60 -70 0 0 0.25 0.25 {}')
    open(Path(__file__).parent / path, 'w').write('\n'.join(lines) + '\n')

write('comparator.sym', ['vdda', 'vssa', 'en', 'ibias', 'inp', 'inn', 'out'],
      [('vdda', 'inout'), ('vssa', 'inout'), ('en', 'in'), ('ibias', 'inout'), ('inp', 'in'), ('inn', 'in')], [('out', 'out')])
write('osc_ramp.sym', ['vdda', 'vssa', 'en', 'iramp', 'ramp', 'cmp', 'osc'],
      [('vdda', 'inout'), ('vssa', 'inout'), ('en', 'in'), ('iramp', 'inout'), ('cmp', 'in')], [('ramp', 'inout'), ('osc', 'out')])
write('vth_ref.sym', ['vdda', 'vssa', 'en', 'iref', 'vref'],
      [('vdda', 'inout'), ('vssa', 'inout'), ('en', 'in'), ('iref', 'inout')], [('vref', 'out')])
