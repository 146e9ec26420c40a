# ugf_vs_gm: the unity-gain frequency against g_m / (2 pi C) (design review case R5)

import math
import subprocess
import sys

import pytest

from deck import CASES, ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import ugf_vs_gm as check  # noqa: E402

CORNERS = ['tt', 'ss_hot', 'ff_cold', 'sf', 'fs']


def line(where, ugf_hz, gm_us=20.0, cnode_pf=1.0, cmim_pf=0.5):
    return (f'ac {where}: dc_gain_db=47, dc_phase_deg=0, ugf_hz={ugf_hz:.6g}, phase_deg=-100, '
            f'cmim_pf={cmim_pf}, cnode_pf={cnode_pf}, gm_us={gm_us}')


def text(*lines):
    return '\n'.join(lines) + '\n'


# g_m / (2 pi C) for 20 uS and 1 pF
EXACT = 20e-6 / (2 * math.pi * 1e-12)


def runs_at(ratios):
    return check.parse(text(*(line(corner, EXACT * ratio) for corner, ratio in zip(CORNERS, ratios))))


# The run that this project's schematic gave, compared with a hand calculation at tt
def test_hand_calculation_at_tt():
    runs = check.parse((CASES / 'ac_sim_schematic.txt').read_text())
    rows, worst, passed = check.judge(runs, CORNERS)
    tt = next(row for row in rows if row[0] == 'tt')
    # 19.754 uS / (2 pi x 0.90259 pF) = 19.754e-6 / 5.67110e-12 = 3.4833 MHz
    assert abs(tt[2] - 3.4833e6) < 1e3
    assert abs(tt[3] - 3.4407e6 / 3.4833e6) < 1e-3
    assert passed


@pytest.mark.parametrize('ratio', [0.901, 1.099])
def test_just_inside_the_tolerance_passes(ratio):
    assert check.judge(runs_at([1, 1, ratio, 1, 1]), CORNERS)[2]


@pytest.mark.parametrize('ratio', [0.899, 1.101])
def test_just_past_the_tolerance_fails(ratio):
    rows, worst, passed = check.judge(runs_at([1, 1, ratio, 1, 1]), CORNERS)
    assert not passed and worst[0] == 'ff_cold'


# The worst run is found in either order
@pytest.mark.parametrize('ratios, worst', [([0.95, 1.08, 1, 1, 1], 'ss_hot'), ([1.08, 0.95, 1, 1, 1], 'tt'),
                                           ([1, 1, 1, 0.93, 1.02], 'sf'), ([1, 1, 1, 1.02, 0.93], 'fs')])
def test_worst_run_in_both_orders(ratios, worst):
    assert check.judge(runs_at(ratios), CORNERS)[1][0] == worst


def test_mim_alone_or_a_factor_of_two_fails():
    runs = check.parse(text(*(line(corner, EXACT, cnode_pf=0.5) for corner in CORNERS)))
    assert not check.judge(runs, CORNERS)[2]
    runs = check.parse(text(*(line(corner, EXACT, gm_us=40.0) for corner in CORNERS)))
    assert not check.judge(runs, CORNERS)[2]


def test_missing_corner_fails():
    runs = check.parse(text(*(line(corner, EXACT) for corner in CORNERS[:4])))
    with pytest.raises(check.CheckError, match='no ac run at fs'):
        check.judge(runs, CORNERS)


@pytest.mark.parametrize('bad, message', [
    ('ac tt: ngspice: Error: measure ugf_hz failed', 'not a figure'),
    ('ac tt: dc_gain_db=47, gm_us=20, cnode_pf=1, cmim_pf=0.5', 'no ugf_hz'),
    ('ac tt: ugf_hz=abc, gm_us=20, cnode_pf=1, cmim_pf=0.5', 'not a figure'),
    ('ac tt mismatch: ugf_hz=1..2(sigma 0.1)', 'mismatch'),
    ('ac tt', 'unreadable line'),
    ('nothing here', 'no run'),
], ids=['error', 'no_ugf', 'not_a_number', 'mismatch', 'no_figures', 'no_run'])
def test_garbled_input_fails(bad, message):
    with pytest.raises(check.CheckError, match=message):
        check.parse(text(bad))


def test_negative_capacitance_fails():
    with pytest.raises(check.CheckError, match='positive'):
        check.judge(check.parse(text(line('tt', EXACT, cnode_pf=-1.0))), ['tt'])


def test_command_exit_status(tmp_path):
    good = tmp_path / 'good.txt'
    good.write_text(text(*(line(corner, EXACT) for corner in CORNERS)))
    bad = tmp_path / 'bad.txt'
    bad.write_text(text(*(line(corner, EXACT * (0.5 if corner == 'sf' else 1)) for corner in CORNERS)))
    script = str(ROOT / 'benches' / 'ugf_vs_gm.py')
    corners = ','.join(CORNERS)
    assert subprocess.run([sys.executable, script, str(good), '--corners', corners]).returncode == 0
    assert subprocess.run([sys.executable, script, str(bad), '--corners', corners]).returncode == 1
    missing = tmp_path / 'absent.txt'
    assert subprocess.run([sys.executable, script, str(missing), '--corners', corners]).returncode == 1
