# CACE templates against the xschem testbenches and the specification's corners

import re
import tomllib

import pytest
import yaml

from deck import ROOT

TEMPLATES = ROOT / 'cace' / 'templates'
SOURCE = ROOT / 'cace' / 'gmc_integrator.yaml'
BLOCK = re.compile(r'(C \{devices/code_shown\.sym\} [^\n]*\{name=BENCH only_toplevel=false\nvalue=")(.*?)("\})', re.S)
DEFAULTS = re.compile(r'^(\* Defaults for a run outside.*|\.param vdd=3\.3 vc=1\.8|\.lib corner\w+\.lib \w+)$')
CACE_LINES = [r'.lib CACE\{root\}/cace/corners.lib CACE\{corner\}', r'.option seed=CACE\{seed=1\}',
              r'.param vdd=CACE\{vdd\} vc=CACE\{vc\}', r'.include CACE\{DUT_path\}']


def split(path):
    """The schematic outside its BENCH code block, and the block's lines."""
    text = path.read_text()
    matches = list(BLOCK.finditer(text))
    assert len(matches) == 1, f'{path.name} has {len(matches)} BENCH code blocks, expected one'
    match = matches[0]
    return text[:match.start(2)] + text[match.end(2):], match.group(2).split('\n')


def bench_of(template):
    _, lines = split(template)
    found = re.search(r'xschem/(tb_\w+)\.sch', lines[1])
    assert found, f'{template.name} names no testbench on the first line of its code block'
    return ROOT / 'xschem' / f'{found.group(1)}.sch'


def used():
    parameters = yaml.safe_load(SOURCE.read_text())['parameters'].values()
    return {parameter['tool']['ngspice']['template'] for parameter in parameters
            if isinstance(parameter['tool'], dict) and 'ngspice' in parameter['tool']}


def test_every_template_is_used():
    files = {path.name for path in TEMPLATES.glob('*.sch')}
    print(f'templates: {sorted(files)}')
    assert files == used()


@pytest.mark.parametrize('name', sorted(used()))
def test_circuit_equals_the_testbench(name):
    template = TEMPLATES / name
    outside, _ = split(template)
    assert outside == split(bench_of(template))[0], f'{name} differs from {bench_of(template).name} outside its code'


@pytest.mark.parametrize('name', sorted(used()))
def test_code_takes_the_conditions_from_cace(name):
    _, lines = split(TEMPLATES / name)
    for line in CACE_LINES:
        assert line in lines, f'{name} has no line {line}'
    assert 'set num_threads=1' in lines
    assert any(re.search(r'CACE\\\{simpath\\\}/CACE\\\{filename\\\}_CACE\\\{N\\\}\.data', line) for line in lines)
    assert not [line for line in lines if DEFAULTS.match(line)], f'{name} keeps the defaults of its testbench'


# A template named after its bench runs the bench's own code, with lines added
@pytest.mark.parametrize('name', sorted(name for name in used() if (ROOT / 'xschem' / f'tb_{name[:-4]}.sch').is_file()))
def test_bench_code_is_kept(name):
    _, ours = split(TEMPLATES / name)
    _, theirs = split(ROOT / 'xschem' / f'tb_{name}')
    remaining = iter(ours)
    for line in theirs:
        if line and not DEFAULTS.match(line):
            assert any(line == candidate for candidate in remaining), f'{name} lost or moved the line {line!r}'


def test_corners_match_the_specification():
    with open(ROOT / 'signoff' / 'olive_ladder.limits.toml', 'rb') as handle:
        corners = tomllib.load(handle)['corner']
    text = (ROOT / 'cace' / 'corners.lib').read_text()
    for corner in corners:
        match = re.search(rf'^\.lib {corner["name"]}\n(.*?)^\.endl {corner["name"]}$', text, re.S | re.M)
        assert match, f'cace/corners.lib has no section {corner["name"]}'
        body = match.group(1)
        expected = [f'.lib cornerMOShv.lib mos_{corner["process"]}', f'.lib cornerRES.lib res_{corner.get("res", "typ")}',
                    f'.lib cornerCAP.lib cap_{corner.get("cap", "typ")}', f'.temp {corner["temp"]}']
        for line in expected:
            assert re.search(rf'^{re.escape(line)}$', body, re.M), f'section {corner["name"]} has no {line}'
        print(f'corners: {corner["name"]} as specified')
    source = yaml.safe_load(SOURCE.read_text())
    assert source['default_conditions']['corner']['enumerate'] == [corner['name'] for corner in corners]
    assert float(source['default_conditions']['vdd']['typical']) == corners[0]['vdd']
