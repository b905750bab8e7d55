#!/usr/bin/env python3
"""The model's full-range INL before and after the step-count correction, and the DNL after it,
from one model_sweep run, as doc/plots/model_inl.png and doc/plots/model_dnl.png.

    python3 scripts/plot_model.py RUN_FOLDER

RUN_FOLDER is the model_sweep run's folder (build/signoff/potter_tdc.sim.model_sweep/spec/
model_sweep/CORNER); the script turns its two edge lists into per-code CSV with
scripts/linearity_csv.tcl first."""
import csv
import os
import subprocess
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt


def linearity(run, name):
    log = os.path.join(run, 'sweep', name + '.log')
    table = os.path.join(run, 'sweep', name + '.csv')
    subprocess.run(['tclsh', 'scripts/linearity_csv.tcl', log, table], check=True)
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    codes = [int(row['code']) for row in rows]
    inl = [float(row['inl_lsb']) for row in rows]
    dnl = [(int(row['code']), float(row['dnl_lsb'])) for row in rows if row['dnl_lsb']]
    return codes, inl, dnl


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run = sys.argv[1]
    corner = os.path.basename(os.path.normpath(run))
    raw_codes, raw_inl, _ = linearity(run, 'raw')
    codes, inl, dnl = linearity(run, 'corrected')

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(raw_codes, raw_inl, linewidth=0.6, color='#c05050', label='before correction')
    axes.plot(codes, inl, linewidth=0.6, color='#2060a0', label='after correction')
    axes.set_xlabel('code')
    axes.set_ylabel('INL (LSB)')
    axes.set_title(f'Model, full range, {corner}', fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig('doc/plots/model_inl.png')

    figure, axes = plt.subplots(figsize=(6, 3.0), dpi=100)
    axes.plot([c for c, _ in dnl], [d for _, d in dnl], linewidth=0.6, color='#2060a0')
    axes.set_xlabel('code')
    axes.set_ylabel('DNL (LSB)')
    axes.set_title(f'Model, full range after correction, {corner}', fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig('doc/plots/model_dnl.png')


if __name__ == '__main__':
    main()
