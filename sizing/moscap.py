#!/usr/bin/env python3
# sg13_hv_nmos gate capacitance for the filter's nodes
#
#     python3 sizing/moscap.py --cell sizing/filter_cell.toml --work build/tuning/moscap --out sizing/moscap.toml

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / 'signoff' / 'olive_ladder.limits.toml'
SPICEINIT = ROOT / 'build' / 'benches' / '.spiceinit'
CORNERS = ('tt', 'ss_hot', 'ff_cold', 'sf', 'fs')
WIDTH_UM = 10.0
LENGTH_UM = 10.0
FREQUENCY_HZ = 138e3
BIAS_STEP_V = 0.02
BIAS_TOP_V = 1.5
TIMEOUT_S = 300
POINT = re.compile(r'^cv (\S+) (\S+) (\S+)\s*$')


class MoscapError(Exception):
    pass


def read_corners(path=LIMITS):
    """{corner: (process, temperature)} of the CI corners."""
    try:
        with open(path, 'rb') as handle:
            data = tomllib.load(handle)
        found = {corner['name']: (corner['process'], float(corner['temp'])) for corner in data['corner']}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MoscapError(f'moscap: cannot read the corners of {path}: {error}') from None
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MoscapError(f'moscap: {path} has no corner {", ".join(missing)}')
    return found


def read_gate_bias(path):
    """{corner: node common mode in V at V_C = 1.8 V} from the integrator's filter figures."""
    try:
        with open(path, 'rb') as handle:
            data = tomllib.load(handle)
        return {corner: float(data[corner]['1.8']['vcm_v']) for corner in CORNERS}
    except OSError as error:
        raise MoscapError(f'moscap: cannot read {path}: {error.strerror}') from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MoscapError(f'moscap: {path} gives no vcm_v at V_C = 1.8 V ({error})') from None


def biases():
    count = round(BIAS_TOP_V / BIAS_STEP_V)
    return [round(k * BIAS_STEP_V, 6) for k in range(count + 1)]


def deck(process, temperature, gate_v):
    lines = ['* sg13_hv_nmos gate capacitance over the channel bias', f'.lib cornerMOShv.lib mos_{process}',
             f'.temp {temperature:g}', f'vg gate 0 dc {gate_v:.4f} ac 1', 'vb bias 0 dc 0',
             f'xm bias gate bias 0 sg13_hv_nmos w={WIDTH_UM:g}u l={LENGTH_UM:g}u ng=1 m=1',
             '.control', 'set num_threads=1']
    for bias in biases():
        lines += [f'alter vb dc = {bias:.3f}', f'ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}',
                  'let yreal = real(-i(vg))', 'let yimag = imag(-i(vg))', f'echo "cv {bias:.3f} $&yreal $&yimag"']
    return '\n'.join(lines + ['.endc', '.end']) + '\n'


def simulate(text, folder, label):
    """ngspice's printed output of one deck, run in its own folder beside the kit's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.is_file():
        raise MoscapError(f'moscap: no {SPICEINIT}: run make first')
    shutil.copy(SPICEINIT, folder / '.spiceinit')
    (folder / 'cv.sp').write_text(text)
    environment = dict(os.environ, PDK='ihp-sg13g2', PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'))
    try:
        result = subprocess.run(['ngspice', '-b', 'cv.sp'], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise MoscapError(f'moscap: ngspice ran past {TIMEOUT_S} s at {label}') from None
    except OSError as error:
        raise MoscapError(f'moscap: cannot run ngspice: {error.strerror}') from None
    (folder / 'ngspice.log').write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r'\s*Error\b', line)]
    if result.returncode != 0 or errors:
        raise MoscapError(f'moscap: ngspice failed at {label} (status {result.returncode}): '
                          + ('; '.join(errors[:3]) or f'see {folder}/ngspice.log'))
    return result.stdout


def admittance(output, label):
    """[(vb, capacitance in F, series resistance in ohm)] of the cv lines that a deck printed."""
    points = []
    for line in output.splitlines():
        found = POINT.match(line.strip())
        if not found:
            continue
        try:
            bias, real, imag = (float(value) for value in found.groups())
        except ValueError:
            raise MoscapError(f'moscap: cannot read {line.strip()!r} at {label}') from None
        omega = 2 * math.pi * FREQUENCY_HZ
        if not imag > 0:
            raise MoscapError(f'moscap: no capacitive gate current at {label}, vb = {bias} V')
        points.append((bias, imag / omega, real / (real * real + imag * imag)))
    return points


def run(corner, process, temperature, gate_v, work):
    """[(vb, capacitance in F, series resistance in ohm)] of one unit at one corner."""
    output = simulate(deck(process, temperature, gate_v), Path(work) / corner, corner)
    points = admittance(output, corner)
    if [point[0] for point in points] != biases():
        raise MoscapError(f'moscap: the run at {corner} gave {len(points)} of {len(biases())} points')
    return points


def toml_text(command, gate, curves):
    lines = ['# sg13_hv_nmos gate capacitance, one unit per side of a filter node',
             f'# Generated by {command}, so run it again instead of editing.', '#',
             f'# One unit is w = {WIDTH_UM:g} um, l = {LENGTH_UM:g} um, ng = 1, with the gate on the node at the',
             '# integrator\'s own output common mode (vcm_v of sizing/filter_cell.toml at V_C = 1.8 V), drain and',
             f'# source joined on vb and the bulk on vss. c_ff is the capacitance at {FREQUENCY_HZ / 1e3:g} kHz and',
             '# rs_ohm the series resistance of the gate admittance there.', '',
             f'width_um = {WIDTH_UM}', f'length_um = {LENGTH_UM}', f'vb_v = {biases()!r}', '']
    for corner in CORNERS:
        lines += [f'[{corner}]', f'gate_v = {gate[corner]!r}',
                  'c_ff = [' + ', '.join(f'{point[1] * 1e15:.3f}' for point in curves[corner]) + ']',
                  'rs_ohm = [' + ', '.join(f'{point[2]:.1f}' for point in curves[corner]) + ']', '']
    return '\n'.join(lines)


def load(path):
    """The parsed TOML of a written table."""
    try:
        with open(path, 'rb') as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MoscapError(f'moscap: cannot read {path}: {error.strerror}') from None
    except tomllib.TOMLDecodeError as error:
        raise MoscapError(f'moscap: {path} is not TOML: {error}') from None


def read(path):
    """{corner: (vb list, capacitance list in F)} of a written table."""
    data = load(path)
    table = {}
    try:
        bias = [float(value) for value in data['vb_v']]
        for corner in CORNERS:
            capacitance = [float(value) * 1e-15 for value in data[corner]['c_ff']]
            if len(capacitance) != len(bias) or not all(value > 0 for value in capacitance):
                raise MoscapError(f'moscap: {path} has no usable c_ff at {corner}')
            table[corner] = (bias, capacitance)
    except (KeyError, TypeError, ValueError) as error:
        raise MoscapError(f'moscap: {path} lacks {error}') from None
    if any(second <= first for first, second in zip(bias, bias[1:])):
        raise MoscapError(f'moscap: vb_v of {path} does not rise')
    return table


def read_gate(path):
    """{corner: gate voltage in V} of a written table."""
    data = load(path)
    try:
        return {corner: float(data[corner]['gate_v']) for corner in CORNERS}
    except (KeyError, TypeError, ValueError) as error:
        raise MoscapError(f'moscap: {path} gives no gate_v ({error})') from None


def read_unit(path):
    """One unit with its channel on vss at every corner: {'w_um', 'l_um', corner: {'c_f', 'rs_ohm', 'gate_v'}}."""
    table, gate, data = read(path), read_gate(path), load(path)
    try:
        if table['tt'][0][0] != 0.0:
            raise MoscapError(f'moscap: the vb_v of {path} does not start at 0 V')
        found = {'w_um': float(data['width_um']), 'l_um': float(data['length_um'])}
        for corner in CORNERS:
            series = float(data[corner]['rs_ohm'][0])
            if not series > 0 or not gate[corner] > 0:
                raise MoscapError(f'moscap: {path} has no usable rs_ohm or gate_v at {corner}')
            found[corner] = {'c_f': table[corner][1][0], 'rs_ohm': series, 'gate_v': gate[corner]}
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise MoscapError(f'moscap: {path} lacks {error}') from None
    return found


def main(argv):
    parser = argparse.ArgumentParser(description='sg13_hv_nmos gate capacitance over the channel bias')
    parser.add_argument('--cell', required=True)
    parser.add_argument('--work', required=True)
    parser.add_argument('--out', required=True)
    args = parser.parse_args(argv[1:])
    try:
        corners = read_corners()
        gate = read_gate_bias(args.cell)
        curves = {}
        for corner in CORNERS:
            process, temperature = corners[corner]
            print(f'moscap: {corner} ({process}, {temperature:g} C), gate at {gate[corner]:.4f} V', flush=True)
            curves[corner] = run(corner, process, temperature, gate[corner], args.work)
    except MoscapError as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.out).write_text(toml_text('make moscap (sizing/moscap.py)', gate, curves))
    for corner in CORNERS:
        print(f'moscap: {corner} {curves[corner][0][1] * 1e15:.1f} fF at vb = 0, '
              f'{curves[corner][-1][1] * 1e15:.1f} fF at vb = {BIAS_TOP_V} V')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
