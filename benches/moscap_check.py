#!/usr/bin/env python3
# Gate capacitance of drawn moscap_array units
#
#     python3 benches/moscap_check.py --work build/moscap_check build/extracted/moscap_unit.spice

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'sizing'))
import moscap  # noqa: E402
from moscap import MoscapError  # noqa: E402

TABLE = ROOT / 'sizing' / 'moscap.toml'
CORNERS = ('tt', 'ss_hot', 'ff_cold')
HAND_CORNER = 'tt'

# The device part repeats the table's deck but for pre_layout = 0, which
# shortens the gate overlap by 10 nm, so it must lie within 1 % of the table
# and within 0.1 % of the same deck run with pre_layout = 0.
# The total holds Magic's wiring on G as well, most of it the gate poly's
# capacitance to the substrate, which Magic counts over the channel too. The
# hand figure takes 93 % of the oxide's own capacitance, as the model holds in
# inversion at tt ("Tuning range of elliptic_lpf", section "Gate capacitance").
DEVICE_TOLERANCE = 0.01
POST_LAYOUT_TOLERANCE = 0.001
TOTAL_TOLERANCE = 0.04
HAND_TOLERANCE = 0.05
INVERSION_FRACTION = 0.93
EPSILON_0 = 8.854e-12

# The sides at the ends of the primitive's range and of each drawing, as
# moscap_array draws them (side, total width and length in um, fingers). Their
# model capacitance per area must lie within 2 % of the 10 um unit's.
SIDES = (('10.0', 10.0, 10.0, 1), ('5.0', 5.0, 5.0, 1), ('10.02', 20.04, 5.01, 4), ('20.0', 40.0, 10.0, 4))
REFERENCE_SIDE = '10.0'
AREA_TOLERANCE = 0.02

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, '': 1.0}
NUMBER = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum]?)$', re.IGNORECASE)


def kit_models():
    root = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / 'models'
    return root / 'sg13g2_moshv_parm.lib', root / 'cornerMOShv.lib'


def value(text, where):
    found = NUMBER.match(text.strip())
    if not found:
        raise MoscapError(f'moscap_check: cannot read the value {text!r} in {where}')
    suffix = found.group(2).lower()
    return float(found.group(1)) * (1e6 if suffix == 'meg' else SCALE[suffix])


def read_netlist(path):
    """(cell, [(w, l) in m of each device], wiring capacitance on G in F) of an extracted cell with ports G B."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MoscapError(f'moscap_check: cannot read {path}: {error.strerror}') from None
    header = [line.split() for line in lines if line.lower().startswith('.subckt')]
    if len(header) != 1:
        raise MoscapError(f'moscap_check: {path} holds {len(header)} subcircuits, not one')
    cell, ports = header[0][1], header[0][2:]
    if ports != ['G', 'B']:
        raise MoscapError(f'moscap_check: {path} has the ports {" ".join(ports)}, not G B')
    devices = []
    wiring = 0.0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        where = f'{path} line {number}'
        if not fields or fields[0].startswith('*') or fields[0].lower() in ('.subckt', '.ends'):
            continue
        if fields[0][0] in 'Xx' and len(fields) >= 6 and fields[5] == 'sg13_hv_nmos':
            if fields[1:5] != ['B', 'G', 'B', 'B']:
                raise MoscapError(f'moscap_check: {where} joins {" ".join(fields[1:5])}, not B G B B')
            sizes = dict(field.split('=', 1) for field in fields[6:] if '=' in field)
            if 'w' not in sizes or 'l' not in sizes:
                raise MoscapError(f'moscap_check: {where} gives no w or l')
            devices.append((value(sizes['w'], where), value(sizes['l'], where)))
        elif fields[0][0] in 'Cc' and len(fields) == 4:
            if 'G' in fields[1:3]:
                wiring += value(fields[3], where)
        else:
            raise MoscapError(f'moscap_check: unread line {number} of {path}: {line.strip()!r}')
    if not devices:
        raise MoscapError(f'moscap_check: {path} holds no sg13_hv_nmos')
    return cell, devices, wiring


def read_unit(path):
    """Width and length in um of the table's unit."""
    try:
        with open(path, 'rb') as handle:
            data = tomllib.load(handle)
        return float(data['width_um']), float(data['length_um'])
    except OSError as error:
        raise MoscapError(f'moscap_check: cannot read {path}: {error.strerror}') from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MoscapError(f'moscap_check: {path} gives no unit width_um and length_um ({error})') from None


def units_of(devices, table_w_um, table_l_um):
    """Number of table units in the devices, each of which must be one."""
    for w, l in devices:
        if abs(w * 1e6 - table_w_um) > 1e-6 or abs(l * 1e6 - table_l_um) > 1e-6:
            raise MoscapError(f'moscap_check: the table holds a unit of {table_w_um:g} um by {table_l_um:g} um, '
                              f'and the netlist a device of {w * 1e6:g} um by {l * 1e6:g} um')
    return len(devices)


def oxide(corner_process, parameters=None, corners=None):
    """Oxide capacitance per area in F/m2 of sg13_hv_nmos at a process corner, from the kit's model card."""
    default_parameters, default_corners = kit_models()
    parameters = Path(parameters or default_parameters)
    corners = Path(corners or default_corners)
    try:
        card = parameters.read_text()
        library = corners.read_text()
    except OSError as error:
        raise MoscapError(f'moscap_check: cannot read {error.filename}: {error.strerror}') from None
    model = re.search(r'\.model\s+sg13g2_hv_nmos_psp\b(.*?)(?=\n\s*\.model|\Z)', card, re.S)
    if not model:
        raise MoscapError(f'moscap_check: {parameters} holds no model sg13g2_hv_nmos_psp')
    thickness = re.search(r"\btoxo\s*=\s*'([-+0-9.eE]+)\s*\*\s*sg13g2_hv_nmos_toxo'", model.group(1))
    permittivity = re.search(r'\bepsroxo\s*=\s*([-+0-9.eE]+)', model.group(1))
    if not thickness or not permittivity:
        raise MoscapError(f'moscap_check: the model sg13g2_hv_nmos_psp in {parameters} gives no toxo or epsroxo')
    section = re.search(rf'^\.LIB\s+mos_{corner_process}\s*$(.*?)^\.ENDL\s+mos_{corner_process}\b',
                        library, re.M | re.S | re.I)
    factor = section and re.search(r'\.param\s+sg13g2_hv_nmos_toxo\s*=\s*([-+0-9.eE]+)', section.group(1))
    if not factor:
        raise MoscapError(f'moscap_check: {corners} gives no sg13g2_hv_nmos_toxo in mos_{corner_process}')
    return float(permittivity.group(1)) * EPSILON_0 / (float(thickness.group(1)) * float(factor.group(1)))


def deck(netlist, cell, process, temperature, gate_v):
    return '\n'.join([
        f'* {cell} gate capacitance at {moscap.FREQUENCY_HZ / 1e3:g} kHz, extracted', f'.lib cornerMOShv.lib mos_{process}',
        f'.temp {temperature:g}', f'.include "{Path(netlist).resolve()}"', f'vg gate 0 dc {gate_v:.4f} ac 1',
        f'x1 gate 0 {cell}', '.control', 'set num_threads=1',
        f'ac lin 1 {moscap.FREQUENCY_HZ:g} {moscap.FREQUENCY_HZ:g}',
        'let yreal = real(-i(vg))', 'let yimag = imag(-i(vg))', 'echo "cv 0.000 $&yreal $&yimag"',
        '.endc', '.end']) + '\n'


def measure(netlist, cell, corner, process, temperature, gate_v, work):
    """Gate capacitance in F of the extracted cell at one corner."""
    output = moscap.simulate(deck(netlist, cell, process, temperature, gate_v), Path(work) / cell / corner,
                             f'{cell} {corner}')
    points = moscap.admittance(output, f'{cell} {corner}')
    if len(points) != 1:
        raise MoscapError(f'moscap_check: the run of {cell} at {corner} printed {len(points)} figures, not 1')
    return points[0][1]


def unit_deck(process, temperature, gate_v, width, length, fingers, extra=''):
    return '\n'.join([
        '* sg13_hv_nmos gate capacitance of one moscap_array unit', f'.lib cornerMOShv.lib mos_{process}',
        f'.temp {temperature:g}', f'vg gate 0 dc {gate_v:.4f} ac 1',
        f'xm 0 gate 0 0 sg13_hv_nmos w={width:g}u l={length:g}u ng={fingers} {extra}'.rstrip(), '.control',
        'set num_threads=1',
        f'ac lin 1 {moscap.FREQUENCY_HZ:g} {moscap.FREQUENCY_HZ:g}',
        'let yreal = real(-i(vg))', 'let yimag = imag(-i(vg))', 'echo "cv 0.000 $&yreal $&yimag"',
        '.endc', '.end']) + '\n'


def single(text, folder, label):
    """Gate capacitance in F that one unit deck prints."""
    points = moscap.admittance(moscap.simulate(text, folder, label), label)
    if len(points) != 1:
        raise MoscapError(f'moscap_check: the run of {label} printed {len(points)} figures, not 1')
    return points[0][1]


def densities(process, temperature, gate_v, work):
    """{side: model capacitance per area in F/m2} of a unit of each side in SIDES."""
    found = {}
    for side, width, length, fingers in SIDES:
        capacitance = single(unit_deck(process, temperature, gate_v, width, length, fingers),
                             Path(work) / 'sides' / side, f'side {side} um')
        found[side] = capacitance / (width * length * 1e-12)
    return found


def post_layout(corner, process, temperature, gate_v, width, length, work):
    """Gate capacitance in F of the table's unit with pre_layout = 0, as Magic extracts it."""
    return single(unit_deck(process, temperature, gate_v, width, length, 1, 'pre_layout=0'),
                  Path(work) / 'post_layout' / corner, f'the post-layout unit at {corner}')


def judge_sides(found):
    """Verdict lines of the capacitance per area of each side against the 10 um unit's."""
    if REFERENCE_SIDE not in found:
        raise MoscapError(f'moscap_check: no capacitance per area of the {REFERENCE_SIDE} um unit')
    reference = found[REFERENCE_SIDE]
    lines = []
    passed = True
    for side, density in found.items():
        if side == REFERENCE_SIDE:
            continue
        ratio = density / reference
        inside = abs(ratio - 1) <= AREA_TOLERANCE
        passed = passed and inside
        lines.append(f'side {side} um {density * 1e3:.4f} fF/um2 against {reference * 1e3:.4f} fF/um2 of the '
                     f'{REFERENCE_SIDE} um unit, ratio {ratio:.4f} within {AREA_TOLERANCE * 100:g} %: '
                     f'{"pass" if inside else "FAIL"}')
    return lines, passed


def judge(total, wiring, units, table, post=None, hand=None):
    """Verdict lines of one cell at one corner, and whether each figure lies within its tolerance."""
    device = total - wiring
    expected = units * table
    checks = [(device / expected, DEVICE_TOLERANCE,
               f'device {device / units * 1e15:.2f} fF a unit against the table\'s {table * 1e15:.2f} fF'),
              (total / expected, TOTAL_TOLERANCE,
               f'total {total / units * 1e15:.2f} fF a unit, {wiring / units * 1e15:.2f} fF of it wiring, '
               f'against the table\'s {table * 1e15:.2f} fF')]
    if post is not None:
        checks.append((device / (units * post), POST_LAYOUT_TOLERANCE,
                       f'device {device / units * 1e15:.2f} fF a unit against {post * 1e15:.2f} fF with pre_layout = 0'))
    if hand is not None:
        checks.append((device / (units * hand), HAND_TOLERANCE,
                       f'device {device / units * 1e15:.2f} fF a unit against {hand * 1e15:.2f} fF by hand'))
    lines = []
    passed = True
    for ratio, tolerance, text in checks:
        inside = abs(ratio - 1) <= tolerance
        passed = passed and inside
        lines.append(f'{text}, ratio {ratio:.4f} within {tolerance * 100:g} %: {"pass" if inside else "FAIL"}')
    return lines, passed


def main(argv):
    parser = argparse.ArgumentParser(description='gate capacitance of drawn moscap_array units from their extraction')
    parser.add_argument('netlists', nargs='+')
    parser.add_argument('--work', required=True)
    parser.add_argument('--table', default=str(TABLE))
    args = parser.parse_args(argv[1:])
    try:
        corners = moscap.read_corners()
        table = moscap.read(args.table)
        gate = moscap.read_gate(args.table)
        unit_w, unit_l = read_unit(args.table)
        if table['tt'][0][0] != 0.0:
            raise MoscapError(f'moscap_check: the first vb_v of {args.table} is not 0')
        passed = True
        for netlist in args.netlists:
            cell, devices, wiring = read_netlist(netlist)
            units = units_of(devices, unit_w, unit_l)
            for corner in CORNERS:
                process, temperature = corners[corner]
                print(f'moscap_check: {cell} at {corner} ({process}, {temperature:g} C), gate at {gate[corner]:.4f} V',
                      flush=True)
                total = measure(netlist, cell, corner, process, temperature, gate[corner], args.work)
                post = post_layout(corner, process, temperature, gate[corner], unit_w, unit_l, args.work)
                hand = None
                if corner == HAND_CORNER:
                    hand = oxide(process) * unit_w * unit_l * 1e-12 * INVERSION_FRACTION
                lines, inside = judge(total, wiring, units, table[corner][1][0], post, hand)
                passed = passed and inside
                for line in lines:
                    print(f'moscap_check: {cell} {corner} {line}')

        # Capacitance per area over the primitive's sides, from the model alone
        process, temperature = corners[HAND_CORNER]
        print(f'moscap_check: capacitance per area of each side at {HAND_CORNER}', flush=True)
        lines, inside = judge_sides(densities(process, temperature, gate[HAND_CORNER], args.work))
        passed = passed and inside
        for line in lines:
            print(f'moscap_check: {line}')
    except MoscapError as error:
        print(error, file=sys.stderr)
        return 1
    print(f'moscap_check: {"every figure within its tolerance" if passed else "a figure outside its tolerance"}')
    return 0 if passed else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv))
