#!/usr/bin/env python3
"""Writes the residue block's schematic, xschem/tdc_residue.sch, from the device list below."""
import sys

P = dict(
    # logic
    n=0.42, p=0.84, nser=1.26, pnor=1.68, tgn=1.26, tgp=1.26,
    # phase delay: second stage long channel
    dl=0.95, dln=0.42, dlp=0.84, ol=0.3,
    # ST1 delay: second stage shorter, sets the residue offset a
    sl=1.10, bl=1.35, orp=0.84, kpl=2.0,
    # STOPS driver
    sbn=1.68, sbp=3.36,
    # dither units: gate capacitance of a pfet
    d1w=0.42, d1l=0.15,
    # RUN driver
    rbn=1.26, rbp=2.52,
    # SP1/ST1 output drivers
    obn=1.26, obp=2.52,
)

devices = []   # (name, kind, d, g, s, b, W, L)
groups = []    # (title, [device names])
caps = []      # (name, net, fF)
cur = None


def group(title):
    global cur
    cur = [title, []]
    groups.append(cur)


def mos(name, kind, d, g, s, b, w, l=0.15):
    assert name not in [x[0] for x in devices], name
    devices.append((name, kind, d, g, s, b, w, l))
    cur[1].append(name)


def inv(name, a, y, wn=None, wp=None, l=0.15):
    mos('MN' + name, 'n', y, a, 'VSS', 'VSS', wn or P['n'], l)
    mos('MP' + name, 'p', y, a, 'VDD', 'VDD', wp or P['p'], l)


def nand(name, ins, y, wn=None, wp=None):
    wn = wn or (P['n'] if len(ins) == 2 else P['nser'])
    wp = wp or P['p']
    node = 'VSS'
    for i, a in enumerate(reversed(ins)):
        top = y if i == len(ins) - 1 else f'{name.lower()}_n{i}'
        mos(f'MN{name}{chr(97 + i)}', 'n', top, a, node, 'VSS', wn)
        node = top
    for i, a in enumerate(ins):
        mos(f'MP{name}{chr(97 + i)}', 'p', y, a, 'VDD', 'VDD', wp)


def nor(name, ins, y, wn=None, wp=None):
    wn = wn or P['nser']
    wp = wp or P['pnor']
    node = 'VDD'
    for i, a in enumerate(ins):
        bot = y if i == len(ins) - 1 else f'{name.lower()}_p{i}'
        mos(f'MP{name}{chr(97 + i)}', 'p', bot, a, node, 'VDD', wp)
        node = bot
    for i, a in enumerate(ins):
        mos(f'MN{name}{chr(97 + i)}', 'n', y, a, 'VSS', 'VSS', wn)


def tg(name, a, y, en, enb):
    mos('MN' + name, 'n', y, en, a, 'VSS', P['tgn'])
    mos('MP' + name, 'p', y, enb, a, 'VDD', P['tgp'])


def mux8(name, inputs, out):
    """Transmission-gate tree, select TM_SEL2..0 (s0, s1, s2 with complements)."""
    lvl1 = []
    for i in range(4):
        y = f'{name}_a{i}'
        tg(f'{name}A{i}0', inputs[2 * i], y, 's0b', 'TM_SEL0')
        tg(f'{name}A{i}1', inputs[2 * i + 1], y, 'TM_SEL0', 's0b')
        lvl1.append(y)
    lvl2 = []
    for i in range(2):
        y = f'{name}_b{i}'
        tg(f'{name}B{i}0', lvl1[2 * i], y, 's1b', 'TM_SEL1')
        tg(f'{name}B{i}1', lvl1[2 * i + 1], y, 'TM_SEL1', 's1b')
        lvl2.append(y)
    tg(f'{name}C0', lvl2[0], out, 's2b', 'TM_SEL2')
    tg(f'{name}C1', lvl2[1], out, 'TM_SEL2', 's2b')


def cap(net, ff):
    caps.append((f'CW{len(caps) + 1}', net, ff))


# input complements
group('input complements, minimum size: each drives a few gates')
inv('FR', 'FRST', 'frstb')
inv('TMI', 'TM', 'tmb')
inv('SMI', 'TM_SAME', 'sameb')
inv('S0', 'TM_SEL0', 's0b')
inv('S1', 'TM_SEL1', 's1b')
inv('S2', 'TM_SEL2', 's2b')

# START latch
group('START latch: set by START while ARM, reset wins; minimum size, not timing critical')
nand('ST', ['START', 'ARM', 'frstb'], 'started_sn', wn=P['n'])
nand('SQ', ['started_sn', 'startedb'], 'started')
nand('SR', ['started', 'frstb'], 'startedb')

# test-mode phase select
group('phase buffers, minimum size: every phase sees one small gate whatever the selects')
for k in range(8):
    inv(f'PT{k}', f'PH{k}', f'pt{k}')
group('injection select PH(TM_SEL): 1.26 um gates, three in series stay under 100 ps at ss')
mux8('TA', [f'pt{k}' for k in range(8)], 'ta')
group('tick select PH(TM_SEL+1), sized as the injection select so the two match')
mux8('TB', [f'pt{(k + 1) % 8}' for k in range(8)], 'tb')
group('select outputs buffered twice, so the STOP side never loads the tick side')
inv('TAA', 'ta', 'ta_s')
inv('TAD', 'ta', 'ta_d')
inv('TBA', 'tb', 'tb_s')
inv('TBB', 'tb', 'tb_t')
group('same phase: STOP from the tick select')
tg('SMA', 'ta_s', 'asel', 'sameb', 'TM_SAME')
tg('SMB', 'tb_s', 'asel', 'TM_SAME', 'sameb')
group('injected phase buffers, minimum size: they load only the STOP latch and the enable')
inv('AS', 'asel', 'asrcb')
inv('AB', 'asrcb', 'asrc')

# injection enable: arms while the phase is high, enables just after it falls
group('injection enable after two ring periods, only while the phase is low')
nand('E1', ['CNT1', 'ARM', 'TM', 'asrc'], 'e1_sn', wn=P['n'])
nand('E1Q', ['e1_sn', 'e1b'], 'e1')
nand('E1R', ['e1', 'frstb'], 'e1b')
nand('E2', ['e1', 'asrcb'], 'e2_sn')
nand('E2Q', ['e2_sn', 'enb'], 'en')
nand('E2R', ['en', 'frstb'], 'enb')

# STOP latch and sampler clock
group('STOP latch: the first STOP after START, or the injected phase; 1.26 um stacks keep STOP to STOPS near 270 ps')
nand('SN1', ['STOP', 'started', 'frstb', 'tmb'], 'stop_sn1')
nand('SN2', ['asrc', 'en', 'frstb'], 'stop_sn2')
nand('SPQ', ['stop_sn1', 'stop_sn2', 'stopb'], 'stopq')
nand('SPR', ['stopq', 'frstb'], 'stopb')
group('STOP drivers: 1.68/3.36 um to drive eight sampler tails, and the dither step depends on this drive')
inv('SD1', 'stopq', 'stopd')
inv('SD2', 'stopd', 'stopi', wn=P['sbn'], wp=P['sbp'])
nand('SC1', ['stopq', 'tmb'], 'sclkb', wn=P['nser'])
inv('SC2', 'sclkb', 'STOPS', wn=P['sbn'], wp=P['sbp'])

# dither on the ST1 side
group('dither: the channel of a switched nfet is one quarter-LSB load on the STOP line')
mos('MND0', 'n', 'dith0', 'TM_DITHER0', 'stopi', 'VSS', P['n'])
mos('MND1A', 'n', 'dith1a', 'TM_DITHER1', 'stopi', 'VSS', P['n'])
mos('MND1B', 'n', 'dith1b', 'TM_DITHER1', 'stopi', 'VSS', P['n'])

# selection opens after the samplers' slowest decision
group('gates open between a selected phase\'s previous delayed pulse and its next delayed edge: L 0.3 um sets about 330 ps after STOPS at tt')
inv('OP1', 'stopi', 'opd')
inv('OP2', 'opd', 'opl', wn=P['dln'], wp=P['dlp'], l=P['ol'])
inv('OP3', 'opl', 'opm')
inv('OP4', 'opm', 'open')

# phase delays and selection gates
for k in range(8):
    group(f'PH{k}: L 0.95 um sets about 520 ps, longer than the open delay, shorter than it plus four ticks less a tick' if k == 0 else f'PH{k} delay and gate, as PH0')
    inv(f'D{k}1', f'PH{k}', f'pd{k}')
    inv(f'D{k}2', f'pd{k}', f'pl{k}', wn=P['dln'], wp=P['dlp'], l=P['dl'])
    inv(f'D{k}3', f'pl{k}', f'pm{k}')
    inv(f'D{k}4', f'pm{k}', f'dph{k}')
    nand(f'G{k}', ['open', f'SMP{(k - 1) % 8}', f'SMPB{k}', f'dph{k}'], f'tick{k}')

group('test tick: PH(TM_SEL+1) through copies of the select stages and the STOP latch; L 1.35 um, shortened by as much as the ST1 stage, keeps the same-phase residue within 4 ps of where it was')
tg('TBL', 'tb_t', 'bsel', 'VDD', 'VSS')
mos('MNTBD', 'n', 'bsel', 'VSS', 'ta_d', 'VSS', P['tgn'])
mos('MPTBD', 'p', 'bsel', 'VDD', 'ta_d', 'VDD', P['tgp'])
inv('BS1', 'bsel', 'bsrcb')
inv('BS2', 'bsrcb', 'bsrc')
nand('BN1', ['bsrc', 'VDD', 'VDD'], 'bsn')
nand('BN2', ['VDD', 'bsn', 'VDD'], 'bq')
inv('BD1', 'bq', 'bqd')
inv('BD2', 'bqd', 'bstop', wn=P['sbn'], wp=P['sbp'])
inv('DB1', 'bstop', 'pdb')
inv('DB2', 'pdb', 'plb', wn=P['dln'], wp=P['dlp'], l=P['bl'])
inv('DB3', 'plb', 'pmb')
inv('DB4', 'pmb', 'dphb')
nand('GB', ['TM', 'VDD', 'stopi', 'dphb'], 'tickb')

group('tick OR: any tick pulls the shared node up, so every input sees the same path; keeper 0.42/2 um, so one 0.84 um tick PMOS flips the node within the shortest tick pulse at ss_1v62_m40')
for k, t in enumerate([f'tick{k}' for k in range(8)] + ['tickb']):
    mos(f'MPO{k}', 'p', 'orx', t, 'VDD', 'VDD', P['orp'])
mos('MNOR', 'n', 'orx', 'FRST', 'VSS', 'VSS', P['n'])
mos('MNOK', 'n', 'orx', 'orxb', 'VSS', 'VSS', P['n'], P['kpl'])
inv('OA', 'orx', 'orxb')
inv('OB', 'orxb', 'SP1', wn=P['obn'], wp=P['obp'])

group('ST1: the tick path from the STOP line; L 1.10 um puts the least residue near 20 ps at tt, after the samplers decide about 50 ps after STOPS')
inv('R1', 'stopi', 'pdr')
inv('R2', 'pdr', 'plr', wn=P['dln'], wp=P['dlp'], l=P['sl'])
inv('R3', 'plr', 'pmr')
inv('R4', 'pmr', 'dphr')
nand('RG', ['VDD', 'VDD', 'VDD', 'dphr'], 'tickr')
for k in range(8):
    mos(f'MPRO{k}', 'p', 'orr', 'VDD', 'VDD', 'VDD', P['orp'])
mos('MPRO8', 'p', 'orr', 'tickr', 'VDD', 'VDD', P['orp'])
mos('MNRR', 'n', 'orr', 'FRST', 'VSS', 'VSS', P['n'])
mos('MNRK', 'n', 'orr', 'orrb', 'VSS', 'VSS', P['n'], P['kpl'])
inv('RA', 'orr', 'orrb')
inv('RB', 'orrb', 'ST1', wn=P['obn'], wp=P['obp'])

# ring run and freeze
group('freeze latch: set by SP1, minimum size')
nand('FZS', ['SP1', 'frstb'], 'fz_sn')
nand('FZQ', ['fz_sn', 'fzb'], 'frozen')
nand('FZR', ['frozen', 'frstb'], 'fzb')
group('RUN: START in normal mode, WIN in test mode, until frozen; last stage 1.26/2.52 um drives four ring stages')
# AOI22: runb = !(WIN*TM + started*tmb)
mos('MNAOA', 'n', 'runb', 'WIN', 'aoi_n0', 'VSS', P['nser'])
mos('MNAOB', 'n', 'aoi_n0', 'TM', 'VSS', 'VSS', P['nser'])
mos('MNAOC', 'n', 'runb', 'started', 'aoi_n1', 'VSS', P['nser'])
mos('MNAOD', 'n', 'aoi_n1', 'tmb', 'VSS', 'VSS', P['nser'])
mos('MPAOA', 'p', 'aoi_p', 'WIN', 'VDD', 'VDD', P['pnor'])
mos('MPAOB', 'p', 'aoi_p', 'TM', 'VDD', 'VDD', P['pnor'])
mos('MPAOC', 'p', 'runb', 'started', 'aoi_p', 'VDD', P['pnor'])
mos('MPAOD', 'p', 'runb', 'tmb', 'aoi_p', 'VDD', P['pnor'])
nor('RN2', ['runb', 'frozen'], 'run_n')
inv('RD1', 'run_n', 'run_m')
inv('RD2', 'run_m', 'RUN', wn=P['rbn'], wp=P['rbp'])

# wire loads
long_nets = {'open': 4, 'bstop': 3, 'tickr': 2, 'orr': 3, 'orrb': 1, 'tickb': 2, 'ta': 3, 'tb': 3, 'asel': 1, 'bsel': 1, 'STOPS': 6, 'stopi': 3, 'SP1': 4, 'ST1': 4, 'RUN': 5,
             'started': 2, 'en': 1.5, 'frstb': 6, 'tmb': 3, 's0b': 4, 's1b': 3, 's2b': 2, 'orx': 3, 'orxb': 1}
nets = set()
for d in devices:
    for n in (d[2], d[3], d[4]):
        nets.add(n)
skip = {'VDD', 'VSS'}
for n in sorted(nets - skip):
    if n.startswith('PH') or n.startswith('SMP') or n in ('FRST', 'ARM', 'START', 'STOP', 'WIN', 'TM',
            'TM_SAME', 'TM_SEL0', 'TM_SEL1', 'TM_SEL2', 'TM_DITHER0', 'TM_DITHER1', 'CNT1'):
        continue
    if n.startswith('tick'):
        ff = 2.0
    elif n.startswith('dph'):
        ff = 1.0
    else:
        ff = long_nets.get(n, 0.5)
    cap(n, ff)

# ----- xschem output
pins_in = ['FRST', 'ARM', 'START', 'STOP', 'WIN', 'TM', 'TM_SEL0', 'TM_SEL1', 'TM_SEL2', 'TM_SAME',
           'TM_DITHER0', 'TM_DITHER1', 'CNT1'] + [f'PH{k}' for k in range(8)] + \
          [f'SMP{k}' for k in range(8)] + [f'SMPB{k}' for k in range(8)]
pins_out = ['RUN', 'STOPS', 'ST1', 'SP1']
out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       'T {Generated by scripts/residue_schematic.py: edit the script, not this file} -600 -1000 0 0 0.4 0.4 {}']
y = -900
out.append(f'C {{iopin.sym}} -600 {y} 0 0 {{name=p_VDD lab=VDD}}')
y += 20
out.append(f'C {{iopin.sym}} -600 {y} 0 0 {{name=p_VSS lab=VSS}}')
for p in pins_in:
    y += 20
    out.append(f'C {{ipin.sym}} -600 {y} 0 0 {{name=p_{p} lab={p}}}')
for p in pins_out:
    y += 20
    out.append(f'C {{opin.sym}} -600 {y} 0 0 {{name=p_{p} lab={p}}}')


byname = {d[0]: d for d in devices}
lab = 0
gy = 0
ATTR = ('nf=1 mult=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
for title, names in groups:
    out.append(f'T {{{title}}} 0 {gy - 120} 0 0 0.3 0.3 {{}}')
    x = 40
    row = 0
    for i, nm in enumerate(names):
        name, kind, d, g, s, b, w, l = byname[nm]
        if i and i % 12 == 0:
            row += 1
            x = 40
        yy = gy + row * 200
        model = 'nfet_01v8' if kind == 'n' else 'pfet_01v8'
        out.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {yy} 0 0 {{name={name} W={w:g} L={l:g} {ATTR} '
                   f'model={model} spiceprefix=X}}')
        if kind == 'n':
            pts = [(20, -30, d), (-20, 0, g), (20, 30, s), (20, 0, b)]
        else:
            pts = [(20, 30, d), (-20, 0, g), (20, -30, s), (20, 0, b)]
        for dx, dy, net in pts:
            lab += 1
            flip = '1' if dx > 0 else '0'
            out.append(f'C {{lab_pin.sym}} {x + dx} {yy + dy} 0 {flip} {{name=l{lab} lab={net}}}')
        x += 200
    gy += (row + 1) * 200 + 200

out.append(f'T {{estimated wire loads}} 0 {gy - 120} 0 0 0.3 0.3 {{}}')
x = 40
for name, net, ff in caps:
    out.append(f'C {{devices/capa.sym}} {x} {gy} 0 0 {{name={name}\nm=1\nvalue={ff:g}f\nfootprint=1206\n'
               f'device="ceramic capacitor"}}')
    lab += 1
    out.append(f'C {{lab_pin.sym}} {x} {gy - 30} 0 0 {{name=l{lab} lab={net}}}')
    lab += 1
    out.append(f'C {{lab_pin.sym}} {x} {gy + 30} 0 0 {{name=l{lab} lab=VSS}}')
    x += 100
    if x > 4000:
        x = 40
        gy += 150
output = sys.argv[1] if len(sys.argv) > 1 else 'xschem/tdc_residue.sch'
open(output, 'w').write('\n'.join(out) + '\n')
print('devices', len(devices), 'caps', len(caps), file=sys.stderr)
