# Second opinion

import json
import math
from pathlib import Path

import pytest

from sizing import second_opinion as so

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / 'build' / 'sizing' / 'second_opinion.json'


def case(kind, model, simulated):
    return so.row(f'{kind} case', kind, model, simulated)


# Bounds, each side of the limit and in both orders
@pytest.mark.parametrize('kind', sorted(so.BOUNDS))
def test_just_inside_passes(kind):
    bound = so.BOUNDS[kind]
    if kind in so.ABSOLUTE:
        rows = [case(kind, 0.5 + 0.99 * bound, 0.5), case(kind, 0.5, 0.5 + 0.99 * bound)]
    else:
        rows = [case(kind, 1.0 + 0.99 * bound, 1.0), case(kind, 1.0 - 0.99 * bound, 1.0)]
    assert so.judge(rows) == []


@pytest.mark.parametrize('kind', sorted(so.BOUNDS))
def test_just_past_fails_either_way(kind):
    bound = so.BOUNDS[kind]
    if kind in so.ABSOLUTE:
        rows = [case(kind, 0.5 + 1.01 * bound, 0.5), case(kind, 0.5, 0.5 + 1.01 * bound)]
    else:
        rows = [case(kind, 1.0 + 1.01 * bound, 1.0), case(kind, 1.0 - 1.01 * bound, 1.0)]
    assert len(so.judge(rows)) == 2


def test_factor_of_two_fails_everywhere():
    for kind in so.BOUNDS:
        assert so.judge([case(kind, 2.0, 1.0)]), kind
        assert so.judge([case(kind, 0.5, 1.0)]) or kind in so.ABSOLUTE, kind


def test_swapped_sign_fails():
    assert so.judge([case('g_load', -1e-9, 1e-9)]) == ['g_load case: the sign differs']
    assert so.judge([case('r_n', 1e6, -1e6)]) == ['r_n case: the sign differs']


def test_absolute_bound_ignores_sign_near_zero():
    assert so.judge([case('cm_slope', 0.02, -0.03)]) == []
    assert so.judge([case('cm_slope', 0.1, -0.1)]) == ['cm_slope case: difference +0.200 passes 0.15']


def test_not_a_number_fails():
    assert so.judge([case('gm', math.nan, 1e-5)]) == ['gm case: not a number']


def test_relative_difference_against_simulation():
    assert so.difference(1.1, 1.0) == pytest.approx(0.1)
    assert so.difference(-1.1, -1.0) == pytest.approx(-0.1)
    assert so.difference(0.55, 0.5, absolute=True) == pytest.approx(0.05)
    assert so.difference(1.0, 0.0) == math.inf


# Saturation and current margins
def test_saturation_margin_zero_fails():
    entries = [{'name': 'zero', 'kind': 'saturation', 'margin': 0.0},
               {'name': 'small', 'kind': 'saturation', 'margin': 1e-6}]
    assert so.saturation_failures(entries) == ['zero: out of saturation by -0.000 V']


def test_follower_current_just_under_five_percent_fails():
    entries = [{'name': 'under', 'kind': 'current', 'margin': 0.049 * 40e-6, 'ib': 40e-6},
               {'name': 'over', 'kind': 'current', 'margin': 0.051 * 40e-6, 'ib': 40e-6}]
    failures = so.saturation_failures(entries)
    assert len(failures) == 1 and failures[0].startswith('under')


# Reading ngspice's output
def test_values_read():
    values = so.parse_values('Doing analysis\ngm_0 = 2.000e-05\nkt_0 = 4.7e-01\n', 'here')
    assert values == {'gm_0': 2e-05, 'kt_0': 0.47}


def test_no_values_fails():
    with pytest.raises(RuntimeError, match='printed no figure'):
        so.parse_values('Error: something\n', 'here')


def test_missing_value_fails():
    with pytest.raises(RuntimeError, match='printed no gm_1'):
        so.need({'gm_0': 1.0}, 'gm_1', 'here')


def test_netlist_without_integrator_fails(tmp_path):
    netlist = tmp_path / 'other.spice'
    netlist.write_text('* other\n.subckt other a b\n.ends\n')
    with pytest.raises(RuntimeError, match='holds no gmc_integrator'):
        so.compare(netlist, ROOT / 'sizing' / 'gmc_integrator.sizes', {}, {'target': {}}, tmp_path)


def test_load_deck_needs_every_load_device():
    with pytest.raises(RuntimeError, match='expected 6 load devices'):
        so.load_deck('XMP1A outp outp s vdd sg13_hv_pmos w=2u l=10u ng=2\n', 'tt', {}, 1e-6)


# This build's run
def test_this_run_is_complete_and_fresh():
    assert REPORT.exists(), f'{REPORT} is missing; run make second-opinion'
    data = json.loads(REPORT.read_text())
    sources = [ROOT / 'build' / 'schematic' / 'gmc_integrator.spice', ROOT / 'sizing' / 'gmc_integrator.sizes',
               ROOT / 'sizing' / 'device_params.txt']
    for source in sources:
        assert REPORT.stat().st_mtime >= source.stat().st_mtime, f'{REPORT} is older than {source}'
    kinds = {row['kind'] for row in data['rows']}
    assert kinds == set(so.BOUNDS), f'the run lacks {set(so.BOUNDS) - kinds}'
    assert len([entry for entry in data['saturation'] if entry['kind'] == 'saturation']) == 16


def test_this_run_inside_bounds():
    data = json.loads(REPORT.read_text())
    assert data['failures'] == []
