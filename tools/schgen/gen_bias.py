"""Generator of xschem/giasdc_bias.sch and xschem/giasdc_bias.sym: the bias of giasdc's OTA core,
iref mirrored twice (NMOS, then PMOS) and sourced into ibn, drawn with wires on the mirrors,
labels for the supplies and each device's reason beside it.

usage (from the project's root):
    python3 tools/schgen/gen_bias.py xschem/giasdc_bias.sch xschem/giasdc_bias.sym
The symbol argument is optional. The drawing is checked before it is written (schlib.Sch.check).
Every device size is in SIZES below; tests/test_schematics.py checks the netlist.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch, run  # noqa: E402

PORTS = ['iref', 'ibn', 'vdd', 'vss']

# Device sizes: MOS (w, l, ng, m)
SIZES = {
    'M0': ('2u', '1u', 1, 1),     # iref diode, the NMOS unit
    'M2': ('2u', '1u', 1, 2),     # 2 units
    'M3': ('4u', '1u', 1, 2),     # PMOS diode
    'M4': ('4u', '1u', 1, 2),     # PMOS mirror into ibn
}

R_TITLE = ('giasdc_bias: iref 8 uA mirrored twice into ibn (16 uA), the OTA core\'s bias. Written by '
           'tools/schgen/gen_bias.py (python3 tools/schgen/gen_bias.py xschem/giasdc_bias.sch '
           'xschem/giasdc_bias.sym): edit the generator and its size table, not this file.')
R_M0 = 'M0: diode for iref (8 uA; 4 uA in the 10 MHz mode), the 2/1 um unit of the NMOS mirror'
R_M2 = 'M2: 2 units: 16 uA (8 uA in the 10 MHz mode) into the PMOS diode M3'
R_M34 = ('M3, M4: PMOS diode and mirror, 2 units of 4/1 um each: 16 uA sourced into ibn, '
         'the NMOS diode MBN of giasdc_ota')

s = Sch()
m0 = s.supply_mos('n', 'M0', 20, 0, 1, 'iref', 'iref', SIZES['M0'])
m2 = s.supply_mos('n', 'M2', 200, 0, 0, 'pd', 'iref', SIZES['M2'])
s.wire(m0['G'], (60, 0), m2['G']); s.wire((60, 0), (60, -50), (0, -50))
s.wire(m0['D'], (0, -50), (0, -100), (-40, -100)); s.iopin(-40, -100, 'iref', 'L')
m3 = s.supply_mos('p', 'M3', 240, -200, 1, 'pd', 'pd', SIZES['M3'])
m4 = s.supply_mos('p', 'M4', 400, -200, 0, 'ibn', 'pd', SIZES['M4'])
s.wire(m3['D'], (220, -150), m2['D']); s.wlab(220, -80, 'pd', 'R')
s.wire(m3['G'], (300, -200), m4['G']); s.wire((300, -200), (300, -150), (220, -150))
s.wire(m4['D'], (420, -100), (460, -100)); s.iopin(460, -100, 'ibn', 'R')
s.iopin(-40, 160, 'vdd', 'L'); s.iopin(-40, 200, 'vss', 'L')
s.note(-90, -340, R_TITLE, 90)
s.note(-90, 80, R_M0, 44)
s.note(330, 40, R_M2, 32)
s.note(-90, -240, R_M34, 32)

if __name__ == '__main__':
    run(s, PORTS, sys.argv, 'usage: python3 gen_bias.py OUT.sch [OUT.sym]')
