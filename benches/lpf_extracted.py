#!/usr/bin/env python3
"""Filter benches on the extracted integrator.

    build/venv/bin/python benches/lpf_extracted.py lpf_ac|lpf_tune|lpf_decay|lpf_supply|lpf_noise
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))
import lpf_figures  # noqa: E402
import noise_groups  # noqa: E402

FILTER = ROOT / 'build' / 'schematic' / 'elliptic_lpf.spice'
BENCHES = ROOT / 'build' / 'benches'
KINDS = {'lpf_ac': 'ac', 'lpf_tune': 'tune', 'lpf_decay': 'decay', 'lpf_supply': None, 'lpf_noise': 'noise'}
FIGURE = re.compile(r'^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$')
TIMEOUT_S = 1800


class RunError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f'lpf_extracted: cannot read {path}: {error.strerror}') from None


def subcircuit(text, name, source):
    """The lines of one .subckt block."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ['.subckt', name]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == ['.ends']:
                return lines
    raise RunError(f'lpf_extracted: {source} holds no whole .subckt {name}')


def header_params(header):
    """Names of the parameters that the header sets."""
    names = set()
    for line in header.splitlines():
        if line.lower().startswith('.param'):
            names.update(re.findall(r'(\w+)\s*=', line[6:]))
    return names


def bench_body(text, fixed, source):
    """The deck's own lines: no models, no subcircuits, no .end, no parameters that the header sets."""
    lines, depth = [], 0
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ''
        if word == '.subckt':
            depth += 1
        if depth:
            if word == '.ends':
                depth -= 1
            continue
        if word in ('.lib', '.include', '.end') or word.startswith('**'):
            continue
        if word == '.param':
            kept = [item for item in re.findall(r'\w+\s*=\s*\S+', line[6:]) if item.split('=')[0].strip() not in fixed]
            if kept:
                lines.append('.param ' + ' '.join(kept))
            continue
        lines.append(line)
    if not any(line.strip().lower() == '.control' for line in lines):
        raise RunError(f'lpf_extracted: {source} has no .control block')
    if not any(line.split()[:1] and line.split()[0].lower() == 'xdut' for line in lines):
        raise RunError(f'lpf_extracted: {source} has no xdut instance')
    return lines


# The sign-off runs a filter bench on the filter's schematic only, with the
# integrator's schematic inside, because the filter has no layout yet. This deck
# puts the extracted integrator that signoff sim hands a gmc_integrator bench
# into the filter's schematic instead.
def deck(bench, header_path, netlist_path):
    header = read(header_path)
    netlist = read(netlist_path)
    subcircuit(netlist, 'gmc_integrator', netlist_path)
    filter_lines = subcircuit(read(FILTER), 'elliptic_lpf', FILTER)
    source = BENCHES / f'{bench}.sp'
    body = bench_body(read(source), header_params(header), source)
    title = f'* {bench} of elliptic_lpf with the extracted gmc_integrator in every instance'
    return '\n'.join([title, f'.include {header_path}', f'.include {netlist_path}'] + filter_lines
                     + body + ['.end']) + '\n'


def run(bench, folder, header_path, netlist_path):
    if bench not in KINDS:
        raise RunError(f'lpf_extracted: unknown bench {bench!r}, not one of {", ".join(KINDS)}')
    folder = Path(folder)
    (folder / 'run.sp').write_text(deck(bench, header_path, netlist_path))
    init = BENCHES / '.spiceinit'
    if not init.is_file():
        raise RunError(f'lpf_extracted: no {init}: run make first')
    shutil.copy(init, folder / '.spiceinit')
    try:
        result = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f'lpf_extracted: ngspice ran past {TIMEOUT_S} s on {bench}') from None
    except OSError as error:
        raise RunError(f'lpf_extracted: cannot run ngspice: {error.strerror}') from None
    (folder / 'ngspice.log').write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r'\s*Error\b', line)]
    if result.returncode != 0 or errors:
        raise RunError(f'lpf_extracted: ngspice failed on {bench} (status {result.returncode}): '
                       + ('; '.join(errors[:3]) or 'see ngspice.log'))
    figures = []
    for line in result.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures.append((found.group(1), float(found.group(2))))
    if KINDS[bench] == 'noise':
        try:
            referred, total = noise_groups.groups(noise_groups.read_raw(folder / 'noise.raw'), by_instance=True)
        except noise_groups.NoiseError as error:
            raise RunError(str(error)) from None
        figures += [(f'vn_{name}_nv', referred[name] * 1e9) for name in noise_groups.FILTER_ORDER if name in referred]
        figures.append(('vn_groups_total_nv', total * 1e9))
    elif KINDS[bench]:
        try:
            figures += lpf_figures.KIND_FUNCTIONS[KINDS[bench]](folder)
        except lpf_figures.FiguresError as error:
            raise RunError(str(error)) from None
    if not figures:
        raise RunError(f'lpf_extracted: the {bench} run printed no figure')
    return figures


def main(argv):
    if len(argv) != 2:
        print('usage: lpf_extracted.py lpf_ac|lpf_tune|lpf_decay|lpf_supply|lpf_noise', file=sys.stderr)
        return 2
    missing = [name for name in ('SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST') if not os.environ.get(name)]
    if missing:
        print(f'lpf_extracted: {", ".join(missing)} not set: run it through signoff sim signoff/lpf.toml',
              file=sys.stderr)
        return 1
    try:
        figures = run(argv[1], os.environ['SIGNOFF_DIR'], os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'])
    except RunError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures:
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
