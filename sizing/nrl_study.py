#!/usr/bin/env python3
# NRL study of gmc_integrator
#
#     python3 sizing/nrl_study.py --run FOLDER
#     python3 sizing/nrl_study.py --runs FOLDER --doc FILE

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / 'sizing'), str(ROOT / 'benches')]
from rst_tables import list_table  # noqa: E402
from sim_output import SimOutputError, mismatch_runs, rows, runs  # noqa: E402
from sizing import params as device_params  # noqa: E402
from sizing.size import GRID, INSTANCES, snap  # noqa: E402

DESIGNS = ROOT / 'sizing' / 'nrl_study.toml'
CONFIG = ROOT / 'signoff' / 'olive_ladder.toml'
SCHEMATIC = 'build/schematic/gmc_integrator.spice'
LEF = ROOT / 'lef' / 'gmc_integrator.lef'
DEVICE_PARAMS = ROOT / 'sizing' / 'device_params.txt'
CORNERS = ('tt', 'ss_hot', 'ff_cold', 'sf', 'fs')
CONTROLS = (1.4, 1.8, 2.2)
NOMINAL_VC = 1.8

# Largest NRL overdrive that leaves the output common mode near 1.8 V below MC1 and the NRL's V_T
LEAST_OVERDRIVE = 0.7
GAIN_DB = 30.0
MOS = ('sg13_hv_nmos', 'sg13_hv_pmos')

# Probes of the parts bench: instance, probe
PROBES = {'XM1B1': 'vp_m1', 'XM3A1': 'vp_m3', 'XMIA': 'vp_mi', 'XMP1A': 'vp_mp1', 'XMP2A': 'vp_mp2'}

# Benches of a design's final run: file, bench, signoff sim arguments
FINAL_RUNS = (
    ('ac', 'ac', ['--samples', '0']),
    ('gout', 'gout', ['--samples', '0']),
    ('tune', 'tune', ['--samples', '0']),
    ('thd', 'thd', ['--samples', '0']),
    ('supply', 'supply', ['--samples', '0']),
    ('noise', 'noise', ['--samples', '0']),
    ('startup', 'startup', ['--samples', '0']),
    ('gout_mismatch', 'gout', ['--corner', 'tt', '--samples', 'SAMPLES', '--at', 'vc=MISMATCH_VC']),
    ('offset_mismatch', 'offset', ['--corner', 'tt', '--samples', 'SAMPLES']),
    ('parts', 'nrl_parts', ['--samples', '0', '--at', 'vc=1.4,1.8,2.2']),
)
NOISE_RUNS = ('gout', 'tune', 'supply', 'noise')
HEADER = re.compile(r'^# Printed by signoff sim (\S+) (.*) in make nrl-study; MP2 finger (\S+) um$')


class StudyError(Exception):
    pass


# Designs ------------------------------------------------------------------------------

DESIGN_KEYS = {'name', 'title', 'ratio', 'groups', 'sink_fingers', 'bleed', 'degeneration_segments', 'noise_only'}
GROUP_KEYS = {'finger', 'l', 'ng'}


def read_designs(path=DESIGNS):
    """The study's settings and designs, each checked for its keys and values."""
    try:
        with open(path, 'rb') as file:
            data = tomllib.load(file)
    except OSError as error:
        raise StudyError(f'nrl_study: cannot read {path}: {error.strerror}') from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f'nrl_study: {path} is not TOML: {error}') from None
    study = data.get('study')
    needed = {'probe_steps', 'ratio_low', 'ratio_high', 'samples', 'mismatch_vc'}
    if not isinstance(study, dict) or set(study) != needed:
        raise StudyError(f'nrl_study: {path} needs a [study] table with exactly {", ".join(sorted(needed))}')
    designs = data.get('design')
    if not isinstance(designs, list) or not designs:
        raise StudyError(f'nrl_study: {path} has no [[design]]')
    names = set()
    for design in designs:
        unknown = set(design) - DESIGN_KEYS
        if unknown or 'name' not in design or 'title' not in design:
            raise StudyError(f'nrl_study: design {design.get("name", "?")} needs a name and a title '
                             f'and has unknown keys {sorted(unknown)}')
        if design['name'] in names:
            raise StudyError(f'nrl_study: design {design["name"]} is given twice')
        names.add(design['name'])
        if design.get('ratio', 'window') not in ('drawn', 'window'):
            raise StudyError(f'nrl_study: design {design["name"]}: ratio is "drawn" or "window"')
        if design.get('noise_only') and design.get('ratio') != 'drawn':
            raise StudyError(f'nrl_study: design {design["name"]}: a noise-only design keeps the drawn ratio')
        for group, size in design.get('groups', {}).items():
            if group not in INSTANCES or group == 'MP2':
                raise StudyError(f'nrl_study: design {design["name"]}: {group} is not a group it can size '
                                 '(MP2 follows MP1 at the chosen ratio)')
            if set(size) != GROUP_KEYS or min(size.values()) <= 0:
                raise StudyError(f'nrl_study: design {design["name"]}: {group} needs positive finger, l and ng')
        bleed = design.get('bleed')
        if bleed is not None and (set(bleed) != {'finger', 'l', 'count'} or min(bleed.values()) <= 0):
            raise StudyError(f'nrl_study: design {design["name"]}: bleed needs positive finger, l and count')
    return study, designs


# Netlists -------------------------------------------------------------------------------

def subcircuit(text):
    """Lines before, inside and after the gmc_integrator subcircuit."""
    lines = text.split('\n')
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == ['.subckt', 'gmc_integrator']]
    if len(starts) != 1:
        raise StudyError(f'nrl_study: the netlist holds {len(starts)} .subckt gmc_integrator, not one')
    start = starts[0]
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:1] == ['.ends']), None)
    if end is None:
        raise StudyError('nrl_study: the gmc_integrator subcircuit has no .ends')
    return lines[:start + 1], lines[start + 1:end], lines[end:]


def instance(body, name):
    """Index and words of one instance line."""
    found = [i for i, line in enumerate(body) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise StudyError(f'nrl_study: the netlist holds {len(found)} lines of {name}, not one')
    return found[0], body[found[0]].split()


def parameter(words, key):
    for word in words:
        if word.startswith(key + '='):
            return word[len(key) + 1:]
    raise StudyError(f'nrl_study: {words[0]} has no {key}=')


def microns(value):
    match = re.fullmatch(r'([0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)', value)
    if not match:
        raise StudyError(f'nrl_study: unreadable size {value!r}')
    return float(match.group(1)) * (1.0 if match.group(2) else 1e6)


def mos_size(body, name):
    """Finger width, length and finger count of a MOS instance, in um."""
    _, words = instance(body, name)
    if len(words) < 6 or words[5] not in MOS:
        raise StudyError(f'nrl_study: {name} is not an hv MOS instance')
    ng = int(parameter(words, 'ng'))
    return microns(parameter(words, 'w')) / ng, microns(parameter(words, 'l')), ng


def resize(body, name, finger, length, ng):
    index, words = instance(body, name)
    sized = {'w': f'{finger * ng:.3f}u', 'l': f'{length:.2f}u', 'ng': str(ng)}
    for key in sized:
        parameter(words, key)
    body[index] = ' '.join(f'{word.split("=")[0]}={sized[word.split("=")[0]]}'
                           if '=' in word and word.split('=')[0] in sized else word for word in words)


def mp1_finger(body):
    return mos_size(body, 'XMP1A')[0]


def variant(text, design, mp2_finger=None, probes=False):
    """The integrator's netlist with one design's sizes, MP2 at a finger width, and the parts probes."""
    head, body, tail = subcircuit(text)
    body = list(body)

    # Groups
    for group, size in design.get('groups', {}).items():
        for name in INSTANCES[group]:
            resize(body, 'X' + name, size['finger'], size['l'], int(size['ng']))
    _, length, ng = mos_size(body, 'XMP1A')
    for name in INSTANCES['MP2']:
        resize(body, 'X' + name, mp2_finger if mp2_finger is not None else mos_size(body, 'XMP2A')[0], length, ng)
    added = []

    # Sinks on both outputs, mirrored from the reference diode MB0
    if design.get('sink_fingers'):
        finger, length, _ = mos_size(body, 'XMB0')
        count = int(design['sink_fingers'])
        for side, node in (('A', 'outp'), ('B', 'outn')):
            added.append(f'XMX{side} {node} nref vss vss sg13_hv_nmos w={finger * count:.3f}u l={length:.2f}u '
                         f'ng={count} m=1')

    # Triode string across the outputs, gates on vdd
    bleed = design.get('bleed')
    if bleed:
        count = int(bleed['count'])
        nodes = ['outp'] + [f'bleed{i}' for i in range(1, count)] + ['outn']
        for i in range(count):
            added.append(f'XMBL{i + 1} {nodes[i]} vdd {nodes[i + 1]} vss sg13_hv_nmos w={bleed["finger"]:.3f}u '
                         f'l={bleed["l"]:.2f}u ng=1 m=1')

    # Source degeneration of MIA, MIB and MD by reference segments
    segments = int(design.get('degeneration_segments', 0))
    if segments:
        _, words = instance(body, 'XR1')
        size = f'w={parameter(words, "w")} l={parameter(words, "l")}'
        for name, source in (('XMIA', 'sia'), ('XMIB', 'sib'), ('XMD', 'sd')):
            index, words = instance(body, name)
            if words[3] != 'vdd':
                raise StudyError(f'nrl_study: the source of {name} is {words[3]}, not vdd')
            words[3] = source
            body[index] = ' '.join(words)
            chain = ['vdd'] + [f'{source}{i}' for i in range(1, segments)] + [source]
            added += [f'XRD{source.upper()}{i + 1} {chain[i]} {chain[i + 1]} vss rppd {size} m=1 b=0'
                      for i in range(segments)]
    body += added

    # Probes in every terminal on outp
    if probes:
        for index, line in enumerate(body):
            words = line.split()
            if not words or not words[0].startswith('X'):
                continue
            probe = PROBES.get(words[0], 'vp_other')
            terminals = (1,) if words[0].startswith('XC') else (1, 3) if len(words) > 5 and words[5] in MOS else ()
            for position in terminals:
                if words[position] == 'outp':
                    words[position] = 'outp_' + probe[3:]
            body[index] = ' '.join(words)
        body += [f'{probe} outp outp_{probe[3:]} 0' for probe in list(PROBES.values()) + ['vp_other']]
    return '\n'.join(head + body + tail)


def gate_area(text):
    """Drawn gate area of the integrator's MOS devices, in um2."""
    _, body, _ = subcircuit(text)
    total = 0.0
    for line in body:
        words = line.split()
        if len(words) > 5 and words[5] in MOS:
            total += microns(parameter(words, 'w')) * microns(parameter(words, 'l'))
    return total


def resistor_area(text):
    _, body, _ = subcircuit(text)
    return sum(microns(parameter(line.split(), 'w')) * microns(parameter(line.split(), 'l'))
               for line in body if len(line.split()) > 4 and line.split()[4] == 'rppd')


def drawn_area(path=LEF):
    """Area of today's layout from its LEF SIZE line, in um2."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f'nrl_study: cannot read {path}: {error.strerror}') from None
    match = re.search(r'^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;', text, re.M)
    if not match:
        raise StudyError(f'nrl_study: {path} has no SIZE line')
    return float(match.group(1)) * float(match.group(2))


def config_text(text, name, schematic, parts=False):
    """The sign-off configuration with the integrator's schematic swapped for a variant."""
    line = f'schematic = "{SCHEMATIC}"'
    top = re.split(r'^\[', text, maxsplit=1, flags=re.M)[0]
    if text.count(line) != 1 or re.search(r'^name\s*=', top, re.M):
        raise StudyError(f'nrl_study: {CONFIG} must hold the line {line} once and no name')
    text = f'name = "{name}"\n' + text.replace(line, f'schematic = "{schematic}"')
    if parts:
        text += '\n[[bench]]\nname = "nrl_parts"\ndeck = "benches/nrl_parts.sp"\n'
    return text


# Runs ------------------------------------------------------------------------------------

def run_sim(config, bench, arguments, mp2, path):
    """One signoff sim, its printed output kept with a header line naming it."""
    command = ['signoff', 'sim', str(config), bench, '--schematic', *arguments]
    print(f'nrl_study: {" ".join(command[1:])}', flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # A missed row exits 1 as well, and the reading of the runs fails on a run that broke
    missed = re.search(r'^row \w+, missed ', result.stdout, re.M)
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        raise StudyError(f'nrl_study: signoff sim {bench} failed:\n{result.stdout}{result.stderr}')
    header = f'# Printed by signoff sim {config} {" ".join([bench, "--schematic", *arguments])} in make nrl-study; ' \
             f'MP2 finger {mp2:.3f} um\n'
    path.write_text(header + result.stdout)


def prepare(design, view, text, mp2, parts=False):
    folder = ROOT / 'build' / 'nrl_study' / 'netlists' / design['name'] / view
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / 'gmc_integrator.spice'
    netlist.write_text(variant(text, design, mp2, probes=parts))
    config = folder / 'olive_ladder.toml'
    config.write_text(config_text(CONFIG.read_text(), f'nrl_{design["name"]}_{view}',
                                  netlist.relative_to(ROOT).as_posix(), parts))
    return config.relative_to(ROOT)


def run_design(study, design, text, out):
    folder = Path(out) / design['name']
    folder.mkdir(parents=True, exist_ok=True)
    _, body, _ = subcircuit(variant(text, design))
    base = mp1_finger(body)
    drawn = mos_size(body, 'XMP2A')[0]
    if design.get('noise_only'):
        config = prepare(design, 'final', text, drawn)
        for bench in NOISE_RUNS:
            run_sim(config, bench, ['--samples', '0'], drawn, folder / f'final_{bench}.txt')
        return

    # Kp2 = Kp1 and the slope run
    unity = prepare(design, 'unity', text, base)
    run_sim(unity, 'ac', ['--samples', '0'], base, folder / 'unity_ac.txt')
    run_sim(unity, 'gout', ['--samples', '0'], base, folder / 'unity_gout.txt')
    probe = snap(base + study['probe_steps'] * GRID)
    config = prepare(design, 'probe', text, probe)
    run_sim(config, 'gout', ['--samples', '0'], probe, folder / 'probe_gout.txt')

    # The design at its ratio
    if design.get('ratio') == 'drawn':
        mp2 = drawn
    else:
        found = read_design(folder, design, study, final=False)
        mp2 = choose(study, found)['finger']
    final = prepare(design, 'final', text, mp2)
    parts = prepare(design, 'parts', text, mp2, parts=True)
    for name, bench, arguments in FINAL_RUNS:
        arguments = [str(study['samples']) if word == 'SAMPLES'
                     else f'vc={study["mismatch_vc"]}' if word == 'vc=MISMATCH_VC' else word for word in arguments]
        run_sim(parts if bench == 'nrl_parts' else final, bench, arguments, mp2, folder / f'final_{name}.txt')


# Reading the runs ----------------------------------------------------------------------

def read_run(path):
    """Header and text of one printed run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f'nrl_study: cannot read {path}: {error.strerror}') from None
    match = HEADER.match(text.split('\n', 1)[0])
    if not match:
        raise StudyError(f'nrl_study: {path} does not begin with the header of make nrl-study')
    return float(match.group(3)), text


def points(text, bench, path, wanted):
    """{(corner, vc): figures} of every wanted point, which must all be present."""
    try:
        found = runs(text, bench, str(path))
    except SimOutputError as error:
        raise StudyError(f'nrl_study: {error}') from None
    result = {}
    for where, figures in found.items():
        words = where.split()
        vc = NOMINAL_VC
        if len(words) == 2 and words[1].startswith('vc='):
            vc = float(words[1][3:])
        elif len(words) != 1:
            raise StudyError(f'nrl_study: {path}: unexpected point {where!r}')
        if result.get((words[0], vc), figures) != figures:
            raise StudyError(f'nrl_study: {path} prints two different runs at {where!r}')
        result[words[0], vc] = figures
    missing = [f'{corner} vc={vc}' for corner, vc in wanted if (corner, vc) not in result]
    if missing:
        raise StudyError(f'nrl_study: {path} has no run at {", ".join(missing)}')
    return result


def every(controls=CONTROLS):
    return [(corner, vc) for corner in CORNERS for vc in controls]


def figure(found, key, name, path):
    try:
        return found[key][name]
    except KeyError:
        raise StudyError(f'nrl_study: {path} prints no {name} at {key[0]} vc={key[1]}') from None


def read_design(folder, design, study, final=True):
    """Every figure of one design that its runs hold."""
    folder = Path(folder)
    result = {'name': design['name'], 'title': design['title'], 'noise_only': bool(design.get('noise_only'))}
    if result['noise_only']:
        result['mp2'], text = read_run(folder / 'final_noise.txt')
        result['noise'] = points(text, 'noise', folder / 'final_noise.txt', every((NOMINAL_VC,)))
        for bench in ('gout', 'tune', 'supply'):
            path = folder / f'final_{bench}.txt'
            mp2, text = read_run(path)
            result[bench] = points(text, bench, path, every((NOMINAL_VC,) if bench == 'tune' else CONTROLS))
        return result
    base, text = read_run(folder / 'unity_gout.txt')
    result['mp1'] = base
    result['unity_gout'] = points(text, 'gout', folder / 'unity_gout.txt', every())
    mp2, text = read_run(folder / 'unity_ac.txt')
    if mp2 != base:
        raise StudyError(f'nrl_study: {folder}: the Kp2 = Kp1 runs disagree on the finger of MP2')
    result['unity_ac'] = points(text, 'ac', folder / 'unity_ac.txt', every())
    result['unity_rows'] = read_rows(text, folder / 'unity_ac.txt')
    result['probe'], text = read_run(folder / 'probe_gout.txt')
    if not math.isclose(result['probe'], snap(base + study['probe_steps'] * GRID)):
        raise StudyError(f'nrl_study: {folder}: the slope run is not {study["probe_steps"]} grid steps above MP1')
    result['probe_gout'] = points(text, 'gout', folder / 'probe_gout.txt', every())
    if not final:
        return result

    result['rows'] = {}
    result['mp2'] = None
    for name, bench, _ in FINAL_RUNS:
        path = folder / f'final_{name}.txt'
        mp2, text = read_run(path)
        if result['mp2'] is not None and mp2 != result['mp2']:
            raise StudyError(f'nrl_study: {folder}: the final runs disagree on the finger of MP2')
        result['mp2'] = mp2
        if name.endswith('_mismatch'):
            try:
                summary = mismatch_runs(text, bench, str(path))
            except SimOutputError as error:
                raise StudyError(f'nrl_study: {error}') from None
            if len(summary) != 1:
                raise StudyError(f'nrl_study: {path} holds {len(summary)} mismatch points, not one')
            result[name] = next(iter(summary.values()))
            if name == 'gout_mismatch':
                point = next(iter(summary))
                if point != f'tt vc={study["mismatch_vc"]}':
                    raise StudyError(f'nrl_study: {path} ran its samples at {point}, not tt vc={study["mismatch_vc"]}')
                result['mismatch_vc'] = float(study['mismatch_vc'])
        else:
            wanted = every((NOMINAL_VC,)) if bench in ('tune', 'noise', 'startup') else every()
            result[name] = points(text, bench, path, wanted)
        if bench != 'nrl_parts':
            for row, verdicts in read_rows(text, path).items():
                result['rows'].setdefault(row, []).extend(verdicts)
    if design.get('ratio') != 'drawn':
        chosen = choose(study, result)['finger']
        if not math.isclose(chosen, result['mp2']):
            raise StudyError(f'nrl_study: {folder}: the final runs have MP2 at {result["mp2"]:.3f} um, '
                             f'but the window now chooses {chosen:.3f} um; run make nrl-study again')
    return result


def read_rows(text, path):
    try:
        return rows(text, str(path))
    except SimOutputError as error:
        raise StudyError(f'nrl_study: {error}') from None


# Window of Kp2/Kp1 -------------------------------------------------------------------------

def gain_limit(gm_us):
    """Largest g_out in nS that keeps A0 = g_m/(2 g_out) at 30 dB."""
    return gm_us * 1e3 / (2 * 10 ** (GAIN_DB / 20))


def linear(found, study):
    """g_out in nS at each point as a straight line in Kp2/Kp1, from the runs at 1 and at the slope ratio."""
    step = found['probe'] / found['mp1'] - 1
    lines = {}
    for key in every():
        at_one = figure(found['unity_gout'], key, 'gout_ns', 'the Kp2 = Kp1 run')
        at_probe = figure(found['probe_gout'], key, 'gout_ns', 'the slope run')
        lines[key] = (at_one, (at_probe - at_one) / step)
    return lines


def window(found, study, gain_controls=CONTROLS):
    """Least and greatest Kp2/Kp1 that keep g_out positive everywhere and the gain at 30 dB at gain_controls.

    Each point bounds the ratio from one side, so the window is the greatest
    lower bound to the least upper bound, with the point that sets each. It is
    empty where the lower bound is the greater.
    """
    lower, upper = (-math.inf, None), (math.inf, None)
    for key, (at_one, slope) in linear(found, study).items():
        gm = figure(found['unity_ac'], key, 'gm_us', 'the Kp2 = Kp1 ac run')
        if slope >= 0:
            raise StudyError(f'nrl_study: {found["name"]}: g_out does not fall as Kp2 rises at {key[0]} vc={key[1]}')
        positive = 1 + at_one / -slope
        if positive < upper[0]:
            upper = (positive, key)
        if key[1] in gain_controls:
            gain = 1 + (at_one - gain_limit(gm)) / -slope
            if gain > lower[0]:
                lower = (gain, key)
    return {'low': lower[0], 'low_at': lower[1], 'high': upper[0], 'high_at': upper[1],
            'empty': lower[0] > upper[0]}


def predicted(found, study, ratio):
    """g_out in nS at every point for a ratio, on the straight lines."""
    return {key: at_one + slope * (ratio - 1) for key, (at_one, slope) in linear(found, study).items()}


def margin(found, study, ratio, gain_controls=(NOMINAL_VC,)):
    """Least margin at a ratio, each point's g_out as a fraction of its gain limit.

    g_out must stay positive at every point, and below the limit where the
    gain is judged, which is 1.8 V for the binding row dc_gain.
    """
    least = math.inf
    for key, gout in predicted(found, study, ratio).items():
        limit = gain_limit(figure(found['unity_ac'], key, 'gm_us', 'the Kp2 = Kp1 ac run'))
        least = min(least, gout / limit)
        if key[1] in gain_controls:
            least = min(least, 1 - gout / limit)
    return least


def choose(study, found):
    """MP2 finger on the grid whose ratio gives the largest least margin; the narrower one on a tie.

    The gain counts at every V_C where the window over every V_C is open, and
    at 1.8 V alone, the binding row dc_gain, where it is empty.
    """
    controls = CONTROLS if not window(found, study)['empty'] else (NOMINAL_VC,)
    base = found['mp1']
    low = math.ceil((study['ratio_low'] - 1) * base / GRID - 1e-9)
    high = math.floor((study['ratio_high'] - 1) * base / GRID + 1e-9)
    best = None
    for step in range(low, high + 1):
        finger = snap(base + step * GRID)
        if finger <= 0:
            continue
        score = margin(found, study, finger / base, controls)
        if best is None or score > best['margin'] + 1e-12:
            best = {'finger': finger, 'ratio': finger / base, 'margin': score}
    if best is None:
        raise StudyError(f'nrl_study: {found["name"]}: no MP2 finger between the ratio bounds')
    return best


# Mismatch by hand ----------------------------------------------------------------------------

def hand_sigma(gm_us, current_ua, w_um, l_um, avt, alpha):
    """One sigma of g_out in nS from the threshold mismatch of the NRL, by hand.

    A threshold difference between MP1 and MP2 of one output moves current
    from one to the other and changes their g_m difference by
    alpha gm^2 dVt / I, where alpha = d ln g_m / d ln I lies between 0.5 in
    strong inversion and 1 in weak inversion. The two outputs are independent,
    and each adds half its node conductance to the floating-source g_out.
    """
    if min(gm_us, current_ua, w_um, l_um, avt) <= 0:
        raise StudyError('nrl_study: the hand sigma needs positive g_m, current, size and avt')
    difference = math.sqrt(2) * avt / math.sqrt(w_um * l_um)
    node = alpha * (gm_us * 1e-6) ** 2 / (current_ua * 1e-6) * difference
    return math.sqrt(2) * node / 4 * 1e9


def nrl_area(text):
    """Gate area of one NRL device (MP1A), in um2."""
    _, body, _ = subcircuit(text)
    _, words = instance(body, 'XMP1A')
    return microns(parameter(words, 'w')) * microns(parameter(words, 'l')), microns(parameter(words, 'w')), \
        microns(parameter(words, 'l'))


def mismatch_rows(found, texts, designs, avt):
    """Hand sigma of g_out at tt and the mismatch V_C beside the samples' sigma, for every full design."""
    result = []
    for design in designs:
        item = found[design['name']]
        _, w, l = nrl_area(texts[design['name']])
        key = ('tt', item['mismatch_vc'])
        gm = figure(item['parts'], key, 'gm_mp1_us', 'parts')
        current = figure(item['parts'], key, 'id_mp1_ua', 'parts')
        result.append((design['name'], w * l, gm, current, hand_sigma(gm, current, w, l, avt, 0.5),
                       hand_sigma(gm, current, w, l, avt, 1.0), item['gout_mismatch']['gout_ns'][2]))
    return result


def least_sigma(limit_ns, lam, l_um, overdrive, avt, kp):
    """g_out sigma in nS of an NRL whose own g_ds brings g_out to limit_ns at Kp2 = Kp1, in strong inversion.

    Each device then carries limit/lam, and its square-law width at that
    overdrive sets its gate area, so the hand sigma above with alpha = 0.5
    becomes sqrt(2) alpha avt sqrt(kp limit) / (overdrive L sqrt(lam)).
    """
    if min(limit_ns, lam, l_um, overdrive, avt, kp) <= 0:
        raise StudyError('nrl_study: the least sigma needs positive figures')
    return math.sqrt(2) * 0.5 * avt * math.sqrt(kp * limit_ns * 1e-9) / (overdrive * l_um * math.sqrt(lam)) * 1e9


def requirement_rows(found, texts, designs, avt, kp, overdrive):
    """For each NRL length: its lambda, the current per device and supply that catch the fault, and the least sigma.

    The supply is today's at tt with the four NRL devices' added current.
    """
    key = ('tt', NOMINAL_VC)
    supply_today = figure(found['today']['supply'], key, 'idd_ua', 'supply')
    current_today = figure(found['today']['parts'], key, 'id_mp1_ua', 'parts')
    result = []
    for design in designs:
        item = found[design['name']]
        _, _, l = nrl_area(texts[design['name']])
        current = figure(item['parts'], key, 'id_mp1_ua', 'parts')
        lam = figure(item['parts'], key, 'g_nrl_gds_ns', 'parts') * 1e-3 / current
        limit = gain_limit(figure(item['unity_ac'], key, 'gm_us', 'the Kp2 = Kp1 ac run'))
        needed = limit * 1e-3 / lam
        result.append((design['name'], l, lam, needed, supply_today + 4 * (needed - current_today),
                       least_sigma(limit, lam, l, overdrive, avt, kp)))
    return result


# Figures -----------------------------------------------------------------------------------

def extreme(values, pick):
    """The (value, key) that pick (min or max) chooses from {key: value}."""
    if not values:
        raise StudyError('nrl_study: no values to choose from')
    key = pick(values, key=lambda item: values[item])
    return values[key], key


def where(key):
    return f'{key[0]}, {key[1]:.1f} V'


def missed_rows(found):
    return sorted(row for row, verdicts in found['rows'].items() if not all(met for met, _ in verdicts))


def estimate_area(text, today_text, drawn):
    """Today's drawn area plus the change in gate and resistor area at today's ratio of area to device area."""
    today = gate_area(today_text) + resistor_area(today_text)
    return drawn + (gate_area(text) + resistor_area(text) - today) * drawn / today


def summary(found, study, text, today_text, drawn):
    keys = every()
    gains = {key: figure(found['ac'], key, 'dc_gain_db', 'the final ac run') for key in keys}
    unity = {key: figure(found['unity_ac'], key, 'dc_gain_db', 'the Kp2 = Kp1 ac run')
             for key in every((NOMINAL_VC,))}
    gouts = {key: figure(found['gout'], key, 'gout_ns', 'the final gout run') for key in keys}
    caught = any(not met for met, _ in found['unity_rows'].get('dc_gain', []))
    if 'dc_gain' not in found['unity_rows']:
        raise StudyError(f'nrl_study: {found["name"]}: the Kp2 = Kp1 ac run judged no dc_gain row')
    return {
        'ratio': found['mp2'] / found['mp1'],
        'window': window(found, study),
        'binding': window(found, study, (NOMINAL_VC,)),
        'gain': extreme(gains, min),
        'unity_low': extreme(unity, min),
        'unity_high': extreme(unity, max),
        'caught': caught,
        'gout_low': extreme(gouts, min),
        'gout_high': extreme(gouts, max),
        'mismatch': found['gout_mismatch']['gout_ns'],
        'offset': found['offset_mismatch']['vos_mv'][2],
        'noise': figure(found['noise'], ('ss_hot', NOMINAL_VC), 'vn_nv', 'the final noise run'),
        'supply': extreme({key: figure(found['supply'], key, 'idd_ua', 'the final supply run') for key in keys}, max),
        'area': estimate_area(text, today_text, drawn),
        'missed': missed_rows(found),
    }


def number(value, digits=1):
    return f'{value:.{digits}f}'


def window_text(found):
    if found['empty']:
        return f'empty ({found["low"]:.4f} above {found["high"]:.4f})'
    return f'{found["low"]:.4f} to {found["high"]:.4f}'


def study_text(study, designs, found, texts, command):
    """The study's generated tables."""
    drawn = drawn_area()
    lines = ['..', f'   Generated by {command}, so run it again instead of editing.', '']
    full = [d for d in designs if not d.get('noise_only')]
    today = found['today']
    summaries = {d['name']: summary(found[d['name']], study, texts[d['name']], texts['today'], drawn) for d in full}

    # Summary
    lines += list_table(
        ['design', 'Kp2/Kp1', 'window, every V_C', 'window, gain at 1.8 V', 'least gain (dB)',
         'gain at Kp2 = Kp1, 1.8 V (dB)', 'nrl_removed caught', 'g_out (nS)', 'g_out over mismatch (nS)',
         'noise at ss_hot (nV/rtHz)', 'offset sigma (mV)', 'largest supply (uA)', 'estimated area (um2)',
         'rows missed'],
        [[d['title'], f'{s["ratio"]:.4f}', window_text(s['window']), window_text(s['binding']),
          f'{number(s["gain"][0])} at {where(s["gain"][1])}',
          f'{number(s["unity_low"][0])} ({s["unity_low"][1][0]}) to {number(s["unity_high"][0])} '
          f'({s["unity_high"][1][0]})',
          'yes' if s['caught'] else 'no',
          f'{number(s["gout_low"][0])} to {number(s["gout_high"][0])}',
          f'{number(s["mismatch"][0])} to {number(s["mismatch"][1])}, sigma {number(s["mismatch"][2])}',
          number(s['noise']), number(s['offset'], 2), number(s['supply'][0]), f'{s["area"]:.0f}',
          ', '.join(s['missed']) or 'none']
         for d, s in ((d, summaries[d['name']]) for d in full)])

    # Every point of every design
    for design in full:
        item = found[design['name']]
        rows_out = []
        for key in every():
            rows_out.append([where(key),
                             number(figure(item['ac'], key, 'dc_gain_db', 'ac')),
                             number(figure(item['unity_ac'], key, 'dc_gain_db', 'ac')),
                             number(figure(item['gout'], key, 'gout_ns', 'gout')),
                             number(figure(item['unity_gout'], key, 'gout_ns', 'gout')),
                             number(figure(item['gout'], key, 'gout_self_cm_ns', 'gout')),
                             number(figure(item['thd'], key, 'thd_pct', 'thd'), 3),
                             number(figure(item['supply'], key, 'idd_ua', 'supply')),
                             number(figure(item['supply'], key, 'vocm_v', 'supply'), 3)])
        lines += [f'{design["title"]}:', '']
        lines += list_table(['corner, V_C', 'gain (dB)', 'gain at Kp2 = Kp1 (dB)', 'g_out (nS)',
                            'g_out at Kp2 = Kp1 (nS)', 'g_out at own common mode (nS)', 'THD (%)', 'supply (uA)',
                            'output common mode (V)'], rows_out)
        lines += list_table(['corner', 'tune up (%)', 'tune down (%)', 'noise (nV/rtHz)', 'start-up (us)'],
                           [[corner, number(figure(item['tune'], (corner, NOMINAL_VC), 'tune_up_pct', 'tune')),
                             number(figure(item['tune'], (corner, NOMINAL_VC), 'tune_down_pct', 'tune')),
                             number(figure(item['noise'], (corner, NOMINAL_VC), 'vn_nv', 'noise')),
                             number(figure(item['startup'], (corner, NOMINAL_VC), 'settle_us', 'startup'), 2)]
                            for corner in CORNERS])

    # Straight lines against the final runs
    lines += ['g_out at the chosen ratio, predicted by the straight lines and simulated:', '']
    check = []
    for design in full:
        item = found[design['name']]
        guess = predicted(item, study, item['mp2'] / item['mp1'])
        worst = extreme({key: abs(guess[key] - figure(item['gout'], key, 'gout_ns', 'gout')) for key in every()}, max)
        check.append([design['name'], f'{item["mp2"] / item["mp1"]:.4f}', number(guess[worst[1]]),
                      number(figure(item['gout'], worst[1], 'gout_ns', 'gout')), where(worst[1])])
    lines += list_table(['design', 'Kp2/Kp1', 'predicted (nS)', 'simulated (nS)', 'largest difference at'], check)

    # Mismatch by hand
    avt = device_params.load(DEVICE_PARAMS)['mismatch']['pmos']['avt'] * 1e3
    lines += [f'g_out sigma from the NRL threshold mismatch by hand (avt {avt:.2f} mV um) beside the '
              f'{study["samples"]} samples, at tt and V_C = {study["mismatch_vc"]} V:', '']
    lines += list_table(['design', 'MP1 gate area (um2)', 'g_m of MP1 (uS)', 'MP1 current (uA)',
                        'by hand, strong inversion (nS)', 'by hand, weak inversion (nS)', 'samples (nS)'],
                       [[name, number(area, 2), number(gm, 2), number(current, 2), number(strong), number(weak),
                         number(samples)]
                        for name, area, gm, current, strong, weak, samples in mismatch_rows(found, texts, full, avt * 1e-3)])

    # What the NRL's own channel would need
    params = device_params.load(DEVICE_PARAMS)
    kp = params['devices']['tt']['pmos_l10']['kp']
    lines += [f'The NRL\'s own g_ds bringing g_out at Kp2 = Kp1 to the gain limit at tt and 1.8 V, from each '
              f'design\'s lambda at tt, with kp {kp * 1e6:.1f} uA/V2 and an overdrive of {LEAST_OVERDRIVE} V:', '']
    lines += list_table(['design', 'NRL length (um)', 'lambda (1/V)', 'current per NRL device (uA)',
                        'supply at tt (uA)', 'least g_out sigma (nS)'],
                       [[name, number(l, 2), f'{lam:.4f}', number(needed), number(supply), number(sigma)]
                        for name, l, lam, needed, supply, sigma in
                        requirement_rows(found, texts, full, avt * 1e-3, kp, LEAST_OVERDRIVE)])

    # Output conductance by group
    lines += ['Output conductance by device group, in nS of the floating-source g_out:', '']
    parts_rows = []
    for design in full:
        parts = found[design['name']]['parts']
        for key in every():
            total = figure(parts, key, 'g_total_ns', 'parts')
            shares = [figure(parts, key, f'g_{group}_ns', 'parts') for group in ('m1', 'm3', 'mi', 'other')]
            parts_rows.append([design['name'], where(key), *(number(value) for value in shares),
                               number(figure(parts, key, 'g_nrl_gds_ns', 'parts')),
                               number(figure(parts, key, 'g_nrl_gm_ns', 'parts')), number(total),
                               number(figure(parts, key, 'gm_mp1_us', 'parts'), 2),
                               number(figure(parts, key, 'id_mp1_ua', 'parts'), 2)])
    lines += list_table(['design', 'corner, V_C', 'M1', 'M3', 'MI', 'other', 'NRL g_ds', 'NRL g_m difference',
                        'g_out', 'g_m of MP1 (uS)', 'MP1 current (uA)'], parts_rows)

    # Slope of every design
    lines += ['Change of g_out per percent of Kp2/Kp1, from the Kp2 = Kp1 and slope runs:', '']
    lines += list_table(['design'] + [where(key) for key in every((NOMINAL_VC,))],
                       [[d['name']] + [number(linear(found[d['name']], study)[key][1] / 100, 2)
                                       for key in every((NOMINAL_VC,))] for d in full])

    # Noise change
    for design in (d for d in designs if d.get('noise_only')):
        item = found[design['name']]
        lines += [f'{design["title"]}, beside today\'s:', '']
        lines += list_table(['corner', 'noise (nV/rtHz)', 'today (nV/rtHz)', 'g_out at 2.2 V (nS)',
                            'today at 2.2 V (nS)', 'tune up (%)', 'supply (uA)'],
                           [[corner, number(figure(item['noise'], (corner, NOMINAL_VC), 'vn_nv', 'noise')),
                             number(figure(today['noise'], (corner, NOMINAL_VC), 'vn_nv', 'noise')),
                             number(figure(item['gout'], (corner, 2.2), 'gout_ns', 'gout')),
                             number(figure(today['gout'], (corner, 2.2), 'gout_ns', 'gout')),
                             number(figure(item['tune'], (corner, NOMINAL_VC), 'tune_up_pct', 'tune')),
                             number(figure(item['supply'], (corner, NOMINAL_VC), 'idd_ua', 'supply'))]
                            for corner in CORNERS])
    return '\n'.join(lines)


def report(runs_folder, schematic, command):
    study, designs = read_designs()
    if designs[0]['name'] != 'today' or designs[0].get('ratio') != 'drawn':
        raise StudyError('nrl_study: the first design must be today\'s, at the drawn ratio')
    base = Path(schematic).read_text()
    found, texts = {}, {}
    for design in designs:
        found[design['name']] = read_design(Path(runs_folder) / design['name'], design, study)
        texts[design['name']] = variant(base, design, found[design['name']]['mp2'])
    return study_text(study, designs, found, texts, command)


def main(argv):
    parser = argparse.ArgumentParser(description='NRL study of gmc_integrator')
    parser.add_argument('--run', help='folder to run every design into')
    parser.add_argument('--runs', help='folder of the printed runs to write the tables from')
    parser.add_argument('--doc', help='reStructuredText tables to write')
    parser.add_argument('--schematic', default=str(ROOT / SCHEMATIC))
    args = parser.parse_args(argv[1:])
    if bool(args.runs) != bool(args.doc):
        parser.error('--runs and --doc go together')
    try:
        if args.run:
            study, designs = read_designs()
            text = Path(args.schematic).read_text()
            for design in designs:
                print(f'nrl_study: design {design["name"]}', flush=True)
                run_design(study, design, text, args.run)
        if args.runs:
            Path(args.doc).write_text(report(args.runs, args.schematic, 'make nrl-study (sizing/nrl_study.py)'))
            print(f'nrl_study: wrote {args.doc}')
    except (StudyError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
