# CACE templates against their generator, the xschem testbenches and the specification's corners

import importlib.util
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

# Load the generator by its path, because the venv's own package is named cace
_spec = importlib.util.spec_from_file_location('cace_templates', ROOT / 'cace' / 'templates.py')
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)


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


def bench_copy(folder, bench, old, new, count=1):
    """A copy of xschem/tb_BENCH.sch in folder with old replaced by new, which must occur count times."""
    text = (ROOT / 'xschem' / f'tb_{bench}.sch').read_text()
    assert text.count(old) == count, f'tb_{bench}.sch holds {old!r} {text.count(old)} times, the case expects {count}'
    (folder / f'tb_{bench}.sch').write_text(text.replace(old, new))


# Committed templates --------------------------------------------------------

def test_every_template_is_used_and_generated():
    files = {path.name for path in TEMPLATES.glob('*.sch')}
    print(f'templates: {sorted(files)}')
    assert used() <= set(generator.TEMPLATES), \
        f'cace/templates.py cannot produce {sorted(used() - set(generator.TEMPLATES))}, which the yaml names'
    assert set(generator.TEMPLATES) <= used(), \
        f'cace/templates.py produces {sorted(set(generator.TEMPLATES) - used())}, which the yaml does not name'
    assert files == used(), f'cace/templates holds {sorted(files ^ used())} against the yaml'


@pytest.mark.parametrize('name', sorted(used()))
def test_committed_template_equals_a_fresh_run(name):
    committed = TEMPLATES / name
    assert committed.is_file(), f'no cace/templates/{name}: run make cace-templates-update'
    fresh = generator.generate(name)
    assert committed.read_text() == fresh, f'cace/templates/{name} is stale: run make cace-templates-update'
    print(f'templates: {name} equal to a fresh run from xschem/tb_{generator.TEMPLATES[name].bench}.sch')


@pytest.mark.parametrize('name', sorted(used()))
def test_circuit_equals_the_testbench(name):
    template = TEMPLATES / name
    outside, _ = split(template)
    assert outside == split(bench_of(template))[0], f'{name} differs from {bench_of(template).name} outside its code'


@pytest.mark.parametrize('name', sorted(used()))
def test_code_takes_the_conditions_from_cace(name):
    _, lines = split(TEMPLATES / name)
    assert 'generated from' in lines[1] and 'make cace-templates-update' in lines[2], \
        f'{name} does not say that it is generated, and by which command'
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


def test_a_stale_template_is_named(tmp_path, monkeypatch):
    text = (TEMPLATES / 'gout.sch').read_text()
    assert text.count('ac lin 1 1 1') == 1
    (tmp_path / 'gout.sch').write_text(text.replace('ac lin 1 1 1', 'ac lin 1 1 2'))
    monkeypatch.setitem(globals(), 'TEMPLATES', tmp_path)
    with pytest.raises(AssertionError, match='cace/templates/gout.sch is stale'):
        test_committed_template_equals_a_fresh_run('gout.sch')


def test_a_template_that_the_script_cannot_produce_fails(monkeypatch):
    kept = {name: template for name, template in generator.TEMPLATES.items() if name != 'noise_sweep.sch'}
    monkeypatch.setattr(generator, 'TEMPLATES', kept)
    with pytest.raises(AssertionError, match=r"cannot produce \['noise_sweep.sch'\]"):
        test_every_template_is_used_and_generated()


# Generator ------------------------------------------------------------------

def test_a_change_to_the_bench_reaches_its_templates(tmp_path):
    bench_copy(tmp_path, 'ac', '{lab=vdd}', '{lab=vdd2}', count=2)
    for name in ('ac.sch', 'ac_sweep.sch'):
        text = generator.generate(name, tmp_path)
        assert text.count('{lab=vdd2}') == 2 and '{lab=vdd}' not in text, f'{name} did not follow the bench'


def test_a_bench_without_a_bench_block_fails(tmp_path):
    bench_copy(tmp_path, 'gout', '{name=BENCH only_toplevel=false', '{name=CODE only_toplevel=false')
    with pytest.raises(generator.TemplateError, match='has 0 BENCH code blocks'):
        generator.generate('gout.sch', tmp_path)


def test_a_bench_with_two_bench_blocks_fails(tmp_path):
    text = (ROOT / 'xschem' / 'tb_gout.sch').read_text()
    block = BLOCK.search(text).group(0)
    (tmp_path / 'tb_gout.sch').write_text(text + block.replace('-700 -700', '-700 -300') + '\n')
    with pytest.raises(generator.TemplateError, match='has 2 BENCH code blocks'):
        generator.generate('gout.sch', tmp_path)


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(generator.TemplateError, match='cannot read the testbench .*tb_offset.sch'):
        generator.generate('offset.sch', tmp_path)


def test_a_template_that_the_table_lacks_fails():
    with pytest.raises(generator.TemplateError, match='no template lpf_ac.sch'):
        generator.generate('lpf_ac.sch')


def test_other_defaults_fail(tmp_path):
    bench_copy(tmp_path, 'offset', '.param vdd=3.3 vc=1.8', '.param vdd=3.3 vc=1.8 extra=1')
    with pytest.raises(generator.TemplateError, match='does not begin with the defaults'):
        generator.generate('offset.sch', tmp_path)


def test_a_bench_without_endc_fails(tmp_path):
    bench_copy(tmp_path, 'offset', '.endc\n', '')
    with pytest.raises(generator.TemplateError, match='is not one .control block'):
        generator.generate('offset.sch', tmp_path)


def test_a_sweep_whose_cut_line_is_gone_fails(tmp_path):
    bench_copy(tmp_path, 'ac', 'let vout = v(outp) - v(outn)\n', 'let vout = v(outn) - v(outp)\n')
    with pytest.raises(generator.TemplateError, match='0 times, but ac_sweep.sch is cut after it'):
        generator.generate('ac_sweep.sch', tmp_path)


def test_a_sweep_whose_cut_line_is_doubled_fails(tmp_path):
    line = 'let vn_nv = inoise_spectrum * 1e9\n'
    bench_copy(tmp_path, 'noise', line, line + line)
    with pytest.raises(generator.TemplateError, match='2 times, but noise_sweep.sch is cut after it'):
        generator.generate('noise_sweep.sch', tmp_path)


def test_a_sweep_whose_replaced_line_is_gone_fails(tmp_path):
    bench_copy(tmp_path, 'tune', 'dc vsig -2m 2m 2m vcv 1.4 2.2 0.4', 'dc vsig -2m 2m 1m vcv 1.4 2.2 0.4')
    with pytest.raises(generator.TemplateError, match='0 times, but gm_sweep.sch replaces it'):
        generator.generate('gm_sweep.sch', tmp_path)


def test_the_command_writes_every_template(tmp_path, capsys):
    assert generator.main(['templates.py', str(tmp_path / 'out')]) == 0
    written = {path.name for path in (tmp_path / 'out').glob('*.sch')}
    assert written == set(generator.TEMPLATES)
    assert capsys.readouterr().out.count('templates: ') == len(written)


def test_the_command_writes_nothing_when_a_bench_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(generator, 'BENCHES', tmp_path / 'empty')
    assert generator.main(['templates.py', str(tmp_path / 'out')]) == 1
    assert 'cannot read the testbench' in capsys.readouterr().err
    assert not (tmp_path / 'out').exists()


def test_the_command_needs_one_folder():
    assert generator.main(['templates.py']) == 2
