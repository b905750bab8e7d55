#!/usr/bin/env python3
"""Writes the amplifier core's schematic, xschem/tdc_ta_core.sch."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_sheet import Sheet, inv, nand, nor

P = dict(src_w=28, src_l=2, trim='2', decouple='22', inner_x='5.6', inner_s='8.7')

s = Sheet()
s.pins([('io', 'VDD'), ('io', 'VSS'), ('i', 'FRST'), ('i', 'ARM'), ('i', 'VBP'), ('i', 'VBPC'), ('i', 'VPED'),
        ('i', 'UP'), ('i', 'UPB'), ('i', 'DN'), ('i', 'DNB'), ('i', 'RUN'), ('i', 'RUNB'),
        ('o', 'V1'), ('o', 'V1R'), ('o', 'V2')])

legs = (('1', 'V1', 'UPB', 'UP', 2), ('2', 'V1R', 'DNB', 'DN', 2), ('3', 'V2', 'RUNB', 'RUN', 8))
area = 4 * float(P['src_w']) * float(P['src_l'])
for n, out, on, off, units in legs:
    s.group(f'source {n}: four fingers, each its own device')
    for finger in 'abcd':
        why = None
        if finger == 'a':
            why = f"WL {area:g} um2: sigma Vt 10.9 mV um / sqrt(WL)"
        if finger == 'b':
            why = 'gm/I 5.6/V at typical, so sqrt 2 x 5.6 x 0.73 mV = 0.58 % between two sources'
        s.mos(f'MS{n}{finger}', 'pfet_01v8_lvt', f'S{n}', 'VBP', 'VDD', 'VDD', P['src_w'], P['src_l'], why=why)
    s.group('cascode and steering pair')
    s.mos(f'MC{n}', 'pfet_01v8_lvt', f'X{n}', 'VBPC', f'S{n}', 'VDD', 16, 0.35, nf=4, why='wide, so S keeps 0.3 V at 1.62 V')
    s.mos(f'MW{n}', 'pfet_01v8_lvt', out, on, f'X{n}', 'VDD', 12, 0.35, nf=3,
          why='12 um: X sits 65 mV higher than at 16 um, so the switch leaves saturation later in the ramp; 8 um starves the cascode at ss cold')
    s.mos(f'MK{n}', 'pfet_01v8_lvt', f'K{n}', off, f'X{n}', 'VDD', 12, 0.35, nf=3, why='dump side, same as the cap side')
    s.mos(f'MA{n}', 'nfet_01v8', f'K{n}', 'ARM', 'VSS', 'VSS', 4, 0.15, why='dump to ground while armed')
    s.group(f'{units} x 100 fF')
    for unit in range(units):
        s.mim(f'C{n}{unit + 1}', out, 'VSS', 6.9, 6.9)
    if n == '3':
        s.group('inner-node load of the C2 leg')
        s.mim('CX3', 'X3', 'VDD', P['inner_x'], P['inner_x'],
              why='X and S follow the capacitor once the switch leaves saturation; C1 pays that charge four times as dearly as C2')
        s.mim('CS3', 'S3', 'VDD', P['inner_s'], P['inner_s'], why='about 67 and 158 fF, set by the residue sweep at the hot corners')

s.group('reset: C1 and C1R to ground, then to VPED')
s.mos('MG1', 'nfet_01v8', 'V1', 'GND_PHASE', 'VSS', 'VSS', 4, 0.15, why='settles C1 to ground within the phase at ss')
s.mos('MP1', 'nfet_01v8', 'V1', 'PED_PHASE', 'VPED', 'VSS', 2, 0.15, why='VPED sees the same charge whatever the residue')
s.mos('MG2', 'nfet_01v8', 'V1R', 'GND_PHASE', 'VSS', 'VSS', 4, 0.15)
s.mos('MP2', 'nfet_01v8', 'V1R', 'PED_PHASE', 'VPED', 'VSS', 2, 0.15)
s.group('C2 to ground, the same drains per 200 fF')
for index in 'abcd':
    s.mos(f'MG3{index}', 'nfet_01v8', 'V2', 'FRST', 'VSS', 'VSS', 4, 0.15, why='as MG1' if index == 'a' else None)
    s.mos(f'MQ3{index}', 'nfet_01v8', 'V2', 'VSS', 'VSS', 'VSS', 2, 0.15, why='off, as MP1' if index == 'a' else None)

s.group('reset phases from FRST')
inv(s, 'F0', 'FRST', 'frstb', 0.84, 0.42)
inv(s, 'F1', 'FRST', 'f1', 0.42, 0.42, why='long devices set the ground phase')
s.mos('MPF2', 'pfet_01v8', 'f2', 'f1', 'VDD', 'VDD', 0.42, 0.5)
s.mos('MNF2', 'nfet_01v8', 'f2', 'f1', 'VSS', 'VSS', 0.42, 0.5)
s.mos('MPF3', 'pfet_01v8', 'f3', 'f2', 'VDD', 'VDD', 0.42, 0.5)
s.mos('MNF3', 'nfet_01v8', 'f3', 'f2', 'VSS', 'VSS', 0.42, 0.5)
inv(s, 'F4', 'f3', 'f4', 0.84, 0.42)
inv(s, 'F5', 'f4', 'f5', 0.84, 0.42, why='one stage apart, break before make')
s.group('ground phase, then pedestal phase')
nor(s, 'G', 'frstb', 'f4', 'GND_PHASE', 3.36, 0.84, why='FRST high and f4 not yet')
nor(s, 'P', 'frstb', 'f5', 'PED_PHASE', 1.68, 0.42, why='FRST high and f4 high')

s.group('dummies on C2: three switches, two comparator inputs')
for index in 'abc':
    why = None
    if index == 'a':
        why = 'copy of MW3 held off, with both sides on V2 so that no channel leaks into the floating C2'
    s.mos(f'MWD{index}', 'pfet_01v8_lvt', 'V2', 'VDD', 'V2', 'VDD', 12, 0.35, nf=3, why=why)
for index in 'ab':
    s.mos(f'MPI{index}', 'pfet_01v8_lvt', 'VSS', 'V2', 'VSS', 'VDD', 4, 0.35, why='as a comparator PMOS input' if index == 'a' else None)
    s.mos(f'MNI{index}', 'nfet_01v8_lvt', 'VDD', 'V2', 'VDD', 'VSS', 1, 0.15, why='as a comparator NMOS input' if index == 'a' else None)

if P['decouple'] != '0':
    s.group('local decoupling of the source and cascode gates')
    side = P['decouple']
    s.mim('CDP', 'VBP', 'VDD', side, side, why='holds VBP while a leg switches')
    s.mim('CDC', 'VBPC', 'VDD', side, side, why='holds VBPC while X moves')
if P['trim'] != '0':
    s.group('trim on C1 and C1R')
    side = P['trim']
    s.mim('CT1', 'V1', 'VSS', side, side, why='9 fF: between ST2 and SP2 the comparator input on C2 conducts and the one on C1 does not')
    s.mim('CT2', 'V1R', 'VSS', side, side)
s.save(sys.argv[1] if len(sys.argv) > 1 else 'xschem/tdc_ta_core.sch', 'scripts/core_schematic.py')
