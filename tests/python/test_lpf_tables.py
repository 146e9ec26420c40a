# Reader of the filter's tables

import re
import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'sizing'))
import lpf_tables  # noqa: E402

TABLES = ROOT / 'sizing' / 'elliptic_lpf.tables'
GATE_TABLES = ROOT / 'sizing' / 'gate_runs' / 'elliptic_lpf.tables'


def test_committed_tables_read_whole():
    tables = lpf_tables.read(TABLES)
    assert len(tables['instances']) == 8
    assert list(tables['capacitors']) == ['n1', 'nl', 'n3', 'c2']
    assert list(tables['resistors']) == ['n1', 'nl', 'n3']
    assert len(tables['predicted']) == 15
    assert tables['instances'][0] == ('xin1', 'in', 'n1', 'straight')
    assert {array['device'] for array in tables['capacitors'].values()} == {'cap_cmim'}


def test_gate_tables_read_with_their_units():
    tables = lpf_tables.read(GATE_TABLES)
    assert [array['device'] for array in tables['capacitors'].values()] == ['sg13_hv_nmos'] * 3 + ['cap_cmim']
    assert all(tables['capacitors'][node]['side_um'] == 10.0 for node in ('n1', 'nl', 'n3'))


def damaged(tmp_path, change, source=TABLES):
    text = source.read_text()
    changed = change(text)
    assert changed != text, 'the damage left the tables as they were'
    path = tmp_path / 'elliptic_lpf.tables'
    path.write_text(changed)
    return path


def drop(prefix):
    return lambda text: '\n'.join(line for line in text.splitlines() if not line.startswith(prefix)) + '\n'


DAMAGES = [
    ('no resistor of nl', drop('r_nl '), 'lacks resistors nl'),
    ('no array of c2', drop('c_c2 '), 'lacks capacitors c2'),
    ('no prediction at fs', drop('fs  2.2 '), "lacks predicted \\('fs', '2.2'\\)"),
    ('seven instances', drop('xt3 '), '7 instances'),
    ('garbled side', lambda text: re.sub(r'^(c_nl\s+nl\s+\S+\s+)\d', r'\1x', text, count=1, flags=re.M),
     'cannot read'),
    ('gate units on c2', lambda text: re.sub(r'^(c_c2\s+n1 to n3\s+\S+)', r'\1  sg13_hv_nmos', text, count=1,
                                              flags=re.M), 'cannot read'),
    ('garbled edge', lambda text: re.sub(r'^(tt\s+1\.8\s+)\d+\.\d+', r'\g<1>138,01', text, count=1, flags=re.M),
     'cannot read'),
    ('unknown line', lambda text: text + 'q_n1  n1  1\n', 'cannot read'),
    ('unknown node', lambda text: text.replace('xt3  n3  n3', 'xt3  n3  n4', 1), 'unknown node'),
    ('twice', lambda text: text + 'r_n1  n1  449.5  2.00  1  3.205  449.2\n', 'twice'),
]


@pytest.mark.parametrize('name, change, message', DAMAGES, ids=[damage[0].replace(' ', '_') for damage in DAMAGES])
def test_damaged_tables_fail(tmp_path, name, change, message):
    path = damaged(tmp_path, change)
    with pytest.raises(lpf_tables.TablesError, match=message) as error:
        lpf_tables.read(path)
    print(f'lpf_tables: {name}: {error.value}')
    assert str(path) in str(error.value)


GATE_DAMAGES = [
    ('garbled unit side', lambda text: re.sub(r'^(c_nl\s+nl\s+\S+\s+sg13_hv_nmos\s+)\d', r'\1x', text, count=1,
                                               flags=re.M), 'cannot read'),
    ('unknown device', lambda text: re.sub(r'^(c_n1\s+n1\s+\S+\s+)sg13_hv_nmos', r'\1sg13_hv_pmos', text, count=1,
                                            flags=re.M), 'cannot read'),
]


@pytest.mark.parametrize('name, change, message', GATE_DAMAGES,
                         ids=[damage[0].replace(' ', '_') for damage in GATE_DAMAGES])
def test_damaged_gate_tables_fail(tmp_path, name, change, message):
    path = damaged(tmp_path, change, GATE_TABLES)
    with pytest.raises(lpf_tables.TablesError, match=message) as error:
        lpf_tables.read(path)
    print(f'lpf_tables: {name}: {error.value}')


def test_missing_tables_fail(tmp_path):
    with pytest.raises(lpf_tables.TablesError, match='cannot read'):
        lpf_tables.read(tmp_path / 'none.tables')
