#!/usr/bin/env python3
"""Filter figures on the extracted integrator.

    build/venv/bin/python benches/lpf_report.py --runs build/lpf --values build/signoff/olive_ladder/spec/values.csv \\
        --doc build/doc/elliptic_lpf_bench_figures.rst
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))
sys.path.insert(0, str(ROOT / 'sizing'))
import lpf_tables  # noqa: E402
from rst_tables import list_table  # noqa: E402
from sim_output import NUMBER  # noqa: E402

CORNERS = ('tt', 'ss_hot', 'ff_cold', 'sf', 'fs')
BENCHES = ('lpf_ac', 'lpf_tune', 'lpf_decay', 'lpf_supply', 'lpf_noise')
INSTANCES = ('xin1', 'xin2', 'xt1', 'xl1', 'x1l', 'x3l', 'xl3', 'xt3', 'rppd')
LIMITS = ROOT / 'signoff' / 'olive_ladder.limits.toml'
CONFIG = ROOT / 'signoff' / 'olive_ladder.toml'
TABLES = ROOT / 'sizing' / 'elliptic_lpf.tables'
PENDING = ROOT / 'signoff' / 'pending'
FIGURE = re.compile(r'(\w+) = (' + NUMBER + ')')


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f'lpf_report: cannot read {path}: {error.strerror}') from None


def read_runs(folder):
    """{bench: {corner: {figure: value}}} of the extracted runs, every corner present.

    signoff sim shortens a run's line of figures, so they are read from each
    run's command.log, where benches/lpf_extracted.py printed them.
    """
    found = {}
    for bench in BENCHES:
        found[bench] = {}
        for corner in CORNERS:
            path = Path(folder) / bench / 'spec' / f'{bench}_x' / corner / 'command.log'
            figures = {}
            for line in read_text(path).splitlines():
                match = FIGURE.fullmatch(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
                elif line.strip():
                    raise ReportError(f'lpf_report: {path} holds a line that is no figure: {line.strip()[:60]!r}')
            if not figures:
                raise ReportError(f'lpf_report: the {bench} run at {corner} printed no figure ({path})')
            found[bench][corner] = figures
    return found


def read_rows():
    """Rows about elliptic_lpf, from the specification and the project's own configuration."""
    rows = []
    for path in (LIMITS, CONFIG):
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f'lpf_report: {path} is not TOML: {error}') from None
        rows += [row for row in data.get('spec', []) if row.get('cell') == 'elliptic_lpf']
    return rows


def read_predicted(path=TABLES):
    """{(corner, V_C): (edge kHz, ripple dB, stopband dB, group-delay spread us)} of the tables."""
    try:
        tables = lpf_tables.read(path)
    except lpf_tables.TablesError as error:
        raise ReportError(f'lpf_report: {error}') from None
    return {key: (point['edge_khz'], point['ripple_db'], point['stopband_db'], point['gdd_us'])
            for key, point in tables['predicted'].items()}


def read_schematic(path):
    """{(row, corner): value} of the sign-off run's figures on the schematic."""
    found = {}
    try:
        with open(path, newline='') as handle:
            for record in csv.DictReader(handle):
                if record.get('netlist') == 'schematic':
                    found[(record['row'], record['where'])] = float(record['value'])
    except OSError as error:
        raise ReportError(f'lpf_report: cannot read {path}: {error.strerror}') from None
    except (KeyError, ValueError) as error:
        raise ReportError(f'lpf_report: {path} has an unreadable record: {error}') from None
    return found


def read_pending(path=PENDING):
    listed = {}
    for line in read_text(path).splitlines():
        match = re.match(r'olive:filter:(\w+):(\w+)\s+(.*)', line)
        if match:
            listed[(match.group(1), match.group(2))] = match.group(3)
    return listed


# A miss passes only where signoff/pending lists it as olive:filter:ROW:CORNER
def judge(rows, measured, listed):
    """Lines of the row table and the misses that pending does not list."""
    lines, unlisted = [], []
    for row in rows:
        bench, figure = row['figure'].split('.')
        if bench not in BENCHES:
            lines.append(f'{row["name"]}: not measured here, no bench {bench} yet')
            continue
        for corner in CORNERS:
            try:
                value = measured[bench][corner][figure]
            except KeyError:
                raise ReportError(f'lpf_report: no figure {row["figure"]} at {corner}') from None
            low, high = row.get('min'), row.get('max')
            met = (low is None or value >= low) and (high is None or value <= high)
            bound = ' and '.join(part for part in (f'at least {low}' if low is not None else '',
                                                   f'at most {high}' if high is not None else '') if part)
            state = 'met' if met else ('MISSED, listed' if (row['name'], corner) in listed else 'MISSED')
            lines.append(f'{row["name"]} {corner}: {value:.6g} {row.get("unit", "")} ({bound}) {state}')
            if not met and (row['name'], corner) not in listed:
                unlisted.append(f'{row["name"]} at {corner}')
    return lines, unlisted


def doc(measured, predicted, schematic, command):
    lines = ['..', f'   Generated by {command}, so run it again instead of editing.', '']
    rows = []
    for corner in CORNERS:
        ac, tune = measured['lpf_ac'][corner], measured['lpf_tune'][corner]
        middle, low, high = (predicted[(corner, control)] for control in ('1.8', '1.4', '2.2'))
        ripple_schematic = schematic.get(('inband_ripple', corner))
        rows.append([corner, f'{ac["fc_khz"]:.2f} ({middle[0]:.2f})', f'{ac["ripple_db"]:.3f} ({middle[1]:.3f})',
                     f'{ac["stopband_db"]:.2f} ({middle[2]:.2f})', f'{ac["gdd_us"]:.2f} ({middle[3]:.2f})',
                     f'{tune["fc_low_khz"]:.2f} ({low[0]:.2f})', f'{tune["fc_high_khz"]:.2f} ({high[0]:.2f})',
                     f'{tune["vc_138_v"]:.3f}' if 'vc_138_v' in tune else 'not in 1.2 V to 2.6 V',
                     f'{ac["dc_gain_db"]:.3f}',
                     'n/a' if ripple_schematic is None else f'{ripple_schematic:.3f}'])
    lines += list_table(['corner', 'edge at V_C = 1.8 V (kHz)', 'ripple (dB)', 'stopband (dB)',
                        'group-delay spread (us)', 'edge at 1.4 V (kHz)', 'edge at 2.2 V (kHz)',
                        'V_C for 138 kHz (V)', 'DC gain (dB)', 'ripple on the schematic (dB)'], rows)
    rows = []
    for corner in CORNERS:
        decay, supply = measured['lpf_decay'][corner], measured['lpf_supply'][corner]
        rows.append([corner, f'{decay["decay_us"]:.2f}', 'yes' if decay['grows'] else 'no', f'{supply["idd_ua"]:.1f}',
                     f'{supply["vcm_in_v"]:.4f}', f'{supply["vcm_n1_v"]:.4f}', f'{supply["vcm_nl_v"]:.4f}',
                     f'{supply["vcm_out_v"]:.4f}'])
    lines += list_table(['corner', 'decay to 1 % (us)', 'grows', 'supply current (uA)', 'input common mode (V)',
                        'n1 common mode (V)', 'nl common mode (V)', 'output common mode (V)'], rows)
    rows = []
    for corner in CORNERS:
        noise, ac = measured['lpf_noise'][corner], measured['lpf_ac'][corner]
        largest = max(INSTANCES, key=lambda name: noise.get(f'vn_{name}_nv', 0.0))
        rows.append([corner, f'{noise["vn_10k_nv"]:.1f}', f'{noise["vn_nv"]:.1f}', f'{noise["vout_uv"]:.1f}',
                     f'{largest} ({noise[f"vn_{largest}_nv"]:.1f})', f'{ac["vout_off_mv"]:.3f}'])
    lines += list_table(['corner', 'input noise at 10 kHz (nV/rtHz)', 'input noise at 100 kHz (nV/rtHz)',
                        'output noise 1 kHz to 1 MHz (uVrms)', 'largest instance at 100 kHz (nV/rtHz)',
                        'output offset (mV)'], rows)
    noise = measured['lpf_noise']['tt']
    lines += list_table(['instance at tt'] + list(INSTANCES),
                       [['input-referred at 100 kHz (nV/rtHz)'] + [f'{noise[f"vn_{name}_nv"]:.1f}' for name in INSTANCES]])
    rows = []
    for corner in CORNERS:
        tune = measured['lpf_tune'][corner]
        rows.append([corner] + [f'{tune[name]:.2f}' for name in sorted(tune) if re.fullmatch(r'fc_\dv\d_khz', name)])
    grid = sorted(name for name in measured['lpf_tune']['tt'] if re.fullmatch(r'fc_\dv\d_khz', name))
    lines += list_table(['corner'] + [f'{name[3]}.{name[5]} V' for name in grid], rows)
    return '\n'.join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description='the filter on the extracted integrator')
    parser.add_argument('--runs', required=True)
    parser.add_argument('--values', required=True)
    parser.add_argument('--doc', required=True)
    args = parser.parse_args(argv[1:])
    command = 'make lpf-extracted (benches/lpf_report.py ' + ' '.join(argv[1:]) + ')'
    try:
        measured = read_runs(args.runs)
        rows = read_rows()
        if not rows:
            raise ReportError('lpf_report: no row names elliptic_lpf')
        lines, unlisted = judge(rows, measured, read_pending())
        text = doc(measured, read_predicted(), read_schematic(args.values), command)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.doc).parent.mkdir(parents=True, exist_ok=True)
    Path(args.doc).write_text(text)
    print('\n'.join(lines))
    if unlisted:
        print('lpf_report: missed and not in signoff/pending: ' + ', '.join(unlisted), file=sys.stderr)
        return 1
    print(f'lpf_report: wrote {args.doc}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
