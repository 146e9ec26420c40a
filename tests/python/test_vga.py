# Gm-ratio VGA: schematic, bench figures and guide

import math
import subprocess
import sys

import numpy
import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import vga_figures  # noqa: E402
import vga_report  # noqa: E402
from sim_output import runs  # noqa: E402


def write_pole(path, gain, pole, start=10e3):
    frequencies = numpy.geomspace(start, 100e6, 201)
    values = gain / (1 + 1j * frequencies / pole)
    numpy.savetxt(path, numpy.column_stack([frequencies, values.real, values.imag]))


def write_grid(folder, poles=None):
    for first in vga_figures.GRID:
        for second in vga_figures.GRID:
            pole = (poles or {}).get((first, second), 1e6)
            write_pole(folder / f'vga_ac_{first}{second}', int(first) / int(second), pole)


# The netlist holds the input instance straight and the load crosswise on the joined outputs
def test_netlist_wires_the_load_crosswise():
    path = ROOT / 'build' / 'schematic' / 'gm_vga.spice'
    if not path.is_file():
        raise AssertionError(f'no {path}: run make first')
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith('x')]
    found = {words[0]: words[1:] for words in lines}
    assert found['xin'] == ['inp', 'inn', 'outp', 'outn', 'vc1', 'vdd', 'vss', 'gmc_integrator']
    assert found['xload'] == ['outn', 'outp', 'outp', 'outn', 'vc2', 'vdd', 'vss', 'gmc_integrator']
    assert len(found) == 2


# By hand: a pole at fp falls 3 dB below its 10 kHz gain at fp sqrt(1 + 2 (10 kHz / fp)^2); the bench's
# 50 points a decade, interpolated in dB against log f, put the edge up to 0.3 % low
def test_gain_and_bandwidth_of_one_pole_by_hand(tmp_path):
    write_pole(tmp_path / 'pair', 2.0, 800e3)
    gain, bandwidth = vga_figures.gain_and_bandwidth(tmp_path / 'pair')
    assert gain == pytest.approx(20 * math.log10(2 / math.sqrt(1 + (10e3 / 800e3) ** 2)), abs=1e-9)
    assert bandwidth == pytest.approx(800e3 * math.sqrt(1 + 2 * (10e3 / 800e3) ** 2), rel=5e-3)


# The least bandwidth of the three pairs, whichever pair is narrowest
@pytest.mark.parametrize('narrow', [('22', '14'), ('14', '22')])
def test_least_bandwidth_takes_the_narrowest_pair(tmp_path, narrow):
    write_grid(tmp_path, {narrow: 400e3})
    figures = dict(vga_figures.gain_figures(tmp_path))
    assert figures['bw_khz'] == pytest.approx(400.0, rel=5e-3)
    assert figures['gain_high_db'] == pytest.approx(20 * math.log10(22 / 14), abs=0.01)
    assert figures['gain_low_db'] == pytest.approx(20 * math.log10(14 / 22), abs=0.01)
    assert figures['gain_equal_db'] == pytest.approx(0.0, abs=0.01)


def test_a_response_not_starting_at_10_khz_fails(tmp_path):
    write_pole(tmp_path / 'pair', 2.0, 800e3, start=12e3)
    with pytest.raises(vga_figures.FiguresError):
        vga_figures.gain_and_bandwidth(tmp_path / 'pair')


def test_a_response_that_never_falls_3_db_fails(tmp_path):
    write_pole(tmp_path / 'pair', 2.0, 1e9)
    with pytest.raises(vga_figures.FiguresError) as error:
        vga_figures.gain_and_bandwidth(tmp_path / 'pair')
    assert 'never falls' in str(error.value)


@pytest.mark.parametrize('damage', ['missing', 'garbled'])
def test_a_grid_with_a_bad_file_fails(tmp_path, damage):
    write_grid(tmp_path)
    path = tmp_path / 'vga_ac_1818'
    if damage == 'missing':
        path.unlink()
    else:
        path.write_text(path.read_text().replace('e', 'x', 1))
    with pytest.raises(vga_figures.FiguresError):
        vga_figures.gain_figures(tmp_path)


@pytest.mark.parametrize('grows, status', [(False, 0), (True, 1)])
def test_decay_check_exit_status(tmp_path, grows, status):
    time = numpy.linspace(0, 20e-6, 1001)
    deviation = 0.01 * (numpy.exp(time / 5e-6) if grows else numpy.exp(-time / 0.2e-6))
    numpy.savetxt(tmp_path / 'vga_decay.txt', numpy.column_stack([time, deviation, numpy.full_like(time, 0.01)]))
    result = subprocess.run([sys.executable, str(ROOT / 'benches' / 'vga_figures.py'), 'decay', str(tmp_path),
                             '--fail-on-growth'], capture_output=True, text=True)
    assert result.returncode == status
    assert ('the output of the VGA grows' in result.stderr) == grows


# Guide figures ------------------------------------------------------------------

def measured():
    folder = ROOT / 'build' / 'vga'
    if not (folder / 'vga_gain.txt').is_file():
        raise AssertionError(f'no {folder}: run make vga-figures')
    return vga_report.read_runs(folder)


# The gain at (2.2 V, 1.4 V) against the ratio of the two g_m of the integrator's tune bench on the schematic
def test_gain_high_follows_the_gm_ratio():
    path = ROOT / 'build' / 'checks' / 'schematic_tune.txt'
    if not path.is_file():
        raise AssertionError(f'no {path}: run make integrator-figures')
    tune = runs(path.read_text(), 'tune', str(path))['tt']
    ratio = (1 + tune['tune_up_pct'] / 100) / (1 - tune['tune_down_pct'] / 100)
    gain = measured()['vga_gain']['tt']['gain_high_db']
    print(f'vga: gain_high_db {gain:.3f} dB against 20 log g_m(2.2 V)/g_m(1.4 V) = {20 * math.log10(ratio):.3f} dB')
    assert abs(gain - 20 * math.log10(ratio)) <= 0.2


def test_committed_figures_equal_the_build():
    built = ROOT / 'build' / 'doc' / 'gm_vga_figures.rst'
    if not built.is_file():
        raise AssertionError(f'no {built}: run make vga-figures')
    assert (ROOT / 'doc' / 'gm_vga_figures.rst').read_text() == built.read_text(), \
        'doc/gm_vga_figures.rst is stale: run make vga-doc'


@pytest.mark.parametrize('damage', ['missing_corner', 'no_figures'])
def test_runs_that_cannot_be_read_fail(tmp_path, damage):
    for bench in vga_report.BENCHES:
        for corner in vga_report.CORNERS:
            where = tmp_path / bench / 'spec' / bench / corner
            if damage == 'missing_corner' and bench == 'vga_thd' and corner == 'fs':
                continue
            where.mkdir(parents=True)
            (where / 'run.log').write_text('x = 1\n' if damage != 'no_figures' or bench != 'vga_supply' else 'none\n')
    with pytest.raises(vga_report.ReportError) as error:
        vga_report.read_runs(tmp_path)
    print(f'vga_report: {error.value}')
