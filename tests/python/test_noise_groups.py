# noise_groups: input-referred noise of each device group from the noise bench's raw file

import subprocess
import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import noise_groups as ng  # noqa: E402


def raw(vectors, points=1):
    """An ASCII raw file with one frequency point, in the layout that ngspice writes."""
    names = [('frequency', 1e5)] + vectors
    lines = ['Title: * test case', 'Plotname: Noise Spectral Density Curves', 'Flags: real',
             f'No. Variables: {len(names)}', f'No. Points: {points}', 'Variables:']
    lines += [f'\t{k}\t{name}\tvoltage-density' for k, (name, _) in enumerate(names)]
    lines += ['Values:', f' 0\t{names[0][1]:.15e}'] + [f'\t{value:.15e}' for _, value in names[1:]]
    return '\n'.join(lines) + '\n'


def case(onoise, m3=3e-7, mp2=4e-7, extra=()):
    return [('inoise_spectrum', 1e-8), ('onoise_n.xdut.xm3a2.nsg13_hv_nmos', m3),
            ('onoise_n.xdut.xm3a2.nsg13_hv_nmos_flicker', m3 / 2),
            ('onoise_n.xdut.xmp2b.nsg13_hv_pmos', mp2), *extra, ('onoise_spectrum', onoise)]


def groups_of(tmp_path, vectors, points=1):
    path = tmp_path / 'noise.raw'
    path.write_text(raw(vectors, points))
    return ng.groups(ng.read_raw(path))


# A 3-4-5 case: 3 and 4 at the output add to 5, and the input is 1/50 of the
# output. MP1B's part and the resistor's part, whose name holds spaces as
# ngspice writes it, must not be counted twice.
TRIANGLE = [('inoise_spectrum', 1e-8), ('onoise_n.xdut.xm1a1.nsg13_hv_nmos', 3e-7),
            ('onoise_n.xdut.xm1a1.nsg13_hv_nmos_flicker', 1.8e-7), ('onoise_n.xdut.xm1a1.nsg13_hv_nmos_idid', 2.4e-7),
            ('onoise_n.xdut.xmp1b.nsg13_hv_pmos', 4e-7), ('onoise_n.xdut.xmp1b.nsg13_hv_pmos_idid', 4e-7),
            ('onoise_n.xdut.xr1.nr1', 0.0), ('onoise_n.xdut.xr1.nr1_body 1/f noise', 0.0), ('onoise_spectrum', 5e-7)]


def test_hand_case(tmp_path):
    referred, total = groups_of(tmp_path, TRIANGLE)
    assert referred['m1'] == pytest.approx(6e-9, rel=1e-9)
    assert referred['mp1'] == pytest.approx(8e-9, rel=1e-9)
    assert total == pytest.approx(10e-9, rel=1e-9)


@pytest.mark.parametrize('onoise', [5.04e-7, 4.96e-7])
def test_sum_just_inside_passes(tmp_path, onoise):
    referred, _ = groups_of(tmp_path, case(onoise))
    assert set(referred) == {'m3', 'mp2'}


@pytest.mark.parametrize('onoise', [5.06e-7, 4.94e-7])
def test_sum_just_past_fails(tmp_path, onoise):
    with pytest.raises(ng.NoiseError, match='add up to'):
        groups_of(tmp_path, case(onoise))


# Unequal groups in both orders land in their own groups
@pytest.mark.parametrize('m3, mp2', [(3e-7, 4e-7), (4e-7, 3e-7)])
def test_groups_in_both_orders(tmp_path, m3, mp2):
    referred, _ = groups_of(tmp_path, case(5e-7, m3, mp2))
    assert referred['m3'] == pytest.approx(m3 / 50) and referred['mp2'] == pytest.approx(mp2 / 50)


def test_unknown_device_is_other(tmp_path):
    extra = [('onoise_n.xdut.xq7.nsg13_hv_nmos', 0.0), ('onoise_n.x1.xm1a1.nsg13_hv_nmos', 0.0)]
    referred, _ = groups_of(tmp_path, case(5e-7, extra=extra))
    assert referred['other'] == 0


@pytest.mark.parametrize('vectors, points, message', [
    (case(5e-7)[:-1], 1, 'no onoise_spectrum'),
    (case(5e-7)[1:], 1, 'no inoise_spectrum'),
    (case(5e-7), 2, 'expected one frequency'),
    (case(0.0), 1, 'onoise_spectrum is'),
    ([('inoise_spectrum', 1e-8), ('onoise_spectrum', 5e-7)], 1, 'no device noise'),
], ids=['no_onoise', 'no_inoise', 'two_points', 'zero_onoise', 'no_devices'])
def test_incomplete_file_fails(tmp_path, vectors, points, message):
    with pytest.raises(ng.NoiseError, match=message):
        groups_of(tmp_path, vectors, points)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / 'noise.raw'
    path.write_text(raw(case(5e-7)).replace('3.000000000000000e-07', 'abc'))
    with pytest.raises(ng.NoiseError, match='not a number'):
        ng.read_raw(path)


def test_missing_value_fails(tmp_path):
    path = tmp_path / 'noise.raw'
    text = raw(case(5e-7))
    path.write_text(text[:text.rindex('\t')])
    with pytest.raises(ng.NoiseError, match='values'):
        ng.read_raw(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / 'noise.raw'
    path.write_text('vn_nv = 79\n')
    with pytest.raises(ng.NoiseError, match='not an ASCII raw file'):
        ng.read_raw(path)


def test_command_exit_status(tmp_path):
    script = str(ROOT / 'benches' / 'noise_groups.py')
    triangle = tmp_path / 'triangle.raw'
    triangle.write_text(raw(TRIANGLE))
    good = subprocess.run([sys.executable, script, str(triangle)], capture_output=True, text=True)
    assert good.returncode == 0 and 'vn_m1_nv = 6\n' in good.stdout
    assert subprocess.run([sys.executable, script, str(tmp_path / 'absent.raw')]).returncode == 1
    empty = subprocess.run([sys.executable, script], capture_output=True, text=True, cwd=tmp_path,
                           env={'PATH': '/usr/bin:/bin'})
    assert empty.returncode == 1
