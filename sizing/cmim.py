#!/usr/bin/env python3
# cap_cmim capacitance from the kit model
#
# One unit is (CJ w l + 2 CJSW (w + l)) (1 + TC1 dT + TC2 dT^2), with w and l in
# um, because the kit passes them to cmim_core scaled by 1e6. CJ follows the
# corner's cap library and CJSW does not, so large units gain less from the
# perimeter than the integrator's 9.08 um ones.
#
#     python3 sizing/cmim.py SIDE_UM COUNT [--corner tt]

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / 'signoff' / 'olive_ladder.limits.toml'
CAP_LIBRARY = {'typ': 'cap_typ', 'wcs': 'cap_wcs', 'bcs': 'cap_bcs'}


class CmimError(Exception):
    pass


def models_folder():
    root = os.environ.get('PDK_ROOT', '/opt/pdk')
    return Path(root) / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / 'models'


def _number(text):
    """A SPICE number or a product of numbers such as 0.9*1.5E-15."""
    value = 1.0
    for part in text.split('*'):
        try:
            value *= float(part)
        except ValueError:
            raise CmimError(f'cmim: cannot read the number {text!r}') from None
    return value


def read_kit(folder=None):
    """CJ of each cap library, CJSW, TC1, TC2 and TNOM from the kit's model files."""
    folder = Path(folder) if folder else models_folder()
    try:
        model = (folder / 'capacitors_mod.lib').read_text()
        corners = (folder / 'cornerCAP.lib').read_text()
    except OSError as error:
        raise CmimError(f'cmim: cannot read the kit\'s capacitor models in {folder}: {error.strerror}') from None
    found = re.search(r'^\.model\s+cmim_core\s+C\s*\((.*)\)', model, re.M | re.I)
    if not found:
        raise CmimError(f'cmim: {folder}/capacitors_mod.lib has no .model cmim_core')
    fields = dict(re.findall(r'(\w+)\s*=\s*(\S+)', found.group(1)))
    kit = {}
    for name in ('TC1', 'TC2', 'TNOM', 'CJSW'):
        if name not in fields:
            raise CmimError(f'cmim: cmim_core has no {name}')
        kit[name.lower()] = _number(fields[name])
    if fields.get('CJ', '').lower() != 'cap_carea':
        raise CmimError(f'cmim: cmim_core takes CJ from {fields.get("CJ")!r}, not cap_carea')
    kit['cj'] = {}
    for key, library in CAP_LIBRARY.items():
        section = re.search(rf'^\.LIB\s+{library}\s*$(.*?)^\.ENDL\s+{library}\s*$', corners, re.M | re.S | re.I)
        area = section and re.search(r'^\.param\s+cap_carea\s*=\s*(\S+)', section.group(1), re.M | re.I)
        if not area:
            raise CmimError(f'cmim: {folder}/cornerCAP.lib gives no cap_carea in {library}')
        kit['cj'][key] = _number(area.group(1))
    return kit


def read_corners(path=LIMITS):
    """{corner: (cap key, temperature)} of the specification's CI corners."""
    try:
        with open(path, 'rb') as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CmimError(f'cmim: cannot read the corners of {path}: {error}') from None
    return {corner['name']: (corner.get('cap', 'typ'), float(corner['temp'])) for corner in data['corner']}


def unit(side_w, side_l, kit, cap='typ', temp=27.0):
    """Capacitance in F of one cap_cmim of w by l in um."""
    if cap not in kit['cj']:
        raise CmimError(f'cmim: no cap library {cap!r}')
    if side_w <= 0 or side_l <= 0:
        raise CmimError(f'cmim: a unit of {side_w} um by {side_l} um')
    delta = temp - kit['tnom']
    scale = 1 + kit['tc1'] * delta + kit['tc2'] * delta * delta
    return (kit['cj'][cap] * side_w * side_l + 2 * kit['cjsw'] * (side_w + side_l)) * scale


def array(side, count, kit, cap='typ', temp=27.0):
    """Capacitance in F of count square units of side um."""
    return count * unit(side, side, kit, cap, temp)


def fit_side(capacitance, count, kit, grid=0.005):
    """Side in um, on the grid, of count square units that make capacitance at tt."""
    # count (CJ s^2 + 4 CJSW s) = C, solved for s
    a, b, c = kit['cj']['typ'], 4 * kit['cjsw'], -capacitance / count
    side = (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)
    return round(side / grid) * grid


def main(argv):
    parser = argparse.ArgumentParser(description='cap_cmim array capacitance from the kit model')
    parser.add_argument('side', type=float)
    parser.add_argument('count', type=int)
    parser.add_argument('--corner', default='tt')
    args = parser.parse_args(argv[1:])
    try:
        kit = read_kit()
        cap, temp = read_corners()[args.corner]
        value = array(args.side, args.count, kit, cap, temp)
    except (CmimError, KeyError) as error:
        print(f'cmim: {error}', file=sys.stderr)
        return 1
    print(f'cmim: {args.count} units of {args.side} um at {args.corner}: {value * 1e12:.5f} pF')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
