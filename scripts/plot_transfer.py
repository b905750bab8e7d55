#!/usr/bin/env python3
"""Codes across one coarse boundary at typical, on the model and on transistors, from one run of
the model bench, as doc/plots/transfer.png.

    python3 scripts/plot_transfer.py COMMAND_LOG

COMMAND_LOG is the bench's log (build/signoff/potter_tdc.sim.model/spec/model/CORNER/command.log)."""
import re
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt


def points(text, kind):
    found = re.findall(rf'^{kind} (\S+) (\S+) (\S+) (\S+)$', text, re.M)
    return sorted((float(t), int(code)) for t, _, _, code in found)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    text = open(sys.argv[1]).read()
    model = points(text, 'model_point')
    transistors = points(text, 'transistor_point')
    if not model:
        sys.exit('no model_point lines in the log')

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.step([t for t, _ in model], [c for _, c in model], where='post', color='#2060a0',
              linewidth=0.8, label='model')
    axes.plot([t for t, _ in model], [c for _, c in model], 'o', color='#2060a0', markersize=3)
    if transistors:
        axes.plot([t for t, _ in transistors], [c for _, c in transistors], 'x', color='#c05050',
                  markersize=7, label='transistors')
    axes.set_xlabel('START to STOP (ps)')
    axes.set_ylabel('code')
    axes.set_title('Codes across one coarse boundary, tt_1v80_27', fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig('doc/plots/transfer.png')


if __name__ == '__main__':
    main()
