# mc_report: DC gain with the offset nulled

import math
import re

import pytest

from deck import ROOT
from test_mc_report import analysed, arguments, gm_for, mc, sample_set

DOC = ROOT / 'doc' / 'monte_carlo.rst'
LISTED = 'olive:mc:dc_gain                    the nulled gain misses\n'


def nulled_log(outs, sample):
    return outs['ac_nulled'] / 'spec' / 'ac_nulled' / f'tt_sample_{sample}' / 'run.log'


def test_hand_gain_by_hand():
    # 20 uS / (2 x 100 nS) = 100, and 10 uS / (2 x 5 nS) = 1000
    assert mc.hand_gain_db(20.0, 100.0) == pytest.approx(40.0, abs=1e-12)
    assert mc.hand_gain_db(10.0, 5.0) == pytest.approx(60.0, abs=1e-12)


@pytest.mark.parametrize('gm, gout', [(0.0, 100.0), (-20.0, 100.0), (20.0, -5.0)],
                         ids=['no_gm', 'negative_gm', 'negative_gout'])
def test_hand_gain_needs_positive_figures(gm, gout):
    with pytest.raises(mc.ReportError, match='must both be positive'):
        mc.hand_gain_db(gm, gout)


# g_m of every sample set apart from the 40 dB that the nulled bench prints
@pytest.mark.parametrize('gm, caught', [
    (gm_for(40.049), False), (gm_for(39.951), False), (gm_for(40.051), True), (gm_for(39.949), True),
    (2 * gm_for(40.0), True), (gm_for(40.0) / 2, True),
], ids=['within_above', 'within_below', 'past_above', 'past_below', 'gm_doubled', 'gm_halved'])
def test_hand_check_catches_a_factor_of_two(tmp_path, gm, caught):
    outs = sample_set(tmp_path, 3, gm=[gm] * 3)
    if caught:
        with pytest.raises(mc.ReportError, match=r'sample 1: g_m / \(2 g_out\) = .* against 40.0000 dB in ac_nulled'):
            analysed(outs, 3)
    else:
        hand = analysed(outs, 3)['hand']
        assert hand['sample'] == 1 and hand['nulled_db'] == 40.0
        assert hand['hand_db'] == pytest.approx(20 * math.log10(gm * 1e3 / 200))


def test_hand_check_uses_g_out_at_1p8_v(tmp_path):
    outs = sample_set(tmp_path, 3)
    log = outs['gout'] / 'spec' / 'gout' / 'tt_vc_1.8_sample_1' / 'run.log'
    log.write_text(log.read_text().replace('gout_ns = 1.0000000000e+02', 'gout_ns = 2.0000000000e+02'))
    with pytest.raises(mc.ReportError, match=r'2 x 200 nS\) gives 33.9794 dB'):
        analysed(outs, 3)


# Only the least nulled gain has a g_m that fits it
@pytest.mark.parametrize('first, second', [(43.0, 45.0), (45.0, 43.0)])
def test_hand_check_on_the_least_nulled_gain(tmp_path, first, second):
    outs = sample_set(tmp_path, 3, nulled=[first, second, 44.0], gm=[gm_for(43.0)] * 3)
    hand = analysed(outs, 3)['hand']
    assert (hand['sample'], hand['nulled_db']) == (1 if first < second else 2, 43.0)


@pytest.mark.parametrize('least, below', [(30.001, 0), (29.999, 1)], ids=['just_above', 'just_below'])
def test_nulled_gain_just_past_the_limit(tmp_path, least, below):
    result = analysed(sample_set(tmp_path, 3, nulled=[40.0, least, 41.0]), 3)
    row = result['nulled']
    assert (row['worst'], row['sample'], row['below'], row['limit'], row['unit']) == (least, 2, below, 30.0, 'dB')


@pytest.mark.parametrize('first, second', [(43.0, 45.0), (45.0, 43.0)])
def test_nulled_worst_in_both_orders(tmp_path, first, second):
    result = analysed(sample_set(tmp_path, 3, nulled=[first, second, 44.0]), 3)
    assert (result['nulled']['worst'], result['nulled']['sample']) == (43.0, 1 if first < second else 2)


def test_free_figure_kept_beside_the_nulled_one(tmp_path):
    outs = sample_set(tmp_path, 4, vos=[0.5, -3.0, 2.0, -1.0], gain=[47.0, 29.0, 48.0, 46.0],
                      nulled=[47.5, 50.0, 48.5, 46.5])
    result = analysed(outs, 4)
    free, nulled = result['others']['dc_gain_db'], result['nulled']
    assert (free['worst'], free['sample'], free['below']) == (29.0, 2, 1)
    assert (nulled['worst'], nulled['sample'], nulled['below'], nulled['weakest_db']) == (46.5, 4, 0, 50.0)
    assert mc.main(arguments(tmp_path, outs, 4)) == 0
    text = (tmp_path / 'mc.rst').read_text()
    assert 'Sample 2, of the least gain with free outputs, gives 50.00 dB with its offset nulled.' in text


@pytest.mark.parametrize('least, pending, status', [
    (30.001, '', 0), (29.999, '', 1), (29.999, LISTED, 0), (30.001, LISTED, 1),
    (29.999, LISTED.replace('dc_gain ', 'dc_gain_free '), 1),
], ids=['met', 'missed_unlisted', 'missed_listed', 'met_listed', 'other_row'])
def test_nulled_gain_against_the_pending_list(tmp_path, capsys, least, pending, status):
    outs = sample_set(tmp_path, 3, nulled=[40.0, least, 41.0])
    assert mc.main(arguments(tmp_path, outs, 3, pending)) == status
    printed = capsys.readouterr()
    assert f'smallest {least:.4g} (sample 2)' in printed.out
    if status:
        assert 'olive:mc:dc_gain' in printed.err


def test_pending_list_absent_fails(tmp_path, capsys):
    outs = sample_set(tmp_path, 3)
    words = arguments(tmp_path, outs, 3)
    words[words.index('--pending') + 1] = str(tmp_path / 'absent')
    assert mc.main(words) == 1
    assert 'cannot read' in capsys.readouterr().err


def damage_missing_log(folder):
    (folder / 'run.log').unlink()


def damage_garbled(folder):
    (folder / 'run.log').write_text('vos_mv = 1.0\ndc_gain_db = 4O.1\n')


def damage_missing_figure(folder):
    (folder / 'run.log').write_text('vos_mv = 1.0\n')


def damage_ngspice_error(folder):
    with open(folder / 'run.log', 'a') as log:
        log.write('Error: measure dc_gain_db failed\n')


@pytest.mark.parametrize('damage, message', [
    (damage_missing_log, 'cannot read .*ac_nulled/tt_sample_2/run.log'),
    (damage_garbled, r'tt_sample_2/run.log: dc_gain_db = .4O\.1. is not a number'),
    (damage_missing_figure, 'tt_sample_2/run.log prints no dc_gain_db'),
    (damage_ngspice_error, 'tt_sample_2/run.log holds an ngspice error'),
], ids=['missing_log', 'garbled', 'missing_figure', 'ngspice_error'])
def test_damaged_nulled_run_fails(tmp_path, capsys, damage, message):
    outs = sample_set(tmp_path, 3)
    damage(nulled_log(outs, 2).parent)
    with pytest.raises(mc.ReportError, match=message):
        mc.read_bench(outs['ac_nulled'], 'ac_nulled', 3)
    assert mc.main(arguments(tmp_path, outs, 3)) == 1
    assert not (tmp_path / 'mc.rst').exists()


def test_absent_nulled_runs_name_the_command(tmp_path):
    outs = sample_set(tmp_path, 3)
    outs['ac_nulled'] = tmp_path / 'absent'
    with pytest.raises(mc.ReportError, match='run signoff sim signoff/olive_ladder.toml ac_nulled --corner tt '
                                             '--samples 3 --out'):
        analysed(outs, 3)


@pytest.mark.parametrize('vos, same', [('1.0009', True), ('1.0011', False)], ids=['within', 'past'])
def test_nulled_bench_holds_the_offset_benchs_die(tmp_path, vos, same):
    outs = sample_set(tmp_path, 3)
    log = nulled_log(outs, 2)
    log.write_text(log.read_text().replace('vos_mv = 1.0000000000e+00', f'vos_mv = {vos}'))
    if same:
        assert analysed(outs, 3)['nulled']['count'] == 3
    else:
        with pytest.raises(mc.ReportError, match='sample 2 nulls 1.0011 mV in ac_nulled against vos_mv = 1 mV'):
            analysed(outs, 3)


def test_committed_hand_check():
    # The hand calculation of the committed report, from its printed g_m and g_out
    text = DOC.read_text()
    number = mc.NUMBER
    match = re.search(rf'The least nulled gain, that of sample (\d+), is checked .*? gm_us = ({number}) uS .*? '
                      rf'gout_ns = ({number}) nS .*? They give ({number}) dB against ({number}) dB in the ac_nulled',
                      ' '.join(text.split()))
    assert match, f'{DOC} has no hand check of the nulled gain'
    sample = int(match.group(1))
    gm_us, gout_ns, hand_db, nulled_db = (float(match.group(k)) for k in range(2, 6))
    assert 20 * math.log10(gm_us * 1e-6 / (2 * gout_ns * 1e-9)) == pytest.approx(hand_db, abs=1e-4)
    assert abs(hand_db - nulled_db) <= mc.HAND_TOLERANCE_DB

    # Check that it is the sample of the table's least nulled gain
    rows = next(rows for rows in mc.read_list_tables(text) if rows and rows[0][0] == 'outputs')
    header, nulled = rows[0], next(row for row in rows if row[0] == 'offset nulled')
    assert int(nulled[header.index('sample')]) == sample
    assert float(nulled[header.index('smallest (dB)')]) == pytest.approx(nulled_db, abs=0.01)
