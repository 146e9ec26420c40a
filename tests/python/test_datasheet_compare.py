# CACE datasheet against the sign-off
#
# The first test holds the committed datasheet against the last sign-off run,
# which make test makes first. The others run the comparison on the short
# case in tests/cases/datasheet, which agrees, and on damaged copies of it.

import shutil
import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import datasheet_compare as dc  # noqa: E402

DATASHEET = ROOT / 'doc' / 'gmc_integrator_datasheet.md'
SPEC = ROOT / 'build' / 'signoff' / 'olive_ladder' / 'spec'
CASE = ROOT / 'tests' / 'cases' / 'datasheet'


def case(tmp_path):
    folder = tmp_path / 'case'
    shutil.copytree(CASE, folder)
    return folder / 'datasheet.md', folder / 'values.csv', folder / 'tune'


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f'{path.name} has no {old!r}'
    path.write_text(text.replace(old, new, 1))


def run(datasheet, values, tune):
    return dc.compare(dc.read_datasheet(datasheet), dc.read_signoff(values, tune))


def test_committed_datasheet_agrees_with_the_signoff():
    for path in (DATASHEET, SPEC / 'values.csv', SPEC / 'tune'):
        assert path.exists(), f'no {path}: make datasheet and make test write them'
    status = dc.main(['datasheet_compare', str(DATASHEET), str(SPEC / 'values.csv'), str(SPEC / 'tune')])
    assert status == 0


def test_case_agrees(tmp_path):
    results = run(*case(tmp_path))
    print(f'datasheet_compare: {len(results)} figures in the case')
    assert len(results) == 31
    assert dc.misses(results) == []


# Each row's figure just past its tolerance fails, and just inside passes
@pytest.mark.parametrize('row', sorted(dc.TOLERANCES))
@pytest.mark.parametrize('share, fails', [(1.02, True), (0.98, False)])
def test_just_past_each_tolerance(tmp_path, row, share, fails):
    datasheet, values, tune = case(tmp_path)
    signoff = dc.read_signoff(values, tune)
    ours = dc.read_datasheet(datasheet)
    key = next(key for key in sorted(signoff) if key[0] == row)
    theirs, unit = signoff[key]
    kind, amount = dc.TOLERANCES[row]
    step = amount * abs(theirs) if kind == 'relative' else amount
    ours[key] = (theirs + share * step, unit)
    missed = dc.misses(dc.compare(ours, signoff))
    print(f'datasheet_compare: {row} at {key[1]} moved by {share} of its tolerance: {len(missed)} misses')
    assert bool(missed) == fails


# A factor of 2 and a swapped sign fail every row
@pytest.mark.parametrize('row', sorted(dc.TOLERANCES))
@pytest.mark.parametrize('change', [lambda value: 2 * value, lambda value: -value], ids=['double', 'sign'])
def test_factor_of_two_and_sign(tmp_path, row, change):
    datasheet, values, tune = case(tmp_path)
    signoff = dc.read_signoff(values, tune)
    ours = dc.read_datasheet(datasheet)
    key = next(key for key in sorted(signoff) if key[0] == row)
    ours[key] = (change(ours[key][0]), ours[key][1])
    assert dc.misses(dc.compare(ours, signoff))


def test_swapped_corners_fail(tmp_path):
    datasheet, values, tune = case(tmp_path)
    signoff = dc.read_signoff(values, tune)
    ours = dc.read_datasheet(datasheet)
    other = {'tt': 'ss_hot', 'ss_hot': 'tt'}
    swapped = {}
    for (row, where), value in ours.items():
        corner, _, rest = where.partition(' ')
        partner = (row, ' '.join(filter(None, [other.get(corner, corner), rest])))
        swapped[(row, where)] = ours[partner] if corner in other and partner in ours else value
    missed = dc.misses(dc.compare(swapped, signoff))
    print(f'datasheet_compare: tt and ss_hot swapped give {len(missed)} misses')
    assert {row for row, *_ in missed} >= {'gout_positive', 'supply_current', 'input_noise', 'gm', 'output_common_mode'}


def test_renamed_corner_fails(tmp_path):
    datasheet, values, tune = case(tmp_path)
    edit(datasheet, '| supply_current | ss_hot |', '| supply_current | ff_cold |')
    with pytest.raises(dc.CompareError, match='one file only'):
        run(datasheet, values, tune)


@pytest.mark.parametrize('where', ['datasheet', 'values', 'tune'])
def test_missing_figure_fails(tmp_path, where):
    datasheet, values, tune = case(tmp_path)
    if where == 'datasheet':
        edit(datasheet, '| startup | ss_hot | 9.9128 | us |\n', '')
    elif where == 'values':
        edit(values, 'thd,tt,0.080384736142,%,layout\n', '')
    else:
        shutil.rmtree(tune / 'ss_hot')
    with pytest.raises(dc.CompareError, match='one file only') as error:
        run(datasheet, values, tune)
    print(error.value)


@pytest.mark.parametrize('damage', ['word', 'short_row', 'no_table', 'twice', 'absent', 'unit',
                                    'values_word', 'values_columns', 'values_short', 'tune_word', 'tune_empty'])
def test_garbled_file_fails(tmp_path, damage):
    datasheet, values, tune = case(tmp_path)
    if damage == 'word':
        edit(datasheet, '| 47.2376 |', '| forty-seven |')
    elif damage == 'short_row':
        edit(datasheet, '| 187.381 | uA |', '| 187.381 |')
    elif damage == 'no_table':
        datasheet.write_text(datasheet.read_text().replace('| row | where | value | unit |', '| figure |'))
    elif damage == 'twice':
        edit(datasheet, '| thd | tt |', '| thd_self_cm | tt |')
    elif damage == 'absent':
        datasheet.unlink()
    elif damage == 'unit':
        edit(datasheet, '| 187.381 | uA |', '| 187.381 | mA |')
    elif damage == 'values_word':
        edit(values, '187.38137987', 'n/a')
    elif damage == 'values_columns':
        values.write_text(values.read_text().replace('row,where,value', 'name,corner,value', 1))
    elif damage == 'values_short':
        edit(values, 'dc_gain,tt,47.23762,dB,layout', 'dc_gain,tt')
    elif damage == 'tune_word':
        edit(tune / 'tt' / 'run.log', 'gm_us = 1.9750366951e+01', 'gm_us = nan?')
    else:
        (tune / 'tt' / 'run.log').write_text('')
    with pytest.raises(dc.CompareError) as error:
        run(datasheet, values, tune)
    print(error.value)


def test_main_reports_a_miss(tmp_path, capsys):
    datasheet, values, tune = case(tmp_path)
    edit(datasheet, '| 187.381 | uA |', '| 195 | uA |')
    assert dc.main(['datasheet_compare', str(datasheet), str(values), str(tune)]) == 1
    assert 'MISS supply_current at tt' in capsys.readouterr().out
