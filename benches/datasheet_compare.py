#!/usr/bin/env python3
# CACE datasheet against the sign-off's figures

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / 'signoff' / 'olive_ladder.limits.toml'
HEADER = ['row', 'where', 'value', 'unit']

# Tolerance of each figure: relative to the sign-off's figure, or absolute in the row's unit
TOLERANCES = {
    'dc_gain': ('relative', 0.01),
    'dc_gain_vc_range': ('relative', 0.01),
    'gm': ('relative', 0.01),
    'supply_current': ('relative', 0.01),
    'area': ('relative', 0.01),
    'thd': ('relative', 0.05),
    'thd_vc_range': ('relative', 0.05),
    'thd_self_cm': ('relative', 0.05),
    'input_noise': ('relative', 0.05),
    'offset_sigma': ('relative', 0.10),
    'gout_positive': ('relative', 0.02),
    'gout_positive_self_cm': ('relative', 0.02),
    'gout_positive_mismatch': ('relative', 0.02),
    'gm_tune_up': ('absolute', 0.5),
    'gm_tune_down': ('absolute', 0.5),
    'output_common_mode': ('absolute', 0.005),
    'startup': ('absolute', 0.1),
}


class CompareError(Exception):
    pass


def tolerance_text(row, unit):
    kind, amount = TOLERANCES[row]
    if kind == 'relative':
        return f'{amount:.0%} of the sign-off\'s figure'
    return f'{amount:g} {unit}'


def tolerance_table():
    """[(rows, text)] of the tolerances, rows of one tolerance together, for the datasheet."""
    units = {'gm_tune_up': 'percentage points', 'gm_tune_down': 'percentage points', 'output_common_mode': 'V', 'startup': 'us'}
    groups = {}
    for row in TOLERANCES:
        groups.setdefault(tolerance_text(row, units.get(row, '')), []).append(row)
    return [(rows, text) for text, rows in groups.items()]


def read_datasheet(path):
    """{(row, where): (value, unit)} of every table headed row, where, value, unit in a datasheet."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CompareError(f'datasheet_compare: cannot read {path}: {error.strerror}') from None
    found = {}
    tables = 0
    index = 0
    while index < len(lines):
        cells = split(lines[index])
        if cells != HEADER:
            index += 1
            continue
        tables += 1
        if index + 1 >= len(lines) or not re.fullmatch(r'\|(\s*:?-+:?\s*\|){4}', lines[index + 1].strip()):
            raise CompareError(f'datasheet_compare: {path} line {index + 2}: no separator under the table header')
        index += 2
        while index < len(lines) and lines[index].startswith('|'):
            cells = split(lines[index])
            if len(cells) != 4 or not all(cells[:2]) or not cells[3]:
                raise CompareError(f'datasheet_compare: {path} line {index + 1}: garbled row {lines[index]!r}')
            add(found, cells, path, f'line {index + 1}')
            index += 1
    if not tables:
        raise CompareError(f'datasheet_compare: {path} has no table of figures')
    if not found:
        raise CompareError(f'datasheet_compare: {path} holds no figure')
    return found


def split(line):
    line = line.strip()
    if not (line.startswith('|') and line.endswith('|')):
        return None
    return [cell.strip() for cell in line[1:-1].split('|')]


def add(found, cells, path, place):
    row, where, text, unit = cells
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f'datasheet_compare: {path} {place}: {text!r} for {row} at {where} is no number') from None
    if (row, where) in found:
        raise CompareError(f'datasheet_compare: {path} {place}: {row} at {where} twice')
    found[(row, where)] = (value, unit)


def integrator_rows(limits=LIMITS):
    with open(limits, 'rb') as handle:
        return {spec['name'] for spec in tomllib.load(handle)['spec'] if spec.get('cell') == 'gmc_integrator'}


def read_signoff(values, tune, limits=LIMITS):
    """{(row, where): (value, unit)} of the integrator's rows in values.csv, and g_m from the tune logs."""
    rows = integrator_rows(limits)
    found = {}
    try:
        with open(values, newline='') as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(HEADER) <= set(reader.fieldnames):
                raise CompareError(f'datasheet_compare: {values} has no row, where, value and unit columns')
            for number, line in enumerate(reader, start=2):
                if None in line or None in line.values():
                    raise CompareError(f'datasheet_compare: {values} line {number} has the wrong number of fields')
                if line['row'] in rows:
                    add(found, [line[name] for name in HEADER], values, f'line {number}')
    except OSError as error:
        raise CompareError(f'datasheet_compare: cannot read {values}: {error.strerror}') from None
    if not found:
        raise CompareError(f'datasheet_compare: {values} holds no figure of the integrator')

    # g_m at 1.4 V and 2.2 V follows from g_m at 1.8 V and the two tuning figures of the same run
    logs = sorted(Path(tune).glob('*/run.log'))
    if not logs:
        raise CompareError(f'datasheet_compare: no tune logs in {tune}')
    for log in logs:
        text = log.read_text()
        figures = {}
        for name in ('gm_us', 'tune_up_pct', 'tune_down_pct'):
            match = re.findall(rf'^{name} = (\S+)$', text, re.M)
            if len(match) != 1:
                raise CompareError(f'datasheet_compare: {log} gives {name} {len(match)} times, expected once')
            try:
                figures[name] = float(match[0])
            except ValueError:
                raise CompareError(f'datasheet_compare: {log} gives {match[0]!r} for {name}') from None
        corner = log.parent.name
        gm = figures['gm_us']
        for vc, value in (('1.4', gm * (1 - figures['tune_down_pct'] / 100)), ('1.8', gm),
                          ('2.2', gm * (1 + figures['tune_up_pct'] / 100))):
            found[('gm', f'{corner} vc={vc}')] = (value, 'uS')
    return found


def compare(datasheet, signoff):
    """[(row, where, datasheet value, sign-off value, unit, difference, tolerance)] of every figure."""
    only_datasheet = sorted(set(datasheet) - set(signoff))
    only_signoff = sorted(set(signoff) - set(datasheet))
    if only_datasheet or only_signoff:
        named = [f'{row} at {where} only in the datasheet' for row, where in only_datasheet[:3]]
        named += [f'{row} at {where} only in the sign-off' for row, where in only_signoff[:3]]
        count = len(only_datasheet) + len(only_signoff)
        raise CompareError(f'datasheet_compare: {count} figures are in one file only: {"; ".join(named)}')
    results = []
    for key in sorted(datasheet):
        row, where = key
        if row not in TOLERANCES:
            raise CompareError(f'datasheet_compare: no tolerance for {row}')
        (ours, unit), (theirs, their_unit) = datasheet[key], signoff[key]
        if unit != their_unit:
            raise CompareError(f'datasheet_compare: {row} at {where} is in {unit} here and {their_unit} in the sign-off')
        kind, amount = TOLERANCES[row]
        tolerance = amount * abs(theirs) if kind == 'relative' else amount
        results.append((row, where, ours, theirs, unit, ours - theirs, tolerance))
    return results


def misses(results):
    return [item for item in results if abs(item[5]) > item[6]]


def main(argv):
    parser = argparse.ArgumentParser(description='CACE datasheet against the sign-off')
    parser.add_argument('datasheet', help='doc/gmc_integrator_datasheet.md')
    parser.add_argument('values', help="the sign-off's spec/values.csv")
    parser.add_argument('tune', help="the sign-off's spec/tune folder, one run.log per corner")
    args = parser.parse_args(argv[1:])
    try:
        results = compare(read_datasheet(args.datasheet), read_signoff(args.values, args.tune))
    except CompareError as error:
        print(error, file=sys.stderr)
        return 1
    print(f'datasheet_compare: {len(results)} figures in both files')
    for row, where, ours, theirs, unit, difference, tolerance in results:
        if abs(difference) > tolerance / 2:
            verdict = 'MISS' if abs(difference) > tolerance else 'past half'
            print(f'datasheet_compare: {verdict} {row} at {where}: {ours:.6g} against {theirs:.6g} {unit}, '
                  f'{difference:+.4g} with {tolerance:.4g} allowed')
    worst = max(results, key=lambda item: abs(item[5]) / item[6] if item[6] else float('inf'))
    print(f'datasheet_compare: the largest difference for its tolerance is {worst[0]} at {worst[1]}, '
          f'{worst[5]:+.4g} {worst[4]} with {worst[6]:.4g} allowed')
    missed = misses(results)
    print(f'datasheet_compare: {len(missed)} of {len(results)} figures past their tolerance')
    return 1 if missed else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
