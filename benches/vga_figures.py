#!/usr/bin/env python3
"""VGA bench figures.

    build/venv/bin/python benches/vga_figures.py gain|decay [FOLDER] [--fail-on-growth]
"""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lpf_figures import FiguresError, decay_of, response  # noqa: E402

GRID = ('14', '16', '18', '20', '22')
PAIRS = {'high': ('22', '14'), 'equal': ('18', '18'), 'low': ('14', '22')}
GAIN_HZ = 10e3


def gain_and_bandwidth(path):
    """Gain in dB at 10 kHz, the first point, and the first frequency 3 dB below it."""
    frequencies, values = response(path)
    if abs(frequencies[0] - GAIN_HZ) > 1e-3 * GAIN_HZ:
        raise FiguresError(f'vga_figures: {path} starts at {frequencies[0]:.4g} Hz, not 10 kHz')
    gain_db = 20 * numpy.log10(numpy.abs(values))
    below = numpy.nonzero(gain_db <= gain_db[0] - 3)[0]
    if len(below) == 0:
        raise FiguresError(f'vga_figures: {path} never falls 3 dB below its gain at 10 kHz')
    k = below[0]
    target = gain_db[0] - 3
    fraction = (target - gain_db[k - 1]) / (gain_db[k] - gain_db[k - 1])
    bandwidth = frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** fraction
    return gain_db[0], bandwidth


def gain_figures(folder):
    found = {(first, second): gain_and_bandwidth(folder / f'vga_ac_{first}{second}')
             for first in GRID for second in GRID}
    figures = [(f'gain_{first}_{second}_db', found[(first, second)][0]) for first in GRID for second in GRID]
    for name, pair in PAIRS.items():
        figures += [(f'gain_{name}_db', found[pair][0]), (f'bw_{name}_khz', found[pair][1] / 1e3)]
    figures.append(('bw_khz', min(found[pair][1] for pair in PAIRS.values()) / 1e3))
    return figures


def decay_figures(folder):
    return decay_of(folder / 'vga_decay.txt', 1)


KIND_FUNCTIONS = {'gain': gain_figures, 'decay': decay_figures}


def main(argv):
    strict = '--fail-on-growth' in argv
    argv = [word for word in argv if word != '--fail-on-growth']
    if len(argv) not in (2, 3) or argv[1] not in KIND_FUNCTIONS:
        print('usage: vga_figures.py gain|decay [FOLDER] [--fail-on-growth]', file=sys.stderr)
        return 2
    folder = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get('SIGNOFF_DIR', ''))
    if not str(folder) or not folder.is_dir():
        print(f'vga_figures: no run folder {str(folder)!r} (give one, or set SIGNOFF_DIR)', file=sys.stderr)
        return 1
    try:
        figures = KIND_FUNCTIONS[argv[1]](folder)
    except FiguresError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures:
        print(f'{name} = {value:.6g}')
    if strict and dict(figures).get('grows'):
        print(f'vga_figures: the output of the VGA grows in {folder}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
