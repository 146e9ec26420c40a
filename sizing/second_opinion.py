# Second opinion on the sizing figures from ngspice

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.rst_tables import list_table

from . import table
from .model import Integrator, nrl_resistance

CORNERS = ('tt', 'ss_hot', 'ff_cold')
PEAK_CORNERS = ('ss_hot', 'ff_cold')
PROBE_RATIO = 1.1

# Largest difference allowed between model and simulation, relative unless marked absolute.
# Each is well inside a factor of 2, and a sign change always fails.
BOUNDS = {
    'gm': 0.15,
    'k_t': 0.08,
    'g_load': 0.45,
    'r_n': 0.25,
    'gout': 0.45,
    'vocm': 0.05,
    'supply': 0.1,
    'noise': 0.25,
    'offset': 0.4,
    'cm_slope': 0.15,
    'gout_sigma': 0.45,
}
OFFSET_SAMPLES = 40
ABSOLUTE = {'k_t', 'cm_slope'}

NUMBER = r'[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?'


def kit_root():
    root = os.environ.get('PDK_ROOT', '/opt/pdk')
    kit = Path(root) / 'ihp-sg13g2'
    if not (kit / 'libs.tech' / 'ngspice' / '.spiceinit').exists():
        raise RuntimeError(f'second opinion: no ihp-sg13g2 kit under {root}')
    return kit


def header(info, seed=None):
    """Corner models and temperature; with a seed, the mismatch models and that sample's seed."""
    lines = [
        f'.lib cornerMOShv.lib mos_{info["mos"]}' + ('_mismatch' if seed is not None else ''),
        f'.lib cornerRES.lib res_{info["res"]}',
        f'.lib cornerCAP.lib cap_{info["cap"]}',
        f'.temp {info["temp"]}',
    ]
    if seed is not None:
        lines.append(f'.option seed={seed}')
    return '\n'.join(lines)


def held_bench(vc):
    """Differential drive about 1.65 V with both outputs held at 1.65 V through 0 V sources."""
    return [f'vcv vc 0 {vc}', 'vcm cm 0 1.65', 'vsig sig 0 dc 0', 'einp inp cm sig 0 0.5', 'einn inn cm sig 0 -0.5',
            'vop outp 0 1.65', 'von outn 0 1.65', 'xdut inp inn outp outn vc vdd 0 gmc_integrator']


def gm_lines(name):
    """g_m from a 4 mV differential sweep, as the difference of the held output currents."""
    return ['dc vsig -0.002 0.002 0.002', 'let iout = i(vop) - i(von)', f'let {name} = (iout[2] - iout[0]) / 0.004']


def transconductor_deck(netlist, corner, info, vcs, nominal, peak):
    """g_m, K_T and the peak operating points of the schematic, outputs held at 1.65 V."""
    probes = []
    for device in ('xm1a1', 'xm1b1', 'xm3a1', 'xm3b1'):
        probes += [f'@n.xdut.{device}.nsg13_hv_nmos[vds]', f'@n.xdut.{device}.nsg13_hv_nmos[vdss]']
    currents = ['@n.xdut.xm4a.nsg13_hv_nmos[ids]', '@n.xdut.xm4b.nsg13_hv_nmos[ids]']
    low, high = min(vcs), max(vcs)
    lines = [f'* gmc_integrator second opinion at {corner}', header(info), netlist,
             f'vdd vdd 0 {info["vdd"]}', *held_bench(1.8), '.control', 'set num_threads=1']
    for index, vc in enumerate(vcs):
        lines += [f'alter vcv dc={vc}', *gm_lines(f'gm_{index}'),
                  f'let kt_{index} = (v(xdut.a)[2] - v(xdut.a)[0]) / 0.002',
                  f'print gm_{index} kt_{index}']
    # g_m with the input common mode 0.1 V either side of 1.65 V, at the nominal V_C
    for index, common in enumerate((1.55, 1.75)):
        lines += [f'alter vcv dc={nominal}', f'alter vcm dc={common}', *gm_lines(f'gmcm_{index}'),
                  f'print gmcm_{index}']
    lines += ['alter vcm dc=1.65']

    for sign, name in ((1, 'pos'), (-1, 'neg')):
        lines += [f'alter vcv dc={low}', f'alter vsig dc={sign * 2 * peak}', 'op']
        lines += [f'let {name}_low_{i} = {probe}' for i, probe in enumerate(probes)]
        lines += [f'print ' + ' '.join(f'{name}_low_{i}' for i in range(len(probes)))]
        lines += [f'alter vcv dc={high}', 'op']
        lines += [f'let {name}_high_{i} = {probe}' for i, probe in enumerate(currents)]
        lines += [f'print ' + ' '.join(f'{name}_high_{i}' for i in range(len(currents)))]
    lines += ['.endc', '.end']
    return '\n'.join(lines) + '\n'


def integrator_deck(netlist, corner, info, vcs, vc, frequency):
    """Output common mode, supply current, g_out at 1 Hz and input noise, outputs free.

    A floating AC current source drives the outputs, so the operating point stays free;
    g_out is the real part of its current over the voltage it develops.
    """
    lines = [f'* gmc_integrator free outputs at {corner}', header(info), netlist,
             f'vdd vdd 0 {info["vdd"]}', f'vcv vc 0 {vc}', 'vcm cm 0 1.65', 'vsig sig 0 dc 0 ac 0',
             'einp inp cm sig 0 0.5', 'einn inn cm sig 0 -0.5', 'ix outn outp dc 0 ac 1',
             'xdut inp inn outp outn vc vdd 0 gmc_integrator', '.control', 'set num_threads=1',
             'alter ix ac=0', 'alter vsig ac=1',
             f'noise v(outp,outn) vsig lin 3 {frequency * 0.99} {frequency * 1.01}',
             'setplot noise1', 'let vn = inoise_spectrum[1]', 'print vn',
             'alter ix ac=1', 'alter vsig ac=0']

    # Noise runs first, so that its plot is noise1
    for index, value in enumerate(vcs):
        lines += [f'alter vcv dc={value}', 'op',
                  f'let vocm_{index} = (v(outp) + v(outn)) / 2', f'let idd_{index} = -i(vdd)',
                  f'print vocm_{index} idd_{index}',
                  'ac lin 1 1 1', f'let gout_{index} = real(1 / (v(outp) - v(outn)))', f'print gout_{index}']
    lines += ['.endc', '.end']
    return '\n'.join(lines) + '\n'


def offset_deck(netlist, info, vc, seed):
    """Input offset of the transconductor for one mismatch sample, outputs held at 1.65 V."""
    lines = [f'* gmc_integrator offset, mismatch sample {seed}', header(info, seed), netlist,
             f'vdd vdd 0 {info["vdd"]}', *held_bench(vc), '.control', 'set num_threads=1',
             *gm_lines('gm'), 'let vos = -iout[1] / gm', 'print vos', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def gout_deck(netlist, info, vc, seed):
    """g_out at 1 Hz for one mismatch sample, outputs free."""
    lines = [f'* gmc_integrator g_out, mismatch sample {seed}', header(info, seed), netlist,
             f'vdd vdd 0 {info["vdd"]}', f'vcv vc 0 {vc}', 'vip inp 0 1.65',
             'vin inn 0 1.65', 'vx outp outn dc 0 ac 1', 'xdut inp inn outp outn vc vdd 0 gmc_integrator', '.control',
             'set num_threads=1', 'ac lin 1 1 1', 'let gout = -real(i(vx))', 'print gout', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def sample_sigma(make_deck, name, samples, folder, kit):
    """Sigma of one printed figure over mismatch samples, one ngspice run each with its own fixed seed.

    A seed set inside one run does not reach the mismatch draws of ngspice, so
    every sample is its own run with .option seed, the seed being its number.
    """
    def one(seed):
        return need(run_deck(make_deck(seed), folder / f'sample_{seed}', kit), name, f'{folder} sample {seed}')
    with ThreadPoolExecutor(2) as pool:
        values = list(pool.map(one, range(1, samples + 1)))
    mean = sum(values) / samples
    return math.sqrt(sum((value - mean) ** 2 for value in values) / samples)


def load_deck(netlist, corner, info, current, ratio=None):
    """The NRL quad and the triode pair alone, fed by two ideal sinks, g_out at 1 Hz.

    With a ratio, MP2 is redrawn at that multiple of MP1's width; without one it stays as drawn.
    """
    devices = [line for line in netlist.split('\n') if re.match(r'^X(MP1|MP2|MC1)[AB]\s', line, re.I)]
    if len(devices) != 6:
        raise RuntimeError(f'second opinion: expected 6 load devices in the netlist, found {len(devices)}')
    widths = [re.search(r'\bw=(' + NUMBER + r')u', line) for line in devices if re.match(r'^XMP1', line, re.I)]
    if len(widths) != 2 or None in widths:
        raise RuntimeError('second opinion: cannot read the width of MP1A and MP1B')
    width = float(widths[0].group(1))
    lines = []
    for line in devices:
        if ratio is not None and re.match(r'^XMP2', line, re.I):
            line = re.sub(r'\bw=' + NUMBER + r'u', f'w={width * ratio:.6f}u', line)
        lines.append(line)
    deck = [f'* gmc_integrator load alone at {corner}', header(info),
            f'vdd vdd 0 {info["vdd"]}', *lines,
            f'isp outp 0 {current}', f'isn outn 0 {current}', 'vx outp outn dc 0 ac 1',
            '.control', 'set num_threads=1', 'op', 'let vocm = (v(outp) + v(outn)) / 2', 'print vocm',
            'ac lin 1 1 1', 'let gload = -real(i(vx))', 'print gload', '.endc', '.end']
    return '\n'.join(deck) + '\n'


def run_deck(deck, folder, kit):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / 'libs.tech' / 'ngspice' / '.spiceinit', folder / '.spiceinit')
    (folder / 'deck.sp').write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK='ihp-sg13g2')
    try:
        result = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True,
                                timeout=120, env=env)
    except FileNotFoundError:
        raise RuntimeError('second opinion: ngspice is not on PATH') from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f'second opinion: ngspice timed out in {folder}') from None
    (folder / 'run.log').write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r'^Error|fatal', result.stdout + result.stderr, re.M | re.I):
        raise RuntimeError(f'second opinion: ngspice failed in {folder}, see run.log')
    return parse_values(result.stdout, folder)


def parse_values(text, where):
    values = {}
    for line in text.split('\n'):
        match = re.match(rf'^(\S+)\s*=\s*({NUMBER})\s*$', line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise RuntimeError(f'second opinion: ngspice printed no figure in {where}')
    return values


def need(values, name, where):
    if name not in values:
        raise RuntimeError(f'second opinion: {where} printed no {name}')
    return values[name]


def difference(model, simulated, absolute=False):
    """Model less simulation, relative to the simulation unless absolute."""
    if absolute:
        return model - simulated
    if simulated == 0:
        return math.inf
    return (model - simulated) / abs(simulated)


def judge(rows):
    """Names of the rows whose difference passes its bound, or whose sign differs where the bound is relative."""
    failures = []
    for row in rows:
        bound = BOUNDS[row['kind']]
        if not (math.isfinite(row['model']) and math.isfinite(row['simulated'])):
            failures.append(f"{row['name']}: not a number")
        elif not row['absolute'] and (row['model'] > 0) != (row['simulated'] > 0):
            failures.append(f"{row['name']}: the sign differs")
        elif abs(row['difference']) > bound:
            failures.append(f"{row['name']}: difference {row['difference']:+.3f} passes {bound}")
    return failures


def row(name, kind, model, simulated):
    absolute = kind in ABSOLUTE
    return {'name': name, 'kind': kind, 'model': model, 'simulated': simulated,
            'difference': difference(model, simulated, absolute), 'absolute': absolute}


def compare(netlist_path, sizes_path, params, inputs, workdir):
    kit = kit_root()
    netlist = Path(netlist_path).read_text()
    if not re.search(r'^\.subckt\s+gmc_integrator\s', netlist, re.M | re.I):
        raise RuntimeError(f'second opinion: {netlist_path} holds no gmc_integrator subcircuit')
    groups = table.read(sizes_path)
    target = inputs['target']
    vcs = target['vc_range_v']
    peak = target['swing_vpp'] / 2
    rows, saturation = [], []
    for corner in CORNERS:
        info = params['corners'][corner]
        model = Integrator(groups, corner, params)
        print(f'second opinion: {corner}: transconductor', flush=True)
        where = Path(workdir) / corner / 'transconductor'
        values = run_deck(transconductor_deck(netlist, corner, info, vcs, target['vc_v'], peak), where, kit)
        for index, vc in enumerate(vcs):
            rows.append(row(f'{corner} g_m at V_C = {vc} V (S)', 'gm', model.gm(vc), need(values, f'gm_{index}', where)))
        rows.append(row(f'{corner} K_T at V_C = {target["vc_v"]} V', 'k_t', model.k_t(target['vc_v']),
                        need(values, f'kt_{vcs.index(target["vc_v"])}', where)))
        nominal = need(values, f'gm_{vcs.index(target["vc_v"])}', where)
        slope = (need(values, 'gmcm_1', where) - need(values, 'gmcm_0', where)) / 0.2 / nominal
        rows.append(row(f'{corner} g_m change per volt of input common mode at V_C = {target["vc_v"]} V (1/V)',
                        'cm_slope', model.gm_slope(target['vc_v'], 1.65, 0.1), slope))

        # Peak operating points
        if corner in PEAK_CORNERS:
            for name in ('pos', 'neg'):
                for index, device in enumerate(('M1A1', 'M1B1', 'M3A1', 'M3B1')):
                    vds = need(values, f'{name}_low_{2 * index}', where)
                    vdss = need(values, f'{name}_low_{2 * index + 1}', where)
                    saturation.append({'name': f'{corner} {device} at V_C = {min(vcs)} V, {name} peak',
                                       'margin': vds - vdss, 'kind': 'saturation'})
                for index, device in enumerate(('M4A', 'M4B')):
                    current = need(values, f'{name}_high_{index}', where)
                    saturation.append({'name': f'{corner} {device} at V_C = {max(vcs)} V, {name} peak',
                                       'margin': current, 'kind': 'current', 'ib': model.bias['ib']})

        # Free outputs: common mode, supply, g_out and noise
        print(f'second opinion: {corner}: free outputs and noise', flush=True)
        where = Path(workdir) / corner / 'integrator'
        values = run_deck(integrator_deck(netlist, corner, info, vcs, target['vc_v'], target['noise_hz']), where, kit)
        for index, vc in enumerate(vcs):
            conductance = model.output_conductance(vc, target['input_cm_v'])
            rows.append(row(f'{corner} g_out at V_C = {vc} V (S)', 'gout', conductance['gout'],
                            need(values, f'gout_{index}', where)))
            rows.append(row(f'{corner} output common mode at V_C = {vc} V (V)', 'vocm',
                            conductance['op']['vocm'], need(values, f'vocm_{index}', where)))
        rows.append(row(f'{corner} supply current (A)', 'supply', model.supply(target['vc_v'])[1],
                        need(values, f'idd_{vcs.index(target["vc_v"])}', where)))
        if corner == 'tt':
            budget = model.budgets(target['vc_v'], target['input_cm_v'], target['noise_hz'])
            rows.append(row(f'tt input noise at {target["noise_hz"]:g} Hz (V/rtHz)', 'noise',
                            budget['noise_total'], need(values, 'vn', where)))
            print(f'second opinion: tt: offset over {OFFSET_SAMPLES} mismatch samples', flush=True)
            where = Path(workdir) / corner / 'offset'
            sigma = sample_sigma(lambda seed: offset_deck(netlist, info, target['vc_v'], seed), 'vos',
                                 OFFSET_SAMPLES, where, kit)
            rows.append(row(f'tt offset sigma over {OFFSET_SAMPLES} samples (V)', 'offset', budget['offset_total'], sigma))

            # The NRL ratio rests on this sigma, at the V_C where g_out is least
            low = min(vcs)
            print(f'second opinion: tt: g_out at V_C = {low} V over {OFFSET_SAMPLES} mismatch samples', flush=True)
            where = Path(workdir) / corner / 'gout_sigma'
            sigma = sample_sigma(lambda seed: gout_deck(netlist, info, low, seed), 'gout', OFFSET_SAMPLES, where, kit)
            conductance = model.output_conductance(low, target['input_cm_v'])
            rows.append(row(f'tt g_out sigma at V_C = {low} V over {OFFSET_SAMPLES} samples (S)', 'gout_sigma',
                            model.gout_sigma(conductance['op']), sigma))

        # Load alone at the model's load current, as drawn, and with MP2 at one and at the probe ratio to MP1
        print(f'second opinion: {corner}: load alone', flush=True)
        op = model.operating_point(target['vc_v'], target['input_cm_v'])
        current = op['load_current']
        simulated = {}
        for label, ratio in (('drawn', None), ('equal', 1.0), ('probe', PROBE_RATIO)):
            values = run_deck(load_deck(netlist, corner, info, current, ratio), Path(workdir) / corner / label, kit)
            simulated[label] = need(values, 'gload', f'{corner} {label} load deck')
        drawn_ratio = groups['MP2'].finger_w / groups['MP1'].finger_w
        modelled = {label: model_load(model, current, ratio)
                    for label, ratio in (('drawn', drawn_ratio), ('equal', 1.0), ('probe', PROBE_RATIO))}
        rows.append(row(f'{corner} load alone g_out (S)', 'g_load', modelled['drawn']['g'], simulated['drawn']))
        rows.append(row(f'{corner} R_N at Kp2/Kp1 = {PROBE_RATIO:g} (Ohm)', 'r_n', modelled['probe']['rn'],
                        1 / (2 * (simulated['probe'] - simulated['equal']))))
    return rows, saturation


def model_load(model, current, ratio):
    """g_out and R_N of the load alone in the model, with MP2 at the ratio to MP1."""
    mp1, mp2 = model.d('MP1'), model.d('MP2')
    saved = mp2.beta
    mp2.beta = mp1.beta * ratio
    try:
        ld = model.load(current)
        i1, i2 = mp1.current(ld['vsg'], ld['vsb']), mp2.current(ld['vsg'], ld['vsb'])
        g = (mp1.gm(ld['vsg'], ld['vsb']) - mp2.gm(ld['vsg'], ld['vsb']) + mp1.gds(i1) + mp2.gds(i2)) / 2
        return {'g': g, 'vocm': ld['vocm'], 'rn': nrl_resistance(mp1, mp2, ld)}
    finally:
        mp2.beta = saved


def saturation_failures(saturation):
    failures = []
    for entry in saturation:
        if entry['kind'] == 'saturation' and not entry['margin'] > 0:
            failures.append(f"{entry['name']}: out of saturation by {-entry['margin']:.3f} V")
        if entry['kind'] == 'current' and not entry['margin'] > 0.05 * entry['ib']:
            failures.append(f"{entry['name']}: {entry['margin'] * 1e6:.2f} uA is under 5 % of I_B")
    return failures


def render(rows, saturation, failures):
    lines = ['gmc_integrator second opinion', '=============================', '',
             'This report is generated by ``make second-opinion`` (sizing/second_opinion.py), which runs ngspice on the '
             'schematic netlist at tt, ss_hot and ff_cold and sets each figure beside the sizing model. '
             'The difference is model less simulation, relative to the simulation unless the bound is marked absolute.',
             '']
    lines += list_table(['figure', 'model', 'ngspice', 'difference', 'bound'],
                        [[entry['name'], f"{entry['model']:.4g}", f"{entry['simulated']:.4g}",
                          f"{entry['difference']:+.3f}" + (' abs' if entry['absolute'] else ''), BOUNDS[entry['kind']]]
                         for entry in rows])[:-1]
    lines += ['', 'With the outputs held at 1.65 V and the input at its peak, the composite must stay saturated at the '
              'lowest V_C and M4 must carry current at the highest. The margin is V_DS less V_DSsat for the upper '
              'device of each stack, and the drain current for M4.', '']
    lines += list_table(['device and condition', 'margin'],
                        [[entry['name'], f"{entry['margin']:.3f} V" if entry['kind'] == 'saturation'
                          else f"{entry['margin'] * 1e6:.2f} uA"] for entry in saturation])[:-1]
    lines += ['', 'Result: ' + ('every difference is inside its bound and every device is where it must be.'
                                if not failures else 'failed: ' + '; '.join(failures) + '.')]
    return '\n'.join(lines) + '\n'


def main(argv):
    root = Path(__file__).resolve().parent.parent
    netlist = Path(argv[1]) if len(argv) > 1 else root / 'build' / 'schematic' / 'gmc_integrator.spice'
    output = Path(argv[2]) if len(argv) > 2 else root / 'build' / 'sizing'
    from . import params as device_params
    params = device_params.load(root / 'sizing' / 'device_params.txt')
    with open(root / 'sizing' / 'design.toml', 'rb') as file:
        inputs = tomllib.load(file)
    rows, saturation = compare(netlist, root / 'sizing' / 'gmc_integrator.sizes', params, inputs,
                               output / 'second_opinion')
    failures = judge(rows) + saturation_failures(saturation)
    for entry in rows:
        print(f"second opinion: {entry['name']}: model {entry['model']:.4g}, ngspice {entry['simulated']:.4g}, "
              f"difference {entry['difference']:+.3f}")
    (output / 'second_opinion.json').write_text(json.dumps({'rows': rows, 'saturation': saturation,
                                                            'failures': failures}, indent=1))
    (output / 'second_opinion.rst').write_text(render(rows, saturation, failures))
    for failure in failures:
        print(f'second opinion: FAIL {failure}')
    print(f'second opinion: {len(rows)} figures, {len(failures)} outside their bounds')
    return 1 if failures else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
