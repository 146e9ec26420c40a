#!/usr/bin/env python3
# Filter bench of a study variant on the extracted integrator
#
# Runs benches/lpf_extracted.py with a variant's filter netlist in place of
# build/schematic/elliptic_lpf.spice, through signoff sim of the configuration
# that make tuning-check writes.
#
#     build/venv/bin/python sizing/tuning_extracted.py lpf_tune FILTER_NETLIST

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))
import lpf_extracted  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print('usage: tuning_extracted.py lpf_ac|lpf_tune|lpf_decay|lpf_supply FILTER_NETLIST', file=sys.stderr)
        return 2
    netlist = ROOT / argv[2]
    if not netlist.is_file():
        print(f'tuning_extracted: no {netlist}', file=sys.stderr)
        return 1
    missing = [name for name in ('SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST') if not os.environ.get(name)]
    if missing:
        print(f'tuning_extracted: {", ".join(missing)} not set: run it through signoff sim', file=sys.stderr)
        return 1
    lpf_extracted.FILTER = netlist
    try:
        figures = lpf_extracted.run(argv[1], os.environ['SIGNOFF_DIR'], os.environ['SIGNOFF_HEADER'],
                                    os.environ['SIGNOFF_NETLIST'])
    except lpf_extracted.RunError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures:
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
