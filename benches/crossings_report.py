#!/usr/bin/env python3
# Figures of the integrator and the filter at the corner crossings, beside the CI corners
#
# Reads what make crossings leaves for each bench (BENCH.txt, BENCH.csv,
# BENCH.status and devvolt/WHERE.json) and writes doc/crossings.rst. A row
# missed at a crossing passes only where signoff/pending lists it as
# olive:crossings:ROW:CORNER, and a g_out that is not positive always fails.
#
#     python3 benches/crossings_report.py build/crossings doc/crossings.rst

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from rst_tables import list_table
from sim_output import NUMBER

CONFIG = 'signoff/crossings.toml'
CI_LIMITS = 'signoff/olive_ladder.limits.toml'
PENDING = 'signoff/pending'
VC = ('1.4', '1.8', '2.2')

# Benches, whether they run at the three V_C, and their figures
BENCHES = {
    'gout': (True, ('gout_ns', 'gout_self_cm_ns')),
    'ac': (True, ('dc_gain_db', 'dc_phase_deg', 'ugf_hz', 'phase_deg', 'cmim_pf', 'cnode_pf', 'gm_us')),
    'tune': (False, ('gm_us', 'tune_up_pct', 'tune_down_pct', 'gm_self_cm_us')),
    'thd': (True, ('thd_pct', 'thd_self_cm_pct')),
    'supply': (True, ('idd_ua', 'vocm_v')),
    'noise': (False, ('vn_nv',)),
    'startup': (False, ('settle_us', 'vout_end_mv')),
    'devvolt': (True, ('vds_max_v', 'vgs_max_v', 'vgd_max_v', 'vbs_max_v', 'normal_max_v', 'pulled_max_v')),
    'lpf_ac': (False, ('dc_gain_db', 'peak_db', 'ripple_db', 'fc_khz', 'stopband_db', 'gdd_us')),
    'lpf_supply': (True, ('idd_ua', 'vcm_in_v', 'vcm_n1_v', 'vcm_nl_v', 'vcm_out_v', 'vd_n1_mv', 'vd_nl_mv',
                          'vd_out_mv')),
}
FILTER_BENCHES = ('lpf_ac', 'lpf_supply')

# Filter figures summed up over the crossings, with their labels
FILTER_FIGURES = (
    ('lpf_ac', 'ripple_db', 'passband ripple', 'dB'),
    ('lpf_ac', 'gdd_us', 'group-delay spread, 34.5 kHz to 138 kHz', 'us'),
    ('lpf_ac', 'fc_khz', 'passband edge', 'kHz'),
    ('lpf_supply', 'vcm_n1_v', 'common mode of n1', 'V'),
    ('lpf_supply', 'vcm_nl_v', 'common mode of nl', 'V'),
    ('lpf_supply', 'vcm_out_v', 'common mode of the output', 'V'),
    ('lpf_supply', 'idd_ua', 'supply current', 'uA'),
)
NODES = ('vcm_n1_v', 'vcm_nl_v', 'vcm_out_v')
F8_CORNER = 'ff_hot_3v0'
POSITIVE = (('gout', 'gout_ns'), ('gout', 'gout_self_cm_ns'))
KINDS = ('vds', 'vgs', 'vgd', 'vbs')
JSON_KEYS = ('value_v', 'device', 'schematic', 'condition')
PULLED = ('outp_low', 'outn_low')


class ReportError(Exception):
    pass


def load_config(path, root):
    """Corners and rows of a configuration, following its includes."""
    try:
        with open(root / path, 'rb') as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ReportError(f'crossings: cannot read {path}: {error.strerror}') from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f'crossings: {path} is not TOML: {error}') from None
    corners, rows = [], []
    if 'include' in data:
        corners, rows = load_config(data['include'], root)
    corners += [corner['name'] for corner in data.get('corner', [])]
    rows += data.get('spec', [])
    return corners, rows


def where_key(where):
    """(corner, vc) of a run's place, 'tt vc=1.4' or 'tt'."""
    match = re.fullmatch(r'(\w+)(?: vc=(' + NUMBER + r'))?', where)
    if not match:
        raise ReportError(f'crossings: cannot read the place {where!r}')
    return match.group(1), match.group(2)


def read_runs(text, bench, source):
    """{(corner, vc): figures or an error text} from the printed output of one bench."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(bench + ' '):
            continue
        match = re.fullmatch(re.escape(bench) + r' (\w+(?: vc=\S+)?)(?: mismatch)?: (.*)', line.strip())
        if not match:
            raise ReportError(f'crossings: unreadable line {line!r} in {source}')
        if ' mismatch:' in line:
            raise ReportError(f'crossings: {source} holds mismatch samples, run with --samples 0')
        key = where_key(match.group(1))
        if key in found:
            raise ReportError(f'crossings: run {match.group(1)} is printed twice in {source}')
        figures = {}
        for item in match.group(2).split(', '):
            pair = re.fullmatch(r'(\w+)=(' + NUMBER + ')', item)
            if not pair:
                figures = match.group(2)
                break
            figures[pair.group(1)] = float(pair.group(2))
        found[key] = figures
    return found


def read_values(path):
    """{(row, corner, vc): value} from a values.csv of signoff."""
    values = {}
    try:
        with open(path, newline='') as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {'row', 'where', 'value'} <= set(reader.fieldnames):
                raise ReportError(f'crossings: {path} has no row, where and value columns')
            for line in reader:
                corner, vc = where_key(line['where'])
                try:
                    value = float(line['value'])
                except (TypeError, ValueError):
                    raise ReportError(f'crossings: {path} gives {line["value"]!r} for {line["row"]}') from None
                values[(line['row'], corner, vc)] = value
    except OSError as error:
        raise ReportError(f'crossings: cannot read {path}: {error.strerror}') from None
    return values


def read_worst_devices(folder, corners):
    """{(corner, vc): {kind: worst device}} from the devvolt runs' JSON files, over every condition and in
    normal operation alone (the conditions that hold no output at vss)."""
    devices, normal = {}, {}
    for corner in corners:
        for vc in VC:
            path = folder / 'devvolt' / f'{corner}_vc_{vc}.json'
            try:
                data = json.loads(path.read_text())
                devices[(corner, vc)] = {kind: {key: data['worst'][kind][key] for key in JSON_KEYS}
                                         for kind in KINDS}
                conditions = data['by_condition']
                normal[(corner, vc)] = {}
                for kind in KINDS:
                    found = [dict({key: record[kind][key] for key in JSON_KEYS if key != 'condition'},
                                  condition=condition)
                             for condition, record in conditions.items() if condition not in PULLED]
                    normal[(corner, vc)][kind] = max(found, key=lambda entry: entry['value_v'])
            except OSError:
                raise ReportError(f'crossings: no {path}') from None
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                raise ReportError(f'crossings: {path} is not a devvolt record ({error})') from None
    return devices, normal


def read_pending(path):
    """The crossing rows of the pending list, {(row, corner): reason}."""
    listed = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f'crossings: cannot read {path}: {error.strerror}') from None
    for line in lines:
        match = re.match(r'olive:crossings:(\w+):(\w+)\s+(.*)', line)
        if match:
            listed[(match.group(1), match.group(2))] = match.group(3)
    return listed


def margin(value, row):
    """Distance inside the row's nearer bound, negative outside."""
    sides = []
    if 'min' in row:
        sides.append(value - row['min'])
    if 'max' in row:
        sides.append(row['max'] - value)
    return min(sides)


def worst_of(values, row):
    """The (place, value) with the least margin; the first of equals."""
    return min(values, key=lambda item: margin(item[1], row))


def extremes(runs, bench, name, corners):
    """The least and the greatest ((corner, vc), value) of a figure over some corners; the first of equals."""
    found = [(key, figures[name]) for key, figures in runs[bench].items()
             if key[0] in corners and isinstance(figures, dict) and name in figures]
    if not found:
        raise ReportError(f'crossings: {bench} gives no {name} at {", ".join(corners)}')
    return min(found, key=lambda item: item[1]), max(found, key=lambda item: item[1])


def collect(folder, root):
    """Every run, row value and worst device, with the problems found."""
    if not folder.is_dir():
        raise ReportError(f'crossings: no folder {folder}, run make crossings')
    corners, rows = load_config(CONFIG, root)
    ci_corners, _ = load_config(CI_LIMITS, root)
    crossings = [corner for corner in corners if corner not in ci_corners]
    if not crossings:
        raise ReportError(f'crossings: {CONFIG} names no corner beyond the CI corners')
    if F8_CORNER not in crossings:
        raise ReportError(f'crossings: {CONFIG} has no crossing {F8_CORNER}, which the filter section reports')
    problems, runs, values = [], {}, {}
    for bench, (at_vc, names) in BENCHES.items():
        out, table, status = (folder / f'{bench}.{ext}' for ext in ('txt', 'csv', 'status'))
        try:
            text = out.read_text()
            code = status.read_text().strip()
        except OSError as error:
            raise ReportError(f'crossings: cannot read {error.filename}: {error.strerror}') from None
        if code != '0':
            problems.append(f'signoff sim {bench} exited with status {code}')
        runs[bench] = read_runs(text, bench, out)
        values.update(read_values(table))
        for corner in corners:
            for vc in (VC if at_vc else (None,)):
                figures = runs[bench].get((corner, vc))
                place = corner + (f' vc={vc}' if vc else '')
                if figures is None:
                    problems.append(f'{bench} has no run at {place}')
                elif isinstance(figures, str):
                    problems.append(f'{bench} failed at {place}: {figures}')
                else:
                    absent = [name for name in names if name not in figures]
                    if absent:
                        problems.append(f'{bench} at {place} printed no {", ".join(absent)}')
    for bench, name in POSITIVE:
        for (corner, vc), figures in runs[bench].items():
            if isinstance(figures, dict) and name in figures and figures[name] <= 0:
                problems.append(f'{bench}.{name} is {figures[name]:g} at {corner} vc={vc}, not positive (S2)')
    devices = read_worst_devices(folder, corners)
    return corners, ci_corners, crossings, rows, runs, values, devices, problems


def judge(rows, values, crossings, ci_corners):
    """Each row's worst crossing and worst CI corner, and the misses at the crossings."""
    verdicts, misses = [], []
    for row in rows:
        found = [((corner, vc), value) for (name, corner, vc), value in values.items() if name == row['name']]
        at_crossings = [item for item in found if item[0][0] in crossings]
        at_ci = [item for item in found if item[0][0] in ci_corners]
        if not at_crossings:
            continue
        worst = worst_of(at_crossings, row)
        worst_ci = worst_of(at_ci, row) if at_ci else None
        verdicts.append((row, worst, worst_ci))
        for (corner, vc), value in at_crossings:
            if margin(value, row) < 0:
                misses.append((row['name'], corner, vc, value))
    return verdicts, misses


def check_pending(misses, listed):
    """Problems where the misses and the pending rows disagree."""
    problems = []
    missed = {(name, corner) for name, corner, _, _ in misses}
    for name, corner in sorted(missed - set(listed)):
        figures = ', '.join(f'{value:g}' + (f' at vc={vc}' if vc else '')
                            for row, where, vc, value in misses if (row, where) == (name, corner))
        problems.append(f'row {name} misses at {corner} ({figures}) and signoff/pending has no '
                        f'olive:crossings:{name}:{corner}')
    for name, corner in sorted(set(listed) - missed):
        problems.append(f'signoff/pending lists olive:crossings:{name}:{corner}, which no longer misses')
    return problems


def number(value):
    if value is None:
        return ''
    if isinstance(value, str):
        return 'failed'
    return f'{value:.4g}'


def limit_text(row):
    if 'min' in row and 'max' in row:
        return f'{row["min"]:g} to {row["max"]:g}'
    return f'at least {row["min"]:g}' if 'min' in row else f'at most {row["max"]:g}'


def render(command, run_name, root, corners, ci_corners, crossings, rows, runs, values, devices, verdicts, misses,
           listed):
    """The text of doc/crossings.rst."""
    missed = {(name, corner, vc) for name, corner, vc, _ in misses}
    specified = {row['name'] for row in load_config(CI_LIMITS, root)[1]}
    lines = ['..', f'   Generated by {command}, so edit benches/crossings_report.py instead.', '',
             'Corner crossings', '================', '',
             'The integrator and the filter are signed off at five corners, all at 3.3 V. The specification allows '
             'a supply of 3.0 V to 3.6 V and -40 C to 85 C, so the shortest benches are run once more at the '
             'corner crossings below, with no mismatch samples. The integrator\'s benches run on its extracted '
             'layout. The filter\'s lpf_ac and lpf_supply benches run on the filter\'s schematic with the '
             'integrator\'s schematic in every instance, as in the sign-off, because the filter has no layout. '
             f'The figures on this page come from {run_name}.', '']
    lines += list_table(['crossing', 'MOS', 'resistors and capacitors', 'vdd (V)', 'temperature (C)'],
                   crossing_rows(crossings, root))
    lines += ['Rows', '----', '',
              'signoff sim judges each row at every crossing and CI corner. The gout, ac, thd, supply, devvolt and '
              'lpf_supply benches run at V_C = 1.4 V, 1.8 V and 2.2 V, and their rows are judged at all three, also '
              'where the sign-off judges a row at 1.8 V alone. The lpf_ac bench runs at V_C = 1.8 V, where the '
              'sign-off judges inband_ripple and group_delay_distortion. The rows over mismatch samples '
              '(offset_sigma and gout_positive_mismatch) are not run here. A row missed at a crossing is listed in '
              '``signoff/pending`` as ``olive:crossings:ROW:CORNER``, and the rows marked own are those of '
              '``signoff/crossings.toml``.', '']
    body = []
    for row, worst, worst_ci in verdicts:
        (corner, vc), value = worst
        status = 'met' if margin(value, row) >= 0 else 'missed'
        if row['name'] not in specified:
            status += ' (own row)'
        elif row.get('stretch'):
            status += ' (stretch)'
        ci = f'{number(worst_ci[1])} ({place(*worst_ci[0])})' if worst_ci else ''
        body.append([row['name'], limit_text(row), row.get('unit', ''), f'{number(value)} ({place(corner, vc)})',
                     ci, status])
    lines += list_table(['row', 'limit', 'unit', 'worst crossing', 'worst CI corner', 'status'], body)
    if misses:
        lines += ['The rows missed at the crossings, with the reason given in ``signoff/pending``:', '']
        for name, corner in dict.fromkeys((name, corner) for name, corner, _, _ in misses):
            figures = ', '.join(number(value) + (f' at V_C = {vc} V' if vc else '')
                                for row, where, vc, value in misses if (row, where) == (name, corner))
            reason = listed.get((name, corner), 'not in signoff/pending')
            lines.append(f'- {name} at {corner}: {figures}. {reason}')
        lines.append('')
    lines += filter_section(crossings, ci_corners, runs)
    lines += ['Figures', '-------', '',
              'Every figure of every bench at each crossing. The last column gives the worst CI corner for a '
              'figure that a row judges, and the range over the CI corners for any other. A figure that misses '
              'its row is marked.', '']
    for bench, (at_vc, names) in BENCHES.items():
        lines += [f'{bench} bench', '~' * (len(bench) + 6), '']
        body = []
        for name in names:
            for vc in (VC if at_vc else (None,)):
                label = name + (f' (V_C = {vc} V)' if vc else '')
                cells = [label]
                for corner in crossings:
                    figures = runs[bench].get((corner, vc))
                    value = figures.get(name) if isinstance(figures, dict) else figures
                    text = number(value)
                    if any((row['name'], corner, vc) in missed for row in rows
                           if row['figure'] == f'{bench}.{name}'):
                        text += ' (miss)'
                    cells.append(text)
                cells.append(ci_cell(bench, name, vc, rows, runs, values, ci_corners))
                body.append(cells)
        lines += list_table(['figure'] + crossings + ['CI corners'], body)
    lines += devices_section(crossings, ci_corners, devices, runs)
    return '\n'.join(lines).rstrip() + '\n'


def filter_section(crossings, ci_corners, runs):
    """The filter's figures over the crossings, and its nodes at the crossing of design review case F8."""
    body = []
    for bench, name, label, unit in FILTER_FIGURES:
        least, greatest = extremes(runs, bench, name, crossings)
        ci_least, ci_greatest = extremes(runs, bench, name, ci_corners)
        body.append([f'{label} ({name})', unit, f'{number(least[1])} ({place(*least[0])})',
                     f'{number(greatest[1])} ({place(*greatest[0])})',
                     f'{number(ci_least[1])} ({place(*ci_least[0])}) to {number(ci_greatest[1])} '
                     f'({place(*ci_greatest[0])})'])
    spread = max(max(figures[name] for name in NODES) - min(figures[name] for name in NODES)
                 for (corner, _), figures in runs['lpf_supply'].items()
                 if corner in crossings and isinstance(figures, dict) and all(name in figures for name in NODES))
    lines = ['Filter', '------', '',
             'The lpf_tune and lpf_decay benches of the filter are not run here. The table gives the least and the '
             'greatest value of each figure over the crossings, and the range over the CI corners. Without '
             'mismatch the eight instances are equal, and the common modes of n1, nl and the output differ by at '
             f'most {spread * 1e3:.1f} mV at any crossing and V_C, to the 0.1 mV that the bench prints.', '']
    lines += list_table(['figure', 'unit', 'least at a crossing', 'greatest at a crossing', 'CI corners'], body)
    lines += [f'Design review case F8 asks for the node common modes at ff, 85 C and 3.0 V, which is {F8_CORNER}. '
              'There the lpf_supply bench gives:', '']
    body = []
    for vc in VC:
        figures = runs['lpf_supply'].get((F8_CORNER, vc))
        if not isinstance(figures, dict):
            raise ReportError(f'crossings: lpf_supply has no figures at {place(F8_CORNER, vc)}')
        body.append([vc] + [number(figures.get(name)) for name in NODES + ('idd_ua',)])
    lines += list_table(['V_C (V)', 'n1 (V)', 'nl (V)', 'output (V)', 'supply current (uA)'], body)
    return lines


def crossing_rows(crossings, root):
    with open(root / CONFIG, 'rb') as handle:
        data = tomllib.load(handle)
    found = {corner['name']: corner for corner in data.get('corner', [])}
    return [[name, found[name]['process'], found[name].get('res', 'typ'), f'{found[name]["vdd"]:.1f}',
             f'{found[name]["temp"]:g}'] for name in crossings]


def place(corner, vc):
    return corner + (f' vc={vc}' if vc else '')


def ci_cell(bench, name, vc, rows, runs, values, ci_corners):
    """The worst CI corner of a judged figure, or the CI range of another."""
    judging = [row for row in rows if row['figure'] == f'{bench}.{name}'
               and any((row['name'], corner, vc) in values for corner in ci_corners)]
    if judging:
        row = judging[0]
        found = [((corner, vc), values[(row['name'], corner, vc)]) for corner in ci_corners
                 if (row['name'], corner, vc) in values]
        (corner, _), value = worst_of(found, row)
        return f'{number(value)} ({corner})'
    found = [runs[bench][(corner, vc)][name] for corner in ci_corners
             if isinstance(runs[bench].get((corner, vc)), dict) and name in runs[bench][(corner, vc)]]
    if not found:
        return ''
    return f'{number(min(found))} to {number(max(found))}'


def device_table(crossings, ci_corners, devices):
    body = []
    for corner in crossings + ['CI corners']:
        cells = [corner]
        for kind in KINDS:
            pool = [(key, record[kind]) for key, record in devices.items()
                    if (key[0] == corner if corner != 'CI corners' else key[0] in ci_corners)]
            key, record = max(pool, key=lambda item: item[1]['value_v'])
            where = f'{key[0]} ' if corner == 'CI corners' else ''
            cells.append(f'{record["value_v"]:.3f} V, {record["schematic"]} ({record["device"]}), '
                         f'{where}{record["condition"]}, vc={key[1]}')
        body.append(cells)
    return list_table(['corner', 'drain-source', 'gate-source', 'gate-drain', 'bulk-source'], body)


def devices_section(crossings, ci_corners, devices, runs):
    every, normal = devices
    lines = ['Device voltages', '---------------', '',
             'The devvolt bench (``benches/device_voltages.py``) finds the largest drain-source, gate-source, '
             'gate-drain and bulk-source voltage on any MOS device of the extracted block. It runs the operating '
             'point, the operating points with the input overdriven by +0.4 V and -0.4 V, the operating points '
             'with outp or outn held at vss through 1 ohm (outp_low, outn_low), and the 10 us supply ramp of the '
             'startup bench. The rating is 3.3 V for every terminal pair, from the V_GS maximum of the SG13G2 '
             'Process Specification (Rev. 1.2, sections 2.4 HV-NMOS and 2.5 HV-PMOS). Each cell gives the largest '
             'voltage over V_C = 1.4 V, 1.8 V and 2.2 V, the device by its schematic name and its extracted one, '
             'and the condition.', '',
             'In normal operation, with no output held at vss:', '']
    lines += device_table(crossings, ci_corners, normal)
    lines += ['With every condition, an output held at vss included:', '']
    lines += device_table(crossings, ci_corners, every)
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description='figures of the corner crossings')
    parser.add_argument('folder')
    parser.add_argument('output')
    parser.add_argument('--root', default='.')
    parser.add_argument('--pending', default=PENDING)
    parser.add_argument('--date', help='day of the run, YYYY-MM-DD, which the page names')
    args = parser.parse_args(argv[1:])
    root = Path(args.root)
    command = 'make crossings (python3 benches/crossings_report.py ' + ' '.join(argv[1:]) + ')'
    if args.date and not re.fullmatch(r'\d{4}-\d{2}-\d{2}', args.date):
        print(f'crossings: --date {args.date!r} is not YYYY-MM-DD', file=sys.stderr)
        return 1
    run_name = f'the make crossings run of {args.date}' if args.date else 'one run of ``make crossings``'
    try:
        corners, ci_corners, crossings, rows, runs, values, devices, problems = collect(Path(args.folder), root)
        listed = read_pending(root / args.pending)
        verdicts, misses = judge(rows, values, crossings, ci_corners)
        problems += check_pending(misses, listed)
        text = render(command, run_name, root, corners, ci_corners, crossings, rows, runs, values, devices, verdicts,
                      misses, listed)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f'crossings: wrote {args.output}, {len(crossings)} crossings, {len(misses)} row misses')
    for name, corner, vc, value in misses:
        print(f'crossings: row {name} missed at {place(corner, vc)}: {value:g}')
    for problem in problems:
        print(f'crossings: FAIL {problem}', file=sys.stderr)
    return 1 if problems else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
