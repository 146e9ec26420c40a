# device_voltages: largest terminal voltages of the block's MOS devices (design review case R13)

import contextlib
import io
import json
import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import device_voltages as dv  # noqa: E402

CASES = ROOT / 'tests' / 'cases' / 'device_voltages'
PORT_NODES = {'inp': 'inp', 'inn': 'inn', 'outp': 'outp', 'outn': 'outn', 'vc': 'vc', 'vdd': 'vdd', 'vss': '0'}


def raw(voltages):
    """An ASCII operating-point raw file, in the layout that ngspice writes."""
    names = list(voltages)
    lines = ['Title: * test case', 'Plotname: Operating Point', 'Flags: real',
             f'No. Variables: {len(names)}', 'No. Points: 1', 'Variables:']
    lines += [f'\t{k}\tv({name})\tvoltage' for k, name in enumerate(names)]
    lines += ['Values:', f' 0\t{voltages[names[0]]:.15e}'] + [f'\t{voltages[name]:.15e}' for name in names[1:]]
    return '\n'.join(lines) + '\n'


def peaks(netlist, path):
    ports, devices = dv.read_netlist(CASES / netlist)
    _, columns = dv.read_raw(path)
    return dv.worst(devices, ports, [('op', columns, path.name)])


def environment(folder, netlist):
    return {'SIGNOFF_DIR': str(folder), 'SIGNOFF_HEADER': str(CASES / 'header.spice'),
            'SIGNOFF_NETLIST': str(CASES / netlist), 'SIGNOFF_VDD': '3.6', 'SIGNOFF_VC': '1.4',
            'SIGNOFF_CORNER': 'tt_3v6'}


def run_main(folder, netlist, schematic='standin_schematic.spice'):
    """Exit status and printed lines of the script, run on a stand-in block."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = dv.main(['--schematic', str(CASES / schematic)], environment(folder, netlist))
    return status, output.getvalue().splitlines()


def plain_raw(path):
    """{vector name: values} of an ngspice ASCII raw file, read without the script's reader."""
    head, body = path.read_text().split('\nValues:\n')
    names = [line.split('\t')[2] for line in head.split('Variables:\n')[1].splitlines()]
    words = body.split()
    width = len(names) + 1
    rows = [words[k:k + width] for k in range(0, len(words), width)]
    return {name: [float(row[k + 1]) for row in rows] for k, name in enumerate(names)}


# Rating edge: 3.301 V and 3.299 V from drain to vss, read back exactly
@pytest.mark.parametrize('case, value, within', [('past_rating.raw', 3.301, False),
                                                 ('below_rating.raw', 3.299, True)])
def test_rating_edge(case, value, within):
    found = peaks('one_nmos.spice', CASES / case)
    print(f'device_voltages: {case} gives vds {found["vds"].value!r} V on {found["vds"].device.name}')
    assert found['vds'].value == value and found['vds'].device.name == 'XM1'
    names = dv.schematic_names([found['vds'].device], [])
    record = dv.summary(found, names, dv.PORTS)
    assert dv.figures(record)[0] == f'vds_max_v = {value}'
    assert dv.within_rating(found['vds'].value) is within
    assert record['vds']['within_rating'] is within


# Each kind's worst device, set up so that XA or XB leads in that kind alone
LEADING = {
    'vds': ({'d': 3.0, 'g': 0.0, 's': 0.0, 'b': 0.0}, {'d': 2.0, 'g': 0.0, 's': 0.0, 'b': 0.0}),
    'vgs': ({'d': 1.0, 'g': 2.5, 's': 0.0, 'b': 0.0}, {'d': 1.0, 'g': 2.0, 's': 0.0, 'b': 0.0}),
    'vgd': ({'d': 1.0, 'g': 3.0, 's': 0.0, 'b': 0.0}, {'d': 1.0, 'g': 2.5, 's': 0.0, 'b': 0.0}),
    'vbs': ({'d': 1.0, 'g': 0.0, 's': 0.5, 'b': 3.0}, {'d': 1.0, 'g': 0.0, 's': 0.5, 'b': 2.0}),
}
EXPECTED = {'vds': 3.0, 'vgs': 2.5, 'vgd': 2.0, 'vbs': 2.5}


@pytest.mark.parametrize('kind', dv.KINDS)
@pytest.mark.parametrize('leader', ['XA', 'XB'])
@pytest.mark.parametrize('netlist', ['two_devices.spice', 'two_devices_reversed.spice'])
def test_worst_device_in_both_orders(tmp_path, kind, leader, netlist):
    high, low = LEADING[kind]
    levels = {'XA': high, 'XB': low} if leader == 'XA' else {'XA': low, 'XB': high}
    voltages = {'inp': 1.65, 'vdd': 3.6}
    for device, terminals in levels.items():
        suffix = device[1].lower()
        voltages.update({f'xdut.{terminal}{suffix}': level for terminal, level in terminals.items()})
    path = tmp_path / 'op.raw'
    path.write_text(raw(voltages))
    found = peaks(netlist, path)
    print(f'device_voltages: {kind} led by {leader} in {netlist}: {found[kind].device.name}')
    assert found[kind].device.name == leader
    assert found[kind].value == EXPECTED[kind]


# Unreadable inputs fail with a message
@pytest.mark.parametrize('case, message', [
    ('no_such.raw', 'cannot read'),
    ('bad_header.raw', 'no count of variables'),
    ('short_values.raw', 'expected 2 points of 4 variables'),
    ('not_a_number.raw', 'is not a number'),
])
def test_unreadable_raw_fails(case, message):
    with pytest.raises(dv.DeviceVoltageError, match=message):
        dv.read_raw(CASES / case)


def test_node_missing_from_raw_fails():
    with pytest.raises(dv.DeviceVoltageError, match=r'no voltage of node xdut\.mid \(d of XM1\)'):
        peaks('one_nmos.spice', CASES / 'missing_node.raw')


def test_netlist_without_mos_fails():
    with pytest.raises(dv.DeviceVoltageError, match='no MOS device in gmc_integrator'):
        dv.read_netlist(CASES / 'no_mos.spice')


def test_thin_oxide_device_fails():
    with pytest.raises(dv.DeviceVoltageError, match='XM2 is a thin-oxide sg13_lv_nmos'):
        dv.read_netlist(CASES / 'thin_oxide.spice')


def test_missing_environment_fails(tmp_path, capsys):
    environ = environment(tmp_path, 'standin.spice')
    del environ['SIGNOFF_NETLIST']
    assert dv.main([], environ) == 1
    assert 'SIGNOFF_NETLIST is not set' in capsys.readouterr().err


def test_missing_netlist_file_fails(tmp_path, capsys):
    assert run_main(tmp_path, 'no_such.spice')[0] == 1
    assert 'no file' in capsys.readouterr().err


def test_failing_ngspice_run_fails(tmp_path, capsys):
    status, lines = run_main(tmp_path, 'unknown_cell.spice')
    assert status == 1 and not any('_max_v' in line for line in lines)
    assert 'ngspice failed' in capsys.readouterr().err


CONDITIONS = [condition for condition, _, _, _ in dv.OPERATING_POINTS] + [dv.STARTUP[0]]


# A real run on the stand-in block, one nmos and one pmos of the kit
@pytest.fixture(scope='module')
def standin(tmp_path_factory):
    folder = tmp_path_factory.mktemp('standin')
    status, lines = run_main(folder, 'standin.spice')
    print('\n'.join(lines))
    assert status == 0, (folder / 'ngspice.log').read_text()[-2000:]
    return folder, lines


def test_standin_saves_inner_nodes(standin):
    folder, lines = standin
    for condition in CONDITIONS:
        names = plain_raw(folder / f'{condition}.raw')
        assert {'v(xdut.mid)', 'v(xdut.tail)', 'v(outp)', 'v(vdd)'} <= set(names), condition
    assert len(plain_raw(folder / 'startup.raw')['time']) > 1000


@pytest.mark.parametrize('kind', dv.KINDS)
def test_reported_voltage_is_the_node_difference(standin, kind):
    folder, lines = standin
    entry = json.loads((folder / 'device_voltages.json').read_text())['worst'][kind]
    table = plain_raw(folder / f'{entry["condition"]}.raw')
    point = 0 if entry['time_s'] is None else table['time'].index(entry['time_s'])
    nodes = [PORT_NODES.get(entry['terminals'][terminal], f'xdut.{entry["terminals"][terminal]}')
             for terminal in entry['across']]
    levels = [0.0 if node == '0' else table[f'v({node})'][point] for node in nodes]
    print(f'device_voltages: {kind} {entry["value_v"]:.6f} V on {entry["device"]} ({entry["schematic"]}) '
          f'across {nodes}, {entry["condition"]}')
    assert entry['value_v'] > 0.5
    assert abs(entry['value_v'] - abs(levels[0] - levels[1])) < 1e-6
    assert entry['schematic'] == {'X1': 'MN', 'X2': 'MP'}[entry['device']]
    assert f'{kind}_max_v = {entry["value_v"]:.9g}' in lines


def test_raw_file_of_another_condition_fails(standin):
    folder, _ = standin
    runs = dv.read_runs([('overdrive_pos', folder / 'op.raw')])
    with pytest.raises(dv.DeviceVoltageError, match=r'inp is not held at 1\.85 V'):
        dv.check_inputs(runs, 3.6)


def test_pulled_output_sits_at_vss(standin):
    folder, _ = standin
    for condition, output in (('outp_low', 'v(outp)'), ('outn_low', 'v(outn)'), ('op', None)):
        level = plain_raw(folder / f'{condition}.raw')['v(outp)' if output is None else output][0]
        print(f'device_voltages: {output or "outp"} at {level:.6f} V in {condition}')
        assert (abs(level) < dv.PULLED_V) == (output is not None), condition


def test_swapped_drain_and_source_give_the_same_voltages(standin):
    folder, _ = standin
    runs = dv.read_runs([(condition, folder / f'{condition}.raw')
                         for condition in CONDITIONS])
    found = {}
    for netlist in ('standin.spice', 'standin_swapped.spice'):
        ports, devices = dv.read_netlist(CASES / netlist)
        found[netlist] = dv.worst(devices, ports, runs)
    turned, straight = found['standin.spice'], found['standin_swapped.spice']
    print(f'device_voltages: vds {turned["vds"].value:.6f} V and {straight["vds"].value:.6f} V')
    assert turned['vds'].value == straight['vds'].value
    for kind in dv.KINDS:
        assert turned[kind].value == straight[kind].value, kind
        assert turned[kind].device.name == straight[kind].device.name, kind


# Schematic names of extracted devices
def test_schematic_names():
    _, devices = dv.read_netlist(CASES / 'extracted_excerpt.spice')
    _, reference = dv.read_netlist(CASES / 'schematic_excerpt.spice')
    names = dv.schematic_names(devices, reference)
    print(f'device_voltages: {names}')
    assert names == {'X0': 'MIA', 'X87': 'MC1A', 'X95': 'MP2A', 'X33': 'dummy',
                     'X500': 'unmatched', 'X501': 'unmatched', 'X502': 'unmatched'}


def test_parallel_schematic_devices_are_all_named():
    _, devices = dv.read_netlist(CASES / 'extracted_excerpt.spice')
    _, reference = dv.read_netlist(CASES / 'parallel_schematic.spice')
    assert dv.schematic_names(devices, reference)['X0'] == 'MIA1/MIA2'


def test_built_schematic_names_an_extracted_line():
    if not dv.SCHEMATIC.is_file():
        raise AssertionError(f'no {dv.SCHEMATIC}: run make netlists first')
    _, devices = dv.read_netlist(CASES / 'extracted_excerpt.spice')
    names = dv.schematic_names(devices, dv.read_netlist(dv.SCHEMATIC)[1])
    assert (names['X0'], names['X87'], names['X95'], names['X500']) == ('MIA', 'MC1A', 'MP2A', 'unmatched')


# The two groups of conditions, each with the larger value in either order
@pytest.mark.parametrize('normal, pulled', [(3.1, 3.6), (3.6, 3.1)])
def test_group_figures_take_each_groups_largest(normal, pulled):
    def entry(value):
        return {kind: {'value_v': value if kind == 'vgs' else 0.5} for kind in dv.KINDS}
    by_condition = {'op': entry(normal), 'overdrive_pos': entry(1.0), 'outp_low': entry(pulled),
                    'outn_low': entry(0.7), 'startup': entry(0.9)}
    print(f'device_voltages: groups of {normal} and {pulled}')
    assert dv.group_figures(by_condition) == [f'normal_max_v = {normal:.9g}', f'pulled_max_v = {pulled:.9g}']


def test_group_without_a_condition_fails():
    with pytest.raises(dv.DeviceVoltageError, match='no pulled condition'):
        dv.group_figures({'op': {kind: {'value_v': 1.0} for kind in dv.KINDS}})
