# mc_report: statistics and checks of the Monte Carlo report

import math
import shutil
import sys

import numpy
import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import mc_report as mc  # noqa: E402

SIZING = ROOT / 'doc' / 'sizing.rst'
GUIDE = ROOT / 'doc' / 'gmc_integrator_figures.rst'
LIMITS = ROOT / 'signoff' / 'olive_ladder.limits.toml'

# Mean 0 and sample sigma 1 exactly
UNIT = [value / math.sqrt(4 / 3) for value in (-1.0, -1.0, 1.0, 1.0)]


def write_run(folder, seed, figures):
    folder.mkdir(parents=True)
    (folder / 'run.sp').write_text(f'* run at tt, 3.3 V, 27 C\n.option seed={seed} \n.end\n')
    lines = [f'{name} = {value:.10e}' for name, value in figures.items()]
    (folder / 'run.log').write_text('\nNo. of Data Rows : 1\n' + '\n'.join(lines) + '\nNote: done\n')


def write_bench(out, bench, count, values):
    """Run folders of one bench; values maps (place, figure) to one number a sample, every other figure is 1."""
    folder = out / 'spec' / bench
    for place in mc.PLACES[bench]:
        write_run(folder / place, 1, {name: 1.0 for name in mc.FIGURES[bench]})
        for sample in range(1, count + 1):
            figures = {name: values.get((place, name), [1.0] * count)[sample - 1] for name in mc.FIGURES[bench]}
            write_run(folder / f'{place}_sample_{sample}', sample, figures)
    return out


def gm_for(gain_db):
    """g_m in uS that gives gain_db as g_m / (2 g_out) with g_out = 100 nS."""
    return 2 * 100e-9 * 10 ** (gain_db / 20) * 1e6


def sample_set(tmp_path, count, gout=None, vos=None, gain=None, tune_up=None, nulled=None, gm=None):
    """All five benches with count samples; gout is g_out at V_C = 1.4 V, the other V_C sit at 100 nS.

    Unless gm is given, g_m of every sample matches its nulled gain, so that the hand check holds anywhere."""
    gout = gout or [50.0] * count
    vos = vos or [float(k) for k in range(count)]
    nulled = nulled or [40.0] * count
    values = {
        'gout': {('tt_vc_1.4', 'gout_ns'): gout,
                 ('tt_vc_1.8', 'gout_ns'): [100.0] * count, ('tt_vc_2.2', 'gout_ns'): [100.0] * count},
        'offset': {('tt', 'vos_mv'): vos},
        'ac': {('tt', 'dc_gain_db'): gain or [47.0] * count},
        'ac_nulled': {('tt', 'dc_gain_db'): nulled, ('tt', 'vos_mv'): vos},
        'tune': {('tt', 'tune_up_pct'): tune_up or [40.0] * count,
                 ('tt', 'gm_us'): gm or [gm_for(value) for value in nulled]},
    }
    return {bench: write_bench(tmp_path / bench, bench, count, values[bench]) for bench in mc.PLACES}


def arguments(tmp_path, outs, count, pending=''):
    (tmp_path / 'pending').write_text(pending)
    words = ['mc_report.py', '--samples', str(count), '--doc', str(tmp_path / 'mc.rst'),
             '--sizing', str(SIZING), '--figures', str(GUIDE), '--limits', str(LIMITS),
             '--pending', str(tmp_path / 'pending')]
    for bench, out in outs.items():
        words += [f'--{bench}', str(out)]
    return words


def analysed(outs, count):
    data = {bench: mc.read_bench(out, bench, count) for bench, out in outs.items()}
    return mc.analyse(data, count, SIZING, GUIDE, mc.lower_limits(LIMITS))


def test_hand_mean_sigma(tmp_path):
    # Deviations from 5 square to 9+1+1+1+0+0+4+16 = 32, over n - 1 = 7
    result = analysed(sample_set(tmp_path, 8, gout=[2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]), 8)
    row = result['gout']['1.4']
    assert row['mean'] == pytest.approx(5.0, rel=1e-12)
    assert row['sigma'] == pytest.approx(2.138089935, rel=1e-9)
    assert row['margin'] == pytest.approx(5.0 - 3 * 2.138089935, rel=1e-9)
    assert row['count'] == 8


def test_sigma_against_numpy():
    values = list(numpy.random.default_rng(7).normal(30.0, 6.0, 500))
    _, sigma = mc.mean_sigma(values)
    assert sigma == pytest.approx(numpy.std(values, ddof=1), rel=1e-12)


@pytest.mark.parametrize('mean, status', [(2.999, 1), (3.001, 0)], ids=['just_below', 'just_above'])
def test_three_sigma_margin(tmp_path, capsys, mean, status):
    outs = sample_set(tmp_path, 4, gout=[mean + value for value in UNIT])
    assert mc.main(arguments(tmp_path, outs, 4)) == status
    printed = capsys.readouterr().out
    assert f'mean - 3 sigma {mean - 3:.3g} nS' in printed
    assert (tmp_path / 'mc.rst').is_file()


@pytest.mark.parametrize('first, second', [(3.0, 5.0), (5.0, 3.0)])
def test_worst_in_both_orders(tmp_path, first, second):
    series = [first, second, 4.0]
    result = analysed(sample_set(tmp_path, 3, gout=series, gain=series, tune_up=series), 3)
    smallest = 1 if first < second else 2
    for row in (result['gout']['1.4'], result['others']['dc_gain_db'], result['others']['tune_up_pct']):
        assert (row['worst'], row['sample']) == (3.0, smallest)


def test_interval_by_hand():
    # chi2 quantiles of 9 degrees of freedom from the table: 19.023 at 0.975 and 2.700 at 0.025
    low, high = mc.sigma_interval(1.0, 10)
    assert low == pytest.approx(math.sqrt(9 / 19.023), rel=1e-4)
    assert high == pytest.approx(math.sqrt(9 / 2.700), rel=1e-4)


def test_failure_bound():
    assert mc.failure_bound(0, 500) == pytest.approx(0.005974, rel=1e-3)
    assert mc.failure_bound(0, 40) == pytest.approx(0.0722, rel=1e-3)
    assert mc.failure_bound(1, 500) > mc.failure_bound(0, 500)


def test_failures_counted_once_a_die(tmp_path):
    outs = sample_set(tmp_path, 4, gout=[-1.0, 20.0, 0.0, 30.0])
    result = analysed(outs, 4)
    assert result['failed'] == [1, 3] and result['gout']['1.4']['failures'] == 2


def damage_missing_log(folder):
    (folder / 'run.log').unlink()


def damage_garbled(folder):
    (folder / 'run.log').write_text('gout_ns = 1.2.3\ngout_self_cm_ns = 4\n')


def damage_nan(folder):
    (folder / 'run.log').write_text('gout_ns = nan\ngout_self_cm_ns = 4\n')


def damage_missing_figure(folder):
    (folder / 'run.log').write_text('gout_ns = 5\n')


def damage_figure_twice(folder):
    (folder / 'run.log').write_text('gout_ns = 5\ngout_ns = 5\ngout_self_cm_ns = 4\n')


def damage_ngspice_error(folder):
    with open(folder / 'run.log', 'a') as log:
        log.write('Error: no such vector vx#branch\n')


def damage_wrong_seed(folder):
    (folder / 'run.sp').write_text('* run at tt, 3.3 V, 27 C\n.option seed=3 \n.end\n')


@pytest.mark.parametrize('damage, message', [
    (damage_missing_log, 'cannot read .*tt_vc_1.8_sample_2/run.log'),
    (damage_garbled, r'tt_vc_1.8_sample_2/run.log: gout_ns = .1\.2\.3. is not a number'),
    (damage_nan, r'tt_vc_1.8_sample_2/run.log: gout_ns = .nan. is not a number'),
    (damage_missing_figure, 'tt_vc_1.8_sample_2/run.log prints no gout_self_cm_ns'),
    (damage_figure_twice, 'tt_vc_1.8_sample_2/run.log prints gout_ns twice'),
    (damage_ngspice_error, 'tt_vc_1.8_sample_2/run.log holds an ngspice error'),
    (damage_wrong_seed, 'tt_vc_1.8_sample_2/run.sp has seed 3, expected 2'),
], ids=['missing_log', 'garbled', 'nan', 'missing_figure', 'figure_twice', 'ngspice_error', 'wrong_seed'])
def test_damaged_run_fails(tmp_path, damage, message):
    outs = sample_set(tmp_path, 3)
    damage(outs['gout'] / 'spec' / 'gout' / 'tt_vc_1.8_sample_2')
    with pytest.raises(mc.ReportError, match=message):
        mc.read_bench(outs['gout'], 'gout', 3)


def test_gmin_stepping_warning_passes(tmp_path):
    outs = sample_set(tmp_path, 3)
    log = outs['gout'] / 'spec' / 'gout' / 'tt_vc_1.4_sample_1' / 'run.log'
    log.write_text('Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n' + log.read_text())
    assert mc.read_bench(outs['gout'], 'gout', 3)['tt_vc_1.4'][1]['gout_ns'] == 50.0


def test_duplicated_sample_fails(tmp_path):
    outs = sample_set(tmp_path, 3)
    folder = outs['offset'] / 'spec' / 'offset'
    shutil.copytree(folder / 'tt_sample_2', folder / 'tt_sample_02')
    with pytest.raises(mc.ReportError, match='sample 2 of offset at tt appears twice'):
        mc.read_bench(outs['offset'], 'offset', 3)


@pytest.mark.parametrize('expected, message', [
    (4, r'holds 3 samples at tt, expected 4 \(missing sample 4\)'),
    (2, r'holds 3 samples at tt, expected 2 \(sample 3 beyond 2\)'),
], ids=['too_few', 'too_many'])
def test_sample_count_fails(tmp_path, expected, message):
    outs = sample_set(tmp_path, 3)
    with pytest.raises(mc.ReportError, match=str(outs['tune'] / 'spec' / 'tune') + ' ' + message):
        mc.read_bench(outs['tune'], 'tune', expected)


def test_missing_sample_fails(tmp_path):
    outs = sample_set(tmp_path, 3)
    shutil.rmtree(outs['ac'] / 'spec' / 'ac' / 'tt_sample_2')
    with pytest.raises(mc.ReportError, match=r'holds 2 samples at tt, expected 3 \(missing sample 2\)'):
        mc.read_bench(outs['ac'], 'ac', 3)


def test_absent_folder_names_the_command(tmp_path):
    with pytest.raises(mc.ReportError, match='no run folder .* run signoff sim signoff/olive_ladder.toml gout '
                                             '--corner tt --samples 500 --at vc=1.4,1.8,2.2 --out'):
        mc.read_bench(tmp_path / 'gout', 'gout', 500)


def test_command_fails_on_damage(tmp_path, capsys):
    outs = sample_set(tmp_path, 3)
    (outs['ac'] / 'spec' / 'ac' / 'tt_sample_3' / 'run.log').write_text('dc_gain_db = 47\n')
    assert mc.main(arguments(tmp_path, outs, 3)) == 1
    assert 'tt_sample_3/run.log prints no' in capsys.readouterr().err
    assert not (tmp_path / 'mc.rst').exists()


def test_report_says_how_it_is_made(tmp_path):
    outs = sample_set(tmp_path, 3)
    words = arguments(tmp_path, outs, 3)
    assert mc.main(words) == 0
    lines = (tmp_path / 'mc.rst').read_text().splitlines()
    assert lines[0].startswith('.. Generated by make mc')
    assert lines[1].endswith('mc_report.py ' + ' '.join(words[1:]))
    assert '``signoff sim signoff/olive_ladder.toml offset --corner tt --samples 3 --out ' in '\n'.join(lines)


def test_gain_below_limit_and_its_offset(tmp_path):
    outs = sample_set(tmp_path, 4, vos=[0.5, -3.0, 2.0, -1.0], gain=[47.0, 29.0, 48.0, 46.0])
    result = analysed(outs, 4)
    row = result['others']['dc_gain_db']
    assert (row['limit'], row['unit'], row['below']) == (30.0, 'dB', 1)
    assert result['weakest'] == {'sample': 2, 'vos_mv': -3.0, 'rank': 1,
                                 'sigmas': pytest.approx((42.5 - 29.0) / numpy.std([47, 29, 48, 46], ddof=1))}


def test_limits_absent_fails(tmp_path):
    limits = tmp_path / 'limits.toml'
    limits.write_text(LIMITS.read_text().replace('"ac.dc_gain_db"', '"ac.gain_db"'))
    with pytest.raises(mc.ReportError, match='0 rows with a min on ac.dc_gain_db'):
        mc.lower_limits(limits)


def test_reference_figures_of_the_guides():
    assert mc.sizing_offset(SIZING) > 0
    extracted, schematic, count = mc.figures_offset(GUIDE)
    assert extracted > 0 and schematic > 0 and count >= 2


SIZING_CASE = '''Budgets
-------

.. list-table::
   :header-rows: 1

   * - group
     - noise at 100 kHz (nV/rtHz)
     - offset sigma (mV)
   * - M1
     - 33.6
     - 0.62
   * - total
     - 78.3
     - 1.54
   * - target
     - 80
     - 3.0

Text after the table.
'''

GUIDE_CASE = '''.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_hot
     - schematic, worst
   * - offset_sigma (sigma, 40 samples, tt)
     - at most 4
     - mV
     - 1.34
     - 
     - 1.92 (tt, sigma of 40 samples)
'''


def test_reference_figures_by_hand(tmp_path):
    sizing, guide = tmp_path / 'sizing.rst', tmp_path / 'figures.rst'
    sizing.write_text(SIZING_CASE)
    guide.write_text(GUIDE_CASE)
    assert mc.sizing_offset(sizing) == 1.54
    assert mc.figures_offset(guide) == (1.34, 1.92, 40)


@pytest.mark.parametrize('text', [SIZING_CASE.replace('total', 'sum'), SIZING_CASE.replace('offset sigma', 'offset')],
                         ids=['no_total', 'no_column'])
def test_sizing_figure_absent_fails(tmp_path, text):
    sizing = tmp_path / 'sizing.rst'
    sizing.write_text(text)
    with pytest.raises(mc.ReportError, match='no total line'):
        mc.sizing_offset(sizing)


@pytest.mark.parametrize('text, message', [
    (GUIDE_CASE.replace('offset_sigma', 'input_noise'), 'no offset_sigma row'),
    (GUIDE_CASE.replace('schematic, worst', 'schematic'), 'no offset_sigma row'),
    (GUIDE_CASE.replace('1.34', 'n/a'), 'not a number'),
], ids=['no_row', 'no_column', 'not_a_number'])
def test_guide_figure_absent_fails(tmp_path, text, message):
    guide = tmp_path / 'figures.rst'
    guide.write_text(text)
    with pytest.raises(mc.ReportError, match=message):
        mc.figures_offset(guide)


# A deck that needs no kit, printing g_out = 50 nS through a 20 MOhm subcircuit
RERUN_DECK = '''* rerun case
.include cells.spice
v1 a 0 dc 1
xdut a 0 load
.control
set num_threads=1
op
let gout_ns = -i(v1) * 1e9
let gout_self_cm_ns = gout_ns * 2
print gout_ns gout_self_cm_ns
.endc
.end
'''


def rerun_case(tmp_path):
    folder = tmp_path / 'tt_vc_1.4_sample_1'
    folder.mkdir()
    (folder / 'run.sp').write_text(RERUN_DECK)
    (folder / 'cells.spice').write_text('.subckt load a b\nr1 a b 20meg\n.ends\n')
    spiceinit = tmp_path / 'spiceinit'
    spiceinit.write_text('* empty\n')
    return folder, spiceinit


@pytest.mark.parametrize('gout', [50.0, 50.0 * (1 + 5e-7)], ids=['equal', 'within'])
def test_rerun_agrees(tmp_path, gout):
    folder, spiceinit = rerun_case(tmp_path)
    again = mc.rerun(folder, spiceinit, mc.FIGURES['gout'], {'gout_ns': gout, 'gout_self_cm_ns': 100.0},
                     tmp_path / 'rerun')
    assert again == {'gout_ns': 50.0, 'gout_self_cm_ns': 100.0}
    assert (tmp_path / 'rerun' / '.spiceinit').is_file()


def test_rerun_differs_fails(tmp_path):
    folder, spiceinit = rerun_case(tmp_path)
    with pytest.raises(mc.ReportError, match='gives gout_ns = 50, against 50.0001'):
        mc.rerun(folder, spiceinit, mc.FIGURES['gout'], {'gout_ns': 50.0001, 'gout_self_cm_ns': 100.0},
                 tmp_path / 'rerun')


def test_rerun_without_cells_fails(tmp_path):
    folder, spiceinit = rerun_case(tmp_path)
    (folder / 'cells.spice').unlink()
    with pytest.raises(mc.ReportError, match='cannot copy .*tt_vc_1.4_sample_1/cells.spice'):
        mc.rerun(folder, spiceinit, mc.FIGURES['gout'], {}, tmp_path / 'rerun')


def test_rerun_without_spiceinit_fails(tmp_path):
    folder, _ = rerun_case(tmp_path)
    with pytest.raises(mc.ReportError, match='run make build/benches/.spiceinit'):
        mc.rerun(folder, tmp_path / 'absent', mc.FIGURES['gout'], {}, tmp_path / 'rerun')


def test_pictures_are_drawn(tmp_path):
    outs = sample_set(tmp_path, 3)
    assert mc.main(arguments(tmp_path, outs, 3) + ['--pictures', str(tmp_path)]) == 0
    for name in (mc.PICTURE_GOUT, mc.PICTURE_OFFSET):
        picture = tmp_path / name
        assert picture.read_bytes()[:8] == b'\x89PNG\r\n\x1a\n'
        assert picture.stat().st_size < 100_000
