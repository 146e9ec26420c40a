#!/usr/bin/env python3
"""VGA bench figures.

    build/venv/bin/python benches/vga_figures.py gain|decay [FOLDER] [--fail-on-growth]
"""
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lpf_figures import FiguresError, decay_of, response, run  # noqa: E402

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
    return run(argv, 'vga_figures', KIND_FUNCTIONS, 'the output of the VGA')


if __name__ == '__main__':
    sys.exit(main(sys.argv))
