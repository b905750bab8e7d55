#!/usr/bin/env python3
"""Time-amplifier gain against residue at every corner and at ff, 1.62 V, 125 C, from the ta_gain
and ta_wide runs of one signoff run (default build/signoff/potter_tdc), as doc/plots/ta_gain.png."""
import os
import re
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

CORNERS = ['tt_1v80_27', 'ss_1v62_125', 'ss_1v62_m40', 'ff_1v98_m40', 'ff_1v98_m40_temp_125_vdd_1.62']
# the row ta_gain_fast_hot runs the fast corner at 1.62 V and 125 C
LABELS = {'ff_1v98_m40_temp_125_vdd_1.62': 'ff, 1.62 V, 125 C'}


def bench_points(run, bench, figure):
    folder = os.path.join(run, 'spec', bench)
    points = {}
    for corner in CORNERS:
        # ta_wide runs at the slow corners only
        if bench == 'ta_wide' and not os.path.isdir(os.path.join(folder, corner)):
            points[corner] = []
            continue
        deck = open(os.path.join(folder, corner, 'run.sp')).read()
        match = re.search(r'^compose residues values (.+)$', deck, re.M)
        if not match:
            sys.exit(f'{bench} {corner}: no residue list in run.sp')
        residues = [float(value) for value in match.group(1).split()]
        log = open(os.path.join(folder, corner, 'run.log')).read()
        gains = [float(value) for value in re.findall(rf'^{figure} = (\S+)$', log, re.M)]
        if len(gains) != len(residues):
            sys.exit(f'{bench} {corner}: {len(gains)} gains for {len(residues)} residues')
        points[corner] = list(zip(residues, gains))
    return points


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else 'build/signoff/potter_tdc'
    png = sys.argv[2] if len(sys.argv) > 2 else 'doc/plots/ta_gain.png'
    gain = bench_points(run, 'ta_gain', 'gain')
    wide = bench_points(run, 'ta_wide', 'gain_wide')

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.axhspan(3.84, 4.16, color='#e8f0e8', label='3.84 to 4.16')
    for corner in CORNERS:
        points = sorted(gain[corner] + wide[corner])
        axes.plot([r for r, _ in points], [g for _, g in points], marker='o', markersize=3,
                  label=LABELS.get(corner, corner))
    axes.set_xscale('log')
    axes.set_xlabel('residue (ps)')
    axes.set_ylabel('gain')
    axes.set_title('Time-amplifier gain, extracted core', fontsize=10)
    axes.grid(True, which='both', linewidth=0.3)
    axes.legend(fontsize=7, loc='upper right')
    figure.tight_layout()
    figure.savefig(png)


if __name__ == '__main__':
    main()
