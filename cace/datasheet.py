#!/usr/bin/env python3
# Integrator datasheet from one CACE run

import argparse
import re
import statistics
import sys
from pathlib import Path

import cace
import yaml
from PIL import Image, ImageDraw, ImageFont, PngImagePlugin

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
import datasheet_compare as compare  # noqa: E402

COMMAND = 'make datasheet'
SOURCE = 'cace/gmc_integrator.yaml'
CORNERS = ['tt', 'ss_hot', 'ff_cold', 'sf', 'fs']
ALL_VC = ('1.4', '1.8', '2.2')

# Sign-off rows: parameter, result, scale to the row's unit, unit, V_C, V_C named in the where column
ROWS = [
    ('dc_gain', 'dc_gain', 'dc_gain', 1, 'dB', ('1.8',), False),
    ('dc_gain_vc_range', 'dc_gain', 'dc_gain', 1, 'dB', ('1.4', '2.2'), True),
    ('gout_positive', 'gout', 'gout', 1e9, 'nS', ALL_VC, True),
    ('gout_positive_self_cm', 'gout', 'gout_self_cm', 1e9, 'nS', ALL_VC, True),
    ('gm_tune_up', 'tune', 'tune_up', 100, '%', None, False),
    ('gm_tune_down', 'tune', 'tune_down', 100, '%', None, False),
    ('thd', 'thd', 'thd', 100, '%', ('1.8',), False),
    ('thd_vc_range', 'thd', 'thd', 100, '%', ('1.4', '2.2'), True),
    ('thd_self_cm', 'thd', 'thd_self_cm', 100, '%', ('1.8',), False),
    ('supply_current', 'supply', 'idd', 1e6, 'uA', ('1.8',), False),
    ('output_common_mode', 'supply', 'vocm', 1, 'V', ALL_VC, True),
    ('input_noise', 'noise', 'vn', 1e9, 'nV/rtHz', None, False),
    ('startup', 'startup', 'settle', 1e6, 'us', None, False),
]

# g_m of the tune bench at each V_C, beside the rows
GM_RESULTS = [('gm_low', '1.4'), ('gm', '1.8'), ('gm_high', '2.2')]

PLOTS = [
    ('gm_vs_vc', 'gm_vs_vc', 'g_m against V_C at tt, ss_hot and ff_cold, from a 4 mV DC sweep with the outputs held at 1.65 V.'),
    ('ac_response', 'gain_vs_frequency', 'Open-loop differential gain at tt, ss_hot and ff_cold with free outputs, V_C = 1.8 V.'),
    ('ac_response', 'phase_vs_frequency', 'Open-loop phase at tt, ss_hot and ff_cold with free outputs, V_C = 1.8 V.'),
    ('noise_spectrum', 'noise_vs_frequency', 'Input-referred noise density at tt, ss_hot and ff_cold with free outputs, V_C = 1.8 V.'),
]

MAGIC_BOX = re.compile(r'microns:\s+([0-9.]+)\s*x\s*([0-9.]+)\s+.*\s+([0-9.]+)\s*$')


class DatasheetError(Exception):
    pass


def vc_name(value):
    return f'{float(value):g}'


def parameter_runs(run, parameter, variables):
    """(conditions, {result: value}) of every simulation of one CACE parameter."""
    folder = run / 'parameters' / parameter
    found = []
    for data in sorted(folder.glob('run_*/**/*.data')):
        conditions = yaml.safe_load((data.parent / 'conditions.yaml').read_text())
        words = data.read_text().split()
        named = [name for name in variables if name is not None]
        if len(words) != len(variables):
            raise DatasheetError(f'datasheet: {data} holds {len(words)} numbers, CACE expects {len(variables)}')
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f'datasheet: {data} holds something other than numbers') from None
        values = {name: number for name, number in zip(variables, numbers) if name is not None}
        if set(values) != set(named):
            raise DatasheetError(f'datasheet: {data} does not give every result of {parameter}')
        found.append((conditions, values))
    if not found:
        raise DatasheetError(f'datasheet: CACE left no results of {parameter} in {folder}')
    return found


def figures(run, source):
    """[(row, where, value, unit)] of every figure that the sign-off also gives, in the sign-off's units."""
    names = {item[1] for item in ROWS} | {'tune', 'gout_mismatch', 'offset'}
    runs = {name: parameter_runs(run, name, source['parameters'][name]['tool']['ngspice']['variables'])
            for name in sorted(names)}

    found = []

    # Rows at each corner, and at each V_C where the row has one
    for row, parameter, result, scale, unit, vcs, named in ROWS:
        for corner in CORNERS:
            for vc in vcs or (None,):
                matches = [values for conditions, values in runs[parameter]
                           if conditions['corner'] == corner and (vc is None or vc_name(conditions['vc']) == vc)]
                if len(matches) != 1:
                    raise DatasheetError(f'datasheet: {parameter} has {len(matches)} runs at {corner}'
                                         f'{f" and V_C = {vc} V" if vc else ""}, expected one')
                where = f'{corner} vc={vc}' if named else corner
                found.append((row, where, matches[0][result] * scale, unit))

    # g_m at the three V_C of the tune bench
    for corner in CORNERS:
        matches = [values for conditions, values in runs['tune'] if conditions['corner'] == corner]
        if len(matches) != 1:
            raise DatasheetError(f'datasheet: tune has {len(matches)} runs at {corner}, expected one')
        for result, vc in GM_RESULTS:
            found.append(('gm', f'{corner} vc={vc}', matches[0][result] * 1e6, 'uS'))

    # Mismatch samples and the offset sigma
    samples = sorted(runs['gout_mismatch'], key=lambda item: int(float(item[0]['seed'])))
    for conditions, values in samples:
        found.append(('gout_positive_mismatch', f'tt sample {int(float(conditions["seed"]))}', values['gout'] * 1e9, 'nS'))
    offsets = [values['vos'] * 1e3 for _, values in runs['offset']]
    if len(offsets) < 2:
        raise DatasheetError(f'datasheet: offset has {len(offsets)} samples, too few for a sigma')
    found.append(('offset_sigma', f'tt, sigma of {len(offsets)} samples', statistics.stdev(offsets), 'mV'))

    # Area from Magic's box of the top cell
    log = run / 'parameters' / 'area' / 'magic_stdout.out'
    if not log.is_file():
        raise DatasheetError(f'datasheet: CACE left no Magic output in {log}')
    boxes = [MAGIC_BOX.match(line) for line in log.read_text().splitlines()]
    boxes = [match for match in boxes if match]
    if len(boxes) != 1:
        raise DatasheetError(f'datasheet: {log} gives {len(boxes)} boxes, expected one')
    found.append(('area', 'the bounding box of gmc_integrator', float(boxes[0].group(3)), 'um2'))
    return found


def corner_table():
    """Rows of the corner table, read from the sections of cace/corners.lib."""
    text = (ROOT / 'cace' / 'corners.lib').read_text()
    table = []
    for corner in CORNERS:
        match = re.search(rf'^\.lib {corner}\n(.*?)^\.endl {corner}$', text, re.S | re.M)
        if not match:
            raise DatasheetError(f'datasheet: cace/corners.lib has no section {corner}')
        body = match.group(1)
        sections = dict(re.findall(r'^\.lib corner(MOShv|RES|CAP)\.lib (\S+)$', body, re.M))
        temperature = re.search(r'^\.temp (\S+)$', body, re.M)
        if len(sections) != 3 or not temperature:
            raise DatasheetError(f'datasheet: the section {corner} of cace/corners.lib is incomplete')
        table.append(f'| {corner} | {sections["MOShv"]} | {sections["RES"]} | {sections["CAP"]} | {temperature.group(1)} |')
    return table


def summary_table(run):
    """CACE's own summary table, with its padding taken out."""
    path = run / 'summary.md'
    if not path.is_file():
        raise DatasheetError(f'datasheet: CACE left no summary in {path}')
    lines = [line for line in path.read_text().splitlines() if line.startswith('|')]
    if len(lines) < 3:
        raise DatasheetError(f'datasheet: {path} holds no table')
    table = []
    for line in lines:
        cells = [cell.strip().replace('\u200b', '') for cell in line.strip().strip('|').split('|')]
        table.append('| ' + ' | '.join(cells) + ' |')
    statuses = [line.split('|')[-2].strip() for line in table[2:]]
    broken = [status for status in statuses if not status.startswith(('Pass', 'Fail'))]
    if broken:
        raise DatasheetError(f'datasheet: CACE reports {broken[0]} in {path}')
    failed = [line.split('|')[3].strip() for line in table[2:] if line.split('|')[-2].strip().startswith('Fail')]
    return table, failed


def stamp(source, target, version):
    """CACE's plot with a line below it that names the generator and the command."""
    note = f'Generated by CACE {version} with {COMMAND}'
    with Image.open(source) as image:
        image = image.convert('RGB')
        font = ImageFont.load_default()
        framed = Image.new('RGB', (image.width, image.height + 22), 'white')
        framed.paste(image, (0, 0))
        ImageDraw.Draw(framed).text((8, image.height + 4), note, fill='black', font=font)
        info = PngImagePlugin.PngInfo()
        info.add_text('Software', f'CACE {version}')
        info.add_text('Comment', note)
        framed.save(target, pnginfo=info, optimize=True)


def number(value):
    return f'{value:.6g}'


def render(found, summary, failed, corners, plots, version, seconds, jobs):
    lines = [
        '# gmc_integrator datasheet',
        '',
        '`gmc_integrator` is the fully differential Gm-C integrator of olive-ladder for IHP SG13G2 thick-oxide devices '
        'at 3.3 V. A series composite transconductor, tuned by V_C from 1.4 V to 2.2 V, drives a negative-resistance '
        'load with triode common-mode feedback and 2 x 0.5 pF of cap_cmim. This datasheet gives every figure of its '
        'specification at the five CI corners, measured by CACE on the netlist extracted from the layout.',
        '',
        f'Generated by CACE {version} with `{COMMAND}`, which runs `cace {SOURCE} --source pex` and then '
        '`cace/datasheet.py` on its run folder, so run it again instead of editing this file. CACE\'s own summary gives '
        'only the least, median and greatest figure over all conditions, so the tables by corner and V_C are written '
        'by `cace/datasheet.py` from the figures of CACE\'s single runs.',
        '',
        '## Netlist',
        '',
        'CACE simulates the netlist that the sign-off extracts from `build/gds/gmc_integrator.gds` '
        '(`signoff extract signoff/olive_ladder.toml gmc_integrator`, flat, with parasitic capacitance and no wire '
        'resistance). `make datasheet` copies it into CACE\'s slot for the pex source, which CACE then takes as up to '
        'date and does not extract again. The datasheet therefore describes exactly the netlist that the sign-off '
        'holds to the specification, and a difference between the two runs can come only from the benches. CACE\'s '
        'own extraction of the same GDS is not used, because it finds none of the 16 rppd segments of the bias '
        'reference, which leaves the block without bias (its supply current comes out negative).',
        '',
        '## Conditions',
        '',
        'Every figure is taken at 3.3 V, and at V_C = 1.8 V unless a V_C is named. Each corner is a section of '
        '`cace/corners.lib`, which loads the kit\'s model sections in the sign-off\'s order.',
        '',
        '| corner | MOS | resistors | capacitors | temperature (C) |',
        '|---|---|---|---|---|',
        *corners,
        '',
        'The mismatch samples use the `_mismatch` sections of tt with `.option seed` set to 1 to 40, as the '
        'sign-off\'s 40 fixed-seed samples do, so each sample draws the same devices as the sign-off\'s sample of the '
        'same number.',
        '',
        '## Summary',
        '',
        'CACE\'s own table, over every corner and V_C of each parameter.',
        '',
        *summary,
        '',
    ]
    if failed:
        lines += [f'CACE marks {", ".join(sorted(set(failed)))} as failing, because the figure of at least one corner '
                  'is past its limit. The tables below give the figure of each corner.', '']
    samples = [item for item in found if re.search(r' sample \d+$', item[1])]
    nominal = [item for item in found if item not in samples]
    lines += [
        '## Figures by corner',
        '',
        'Row names and the where column follow the sign-off\'s `spec/values.csv`. The gm rows are g_m of the tune '
        'bench at each V_C and belong to no row of the specification. The area is the box of the top cell that '
        'CACE reads in Magic, which leaves out the thick-oxide marker that Magic grows when it writes GDS, so it is '
        '0.14 um shorter than the sign-off\'s bounding box from KLayout.',
        '',
        '| row | where | value | unit |',
        '|---|---|---|---|',
        *[f'| {row} | {where} | {number(value)} | {unit} |' for row, where, value, unit in nominal],
        '',
        '## Mismatch samples',
        '',
        'g_out of each mismatch sample at tt and V_C = 1.8 V, with the inputs at 1.65 V.',
        '',
        '| row | where | value | unit |',
        '|---|---|---|---|',
        *[f'| {row} | {where} | {number(value)} | {unit} |' for row, where, value, unit in samples],
        '',
        '## Plots',
        '',
    ]
    for name, caption in plots:
        lines += [f'![{name[:-4]}](pictures/{name})', '', caption, '']
    lines += [
        '## Comparison with the sign-off',
        '',
        '`benches/datasheet_compare.py` holds every figure of the two tables above against the same row, corner and '
        'V_C of the last sign-off run (`build/signoff/olive_ladder/spec/values.csv`), and the gm rows against g_m in '
        'that run\'s tune logs. `tests/python/test_datasheet_compare.py` runs it with the project\'s tests. A figure '
        'in one file and not the other fails, and so does a difference past these tolerances:',
        '',
        '| rows | tolerance |',
        '|---|---|',
        *[f'| {", ".join(rows)} | {text} |' for rows, text in compare.tolerance_table()],
        '',
        '## Run',
        '',
        f'The last `{COMMAND}` took {seconds} s with {jobs} parallel ngspice jobs, one thread each. It is not part of '
        '`make test` or CI.',
        '',
    ]
    return '\n'.join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description='integrator datasheet from a CACE run')
    parser.add_argument('--runs', required=True, help="CACE's runs folder; the newest run in it is read")
    parser.add_argument('--status', type=int, required=True, help="CACE's exit status")
    parser.add_argument('--seconds', type=int, required=True, help='wall time of the run')
    parser.add_argument('--jobs', type=int, required=True)
    parser.add_argument('--doc', required=True)
    parser.add_argument('--pictures', required=True)
    args = parser.parse_args(argv[1:])
    try:
        # Accept a failed specification, never an error
        if args.status not in (0, 2):
            raise DatasheetError(f'datasheet: CACE exited with status {args.status}, see its log')
        runs = sorted(Path(args.runs).glob('RUN_*'))
        if not runs:
            raise DatasheetError(f'datasheet: no CACE run in {args.runs}')
        run = runs[-1]
        print(f'datasheet: reading {run}')

        source = yaml.safe_load((ROOT / SOURCE).read_text())
        found = figures(run, source)
        summary, failed = summary_table(run)
        corners = corner_table()

        # Copy the plots with the generator's name
        pictures = Path(args.pictures)
        pictures.mkdir(parents=True, exist_ok=True)
        plots = []
        for parameter, plot, caption in PLOTS:
            source_png = run / 'parameters' / parameter / f'{plot}.png'
            if not source_png.is_file():
                raise DatasheetError(f'datasheet: CACE drew no {source_png}')
            name = f'gmc_integrator_datasheet_{plot}.png'
            stamp(source_png, pictures / name, cace.__version__)
            plots.append((name, caption))
            print(f'datasheet: wrote {pictures / name}')

        text = render(found, summary, failed, corners, plots, cace.__version__, args.seconds, args.jobs)
    except (DatasheetError, OSError, yaml.YAMLError) as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.doc).write_text(text)
    print(f'datasheet: wrote {args.doc} with {len(found)} figures')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
