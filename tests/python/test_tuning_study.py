# Tuning study of the filter

import os
import subprocess
import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'sizing'))
import moscap  # noqa: E402
import tuning_study  # noqa: E402

CELL = ROOT / 'sizing' / 'filter_cell.toml'
TABLES = ROOT / 'sizing' / 'elliptic_lpf.tables'
MOSCAP = ROOT / 'sizing' / 'moscap.toml'
RUNS = ROOT / 'sizing' / 'tuning_runs'
ARGUMENTS = ['--cell', str(CELL), '--tables', str(TABLES), '--moscap', str(MOSCAP)]


@pytest.fixture(scope='module')
def study():
    return tuning_study.study_of(CELL, TABLES, MOSCAP)


@pytest.fixture(scope='module')
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp('tuning')
    print('tuning_study: a fresh run of the study and the check tables')
    status = tuning_study.main(['tuning_study.py', *ARGUMENTS, '--doc', str(folder / 'figures.rst'),
                                '--variant', str(folder / 'variant'), '--check', str(RUNS),
                                '--check-doc', str(folder / 'check.rst')])
    assert status == 0
    return folder


# Gate capacitance table -------------------------------------------------------------

def test_committed_moscap_equals_a_fresh_run(tmp_path):
    out = tmp_path / 'moscap.toml'
    status = moscap.main(['moscap.py', '--cell', str(CELL), '--work', str(tmp_path / 'work'), '--out', str(out)])
    assert status == 0
    assert MOSCAP.read_text() == out.read_text(), 'sizing/moscap.toml is stale: run make moscap'


# By hand: eps_ox W L / tox, with tox = 7.4256 nm times the corner's toxo of cornerMOShv.lib. In
# inversion the gate holds 88 % to 98 % of it (poly depletion and the inversion layer's own capacitance).
def test_gate_capacitance_in_inversion_against_the_oxide_by_hand():
    table = moscap.read(MOSCAP)
    toxo = {'tt': 1.0, 'ss_hot': 1.04, 'ff_cold': 0.96, 'sf': 1.02, 'fs': 0.98}
    for corner, factor in toxo.items():
        oxide = 3.9 * 8.854e-12 * 10e-6 * 10e-6 / (7.4256e-9 * factor)
        found = table[corner][1][0]
        print(f'moscap: {corner} {found * 1e15:.1f} fF against {oxide * 1e15:.1f} fF of oxide, '
              f'{found / oxide:.3f}')
        assert 0.88 <= found / oxide <= 0.98
    spread = table['ff_cold'][1][0] / table['ss_hot'][1][0]
    assert spread == pytest.approx(1.04 / 0.96, rel=0.02)


# A corner library that the kit lacks makes ngspice fail, and the run with it
def test_failed_gate_run_fails(tmp_path):
    with pytest.raises(moscap.MoscapError) as error:
        moscap.run('tt', 'no_such_process', 27.0, 1.77, tmp_path)
    print(f'moscap: {error.value}')


@pytest.mark.parametrize('damage', ['short', 'negative', 'no corner', 'falling bias', 'missing'])
def test_garbled_moscap_table_fails(tmp_path, damage):
    text = MOSCAP.read_text()
    path = tmp_path / 'moscap.toml'
    if damage == 'short':
        text = text.replace('c_ff = [434.216, ', 'c_ff = [', 1)
    elif damage == 'negative':
        text = text.replace('c_ff = [434.216, ', 'c_ff = [-434.216, ', 1)
    elif damage == 'no corner':
        text = text.replace('[ff_cold]', '[ff_warm]')
    elif damage == 'falling bias':
        text = text.replace('vb_v = [0.0, 0.02, ', 'vb_v = [0.02, 0.0, ', 1)
    if damage != 'missing':
        assert text != MOSCAP.read_text()
        path.write_text(text)
    with pytest.raises(moscap.MoscapError) as error:
        moscap.read(path)
    print(f'moscap: {error.value}')


# Study ----------------------------------------------------------------------------------

def test_committed_figures_equal_a_fresh_run(fresh):
    committed = (ROOT / 'doc' / 'filter_tuning_figures.rst').read_text()
    assert committed == (fresh / 'figures.rst').read_text(), \
        'doc/filter_tuning_figures.rst is stale: run make tuning-study and make tuning-doc'


def test_committed_check_equals_the_committed_runs(fresh):
    committed = (ROOT / 'doc' / 'filter_tuning_check.rst').read_text()
    assert committed == (fresh / 'check.rst').read_text(), \
        'doc/filter_tuning_check.rst is stale: run make tuning-check and make tuning-doc'


# By hand from sizing/filter_cell.toml and the predicted edges of sizing/elliptic_lpf.tables
def test_requirement_split_by_hand(study):
    found = tuning_study.requirement(study)
    hand = {'need': 164 / 126, 'now': 133.88 / 126.72, 'tuning': 133.88 / 52.36, 'spread': 126.72 / 52.36,
            'gm_spread': 16.266 / 8.0132}
    hand['capacitance'] = hand['gm_spread'] / hand['spread']
    hand['capacitance_needed'] = hand['need'] * hand['gm_spread'] / hand['tuning']
    for name, value in hand.items():
        print(f'tuning_study: {name} {found[name]:.5f}, by hand {value:.5f}')
        assert found[name] == pytest.approx(value, rel=1e-9)
    assert hand['need'] == pytest.approx(1.3016, abs=1e-4) and hand['now'] == pytest.approx(1.0565, abs=1e-4)
    assert hand['capacitance_needed'] == pytest.approx(1.0333, abs=1e-4)


# The variants' path with the committed MIM at scale 1 is sizing/sfg.py's prediction
def test_committed_design_through_the_variant_path(study):
    variant = tuning_study.Variant('committed', mim=1.0)
    for (corner, control), expected in study['tables']['predicted'].items():
        found = tuning_study.measure(study, variant, 1.0, corner, control)
        assert found['edge_hz'] / 1e3 == pytest.approx(expected['edge_hz'] / 1e3, abs=0.006)
        assert found['ripple_db'] == pytest.approx(expected['ripple_db'], abs=6e-4)
        assert found['gdd_us'] == pytest.approx(expected['gdd_us'], abs=6e-3)


# By hand: 0.9 x 34.2703 pF of c_n1, times the unit's capacitance at the corner and bias over that at
# tt (sizing/moscap.toml), and the rppd of r_n1 over 0.9
def test_variant_capacitance_by_hand(study):
    inversion = tuning_study.Variant('inversion', inversion=1.0)
    design = tuning_study.variant_design(study, inversion, 0.9, 'ff_cold', '1.4')
    assert design['mim']['n1'] == pytest.approx(0.9 * 34.2703e-12 * 454.606 / 434.216, rel=1e-5)
    assert design['rppd']['n1'] == pytest.approx(475.7 / 0.9, rel=1e-9)
    tracking = tuning_study.Variant('tracking', tracking=1.0, divider=0.5)
    design = tuning_study.variant_design(study, tracking, 0.9, 'ss_hot', '2.2')
    assert design['mim']['n1'] == pytest.approx(0.9 * 34.2703e-12 * 99.159 / 323.206, rel=1e-5)


def test_margins_just_past_each_row(study):
    low, high = tuning_study.margins(study, (126e3 * 1.001, 164e3 * 0.999))
    assert low == pytest.approx(1 / 1.001) and high == pytest.approx(0.999)
    base = {'ripple': (1.0, 'tt'), 'gdd': (15.0, 'tt')}
    assert tuning_study.verdict(study, dict(base, margins=(1.0, 1.0))) == (True, True)
    assert tuning_study.verdict(study, dict(base, margins=(1.0, 0.9999)))[0] is False
    assert tuning_study.verdict(study, dict(base, margins=(0.9999, 1.2)))[0] is False
    assert tuning_study.verdict(study, dict(base, margins=(1, 1), ripple=(1.0001, 'tt')))[1] is False
    assert tuning_study.verdict(study, dict(base, margins=(1, 1), gdd=(15.001, 'tt')))[1] is False


@pytest.mark.parametrize('order', [('tt', 'ff_cold'), ('ff_cold', 'tt')])
def test_worst_picks_in_both_orders(order):
    values = {'tt': {'ripple_db': 0.8}, 'ff_cold': {'ripple_db': 0.9}}
    points = {corner: values[corner] for corner in order}
    assert tuning_study.worst(points, 'ripple_db', max) == (0.9, 'ff_cold')
    assert tuning_study.worst(points, 'ripple_db', min) == (0.8, 'tt')


def test_gate_outside_its_table_and_bad_parts_fail(study):
    with pytest.raises(tuning_study.StudyError):
        study['gate']('tt', 1.6)
    with pytest.raises(tuning_study.StudyError):
        tuning_study.Variant('half', mim=0.5, inversion=0.4)
    with pytest.raises(tuning_study.StudyError):
        tuning_study.Variant('no divider', mim=0.5, tracking=0.5)


@pytest.mark.parametrize('damage', ['garbled', 'no c_nl', 'missing'])
def test_garbled_tables_fail(tmp_path, damage):
    text = TABLES.read_text()
    path = tmp_path / 'elliptic_lpf.tables'
    if damage == 'garbled':
        text = text.replace('ff_cold  1.4  126.72', 'ff_cold  1.4  126,72')
    elif damage == 'no c_nl':
        text = '\n'.join(line for line in text.splitlines() if not line.startswith('c_nl'))
    if damage != 'missing':
        assert text != TABLES.read_text()
        path.write_text(text)
    with pytest.raises(tuning_study.StudyError) as error:
        tuning_study.read_tables(path)
    print(f'tuning_study: {error.value}')


# Transistor-level check -------------------------------------------------------------------

# A second simulation of attempt 2 as drawn: the edge of each row with the extracted integrator within
# 1 % of the prediction, and the variant over the committed filter on the schematic within 1 %
def test_transistor_level_check_agrees_with_the_prediction(study, fresh):
    check = tuning_study.read_check(RUNS)
    result = tuning_study.run_study(study)
    predicted = result['drawn_found']['points']
    committed = study['tables']['predicted']
    for corner, control, figure in (('ff_cold', '1.4', 'fc_1v4_khz'), ('ss_hot', '2.2', 'fc_2v2_khz')):
        extracted = check[f'inversion_lpf_tune_x_{corner}.txt'][corner][figure]
        expected = predicted[(corner, control)]['edge_hz'] / 1e3
        print(f'tuning_study: {corner} at {control} V, {extracted:.2f} kHz extracted against {expected:.2f} kHz')
        assert extracted == pytest.approx(expected, rel=0.01)
        ratio = check['inversion_lpf_tune.txt'][corner][figure] / check['committed_lpf_tune.txt'][corner][figure]
        assert ratio == pytest.approx(expected * 1e3 / committed[(corner, control)]['edge_hz'], rel=0.01)


@pytest.mark.parametrize('damage', ['missing', 'no ff_cold', 'garbled'])
def test_damaged_check_runs_fail(tmp_path, damage):
    for path in RUNS.iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    target = tmp_path / 'inversion_lpf_ac.txt'
    if damage == 'missing':
        target.unlink()
    elif damage == 'no ff_cold':
        target.write_text('\n'.join(line for line in target.read_text().splitlines()
                                    if not line.startswith('lpf_ac ff_cold')))
    else:
        target.write_text(target.read_text().replace('ripple_db=', 'ripple_db=x', 1))
    with pytest.raises(tuning_study.StudyError) as error:
        tuning_study.read_check(tmp_path)
    print(f'tuning_study: {error.value}')


def test_extracted_grid_without_its_table_fails(tmp_path):
    path = tmp_path / 'figures.rst'
    path.write_text('.. list-table::\n   :header-rows: 1\n\n   * - corner\n     - edge\n')
    with pytest.raises(tuning_study.StudyError):
        tuning_study.read_extracted_grid(path)
    grid = tuning_study.read_extracted_grid()
    assert grid['ff_cold']['1.4'] == 126.65 and grid['ss_hot']['2.2'] == 134.03


# The variant's schematic holds every drawn MOS unit and no MIM on a grounded node
def test_variant_schematic_holds_the_drawn_units(fresh):
    text = (fresh / 'variant' / 'elliptic_lpf.sch').read_text()
    result_units = text.count('{sg13g2_pr/sg13_hv_nmos.sym}')
    tables = tuning_study.read_tables(TABLES)
    assert result_units > 0 and result_units % 2 == 0
    assert text.count('{sg13g2_pr/cap_cmim.sym}') % 2 == 0
    assert 'name=CN1P1' not in text and 'name=CC2P1' in text
    assert 'name=MN1P1' in text and 'name=MN3N1' in text
    assert len(tables['arrays']) == 4


def test_extracted_wrapper_needs_the_signoff_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith('SIGNOFF_')}
    result = subprocess.run([sys.executable, str(ROOT / 'sizing' / 'tuning_extracted.py'), 'lpf_tune',
                             'build/schematic/elliptic_lpf.spice'], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 1 and 'SIGNOFF_DIR' in result.stderr
    result = subprocess.run([sys.executable, str(ROOT / 'sizing' / 'tuning_extracted.py'), 'lpf_tune',
                             'build/no_such_filter.spice'], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 1 and 'no_such_filter' in result.stderr
