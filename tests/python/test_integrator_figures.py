# The figures of the integrator's user guide, against this make test run

import pytest

from deck import ROOT

import importlib.util

spec = importlib.util.spec_from_file_location('integrator_figures', ROOT / 'doc' / 'integrator_figures.py')
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

BUILT = ROOT / 'build' / 'doc' / 'gmc_integrator_figures.rst'
COMMITTED = ROOT / 'doc' / 'gmc_integrator_figures.rst'
VALUES = ROOT / 'build' / 'signoff' / 'olive_ladder' / 'spec' / 'values.csv'


def test_committed_figures_equal_this_run():
    assert BUILT.is_file(), f'no {BUILT}: make test writes it after the sign-off run'
    assert BUILT.stat().st_mtime >= VALUES.stat().st_mtime, f'{BUILT} is older than {VALUES}'
    assert COMMITTED.read_text() == BUILT.read_text(), 'doc/gmc_integrator_figures.rst differs from this run: make doc-figures'


@pytest.mark.parametrize('value, text', [(47.2375, '47.2'), (0.080434, '0.0804'), (213.62, '214'), (4.258e-11, '4.26e-11'),
                                         (-107.79, '-108'), (0, '0')])
def test_number_format(value, text):
    assert figures.number(value) == text


def test_missing_row_value_fails(tmp_path):
    values = tmp_path / 'values.csv'
    values.write_text('row,where,value,unit,netlist\ndc_gain,tt,47,dB,schematic\n')
    limits = figures.tomllib.loads(figures.LIMITS.read_text())
    with pytest.raises(figures.FigureError, match='no value of dc_gain at ss_hot'):
        figures.spec_rows(figures.read_values(values), limits, ['tt', 'ss_hot'])


def test_garbled_values_fail(tmp_path):
    values = tmp_path / 'values.csv'
    values.write_text('row,where,value,unit,netlist\ndc_gain,tt,abc,dB,schematic\n')
    with pytest.raises(figures.FigureError, match="'abc'"):
        figures.read_values(values)


def test_garbled_sim_line_fails(tmp_path):
    sim = tmp_path / 'ac.txt'
    sim.write_text('ac tt: dc_gain_db=47, ugf_hz=oops\n')
    with pytest.raises(figures.FigureError, match='oops'):
        figures.read_sim(sim, 'ac')
    sim.write_text('row dc_gain, met\n')
    with pytest.raises(figures.FigureError, match='no run of the ac bench'):
        figures.read_sim(sim, 'ac')
    sim.write_text('ac tt: dc_gain_db=47\nac tt: dc_gain_db=48\n')
    with pytest.raises(figures.FigureError, match='printed twice'):
        figures.read_sim(sim, 'ac')
