# Signal-flow graph of the elliptic lowpass

import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

from deck import BENCHES, ROOT

sys.path.insert(0, str(ROOT / 'sizing'))
import ladder  # noqa: E402
import sfg  # noqa: E402

CELL = ROOT / 'sizing' / 'filter_cell.toml'
LIBRARY = ROOT / 'models' / 'gmc_integrator.lib'
OSDI = ROOT / 'build' / 'osdi' / 'gmc_integrator.osdi'
VALUES = ladder.synthesise(order=3, ripple_db=1.0, attenuation_db=40.0)


def ideal_design(gm=20e-6):
    proto = sfg.prototype_capacitances(VALUES, gm)
    return {'gm': gm, 'mim': proto, 'rppd': {node: 0.0 for node in sfg.NODES}, 'multipliers': [1, 1, 1, 1]}


@pytest.fixture(scope='module')
def fitted():
    print('sfg: fitting the committed cell figures')
    cell = sfg.read_cell(CELL)
    return sfg.fit(VALUES, cell), cell


# The graph with ideal integrators is the ladder, with the doubled input making up its 6 dB
def test_ideal_graph_reproduces_the_ladder():
    frequencies = numpy.geomspace(0.01, 10, 200) * sfg.EDGE_HZ
    graph = sfg.response(frequencies, ideal_design(), sfg.ideal_figures(20e-6))
    reference = 2 * VALUES.response(frequencies / sfg.EDGE_HZ)
    error = numpy.max(numpy.abs(graph - reference) / numpy.abs(reference))
    print(f'sfg: largest relative difference from the ladder {error:.2e} over 200 frequencies')
    assert error < 1e-6


# The prototype's own edge and ripple, by hand: -1 dB at 138 kHz and 1 dB of ripple
def test_prototype_gives_its_edge_and_ripple():
    frequencies = numpy.geomspace(1e3, 2e6, 20001)
    gain_db = 20 * numpy.log10(numpy.abs(sfg.response(frequencies, ideal_design(), sfg.ideal_figures(20e-6))))
    edge, ripple, peak = sfg.passband(frequencies, gain_db)
    print(f'sfg: prototype edge {edge:.2f} Hz, ripple {ripple:.5f} dB, peak {peak:.6f} dB')
    assert edge == pytest.approx(sfg.EDGE_HZ, rel=1e-4)
    assert ripple == pytest.approx(1.0, abs=1e-3)
    assert peak == pytest.approx(0.0, abs=1e-6)


# Node capacitance (review case F3): every joined output and every reader, counted by hand
def test_node_parasitics_by_hand():
    found = sfg.node_parasitics({'cout': 1e-12, 'cin': 10e-12})
    # n1 joins xin1, xin2, xt1 and xl1 and is read by xt1 and x1l; nl joins x1l and x3l and is read by xl1
    # and xl3; n3 joins xl3 and xt3 and is read by xt3 and x3l
    assert found == pytest.approx({'n1': 24e-12, 'nl': 22e-12, 'n3': 22e-12})


def test_added_mim_is_the_prototype_less_the_parasitics():
    cell = sfg.read_cell(CELL)
    design = sfg.build_design([1, 1, 1, 1], VALUES, cell)
    nominal = cell[('tt', '1.8')]
    proto = sfg.prototype_capacitances(VALUES, nominal['gm_us'])
    hand = proto['n1'] - 4 * nominal['cout_pf'] - 2 * nominal['cin_pf']
    print(f'sfg: MIM at n1 {design["mim"]["n1"] * 1e12:.4f} pF against {hand * 1e12:.4f} pF by hand')
    assert design['mim']['n1'] == pytest.approx(hand, rel=1e-12)
    assert design['mim']['c2'] == pytest.approx(proto['c2'], rel=1e-12)


# The ripple takes the deeper of two minima, whichever comes first
@pytest.mark.parametrize('first, second', [(-0.5, -0.8), (-0.8, -0.5)])
def test_ripple_takes_the_deeper_minimum(first, second):
    frequencies = numpy.linspace(1, 100, 991)
    gain_db = numpy.zeros_like(frequencies)
    gain_db += first * numpy.exp(-((frequencies - 20) / 4) ** 2) + second * numpy.exp(-((frequencies - 45) / 4) ** 2)
    gain_db -= numpy.where(frequencies > 60, (frequencies - 60) * 2.0, 0.0)
    gain_db[-1] = -200
    edge, ripple, _ = sfg.passband(frequencies, gain_db)
    print(f'sfg: minima {first} and {second} give a ripple of {ripple:.4f} dB and an edge of {edge:.3f}')
    assert ripple == pytest.approx(0.8, abs=1e-3)
    assert edge == pytest.approx(60.5, abs=0.01)


def test_response_without_an_edge_fails():
    frequencies = numpy.linspace(1, 100, 100)
    with pytest.raises(sfg.SfgError):
        sfg.passband(frequencies, numpy.linspace(0, -0.5, 100))


# The fit meets its targets on the committed figures
def test_fit_meets_the_ripple_and_edge(fitted):
    design, cell = fitted
    for corner in sfg.CORNERS:
        found = sfg.measures(design, sfg.figures_of(cell, corner, '1.8'), VALUES)
        print(f'sfg: {corner} ripple {found["ripple_db"]:.3f} dB, edge {found["edge_hz"] / 1e3:.2f} kHz')
        assert found['ripple_db'] <= sfg.RIPPLE_TARGET_DB
    tt = sfg.measures(design, sfg.figures_of(cell, 'tt', '1.8'), VALUES)
    assert abs(tt['edge_hz'] / sfg.EDGE_HZ - 1) <= sfg.EDGE_TOLERANCE


# A corner that cannot reach the ripple target is named
def test_fit_names_a_corner_it_cannot_meet():
    cell = sfg.read_cell(CELL)
    for control in sfg.CONTROLS:
        cell[('ss_hot', control)]['delay_ns'] *= 20
    with pytest.raises(sfg.SfgError) as error:
        sfg.fit(VALUES, cell)
    print(f'sfg: {error.value}')
    assert 'ss_hot' in str(error.value)
    assert 'ss_hot (' in str(error.value) and 'ff_cold (' not in str(error.value)


@pytest.mark.parametrize('damage', ['missing', 'garbled', 'missing_figure', 'negative_gm', 'missing_corner'])
def test_missing_or_garbled_cell_figures_fail(tmp_path, damage):
    text = CELL.read_text()
    path = tmp_path / 'filter_cell.toml'
    if damage == 'garbled':
        text = text.replace('gm_us = ', 'gm_us == ', 1)
    elif damage == 'missing_figure':
        text = text.replace('delay_ns = ', 'delay = ', 1)
    elif damage == 'negative_gm':
        text = text.replace('gm_us = ', 'gm_us = -', 1)
    elif damage == 'missing_corner':
        text = text.split('[fs.')[0]
    if damage != 'missing':
        path.write_text(text)
    with pytest.raises(sfg.SfgError) as error:
        sfg.read_cell(path)
    print(f'sfg: {error.value}')
    assert str(path) in str(error.value)


# A second simulation: the same graph in ngspice from the Verilog-A model, at tt and V_C = 1.8 V
def test_graph_agrees_with_an_ngspice_run_of_the_model(fitted, tmp_path):
    design, _ = fitted
    for path in (OSDI, BENCHES / '.spiceinit'):
        if not path.is_file():
            raise AssertionError(f'no {path}: run make first')
    shutil.copy(BENCHES / '.spiceinit', tmp_path / '.spiceinit')
    (tmp_path / 'deck.sp').write_text(sfg.model_netlist(design, 'tt', 1.8, LIBRARY, OSDI))
    environment = dict(os.environ, PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'), PDK='ihp-sg13g2')
    result = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=environment)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = numpy.loadtxt(tmp_path / 'response.txt')
    frequencies, simulated = data[:, 0], data[:, 1] + 1j * data[:, 2]
    edge, ripple, _ = sfg.passband(frequencies, 20 * numpy.log10(numpy.abs(simulated)))
    predicted = sfg.response(frequencies, design, sfg.model_figures_of(LIBRARY, 'tt'))
    edge_p, ripple_p, _ = sfg.passband(frequencies, 20 * numpy.log10(numpy.abs(predicted)))
    print(f'sfg: ngspice edge {edge / 1e3:.3f} kHz, ripple {ripple:.4f} dB; '
          f'predicted {edge_p / 1e3:.3f} kHz, {ripple_p:.4f} dB')
    assert abs(edge / edge_p - 1) <= 0.01
    assert abs(ripple - ripple_p) <= 0.05
    assert math.isfinite(edge) and ripple > 0


# The committed tables and guide figures are those of the build
@pytest.mark.parametrize('committed, built', [('sizing/elliptic_lpf.tables', 'build/sizing/elliptic_lpf.tables'),
                                              ('doc/elliptic_lpf_figures.rst', 'build/doc/elliptic_lpf_figures.rst')])
def test_committed_tables_equal_the_build(committed, built):
    if not (ROOT / built).is_file():
        raise AssertionError(f'no {built}: run make {built}')
    assert (ROOT / committed).read_text() == (ROOT / built).read_text(), f'{committed} is stale: run make sfg'


# Gate-capacitance nodes --------------------------------------------------------------------

MOSCAP = ROOT / 'sizing' / 'moscap.toml'
GATE_TABLES = ROOT / 'sizing' / 'gate_runs' / 'elliptic_lpf.tables'


def gate_unit():
    return sfg.read_unit(MOSCAP, sfg.read_nmos())


# By hand: kp 85.4 uA/V2 and vt0 0.556 V at tt, gate at 1.7658 V, a 10 um by 10 um channel:
# 1 / (85.4e-6 x 1.2098) = 9679 ohm, a twelfth of it 806.6 ohm beside the model's 37.0 ohm of gate
def test_unit_series_resistance_by_hand():
    unit = gate_unit()
    params = sfg.read_nmos()
    assert params['kp'] == pytest.approx(85.4e-6, rel=2e-3) and params['vt0'] == pytest.approx(0.556, abs=1e-3)
    hand = 1 / (params['kp'] * (1.7658 - params['vt0']))
    assert unit['on_ohm'] == pytest.approx(hand, rel=1e-9)
    assert unit['on_ohm'] == pytest.approx(9679, rel=3e-3)
    assert unit['series_ohm'] == pytest.approx(37.0 + hand / 12, rel=1e-9)


def test_gate_below_threshold_fails():
    with pytest.raises(sfg.SfgError, match='not above the threshold'):
        sfg.on_resistance({'kp': 85e-6, 'vt0': 0.56}, 10, 10, 0.5)


def test_gate_node_needs_its_unit_and_mim_none():
    cell = sfg.read_cell(CELL)
    with pytest.raises(sfg.SfgError):
        sfg.build_design([1, 1, 1, 1], VALUES, cell, 'gate', None)
    with pytest.raises(sfg.SfgError):
        sfg.build_design([1, 1, 1, 1], VALUES, cell, 'mim', gate_unit())
    with pytest.raises(sfg.SfgError, match='cutoff rows'):
        sfg.fit(VALUES, cell, nodes='gate', unit=gate_unit(), limits=None)


# A drawn gate node at a corner is its units at that corner's table value, plus the filter's wiring
def test_drawn_gate_node_follows_the_unit_table():
    unit = gate_unit()
    design = {'nodes': 'gate', 'unit': unit, 'units': {'n1': 68, 'nl': 35, 'n3': 80}, 'wiring': sfg.WIRING_F,
              'mim': {}, 'arrays': {}}
    for corner in ('tt', 'ss_hot', 'ff_cold'):
        found = sfg.node_capacitance(design, 'nl', {'corner': corner})
        assert found == pytest.approx(35 * unit[corner]['c_f'] + 60e-15, rel=1e-12)
    assert unit['ff_cold']['c_f'] > unit['tt']['c_f'] > unit['ss_hot']['c_f']


def test_wiring_is_added_to_every_grounded_node_of_a_fitted_design():
    design = {'mim': {'n1': 10e-12, 'c2': 3e-12}, 'wiring': sfg.WIRING_F}
    assert sfg.node_capacitance(design, 'n1', {'cmim_ratio': 1.1}) == pytest.approx(11e-12 + 60e-15)
    assert sfg.node_capacitance(design, 'c2', {'cmim_ratio': 1.1}) == pytest.approx(3.3e-12)


@pytest.mark.parametrize('best', [(1, 0, 1), (0, 1, 0)])
def test_unit_counts_take_the_larger_least_margin(monkeypatch, best):
    # Each node may be rounded down (0) or up (1); the fake margins favour one pattern, in either order
    unit = gate_unit()
    exact = {'n1': 30.4, 'nl': 15.6, 'n3': 40.5}
    design = {'nodes': 'gate', 'unit': unit, 'wiring': 0.0, 'multipliers': [1, 1, 1, 1],
              'mim': dict({node: count * unit['tt']['c_f'] for node, count in exact.items()}, c2=3e-12),
              'rppd': {'n1': 500.0, 'nl': 1000.0, 'n3': 450.0}}

    def margins(drawn, values, cell, limits):
        pattern = tuple(drawn['units'][node] - math.floor(exact[node]) for node in sfg.NODES)
        score = 1.01 if pattern == best else 1.0 - 0.001 * sum(pattern)
        return score, score + 0.5
    monkeypatch.setattr(sfg, 'row_margins', margins)
    drawn = sfg.draw(design, sfg.read_kit(), (None, None, None))
    assert tuple(drawn['units'][node] - math.floor(exact[node]) for node in sfg.NODES) == best
    assert drawn['rppd']['nl'] < 1000.0


# The gate design places its edges where both cutoff rows have nearly the same margin
def test_gate_tables_balance_the_cutoff_rows():
    limits = sfg.read_limits()
    predicted = {}
    for line in GATE_TABLES.read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] in sfg.CORNERS:
            predicted[(fields[0], fields[1])] = float(fields[2])
    low = limits['cutoff_low'] / predicted[('ff_cold', '1.4')]
    high = predicted[('ss_hot', '2.2')] / limits['cutoff_high']
    print(f'sfg: predicted margins {low:.4f} (cutoff_low) and {high:.4f} (cutoff_high)')
    assert low > 1 and high > 1 and abs(low - high) < 0.005


# Each drawn lead resistor is the node's series resistance less its gate units' own
def test_lead_resistors_leave_out_the_units_own_resistance():
    unit = gate_unit()
    counts, leads = {}, {}
    for line in GATE_TABLES.read_text().splitlines():
        fields = line.split()
        if fields[:1] and fields[0].startswith('c_n') and 'sg13_hv_nmos' in fields:
            counts[fields[1]] = int(fields[5])
        if fields[:1] and fields[0].startswith('r_'):
            leads[fields[1]] = (float(fields[2]), float(fields[6]))
    for node, count in counts.items():
        fitted, drawn = leads[node]
        print(f'sfg: r_{node} {fitted:.1f} ohm fitted, {drawn:.1f} ohm drawn, {unit["series_ohm"] / count:.1f} ohm in the units')
        assert drawn == pytest.approx(fitted - unit['series_ohm'] / count, abs=1.0)
