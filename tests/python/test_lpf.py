# Elliptic lowpass: schematic generator, cap_cmim arrays, bench figures and the extracted-integrator runner

import math
import os
import re
import shutil
import subprocess
import sys

import numpy
import pytest

from deck import BENCHES, ROOT

sys.path.insert(0, str(ROOT / 'sizing'))
sys.path.insert(0, str(ROOT / 'benches'))
sys.path.insert(0, str(ROOT / 'xschem'))
import cmim  # noqa: E402
import elliptic_lpf  # noqa: E402
import ladder  # noqa: E402
import lpf_extracted  # noqa: E402
import lpf_figures  # noqa: E402
import passband  # noqa: E402
import sfg  # noqa: E402

TABLES = ROOT / 'sizing' / 'elliptic_lpf.tables'
GATE_TABLES = ROOT / 'sizing' / 'gate_runs' / 'elliptic_lpf.tables'
CASES = ROOT / 'tests' / 'cases' / 'lpf'
VALUES = ladder.synthesise(order=3, ripple_db=1.0, attenuation_db=40.0)


def environment():
    return dict(os.environ, PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'), PDK='ihp-sg13g2')


# Schematic -----------------------------------------------------------------

def test_committed_schematic_equals_a_fresh_run_of_its_generator(tmp_path):
    built = tmp_path / 'elliptic_lpf.sch'
    assert elliptic_lpf.main(['elliptic_lpf.py', str(TABLES), str(built)]) == 0
    committed = (ROOT / 'xschem' / 'elliptic_lpf.sch').read_text()
    assert committed == built.read_text(), 'xschem/elliptic_lpf.sch is stale: run xschem/elliptic_lpf.py'


def netlist_lines():
    path = ROOT / 'build' / 'schematic' / 'elliptic_lpf.spice'
    if not path.is_file():
        raise AssertionError(f'no {path}: run make first')
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.startswith('.subckt elliptic_lpf '):
            inside = True
        elif inside and line.startswith('.ends'):
            break
        elif inside and line.strip() and not line.startswith('*'):
            lines.append(line.split())
    return lines


# The netlist that xschem writes holds the tables' instances, wiring and units, one instance each
def test_netlist_follows_the_tables():
    instances, capacitors, resistors = elliptic_lpf.read_tables(TABLES)
    lines = netlist_lines()
    found = {words[0]: words[1:] for words in lines if words[-1] == 'gmc_integrator'}
    nets = elliptic_lpf.NODE_NETS
    for name, source, target, wiring in instances:
        positive, negative = nets[source] if wiring == 'straight' else nets[source][::-1]
        assert found[name] == [positive, negative, *nets[target], 'vc', 'vdd', 'vss', 'gmc_integrator'], name
    assert len(found) == 8
    units = [words for words in lines if words[3:4] == ['cap_cmim'] or words[2:3] == ['cap_cmim']]
    gates = [words for words in lines if words[5:6] == ['sg13_hv_nmos']]
    for node, side, count, device in capacitors:
        if device == 'sg13_hv_nmos':
            here = [words for words in gates if words[2] in {f'm{node}p', f'm{node}n'}]
            assert len(here) == 2 * count, node
            for words in here:
                assert words[1] == words[3] == words[4] == 'vss', words
                assert f'w={side:g}u' in words and f'l={side:g}u' in words and 'ng=1' in words and 'm=1' in words
            continue
        if node == 'c2':
            tops = {'n1p', 'n1n'}
        else:
            tops = {f'm{node}p', f'm{node}n'}
        here = [words for words in units if words[1] in tops]
        assert len(here) == 2 * count, node
        for words in here:
            assert f'w={side:.3f}e-6' in words and f'l={side:.3f}e-6' in words and 'm=1' in words
    strings = [words for words in lines if 'rppd' in words]
    assert len(strings) == 2 * sum(segments for _, _, segments, _ in resistors)
    assert all('m=1' in words and 'b=0' in words for words in strings)


# The gate area that the gate design's tables state is the area of the units that its schematic holds
# (design review case N6)
def test_gate_tables_area_is_the_drawn_units():
    stated = next(float(line.split(':')[1].split()[0]) for line in GATE_TABLES.read_text().splitlines()
                  if line.startswith('# gate area of both sides:'))
    text = elliptic_lpf.schematic(*elliptic_lpf.read_tables(GATE_TABLES), 'TABLES')
    drawn = 0.0
    for block in text.split('{sg13g2_pr/sg13_hv_nmos.sym}')[1:]:
        size = dict(line.split('=') for line in block.split('}')[0].split('\n') if line.startswith(('w=', 'l=')))
        drawn += float(size['w'].rstrip('u')) * float(size['l'].rstrip('u'))
    print(f'lpf: gate area {stated:.0f} um2 in the tables, {drawn:.0f} um2 in the schematic')
    assert drawn == pytest.approx(stated, abs=1.0) and drawn > 0


@pytest.mark.parametrize('damage', ['missing', 'unknown_node', 'seven_instances', 'garbled_side', 'no_resistor'])
def test_tables_that_cannot_be_read_fail(tmp_path, damage):
    text = TABLES.read_text()
    path = tmp_path / 'tables'
    if damage == 'unknown_node':
        text = text.replace('xt3  n3  n3', 'xt3  n3  n4', 1)
    elif damage == 'seven_instances':
        text = text.replace('xin2  in  n1  straight  vc\n', '', 1)
    elif damage == 'garbled_side':
        text = re.sub(r'^(c_nl\s+nl\s+\S+\s+\d)\d', r'\1x', text, count=1, flags=re.M)
    elif damage == 'no_resistor':
        text = '\n'.join(line for line in text.splitlines() if not line.startswith('r_nl'))
    if damage != 'missing':
        assert text != TABLES.read_text(), f'the {damage} damage left the tables as they were'
        path.write_text(text)
    with pytest.raises(elliptic_lpf.TablesError) as error:
        elliptic_lpf.read_tables(path)
    print(f'elliptic_lpf: {error.value}')
    assert str(path) in str(error.value)


# cap_cmim from the kit model -------------------------------------------------

# A second simulation: the kit model's formula against the filter_cell bench's ngspice
# figure for four 9.08 um units, at every CI corner
def test_cmim_formula_agrees_with_the_filter_cell_bench():
    cell = sfg.read_cell(ROOT / 'sizing' / 'filter_cell.toml')
    kit, corners = cmim.read_kit(), cmim.read_corners()
    for corner, (cap, temp) in corners.items():
        formula = cmim.array(9.08, 4, kit, cap, temp)
        measured = cell[(corner, '1.8')]['cmim_pf']
        print(f'cmim: {corner} formula {formula * 1e12:.5f} pF, bench {measured * 1e12:.5f} pF')
        assert formula == pytest.approx(measured, rel=2e-5)


# By hand: 26 units of 29.59 um at tt are 26 (1.5 fF 29.59^2 + 2 x 0.04 fF x 2 x 29.59) = 34.2703 pF
def test_cmim_array_by_hand():
    kit = cmim.read_kit()
    hand = 26 * (1.5e-15 * 29.59 ** 2 + 2 * 40e-18 * 2 * 29.59)
    assert cmim.array(29.59, 26, kit) == pytest.approx(hand, rel=1e-12)
    assert hand * 1e12 == pytest.approx(34.2703, abs=1e-4)
    # The area alone, at the integrator's 9.08 um units' capacitance per area, would say 0.8 % more
    per_area = cmim.array(9.08, 4, kit) / (4 * 9.08 ** 2)
    assert per_area * 26 * 29.59 ** 2 / hand - 1 == pytest.approx(0.0080, abs=0.0005)


def capacitance_pf(folder):
    """The c_pf that the deck in folder prints, run in ngspice beside the kit's .spiceinit."""
    shutil.copy(BENCHES / '.spiceinit', folder / '.spiceinit')
    result = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=environment())
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return float(next(line for line in result.stdout.splitlines() if line.startswith('c_pf')).split('=')[1])


# A second simulation of one drawn array: c_n1 as the schematic draws it, at tt, in ngspice
def test_drawn_array_agrees_with_ngspice(tmp_path):
    _, capacitors, _ = elliptic_lpf.read_tables(TABLES)
    side, count = next((side, count) for node, side, count, _ in capacitors if node == 'n1')
    units = '\n'.join(f'xc{k} top 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6 m=1' for k in range(count))
    (tmp_path / 'deck.sp').write_text(
        '* c_n1 array of the filter\n.lib cornerCAP.lib cap_typ\n'
        f'vx top 0 dc 0 ac 1\n{units}\n.control\nset num_threads=1\nac lin 1 138k 138k\n'
        'let c_pf = imag(-i(vx)) / (2 * pi * 138e3) * 1e12\nprint c_pf\n.endc\n.end\n')
    value = capacitance_pf(tmp_path)
    predicted = cmim.array(side, count, cmim.read_kit()) * 1e12
    print(f'cmim: c_n1 ngspice {value:.5f} pF, kit formula {predicted:.5f} pF')
    assert value == pytest.approx(predicted, rel=1e-3)


# A second simulation of one drawn gate array: nl's units as the gate design draws them, at tt, against
# the unit table that the prediction uses
def test_drawn_gate_array_agrees_with_ngspice(tmp_path):
    _, capacitors, _ = elliptic_lpf.read_tables(GATE_TABLES)
    side, count = next((side, count) for node, side, count, device in capacitors
                       if node == 'nl' and device == 'sg13_hv_nmos')
    gate = sfg.read_unit(ROOT / 'sizing' / 'moscap.toml', sfg.read_nmos())['tt']
    units = '\n'.join(f'xm{k} 0 top 0 0 sg13_hv_nmos w={side:g}u l={side:g}u ng=1 m=1' for k in range(count))
    (tmp_path / 'deck.sp').write_text(
        '* nl gate array of the filter\n.lib cornerMOShv.lib mos_tt\n.temp 27\n'
        f'vx top 0 dc {gate["gate_v"]:.4f} ac 1\n{units}\n.control\nset num_threads=1\nac lin 1 138k 138k\n'
        'let c_pf = imag(-i(vx)) / (2 * pi * 138e3) * 1e12\nprint c_pf\n.endc\n.end\n')
    value = capacitance_pf(tmp_path)
    predicted = count * gate['c_f'] * 1e12
    print(f'moscap: nl {count} units, ngspice {value:.4f} pF, table {predicted:.4f} pF')
    assert value == pytest.approx(predicted, rel=5e-3)


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(cmim.CmimError):
        cmim.read_kit(tmp_path / 'nokit')


def test_a_kit_without_cap_carea_fails(tmp_path):
    folder = cmim.models_folder()
    (tmp_path / 'capacitors_mod.lib').write_text((folder / 'capacitors_mod.lib').read_text())
    (tmp_path / 'cornerCAP.lib').write_text((folder / 'cornerCAP.lib').read_text().replace('cap_carea = 1.1', 'x = 1.1'))
    with pytest.raises(cmim.CmimError) as error:
        cmim.read_kit(tmp_path)
    assert 'cap_wcs' in str(error.value)


# Figure definitions ------------------------------------------------------------

# By hand: a first-order lowpass at f0 has a group delay of 1 / (2 pi f0 (1 + (f / f0)^2))
def test_group_delay_spread_by_hand():
    f0 = 100e3
    band = numpy.linspace(34.5e3, 138e3, 401)
    values = 1 / (1 + 1j * band / f0)
    hand = (1 / (1 + (34.5 / 100) ** 2) - 1 / (1 + (138 / 100) ** 2)) / (2 * math.pi * f0)
    assert passband.group_delay_spread(band, values) == pytest.approx(hand, rel=1e-4)


def test_stopband_past_the_sweep_fails():
    with pytest.raises(passband.PassbandError):
        passband.stopband_attenuation(numpy.array([1.0, 2.0, 3.0]), numpy.zeros(3), 5.0, 0.0)


def write_response(path, frequencies, values):
    numpy.savetxt(path, numpy.column_stack([frequencies, values.real, values.imag]))


def ideal_response(frequencies, gm=20e-6):
    design = {'gm': gm, 'mim': sfg.prototype_capacitances(VALUES, gm), 'rppd': {node: 0.0 for node in sfg.NODES}}
    return sfg.response(frequencies, design, sfg.ideal_figures(gm))


def write_ac(folder, band=(34.5e3, 138e3)):
    sweep = numpy.geomspace(1e3, 2e6, 1321)
    write_response(folder / 'lpf_ac_sweep.txt', sweep, ideal_response(sweep) / 2)
    delay = numpy.linspace(*band, 401)
    write_response(folder / 'lpf_ac_delay.txt', delay, ideal_response(delay) / 2)


# The prototype ladder through the bench's script gives its own edge, ripple and stopband
def test_ac_figures_of_the_prototype(tmp_path):
    write_ac(tmp_path)
    figures = dict(lpf_figures.ac_figures(tmp_path))
    print(f'lpf_figures: {figures}')
    assert figures['fc_khz'] == pytest.approx(138.0, rel=2e-3)
    assert figures['ripple_db'] == pytest.approx(1.0, abs=5e-3)
    assert figures['peak_db'] == pytest.approx(-6.0206, abs=1e-3)
    assert figures['stopband_db'] == pytest.approx(40.0, abs=0.1)


def test_ac_figures_with_a_short_delay_band_fail(tmp_path):
    write_ac(tmp_path, band=(34.5e3, 130e3))
    with pytest.raises(lpf_figures.FiguresError):
        lpf_figures.ac_figures(tmp_path)


@pytest.mark.parametrize('damage', ['missing', 'garbled', 'two_columns', 'nan'])
def test_ac_files_that_cannot_be_read_fail(tmp_path, damage):
    write_ac(tmp_path)
    path = tmp_path / 'lpf_ac_sweep.txt'
    lines = path.read_text().splitlines()
    if damage == 'missing':
        path.unlink()
    elif damage == 'garbled':
        lines[10] = lines[10].replace('e', 'x', 1)
    elif damage == 'two_columns':
        lines[10] = ' '.join(lines[10].split()[:2])
    elif damage == 'nan':
        lines[10] = lines[10].split()[0] + ' nan 0'
    if damage != 'missing':
        path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(lpf_figures.FiguresError) as error:
        lpf_figures.ac_figures(tmp_path)
    print(f'lpf_figures: {error.value}')


def write_tune(folder, edges):
    sweep = numpy.geomspace(1e3, 3e6, 1400)
    for control, edge in zip(lpf_figures.TUNE_GRID, edges):
        # The prototype's response moved along the frequency axis so that its edge falls at edge
        write_response(folder / f'lpf_tune_{control}', sweep, ideal_response(sweep * 138e3 / edge) / 2)


# The V_C of 138 kHz, by hand between 1.8 V (120 kHz) and 1.9 V (140 kHz): 1.8 + 0.1 x 18 / 20 = 1.89 V
def test_tune_interpolates_the_crossing_by_hand(tmp_path):
    edges = [40e3, 50e3, 60e3, 75e3, 90e3, 105e3, 120e3, 140e3, 160e3, 180e3, 200e3, 210e3, 220e3, 230e3, 240e3]
    write_tune(tmp_path, edges)
    figures = dict(lpf_figures.tune_figures(tmp_path))
    print(f'lpf_figures: {figures}')
    assert figures['fc_low_khz'] == pytest.approx(60.0, rel=2e-3)
    assert figures['fc_high_khz'] == pytest.approx(200.0, rel=2e-3)
    assert figures['vc_138_found'] == 1
    assert figures['vc_138_v'] == pytest.approx(1.89, abs=2e-3)


# Just short of 138 kHz everywhere: no V_C figure, and vc_138_found says so
def test_tune_without_a_crossing_prints_no_control(tmp_path):
    write_tune(tmp_path, [40e3 + 6.9e3 * k for k in range(14)] + [137.5e3])
    figures = dict(lpf_figures.tune_figures(tmp_path))
    assert figures['vc_138_found'] == 0 and 'vc_138_v' not in figures
    assert figures['fc_high_khz'] == pytest.approx((40 + 6.9 * 10), rel=2e-3)


def test_crossing_without_a_crossing_fails():
    with pytest.raises(lpf_figures.FiguresError) as error:
        lpf_figures.crossing([1.7, 1.8, 1.9], [100e3, 120e3, 137.9e3])
    assert 'never crosses' in str(error.value)


# Rising or falling between the two grid points, by hand: 1.7 + 0.1 x 18 / 20 and 1.7 + 0.1 x 2 / 20
@pytest.mark.parametrize('edges, expected', [((120e3, 140e3), 1.79), ((140e3, 120e3), 1.71)])
def test_crossing_in_both_directions(edges, expected):
    assert lpf_figures.crossing([1.7, 1.8], list(edges)) == pytest.approx(expected, abs=1e-9)


def write_decay(folder, taus, growth=None, seed=0.01, end=100e-6):
    time = numpy.linspace(0, end, 2001)
    columns = [seed * numpy.exp(-time / tau) for tau in taus]
    if growth is not None:
        columns[growth] = seed * numpy.exp(time / 40e-6)
    numpy.savetxt(folder / 'lpf_decay.txt', numpy.column_stack([time] + columns + [numpy.full_like(time, seed)]))


# By hand: the slowest node at 5 us reaches 1 % of its seed at 5 us x ln 100 = 23.03 us, whichever node it is
@pytest.mark.parametrize('taus', [(5e-6, 2e-6, 1e-6), (1e-6, 2e-6, 5e-6)])
def test_decay_takes_the_slowest_node(tmp_path, taus):
    write_decay(tmp_path, taus)
    figures = dict(lpf_figures.decay_figures(tmp_path))
    print(f'lpf_figures: {figures}')
    assert figures['decay_us'] == pytest.approx(5 * math.log(100), abs=0.06)
    assert figures['grows'] == 0


@pytest.mark.parametrize('growth', [0, 2])
def test_a_growing_node_fails(tmp_path, growth):
    write_decay(tmp_path, (2e-6, 2e-6, 2e-6), growth=growth)
    assert dict(lpf_figures.decay_figures(tmp_path))['grows'] == 1


# Just past the limit: a node that has not come within 1 % by the end of the run
def test_a_node_still_outside_one_percent_at_the_end_fails(tmp_path):
    write_decay(tmp_path, (2e-6, 100e-6 / math.log(100) * 1.01, 2e-6))
    figures = dict(lpf_figures.decay_figures(tmp_path))
    assert figures['grows'] == 1


def test_a_node_just_inside_one_percent_at_the_end_passes(tmp_path):
    write_decay(tmp_path, (2e-6, 100e-6 / math.log(100) * 0.97, 2e-6))
    figures = dict(lpf_figures.decay_figures(tmp_path))
    assert figures['grows'] == 0 and figures['decay_us'] < 100


def test_decay_with_a_changing_seed_column_fails(tmp_path):
    write_decay(tmp_path, (2e-6, 2e-6, 2e-6))
    path = tmp_path / 'lpf_decay.txt'
    lines = path.read_text().splitlines()
    lines[5] = ' '.join(lines[5].split()[:4] + ['2.0e-02'])
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(lpf_figures.FiguresError):
        lpf_figures.decay_figures(tmp_path)


def test_figures_script_without_a_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / 'benches' / 'lpf_figures.py'), 'ac', '/nonexistent/run'],
                            capture_output=True, text=True)
    assert result.returncode == 1 and not result.stdout


# Runner of the benches on the extracted integrator -------------------------------

def test_runner_writes_the_deck_from_its_parts():
    text = lpf_extracted.deck('lpf_ac', CASES / 'header.spice', CASES / 'cells.spice')
    lines = text.splitlines()
    assert lines[1] == f'.include {CASES / "header.spice"}' and lines[2] == f'.include {CASES / "cells.spice"}'
    assert sum(line.startswith('.subckt') for line in lines) == 1
    assert '.subckt elliptic_lpf inp inn outp outn vc vdd vss' in lines
    assert not any(line.startswith('.lib') for line in lines)
    assert '.param vc=1.8' in lines and not any('vdd=3.3' in line for line in lines if line.startswith('.param'))
    assert lines[-1] == '.end'


def test_runner_keeps_parameters_the_header_does_not_set():
    body = lpf_extracted.bench_body('.param vdd=3.3 vc=1.8 ic1p=0\n.control\nop\n.endc\nxdut a b c d e f g elliptic_lpf\n',
                                    {'vdd'}, 'text')
    assert body[0] == '.param vc=1.8 ic1p=0'


@pytest.mark.parametrize('damage', ['no_control', 'no_dut'])
def test_runner_refuses_a_deck_without_its_parts(damage):
    text = '.control\nop\n.endc\nxdut a b c d e f g elliptic_lpf\n'
    text = text.replace('.control\n', '') if damage == 'no_control' else text.replace('xdut', 'xother')
    with pytest.raises(lpf_extracted.RunError):
        lpf_extracted.bench_body(text, set(), 'text')


def test_runner_refuses_a_netlist_without_the_integrator(tmp_path):
    (tmp_path / 'cells.spice').write_text('* nothing\n')
    with pytest.raises(lpf_extracted.RunError) as error:
        lpf_extracted.deck('lpf_ac', CASES / 'header.spice', tmp_path / 'cells.spice')
    assert 'gmc_integrator' in str(error.value)


def test_runner_outside_the_sign_off_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith('SIGNOFF_')}
    result = subprocess.run([sys.executable, str(ROOT / 'benches' / 'lpf_extracted.py'), 'lpf_ac'],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 1 and 'SIGNOFF_DIR' in result.stderr


# Rows judged on the extracted integrator ---------------------------------------

import lpf_report  # noqa: E402


def measured_figures(fc_low=80.0, fc_high=200.0):
    corner = {'lpf_ac': {'ripple_db': 0.86, 'gdd_us': 3.1}, 'lpf_tune': {'fc_low_khz': fc_low, 'fc_high_khz': fc_high},
              'lpf_decay': {'grows': 0}}
    return {bench: {place: dict(corner[bench]) for place in lpf_report.CORNERS} for bench in corner}


ROWS = [{'name': 'cutoff_low', 'figure': 'lpf_tune.fc_low_khz', 'max': 126, 'unit': 'kHz'},
        {'name': 'cutoff_high', 'figure': 'lpf_tune.fc_high_khz', 'min': 164, 'unit': 'kHz'}]


def test_rows_met_inside_their_limits():
    lines, unlisted = lpf_report.judge(ROWS, measured_figures(), {})
    assert unlisted == [] and len(lines) == 10 and all(line.endswith(' met') for line in lines)


# Just past each limit, at one corner, with and without a pending row
@pytest.mark.parametrize('row, low, high', [('cutoff_low', 126.01, 200.0), ('cutoff_high', 80.0, 163.99)])
def test_a_row_just_past_its_limit_is_missed(row, low, high):
    figures = measured_figures()
    figures['lpf_tune']['ff_cold'] = {'fc_low_khz': low, 'fc_high_khz': high}
    _, unlisted = lpf_report.judge(ROWS, figures, {})
    assert unlisted == [f'{row} at ff_cold']
    lines, unlisted = lpf_report.judge(ROWS, figures, {(row, 'ff_cold'): 'listed'})
    assert unlisted == [] and any(line.startswith(f'{row} ff_cold') and 'MISSED, listed' in line for line in lines)


def test_a_row_without_its_figure_fails():
    figures = measured_figures()
    del figures['lpf_tune']['sf']['fc_high_khz']
    with pytest.raises(lpf_report.ReportError):
        lpf_report.judge(ROWS, figures, {})


def test_a_row_of_a_bench_not_built_is_printed_as_not_measured():
    lines, unlisted = lpf_report.judge([{'name': 'filter_later', 'figure': 'lpf_later.vn_nv', 'max': 100}],
                                       measured_figures(), {})
    assert lines == ['filter_later: not measured here, no bench lpf_later yet'] and unlisted == []


@pytest.mark.parametrize('damage', ['missing', 'missing_corner', 'garbled', 'empty'])
def test_runs_that_cannot_be_read_fail(tmp_path, damage):
    for bench in lpf_report.BENCHES:
        for corner in lpf_report.CORNERS:
            if damage == 'missing_corner' and bench == 'lpf_tune' and corner == 'fs':
                continue
            if damage == 'missing' and bench == 'lpf_decay':
                continue
            where = tmp_path / bench / 'spec' / f'{bench}_x' / corner
            where.mkdir(parents=True)
            text = 'x = 1\n'
            if damage == 'garbled' and bench == 'lpf_ac' and corner == 'tt':
                text = 'x = one\n'
            if damage == 'empty' and bench == 'lpf_noise' and corner == 'sf':
                text = ''
            (where / 'command.log').write_text(text)
    with pytest.raises(lpf_report.ReportError) as error:
        lpf_report.read_runs(tmp_path)
    print(f'lpf_report: {error.value}')


# The prediction of sizing/sfg.py against the transistor-level filter ---------------

def extracted_runs():
    folder = ROOT / 'build' / 'lpf'
    if not (folder / 'lpf_ac.txt').is_file():
        raise AssertionError(f'no {folder}/lpf_ac.txt: run make lpf-extracted')
    return lpf_report.read_runs(folder)


# The edge within 1 % and the ripple within 0.05 dB, at tt and V_C = 1.8 V, on the extracted integrator
def test_prediction_meets_the_extracted_filter():
    measured = extracted_runs()['lpf_ac']['tt']
    edge, ripple, _, _ = lpf_report.read_predicted()[('tt', '1.8')]
    print(f'lpf: edge {measured["fc_khz"]:.2f} kHz against {edge:.2f} kHz predicted, '
          f'ripple {measured["ripple_db"]:.4f} dB against {ripple:.3f} dB')
    assert abs(measured['fc_khz'] / edge - 1) <= 0.01
    assert abs(measured['ripple_db'] - ripple) <= 0.05


def test_committed_bench_figures_equal_the_build():
    built = ROOT / 'build' / 'doc' / 'elliptic_lpf_bench_figures.rst'
    if not built.is_file():
        raise AssertionError(f'no {built}: run make lpf-extracted')
    committed = ROOT / 'doc' / 'elliptic_lpf_bench_figures.rst'
    assert committed.read_text() == built.read_text(), 'doc/elliptic_lpf_bench_figures.rst is stale: run make lpf-doc'


# The own check's exit status: 1 with its message on growth, 0 on a decay
@pytest.mark.parametrize('growth, status', [(None, 0), (1, 1)])
def test_fail_on_growth_sets_the_exit_status(tmp_path, growth, status):
    write_decay(tmp_path, (2e-6, 2e-6, 2e-6), growth=growth)
    result = subprocess.run([sys.executable, str(ROOT / 'benches' / 'lpf_figures.py'), 'decay', str(tmp_path),
                             '--fail-on-growth'], capture_output=True, text=True)
    assert result.returncode == status
    assert ('a node of the filter grows' in result.stderr) == bool(status)


# Noise by hand -------------------------------------------------------------------

def figures_of_log(path):
    if not path.is_file():
        raise AssertionError(f'no {path}: run make lpf-extracted')
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(' = ')
        found[name] = float(value)
    return found


def integrator_noise_at_tt():
    path = ROOT / 'build' / 'signoff' / 'olive_ladder' / 'spec' / 'values.csv'
    if not path.is_file():
        raise AssertionError(f'no {path}: run make signoff')
    for line in path.read_text().splitlines():
        fields = line.split(',')
        if fields[:2] == ['input_noise', 'tt']:
            return float(fields[2]) * 1e-9
    raise AssertionError(f'{path} has no input_noise at tt')


# Each instance puts its noise current g_m v_n into its output node; a current at node k reaches the output
# through Z_k, and the input through 2 g_m Z_n1, so each instance adds v_n |Z_k| / (2 |Z_n1|) at the input.
# The eight instances' v_n is the integrator's own input noise at tt from the sign-off run.
def test_filter_noise_by_hand_from_the_instances():
    measured = figures_of_log(ROOT / 'build' / 'lpf' / 'lpf_noise' / 'spec' / 'lpf_noise_x' / 'tt' / 'command.log')
    cell = sfg.read_cell(ROOT / 'sizing' / 'filter_cell.toml')
    design = sfg.draw(sfg.fit(VALUES, cell), sfg.read_kit())
    figures = sfg.figures_of(cell, 'tt', '1.8')
    frequency = numpy.array([100e3])
    z1 = abs(sfg.transimpedance(frequency, design, figures, 'n1')[0])
    shares = {node: abs(sfg.transimpedance(frequency, design, figures, node)[0]) / (2 * z1)
              for node in sfg.NODES}
    vn = integrator_noise_at_tt()
    count = {'n1': 4, 'nl': 2, 'n3': 2}
    hand = vn * sum(count[node] * shares[node] ** 2 for node in sfg.NODES) ** 0.5
    print(f'lpf noise: {measured["vn_nv"]:.1f} nV/rtHz from the bench, {hand * 1e9:.1f} by hand '
          f'(instance {vn * 1e9:.1f}, shares n1 {shares["n1"]:.3f}, nl {shares["nl"]:.3f}, n3 {shares["n3"]:.3f})')
    assert measured['vn_nv'] == pytest.approx(hand * 1e9, rel=0.15)
    assert measured['vn_xin1_nv'] == pytest.approx(vn * 1e9 * shares['n1'], rel=0.15)
    assert measured['vn_x1l_nv'] == pytest.approx(vn * 1e9 * shares['nl'], rel=0.15)


# THD, headroom and mismatch tables --------------------------------------------------

import lpf_extra  # noqa: E402

THD_LOG = {'thd_pct': 0.17, 'thd_half_pct': 0.04, 'out_pp_v': 0.74, 'headroom_mv': 400, 'n1_min_v': 1.6,
           'n1_max_v': 1.9, 'nl_min_v': 1.48, 'nl_max_v': 2.15, 'out_min_v': 1.52, 'out_max_v': 1.89,
           'n1_floor_v': 1.0, 'nl_floor_v': 1.0, 'out_floor_v': 1.0}


def write_thd_run(folder, name, figures):
    where = folder / 'spec' / 'lpf_thd' / name
    where.mkdir(parents=True)
    (where / 'run.log').write_text(''.join(f'{key} = {value:e}\n' for key, value in figures.items()))


# Third-order distortion: halving the level must cut the THD by about four times, at tt on the schematic
def test_thd_falls_about_four_times_at_half_the_level():
    runs = lpf_extra.thd_runs(ROOT / 'build' / 'lpf_thd_tt' / 'runs')
    figures = runs[('tt', '1.8')]
    ratio = figures['thd_pct'] / figures['thd_half_pct']
    print(f'lpf thd: {figures["thd_pct"]:.4f} % at 0.8 Vpp, {figures["thd_half_pct"]:.4f} % at 0.4 Vpp, ratio {ratio:.2f}')
    assert 3 <= ratio <= 5


# The least headroom, whichever node and run holds it
@pytest.mark.parametrize('low', ['n1', 'out'])
def test_least_headroom_in_both_orders(tmp_path, low):
    write_thd_run(tmp_path, 'tt_vc_1.8', THD_LOG)
    write_thd_run(tmp_path, 'ss_hot_vc_2.2', dict(THD_LOG, **{f'{low}_min_v': 1.05}))
    margin, node, corner, control = lpf_extra.least_headroom(lpf_extra.thd_runs(tmp_path))
    assert (round(margin), corner, control) == (50, 'ss_hot', '2.2')
    assert node == {'n1': 'n1', 'out': 'output'}[low]


@pytest.mark.parametrize('damage', ['missing_figure', 'unknown_folder', 'none'])
def test_thd_runs_that_cannot_be_read_fail(tmp_path, damage):
    if damage == 'missing_figure':
        write_thd_run(tmp_path, 'tt_vc_1.8', {key: value for key, value in THD_LOG.items() if key != 'nl_floor_v'})
    elif damage == 'unknown_folder':
        write_thd_run(tmp_path, 'nokit_vc_1.8', THD_LOG)
    with pytest.raises(lpf_extra.ExtraError):
        lpf_extra.thd_runs(tmp_path)


def test_mc_spread_against_numpy():
    values = [0.86, 0.87, 0.85, 0.9, 0.84]
    mean, sigma = lpf_extra.spread(values)
    assert mean == pytest.approx(numpy.mean(values)) and sigma == pytest.approx(numpy.std(values, ddof=1))


def test_mc_with_one_sample_fails(tmp_path):
    where = tmp_path / 'spec' / 'lpf_ac_x' / 'tt_sample_1'
    where.mkdir(parents=True)
    (where / 'command.log').write_text('ripple_db = 0.86\nfc_khz = 138\nvout_off_mv = 1\n')
    with pytest.raises(lpf_extra.ExtraError):
        lpf_extra.mc_runs(tmp_path)


# Noise by instance -----------------------------------------------------------------

import noise_groups  # noqa: E402


@pytest.mark.parametrize('path, instance', [(['xdut', 'xin1', 'xm1a1'], 'xin1'), (['xdut', 'xt3', 'x0'], 'xt3'),
                                            (['xdut', 'xrn1p1'], 'rppd'), (['xdut', 'xq9', 'xm1a1'], 'other'),
                                            (['xother', 'xin1', 'xm1a1'], 'other')])
def test_instance_of_a_device(path, instance):
    assert noise_groups.instance_of(path) == instance


# By hand: 3 and 4 nV at the output from two devices of xin1 make 5 nV, referred through inoise/onoise = 2
def test_noise_summed_by_instance_by_hand():
    vectors = [('inoise_spectrum', 2 * 13e-9), ('onoise_spectrum', 13e-9),
               ('onoise_n.xdut.xin1.xm1a1.nsg13_hv_nmos', 3e-9), ('onoise_n.xdut.xin1.xm2a1.nsg13_hv_nmos', 4e-9),
               ('onoise_n.xdut.xt3.xm1a1.nsg13_hv_nmos', 12e-9)]
    referred, total = noise_groups.groups(vectors, by_instance=True)
    assert referred['xin1'] == pytest.approx(10e-9) and referred['xt3'] == pytest.approx(24e-9)
    assert total == pytest.approx(26e-9)


def test_noise_by_instance_that_does_not_add_up_fails():
    vectors = [('inoise_spectrum', 1e-9), ('onoise_spectrum', 13e-9), ('onoise_n.xdut.xin1.xm1a1.nsg13_hv_nmos', 3e-9)]
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.groups(vectors, by_instance=True)
