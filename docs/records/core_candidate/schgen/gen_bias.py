import sys
sys.path.insert(0, __import__('os').path.dirname(__import__('os').path.abspath(__file__)))
from schlib import Sch
import gen_ota as G   # reuse the helpers on a fresh sheet
s = Sch(); G.s = s
m0 = G.supply_mos('n', 'M0', 20, 0, 1, 'iref', 'iref', '2u', '1u', 1, 1)
m2 = G.supply_mos('n', 'M2', 200, 0, 0, 'pd', 'iref', '2u', '1u', 1, 8)
s.wire(m0['G'], (60, 0), m2['G']); s.wire((60, 0), (60, -50), (0, -50))
s.wire(m0['D'], (0, -50), (0, -100), (-40, -100)); s.iopin(-40, -100, 'iref', 'L')
m3 = G.supply_mos('p', 'M3', 240, -200, 1, 'pd', 'pd', '4u', '1u', 1, 8)
m4 = G.supply_mos('p', 'M4', 400, -200, 0, 'ibn', 'pd', '4u', '1u', 1, 8)
s.wire(m3['D'], (220, -150), m2['D']); s.wlab(220, -80, 'pd', 'R')
s.wire(m3['G'], (300, -200), m4['G']); s.wire((300, -200), (300, -150), (220, -150))
s.wire(m4['D'], (420, -100), (460, -100)); s.iopin(460, -100, 'ibn', 'R')
s.iopin(-40, 200, 'vdd', 'L'); s.iopin(-40, 240, 'vss', 'L')
G.note(-90, 150, 'giasdc_bias: iref mirrored 1:8 twice and sourced into ibn, the OTA core bias', 90)
G.note(-90, 80, 'M0: diode for iref (8 uA; 4 uA in the 10 MHz mode), the 2/1 um unit of the NMOS mirrors', 44)
G.note(330, 40, 'M2: 8 units: 64 uA (32 uA in the 10 MHz mode) into the PMOS diode M3', 32)
G.note(-90, -240, 'M3, M4: PMOS diode and mirror, 8 units of 4/1 um each: 64 uA sourced into ibn, the NMOS diode MBN of giasdc_ota', 32)
if __name__ == '__main__':
    s.write(sys.argv[1])
    probs, cross = s.check()
    for p in probs: print('PROBLEM', p)
