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
                                         (-107.79, '-108'), (0, '0'), (14402.91, '14403'), (999.6, '1e3')])
def test_number_format(value, text):
    assert figures.number(value) == text


def test_missing_row_value_fails(tmp_path):
    values = tmp_path / 'values.csv'
    values.write_text('row,where,value,unit,netlist\ndc_gain,tt,47,dB,layout\n')
    limits = figures.tomllib.loads(figures.LIMITS.read_text())
    with pytest.raises(figures.FigureError, match='no value of dc_gain at ss_hot'):
        figures.spec_rows(figures.read_values(values), limits, ['tt', 'ss_hot'], {})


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


def test_schematic_row_lines(tmp_path):
    for bench in figures.BENCHES:
        (tmp_path / f'schematic_{bench}.txt').write_text('')
    (tmp_path / 'schematic_thd.txt').write_text(
        'row thd, met on the schematic: 0.08462105 % (at most 1) at sf; 5 values from 0.067656 to 0.084621\n'
        'row input_noise, missed on the schematic: 101.3667 nV/rtHz (at most 100) at ss_hot; 5 values\n'
        'row offset_sigma, met on the schematic: 1.923626 mV (at most 4) at tt, sigma of 40 samples\n')
    worst = figures.schematic_worst(tmp_path)
    assert worst['thd'] == (0.08462105, 'sf')
    assert worst['input_noise'] == (101.3667, 'ss_hot')
    assert worst['offset_sigma'] == (1.923626, 'tt, sigma of 40 samples')


def test_garbled_schematic_row_line_fails(tmp_path):
    for bench in figures.BENCHES:
        (tmp_path / f'schematic_{bench}.txt').write_text('')
    (tmp_path / 'schematic_ac.txt').write_text('row dc_gain, met on the schematic: lots dB (at least 30) at tt\n')
    with pytest.raises(figures.FigureError, match='unreadable row line'):
        figures.schematic_worst(tmp_path)


def test_missing_schematic_output_fails(tmp_path):
    with pytest.raises(OSError):
        figures.schematic_worst(tmp_path)


def test_wiring_is_near_the_growth_of_the_output_capacitance():
    """The extracted wiring on each output against a second measure, the ac bench's C per output.

    The growth from the schematic to the extracted netlist also holds the drawn
    junctions, so the wiring must lie between half of it and all of it, which
    catches a factor of 2 either way.
    """
    checks = ROOT / 'build' / 'checks'
    layout = figures.read_sim(checks / 'ac_sim.txt', 'ac')['tt']['cnode_pf']
    schematic = figures.read_sim(checks / 'schematic_ac.txt', 'ac')['tt']['cnode_pf']
    netlist = ROOT / 'build' / 'signoff' / 'olive_ladder' / 'netlists' / 'gmc_integrator.spice'
    wires = figures.wiring(netlist.read_text(), ['outp', 'outn'])
    grown = (layout - schematic) * 1e3
    for net in ('outp', 'outn'):
        assert 0.5 * grown <= wires[net] <= grown, f'{net}: {wires[net]:.0f} fF of wiring against {grown:.0f} fF of growth'
