#!/usr/bin/env python3
"""Writes the phase detector's schematic, xschem/tdc_pd.sch."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_sheet import Sheet, inv, nand, nor

P = dict(src_w=28, src_l=0.5, set_l=0.5)

s = Sheet()
s.pins([('io', 'VDD'), ('io', 'VSS'), ('i', 'FRST'), ('i', 'VBP'), ('i', 'ST1'), ('i', 'SP1'),
        ('o', 'UP'), ('o', 'UPB'), ('o', 'DN'), ('o', 'DNB'), ('o', 'RUN'), ('o', 'RUNB'), ('o', 'OPEN')])

for x, pin, name in (('u', 'ST1', 'UP'), ('d', 'SP1', 'DN')):
    X = x.upper()
    s.group(f'{pin} rising edge to a short set pulse')
    inv(s, X + '1', pin, x + 'd1', 0.84, 0.42, why='minimum, a light load on the input')
    inv(s, X + '2', x + 'd1', x + 'd2', 0.84, 0.42, l=P['set_l'],
        why='L 0.5 um: a set pulse of about 260 ps at ff, 1.62 V, 125 C, which sets the flag behind a 60 ps input edge under mismatch')
    inv(s, X + '3', x + 'd2', x + 'd3', 0.84, 0.42)
    nand(s, X + 'S', pin, x + 'd3', x + 'sb', 0.84, 0.84)
    inv(s, X + 'P', x + 'sb', x + 'set', 3.36, 1.68, why='drives the flag hard')

    s.group(f'{name} flag, cleared only by FRST')
    nor(s, X + 'L1', 'FRST', x + 'qb', x + 'q', 6, 1.5, why='wide, the stacked pair must pull the flag up fast')
    nor(s, X + 'L2', x + 'set', x + 'q', x + 'qb', 3.36, 4, why='set side wins over the flag')

    s.group('set delay: two gates more than the reset path, so Trd is the starved stage')
    inv(s, X + 'C1', x + 'q', x + 'c1', 0.84, 0.42, why='flag to the cap switch gate')
    inv(s, X + 'C2', x + 'c1', x + 'c2', 1.68, 0.84)
    inv(s, X + 'C3', x + 'c2', x + 'c3', 3.36, 1.68)
    inv(s, X + 'C4', x + 'c3', x + 'c4', 8, 4, why='fan-out 4 to the NAND pair')
    inv(s, X + 'B1', x + 'qb', x + 'b1', 0.84, 0.42, why='flag complement to the dump switch gate')
    inv(s, X + 'B2', x + 'b1', x + 'b2', 0.84, 0.42, why='two stages more, so the cap switch is on first')
    inv(s, X + 'B3', x + 'b2', x + 'b3', 1.68, 0.84)
    inv(s, X + 'B4', x + 'b3', x + 'b4', 1.68, 0.84)
    inv(s, X + 'B5', x + 'b4', x + 'b5', 2.4, 1.2, why='weak on purpose, trims Trd at ss_1v62_m40')
    inv(s, X + 'B6', x + 'b5', x + 'b6', 8, 4)

s.group('reset delay: both flags, then a stage starved by a VBP mirror')
inv(s, 'UA', 'uqb', 'ua', 0.84, 0.42, why='keeps the AND off the flag nodes')
inv(s, 'DA', 'dqb', 'da', 0.84, 0.42)
nand(s, 'AB', 'ua', 'da', 'bothb', 1.68, 1.68)
s.mos('MPSW', 'pfet_01v8', 'm_s', 'bothb', 'VDD', 'VDD', 12, 0.15, why='switch on the supply side, so no charge is shared into SLOW')
s.mos('MPSS', 'pfet_01v8_lvt', 'slow', 'VBP', 'm_s', 'VDD', P['src_w'], P['src_l'],
      why='W/L of a whole source, so Trd follows the bias current')
s.mos('MNSP', 'nfet_01v8', 'slow', 'bothb', 'VSS', 'VSS', 0.42, 0.15, why='holds SLOW low until both flags')
inv(s, 'E1', 'slow', 'e1', 6, 3, why='its input is most of the SLOW load')
s.mos('MPRa', 'pfet_01v8', 'p_r', 'e1', 'VDD', 'VDD', 0.84, 0.15, why='regenerative once E1 starts to fall')
s.mos('MPRb', 'pfet_01v8', 'slow', 'bothb', 'p_r', 'VDD', 0.84, 0.15, why='lets go when FRST clears the flags')
inv(s, 'E2', 'e1', 'ended', 12, 6, why='drives two NOR and the last inverter')
inv(s, 'E3', 'ended', 'endedb', 8, 4)

s.group('UP and UPB')
nand(s, 'UW', 'uc4', 'endedb', 'UPB', 8, 8, why='cap switch: on at the flag, off one stage after ENDED')
nor(s, 'UK', 'ub6', 'ended', 'UP', 16, 4, why='dump switch: off two stages after UPB falls, on one stage before it rises')
s.group('DN and DNB')
nand(s, 'DW', 'dc4', 'endedb', 'DNB', 8, 8, why='same gates as UP and UPB')
nor(s, 'DK', 'db6', 'ended', 'DN', 16, 4)
s.group('RUN and RUNB, C2 runs from the DN flag until FRST')
nand(s, 'RW', 'dc4', 'VDD', 'RUNB', 8, 8, why='same gates, the second input tied')
nor(s, 'RK', 'db6', 'VSS', 'RUN', 16, 4)
s.group('loads on the UP chain that match RUN and RUNB')
s.mos('MPLW', 'pfet_01v8', 'VDD', 'uc4', 'VDD', 'VDD', 8, 0.15, why='as the RUNB gate inputs')
s.mos('MNLW', 'nfet_01v8', 'VSS', 'uc4', 'VSS', 'VSS', 8, 0.15)
s.mos('MPLK', 'pfet_01v8', 'VDD', 'ub6', 'VDD', 'VDD', 16, 0.15, why='as the RUN gate inputs')
s.mos('MNLK', 'nfet_01v8', 'VSS', 'ub6', 'VSS', 'VSS', 4, 0.15)

s.group('OPEN: passes the comparators once UP and DN have ended')
s.mos('MPOa', 'pfet_01v8', 'p_oa', 'e1', 'VDD', 'VDD', 1.68, 0.15, why='slow logic, never in the timing path')
s.mos('MPOb', 'pfet_01v8', 'p_ob', 'UP', 'p_oa', 'VDD', 1.68, 0.15)
s.mos('MPOc', 'pfet_01v8', 'OPEN', 'DN', 'p_ob', 'VDD', 1.68, 0.15)
s.mos('MNOa', 'nfet_01v8', 'OPEN', 'e1', 'VSS', 'VSS', 0.42, 0.15)
s.mos('MNOb', 'nfet_01v8', 'OPEN', 'UP', 'VSS', 'VSS', 0.42, 0.15)
s.mos('MNOc', 'nfet_01v8', 'OPEN', 'DN', 'VSS', 'VSS', 0.42, 0.15)

# wire loads: 0.15 fF/um, local nets about 2 um, the flag and ENDED nets about 10 um
s.group('estimated wire load, 0.15 fF/um')
loads = []
for x in 'ud':
    loads += [(x + 'd1', '0.3f'), (x + 'd2', '0.3f'), (x + 'd3', '0.3f'), (x + 'sb', '0.3f'), (x + 'set', '0.5f'),
              (x + 'q', '0.5f'), (x + 'qb', '0.8f'), (x + 'c1', '0.3f'), (x + 'c2', '0.3f'), (x + 'c3', '0.5f'), (x + 'c4', '1.5f'), (x + 'b1', '0.3f'), (x + 'b2', '0.3f'), (x + 'b3', '0.3f'),
              (x + 'b4', '0.3f'), (x + 'b5', '0.5f'), (x + 'b6', '1.5f')]
loads += [('ua', '0.3f'), ('da', '0.3f'), ('bothb', '0.8f'), ('m_s', '0.3f'), ('slow', '0.5f'), ('e1', '0.8f'),
          ('ended', '2f'), ('endedb', '2f'), ('OPEN', '2f')]
for index, (net, value) in enumerate(loads):
    if index and index % 8 == 0:
        s.group('estimated wire load, 0.15 fF/um')
    s.cap(f'CW{index + 1}', net, value)
s.group('switch gates run about 20 um to the core')
for index, net in enumerate(['UP', 'UPB', 'DN', 'DNB', 'RUN', 'RUNB']):
    s.cap(f'CW{len(loads) + index + 1}', net, '3f')

s.save(sys.argv[1] if len(sys.argv) > 1 else 'xschem/tdc_pd.sch', 'scripts/pd_schematic.py')
