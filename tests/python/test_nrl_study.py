# NRL study

import math
import shutil
import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'sizing'))
import nrl_study  # noqa: E402
from nrl_study import StudyError  # noqa: E402

RUNS = ROOT / 'sizing' / 'nrl_runs'
FIGURES = ROOT / 'doc' / 'nrl_study_figures.rst'
SCHEMATIC = ROOT / 'build' / 'schematic' / 'gmc_integrator.spice'
STUDY = {'probe_steps': 6, 'ratio_low': 0.8, 'ratio_high': 1.3, 'samples': 40, 'mismatch_vc': 1.4}

NETLIST = '''* test netlist
.subckt gmc_integrator inp inn outp outn vc vdd vss
XMP1A outp outp s vdd sg13_hv_pmos w=4.100u l=10.00u ng=2 m=1
XMP2A outp outn s vdd sg13_hv_pmos w=4.080u l=10.00u ng=2 m=1
XMP2B outn outp s vdd sg13_hv_pmos w=4.080u l=10.00u ng=2 m=1
XMP1B outn outn s vdd sg13_hv_pmos w=4.100u l=10.00u ng=2 m=1
XMC1A s outp vdd vdd sg13_hv_pmos w=6.000u l=4.00u ng=2 m=1
XMC1B s outn vdd vdd sg13_hv_pmos w=6.000u l=4.00u ng=2 m=1
XMIA outp nr vdd vdd sg13_hv_pmos w=14.060u l=10.00u ng=4 m=1
XMIB outn nr vdd vdd sg13_hv_pmos w=14.060u l=10.00u ng=4 m=1
XMD nr nr vdd vdd sg13_hv_pmos w=3.515u l=10.00u ng=1 m=1
XM1B1 outp inn m1b vss sg13_hv_nmos w=11.880u l=10.00u ng=2 m=1
XM3A1 outp vc m3a vss sg13_hv_nmos w=11.880u l=10.00u ng=4 m=1
XMB0 nref nref vss vss sg13_hv_nmos w=18.970u l=10.00u ng=2 m=1
XCA1 outp vss cap_cmim w=9.08e-06 l=9.08e-06 m=1
XR1 vdd r1 vss rppd w=0.50u l=27.57u m=1 b=0
.ends
'''


def lines_of(text):
    return {line.split()[0]: line for line in text.split('\n') if line.startswith(('X', 'v'))}


# Netlist variants ----------------------------------------------------------------------

def test_resized_group_takes_finger_times_count():
    text = nrl_study.variant(NETLIST, {'groups': {'MP1': {'finger': 0.3, 'l': 0.45, 'ng': 1}}}, mp2_finger=0.305)
    lines = lines_of(text)
    assert 'w=0.300u l=0.45u ng=1' in lines['XMP1A'] and 'w=0.300u l=0.45u ng=1' in lines['XMP1B']
    assert 'w=0.305u l=0.45u ng=1' in lines['XMP2A'] and 'w=0.305u l=0.45u ng=1' in lines['XMP2B']


def test_drawn_ratio_keeps_the_width_of_mp2():
    lines = lines_of(nrl_study.variant(NETLIST, {}))
    assert 'w=4.080u l=10.00u ng=2' in lines['XMP2A']


def test_missing_instance_fails():
    with pytest.raises(StudyError, match='XMP1B'):
        nrl_study.variant(NETLIST.replace('XMP1B', 'XMQ1B'), {'groups': {'MP1': {'finger': 1, 'l': 1, 'ng': 1}}})


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(StudyError, match='not one'):
        nrl_study.variant(NETLIST.replace('gmc_integrator', 'other'), {})


def test_garbled_size_fails():
    with pytest.raises(StudyError, match='unreadable size'):
        nrl_study.variant(NETLIST.replace('w=4.100u', 'w=4.1x'), {}, mp2_finger=2.0)


def test_sinks_copy_the_reference_finger():
    lines = lines_of(nrl_study.variant(NETLIST, {'sink_fingers': 10}))
    assert lines['XMXA'].startswith('XMXA outp nref vss vss sg13_hv_nmos w=94.850u l=10.00u ng=10')
    assert lines['XMXB'].startswith('XMXB outn nref vss vss sg13_hv_nmos w=94.850u l=10.00u ng=10')


def test_bleed_string_runs_from_outp_to_outn():
    lines = lines_of(nrl_study.variant(NETLIST, {'bleed': {'finger': 0.3, 'l': 10.0, 'count': 3}}))
    assert lines['XMBL1'].split()[1:5] == ['outp', 'vdd', 'bleed1', 'vss']
    assert lines['XMBL2'].split()[1:5] == ['bleed1', 'vdd', 'bleed2', 'vss']
    assert lines['XMBL3'].split()[1:5] == ['bleed2', 'vdd', 'outn', 'vss']


def test_degeneration_moves_the_sources_onto_rppd():
    lines = lines_of(nrl_study.variant(NETLIST, {'degeneration_segments': 2}))
    assert lines['XMIA'].split()[3] == 'sia' and lines['XMD'].split()[3] == 'sd'
    assert lines['XRDSIA1'].split()[1:3] == ['vdd', 'sia1'] and lines['XRDSIA2'].split()[1:3] == ['sia1', 'sia']
    assert 'w=0.50u l=27.57u' in lines['XRDSD2']


def test_probes_take_every_terminal_on_outp():
    text = nrl_study.variant(NETLIST, {'bleed': {'finger': 0.3, 'l': 10.0, 'count': 2}}, probes=True)
    lines = lines_of(text)
    assert lines['XM1B1'].split()[1] == 'outp_m1' and lines['XM3A1'].split()[1] == 'outp_m3'
    assert lines['XMP1A'].split()[1:3] == ['outp_mp1', 'outp']
    assert lines['XMP2B'].split()[1:3] == ['outn', 'outp']
    assert lines['XMBL1'].split()[1] == 'outp_other' and lines['XCA1'].split()[1] == 'outp_other'
    assert lines['vp_other'] == 'vp_other outp outp_other 0'
    assert not any(' outp ' in f' {line} ' for name, line in lines.items()
                   if name in ('XM1B1', 'XM3A1', 'XMIA', 'XMBL1', 'XCA1'))


def test_configuration_swaps_only_the_integrator_schematic():
    text = 'include = "x"\n[[cell]]\nname = "gmc_integrator"\nschematic = "build/schematic/gmc_integrator.spice"\n'
    result = nrl_study.config_text(text, 'nrl_x', 'build/v.spice', parts=True)
    assert result.startswith('name = "nrl_x"\n') and 'schematic = "build/v.spice"' in result
    assert 'deck = "benches/nrl_parts.sp"' in result
    with pytest.raises(StudyError):
        nrl_study.config_text(text.replace('gmc_integrator.spice', 'other.spice'), 'nrl_x', 'v')


def test_area_estimate_by_hand():
    # Four 0.3 um by 10 um devices add 12 um2 to 41*2 + 40.8*2 + 24*2 + 140.6*2 + 35.15 + 118.8*2 + 189.7
    # = 955.25 um2 of gate and 0.5*27.57 = 13.785 um2 of rppd
    text = nrl_study.variant(NETLIST, {'bleed': {'finger': 0.3, 'l': 10.0, 'count': 4}})
    estimate = nrl_study.estimate_area(text, NETLIST, 10000.0)
    assert estimate == pytest.approx(10000.0 + 12.0 * 10000.0 / (955.25 + 13.785), rel=1e-9)


# Designs ---------------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / 'designs.toml'
    path.write_text(text)
    return path


STUDY_TABLE = '[study]\nprobe_steps = 6\nratio_low = 0.8\nratio_high = 1.3\nsamples = 40\nmismatch_vc = 1.4\n'


def test_committed_designs_read():
    study, designs = nrl_study.read_designs()
    assert designs[0]['name'] == 'today' and len(designs) >= 4


@pytest.mark.parametrize('text, message', [
    ('[[design]]\nname = "a"\ntitle = "A"\n', 'study'),
    (STUDY_TABLE, 'no \\[\\[design\\]\\]'),
    (STUDY_TABLE + '[[design]]\nname = "a"\ntitle = "A"\ncolour = 1\n', 'unknown keys'),
    (STUDY_TABLE + '[[design]]\nname = "a"\ntitle = "A"\ngroups = {MP2 = {finger = 1, l = 1, ng = 1}}\n', 'MP2'),
    (STUDY_TABLE + '[[design]]\nname = "a"\ntitle = "A"\ngroups = {MP1 = {finger = 0, l = 1, ng = 1}}\n', 'positive'),
    (STUDY_TABLE + '[[design]]\nname = "a"\ntitle = "A"\n[[design]]\nname = "a"\ntitle = "B"\n', 'twice'),
    (STUDY_TABLE + '[[design]\nname = "a"\n', 'not TOML'),
], ids=['no_study', 'no_design', 'unknown_key', 'mp2_sized', 'zero_finger', 'twice', 'garbled'])
def test_bad_designs_fail(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        nrl_study.read_designs(write(tmp_path, text))


def test_missing_designs_file_fails(tmp_path):
    with pytest.raises(StudyError, match='cannot read'):
        nrl_study.read_designs(tmp_path / 'none.toml')


# Window of Kp2/Kp1 ---------------------------------------------------------------------------

def synthetic(points):
    """A design's Kp2 = Kp1 and slope runs: points maps (corner, vc) to (g_out at 1, slope per unit, g_m)."""
    found = {'name': 'synthetic', 'mp1': 2.0, 'probe': 2.1, 'unity_gout': {}, 'probe_gout': {}, 'unity_ac': {}}
    for key in nrl_study.every():
        at_one, slope, gm = points.get(key, (1000.0, -1000.0, 100.0))
        found['unity_gout'][key] = {'gout_ns': at_one}
        found['probe_gout'][key] = {'gout_ns': at_one + slope * 0.05}
        found['unity_ac'][key] = {'gm_us': gm}
    return found


def test_gain_limit_by_hand():
    # 30 dB is a factor 31.62, and A0 = g_m/(2 g_out)
    assert nrl_study.gain_limit(20.0) == pytest.approx(20000 / (2 * 31.6228), rel=1e-5)


def test_window_by_hand():
    # g_out 416.23 nS at Kp2 = Kp1 falling 1000 nS per unit ratio, limit 316.23 nS: 1.1 to 1.41623
    found = synthetic({key: (416.23, -1000.0, 20.0) for key in nrl_study.every()})
    result = nrl_study.window(found, STUDY)
    assert result['low'] == pytest.approx(1.1, abs=1e-4) and result['high'] == pytest.approx(1.41623, abs=1e-4)
    assert not result['empty']


@pytest.mark.parametrize('first, second', [(('tt', 1.8), ('fs', 2.2)), (('fs', 2.2), ('tt', 1.8))])
def test_window_bounds_come_from_the_right_points_in_either_order(first, second):
    found = synthetic({first: (500.0, -1000.0, 20.0), second: (50.0, -1000.0, 20.0)})
    result = nrl_study.window(found, STUDY)
    assert result['low_at'] == first and result['high_at'] == second
    assert result['empty']


def test_gain_only_at_the_nominal_vc_leaves_other_points_out():
    found = synthetic({('tt', 1.4): (500.0, -1000.0, 20.0)})
    assert nrl_study.window(found, STUDY)['low_at'] == ('tt', 1.4)
    assert nrl_study.window(found, STUDY, (1.8,))['low'] < 1.0


def test_window_just_past_the_gain_limit_is_empty():
    # The point at 1.4 V needs a ratio of at least 1.4 + 1e-4, the one at 1.8 V at most 1.4
    limit = nrl_study.gain_limit(20.0)
    found = synthetic({('tt', 1.4): (limit + 400.1, -1000.0, 20.0), ('tt', 1.8): (400.0, -1000.0, 20.0)})
    assert nrl_study.window(found, STUDY)['empty']
    found = synthetic({('tt', 1.4): (limit + 399.9, -1000.0, 20.0), ('tt', 1.8): (400.0, -1000.0, 20.0)})
    assert not nrl_study.window(found, STUDY)['empty']


def test_rising_g_out_fails():
    with pytest.raises(StudyError, match='does not fall'):
        nrl_study.window(synthetic({('sf', 2.2): (50.0, 10.0, 20.0)}), STUDY)


def test_choice_centres_the_window_on_the_grid():
    # 1.1 to 1.41623 over every point: the middle of the gain limit's fraction is g_out = 158 nS, ratio 1.258
    found = synthetic({key: (416.23, -1000.0, 20.0) for key in nrl_study.every()})
    chosen = nrl_study.choose(STUDY, found)
    assert chosen['ratio'] == pytest.approx(1 + (416.23 - nrl_study.gain_limit(20.0) / 2) / 1000, abs=0.0025)
    assert chosen['finger'] == pytest.approx(round(chosen['finger'] / 0.005) * 0.005)


# Reading the runs -------------------------------------------------------------------------

def test_run_without_its_header_fails(tmp_path):
    path = tmp_path / 'run.txt'
    path.write_text('gout tt vc=1.8: gout_ns=1\n')
    with pytest.raises(StudyError, match='header'):
        nrl_study.read_run(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(StudyError, match='cannot read'):
        nrl_study.read_run(tmp_path / 'none.txt')


def test_run_missing_a_corner_fails():
    text = 'gout tt vc=1.8: gout_ns=1\n'
    with pytest.raises(StudyError, match='no run at ss_hot'):
        nrl_study.points(text, 'gout', 'x', [('tt', 1.8), ('ss_hot', 1.8)])


def test_two_different_runs_at_one_point_fail():
    text = 'supply tt: idd_ua=1\nsupply tt vc=1.8: idd_ua=2\n'
    with pytest.raises(StudyError, match='two different runs'):
        nrl_study.points(text, 'supply', 'x', [('tt', 1.8)])


def test_garbled_run_fails():
    with pytest.raises(StudyError):
        nrl_study.points('gout tt vc=1.8: gout_ns=nan\n', 'gout', 'x', [('tt', 1.8)])


def copy_runs(tmp_path):
    folder = tmp_path / 'runs'
    shutil.copytree(RUNS, folder)
    return folder


def test_stale_final_runs_fail(tmp_path):
    # A final run whose MP2 differs from the window's choice must be run again
    folder = copy_runs(tmp_path)
    path = folder / 'bleed' / 'final_ac.txt'
    head, rest = path.read_text().split('\n', 1)
    finger = head.rsplit('MP2 finger ', 1)[1].split()[0]
    for name in (folder / 'bleed').glob('final_*.txt'):
        name.write_text(name.read_text().replace(f'MP2 finger {finger} um', 'MP2 finger 9.999 um', 1))
    study, designs = nrl_study.read_designs()
    design = next(d for d in designs if d['name'] == 'bleed')
    with pytest.raises(StudyError, match='run make nrl-study again'):
        nrl_study.read_design(folder / 'bleed', design, study)


def test_committed_figures_equal_a_fresh_reading():
    print('nrl_study: the tables from the committed runs')
    text = nrl_study.report(RUNS, SCHEMATIC, 'make nrl-study (sizing/nrl_study.py)')
    assert text == FIGURES.read_text()


# Second opinions on the committed runs --------------------------------------------------

@pytest.fixture(scope='module')
def designs():
    study, designs = nrl_study.read_designs()
    found = {d['name']: nrl_study.read_design(RUNS / d['name'], d, study) for d in designs}
    return study, designs, found


def test_group_shares_add_up_to_the_gout_bench(designs):
    study, listed, found = designs
    for design in (d for d in listed if not d.get('noise_only')):
        item = found[design['name']]
        for key in nrl_study.every():
            parts = item['parts'][key]
            shares = sum(parts[f'g_{group}_ns'] for group in ('m1', 'm3', 'mi', 'mp1', 'mp2', 'other'))
            assert shares == pytest.approx(parts['g_total_ns'], rel=0.01, abs=0.2), (design['name'], key)
            assert parts['g_total_ns'] == pytest.approx(item['gout'][key]['gout_ns'], rel=0.01, abs=0.2)


def test_gain_from_g_m_and_g_out_matches_the_ac_bench(designs):
    # A0 = g_m/(2 g_out) by hand against the ac bench's DC gain at tt, 1.8 V
    study, listed, found = designs
    for design in (d for d in listed if not d.get('noise_only')):
        item = found[design['name']]
        gm = item['ac'][('tt', 1.8)]['gm_us']
        gout = item['gout'][('tt', 1.8)]['gout_ns']
        hand = 20 * math.log10(gm * 1e3 / (2 * gout))
        assert hand == pytest.approx(item['ac'][('tt', 1.8)]['dc_gain_db'], abs=1.0), design['name']


def test_straight_lines_predict_the_final_g_out(designs):
    study, listed, found = designs
    for design in (d for d in listed if not d.get('noise_only')):
        item = found[design['name']]
        guess = nrl_study.predicted(item, study, item['mp2'] / item['mp1'])
        for key in nrl_study.every():
            assert guess[key] == pytest.approx(item['gout'][key]['gout_ns'], rel=0.05, abs=2.0), (design['name'], key)


def test_hand_sigma_brackets_the_samples(designs):
    study, listed, found = designs
    base = SCHEMATIC.read_text()
    texts = {d['name']: nrl_study.variant(base, d, found[d['name']]['mp2']) for d in listed}
    full = [d for d in listed if not d.get('noise_only')]
    for name, area, gm, current, strong, weak, samples in nrl_study.mismatch_rows(found, texts, full, 0.0045):
        assert strong < samples < weak, name


def test_hand_sigma_by_hand():
    # 1 um by 1 um: sigma of dVt 6.364 mV; 10 uS at 2 uA gives gm^2/I = 50 uS/V, so 318.2 nS a node
    # at alpha = 1, and g_out takes sqrt(2)/4 of it
    assert nrl_study.hand_sigma(10.0, 2.0, 1.0, 1.0, 0.0045, 1.0) == pytest.approx(112.5, rel=1e-3)
    with pytest.raises(StudyError):
        nrl_study.hand_sigma(10.0, 0.0, 1.0, 1.0, 0.0045, 1.0)


def test_straight_lines_predict_the_change_from_kp2_equal_kp1(designs):
    # Within 3 % of the change that the ratio makes, plus 2 nS, which a slope off by a factor 2 cannot meet
    study, listed, found = designs
    for design in (d for d in listed if not d.get('noise_only')):
        item = found[design['name']]
        guess = nrl_study.predicted(item, study, item['mp2'] / item['mp1'])
        for key in nrl_study.every():
            simulated = item['gout'][key]['gout_ns']
            change = abs(simulated - item['unity_gout'][key]['gout_ns'])
            assert abs(guess[key] - simulated) <= 0.03 * change + 2.0, (design['name'], key)


# Readers of signoff sim's mismatch summaries and row lines --------------------------------

from sim_output import SimOutputError, mismatch_runs, rows  # noqa: E402


def test_mismatch_summary_reads():
    text = 'gout tt vc=1.4 mismatch: gout_ns=-276.26..651.04(sigma 210), gout_self_cm_ns=1..2(sigma 0.5)\n'
    assert mismatch_runs(text, 'gout') == {'tt vc=1.4': {'gout_ns': (-276.26, 651.04, 210.0),
                                                         'gout_self_cm_ns': (1.0, 2.0, 0.5)}}


@pytest.mark.parametrize('text', [
    'gout tt vc=1.4 mismatch: gout_ns=-276.26..651.04\n',
    'gout tt vc=1.4 mismatch: gout_ns=1..2(sigma nan)\n',
    'gout tt mismatch: gout_ns=1..2(sigma 1)\ngout tt mismatch: gout_ns=1..2(sigma 1)\n',
    'gout tt vc=1.4: gout_ns=1\n',
], ids=['no_sigma', 'nan_sigma', 'twice', 'no_summary'])
def test_garbled_or_missing_mismatch_summary_fails(text):
    with pytest.raises(SimOutputError):
        mismatch_runs(text, 'gout')


def test_row_verdicts_read_in_order():
    text = ('row dc_gain, met on the schematic: 47.2 dB (at least 30) at tt\n'
            'row dc_gain, missed on the schematic: 26.1 dB (at least 30) at fs\n')
    found = rows(text)
    assert [met for met, _ in found['dc_gain']] == [True, False]


def test_unreadable_row_line_fails():
    with pytest.raises(SimOutputError):
        rows('row dc_gain, skipped on the schematic\n')


def test_least_sigma_by_hand_and_against_the_square_law_device():
    # 400 nS at lambda 0.01/V needs 40 uA; at 0.5 V of overdrive and kp 25 uA/V2 that is W/L = 12.8, so
    # g_m = 160 uS and the hand sigma of that device at alpha = 0.5 must agree: 223.6 nS
    assert nrl_study.least_sigma(400.0, 0.01, 1.0, 0.5, 0.005, 25e-6) == pytest.approx(223.6, rel=1e-3)
    assert nrl_study.hand_sigma(160.0, 40.0, 12.8, 1.0, 0.005, 0.5) == pytest.approx(223.6, rel=1e-3)
    with pytest.raises(StudyError):
        nrl_study.least_sigma(400.0, 0.0, 1.0, 0.5, 0.005, 25e-6)


def test_requirement_supply_adds_four_devices_to_today(designs):
    study, listed, found = designs
    base = SCHEMATIC.read_text()
    texts = {d['name']: nrl_study.variant(base, d, found[d['name']]['mp2']) for d in listed}
    full = [d for d in listed if not d.get('noise_only')]
    today = found['today']
    for name, l, lam, needed, supply, sigma in nrl_study.requirement_rows(found, texts, full, 0.0045, 24.3e-6, 0.7):
        hand = today['supply'][('tt', 1.8)]['idd_ua'] + 4 * (needed - today['parts'][('tt', 1.8)]['id_mp1_ua'])
        assert supply == pytest.approx(hand), name
        limit = nrl_study.gain_limit(found[name]['unity_ac'][('tt', 1.8)]['gm_us'])
        assert needed * lam * 1e3 == pytest.approx(limit), name
