# Transistor-level check of the filter on gate-capacitance nodes

import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'sizing'))
import gate_check  # noqa: E402
import lpf_tables  # noqa: E402
import sfg  # noqa: E402

RUNS = ROOT / 'sizing' / 'gate_runs'
CHECK = ROOT / 'doc' / 'filter_gate_check.rst'
LIMITS = {'cutoff_low': 126.0, 'cutoff_high': 164.0, 'inband_ripple': 1.0, 'group_delay_distortion': 15.0}


def write_runs(folder, thd=None, low=None):
    """A complete set of printed runs with every figure in range, and the changes that a test asks for."""
    thd, low = thd or {}, low or {}
    lines = {'lpf_ac_x.txt': [], 'lpf_tune_x.txt': [], 'lpf_decay_x.txt': [], 'lpf_thd.txt': [],
             'lpf_supply_x.txt': [], 'lpf_noise_x.txt': []}
    for corner in sfg.CORNERS:
        for control in sfg.CONTROLS:
            lines['lpf_ac_x.txt'].append(f'lpf_ac_x {corner} vc={control}: fc_khz=150, ripple_db=0.85, '
                                         'gdd_us=3, stopband_db=38')
            lines['lpf_thd.txt'].append(f'lpf_thd {corner} vc={control}: thd_pct={thd.get((corner, control), 0.2)}, '
                                        'thd_half_pct=0.05, headroom_mv=300, n1_min_v=1.6, nl_min_v=1.45, '
                                        'out_min_v=1.5')
        lines['lpf_tune_x.txt'].append(f'lpf_tune_x {corner}: fc_low_khz={low.get(corner, 120)}, fc_high_khz=170, '
                                       'vc_138_v=1.8, vc_138_found=1')
        lines['lpf_decay_x.txt'].append(f'lpf_decay_x {corner}: decay_us=20, grows=0')
        lines['lpf_supply_x.txt'].append(f'lpf_supply_x {corner}: idd_ua=1500')
        lines['lpf_noise_x.txt'].append(f'lpf_noise_x {corner}: vn_nv=130')
    folder.mkdir(exist_ok=True)
    for name, text in lines.items():
        (folder / name).write_text('# Printed by signoff sim in a test\n' + '\n'.join(text) + '\n')
    return folder


def judged(found):
    return {name: (value, where, met) for name, value, where, met in gate_check.criteria(found, LIMITS)}


def test_committed_check_equals_a_fresh_reading():
    print('gate_check: the check table from the committed runs')
    text = gate_check.check_text(lpf_tables.read(RUNS / 'elliptic_lpf.tables'), gate_check.read_runs(RUNS),
                                 sfg.read_limits(), 'make gate-check (sizing/gate_check.py)', gate_check.thresholds())
    assert text == CHECK.read_text()


@pytest.mark.parametrize('first, second', [(('ff_cold', '1.4'), ('tt', '2.2')), (('tt', '2.2'), ('ff_cold', '1.4'))])
def test_worst_thd_in_both_orders(tmp_path, first, second):
    found = gate_check.read_runs(write_runs(tmp_path, thd={first: 0.45, second: 0.30}))
    value, where, met = judged(found)['THD at 0.8 Vpp (%)']
    assert (value, where, met) == (0.45, first, True)


@pytest.mark.parametrize('value, met', [(0.5, True), (0.5001, False)])
def test_thd_just_past_its_limit_fails(tmp_path, value, met):
    found = gate_check.read_runs(write_runs(tmp_path, thd={('sf', '1.8'): value}))
    assert judged(found)['THD at 0.8 Vpp (%)'][2] is met


@pytest.mark.parametrize('value, met', [(126.0, True), (126.01, False)])
def test_cutoff_low_just_past_its_limit_fails(tmp_path, value, met):
    found = gate_check.read_runs(write_runs(tmp_path, low={'ss_hot': value}))
    assert judged(found)['cutoff_low (kHz)'] == (value, ('ss_hot', '1.4'), met)


def test_missing_run_fails(tmp_path):
    folder = write_runs(tmp_path)
    (folder / 'lpf_thd.txt').unlink()
    with pytest.raises(gate_check.CheckError, match='cannot read'):
        gate_check.read_runs(folder)


def test_run_without_a_corner_fails(tmp_path):
    folder = write_runs(tmp_path)
    path = folder / 'lpf_ac_x.txt'
    path.write_text('\n'.join(line for line in path.read_text().splitlines() if 'fs vc=2.2' not in line) + '\n')
    with pytest.raises(gate_check.CheckError, match='fs vc=2.2'):
        gate_check.read_runs(folder)


def test_garbled_run_fails(tmp_path):
    folder = write_runs(tmp_path)
    path = folder / 'lpf_decay_x.txt'
    path.write_text(path.read_text().replace('grows=0', 'grows=no', 1))
    with pytest.raises(gate_check.CheckError):
        gate_check.read_runs(folder)


# By hand: nl at 1.45 V is the lowest node, 0.89 V over a threshold of 0.56 V
def test_gate_margin_by_hand():
    assert gate_check.gate_margin({'n1_min_v': 1.6, 'nl_min_v': 1.45, 'out_min_v': 1.5}, 0.56) == \
        pytest.approx((1.45, 890.0))


def test_thresholds_of_every_corner():
    found = gate_check.thresholds()
    assert set(found) == set(sfg.CORNERS) and found['tt'] == pytest.approx(0.556, abs=1e-3)
