#!/usr/bin/env python3
# CACE templates from the xschem testbenches
#
#     python3 cace/templates.py build/cace/templates

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / 'xschem'
COMMITTED = ROOT / 'cace' / 'templates'
COMMAND = 'make cace-templates-update'

BLOCK = re.compile(r'C \{devices/code_shown\.sym\} [^\n]*\{name=BENCH only_toplevel=false\nvalue="(.*?)"\}', re.S)
DEFAULTS = ['* Defaults for a run outside the sign-off, which sets vdd, vc, models and temperature itself',
            '.param vdd=3.3 vc=1.8',
            '.lib cornerMOShv.lib mos_tt',
            '.lib cornerRES.lib res_typ',
            '.lib cornerCAP.lib cap_typ']
CONDITIONS = [r'.lib CACE\{root\}/cace/corners.lib CACE\{corner\}',
              r'.option seed=CACE\{seed=1\}',
              r'.param vdd=CACE\{vdd\} vc=CACE\{vc\}',
              r'.include CACE\{DUT_path\}']
DATA = r'CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data'


class TemplateError(Exception):
    pass


@dataclass
class Template:
    """A bench's control lines, cut after the line through, with lines replaced and lines added before .endc."""
    bench: str
    title: str
    add: list
    through: str = None
    replace: dict = field(default_factory=dict)


# Every template that cace/gmc_integrator.yaml names
#
# The sweeps run on a bench's circuit with an analysis of their own, so they
# keep its control lines only up to the line through and write CACE's data
# file from there.
TEMPLATES = {
    'ac.sch': Template('ac', 'the ac bench', [
        'setplot ac1',
        f'echo $&dc_gain_db $&ugf_hz $&phase_deg > {DATA}']),
    'ac_sweep.sch': Template('ac', 'the gain and phase sweep', [
        'let gain_db = vdb(vout)',
        'let phase_deg = 180 / pi * cph(vout)',
        'set wr_singlescale',
        f'wrdata {DATA} gain_db phase_deg'],
        through='let vout = v(outp) - v(outn)'),
    'gm_sweep.sch': Template('tune', 'g_m at one V_C', [
        'let gm_us = (iout[2] - iout[0]) / 4m * 1e6',
        f'echo $&gm_us > {DATA}'],
        through='let iout = i(vop) - i(von)',
        replace={'dc vsig -2m 2m 2m vcv 1.4 2.2 0.4': 'dc vsig -2m 2m 2m'}),
    'gout.sch': Template('gout', 'the gout bench', [
        'let gout = gout_ns * 1e-9',
        'let gout_self_cm = gout_self_cm_ns * 1e-9',
        f'echo $&gout $&gout_self_cm > {DATA}']),
    'noise.sch': Template('noise', 'the noise bench', [
        'let vn = vn_nv * 1e-9',
        f'echo $&vn > {DATA}']),
    'noise_sweep.sch': Template('noise', 'the input noise sweep', [
        'set wr_singlescale',
        f'wrdata {DATA} vn_nv'],
        through='let vn_nv = inoise_spectrum * 1e9',
        replace={'noise v(outp,outn) vsig lin 1 100k 100k 1': 'noise v(outp,outn) vsig dec 10 10 100meg'}),
    'offset.sch': Template('offset', 'the offset bench', [
        'let vos = vos_mv * 1e-3',
        f'echo $&vos > {DATA}']),
    'startup.sch': Template('startup', 'the startup bench', [
        'let settle = settle_us * 1e-6',
        'let vout_end = vout_end_mv * 1e-3',
        f'echo $&settle $&vout_end > {DATA}']),
    'supply.sch': Template('supply', 'the supply bench', [
        'let idd = idd_ua * 1e-6',
        f'echo $&idd $&vocm_v > {DATA}']),
    'thd.sch': Template('thd', 'the thd bench', [
        'let thd = thd_pct / 100',
        'let thd_self_cm = thd_self_cm_pct / 100',
        f'echo $&thd $&thd_self_cm > {DATA}']),
    'tune.sch': Template('tune', 'the tune bench', [
        'let gm = gm_us * 1e-6',
        'let gm_self_cm = gm_self_cm_us * 1e-6',
        'let tune_up = tune_up_pct / 100',
        'let tune_down = tune_down_pct / 100',
        f'echo $&gm_low $&gm $&gm_high $&tune_up $&tune_down $&gm_self_cm > {DATA}']),
}


def control_lines(path):
    """The text of a bench and the span and control lines of its BENCH code block."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f'templates: cannot read the testbench {path}: {error.strerror}') from None
    blocks = list(BLOCK.finditer(text))
    if len(blocks) != 1:
        raise TemplateError(f'templates: {path} has {len(blocks)} BENCH code blocks, expected one')
    block = blocks[0]
    body = block.group(1)
    if not (body.startswith('\n') and body.endswith('\n')):
        raise TemplateError(f'templates: the BENCH code of {path} does not start and end on a line of its own')
    lines = body[1:-1].split('\n')
    if lines[:len(DEFAULTS)] != DEFAULTS:
        raise TemplateError(f'templates: the BENCH code of {path} does not begin with the defaults for a run outside '
                            'the sign-off, which the template replaces')
    control = lines[len(DEFAULTS):]
    if control[:1] != ['.control'] or control[-1:] != ['.endc'] or control.count('.control') != 1:
        raise TemplateError(f'templates: the BENCH code of {path} is not one .control block after the defaults')
    return text, block.span(1), control[1:-1]


def only(lines, line, use, path):
    """Index of a control line that must appear exactly once."""
    count = lines.count(line)
    if count != 1:
        raise TemplateError(f'templates: {path} holds the line {line!r} {count} times, but {use} and needs it once')
    return lines.index(line)


def generate(name, benches=None):
    """Text of one template, from its bench in the folder benches (xschem unless given)."""
    if name not in TEMPLATES:
        raise TemplateError(f'templates: no template {name} in cace/templates.py')
    template = TEMPLATES[name]
    source = f'xschem/tb_{template.bench}.sch'
    path = Path(benches or BENCHES) / f'tb_{template.bench}.sch'
    text, (start, end), control = control_lines(path)

    # Cut and edit the bench's control lines
    if template.through is not None:
        control = control[:only(control, template.through, f'{name} is cut after it', path) + 1]
    for old, new in template.replace.items():
        control[only(control, old, f'{name} replaces it', path)] = new

    header = [f'* CACE template of {template.title}, generated from {source} by cace/templates.py',
              f'* Edit the testbench and run {COMMAND} instead of editing this file']
    lines = header + CONDITIONS + ['.control'] + control + template.add + ['.endc']
    return text[:start] + '\n' + '\n'.join(lines) + '\n' + text[end:]


def main(argv):
    if len(argv) != 2:
        print('usage: python3 cace/templates.py FOLDER', file=sys.stderr)
        return 2
    try:
        texts = {name: generate(name) for name in sorted(TEMPLATES)}
    except TemplateError as error:
        print(error, file=sys.stderr)
        return 1

    # Write every template once all are made, and compare each with its committed copy
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
        committed = COMMITTED / name
        if not committed.is_file():
            state = 'not committed yet'
        elif committed.read_text() == text:
            state = 'equal to the committed copy'
        else:
            state = 'differs from the committed copy'
        print(f'templates: {folder / name} from xschem/tb_{TEMPLATES[name].bench}.sch, {state}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
