#!/usr/bin/env python3
"""Write the figures section of the integrator's user guide from one make test run.

    python3 doc/integrator_figures.py VALUES_CSV AC_SIM SCHEMATIC_DIR SIZING_RST NETLIST OUTPUT

VALUES_CSV is spec/values.csv of `signoff run signoff/olive_ladder.toml`, on
the extracted netlist. AC_SIM is the output of `signoff sim
signoff/olive_ladder.toml ac` on the same netlist. SCHEMATIC_DIR holds
schematic_BENCH.txt, the output of `signoff sim ... BENCH --schematic` for
every bench, whose row lines give the worst figure on the schematic and whose
noise runs give the device groups. SIZING_RST is the sizing report, whose noise
budget is set beside those groups, and NETLIST the extracted netlist that the
sign-off simulated. The limits come from signoff/olive_ladder.limits.toml. The
script judges nothing: each row's verdict is the sign-off's. It fails on a
missing file, a row of the specification with no value at a CI corner, or a
line it cannot read.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
from rst_tables import list_table  # noqa: E402
from sim_output import NUMBER, SimOutputError, runs  # noqa: E402
from ugf_vs_gm import CheckError, predicted  # noqa: E402
from wiring import WiringError, wiring  # noqa: E402

LIMITS = Path(__file__).resolve().parents[1] / 'signoff' / 'olive_ladder.limits.toml'
BENCHES = ['ac', 'gout', 'tune', 'thd', 'supply', 'offset', 'noise', 'startup']
GROUPS = ['m1', 'm2', 'm3', 'm4', 'm5', 'ms', 'mp5', 'mi', 'mp1', 'mp2']


class FigureError(Exception):
    pass


def number(value):
    """Three significant digits, without an exponent for the sizes met here."""
    if value == 0:
        return '0'
    if abs(value) >= 1000:
        return f'{value:.0f}'
    text = f'{value:.3g}'
    if 'e' in text:
        mantissa, exponent = text.split('e')
        return f'{mantissa}e{int(exponent)}'
    return text


def section(title, text):
    return [title, '-' * len(title), '', text, '']


def limit_text(spec):
    parts = []
    if 'min' in spec:
        parts.append(f'at least {spec["min"]}')
    if 'max' in spec:
        parts.append(f'at most {spec["max"]}')
    return ', '.join(parts)


def read_values(path):
    values = {}
    with open(path, newline='') as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ['row', 'where', 'value', 'unit', 'netlist']:
            raise FigureError(f'integrator figures: {path} has columns {reader.fieldnames}')
        for record in reader:
            try:
                values[(record['row'], record['where'], record['netlist'])] = float(record['value'])
            except ValueError:
                raise FigureError(f'integrator figures: {path} gives {record["value"]!r} for {record["row"]}') from None
    return values


def read_sim(path, bench):
    """The figures of each run that signoff sim printed for one bench, by where."""
    try:
        return runs(Path(path).read_text(), bench, str(path))
    except SimOutputError as error:
        raise FigureError(f'integrator figures: {error}') from None


def schematic_worst(directory):
    """The worst figure of every row on the schematic, from the row lines of signoff sim --schematic."""
    worst = {}
    for bench in BENCHES:
        path = Path(directory) / f'schematic_{bench}.txt'
        text = path.read_text()
        for line in text.splitlines():
            if not line.startswith('row '):
                continue
            match = re.fullmatch(r'row (\w+), (?:met|missed) on the schematic: (' + NUMBER + r') \S+ \([^)]*\) at ([^;]+)(?:;.*)?',
                                 line.strip())
            if not match:
                raise FigureError(f'integrator figures: unreadable row line {line!r} in {path}')
            worst[match.group(1)] = (float(match.group(2)), match.group(3).strip())
    return worst


def budget(path):
    """The noise budget of the sizing report, nV/rtHz by device group."""
    text = Path(path).read_text()
    found = {}
    for group in GROUPS + ['total']:
        match = re.search(r'^   \* - ' + re.escape(group.upper() if group != 'total' else 'total')
                          + r'\n     - (' + NUMBER + r')\n', text, re.M)
        if not match:
            raise FigureError(f'integrator figures: the sizing report has no noise budget for {group}')
        found[group] = float(match.group(1))
    return found


def spec_rows(values, limits, corners, worst):
    """Rows of the guide's tables: each CI corner on the extracted netlist, and the worst on the schematic."""
    binding, stretch = [], []
    for spec in limits['spec']:
        if spec.get('cell') != 'gmc_integrator':
            continue
        target = stretch if spec.get('stretch') else binding
        name = spec['name']
        where, shown = worst.get(name, (None, None))[::-1]
        schematic = '' if shown is None else f'{number(shown)} ({where})'
        if '.area_um2' in spec['figure']:
            keys = [k for k in values if k[0] == name and k[2] == 'layout']
            if len(keys) != 1:
                raise FigureError(f'integrator figures: no value of {name}')
            target.append([name, limit_text(spec), spec['unit'], number(values[keys[0]])] + [''] * len(corners))
            continue
        if 'samples' in spec:
            keys = [k for k in values if k[0] == name and k[2] == 'layout']
            if not keys:
                raise FigureError(f'integrator figures: no value of {name}')
            numbers = [values[k] for k in keys]
            statistic = spec.get('statistic', 'every sample')
            text = number(numbers[0]) if len(numbers) == 1 else f'{number(min(numbers))} to {number(max(numbers))}'
            target.append([f'{name} ({statistic}, {spec["samples"]} samples, tt)', limit_text(spec), spec['unit'],
                           text] + [''] * (len(corners) - 1) + [schematic])
            continue
        vcs = spec.get('at', {}).get('vc', [None])
        for vc in vcs:
            cells = []
            for corner in corners:
                place = corner if vc is None else f'{corner} vc={vc}'
                key = (name, place, 'layout')
                if key not in values:
                    raise FigureError(f'integrator figures: no value of {name} at {place}')
                cells.append(number(values[key]))
            label = name if vc is None else f'{name}, V_C = {vc} V'
            shown_here = schematic if vc is None or (where or '').endswith(f'vc={vc}') else ''
            target.append([label, limit_text(spec), spec['unit']] + cells + [shown_here])
    return binding, stretch


def render(values_path, ac_path, schematic_dir, sizing_path, netlist_path):
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner['name'] for corner in limits['corner']]
    values = read_values(values_path)
    worst = schematic_worst(schematic_dir)
    binding, stretch = spec_rows(values, limits, corners, worst)
    ac = read_sim(ac_path, 'ac')
    noise = read_sim(Path(schematic_dir) / 'schematic_noise.txt', 'noise')
    if 'tt' not in noise:
        raise FigureError(f'integrator figures: no noise run at tt in {schematic_dir}')
    try:
        wires = wiring(Path(netlist_path).read_text(), ['outp', 'outn'], str(netlist_path))
    except WiringError as error:
        raise FigureError(f'integrator figures: {error}') from None
    schematic_ac = read_sim(Path(schematic_dir) / 'schematic_ac.txt', 'ac')
    plan = budget(sizing_path)
    header = ['row', 'limit', 'unit'] + corners + ['schematic, worst']
    out = ['.. Generated by doc/integrator_figures.py from one make test run (make doc-figures); do not edit.', '',
           *section('Binding rows after extraction',
                    'From ``signoff run signoff/olive_ladder.toml`` (its spec/values.csv), on the netlist that the sign-off '
                    'extracts from ``build/gds/gmc_integrator.gds``, at the five CI corners. A row with samples is the '
                    'statistic over 40 fixed-seed mismatch samples at tt. The last column is the worst figure of the same '
                    'row on the schematic and where it falls, from ``signoff sim signoff/olive_ladder.toml BENCH '
                    '--schematic``. The sign-off judges each row.')]
    out += list_table(header, binding)
    out += section('Stretch rows after extraction', 'From the same runs. Stretch rows are printed and gate nothing.')
    out += list_table(header, stretch)
    out += section('Open-loop figures of the ac bench',
                   'From ``signoff sim signoff/olive_ladder.toml ac`` on the extracted netlist, the run that '
                   '``make check-ugf`` reads. g_m is taken at 1 Hz with the outputs free, C is the capacitance of one '
                   'output at f_u, and the last column is the ratio of f_u to g_m / (2 pi C).')
    rows = []
    for corner in corners:
        for where in (f'{corner} vc=1.4', corner, f'{corner} vc=2.2'):
            if where not in ac:
                raise FigureError(f'integrator figures: no ac run at {where}')
            f = ac[where]
            vc = where.split('vc=')[1] if 'vc=' in where else '1.8'
            ratio = f['ugf_hz'] / predicted(f['gm_us'], f['cnode_pf'])
            rows.append([corner, vc, number(f['dc_gain_db']), number(f['gm_us']), number(f['ugf_hz'] / 1e6),
                         number(f['phase_deg']), number(f['cnode_pf']), number(f['cmim_pf']), f'{ratio:.3f}'])
    out += list_table(['corner', 'V_C (V)', 'DC gain (dB)', 'g_m (uS)', 'f_u (MHz)', 'phase at f_u (deg)',
                  'C per output (pF)', 'MIM per output (pF)', 'f_u / (g_m / 2 pi C)'], rows)
    if 'tt' not in schematic_ac:
        raise FigureError(f'integrator figures: no schematic ac run at tt in {schematic_dir}')
    grown = ac['tt']['cnode_pf'] - schematic_ac['tt']['cnode_pf']
    out += section('Wiring on the outputs',
                   'Every capacitor that the extraction adds on each output, to ground and to other nets, summed by '
                   '``benches/wiring.py`` from the extracted netlist. Beside it, the growth of C per output at tt from the '
                   'schematic to the extracted netlist in the ac bench, which also holds the drawn junctions.')
    out += list_table(['output', 'wiring (fF)', 'C per output, schematic to extracted, tt (fF)'],
                 [[net, number(wires[net]), number(grown * 1e3)] for net in ('outp', 'outn')])
    out += section('Noise by device group',
                   'Input-referred density at 100 kHz, tt, V_C = 1.8 V: the noise bench with benches/noise_groups.py, '
                   'from ``signoff sim signoff/olive_ladder.toml noise --schematic``, beside the budget '
                   'of the sizing report (doc/sizing.rst, Budgets). The groups follow the schematic\'s instance names, '
                   'which the extracted netlist does not keep.')
    rows = []
    for group in GROUPS:
        key = f'vn_{group}_nv'
        if key not in noise['tt']:
            raise FigureError(f'integrator figures: the noise run printed no {key}')
        rows.append([group.upper(), number(noise['tt'][key]), number(plan[group])])
    others = [name for name in noise['tt'] if name.startswith('vn_') and name not in
              {f'vn_{g}_nv' for g in GROUPS} | {'vn_nv', 'vn_groups_total_nv'}]
    for name in sorted(others):
        rows.append([name[3:-3], number(noise['tt'][name]), 'not budgeted'])
    rows.append(['total', number(noise['tt']['vn_nv']), number(plan['total'])])
    out += list_table(['group', 'noise bench (nV/rtHz)', 'sizing budget (nV/rtHz)'], rows)
    return '\n'.join(out)


def main(argv):
    if len(argv) != 7:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        text = render(*argv[1:6])
    except (OSError, FigureError, CheckError, KeyError) as error:
        print(f'integrator figures: {error}', file=sys.stderr)
        return 1
    Path(argv[6]).write_text(text)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
