#!/usr/bin/env python3
# Behavioural model of gmc_integrator against the extracted block
#
# Runs the built ac, tune, thd and supply decks in plain ngspice with the
# Verilog-A model in place of the block, at the points of POINTS, and holds
# each figure against the same bench on the extracted block: the sign-off run
# (spec/values.csv and the ac runs of make check-ugf) at the fitted V_C, and
# the runs of make model-points between them. A miss passes only where
# signoff/pending lists it as olive:model:FIGURE:CORNER:VC.
#
#     python3 benches/model_check.py --osdi OSDI --lib LIB --ac AC_SIM --values VALUES_CSV \
#         --points POINTS_SIM --work FOLDER

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rst_tables import list_table
from sim_output import NUMBER, SimOutputError, runs

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / 'build' / 'benches'
PENDING = ROOT / 'signoff' / 'pending'
CORNERS = ('tt', 'ss_hot', 'ff_cold', 'sf', 'fs')
CONTROLS = ('1.4', '1.8', '2.2')

# Points of the comparison: the fitted V_C at tt, ss_hot and ff_cold, tt
# between them, and sf and fs at 1.8 V
POINTS = (('tt', '1.4'), ('tt', '1.6'), ('tt', '1.8'), ('tt', '2.0'), ('tt', '2.2'),
          ('ss_hot', '1.4'), ('ss_hot', '1.8'), ('ss_hot', '2.2'),
          ('ff_cold', '1.4'), ('ff_cold', '1.8'), ('ff_cold', '2.2'),
          ('sf', '1.8'), ('fs', '1.8'))

# Benches of the model at each point; tune sweeps V_C itself and runs once a corner
POINT_BENCHES = ('ac', 'thd', 'supply')

# Names of the figures in signoff/pending
NAMES = {'g_m (uS)': 'gm', 'sign of g_m': 'gm_sign', 'DC gain (dB)': 'dc_gain', 'f_u (Hz)': 'ugf',
         'output common mode (V)': 'vocm', 'THD (%)': 'thd', 'g_m(2.2 V) / g_m(1.8 V)': 'tune_up',
         'g_m(1.4 V) / g_m(1.8 V)': 'tune_down', 'supply current (uA)': 'idd'}

# Tolerances: relative, absolute or a factor either way
GM_RELATIVE = 0.03
GAIN_DB = 1.0
UGF_RELATIVE = 0.05
VOCM_V = 0.030
IDD_RELATIVE = 0.05
THD_FACTOR = 1.5


class CheckError(Exception):
    pass


def model_deck(bench, corner, control, osdi, library):
    """A built deck with the block's subcircuit replaced by the model of one corner, at one V_C."""
    path = BENCHES / f'{bench}.sp'
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CheckError(f'model_check: no built deck {path}, run make benches first') from None
    starts = [k for k, line in enumerate(lines) if re.match(r'\.subckt gmc_integrator\s', line, re.I)]
    if len(starts) != 1:
        raise CheckError(f'model_check: {path} defines gmc_integrator {len(starts)} times, expected once')
    end = next((k for k in range(starts[0], len(lines)) if re.match(r'\.ends\b', lines[k], re.I)), None)
    if end is None:
        raise CheckError(f'model_check: {path} has no .ends after gmc_integrator')
    wrapper = [f'.include "{library}"',
               '.subckt gmc_integrator inp inn outp outn vc vdd vss',
               f'N1 inp inn outp outn vc vdd vss gmc_integrator_{corner}',
               '.ends gmc_integrator']
    body = lines[1:starts[0]] + wrapper + lines[end + 1:]
    closing = max(k for k, line in enumerate(body) if re.match(r'\.end\s*$', line, re.I))
    body = body[:closing] + [f'.param vc={control}'] + body[closing:]

    # Load the model before the netlist is read
    return '\n'.join([lines[0], '.control', f'pre_osdi {osdi}', '.endc'] + body) + '\n'


def run_deck(text, folder):
    """Every 'name = number' line of one ngspice run, as a dict."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = BENCHES / '.spiceinit'
    if not spiceinit.is_file():
        raise CheckError(f'model_check: no {spiceinit}, run make benches first')
    shutil.copy(spiceinit, folder / '.spiceinit')
    (folder / 'deck.sp').write_text(text)
    environment = dict(os.environ, PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'), PDK='ihp-sg13g2')
    try:
        result = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True,
                                timeout=600, env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f'model_check: ngspice did not run in {folder}: {error}') from None
    output = result.stdout + result.stderr
    (folder / 'run.log').write_text(output)
    if result.returncode != 0 or re.search(r'^\s*error|fatal|failed|not available', output, re.M | re.I):
        raise CheckError(f'model_check: ngspice failed in {folder}, see run.log')
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r'\s*(\w+)\s*=\s*(' + NUMBER + r')\s*', line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise CheckError(f'model_check: the run in {folder} printed no figure')
    return figures


def tuned_corners(points):
    """Corners whose 1.8 V point is compared, in order, which also get the tune and supply current rows."""
    return [corner for corner, control in points if control == '1.8']


def model_figures(osdi, library, work, workers=2, points=POINTS):
    """{(bench, corner, vc): figures} of the model, vc None for a bench run once."""
    jobs = []
    for corner, control in points:
        for bench in POINT_BENCHES:
            folder = Path(work) / f'{bench}_{corner}_vc_{control}'
            jobs.append(((bench, corner, control), model_deck(bench, corner, control, osdi, library), folder))
    for corner in tuned_corners(points):
        folder = Path(work) / f'tune_{corner}'
        jobs.append((('tune', corner, None), model_deck('tune', corner, '1.8', osdi, library), folder))
    print(f'model_check: {len(jobs)} model runs in {work}', flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run_deck(job[1], job[2]), jobs))
    return {key: figures for (key, _, _), figures in zip(jobs, results)}


def sim_runs(path, benches):
    """{(bench, corner, vc): figures} of the benches in one signoff sim output, vc 1.8 where none is named."""
    try:
        text = Path(path).read_text()
        found = {bench: runs(text, bench, path) for bench in benches}
    except OSError as error:
        raise CheckError(f'model_check: cannot read {path}: {error.strerror}') from None
    except SimOutputError as error:
        raise CheckError(f'model_check: {error}') from None
    table = {}
    for bench, bench_runs in found.items():
        for where, figures in bench_runs.items():
            corner, _, control = where.partition(' vc=')
            table[(bench, corner, control or '1.8')] = figures
    return table


def block_figures(ac_path, values_path, points_path, points=POINTS):
    """{(bench, corner, vc): figures} of the extracted block.

    The fitted V_C come from the sign-off run and the ac runs of check-ugf,
    the others from the runs of make model-points.
    """
    block = sim_runs(ac_path, ('ac',))
    between = [(corner, control) for corner, control in points if control not in CONTROLS]
    for corner, control in points:
        if control in CONTROLS and ('ac', corner, control) not in block:
            raise CheckError(f'model_check: {ac_path} has no ac run at {corner} vc={control}')
    if between:
        measured = sim_runs(points_path, POINT_BENCHES)
        for corner, control in between:
            for bench in POINT_BENCHES:
                if (bench, corner, control) not in measured:
                    raise CheckError(f'model_check: {points_path} has no {bench} run at {corner} vc={control}, '
                                     f'run make model-points')
                block[(bench, corner, control)] = measured[(bench, corner, control)]

    rows = {}
    try:
        with open(values_path, newline='') as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {'row', 'where', 'value'} <= set(reader.fieldnames):
                raise CheckError(f'model_check: {values_path} has no row, where and value columns')
            for line in reader:
                try:
                    rows[(line['row'], line['where'])] = float(line['value'])
                except (TypeError, ValueError):
                    raise CheckError(f'model_check: {values_path} gives {line["value"]!r} '
                                     f'for {line["row"]}') from None
    except OSError as error:
        raise CheckError(f'model_check: cannot read {values_path}: {error.strerror}') from None

    def row(name, where):
        if (name, where) not in rows:
            raise CheckError(f'model_check: {values_path} has no {name} at {where}')
        return rows[(name, where)]

    for corner in tuned_corners(points):
        block[('tune', corner, None)] = {'tune_up_pct': row('gm_tune_up', corner),
                                         'tune_down_pct': row('gm_tune_down', corner)}
        block[('supply', corner, '1.8')] = {'idd_ua': row('supply_current', corner)}
    for corner, control in points:
        if control not in CONTROLS:
            continue
        block.setdefault(('supply', corner, control), {})['vocm_v'] = row('output_common_mode',
                                                                         f'{corner} vc={control}')
        thd = row('thd', corner) if control == '1.8' else row('thd_vc_range', f'{corner} vc={control}')
        block[('thd', corner, control)] = {'thd_pct': thd}
    return block


def value(table, key, name, side):
    try:
        return table[key][name]
    except KeyError:
        bench, corner, control = key
        where = corner + (f' vc={control}' if control else '')
        raise CheckError(f'model_check: the {side} has no {bench}.{name} at {where}') from None


def compare(model, block, points=POINTS):
    """Rows (figure, corner, vc, block, model, difference, allowed, passed) and whether all passed."""
    rows = []

    def add(label, corner, control, expected, found, difference, allowed, passed):
        rows.append((label, corner, control, expected, found, difference, allowed, passed))

    tuned = tuned_corners(points)
    for corner in dict.fromkeys(corner for corner, _ in points):
        for control in [control for where, control in points if where == corner]:
            key = ('ac', corner, control)
            expected, found = value(block, key, 'gm_us', 'block'), value(model, key, 'gm_us', 'model')
            relative = (found - expected) / abs(expected)
            add('g_m (uS)', corner, control, expected, found, f'{relative:+.2%}', f'{GM_RELATIVE:.0%}',
                abs(relative) <= GM_RELATIVE)
            if control == '1.8':
                add('sign of g_m', corner, control, expected, found, 'same' if expected * found > 0 else 'opposite',
                    'same', expected * found > 0)
            expected, found = value(block, key, 'dc_gain_db', 'block'), value(model, key, 'dc_gain_db', 'model')
            add('DC gain (dB)', corner, control, expected, found, f'{found - expected:+.2f} dB', f'{GAIN_DB:g} dB',
                abs(found - expected) <= GAIN_DB)
            expected, found = value(block, key, 'ugf_hz', 'block'), value(model, key, 'ugf_hz', 'model')
            relative = (found - expected) / expected
            add('f_u (Hz)', corner, control, expected, found, f'{relative:+.2%}', f'{UGF_RELATIVE:.0%}',
                abs(relative) <= UGF_RELATIVE)
            key = ('supply', corner, control)
            expected, found = value(block, key, 'vocm_v', 'block'), value(model, key, 'vocm_v', 'model')
            add('output common mode (V)', corner, control, expected, found, f'{(found - expected) * 1e3:+.1f} mV',
                f'{VOCM_V * 1e3:g} mV', abs(found - expected) <= VOCM_V)
            key = ('thd', corner, control)
            expected, found = value(block, key, 'thd_pct', 'block'), value(model, key, 'thd_pct', 'model')
            factor = found / expected if expected > 0 and found > 0 else math.inf
            add('THD (%)', corner, control, expected, found, f'x {factor:.3f}', f'x {THD_FACTOR:g}',
                1 / THD_FACTOR <= factor <= THD_FACTOR)

        if corner not in tuned:
            continue

        # Tuning, as g_m at the ends of the range over g_m at 1.8 V
        key = ('tune', corner, None)
        for name, sign, control in (('tune_up_pct', 1, '2.2'), ('tune_down_pct', -1, '1.4')):
            expected = 1 + sign * value(block, key, name, 'block') / 100
            found = 1 + sign * value(model, key, name, 'model') / 100
            relative = (found - expected) / expected
            add(f'g_m({control} V) / g_m(1.8 V)', corner, None, expected, found, f'{relative:+.2%}',
                f'{GM_RELATIVE:.0%}', abs(relative) <= GM_RELATIVE)

        key = ('supply', corner, '1.8')
        expected, found = value(block, key, 'idd_ua', 'block'), value(model, key, 'idd_ua', 'model')
        relative = (found - expected) / expected
        add('supply current (uA)', corner, '1.8', expected, found, f'{relative:+.2%}', f'{IDD_RELATIVE:.0%}',
            abs(relative) <= IDD_RELATIVE)
    return rows, all(row[7] for row in rows)


def pending_key(row):
    label, corner, control = row[:3]
    return f'olive:model:{NAMES[label]}:{corner}' + (f':{control}' if control else '')


def read_pending(path=PENDING):
    """{key: reason} of the model's rows in the pending list."""
    listed = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f'model_check: cannot read {path}: {error.strerror}') from None
    for line in lines:
        if not line.startswith('olive:model:'):
            continue
        match = re.fullmatch(r'(olive:model:\w+:\w+(?::[0-9.]+)?)\s+(\S.*)', line.strip())
        if not match:
            raise CheckError(f'model_check: unreadable row {line!r} in {path}, expected a key and a reason')
        if match.group(1) in listed:
            raise CheckError(f'model_check: {path} lists {match.group(1)} twice')
        listed[match.group(1)] = match.group(2)
    return listed


def judge(rows, listed):
    """Problems where the misses and the listed rows disagree, none when every miss is listed."""
    problems = []
    missed = {pending_key(row): row for row in rows if not row[7]}
    for key, (label, corner, control, _, _, difference, allowed, _) in missed.items():
        if key not in listed:
            where = corner + (f' vc={control}' if control else '')
            problems.append(f'{label} at {where} misses ({difference}, allowed {allowed}) '
                            f'and signoff/pending has no {key}')
    for key in listed:
        if key not in missed:
            problems.append(f'signoff/pending lists {key}, which no longer misses')
    return problems


def result(row, listed):
    if row[7]:
        return 'pass'
    return 'listed miss' if pending_key(row) in listed else 'FAIL'


def number(value):
    return f'{value:.4g}'


# Parameters of the guide's table, with the scale and unit they are printed in
PARAMETERS = (('g1_low', 1e6, 'uS'), ('g1_mid', 1e6, 'uS'), ('g1_high', 1e6, 'uS'),
              ('g3_low', 1e6, 'uS/V^2'), ('g3_mid', 1e6, 'uS/V^2'), ('g3_high', 1e6, 'uS/V^2'),
              ('g5_low', 1e6, 'uS/V^4'), ('g5_mid', 1e6, 'uS/V^4'), ('g5_high', 1e6, 'uS/V^4'),
              ('gout_low', 1e9, 'nS'), ('gout_mid', 1e9, 'nS'), ('gout_high', 1e9, 'nS'),
              ('cout', 1e12, 'pF'), ('cin', 1e15, 'fF'), ('vocm', 1, 'V'), ('gcm', 1e6, 'uS'), ('idd', 1e6, 'uA'))


def read_library(path):
    """{corner: {parameter: value}} of the model cards in the fitted library."""
    cards, current = {}, None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f'model_check: cannot read {path}: {error.strerror}') from None
    for line in lines:
        if match := re.fullmatch(r'\.model gmc_integrator_(\w+) gmc_integrator_va', line.strip()):
            current = cards.setdefault(match.group(1), {})
        elif match := re.fullmatch(r'\+ (\w+)=(' + NUMBER + r')', line.strip()):
            if current is None:
                raise CheckError(f'model_check: {path} gives {match.group(1)} before any .model card')
            current[match.group(1)] = float(match.group(2))
        elif line.strip() and not line.startswith('*'):
            raise CheckError(f'model_check: unreadable line {line!r} in {path}')
    for corner in CORNERS:
        absent = [name for name, _, _ in PARAMETERS if name not in cards.get(corner, {})]
        if absent:
            raise CheckError(f'model_check: {path} has no {absent[0]} for {corner}')
    return cards


def parameter_table(cards):
    return list_table(['parameter', 'unit', *CORNERS],
                      [[name, unit, *(number(cards[corner][name] * scale) for corner in CORNERS)]
                       for name, scale, unit in PARAMETERS])


def report(rows, command, cards, listed):
    """The model's parameters and the comparison, as generated reStructuredText tables."""
    lines = ['..', f'   Generated by {command}, so run it again instead of editing.', '']
    lines += parameter_table(cards)
    cells = []
    for row in rows:
        label, corner, control, expected, found, difference, allowed, _ = row
        cells.append([label, corner, control or '', number(expected), number(found), difference, allowed,
                      result(row, listed)])
    lines += list_table(['figure', 'corner', 'V_C (V)', 'extracted block', 'model', 'difference', 'allowed', 'result'],
                        cells)[:-1]
    misses = [row for row in rows if not row[7]]
    if misses:
        lines += ['', 'The misses, with the reason given in ``signoff/pending``:', '']
        for row in misses:
            where = row[1] + (f' at V_C = {row[2]} V' if row[2] else '')
            lines.append(f'- {row[0]} at {where}: {listed.get(pending_key(row), "not listed")}')
    return '\n'.join(lines) + '\n'


def main(argv):
    parser = argparse.ArgumentParser(description='behavioural model against the extracted block')
    parser.add_argument('--osdi', required=True)
    parser.add_argument('--lib', required=True)
    parser.add_argument('--ac', required=True, help='signoff sim output of the ac bench (make check-ugf)')
    parser.add_argument('--values', required=True, help="the sign-off's spec/values.csv")
    parser.add_argument('--points', required=True, help='signoff sim output of make model-points')
    parser.add_argument('--pending', default=str(PENDING))
    parser.add_argument('--work', required=True)
    parser.add_argument('--doc', help='reStructuredText table to write')
    args = parser.parse_args(argv[1:])
    command = 'make check-model'
    try:
        for path in (args.osdi, args.lib):
            if not Path(path).is_file():
                raise CheckError(f'model_check: no {path}')
        cards = read_library(args.lib)
        listed = read_pending(args.pending)
        block = block_figures(args.ac, args.values, args.points)
        model = model_figures(Path(args.osdi).resolve(), Path(args.lib).resolve(), args.work)
        rows, _ = compare(model, block)
    except CheckError as error:
        print(error, file=sys.stderr)
        return 1
    for row in rows:
        label, corner, control, expected, found, difference, allowed, _ = row
        where = corner + (f' vc={control}' if control else '')
        print(f'model_check: {label} at {where}: block {number(expected)}, model {number(found)}, '
              f'{difference} (allowed {allowed}) {result(row, listed)}')
    if args.doc:
        Path(args.doc).parent.mkdir(parents=True, exist_ok=True)
        Path(args.doc).write_text(report(rows, command, cards, listed))
    problems = judge(rows, listed)
    for problem in problems:
        print(f'model_check: {problem}', file=sys.stderr)
    failed = sum(not row[7] for row in rows)
    known = sum(result(row, listed) == 'listed miss' for row in rows)
    print(f'model_check: {"FAIL" if problems else "pass"}, {len(rows) - failed} of {len(rows)} figures within '
          f'bounds, {known} listed misses')
    return 1 if problems else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
