#!/usr/bin/env python3
"""Input-referred noise of each device group of gmc_integrator, from the noise bench's noise.raw.

The noise bench writes every device's output noise density at 100 kHz to an
ASCII raw file. This script sums the densities in quadrature over the device
groups of the sizing budget (doc/sizing.rst, Budgets), refers each group to the
input with the bench's own ratio inoise_spectrum / onoise_spectrum, and prints
one line 'vn_GROUP_nv = value' for each group present, in nV/rtHz.

It fails (exit status 1) on a missing or unreadable file, a file with more than
one frequency point, or device densities whose quadrature sum differs from
onoise_spectrum by more than 1 %, which would mean that a source was lost or
read twice. Devices outside every group (an extracted netlist names its devices
differently) are printed as vn_other_nv.

    python3 benches/noise_groups.py [--instances] [noise.raw]

Without an argument it reads noise.raw in $SIGNOFF_DIR, as a post script of
the sign-off's noise bench. With --instances it sums the filter's noise by
instance of elliptic_lpf instead, for the filter's noise bench.
"""
import os
import re
import sys
from pathlib import Path

# Instance names inside the block, as drawn in xschem/gmc_integrator.sch
GROUPS = [
    ('m1', r'xm1[ab][12]'),
    ('m2', r'xm2[ab][12]'),
    ('m3', r'xm3[ab][12]'),
    ('m4', r'xm4[ab]'),
    ('m5', r'xm5[ab]'),
    ('ms', r'xms[ab]'),
    ('mp5', r'xmp5[ab]'),
    ('mi', r'xmi[ab]'),
    ('mp1', r'xmp1[ab]'),
    ('mp2', r'xmp2[ab]'),
    ('mc1', r'xmc1[ab]'),
    ('replica', r'xm3r[12]|xm4r[ab]|xmsr|xmd'),
    ('bias', r'xmb0|xmsp|xmpd|xr[0-9]+'),
    ('caps', r'xc[ab][1-4]'),
]
TOLERANCE = 0.01

# Instances of elliptic_lpf (xschem/elliptic_lpf.sch)
FILTER_INSTANCES = r'xin1|xin2|xt1|xl1|x1l|x3l|xl3|xt3'
FILTER_ORDER = ('xin1', 'xin2', 'xt1', 'xl1', 'x1l', 'x3l', 'xl3', 'xt3', 'rppd', 'other')


class NoiseError(Exception):
    pass


def read_raw(path):
    """The vectors of an ASCII raw file with one point, as a list of (name, value)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f'noise groups: cannot read {path}: {error.strerror}') from None
    head = re.search(r'^No\. Variables:\s*(\d+)\s*$', text, re.M)
    points = re.search(r'^No\. Points:\s*(\d+)\s*$', text, re.M)
    if not head or not points or 'Variables:\n' not in text or '\nValues:\n' not in text:
        raise NoiseError(f'noise groups: {path} is not an ASCII raw file')
    if int(points.group(1)) != 1:
        raise NoiseError(f'noise groups: {path} has {points.group(1)} points, expected one frequency')
    count = int(head.group(1))
    listing = text.split('Variables:\n', 1)[1].split('\nValues:\n', 1)
    names = []
    for line in listing[0].strip('\n').split('\n'):
        # index, name (which may hold spaces) and type, separated by tabs
        fields = line.strip().split('\t')
        if len(fields) != 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise NoiseError(f'noise groups: unreadable variable line {line!r} in {path}')
        names.append(fields[1])
    values = listing[1].split()
    if len(names) != count or len(values) != count + 1 or values[0] != '0':
        raise NoiseError(f'noise groups: {path} lists {len(names)} of {count} variables '
                         f'and {len(values) - 1} values')
    try:
        numbers = [float(value) for value in values[1:]]
    except ValueError:
        raise NoiseError(f'noise groups: a value in {path} is not a number') from None
    return list(zip(names, numbers))


def group_of(instance):
    for group, pattern in GROUPS:
        if re.fullmatch(pattern, instance):
            return group
    return 'other'


def instance_of(path):
    """The filter's instance that holds a device, rppd for its resistors, other for anything else."""
    if len(path) >= 3 and path[0] == 'xdut' and re.fullmatch(FILTER_INSTANCES, path[1]):
        return path[1]
    if len(path) == 2 and path[0] == 'xdut' and re.fullmatch(r'xr\w+', path[1]):
        return 'rppd'
    return 'other'


def groups(vectors, by_instance=False):
    """Input-referred density of each group in V/rtHz, with the total, from the raw file's vectors.

    With by_instance, the groups are the filter's instances instead.
    """
    table = dict(vectors)
    for name in ('inoise_spectrum', 'onoise_spectrum'):
        if name not in table:
            raise NoiseError(f'noise groups: no {name} in the file')
    onoise = table['onoise_spectrum']
    if not onoise > 0:
        raise NoiseError(f'noise groups: onoise_spectrum is {onoise}')
    # A device's total is a vector under onoise_ whose name no other vector extends
    # by _PART; the parts (flicker, thermal, ...) add up to it.
    sources = [name for name, _ in vectors if name.startswith('onoise_') and name != 'onoise_spectrum']
    totals = {name: table[name] for name in sources
              if not any(name.startswith(other + '_') for other in sources)}
    if not totals:
        raise NoiseError('noise groups: no device noise in the file')
    power = {}
    for name, density in totals.items():
        match = re.fullmatch(r'onoise_[a-z]+\.(.+)\.[^.]+', name)
        if not match:
            raise NoiseError(f'noise groups: unreadable device vector {name}')
        path = match.group(1).split('.')
        if by_instance:
            group = instance_of(path)
        else:
            instance = path[1] if len(path) == 2 and path[0] == 'xdut' else None
            group = group_of(instance) if instance else 'other'
        power[group] = power.get(group, 0.0) + density ** 2
    total = sum(power.values()) ** 0.5
    if abs(total / onoise - 1) > TOLERANCE:
        raise NoiseError(f'noise groups: the devices add up to {total:.4g} V/rtHz against '
                         f'onoise_spectrum {onoise:.4g}, more than {TOLERANCE:.0%} apart')
    ratio = table['inoise_spectrum'] / onoise
    referred = {group: value ** 0.5 * ratio for group, value in power.items()}
    return referred, table['inoise_spectrum']


def main(argv):
    by_instance = '--instances' in argv
    argv = [word for word in argv if word != '--instances']
    if len(argv) > 2:
        print('usage: noise_groups.py [--instances] [noise.raw]', file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = Path(argv[1])
    elif os.environ.get('SIGNOFF_DIR'):
        path = Path(os.environ['SIGNOFF_DIR'], 'noise.raw')
    else:
        print('noise groups: no file named and no SIGNOFF_DIR', file=sys.stderr)
        return 1
    try:
        referred, total = groups(read_raw(path), by_instance)
    except NoiseError as error:
        print(error, file=sys.stderr)
        return 1
    order = FILTER_ORDER if by_instance else [group for group, _ in GROUPS] + ['other']
    for group in order:
        if group in referred:
            print(f'vn_{group}_nv = {referred[group] * 1e9:.4g}')
    print(f'vn_groups_total_nv = {total * 1e9:.4g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
