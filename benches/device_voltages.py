#!/usr/bin/env python3
# Device voltages of gmc_integrator

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = 'gmc_integrator'
PORTS = ['inp', 'inn', 'outp', 'outn', 'vc', 'vdd', 'vss']
TOP_NODES = ['inp', 'inn', 'outp', 'outn', 'vc', 'vdd', '0']
GROUND = {'0', 'gnd'}
MODELS = {'sg13_hv_nmos': 'nmos', 'sg13_hv_pmos': 'pmos'}
THIN_OXIDE = {'sg13_lv_nmos', 'sg13_lv_pmos'}
RATING_V = 3.3
KINDS = ['vds', 'vgs', 'vgd', 'vbs']
UNRATED_KINDS = ['vbd', 'vgb']
SCHEMATIC = ROOT / 'build' / 'schematic' / 'gmc_integrator.spice'
SPICEINIT = ROOT / 'build' / 'benches' / '.spiceinit'
ENVIRONMENT = ['SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_VDD', 'SIGNOFF_VC']

# Inputs of each condition (inp, inn in volts) and the output held at vss, if any
OPERATING_POINTS = [('op', 1.65, 1.65, None), ('overdrive_pos', 1.85, 1.45, None),
                    ('overdrive_neg', 1.45, 1.85, None), ('outp_low', 1.65, 1.65, 'outp'),
                    ('outn_low', 1.65, 1.65, 'outn')]
STARTUP = ('startup', 1.6505, 1.6495, None)
PULL_OPEN = '1e12'
PULL_SHUT = '1'
PULLED_V = 0.01
RAMP = '10u'
STEP = '10n'
STOP = '100u'
INPUT_TOLERANCE_V = 1e-6

Device = namedtuple('Device', 'name model nets')
Peak = namedtuple('Peak', 'value device across condition time')


class DeviceVoltageError(Exception):
    pass


def fail(message):
    raise DeviceVoltageError(f'device_voltages: {message}')


def cards(text):
    """The netlist's cards as lists of lower-case words, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r'\s[$;].*', '', line).rstrip()
        if not line.strip() or line.lstrip().startswith('*'):
            continue
        if line.startswith('+') and joined:
            joined[-1] += ' ' + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined]


def read_netlist(path, cell=CELL):
    """Ports of the cell's subcircuit and its MOS devices, with their nets named as inside the subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f'cannot read {path}: {error.strerror}')
    every = cards(text)
    defined = {words[1] for words in every if words[0] == '.subckt' and len(words) > 1}
    starts = [k for k, words in enumerate(every) if words[0] == '.subckt' and words[1:2] == [cell]]
    if len(starts) != 1:
        fail(f'{path} defines {cell} {len(starts)} times, expected once')
    ports = [word for word in every[starts[0]][2:] if '=' not in word]
    devices = []
    for words in every[starts[0] + 1:]:
        if words[0] == '.ends':
            break
        if words[0].startswith('.'):
            continue
        if words[0][0] == 'm':
            fail(f'{path}: {words[0].upper()} is a bare MOS card, expected the kit devices as X instances')
        if words[0][0] != 'x':
            continue
        name = words[0].upper()
        positional = [word for word in words[1:] if '=' not in word]
        model, nets = positional[-1], positional[:-1]
        if model in defined:
            fail(f'{path}: {name} is an instance of {model}, and only a flat {cell} is read')
        if model in THIN_OXIDE:
            fail(f'{path}: {name} is a thin-oxide {model}, whose rating is not {RATING_V} V')
        if model not in MODELS:
            continue
        if len(nets) != 4:
            fail(f'{path}: {name} has {len(nets)} nets, expected d g s b')
        devices.append(Device(name, model, tuple(nets)))
    else:
        fail(f'{path}: no .ends after .subckt {cell}')
    if not devices:
        fail(f'no MOS device in {cell} of {path}')
    return ports, devices


def node_of(net, ports):
    """The deck's node for a net inside xdut."""
    if net in GROUND:
        return '0'
    if net in ports:
        return TOP_NODES[ports.index(net)]
    return f'xdut.{net}'


def read_raw(path):
    """Plot name and {vector: values} of an ASCII raw file of real vectors, voltages named by their node."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f'cannot read {path}: {error.strerror}')
    header, found, body = text.partition('\nValues:\n')
    lines = header.split('\n')
    if not found or 'Variables:' not in lines:
        fail(f'{path} is not an ASCII raw file')
    start = lines.index('Variables:')
    fields = {}
    for line in lines[:start]:
        key, colon, value = line.partition(':')
        if colon:
            fields[key.strip()] = value.strip()
    if fields.get('Flags') != 'real':
        fail(f'{path} has flags {fields.get("Flags")!r}, expected real')
    count, points = fields.get('No. Variables', ''), fields.get('No. Points', '')
    if not count.isdigit() or not points.isdigit():
        fail(f'{path} gives no count of variables or points')
    count, points = int(count), int(points)
    if not count or not points:
        fail(f'{path} holds {count} variables and {points} points')

    # Read the listing: index, name and type, separated by tabs
    names = []
    for line in lines[start + 1:]:
        parts = line.strip().split('\t')
        if len(parts) != 3 or parts[0] != str(len(names)):
            fail(f'unreadable variable line {line!r} in {path}')
        name = parts[1].lower()
        match = re.fullmatch(r'v\((.+)\)', name)
        names.append(match.group(1) if match and parts[2] == 'voltage' else name)
    if len(names) != count:
        fail(f'{path} lists {len(names)} variables, its header says {count}')

    # Read the values, each point led by its index
    words = body.split()
    if len(words) != points * (count + 1):
        fail(f'{path} holds {len(words)} words of values, expected {points} points of {count} variables')
    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            fail(f'{path}: point {point} is labelled {row[0]!r}')
        for column, word in zip(columns, row[1:]):
            try:
                value = float(word)
            except ValueError:
                fail(f'{path}: {word!r} at point {point} is not a number')
            if not math.isfinite(value):
                fail(f'{path}: {word} at point {point} is not a finite number')
            column.append(value)
    return fields.get('Plotname', ''), dict(zip(names, columns))


def traces(device, ports, columns, label):
    """The device's d, g, s and b voltages over the run's points."""
    length = len(next(iter(columns.values())))
    found = []
    for terminal, net in zip('dgsb', device.nets):
        node = node_of(net, ports)
        if node == '0':
            found.append([0.0] * length)
        elif node in columns:
            found.append(columns[node])
        else:
            fail(f'{label} has no voltage of node {node} ({terminal} of {device.name})')
    return found


def stresses(model, drain, gate, source, bulk):
    """Each kind of terminal voltage, with the two terminals it is taken across.

    Extraction lists drain and source of a symmetric device in no set order, so
    the source is taken as the lower end of the channel of an nmos and the upper
    end of a pmos, which keeps vgs, vgd and vbs independent of that order.
    """
    low, high = ('d', drain), ('s', source)
    if drain > source:
        low, high = high, low
    inner, outer = (low, high) if MODELS[model] == 'nmos' else (high, low)
    return {
        'vds': (abs(drain - source), ('d', 's')),
        'vgs': (abs(gate - inner[1]), ('g', inner[0])),
        'vgd': (abs(gate - outer[1]), ('g', outer[0])),
        'vbs': (abs(bulk - inner[1]), ('b', inner[0])),
        'vbd': (abs(bulk - outer[1]), ('b', outer[0])),
        'vgb': (abs(gate - bulk), ('g', 'b')),
    }


def worst(devices, ports, runs):
    """The largest voltage of each kind over every device, run and point, as {kind: Peak}.

    runs is a list of (condition, columns, label). The first of equal values is kept.
    """
    found = {}
    for condition, columns, label in runs:
        times = columns.get('time')
        for device in devices:
            voltages = traces(device, ports, columns, label)
            for point, (drain, gate, source, bulk) in enumerate(zip(*voltages)):
                for kind, (value, across) in stresses(device.model, drain, gate, source, bulk).items():
                    if kind not in found or value > found[kind].value:
                        time = times[point] if times is not None else None
                        found[kind] = Peak(value, device, across, condition, time)
    return found


def within_rating(value, rating=RATING_V):
    return value <= rating


def schematic_names(devices, reference):
    """{extracted device name: schematic names joined by '/', 'dummy' or 'unmatched'}."""
    def key(device):
        drain, gate, source, bulk = device.nets
        return device.model, gate, bulk, frozenset((drain, source))

    candidates = {}
    for device in reference:
        name = device.name[1:] if device.name.startswith('X') else device.name
        candidates.setdefault(key(device), []).append(name)
    names = {}
    for device in devices:
        if len(set(device.nets)) == 1:
            names[device.name] = 'dummy'
        else:
            names[device.name] = '/'.join(candidates.get(key(device), [])) or 'unmatched'
    return names


def summary(found, names, ports):
    """The JSON record of each kind's worst device."""
    record = {}
    for kind in KINDS + UNRATED_KINDS:
        peak = found[kind]
        terminals = dict(zip('dgsb', peak.device.nets))
        record[kind] = {
            'value_v': peak.value,
            'within_rating': within_rating(peak.value),
            'device': peak.device.name,
            'schematic': names[peak.device.name],
            'model': peak.device.model,
            'terminals': terminals,
            'across': list(peak.across),
            'nodes': [node_of(terminals[terminal], ports) for terminal in peak.across],
            'condition': peak.condition,
            'time_s': peak.time,
        }
    return record


def figures(record):
    """The lines 'KIND_max_v = value' that signoff judges."""
    return [f'{kind}_max_v = {record[kind]["value_v"]:.9g}' for kind in KINDS]


def group_figures(by_condition):
    """The largest rated voltage in normal operation and with an output held at vss."""
    pulled = {condition for condition, _, _, output in OPERATING_POINTS if output}
    groups = {'normal': [c for c in by_condition if c not in pulled], 'pulled': [c for c in by_condition if c in pulled]}
    lines = []
    for group, conditions in groups.items():
        if not conditions:
            fail(f'no {group} condition was run')
        largest = max(by_condition[condition][kind]['value_v'] for condition in conditions for kind in KINDS)
        lines.append(f'{group}_max_v = {largest:.9g}')
    return lines


def deck_text(header, netlist, nets):
    """The deck of every condition, saving the voltage of every net of the block."""
    lines = ['* device voltages of gmc_integrator',
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'vdd vdd 0 dc {{vdd}} pwl(0 0 {RAMP} {{vdd}})',
             'vcv vc 0 {vc}',
             'vip inp 0 1.65',
             'vin inn 0 1.65',
             'xdut inp inn outp outn vc vdd 0 gmc_integrator',
             f'rpulloutp outp 0 {PULL_OPEN}',
             f'rpulloutn outn 0 {PULL_OPEN}',
             '.control',
             'set num_threads=1',
             'set filetype=ascii']

    # Save the nets alone. With save all, the 7 inner nodes that the PSP model
    # adds to every device make the transient raw file some 300 MB.
    saved = [f'v({node})' for node in nets]
    lines += ['save ' + ' '.join(saved[k:k + 8]) for k in range(0, len(saved), 8)]

    # Pull an output to vss through 1 ohm, which no output stage can hold up (review case R13)
    for condition, positive, negative, pulled in OPERATING_POINTS:
        lines += [f'alter vip dc = {positive}', f'alter vin dc = {negative}']
        lines += [f'alter rpull{output} = {PULL_SHUT if output == pulled else PULL_OPEN}' for output in ('outp', 'outn')]
        lines += ['op', f'write {condition}.raw']
    lines += [f'alter rpull{output} = {PULL_OPEN}' for output in ('outp', 'outn')]
    condition, positive, negative, _ = STARTUP
    lines += [f'alter vip dc = {positive}', f'alter vin dc = {negative}', f'tran {STEP} {STOP}',
              f'write {condition}.raw', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def block_nets(path, cell=CELL):
    """Every net on a card of the cell's subcircuit, ports first."""
    every = cards(Path(path).read_text())
    start = next(k for k, words in enumerate(every) if words[0] == '.subckt' and words[1:2] == [cell])
    nets = [word for word in every[start][2:] if '=' not in word]
    for words in every[start + 1:]:
        if words[0] == '.ends':
            break
        if words[0][0] == 'x':
            nodes = [word for word in words[1:] if '=' not in word][:-1]
        elif words[0][0] in 'rcld':
            nodes = words[1:3]
        else:
            continue
        nets += [net for net in nodes if net not in nets]
    return nets


def simulate(folder, header, netlist, ports):
    """Run ngspice in the folder and return each condition's raw file."""
    conditions = [condition for condition, _, _, _ in OPERATING_POINTS] + [STARTUP[0]]
    for condition in conditions:
        (folder / f'{condition}.raw').unlink(missing_ok=True)
    if not SPICEINIT.is_file():
        fail(f'no {SPICEINIT}: run make benches first')
    shutil.copy(SPICEINIT, folder / '.spiceinit')
    nodes = [node_of(net, ports) for net in block_nets(netlist)]
    nodes = list(dict.fromkeys(node for node in TOP_NODES + nodes if node != '0'))
    (folder / 'devvolt.sp').write_text(deck_text(header, netlist, nodes))

    # Run beside the kit's .spiceinit, which ngspice prefers to the one signoff points at
    environment = dict(os.environ, PDK='ihp-sg13g2', PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'))
    try:
        result = subprocess.run(['ngspice', '-b', 'devvolt.sp'], cwd=folder, capture_output=True, text=True,
                                timeout=1500, env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f'ngspice did not run in {folder}: {error}')
    log = result.stdout + result.stderr
    (folder / 'ngspice.log').write_text(log)
    problems = [line.strip() for line in log.splitlines()
                if re.search(r'^\s*error|fatal|aborted|timestep too small|no such vector|cannot open|'
                             r'could not find|unknown subckt', line, re.I)]
    if result.returncode != 0 or problems:
        first = problems[0] if problems else f'exit status {result.returncode}'
        fail(f'ngspice failed in {folder} ({first}), see ngspice.log')
    missing = [condition for condition in conditions if not (folder / f'{condition}.raw').is_file()]
    if missing:
        fail(f'ngspice wrote no {missing[0]}.raw in {folder}, see ngspice.log')
    return [(condition, folder / f'{condition}.raw') for condition in conditions]


def check_inputs(runs, vdd):
    """Stop on a raw file that holds another condition's inputs, such as a plot left over from a failed op."""
    expected = {condition: (positive, negative) for condition, positive, negative, _ in OPERATING_POINTS + [STARTUP]}
    pulls = {condition: pulled for condition, _, _, pulled in OPERATING_POINTS + [STARTUP]}
    for condition, columns, label in runs:
        pulled = pulls[condition]
        if pulled and (pulled not in columns or abs(columns[pulled][0]) > PULLED_V):
            fail(f'{label}: {pulled} is not held at vss')
        for node, level in zip(('inp', 'inn'), expected[condition]):
            trace = columns.get(node)
            if trace is None:
                fail(f'{label} has no voltage of node {node}')
            if any(abs(value - level) > INPUT_TOLERANCE_V for value in trace):
                fail(f'{label}: {node} is not held at {level} V')
        supply = columns.get('vdd')
        if supply is None:
            fail(f'{label} has no voltage of node vdd')
        ramp = condition == STARTUP[0]
        if ramp and (abs(supply[0]) > INPUT_TOLERANCE_V or abs(supply[-1] - vdd) > INPUT_TOLERANCE_V):
            fail(f'{label}: vdd runs from {supply[0]} V to {supply[-1]} V, expected 0 V to {vdd} V')
        if not ramp and abs(supply[0] - vdd) > INPUT_TOLERANCE_V:
            fail(f'{label}: vdd is {supply[0]} V, expected {vdd} V')


def read_runs(raw_files):
    """(condition, columns, file name) of each (condition, raw file)."""
    runs = []
    for condition, path in raw_files:
        _, columns = read_raw(path)
        points = len(next(iter(columns.values())))
        print(f'device_voltages: read {Path(path).name}, {points} point{"s" if points != 1 else ""}', flush=True)
        runs.append((condition, columns, Path(path).name))
    return runs


def measure(netlist, runs, schematic=SCHEMATIC):
    """The JSON record of each kind's worst device in the block's netlist over the runs."""
    ports, devices = read_netlist(netlist)
    names = schematic_names(devices, read_netlist(schematic)[1])
    return summary(worst(devices, ports, runs), names, ports)


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description='Largest voltages across the MOS devices of gmc_integrator')
    parser.add_argument('--schematic', default=str(SCHEMATIC), help='schematic netlist that names the devices')
    options = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    try:
        # Check the inputs that signoff hands over
        missing = [name for name in ENVIRONMENT if not environ.get(name)]
        if missing:
            fail(f'{missing[0]} is not set, so this does not run under signoff sim')
        folder = Path(environ['SIGNOFF_DIR'])
        header, netlist = Path(environ['SIGNOFF_HEADER']), Path(environ['SIGNOFF_NETLIST'])
        schematic = Path(options.schematic)
        for path in (header, netlist, schematic):
            if not path.is_file():
                fail(f'no file {path}')
        if not folder.is_dir():
            fail(f'no folder {folder}')
        try:
            vdd, vc = float(environ['SIGNOFF_VDD']), float(environ['SIGNOFF_VC'])
        except ValueError:
            fail(f'SIGNOFF_VDD {environ["SIGNOFF_VDD"]!r} or SIGNOFF_VC {environ["SIGNOFF_VC"]!r} is not a number')

        # Read the devices
        ports, devices = read_netlist(netlist)
        if ports != PORTS:
            fail(f'{CELL} in {netlist} has ports {" ".join(ports)}, expected {" ".join(PORTS)}')
        names = schematic_names(devices, read_netlist(schematic)[1])
        unmatched = sum(name == 'unmatched' for name in names.values())
        print(f'device_voltages: {len(devices)} MOS devices in {CELL}, {unmatched} of them not in the schematic, '
              f'{len(OPERATING_POINTS) + 1} conditions', flush=True)

        # Simulate and read back
        runs = read_runs(simulate(folder, header, netlist, ports))
        check_inputs(runs, vdd)
        record = measure(netlist, runs, schematic)
        by_condition = {condition: summary(worst(devices, ports, [run for run in runs if run[0] == condition]),
                                           names, ports)
                        for condition in [run[0] for run in runs]}
        group_lines = group_figures(by_condition)
    except DeviceVoltageError as error:
        print(error, file=sys.stderr)
        return 1

    # Report the worst device of each kind
    (folder / 'device_voltages.json').write_text(json.dumps(
        {'cell': CELL, 'corner': environ.get('SIGNOFF_CORNER'), 'vdd_v': vdd, 'vc_v': vc, 'rating_v': RATING_V,
         'devices': len(devices), 'worst': record, 'by_condition': by_condition}, indent=2) + '\n')
    for kind in KINDS + UNRATED_KINDS:
        entry = record[kind]
        time = f' at {entry["time_s"] * 1e6:.3f} us' if entry['time_s'] is not None else ''
        print(f'device_voltages: largest {kind} {entry["value_v"]:.4f} V on {entry["device"]} '
              f'({entry["schematic"]}), {entry["condition"]}{time}', flush=True)
    print('\n'.join(figures(record)))
    print('\n'.join(group_lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
