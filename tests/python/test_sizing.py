# Sizing code

import math
from pathlib import Path

import pytest
import sympy as sp

from sizing import equations as eq
from sizing import table
from sizing.model import Device, Group, blend, gate_area, nrl_resistance
from sizing.size import largest_step, worst_margin

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / 'tests' / 'cases' / 'sizing'


# Equation (5)
def test_k_t_at_three_to_one_is_one_half():
    value = eq.k_t().subs({eq.Kn1: 3, eq.Kn2: 1})
    assert sp.nsimplify(value) == sp.Rational(1, 2)


def test_k_t_printed_form_differs_from_derived():
    printed = float(eq.k_t_printed().subs({eq.Kn1: 3, eq.Kn2: 1}))
    assert abs(printed - 0.5) > 0.5


def test_series_node_follows_input():
    va = eq.series_node().subs({eq.Kn1: 3, eq.Kn2: 1, eq.V1: 1.65, eq.VTn: 0.65})
    assert float(va) == pytest.approx(0.5, abs=1e-12)


# Equation (12)
def test_transconductance_equals_printed():
    assert sp.simplify(eq.transconductance() - eq.transconductance_printed()) == 0


def test_common_mode_free_at_one_half():
    ratio = eq.common_mode_free_ratio().subs({eq.KT: sp.Rational(1, 2)})
    assert ratio == 1


# Equation (17) against a hand calculation
def test_nrl_resistance_hand_value():
    # Kp1 = 10 uA/V2, Kp2 = 11 uA/V2, both outputs 1.8 V, source 0.1 V below 3.3 V, |V_Tp| = 0.8 V:
    # overdrive 0.6 V, so R_N = 1 / ((10 - 11) uA/V2 x 0.6 V) = -1.667 MOhm
    point = {eq.Kp1: 10e-6, eq.Kp2: 11e-6, eq.VDD: 3.3, eq.Vcmfb: 0.1, eq.Va: 1.8, eq.Vb: 1.8, eq.VTp: 0.8}
    assert float(eq.nrl_resistance().subs(point)) == pytest.approx(-1.0 / 0.6e-6, rel=1e-9)


def test_nrl_printed_form_agrees_when_counted_downwards():
    assert eq.nrl_printed_agrees()


def fitted(kp):
    return {'vt0': 0.6, 'kp': kp, 'gamma': 0.0, 'phi': 0.8, 'lam': 0.01, 'gamma_th': 0.8, 'kv': 1e-11, 'ef': 1.0, 'n': 1.4, 'kp_lin': kp}


def test_device_noise_hand_value():
    # 4 k T gamma g_m = 4 x 1.381e-23 x 300.15 x 0.8 x 50e-6 = 6.63e-25 A2/Hz, and the flicker
    # kv/(W L f) g_m^2 at 100 kHz with an exponent of 1.15 is 1e-11/(100 x 100) (1e-3)^1.15 x 2.5e-9
    params = dict(fitted(100e-6), ef=1.15)
    device = Device(params, 10.0, 10.0, 27)
    thermal = 4 * 1.380649e-23 * 300.15 * 0.8 * 50e-6
    flicker = 1e-11 / (100 * 100) * (1e-3) ** 1.15 * (50e-6) ** 2
    assert device.noise(50e-6, 1e5) == pytest.approx(thermal + flicker, rel=1e-9)
    assert device.noise(50e-6, 1e5) < Device(fitted(100e-6), 10.0, 10.0, 27).noise(50e-6, 1e5)


def test_model_nrl_resistance_hand_value():
    mp1 = Device(fitted(10e-6), 1.0, 1.0, 27)
    mp2 = Device(fitted(11e-6), 1.0, 1.0, 27)
    load = {'vsg': 1.4, 'vsb': 0.0}
    overdrive = mp1.overdrive(1.4)
    assert overdrive == pytest.approx(0.8, rel=1e-4)
    assert nrl_resistance(mp1, mp2, load) == pytest.approx(-1.0 / (1e-6 * 0.8), rel=1e-4)


def test_model_nrl_resistance_equal_devices_is_infinite():
    mp = Device(fitted(10e-6), 1.0, 1.0, 27)
    assert math.isinf(nrl_resistance(mp, mp, {'vsg': 1.4, 'vsb': 0.0}))


def test_blend_between_widths():
    wide = dict(fitted(100e-6), finger=10.0)
    narrow = dict(fitted(80e-6), finger=0.6)
    assert blend(wide, narrow, 10.0)['kp'] == pytest.approx(100e-6)
    assert blend(wide, narrow, 0.6)['kp'] == pytest.approx(80e-6)
    assert blend(wide, narrow, 20.0)['kp'] == pytest.approx(100e-6)
    assert blend(wide, narrow, 0.3)['kp'] == pytest.approx(80e-6)
    # Halfway in 1/finger: 1/f = (0.1 + 1.667)/2, so f = 1.132 um
    assert blend(wide, narrow, 1 / ((0.1 + 1 / 0.6) / 2))['kp'] == pytest.approx(90e-6)


def test_device_square_law_hand_value():
    # beta = 100 uA/V2 x 10/10, 0.5 V overdrive: I = 50 uA/V2 x 0.25 V2 = 12.5 uA, g_m = 50 uS
    device = Device(fitted(100e-6), 10.0, 10.0, 27)
    assert device.current(1.1) == pytest.approx(12.5e-6, rel=1e-3)
    assert device.gm(1.1) == pytest.approx(50e-6, rel=2e-3)
    assert device.vgs_for(device.current(1.1)) == pytest.approx(1.1, abs=1e-9)


# Ratio choice: the worst corner decides wherever it stands
ROWS = [{'gout': 30e-9, 'sigma': 2e-9}, {'gout': 12e-9, 'sigma': 3e-9}, {'gout': 50e-9, 'sigma': 1e-9}]


def test_worst_margin_worst_first():
    rows = sorted(ROWS, key=lambda row: row['gout'] - 3 * row['sigma'])
    assert worst_margin(rows, 3) == pytest.approx(3e-9)


def test_worst_margin_worst_last():
    rows = sorted(ROWS, key=lambda row: -(row['gout'] - 3 * row['sigma']))
    assert worst_margin(rows, 3) == pytest.approx(3e-9)


def test_worst_margin_no_rows():
    with pytest.raises(ValueError, match='no corner rows'):
        worst_margin([], 3)


def corner_rows(step, worst_first):
    # Each step of MP2 takes 1 nS off every corner; the 12 nS corner binds
    rows = [{'gout': value - step * 1e-9, 'sigma': 1e-9} for value in (40e-9, 12e-9, 25e-9)]
    rows.sort(key=lambda row: row['gout'], reverse=not worst_first)
    return rows


def test_ratio_step_worst_corner_first():
    assert largest_step(lambda step: worst_margin(corner_rows(step, True), 3), 60) == 8


def test_ratio_step_worst_corner_last():
    assert largest_step(lambda step: worst_margin(corner_rows(step, False), 3), 60) == 8


def test_ratio_step_margin_exactly_zero_is_not_positive():
    assert largest_step(lambda step: 5.0 - step, 60) == 4


def test_ratio_step_margin_just_below_zero():
    assert largest_step(lambda step: 5.0 - step - 1e-12, 60) == 4


def test_ratio_step_margin_just_above_zero():
    assert largest_step(lambda step: 5.0 - step + 1e-12, 60) == 5


def test_ratio_step_no_positive_width():
    with pytest.raises(ValueError, match='keeps g_out positive'):
        largest_step(lambda step: -100.0 - step, 60)


def test_ratio_step_search_too_narrow():
    with pytest.raises(ValueError, match='widen the search'):
        largest_step(lambda step: 100.0 - step, 60)


def test_gate_area_hand_value():
    # Two stacked pairs of 2 x 5 um x 10 um, and one 0.5 um x 20 um resistor that is not a gate
    groups = {'M1': Group('sg13_hv_nmos', 5.0, 10.0, 2, ['M1A1', 'M1A2', 'M1B1', 'M1B2']),
              'RREF': Group('rppd', 0.5, 20.0, 1, ['R1'])}
    assert gate_area(groups) == pytest.approx(4 * 2 * 5.0 * 10.0)


# Size table
def test_table_round_trip(tmp_path):
    groups = {'M1': Group('sg13_hv_nmos', 5.325, 10.0, 2, ['M1A1', 'M1A2']),
              'RREF': Group('rppd', 0.5, 25.36, 1, ['R1', 'R2'])}
    path = tmp_path / 'round.sizes'
    table.write(path, groups, 'a test')
    back = table.read(path)
    assert back['M1'].finger_w == 5.325 and back['M1'].instances == ['M1A1', 'M1A2']
    assert back['RREF'].l == 25.36


def test_table_committed_reads():
    groups = table.read(ROOT / 'sizing' / 'gmc_integrator.sizes')
    assert len(groups['RREF'].instances) == 16
    assert groups['M1'].instances == ['M1A1', 'M1A2', 'M1B1', 'M1B2']


@pytest.mark.parametrize('case, message', [
    ('garbled.sizes', r'garbled\.sizes:6: unreadable size line'),
    ('unknown_model.sizes', r'unknown_model\.sizes:5: unknown model'),
    ('split_group.sizes', r'split_group\.sizes:6: M1A2 differs from the rest of group M1'),
    ('twice.sizes', r'twice\.sizes:6: instance M1A1 appears twice'),
    ('empty.sizes', r'empty\.sizes: the size table holds no device'),
], ids=['garbled', 'unknown_model', 'split_group', 'twice', 'empty'])
def test_table_rejects(case, message):
    with pytest.raises(ValueError, match=message):
        table.read(CASES / case)


def test_table_missing():
    with pytest.raises(ValueError, match=r'nosuch\.sizes: cannot read the size table'):
        table.read(CASES / 'nosuch.sizes')
