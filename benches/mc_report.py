#!/usr/bin/env python3
# Monte Carlo report of gmc_integrator

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from scipy import stats

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rst_tables import ListTableError, list_table, read_list_tables  # noqa: E402
from sim_output import NUMBER  # noqa: E402

CONFIG = 'signoff/olive_ladder.toml'
CONTROLS = ['1.4', '1.8', '2.2']
PLACES = {
    'gout': [f'tt_vc_{control}' for control in CONTROLS],
    'offset': ['tt'],
    'ac': ['tt'],
    'ac_nulled': ['tt'],
    'tune': ['tt'],
}
FIGURES = {
    'gout': ['gout_ns', 'gout_self_cm_ns'],
    'offset': ['vos_mv'],
    'ac': ['dc_gain_db', 'dc_phase_deg', 'ugf_hz', 'phase_deg', 'cmim_pf', 'cnode_pf', 'gm_us'],
    'ac_nulled': ['dc_gain_db', 'vos_mv'],
    'tune': ['gm_us', 'tune_up_pct', 'tune_down_pct', 'gm_self_cm_us'],
}
# A convergence aid that fails hands over to the next one, so its warning is no error
ERROR = re.compile(r'^\s*error\b|\bfatal\b|(?<!stepping )\bfailed\b|\baborted\b|timestep too small|singular matrix',
                   re.I | re.M)
TOLERANCE = 1e-6
CONFIDENCE = 0.95
PICTURE_GOUT = 'mc_gout_vc_1p4.png'
PICTURE_OFFSET = 'mc_vos.png'
OTHERS = {'dc_gain_db': 'ac', 'tune_up_pct': 'tune', 'tune_down_pct': 'tune'}
PENDING = 'signoff/pending'
PENDING_KEY = 'olive:mc:dc_gain'
# Both benches null the same die, so their offsets agree to the servo's residual
SAME_DIE_MV = 1e-3
HAND_TOLERANCE_DB = 0.05


class ReportError(Exception):
    pass


def figures_of(text, names, source):
    """The figures named in names from a log's 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r'\s*(\w+)\s*=\s*(.*?)\s*', line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ReportError(f'{source} prints {name} twice')
        if not re.fullmatch(NUMBER, value):
            raise ReportError(f'{source}: {name} = {value!r} is not a number')
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f'{source} prints no {", ".join(missing)}')
    return found


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f'cannot read {path}: {error.strerror}') from None


def read_log(path, names):
    text = read_text(path)
    error = ERROR.search(text)
    if error:
        line = text[text.rfind('\n', 0, error.start()) + 1:].split('\n', 1)[0].strip()
        raise ReportError(f'{path} holds an ngspice error: {line!r}')
    return figures_of(text, names, path)


def seed_of(path):
    text = read_text(path)
    seeds = re.findall(r'^\.option\s+seed\s*=\s*(\d+)', text, re.M | re.I)
    if len(seeds) != 1:
        raise ReportError(f'{path} sets the seed {len(seeds)} times, expected once')
    return int(seeds[0])


def bench_folder(out, bench):
    return Path(out) / 'spec' / bench


def read_bench(out, bench, samples):
    """Figures of every sample of one bench, as {place: {sample: {name: value}}}."""
    folder = bench_folder(out, bench)
    if not folder.is_dir():
        raise ReportError(f'no run folder {folder}: run {sim_command(bench, out, samples)}')
    runs = {place: {} for place in PLACES[bench]}
    where = {}
    for entry in sorted(folder.iterdir()):
        match = re.fullmatch(r'(.+)_sample_(\d+)', entry.name)
        if not entry.is_dir() or not match:
            continue
        place, sample = match.group(1), int(match.group(2))
        if place not in runs:
            raise ReportError(f'{entry} is a sample of {place}, where {bench} runs only at {", ".join(runs)}')
        if sample in runs[place]:
            raise ReportError(f'sample {sample} of {bench} at {place} appears twice: {where[place, sample]} and {entry}')
        seed = seed_of(entry / 'run.sp')
        if seed != sample:
            raise ReportError(f'{entry / "run.sp"} has seed {seed}, expected {sample}')
        runs[place][sample] = read_log(entry / 'run.log', FIGURES[bench])
        where[place, sample] = entry

    # Check that every place holds samples 1 to N
    for place, found in runs.items():
        if sorted(found) != list(range(1, samples + 1)):
            absent = sorted(set(range(1, samples + 1)) - set(found))
            extra = sorted(set(found) - set(range(1, samples + 1)))
            detail = '; '.join(part for part in (
                absent and f'missing sample {", ".join(map(str, absent[:5]))}' + ' ...' * (len(absent) > 5),
                extra and f'sample {", ".join(map(str, extra[:5]))} beyond {samples}') if part)
            raise ReportError(f'{folder} holds {len(found)} samples at {place}, expected {samples} ({detail})')
    return runs


def column(runs, name):
    """One figure over the samples of one place, as {sample: value}."""
    return {sample: figures[name] for sample, figures in runs.items()}


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1) of a list of numbers."""
    count = len(values)
    if count < 2:
        raise ReportError(f'a sigma needs two samples or more, got {count}')
    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma


def worst(samples):
    """The smallest value and its sample number; a tie goes to the lower sample."""
    sample, value = min(samples.items(), key=lambda item: (item[1], item[0]))
    return value, sample


def sigma_interval(sigma, count, confidence=CONFIDENCE):
    """Chi-square confidence interval of sigma for a normal sample of count values."""
    tail = (1 - confidence) / 2
    freedom = count - 1
    low = sigma * math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom))
    return low, high


def failure_bound(failures, count, confidence=CONFIDENCE):
    """One-sided upper bound of the failure rate (Clopper-Pearson); 1 - 0.05^(1/n) with no failure."""
    if failures >= count:
        return 1.0
    if failures == 0:
        return 1 - (1 - confidence) ** (1 / count)
    return float(stats.beta.ppf(confidence, failures + 1, count - failures))


def leading_number(text, source):
    match = re.match(NUMBER, text)
    if not match:
        raise ReportError(f'{source} is {text!r}, not a number')
    return float(match.group(0))


def tables_of(path):
    try:
        return read_list_tables(read_text(path))
    except ListTableError as error:
        raise ReportError(f'{path}: {error}') from None


def sizing_offset(path):
    """The sizing code's offset sigma, from the total line of the noise and offset table."""
    for rows in tables_of(path):
        if rows and 'offset sigma (mV)' in rows[0]:
            index = rows[0].index('offset sigma (mV)')
            for row in rows[1:]:
                if row[0] == 'total' and len(row) > index:
                    return leading_number(row[index], f'the total offset sigma in {path}')
    raise ReportError(f'{path} has no total line in a table with an "offset sigma (mV)" column')


def figures_offset(path):
    """Offset sigma after extraction (tt) and on the schematic, with the sample count, from the figures guide."""
    for rows in tables_of(path):
        if not rows or 'tt' not in rows[0] or 'schematic, worst' not in rows[0]:
            continue
        for row in rows[1:]:
            if not row[0].startswith('offset_sigma'):
                continue
            count = re.search(r'(\d+) samples', row[0])
            if not count or len(row) != len(rows[0]):
                raise ReportError(f'unreadable offset_sigma row in {path}: {row}')
            extracted = leading_number(row[rows[0].index('tt')], f'offset_sigma at tt in {path}')
            schematic = leading_number(row[rows[0].index('schematic, worst')], f'offset_sigma on the schematic in {path}')
            return extracted, schematic, int(count.group(1))
    raise ReportError(f'{path} has no offset_sigma row in a table with tt and "schematic, worst" columns')


def lower_limits(path):
    """The min of the binding row at nominal conditions for each figure of OTHERS, with its unit."""
    try:
        with open(path, 'rb') as handle:
            rows = tomllib.load(handle).get('spec', [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f'cannot read {path}: {error}') from None
    limits = {}
    for name, bench in OTHERS.items():
        found = [row for row in rows if row.get('figure') == f'{bench}.{name}' and 'min' in row
                 and not (row.keys() & {'samples', 'at', 'stretch'})]
        if len(found) != 1:
            raise ReportError(f'{path} has {len(found)} rows with a min on {bench}.{name}, expected one')
        limits[name] = (float(found[0]['min']), found[0].get('unit', ''))
    return limits


def pending_reason(path, key=PENDING_KEY):
    """The reason that the pending list gives for key, or None where it has no such row."""
    for line in read_text(path).splitlines():
        words = line.split(None, 1)
        if words and words[0] == key:
            return words[1].strip() if len(words) > 1 else ''
    return None


def same_die(nulled, offsets):
    """Check that ac_nulled nulls, in every sample, the offset that the offset bench finds."""
    for sample, value in sorted(nulled.items()):
        if abs(value - offsets[sample]) > SAME_DIE_MV:
            raise ReportError(f'sample {sample} nulls {value:.6g} mV in ac_nulled against vos_mv = '
                              f'{offsets[sample]:.6g} mV in the offset bench, so the two do not hold the same die')


def hand_gain_db(gm_us, gout_ns):
    """DC gain g_m / (2 g_out) in dB."""
    if gm_us <= 0 or gout_ns <= 0:
        raise ReportError(f'no DC gain from g_m = {gm_us:g} uS and g_out = {gout_ns:g} nS, '
                          'which must both be positive')
    return 20 * math.log10(gm_us * 1e3 / (2 * gout_ns))


def hand_check(data, sample):
    """The nulled gain of one sample against g_m of its tune run and g_out of its gout run at V_C = 1.8 V."""
    gm_us = data['tune']['tt'][sample]['gm_us']
    gout_ns = data['gout'][PLACES['gout'][1]][sample]['gout_ns']
    nulled = data['ac_nulled']['tt'][sample]['dc_gain_db']
    hand = hand_gain_db(gm_us, gout_ns)
    if abs(hand - nulled) > HAND_TOLERANCE_DB:
        raise ReportError(f'sample {sample}: g_m / (2 g_out) = {gm_us:.7g} uS / (2 x {gout_ns:.7g} nS) gives '
                          f'{hand:.4f} dB, against {nulled:.4f} dB in ac_nulled, more than '
                          f'{HAND_TOLERANCE_DB:g} dB apart')
    return {'sample': sample, 'gm_us': gm_us, 'gout_ns': gout_ns, 'hand_db': hand, 'nulled_db': nulled}


def sim_command(bench, out, samples):
    words = ['signoff', 'sim', CONFIG, bench, '--corner', 'tt', '--samples', str(samples)]
    if bench == 'gout':
        words += ['--at', 'vc=' + ','.join(CONTROLS)]
    if Path(out) != Path('build/signoff/olive_ladder.sim.' + bench):
        words += ['--out', str(out)]
    return shlex.join(words)


def rerun(run_folder, spiceinit, names, recorded, work):
    """Run one sample's deck again alone in plain ngspice, and compare its figures with the recorded ones."""
    if not Path(spiceinit).is_file():
        raise ReportError(f'no {spiceinit}: run make build/benches/.spiceinit')
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        for name in ('run.sp', 'cells.spice'):
            shutil.copy(run_folder / name, work / name)
        shutil.copy(spiceinit, work / '.spiceinit')
    except OSError as error:
        raise ReportError(f'cannot copy {error.filename} for the rerun: {error.strerror}') from None

    # Keep ngspice to one thread, whatever the deck says
    environment = dict(os.environ, PDK='ihp-sg13g2', PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'),
                       OMP_NUM_THREADS='1')
    try:
        result = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=work, capture_output=True, text=True,
                                timeout=1800, env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f'ngspice did not finish the rerun in {work}: {error}') from None
    log = work / 'run.log'
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f'ngspice exited {result.returncode} on the rerun in {work}, see {log}')
    again = read_log(log, names)

    # Compare every figure within TOLERANCE
    for name in names:
        if abs(again[name] - recorded[name]) > TOLERANCE * abs(recorded[name]):
            raise ReportError(f'the rerun in {work} gives {name} = {again[name]:.10g}, against '
                              f'{recorded[name]:.10g} in {run_folder / "run.log"}')
    return again


def summary(samples):
    mean, sigma = mean_sigma(list(samples.values()))
    value, sample = worst(samples)
    return {'count': len(samples), 'mean': mean, 'sigma': sigma, 'worst': value, 'sample': sample}


def margin_in_sigmas(row):
    spread = row['mean'] - row['worst']
    return spread / row['sigma'] if row['sigma'] > 0 else 0.0


def analyse(data, samples, sizing, guide, limits):
    gout = {}
    for control, place in zip(CONTROLS, PLACES['gout']):
        row = summary(column(data['gout'][place], 'gout_ns'))
        row['margin'] = row['mean'] - 3 * row['sigma']
        row['failures'] = sum(value <= 0 for value in column(data['gout'][place], 'gout_ns').values())
        gout[control] = row
    failed = {sample for place in PLACES['gout'] for sample, value in column(data['gout'][place], 'gout_ns').items()
              if value <= 0}

    offset = summary(column(data['offset']['tt'], 'vos_mv'))
    offset['interval'] = sigma_interval(offset['sigma'], offset['count'])
    extracted, schematic, count = figures_offset(guide)

    others = {}
    for name, bench in OTHERS.items():
        values = column(data[bench]['tt'], name)
        others[name] = summary(values)
        others[name]['limit'], others[name]['unit'] = limits[name]
        others[name]['below'] = sum(value < limits[name][0] for value in values.values())

    # Rank the offset of the sample of least DC gain by magnitude
    offsets = column(data['offset']['tt'], 'vos_mv')
    weakest = others['dc_gain_db']['sample']
    rank = 1 + sum(abs(value) > abs(offsets[weakest]) for value in offsets.values())

    # Judge the gain with the offset nulled, on the same dies
    same_die(column(data['ac_nulled']['tt'], 'vos_mv'), offsets)
    gains = column(data['ac_nulled']['tt'], 'dc_gain_db')
    nulled = summary(gains)
    nulled['limit'], nulled['unit'] = limits['dc_gain_db']
    nulled['below'] = sum(value < nulled['limit'] for value in gains.values())
    nulled['weakest_db'] = gains[weakest]
    return {
        'samples': samples, 'gout': gout, 'failed': sorted(failed),
        'bound': failure_bound(len(failed), samples),
        'offset': offset, 'sizing': sizing_offset(sizing),
        'earlier': {'extracted': extracted, 'schematic': schematic, 'count': count,
                    'extracted_interval': sigma_interval(extracted, count),
                    'schematic_interval': sigma_interval(schematic, count)},
        'others': others,
        'nulled': nulled,
        'hand': hand_check(data, nulled['sample']),
        'weakest': {'sample': weakest, 'vos_mv': offsets[weakest], 'rank': rank,
                    'sigmas': margin_in_sigmas(others['dc_gain_db'])},
    }


def number(value, digits=4):
    return f'{value:#.{digits}g}'.rstrip('.')


def write_doc(path, result, outs, command, sizing, guide, limits, check):
    samples = result['samples']
    commands = {bench: sim_command(bench, outs[bench], samples) for bench in PLACES}
    lines = [
        '.. Generated by make mc, which runs the signoff sim commands below and then',
        f'.. {command}',
        '.. Do not edit; run make mc again.',
        '',
        'Monte Carlo at tt',
        '=================',
        '',
        f'``gmc_integrator`` is simulated here with {samples} fixed-seed mismatch samples at tt (3.3 V, 27 C), '
        'on the netlist that the sign-off extracts from its layout. Sample N draws its mismatch with seed N '
        'in every bench, and a second run of ``make mc`` gives the same figures. Only the parameter vc differs between '
        'the decks of one gout sample at its three V_C, so they show one die. '
        'The sign-off itself judges only 40 samples, which bound the failure rate below 7.2 %.',
        '',
        'You run it with ``make mc``, which runs the benches one after the other:',
        '',
    ]
    lines += list_table(['bench', 'command', 'runs'], [
        [bench, f'``{commands[bench]}``', f'{samples * len(PLACES[bench])}'] for bench in PLACES])
    lines += [
        'Sigma is the sample standard deviation, with n - 1 in the denominator. '
        'The worst sample is the smallest one, given with its sample number. '
        f'Each run keeps its deck and log in ``{bench_folder(outs["gout"], "gout")}/tt_vc_1.4_sample_N`` and alike.',
        '',
        'Output conductance',
        '------------------',
        '',
        'The output conductance g_out (gout_ns of the gout bench) must stay positive on every die, '
        'so the mean less 3 sigma must stay above zero at every V_C. '
        f'``make mc`` fails when it does not.',
        '',
    ]
    rows = []
    for control, row in result['gout'].items():
        rows.append([control, str(row['count']), number(row['mean']), number(row['sigma'], 3),
                     number(row['worst']), str(row['sample']), number(row['margin'], 3),
                     str(row['failures'])])
    lines += list_table(['V_C (V)', 'samples', 'mean (nS)', 'sigma (nS)', 'smallest (nS)', 'sample',
                    'mean - 3 sigma (nS)', 'samples at or below 0'], rows)
    failed = result['failed']
    if failed:
        listing = ', '.join(map(str, failed[:10])) + ' and more' * (len(failed) > 10)
        failures = f'{len(failed)} of the {samples} samples have g_out at or below 0 at some V_C (sample {listing}).'
    else:
        failures = f'None of the {samples} samples has g_out at or below 0 at any V_C.'
    lines += [
        f'{failures} With k failing dies among n, the one-sided 95 % upper bound of the failure rate is the '
        'Clopper-Pearson bound, which is 1 - 0.05^(1/n) for k = 0. '
        f'Here it is {100 * result["bound"]:.2f} %.',
        '',
        f'.. figure:: pictures/{PICTURE_GOUT}',
        '',
        f'   g_out at V_C = 1.4 V over the {samples} samples.',
        '',
        'Input offset',
        '------------',
        '',
        'The offset is the input-referred vos_mv of the offset bench, from mismatch alone. '
        'The 95 % interval of sigma is the chi-square interval of a normal sample, '
        'sigma sqrt((n - 1) / chi2(0.975, n - 1)) to sigma sqrt((n - 1) / chi2(0.025, n - 1)), '
        'with the quantiles from scipy.stats.chi2. '
        'The sizing code predicts the sigma from the device groups, and the 40-sample figures are those of ``make test``.',
        '',
    ]
    offset, earlier = result['offset'], result['earlier']
    low, high = offset['interval']
    count = earlier['count']
    lines += list_table(['source', 'samples', 'sigma (mV)', '95 % interval (mV)', 'mean (mV)'], [
        [f'extracted layout, ``{commands["offset"]}``', str(offset['count']), number(offset['sigma'], 3),
         f'{number(low, 3)} to {number(high, 3)}', number(offset['mean'], 3)],
        [f'extracted layout, ``signoff run {CONFIG}`` (tt column of {guide})', str(count),
         number(earlier['extracted'], 3),
         f'{number(earlier["extracted_interval"][0], 3)} to {number(earlier["extracted_interval"][1], 3)}', ''],
        [f'schematic, ``signoff sim {CONFIG} offset --schematic`` ({guide})', str(count),
         number(earlier['schematic'], 3),
         f'{number(earlier["schematic_interval"][0], 3)} to {number(earlier["schematic_interval"][1], 3)}', ''],
        [f'sizing prediction, ``make sizing`` (total of the budget in {sizing})', '', number(result['sizing'], 3), '', ''],
    ])
    lines += [
        f'.. figure:: pictures/{PICTURE_OFFSET}',
        '',
        f'   Input offset over the {samples} samples.',
        '',
        'Gain and tuning',
        '---------------',
        '',
        f'The DC gain is dc_gain_db of the ac bench at V_C = 1.8 V, and the tuning span is tune_up_pct and '
        'tune_down_pct of the tune bench.',
        '',
    ]
    lines += list_table(['figure', 'unit', 'samples', 'mean', 'sigma', 'smallest', 'sample', 'limit', 'samples below'], [
        [name, row['unit'], str(row['count']), number(row['mean']), number(row['sigma'], 3),
         number(row['worst']), str(row['sample']), f'at least {row["limit"]:g}', str(row['below'])]
        for name, row in result['others'].items()])
    weakest = result['weakest']
    place = 'the largest' if weakest['rank'] == 1 else f'number {weakest["rank"]} from the largest'
    lines += [
        'The ac bench leaves the outputs free at DC, so the input offset, amplified by the DC gain, sets them apart, '
        'and this lowers the gain of the samples with the largest offset. '
        f'Sample {weakest["sample"]}, of the least DC gain, lies {weakest["sigmas"]:.1f} sigma below the mean '
        f'and has an offset of {number(weakest["vos_mv"], 3)} mV in the offset bench, {place} in magnitude. '
        f'The limits are those of the specification ({limits}), where the sign-off judges them at the corners '
        'without mismatch.',
        '',
        'DC gain with the offset nulled',
        '------------------------------',
        '',
        'In a filter every instance sits in a loop that removes its offset, so the gain that a designer needs is '
        'the one with the offset nulled. The ac_nulled bench (xschem/tb_ac_nulled.sch) holds the outputs equal at DC '
        'with the servo of the offset bench, which it feeds through an ideal RC of 1e9 s, so that the servo\'s loop '
        'is open at 1 Hz. There dc_gain_db is v_out over V_inp - V_inn, at V_C = 1.8 V. '
        'In every sample the servo nulls the offset that the offset bench finds within '
        f'{SAME_DIE_MV:g} mV, which shows that both benches hold the same die.',
        '',
    ]
    nulled, free = result['nulled'], result['others']['dc_gain_db']
    lines += list_table(['outputs', 'bench', 'samples', 'mean (dB)', 'sigma (dB)', 'smallest (dB)', 'sample', 'limit',
                    'samples below'], [
        [label, bench, str(row['count']), number(row['mean']), number(row['sigma'], 3), number(row['worst']),
         str(row['sample']), f'at least {row["limit"]:g} dB', str(row['below'])]
        for label, bench, row in (('free', 'ac', free), ('offset nulled', 'ac_nulled', nulled))])
    hand = result['hand']
    margin = nulled['worst'] - nulled['limit']
    lines += [
        f'Only the nulled gain is judged. ``make mc`` fails when a sample falls below the limit and {PENDING} '
        f'does not list {PENDING_KEY}, or when it lists that row and every sample meets the limit. '
        'The gain with free outputs is kept for comparison. '
        f'Sample {weakest["sample"]}, of the least gain with free outputs, gives {number(nulled["weakest_db"])} dB '
        f'with its offset nulled. With the offset nulled the least gain is {number(nulled["worst"])} dB '
        f'(sample {nulled["sample"]}), {abs(margin):.2f} dB {"above" if margin >= 0 else "below"} the limit.',
        '',
        f'The least nulled gain, that of sample {hand["sample"]}, is checked against g_m / (2 g_out) from the '
        f'same sample\'s runs. Its g_m is gm_us = {hand["gm_us"]:.7g} uS of the tune bench, with the outputs '
        f'held at 1.65 V, and its g_out is gout_ns = {hand["gout_ns"]:.7g} nS of the gout bench at V_C = 1.8 V, '
        'whose floating source holds the outputs equal at DC, as the servo does. '
        f'They give {hand["hand_db"]:.4f} dB against {hand["nulled_db"]:.4f} dB in the ac_nulled bench, '
        f'{abs(hand["hand_db"] - hand["nulled_db"]):.4f} dB apart, where ``make mc`` allows {HAND_TOLERANCE_DB:g} dB.',
        '',
    ]
    if check:
        where, folder, again = check
        figures_text = ' and '.join(f'{name} = {value:.7g}' for name, value in again.items())
        lines += [
            'Second run of one sample',
            '------------------------',
            '',
            f'The sample with the smallest g_out at V_C = 1.4 V ({where}) is run once more by ``make mc``, '
            f'alone in plain ngspice on one thread, from a copy of its run.sp and cells.spice beside the kit\'s '
            f'.spiceinit in ``{folder}``. It gives {figures_text}, equal to the figures of its run.log '
            f'within a relative {TOLERANCE:g}.',
            '',
        ]
    Path(path).write_text('\n'.join(lines).rstrip('\n') + '\n')


def histogram(path, values, label, title):
    try:
        import matplotlib
    except ImportError:
        raise ReportError(f'cannot draw {path}: matplotlib is not installed in {sys.executable}') from None
    matplotlib.use('Agg')
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=80)
    axes.hist(values, bins=30, color='#4a6f9c', edgecolor='white', linewidth=0.5)
    axes.set_xlabel(label)
    axes.set_ylabel('samples')
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description='Monte Carlo report of gmc_integrator')
    for bench in PLACES:
        parser.add_argument(f'--{bench}', required=True, metavar='OUT',
                            help=f'--out folder of the {bench} run of signoff sim')
    parser.add_argument('--samples', type=int, default=500)
    parser.add_argument('--doc', default='doc/monte_carlo.rst')
    parser.add_argument('--pictures', help='folder for the histograms; none are drawn without it')
    parser.add_argument('--sizing', default='doc/sizing.rst')
    parser.add_argument('--figures', default='doc/gmc_integrator_figures.rst')
    parser.add_argument('--limits', default='signoff/olive_ladder.limits.toml')
    parser.add_argument('--pending', default=PENDING)
    parser.add_argument('--spiceinit', help='the kit\'s .spiceinit; with it, one sample is run again')
    parser.add_argument('--rerun-in', default='build/mc/rerun')
    args = parser.parse_args(argv[1:])
    outs = {bench: getattr(args, bench) for bench in PLACES}
    python = Path(os.path.abspath(sys.executable))
    python = os.path.relpath(python) if python.is_relative_to(Path.cwd()) else str(python)
    command = shlex.join([python, os.path.relpath(argv[0])] + argv[1:])

    try:
        # Read every sample of every bench
        data = {}
        for bench in PLACES:
            data[bench] = read_bench(outs[bench], bench, args.samples)
            runs = sum(len(found) for found in data[bench].values())
            print(f'mc_report: {bench}, {runs} runs read from {bench_folder(outs[bench], bench)}', flush=True)
        result = analyse(data, args.samples, args.sizing, args.figures, lower_limits(args.limits))
        listed = pending_reason(args.pending)

        # Run the sample of the smallest g_out at 1.4 V again
        check = None
        if args.spiceinit:
            sample = result['gout']['1.4']['sample']
            where = f'{PLACES["gout"][0]}_sample_{sample}'
            folder = bench_folder(outs['gout'], 'gout') / where
            work = Path(args.rerun_in) / where
            print(f'mc_report: running {where} again in {work}', flush=True)
            again = rerun(folder, args.spiceinit, FIGURES['gout'], data['gout'][PLACES['gout'][0]][sample], work)
            check = (where, work, again)
            print(f'mc_report: rerun agrees, {", ".join(f"{k} = {v:.7g}" for k, v in again.items())}')

        write_doc(args.doc, result, outs, command, args.sizing, args.figures, args.limits, check)
        print(f'mc_report: wrote {args.doc}')
    except ReportError as error:
        print(f'mc_report: {error}', file=sys.stderr)
        return 1

    # Print the figures and judge mean less 3 sigma
    status = 0
    for control, row in result['gout'].items():
        verdict = 'pass' if row['margin'] > 0 else 'FAIL'
        print(f'mc_report: gout_ns at vc={control}: mean {row["mean"]:.4g}, sigma {row["sigma"]:.3g}, '
              f'smallest {row["worst"]:.4g} (sample {row["sample"]}), mean - 3 sigma {row["margin"]:.3g} nS, {verdict}')
        if row['margin'] <= 0:
            status = 1
    offset = result['offset']
    print(f'mc_report: vos_mv sigma {offset["sigma"]:.3g} mV ({offset["interval"][0]:.3g} to '
          f'{offset["interval"][1]:.3g} at 95 %), mean {offset["mean"]:.3g} mV')
    for name, row in result['others'].items():
        print(f'mc_report: {name} mean {row["mean"]:.4g}, sigma {row["sigma"]:.3g}, '
              f'smallest {row["worst"]:.4g} (sample {row["sample"]})')
    print(f'mc_report: {len(result["failed"])} of {args.samples} samples with gout <= 0, '
          f'failure rate below {100 * result["bound"]:.2f} % at 95 %')
    if status:
        print('mc_report: mean less 3 sigma of gout_ns is not positive at every V_C', file=sys.stderr)

    # Judge the nulled gain against the limit and the pending list
    nulled, hand = result['nulled'], result['hand']
    print(f'mc_report: dc_gain_db with the offset nulled: mean {nulled["mean"]:.4g}, sigma {nulled["sigma"]:.3g}, '
          f'smallest {nulled["worst"]:.4g} (sample {nulled["sample"]}), {nulled["below"]} below {nulled["limit"]:g}')
    print(f'mc_report: sample {hand["sample"]}: g_m / (2 g_out) = {hand["hand_db"]:.4f} dB, '
          f'nulled gain {hand["nulled_db"]:.4f} dB')
    if nulled['below'] and listed is None:
        print(f'mc_report: {nulled["below"]} samples fall below {nulled["limit"]:g} dB with the offset nulled, '
              f'and {args.pending} does not list {PENDING_KEY}', file=sys.stderr)
        status = 1
    elif not nulled['below'] and listed is not None:
        print(f'mc_report: every sample meets {nulled["limit"]:g} dB with the offset nulled, '
              f'so remove the row {PENDING_KEY} from {args.pending}', file=sys.stderr)
        status = 1

    # Draw the histograms of g_out at 1.4 V and of the offset
    if args.pictures:
        pictures = [(PICTURE_GOUT, column(data['gout'][PLACES['gout'][0]], 'gout_ns'), 'g_out (nS)',
                     f'g_out at V_C = 1.4 V, {args.samples} samples at tt'),
                    (PICTURE_OFFSET, column(data['offset']['tt'], 'vos_mv'), 'input offset (mV)',
                     f'Input offset, {args.samples} samples at tt')]
        for name, samples, label, title in pictures:
            path = Path(args.pictures) / name
            try:
                histogram(path, list(samples.values()), label, title)
            except ReportError as error:
                print(f'mc_report: {error}', file=sys.stderr)
                return 1
            print(f'mc_report: wrote {path}')
    return status

if __name__ == '__main__':
    sys.exit(main(sys.argv))
