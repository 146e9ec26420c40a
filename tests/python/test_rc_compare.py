# rc_compare: figures with wire resistance against capacitance alone

import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import rc_compare as rc  # noqa: E402


def values(tmp_path, name, rows):
    path = tmp_path / name
    lines = ['row,where,value,unit,netlist'] + [f'{row},{where},{value},dB,layout' for row, where, value in rows]
    path.write_text('\n'.join(lines) + '\n')
    return path


# A change just past 1 % and one just inside, each way
@pytest.mark.parametrize('after, moved', [(101.01, True), (100.99, False), (98.99, True), (99.01, False)])
def test_threshold(tmp_path, after, moved):
    plain = values(tmp_path, 'c.csv', [('dc_gain', 'tt', 100.0), ('thd', 'tt', 0.3)])
    wired = values(tmp_path, 'rc.csv', [('dc_gain', 'tt', after), ('thd', 'tt', 0.3)])
    changes, found = rc.compare(rc.read(plain), rc.read(wired))
    print(f'rc_compare: {after} gives {found}')
    assert bool(found) == moved
    assert len(changes) == 2


# The largest change is named whichever row comes first
@pytest.mark.parametrize('order', [0, 1])
def test_largest_change_in_both_orders(tmp_path, order):
    rows = [('dc_gain', 'tt', 100.0, 103.0), ('thd', 'ss_hot', 0.5, 0.6)]
    rows = rows if order == 0 else rows[::-1]
    plain = values(tmp_path, 'c.csv', [(row, where, before) for row, where, before, _ in rows])
    wired = values(tmp_path, 'rc.csv', [(row, where, after) for row, where, _, after in rows])
    changes, moved = rc.compare(rc.read(plain), rc.read(wired))
    text = rc.render(changes, moved, 'test')
    assert '+20.00 % (thd at ss_hot)' in text
    assert len(moved) == 2


def test_samples_are_left_out(tmp_path):
    plain = values(tmp_path, 'c.csv', [('dc_gain', 'tt', 100.0), ('offset_sigma', 'tt sample 1', 1.0)])
    wired = values(tmp_path, 'rc.csv', [('dc_gain', 'tt', 100.0), ('offset_sigma', 'tt sample 1', 3.0)])
    assert rc.compare(rc.read(plain), rc.read(wired))[1] == []


@pytest.mark.parametrize('damage', ['missing', 'garbled', 'empty', 'other_rows', 'twice'])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    plain = values(tmp_path, 'c.csv', [('dc_gain', 'tt', 100.0)])
    wired = {'missing': tmp_path / 'absent.csv',
             'garbled': values(tmp_path, 'rc.csv', [('dc_gain', 'tt', 'forty')]),
             'empty': values(tmp_path, 'rc.csv', []),
             'other_rows': values(tmp_path, 'rc.csv', [('thd', 'tt', 0.3)]),
             'twice': values(tmp_path, 'rc.csv', [('dc_gain', 'tt', 100.0), ('dc_gain', 'tt', 100.0)])}[damage]
    with pytest.raises(rc.CompareError) as error:
        rc.compare(rc.read(plain), rc.read(wired))
    print(f'rc_compare: {error.value}')


def test_command_line_writes_the_table(tmp_path):
    plain = values(tmp_path, 'c.csv', [('dc_gain', 'tt', 100.0)])
    wired = values(tmp_path, 'rc.csv', [('dc_gain', 'tt', 102.0)])
    output = tmp_path / 'rc.rst'
    assert rc.main(['rc_compare.py', str(plain), str(wired), str(output)]) == 0
    assert '+2.00 %' in output.read_text()
    assert rc.main(['rc_compare.py', str(plain), str(tmp_path / 'absent.csv'), str(output)]) == 1
