#!/usr/bin/env python3
"""Writes doc/datasheet_rows.rst, the datasheet's table of every row with its figures, from the
spec folders of one signoff run of each configuration, and, for a row that run has no figure
for, from the first sentence of its signoff/pending reason where that gives a run outside CI.

    python3 scripts/datasheet_rows.py RUN_NAME [BUILD_FOLDER]

RUN_NAME names the run in the table's caption (for example 'CI run on abc1234 of 21:40');
BUILD_FOLDER is the build folder of the clone that made it (default build)."""
import csv
import os
import re
import sys
import tomllib

CONFIGS = ['signoff/potter_tdc.toml', 'signoff/tdc_ta_core.toml']

# where each row's figure comes from
EXTRACTED = {'ta_gain', 'ta_gain_spread', 'ta_gain_tight', 'ta_edges_st2', 'ta_edges_sp2',
             'ta_zero_drift', 'ta_tout0', 'ta_tout0_mismatch', 'ta_wide_edges_st2',
             'ta_wide_edges_sp2', 'ta_gain_wide', 'ta_slope_ratio', 'core_slope_ratio',
             'ta_gain_late', 'ta_late_edges_st2', 'ta_late_edges_sp2', 'ta_late_headroom',
             'ta_gain_fast_hot', 'ta_edges_st2_mismatch', 'ta_edges_sp2_mismatch'}
MODEL = {'model_agreement', 'model_inl'}
LOGIC = {'logic_bench', 'logic_reset'}
ROUTED = {'flow_routing', 'flow_setup', 'flow_hold'}
# rows whose figure adds an estimate to a simulated part (ESTIMATED, below the text makers)


def source(row):
    if row in EXTRACTED:
        return 'extracted core'
    if row in MODEL:
        return 'model and transistors' if row == 'model_agreement' else 'model'
    if row in LOGIC:
        return 'RTL, Icarus'
    if row in ROUTED:
        return 'routed netlist'
    if row in ESTIMATED:
        return 'schematic and flow estimate'
    return 'schematic'


def rows_of(path):
    with open(path, 'rb') as handle:
        config = tomllib.load(handle)
    rows = list(config.get('spec', []))
    if 'include' in config:
        rows = rows_of(config['include']) + rows
    return rows


def limit_text(row):
    unit = (' ' + row['unit']) if row.get('unit') else ''
    if 'min' in row and 'max' in row:
        if row['min'] == row['max']:
            return f"{row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if 'min' in row:
        return f"{row['min']:g}{unit} or more"
    if 'max' in row:
        return f"{row['max']:g}{unit} at most"
    sys.exit(f"row {row['name']} has no bound")


def pending_reasons(path='signoff/pending'):
    """Each pending row's reason, by its key (such as potter_tdc:spec:fine_span)."""
    reasons = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split(None, 1)
            if len(parts) == 2 and not line.startswith('#'):
                reasons[parts[0]] = parts[1].strip()
    return reasons


def outside_ci(reason):
    """For a row with no figure from the run: its status and figure from the first sentence of
    its pending reason, where that sentence gives a result from a run outside CI ('Missed at
    CORNER: ...' or 'At CORNER ...'); otherwise not measured, with no figure."""
    first = re.split(r'\.(?:\s|$)', reason or '', maxsplit=1)[0]
    missed = re.match(r'Missed at (\S+): (.*)', first)
    if missed:
        return f'missed at {missed.group(1)}; elsewhere not measured', missed.group(2) + '; run outside CI'
    if first.startswith('At '):
        return 'not measured', first + '; run outside CI'
    return 'not measured', ''


def status(row, values):
    low = row.get('min', float('-inf'))
    high = row.get('max', float('inf'))
    met = all(low <= v <= high for v in values)
    text = 'met' if met else 'missed'
    return text + (' (stretch)' if row.get('stretch') else '')


def figure_text(row, values, wheres):
    if not values:
        return ''
    # signoff records the statistic of a mismatch row as one value
    if row.get('statistic'):
        return f"{values[0]:.4g} ({row['statistic']} of {row['samples']} samples, tt_1v80_27)"
    low, high = min(values), max(values)
    text = f'{low:.4g}' if low == high else f'{low:.4g} to {high:.4g}'
    # a row's own conditions (at = ...) follow the corner's name, as in 'tt_1v80_27 temp=125.0'
    corners = sorted({' '.join(w.split(' ')[:1] + [c for c in w.split(' ')[1:] if c.startswith(('temp=', 'vdd='))])
                      for w in wheres})
    return text + ' (' + ', '.join(corners) + ')'


def log_figures(path, names):
    """The named 'name = value' lines of a bench's log; a missing log or line stops the table."""
    if not os.path.exists(path):
        sys.exit(f'no log {path}')
    found = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split(' = ')
            if len(parts) == 2 and parts[0].strip() in names:
                found[parts[0].strip()] = float(parts[1])
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"{path} has no {', '.join(missing)}")
    return found


def supply_text(row, values, wheres, build):
    """The supply figure split into the simulated column and the controller's estimated logic."""
    corner = wheres[0].split(' ')[0]
    log = os.path.join(build, 'signoff', 'potter_tdc', 'spec', 'supply', corner, 'run.log')
    parts = log_figures(log, ['idd_column_ua', 'ctrl_logic_uw'])
    verdict = 'far over' if values[0] > 2 * row['max'] else ('over' if values[0] > row['max'] else 'within')
    return (f"column and the controller's output buffers {parts['idd_column_ua']:.1f} uA; with the "
            f"controller's logic (flow estimate {parts['ctrl_logic_uw'] / 1000:.2f} mW) {values[0]:.0f} uA, "
            f"{verdict} {row['max']:g} uA ({corner})")


# each such row with the function that writes its figure split into its parts
ESTIMATED = {'supply_current': supply_text}


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run, build = sys.argv[1], (sys.argv[2] if len(sys.argv) > 2 else 'build')
    lines = ['.. Generated by scripts/datasheet_rows.py from the ' + run + ' and signoff/pending; do not edit.', '',
             '.. list-table::', '   :header-rows: 1', '   :widths: 30 16 30 12 12', '',
             '   * - Row', '     - Limit', '     - Figure (corners)', '     - Source', '     - Status']
    reasons = pending_reasons()
    for path in CONFIGS:
        name = os.path.splitext(os.path.basename(path))[0]
        table = os.path.join(build, 'signoff', name, 'spec', 'values.csv')
        values = {}
        with open(table) as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record['row'], []).append((float(record['value']), record['where']))
        for row in rows_of(path):
            found = values.get(row['name'], [])
            numbers = [v for v, _ in found]
            wheres = [w for _, w in found]
            if not numbers:
                verdict, figure = outside_ci(reasons.get(f"{name}:spec:{row['name']}"))
            elif row['name'] in ESTIMATED:
                verdict, figure = status(row, numbers), ESTIMATED[row['name']](row, numbers, wheres, build)
            else:
                verdict, figure = status(row, numbers), figure_text(row, numbers, wheres)
            lines += [f"   * - {row['about']} ({row['name']})",
                      f'     - {limit_text(row)}',
                      f'     - {figure}',
                      f"     - {source(row['name'])}",
                      f'     - {verdict}']
    with open('doc/datasheet_rows.rst', 'w') as handle:
        handle.write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    main()
