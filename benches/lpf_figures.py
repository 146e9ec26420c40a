#!/usr/bin/env python3
"""Filter bench figures.

    build/venv/bin/python benches/lpf_figures.py ac|tune|decay [FOLDER] [--fail-on-growth]
"""
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'sizing'))
import ladder  # noqa: E402
import passband  # noqa: E402

TUNE_GRID = ('1.2', '1.3', '1.4', '1.5', '1.6', '1.7', '1.8', '1.9', '2.0', '2.1', '2.2', '2.3', '2.4', '2.5', '2.6')
TARGET_HZ = 138e3
SETTLED = 0.01


class FiguresError(Exception):
    pass


def read_columns(path, columns):
    """Rows of a wrdata file with the given number of columns."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FiguresError(f'lpf_figures: cannot read {path}: {error.strerror}') from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise FiguresError(f'lpf_figures: {path}:{number} is not numbers: {line.strip()[:60]!r}') from None
        if len(row) != columns:
            raise FiguresError(f'lpf_figures: {path}:{number} has {len(row)} columns, not {columns}')
        rows.append(row)
    if len(rows) < 3:
        raise FiguresError(f'lpf_figures: {path} holds {len(rows)} rows')
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise FiguresError(f'lpf_figures: {path} holds a value that is not a number')
    return data


def response(path):
    """Frequencies and complex response of a wrdata file of one complex vector."""
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def edge_of(path):
    frequencies, values = response(path)
    try:
        edge, ripple, peak = passband.passband(frequencies, 20 * numpy.log10(numpy.abs(values)))
    except passband.PassbandError as error:
        raise FiguresError(f'lpf_figures: {path}: {error}') from None
    return edge, ripple, peak, frequencies, values


def ac_figures(folder):
    edge, ripple, peak, frequencies, values = edge_of(folder / 'lpf_ac_sweep.txt')
    stop_hz = ladder.synthesise(order=3, ripple_db=1.0, attenuation_db=40.0).stopband_edge * edge
    band, delay_values = response(folder / 'lpf_ac_delay.txt')
    if abs(band[0] - 34.5e3) > 1 or abs(band[-1] - 138e3) > 1:
        raise FiguresError(f'lpf_figures: the group-delay band runs from {band[0]:.1f} Hz to {band[-1]:.1f} Hz, '
                           'not 34.5 kHz to 138 kHz')
    try:
        attenuation = passband.stopband_attenuation(frequencies, 20 * numpy.log10(numpy.abs(values)), stop_hz, peak)
        spread = passband.group_delay_spread(band, delay_values)
    except passband.PassbandError as error:
        raise FiguresError(f'lpf_figures: {error}') from None
    return [('peak_db', peak), ('ripple_db', ripple), ('fc_khz', edge / 1e3), ('stopband_db', attenuation),
            ('gdd_us', spread * 1e6)]


def crossing(controls, edges, target=TARGET_HZ):
    """V_C where the edge crosses target, by linear interpolation between grid points."""
    for k in range(len(controls) - 1):
        low, high = edges[k], edges[k + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            return controls[k] + (target - low) * (controls[k + 1] - controls[k]) / (high - low)
    raise FiguresError(f'lpf_figures: the edge runs from {min(edges) / 1e3:.2f} kHz to {max(edges) / 1e3:.2f} kHz '
                       f'over V_C = {controls[0]} V to {controls[-1]} V and never crosses {target / 1e3:.0f} kHz')


def tune_figures(folder):
    controls, edges = [], []
    for control in TUNE_GRID:
        edges.append(edge_of(folder / f'lpf_tune_{control}')[0])
        controls.append(float(control))
    figures = [(f'fc_{control.replace(".", "v")}_khz', edge / 1e3) for control, edge in zip(TUNE_GRID, edges)]
    figures += [('fc_low_khz', edges[TUNE_GRID.index('1.4')] / 1e3),
                ('fc_high_khz', edges[TUNE_GRID.index('2.2')] / 1e3)]
    try:
        figures += [('vc_138_v', crossing(controls, edges)), ('vc_138_found', 1)]
    except FiguresError as error:
        print(f'{error}; vc_138_v is not printed', file=sys.stderr)
        figures += [('vc_138_found', 0)]
    return figures


# Growth is a node ending past its seed, or still outside 1 % of it at the end
def decay_of(path, nodes):
    """decay_us, grows and end_mv of a wrdata file of time, one deviation per node and the seed."""
    data = read_columns(path, nodes + 2)
    seed = data[0, -1]
    if not seed > 0 or numpy.any(data[:, -1] != seed):
        raise FiguresError(f'lpf_figures: the seed column of {path} is not one positive value')
    time, deviation = data[:, 0], numpy.abs(data[:, 1:-1]).max(axis=1)
    if numpy.any(numpy.diff(time) <= 0):
        raise FiguresError(f'lpf_figures: the time of {path} does not rise')
    outside = numpy.nonzero(deviation > SETTLED * seed)[0]
    settled = len(outside) == 0 or outside[-1] + 1 < len(time)
    grows = deviation[-1] > seed or not settled
    decay = 0.0 if len(outside) == 0 else time[min(outside[-1] + 1, len(time) - 1)]
    return [('decay_us', decay * 1e6), ('grows', 1 if grows else 0), ('end_mv', deviation[-1] * 1e3)]


def decay_figures(folder):
    return decay_of(folder / 'lpf_decay.txt', 3)


KIND_FUNCTIONS = {'ac': ac_figures, 'tune': tune_figures, 'decay': decay_figures}


def run(argv, script, kinds, growth):
    """Print a bench's figures from its run folder; growth names what grows, for --fail-on-growth."""
    strict = '--fail-on-growth' in argv
    argv = [word for word in argv if word != '--fail-on-growth']
    if len(argv) not in (2, 3) or argv[1] not in kinds:
        print(f'usage: {script}.py {"|".join(kinds)} [FOLDER] [--fail-on-growth]', file=sys.stderr)
        return 2
    folder = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get('SIGNOFF_DIR', ''))
    if not str(folder) or not folder.is_dir():
        print(f'{script}: no run folder {str(folder)!r} (give one, or set SIGNOFF_DIR)', file=sys.stderr)
        return 1
    try:
        figures = kinds[argv[1]](folder)
    except FiguresError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures:
        print(f'{name} = {value:.6g}')
    if strict and dict(figures).get('grows'):
        print(f'{script}: {growth} grows in {folder}', file=sys.stderr)
        return 1
    return 0


def main(argv):
    return run(argv, 'lpf_figures', KIND_FUNCTIONS, 'a node of the filter')


if __name__ == '__main__':
    sys.exit(main(sys.argv))
