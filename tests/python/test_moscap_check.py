# Gate capacitance of drawn moscap_array units

import re
import subprocess
import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import moscap_check  # noqa: E402
from moscap_check import MoscapError, moscap  # noqa: E402

CASES = ROOT / 'tests' / 'cases' / 'moscap_check'
TABLE = ROOT / 'sizing' / 'moscap.toml'
UNIT = CASES / 'table_unit.spice'
C_TT = 434.216e-15


# The table's own unit, run through the measurement, gives the table back, and with
# pre_layout = 0 the post-layout run
@pytest.mark.parametrize('layout', ['pre', 'post'])
def test_table_unit_gives_the_table(tmp_path, layout):
    table = moscap.read(TABLE)
    gate = moscap.read_gate(TABLE)
    corners = moscap.read_corners()
    netlist = tmp_path / 'unit.spice'
    netlist.write_text(UNIT.read_text().replace(' pre_layout=0', '' if layout == 'pre' else ' pre_layout=0'))
    cell, devices, wiring = moscap_check.read_netlist(netlist)
    assert cell == 'table_unit'
    assert devices == [pytest.approx((10e-6, 10e-6), rel=1e-9)]
    assert wiring == pytest.approx(10e-15, rel=1e-9)
    for corner in moscap_check.CORNERS:
        process, temperature = corners[corner]
        total = moscap_check.measure(netlist, cell, corner, process, temperature, gate[corner], tmp_path)
        post = moscap_check.post_layout(corner, process, temperature, gate[corner], 10.0, 10.0, tmp_path)
        expected = table[corner][1][0] if layout == 'pre' else post
        print(f'moscap_check: {layout} {corner} {(total - wiring) * 1e15:.3f} fF against {expected * 1e15:.3f} fF')
        assert (total - wiring) / expected == pytest.approx(1, abs=1e-4)


# By hand: 3.9 x 8.854 pF/m / 7.4256 nm, times toxo = 1.04 at ss
def test_oxide_from_the_model_card():
    assert moscap_check.oxide('tt') == pytest.approx(3.9 * 8.854e-12 / 7.4256e-9, rel=1e-9)
    assert moscap_check.oxide('ss') == pytest.approx(3.9 * 8.854e-12 / (7.4256e-9 * 1.04), rel=1e-9)


@pytest.mark.parametrize('ratio, inside', [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_device_tolerance(ratio, inside):
    lines, passed = moscap_check.judge(ratio * C_TT + 10e-15, 10e-15, 1, C_TT)
    print('\n'.join(lines))
    assert passed == inside


# The wiring of the low cases is negative, so that the device part stays on the table
@pytest.mark.parametrize('ratio, inside', [(1.0399, True), (1.0401, False), (0.9601, True), (0.9599, False)])
def test_total_tolerance(ratio, inside):
    lines, passed = moscap_check.judge(ratio * 2 * C_TT, (ratio - 1) * 2 * C_TT, 2, C_TT)
    print('\n'.join(lines))
    assert passed == inside


@pytest.mark.parametrize('ratio, inside', [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_post_layout_tolerance(ratio, inside):
    lines, passed = moscap_check.judge(C_TT, 0.0, 1, C_TT, post=C_TT / ratio)
    print('\n'.join(lines))
    assert passed == inside


@pytest.mark.parametrize('ratio, inside', [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_hand_tolerance(ratio, inside):
    lines, passed = moscap_check.judge(C_TT, 0.0, 1, C_TT, post=C_TT, hand=C_TT / ratio)
    print('\n'.join(lines))
    assert passed == inside


@pytest.mark.parametrize('damage', ['missing', 'two_cells', 'ports', 'joined', 'no_w', 'garbled_w', 'unread',
                                    'no_device'])
def test_damaged_netlist_fails(tmp_path, damage):
    text = UNIT.read_text()
    path = tmp_path / 'unit.spice'
    if damage == 'two_cells':
        text += text.replace('table_unit', 'other_unit')
    elif damage == 'ports':
        text = text.replace('.subckt table_unit G B', '.subckt table_unit B G')
    elif damage == 'joined':
        text = text.replace('X0 B G B B', 'X0 G G B B')
    elif damage == 'no_w':
        text = text.replace(' w=10u', '')
    elif damage == 'garbled_w':
        text = text.replace('w=10u', 'w=ten')
    elif damage == 'unread':
        text = text.replace('Cw0 B G 10f', 'R1 B G 10')
    elif damage == 'no_device':
        text = text.replace('X0 B G B B sg13_hv_nmos w=10u l=10u pre_layout=0\n', '')
    if damage != 'missing':
        path.write_text(text)
    with pytest.raises(MoscapError) as error:
        moscap_check.read_netlist(path)
    print(f'moscap_check: {error.value}')


def test_unit_of_another_size_fails():
    with pytest.raises(MoscapError) as error:
        moscap_check.units_of([(10e-6, 10e-6), (5e-6, 5e-6)], 10.0, 10.0)
    print(f'moscap_check: {error.value}')


@pytest.mark.parametrize('damage', ['process', 'toxo', 'card'])
def test_damaged_model_card_fails(tmp_path, damage):
    parameters, corners = moscap_check.kit_models()
    process = 'nokit' if damage == 'process' else 'tt'
    if damage == 'toxo':
        parameters_copy = tmp_path / 'parm.lib'
        parameters_copy.write_text(parameters.read_text().replace('toxo ', 'toxq '))
        parameters = parameters_copy
    elif damage == 'card':
        parameters = tmp_path / 'nokit.lib'
    with pytest.raises(MoscapError) as error:
        moscap_check.oxide(process, parameters, corners)
    print(f'moscap_check: {error.value}')


# A corner library that the kit lacks makes ngspice fail, and a run that prints no figure fails too
def test_failed_run_fails(tmp_path):
    with pytest.raises(MoscapError) as error:
        moscap_check.measure(UNIT, 'table_unit', 'tt', 'nokit', 27.0, 1.77, tmp_path)
    print(f'moscap_check: {error.value}')


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path / 'nokit'))
    with pytest.raises(MoscapError) as error:
        moscap_check.measure(UNIT, 'table_unit', 'tt', 'tt', 27.0, 1.77, tmp_path)
    print(f'moscap_check: {error.value}')


def test_run_without_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(moscap, 'SPICEINIT', tmp_path / 'nokit' / '.spiceinit')
    with pytest.raises(MoscapError) as error:
        moscap_check.measure(UNIT, 'table_unit', 'tt', 'tt', 27.0, 1.77, tmp_path)
    print(f'moscap_check: {error.value}')


def test_run_without_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(moscap, 'simulate', lambda text, folder, label: 'No. of Data Rows : 1\n')
    with pytest.raises(MoscapError) as error:
        moscap_check.measure(UNIT, 'table_unit', 'tt', 'tt', 27.0, 1.77, tmp_path)
    print(f'moscap_check: {error.value}')


def test_whole_run_passes_and_fails(tmp_path):
    assert moscap_check.main(['moscap_check.py', '--work', str(tmp_path / 'pass'), str(UNIT)]) == 0
    wide = tmp_path / 'wide.spice'
    wide.write_text(UNIT.read_text().replace('Cw0 B G 10f', 'Cw0 B G 20f'))
    assert moscap_check.main(['moscap_check.py', '--work', str(tmp_path / 'fail'), str(wide)]) == 1


@pytest.mark.parametrize('damage', ['missing', 'gate'])
def test_damaged_table_fails(tmp_path, damage):
    table = tmp_path / 'moscap.toml'
    if damage == 'gate':
        table.write_text(TABLE.read_text().replace('gate_v = 1.7862', 'gate = 1.7862'))
    assert moscap_check.main(['moscap_check.py', '--work', str(tmp_path), '--table', str(table), str(UNIT)]) == 1


@pytest.mark.parametrize('ratio, inside', [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_side_tolerance(ratio, inside):
    lines, passed = moscap_check.judge_sides({'10.0': 4.34e-3, '5.0': 4.34e-3 * ratio})
    print('\n'.join(lines))
    assert passed == inside


def test_sides_without_the_reference_fail():
    with pytest.raises(MoscapError) as error:
        moscap_check.judge_sides({'5.0': 4.42e-3, '20.0': 4.32e-3})
    print(f'moscap_check: {error.value}')


# Each side is run as layout/primitives/moscap_array.tcl draws and netlists it
def test_sides_follow_the_primitive():
    script = (f'source {ROOT / "layout" / "primitives" / "common.tcl"}\n'
              f'source {ROOT / "layout" / "primitives" / "moscap_array.tcl"}\n'
              'foreach side $argv {puts [olive::moscap_array::netlist unit [list side $side columns 1 rows 1]]}\n')
    sides = [side for side, *_ in moscap_check.SIDES]
    result = subprocess.run(['tclsh', '/dev/stdin', *sides], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    drawn = re.findall(r'^XM1 B G B B sg13_hv_nmos w=(\S+)u l=(\S+)u ng=(\d+)$', result.stdout, re.M)
    assert [(float(w), float(l), int(ng)) for w, l, ng in drawn] == [tuple(entry[1:]) for entry in moscap_check.SIDES]
