#!/usr/bin/env python3
"""Wiring capacitance on chosen nets of an extracted netlist.

    python3 benches/wiring.py NETLIST NET [NET ...]

Sums every capacitor card (C...) that touches each net, to ground or to
another net, and prints 'wiring_NET_ff = value' in fF. Devices are left out,
so the MIM units and the transistors' own capacitances are not counted. It
fails on a missing file, a capacitor card it cannot read, a net that no
capacitor touches, or a netlist without capacitors.
"""
import re
import sys
from pathlib import Path

from sim_output import NUMBER
SCALE = {'': 1.0, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}


class WiringError(Exception):
    pass


def capacitors(text, source='the netlist'):
    """Each capacitor card as (node, node, farads)."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in 'cC':
            continue
        if len(fields) < 4:
            raise WiringError(f'{source} line {number}: unreadable capacitor {line!r}')
        match = re.fullmatch(f'({NUMBER})([fpnum]?)F?', fields[3], re.I)
        if not match:
            raise WiringError(f'{source} line {number}: unreadable value {fields[3]!r}')
        found.append((fields[1], fields[2], float(match.group(1)) * SCALE[match.group(2).lower()]))
    if not found:
        raise WiringError(f'no capacitor in {source}')
    return found


def wiring(text, nets, source='the netlist'):
    """Total wiring capacitance of each net in fF."""
    totals = {net: 0.0 for net in nets}
    touched = set()
    for first, second, farads in capacitors(text, source):
        for net in {first, second}:
            if net in totals:
                totals[net] += farads * 1e15
                touched.add(net)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise WiringError(f'no capacitor touches {", ".join(missing)} in {source}')
    return totals


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        totals = wiring(path.read_text(), argv[2:], str(path))
    except (OSError, WiringError) as error:
        print(f'wiring: {error}', file=sys.stderr)
        return 1
    for net, value in totals.items():
        print(f'wiring_{net}_ff = {value:.4g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
