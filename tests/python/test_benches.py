# Sign and scale of the integrator benches (design review cases R1 and S1)
#
# Each bench deck that make builds from xschem is run in plain ngspice, once
# with the block's schematic at tt and once with stand-ins whose expected
# figures are derived in their own comments (tests/cases/benches).

import math

import pytest

from deck import run


def close(value, expected, relative):
    return abs(value - expected) <= relative * abs(expected)


# Case R1: a 10 MOhm resistor in place of the block reads +100 nS, both instances
def test_resistor_reads_plus_100_ns(tmp_path):
    values = run('gout', tmp_path, 'resistor_10meg.sp')
    assert close(values['gout_ns'], 100.0, 1e-4), values
    assert close(values['gout_self_cm_ns'], 100.0, 1e-4), values


def test_negative_resistor_keeps_its_sign(tmp_path):
    values = run('gout', tmp_path, 'resistor_minus_10meg.sp')
    assert close(values['gout_ns'], -100.0, 1e-4), values
    assert close(values['gout_self_cm_ns'], -100.0, 1e-4), values


# Case S1: the sign of g_m and v_out, with a stand-in of each sign
@pytest.mark.parametrize('standin, sign', [('transconductor_positive.sp', 1), ('transconductor_negative.sp', -1)])
def test_tune_bench_reads_the_sign_of_gm(tmp_path, standin, sign):
    values = run('tune', tmp_path, standin)
    assert close(values['gm_us'], 20.0 * sign, 1e-3), values
    assert close(values['gm_self_cm_us'], 20.0 * sign, 1e-3), values
    assert abs(values['tune_up_pct']) < 1e-3 and abs(values['tune_down_pct']) < 1e-3, values


@pytest.mark.parametrize('standin, phase', [('transconductor_positive.sp', 0.0), ('transconductor_negative.sp', 180.0)])
def test_ac_bench_gain_phase_and_ugf(tmp_path, standin, phase):
    values = run('ac', tmp_path, standin)
    assert close(values['dc_gain_db'], 40.0, 1e-3), values
    assert abs(abs(values['dc_phase_deg']) - phase) < 0.1, values
    # |H| = g_m / |g_node + j w C| = 1 at f_u = sqrt(g_m^2 - g_node^2) / (2 pi C), g_node = 0.2 uS
    f_u = math.sqrt(20e-6 ** 2 - 0.2e-6 ** 2) / (2 * math.pi * 1e-12)
    assert close(values['ugf_hz'], f_u, 0.01), (values['ugf_hz'], f_u)
    assert close(values['cnode_pf'], 1.0, 0.01), values
    assert close(values['gm_us'], 20.0 * (1 if phase == 0 else -1), 1e-3), values


@pytest.mark.parametrize('standin, sign', [('transconductor_positive.sp', 1), ('transconductor_negative.sp', -1)])
def test_startup_bench_reads_the_sign_of_v_out(tmp_path, standin, sign):
    values = run('startup', tmp_path, standin)
    # 1 mV at a DC gain of 100; the stand-in holds its common mode at 1.8 V throughout
    assert close(values['vout_end_mv'], 100.0 * sign, 0.01), values
    assert values['settle_us'] == 0, values


# Case R12: a latched output is printed as a failed settling time
def test_startup_bench_prints_a_latch_as_a_failure(tmp_path):
    values = run('startup', tmp_path, 'latch.sp')
    assert values['vout_end_mv'] > 1000 and values['settle_us'] == 1000, values


def test_supply_bench_reads_the_supply_current(tmp_path):
    values = run('supply', tmp_path, 'transconductor_positive.sp')
    assert close(values['idd_ua'], 33.0, 1e-3), values
    assert close(values['vocm_v'], 1.8, 1e-3), values


def test_offset_bench_reads_a_known_offset(tmp_path):
    values = run('offset', tmp_path, 'offset_2mv.sp')
    assert close(values['vos_mv'], 2.0, 1e-3), values


# The servo holds v_out at -V_sig / 1000 and leaves 2 mV / (100 x 1000) of the offset, at a DC gain of 100
@pytest.mark.parametrize('standin, phase, offset', [
    ('transconductor_positive.sp', 0.0, 0.0), ('transconductor_negative.sp', 180.0, 0.0), ('offset_2mv.sp', 0.0, 2.0),
], ids=['positive', 'negative', 'offset_2mv'])
def test_nulled_ac_bench_reads_gain_and_offset(tmp_path, standin, phase, offset):
    values = run('ac_nulled', tmp_path, standin)
    assert close(values['dc_gain_db'], 40.0, 1e-4), values
    assert abs(abs(values['dc_phase_deg']) - phase) < 0.01, values
    assert abs(values['vos_mv'] - offset) < 1e-4, values
    assert abs(values['vout_dc_mv'] - offset / 1000) < 1e-6, values


def test_thd_bench_reads_a_known_third_harmonic(tmp_path):
    values = run('thd', tmp_path, 'cubic.sp')
    expected = 100 * (2.5e-6 * 0.4 ** 3 / 4) / (10e-6 * 0.4 + 3 * 2.5e-6 * 0.4 ** 3 / 4)
    assert close(values['thd_pct'], expected, 0.01), (values, expected)
    assert close(values['thd_self_cm_pct'], expected, 0.01), (values, expected)


# The block itself at tt: a positive input gives a positive v_out and a positive g_m
def test_block_positive_input_positive_output(tmp_path):
    values = run('startup', tmp_path / 'startup')
    assert values['vout_end_mv'] > 0, values
    values = run('tune', tmp_path / 'tune')
    assert values['gm_us'] > 0 and values['gm_self_cm_us'] > 0, values
    values = run('ac', tmp_path / 'ac')
    assert abs(values['dc_phase_deg']) < 1.0, values


# Without mismatch the servo has nothing to null, so both ac benches give the same gain
def test_block_nulled_gain_equals_free_gain(tmp_path):
    free = run('ac', tmp_path / 'ac')
    nulled = run('ac_nulled', tmp_path / 'ac_nulled')
    assert abs(nulled['vos_mv']) < 1e-3, nulled
    assert abs(nulled['dc_gain_db'] - free['dc_gain_db']) < 0.01, (free, nulled)
