# Types out xschem/comparator.sch: python3 xschem/comparator_sch.py > xschem/comparator.sch

from sheet import Sheet
s = Sheet()
for i, (sym, net) in enumerate([('iopin', 'vdda'), ('iopin', 'vssa'), ('ipin', 'en'), ('iopin', 'ibias'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out')]):
    s.port(sym, net, -400, -400 + 40 * i)

s.text('ENABLE', -400, -560)
s.mos('p', 'M20', -300, -100, 'enb', 'en', 'vdda', '0.3u', '0.13u', None)
s.mos('n', 'M19', -300, 100, 'enb', 'en', 'vssa', '0.15u', '0.13u', None)
s.wire('C2', -300, 400, 'en', '10f')

s.text('BIAS', 0, -560)
s.mos('n', 'M1', 0, 300, 'ibias', 'ibias', 'vssa', '1u', '2u', 'own diode on ibias, so the ramp mirror never sees this stage')
s.mos('n', 'M2', 0, 500, 'ibias', 'enb', 'vssa', '0.15u', '0.13u', None)
s.mos('n', 'M3', 500, 300, 'pb', 'ibias', 'nms', '1u', '2u', '1:1 copy into the PMOS diode')
s.mos('n', 'M4', 500, 500, 'nms', 'en', 'vssa', '1u', '0.13u', 'short device cuts the leg, a long NMOS alone leaks at fast 85 C')
s.mos('p', 'M5', 500, -300, 'pb', 'pb', 'vdda', '2u', '2u', None)
s.mos('p', 'M6', 500, -100, 'pb', 'en', 'vdda', '0.3u', '0.13u', 'pulls pb up, tail and load off')

s.text('INPUT STAGE', 1100, -560)
s.mos('p', 'M7', 1100, -300, 'tail', 'pb', 'vdda', '4u', '2u', 'tail 2 x ibias')
s.mos('p', 'M8', 1000, -100, 'd1', 'inp', 'tail', '4u', '1u', '|VGS| about 0.43 V at ss -40 C, ramp and vth fit below 0.4 V', b='vdda')
s.mos('p', 'M9', 1300, -100, 'n1', 'inn', 'tail', '4u', '1u', None, b='vdda')
s.mos('n', 'M10', 1000, 300, 'd1', 'd1', 'vssa', '1u', '1u', None)
s.mos('n', 'M11', 1300, 300, 'n1', 'd1', 'vssa', '1u', '1u', None)
s.mos('n', 'M15', 1300, 500, 'n1', 'enb', 'vssa', '0.15u', '0.13u', None)

s.text('SECOND STAGE AND OUTPUT', 1900, -560)
s.mos('p', 'M14', 1900, -300, 'n2', 'pb', 'vdda', '4u', '2u', '2 x ibias')
s.mos('p', 'M16', 1900, -100, 'n2', 'en', 'vdda', '0.3u', '0.13u', 'out held low when disabled')
s.mos('n', 'M12', 1900, 300, 'n2', 'n1', 'css', '2u', '1u', 'twice M11, balanced against M14')
s.mos('n', 'M13', 1900, 500, 'css', 'en', 'vssa', '2u', '0.13u', None)
s.mos('p', 'M18', 2500, -100, 'out', 'n2', 'vdda', '0.6u', '0.5u', 'L of 0.5u limits crowbar on the slow n2 edge')
s.mos('n', 'M17', 2500, 300, 'out', 'n2', 'vssa', '0.3u', '0.5u', None)
s.wire('C1', 2500, 600, 'out', '2f')
s.write('comparator_sch.py')
