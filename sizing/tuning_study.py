#!/usr/bin/env python3
# Tuning study of the elliptic lowpass
#
#     python3 sizing/tuning_study.py --cell sizing/filter_cell.toml --tables sizing/elliptic_lpf.tables \
#         --moscap sizing/moscap.toml [--doc FILE] [--variant FOLDER] [--check RUNS --check-doc FILE]

import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'sizing'))
import cmim  # noqa: E402
import ladder  # noqa: E402
import lpf_tables  # noqa: E402
import moscap  # noqa: E402
import sfg  # noqa: E402

sys.path.insert(0, str(ROOT / 'benches'))
from rst_tables import ListTableError, list_table, read_list_tables  # noqa: E402
from sim_output import SimOutputError, runs  # noqa: E402

LIMITS = ROOT / 'signoff' / 'olive_ladder.limits.toml'
SLOW, FAST = 'ss_hot', 'ff_cold'
LOW, MIDDLE, HIGH = '1.4', '1.8', '2.2'
SCALE_RANGE = (0.4, 2.0)
INVERSION_SHARES = (0.25, 0.5, 0.75, 1.0)
TRACKING_SHARES = (0.1, 0.2, 0.3)
DIVIDERS = (0.44, 0.47, 0.50, 0.53, 0.56, 0.59, 0.62)
# Node swing of the capacitance's voltage coefficient
SWING_V = 0.1


class StudyError(Exception):
    pass


# Inputs -------------------------------------------------------------------------

def read_limits(path=LIMITS):
    """Bounds of the filter rows that the study predicts."""
    try:
        return sfg.read_limits(path)
    except sfg.SfgError as error:
        raise StudyError(f'tuning_study: {error}') from None


def read_tables(path):
    """Drawn arrays, drawn rppd and predicted figures of the filter tables."""
    try:
        tables = lpf_tables.read(path)
    except lpf_tables.TablesError as error:
        raise StudyError(f'tuning_study: {error}') from None
    return {'arrays': {node: (array['side_um'], array['units']) for node, array in tables['capacitors'].items()},
            'resistors': {node: (string['segments'], string['length_um'], string['drawn_ohm'])
                          for node, string in tables['resistors'].items()},
            'predicted': {key: {'edge_hz': point['edge_khz'] * 1e3, 'ripple_db': point['ripple_db'],
                                'stopband_db': point['stopband_db'], 'gdd_us': point['gdd_us']}
                          for key, point in tables['predicted'].items()}}


class Gate:
    """Gate capacitance of one sg13_hv_nmos unit at a corner and channel bias, interpolated in vb."""

    def __init__(self, table):
        self.table = table

    def __call__(self, corner, bias):
        voltages, capacitance = self.table[corner]
        if not voltages[0] <= bias <= voltages[-1]:
            raise StudyError(f'tuning_study: vb = {bias:.3f} V lies outside the C-V table '
                             f'({voltages[0]} V to {voltages[-1]} V)')
        return float(numpy.interp(bias, voltages, capacitance))

    def coefficient(self, corner, bias):
        """Relative change of the capacitance for SWING_V on the gate, taken as minus that on vb."""
        voltages = self.table[corner][0]
        step = voltages[1] - voltages[0]
        below, above = max(voltages[0], bias - step), min(voltages[-1], bias + step)
        return abs(self(corner, above) - self(corner, below)) / (above - below) * SWING_V / self(corner, bias)


def study_of(cell_path, tables_path, moscap_path):
    kit = sfg.read_kit()
    tables = read_tables(tables_path)
    mim = {node: cmim.array(side, count, kit['model']) for node, (side, count) in tables['arrays'].items()}
    base = {'arrays': dict(tables['arrays']), 'kit': kit, 'mim': mim,
            'rppd': {node: value for node, (_, _, value) in tables['resistors'].items()}}
    return {'kit': kit, 'cell': sfg.read_cell(cell_path), 'tables': tables, 'base': base,
            'gate': Gate(moscap.read(moscap_path)), 'limits': read_limits(),
            'values': ladder.synthesise(order=3, ripple_db=1.0, attenuation_db=40.0)}


# Variants -----------------------------------------------------------------------

class Variant:
    """Parts of every grounded node's capacitance at tt and V_C = 1.8 V.

    mim stays cap_cmim, inversion is sg13_hv_nmos gate capacitance with the
    channel on vss, and tracking is gate capacitance with the channel on
    divider times V_C. C2 stays cap_cmim.
    """

    def __init__(self, name, mim=0.0, inversion=0.0, tracking=0.0, divider=0.0):
        if min(mim, inversion, tracking) < 0 or abs(mim + inversion + tracking - 1) > 1e-9:
            raise StudyError(f'tuning_study: the parts of {name} do not add up to 1')
        if tracking and not 0 < divider < 1:
            raise StudyError(f'tuning_study: {name} needs a divider ratio between 0 and 1')
        self.name, self.mim, self.inversion, self.tracking, self.divider = name, mim, inversion, tracking, divider

    def factor(self, gate, corner, control, mim_factor):
        """Node capacitance at the corner and V_C over that at tt and 1.8 V."""
        factor = self.mim * mim_factor
        if self.inversion:
            factor += self.inversion * gate(corner, 0.0) / gate('tt', 0.0)
        if self.tracking:
            factor += self.tracking * gate(corner, self.divider * float(control)) / gate('tt', self.divider * 1.8)
        return factor

    def coefficient(self, gate, control):
        """Relative change of the node capacitance for SWING_V on the node, at tt."""
        found = self.inversion * gate.coefficient('tt', 0.0)
        if self.tracking:
            bias = self.divider * float(control)
            found += self.tracking * gate('tt', bias) / gate('tt', self.divider * 1.8) * gate.coefficient('tt', bias)
        return found / self.factor(gate, 'tt', control, 1.0)


def variant_design(study, variant, scale, corner, control):
    """Node capacitance and rppd of a variant at one corner and V_C, in the form sfg.response takes.

    The variant's total at tt and V_C = 1.8 V is scale times the committed MIM,
    and each rppd is the committed one over scale, which keeps its RC.
    """
    base, kit = study['base'], study['kit']
    cap, temp = kit['corners'][corner]
    mim, rppd = {}, {}
    for node, (side, count) in base['arrays'].items():
        mim_factor = cmim.array(side, count, kit['model'], cap, temp) / base['mim'][node]
        if node == 'c2':
            mim[node] = scale * base['mim'][node] * mim_factor
        else:
            mim[node] = scale * base['mim'][node] * variant.factor(study['gate'], corner, control, mim_factor)
            rppd[node] = base['rppd'][node] / scale
    return {'mim': mim, 'rppd': rppd}


def figures_at(cell, corner, control):
    """Integrator figures for sfg.response, with the node capacitance already at the corner."""
    figures = sfg.figures_of(cell, corner, control)
    figures.pop('corner')
    figures['cmim_ratio'] = 1.0
    return figures


def measure(study, variant, scale, corner, control):
    design = variant_design(study, variant, scale, corner, control)
    return sfg.measures(design, figures_at(study['cell'], corner, control), study['values'])


def margins(study, edges):
    """(cutoff_low, cutoff_high) margins as ratios, 1 or more where the row is met, from the two edges in Hz."""
    low = study['limits']['cutoff_low'] * 1e3 / edges[0]
    high = edges[1] / (study['limits']['cutoff_high'] * 1e3)
    return low, high


def row_margins(study, variant, scale):
    edges = (measure(study, variant, scale, FAST, LOW)['edge_hz'], measure(study, variant, scale, SLOW, HIGH)['edge_hz'])
    return margins(study, edges)


def solve_scale(function, where):
    low, high = SCALE_RANGE
    try:
        return brentq(function, low, high, xtol=1e-7)
    except ValueError:
        raise StudyError(f'tuning_study: no node scale from {low} to {high} {where}') from None


def scale_for_low(study, variant):
    return solve_scale(lambda scale: row_margins(study, variant, scale)[0] - 1, f'meets cutoff_low for {variant.name}')


def scale_for_high(study, variant):
    return solve_scale(lambda scale: row_margins(study, variant, scale)[1] - 1, f'meets cutoff_high for {variant.name}')


def balanced_scale(study, variant):
    """Scale at which both rows have the same margin."""
    def difference(scale):
        low, high = row_margins(study, variant, scale)
        return math.log(low) - math.log(high)
    return solve_scale(difference, f'balances the rows for {variant.name}')


def worst(points, name, pick):
    """(value, corner) of the largest (pick=max) or least (pick=min) figure over the corners."""
    corner = pick(points, key=lambda corner: points[corner][name])
    return points[corner][name], corner


def verdict(study, found):
    """Whether both rows close, and whether ripple and group-delay spread hold at every corner."""
    closes = min(found['margins']) >= 1
    holds = (found['ripple'][0] <= study['limits']['inband_ripple']
             and found['gdd'][0] <= study['limits']['group_delay_distortion'])
    return closes, holds


def summarise(study, name, points, coefficient):
    """Row edges, margins and worst figures at V_C = 1.8 V of one prediction over every corner and V_C."""
    middle = {corner: points[(corner, MIDDLE)] for corner in sfg.CORNERS}
    edges = (points[(FAST, LOW)]['edge_hz'], points[(SLOW, HIGH)]['edge_hz'])
    found = {'name': name, 'points': points, 'edges': edges, 'margins': margins(study, edges),
             'tt_edge': middle['tt']['edge_hz'], 'ripple': worst(middle, 'ripple_db', max),
             'gdd': worst(middle, 'gdd_us', max), 'stopband': worst(middle, 'stopband_db', min),
             'coefficient': coefficient}
    found['closes'], found['holds'] = verdict(study, found)
    return found


def evaluate(study, variant, scale, label):
    points = {(corner, control): measure(study, variant, scale, corner, control)
              for corner in sfg.CORNERS for control in sfg.CONTROLS}
    coefficient = max(variant.coefficient(study['gate'], control) for control in sfg.CONTROLS)
    found = summarise(study, label, points, coefficient)
    found['scale'] = scale
    return found


# The requirement -------------------------------------------------------------------

def requirement(study):
    """The two rows split into tuning ratio and corner spread, from the cell figures and the committed prediction."""
    cell, predicted, kit, gate = study['cell'], study['tables']['predicted'], study['kit'], study['gate']
    side, count = study['tables']['arrays']['n1']
    rows = []
    for corner in sfg.CORNERS:
        gm = {control: cell[(corner, control)]['gm_us'] for control in sfg.CONTROLS}
        edge = {control: predicted[(corner, control)]['edge_hz'] for control in sfg.CONTROLS}
        cap, temp = kit['corners'][corner]
        rows.append({'corner': corner, 'gm': gm, 'gm_ratio': gm[HIGH] / gm[LOW], 'edge_ratio': edge[HIGH] / edge[LOW],
                     'gm_spread': gm[MIDDLE] / cell[('tt', MIDDLE)]['gm_us'],
                     'edge_spread': edge[MIDDLE] / predicted[('tt', MIDDLE)]['edge_hz'],
                     'mim_factor': cmim.array(side, count, kit['model'], cap, temp)
                     / cmim.array(side, count, kit['model']),
                     'gate_factor': gate(corner, 0.0) / gate('tt', 0.0)})
    limits = study['limits']
    need = limits['cutoff_high'] / limits['cutoff_low']
    slow = {control: predicted[(SLOW, control)]['edge_hz'] for control in sfg.CONTROLS}
    fast = {control: predicted[(FAST, control)]['edge_hz'] for control in sfg.CONTROLS}
    tuning = slow[HIGH] / slow[LOW]
    spread = fast[LOW] / slow[LOW]
    gm_spread = cell[(FAST, LOW)]['gm_us'] / cell[(SLOW, LOW)]['gm_us']
    return {'rows': rows, 'need': need, 'now': slow[HIGH] / fast[LOW], 'tuning': tuning, 'spread': spread,
            'gm_spread': gm_spread, 'capacitance': gm_spread / spread, 'tuning_needed': need * spread,
            'spread_allowed': tuning / need, 'capacitance_needed': need * gm_spread / tuning}


# Drawn variant ---------------------------------------------------------------------

def drawn_inversion(study, scale):
    """The inversion variant as drawn: whole MOS units per node, C2 as a cap_cmim array and rppd strings."""
    base, gate = study['base'], study['gate']
    units = {node: round(scale * base['mim'][node] / gate('tt', 0.0)) for node in sfg.NODES}
    side, count, _ = sfg.cmim_array(scale * base['mim']['c2'], study['kit']['model'])
    strings = {}
    for node in sfg.NODES:
        segments, length, value = sfg.rppd_string(base['rppd'][node] / scale)
        strings[node] = (segments, length, value)
    return {'scale': scale, 'units': units, 'c2': (side, count), 'strings': strings}


def drawn_design(study, drawn, corner):
    kit, gate = study['kit'], study['gate']
    cap, temp = kit['corners'][corner]
    mim = {node: drawn['units'][node] * gate(corner, 0.0) for node in sfg.NODES}
    mim['c2'] = cmim.array(*drawn['c2'], kit['model'], cap, temp)
    return {'mim': mim, 'rppd': {node: value for node, (_, _, value) in drawn['strings'].items()}}


def evaluate_drawn(study, drawn, label):
    points = {}
    for corner in sfg.CORNERS:
        design = drawn_design(study, drawn, corner)
        for control in sfg.CONTROLS:
            points[(corner, control)] = sfg.measures(design, figures_at(study['cell'], corner, control),
                                                     study['values'])
    return summarise(study, label, points, study['gate'].coefficient('tt', 0.0))


def load_writer():
    """xschem/elliptic_lpf.py, which types out the filter's schematic."""
    path = ROOT / 'xschem' / 'elliptic_lpf.py'
    spec = importlib.util.spec_from_file_location('elliptic_lpf_writer', path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except OSError as error:
        raise StudyError(f'tuning_study: cannot read {path}: {error.strerror}') from None
    return module


def variant_schematic(drawn):
    """The filter's schematic with every grounded node's MIM replaced by sg13_hv_nmos units, gate on the node."""
    writer = load_writer()
    instances = [(name, source, target, 'straight' if sign > 0 else 'crosswise')
                 for name, source, target, sign in sfg.INSTANCES]
    resistors = [(node, sfg.RPPD_WIDTH_UM, segments, length)
                 for node, (segments, length, _) in drawn['strings'].items()]
    capacitors = [(node, moscap.WIDTH_UM, drawn['units'][node], 'sg13_hv_nmos') for node in sfg.NODES]
    text = writer.schematic(instances, capacitors + [('c2', *drawn['c2'], 'cap_cmim')], resistors, 'TABLES')
    title = 'Generated by xschem/elliptic_lpf.py from TABLES, so edit the tables and run it again'
    if title not in text:
        raise StudyError('tuning_study: xschem/elliptic_lpf.py no longer writes its title line as expected')
    return text.replace(title, 'Generated by sizing/tuning_study.py, a study variant with sg13_hv_nmos node capacitance')


# Transistor-level check --------------------------------------------------------------

# Printed output of each signoff sim of make tuning-check: file, bench as printed, corners it must hold
CHECK_RUNS = (
    ('committed_lpf_tune.txt', 'lpf_tune', sfg.CORNERS),
    ('committed_lpf_ac.txt', 'lpf_ac', sfg.CORNERS),
    ('inversion_lpf_tune.txt', 'lpf_tune', sfg.CORNERS),
    ('inversion_lpf_ac.txt', 'lpf_ac', sfg.CORNERS),
    ('inversion_lpf_decay.txt', 'lpf_decay', sfg.CORNERS),
    ('inversion_lpf_tune_x_ss_hot.txt', 'lpf_tune_x', (SLOW,)),
    ('inversion_lpf_tune_x_ff_cold.txt', 'lpf_tune_x', (FAST,)),
)
EXTRACTED_FIGURES = ROOT / 'doc' / 'elliptic_lpf_bench_figures.rst'


def read_check(folder):
    """{file: {corner: {figure: value}}} of the runs that make tuning-check leaves, every corner present."""
    found = {}
    for name, bench, corners in CHECK_RUNS:
        path = Path(folder) / name
        try:
            text = path.read_text()
        except OSError as error:
            raise StudyError(f'tuning_study: cannot read {path}: {error.strerror}') from None
        try:
            figures = runs(text, bench, str(path))
        except SimOutputError as error:
            raise StudyError(f'tuning_study: {error}') from None
        missing = [corner for corner in corners if corner not in figures]
        if missing:
            raise StudyError(f'tuning_study: {path} has no run at {", ".join(missing)}')
        found[name] = figures
    return found


def read_extracted_grid(path=EXTRACTED_FIGURES):
    """{corner: {V_C: edge in kHz}} of the lpf_tune grid of make lpf-extracted."""
    try:
        tables = read_list_tables(Path(path).read_text())
    except OSError as error:
        raise StudyError(f'tuning_study: cannot read {path}: {error.strerror}') from None
    except ListTableError as error:
        raise StudyError(f'tuning_study: {path}: {error}') from None
    for rows in tables:
        if rows and rows[0][:2] == ['corner', '1.2 V']:
            header = [cell.removesuffix(' V') for cell in rows[0][1:]]
            try:
                grid = {row[0]: dict(zip(header, (float(cell) for cell in row[1:]))) for row in rows[1:]}
            except ValueError:
                raise StudyError(f'tuning_study: {path} holds an edge that is not a number') from None
            for corner in (SLOW, FAST):
                if not {LOW, HIGH} <= set(grid.get(corner, {})):
                    raise StudyError(f'tuning_study: the lpf_tune grid of {path} lacks {corner} at 1.4 V or 2.2 V')
            return grid
    raise StudyError(f'tuning_study: {path} holds no lpf_tune grid')


# Tables -------------------------------------------------------------------------------

def khz(value):
    return f'{value / 1e3:.2f}'


def summary_row(found, scale):
    ripple, gdd, stop = found['ripple'], found['gdd'], found['stopband']
    return [found['name'], f'{scale:.4f}', khz(found['edges'][0]), khz(found['edges'][1]),
            f'{found["margins"][0]:.4f}', f'{found["margins"][1]:.4f}', 'yes' if found['closes'] else 'no',
            'yes' if found['holds'] else 'no',
            khz(found['tt_edge']), f'{ripple[0]:.3f} ({ripple[1]})', f'{gdd[0]:.2f} ({gdd[1]})',
            f'{stop[0]:.2f} ({stop[1]})', f'{100 * found["coefficient"]:.2f}']


def study_text(study, result, command):
    need = result['requirement']
    lines = ['..', f'   Generated by {command}, so run it again instead of editing.', '']
    lines += ['Split of the requirement', '^^^^^^^^^^^^^^^^^^^^^^^^', '']
    rows = []
    for row in need['rows']:
        rows.append([row['corner'], *(f'{row["gm"][control] * 1e6:.3f}' for control in sfg.CONTROLS),
                     f'{row["gm_ratio"]:.3f}', f'{row["edge_ratio"]:.3f}', f'{row["gm_spread"]:.3f}',
                     f'{row["edge_spread"]:.3f}', f'{row["mim_factor"]:.4f}', f'{row["gate_factor"]:.4f}'])
    lines += list_table(['corner', 'g_m at 1.4 V (uS)', 'g_m at 1.8 V (uS)', 'g_m at 2.2 V (uS)',
                        'g_m ratio 2.2 V / 1.4 V', 'edge ratio 2.2 V / 1.4 V', 'g_m at 1.8 V over tt',
                        'edge at 1.8 V over tt', 'MIM over tt', 'gate capacitance over tt'], rows)
    lines += list_table(['quantity', 'value'], [
        ['needed: edge(ss_hot, 2.2 V) / edge(ff_cold, 1.4 V)', f'{need["need"]:.4f}'],
        ['committed design', f'{need["now"]:.4f}'],
        ['edge tuning ratio at ss_hot, 2.2 V / 1.4 V', f'{need["tuning"]:.4f}'],
        ['edge spread at 1.4 V, ff_cold / ss_hot', f'{need["spread"]:.4f}'],
        ['g_m spread at 1.4 V, ff_cold / ss_hot', f'{need["gm_spread"]:.4f}'],
        ['capacitance term (g_m spread over edge spread)', f'{need["capacitance"]:.4f}'],
        ['tuning ratio needed at the committed spread', f'{need["tuning_needed"]:.4f}'],
        ['edge spread allowed at the committed tuning ratio', f'{need["spread_allowed"]:.4f}'],
        ['capacitance term needed at the committed tuning ratio and g_m spread', f'{need["capacitance_needed"]:.4f}'],
    ])

    lines += ['Attempts at a glance', '^^^^^^^^^^^^^^^^^^^^', '']
    lines += list_table(['attempt', 'node scale', 'ff_cold edge at 1.4 V (kHz)', 'ss_hot edge at 2.2 V (kHz)',
                        'cutoff_low margin', 'cutoff_high margin', 'closes both',
                        'inband_ripple and group_delay_distortion met', 'tt edge at 1.8 V (kHz)',
                        'worst ripple at 1.8 V (dB)', 'worst group-delay spread at 1.8 V (us)',
                        'least stopband at 1.8 V (dB)', 'capacitance change for 100 mV (%)'],
                       [summary_row(found, found['scale']) for found in result['attempts']])

    lines += ['Share of gate capacitance in inversion', '^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^', '']
    lines += list_table(['share', 'node scale', 'balanced margin'],
                       [[f'{share:.2f}', f'{scale:.4f}', f'{margin:.4f}']
                        for share, scale, margin in result['inversion_sweep']]
                       + [[f'{result["inversion_least"]:.3f}', '', '1.0000']])

    lines += ['Share and divider of tracking gate capacitance', '^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^', '']
    for rest, sweep in result['tracking_sweeps'].items():
        header = [f'tracking share, rest {rest}'] + [f'k = {divider:.2f}' for divider in DIVIDERS]
        lines += list_table(header, [[f'{share:.1f}'] + [f'{sweep[(share, divider)]:.4f}' for divider in DIVIDERS]
                                    for share in TRACKING_SHARES])

    drawn = result['drawn']
    lines += ['Drawn inversion variant', '^^^^^^^^^^^^^^^^^^^^^^^', '']
    rows = [[f'c_{node}', node, f'{drawn["units"][node]} sg13_hv_nmos of 10 um by 10 um',
             f'{drawn["units"][node] * study["gate"]("tt", 0.0) * 1e12:.3f}'] for node in sfg.NODES]
    side, count = drawn['c2']
    rows.append(['c_c2', 'n1 to n3', f'{count} cap_cmim of {side:.3f} um',
                 f'{cmim.array(side, count, study["kit"]["model"]) * 1e12:.3f}'])
    rows += [[f'r_{node}', node, f'{segments} rppd of 2 um by {length:.3f} um', f'{value:.1f} ohm']
             for node, (segments, length, value) in drawn['strings'].items()]
    lines += list_table(['element', 'node', 'drawn per side', 'value at tt (pF)'], rows)
    points = result['drawn_found']['points']
    lines += list_table(['corner', 'edge at 1.4 V (kHz)', 'edge at 1.8 V (kHz)', 'edge at 2.2 V (kHz)',
                        'ripple at 1.8 V (dB)', 'stopband at 1.8 V (dB)', 'group-delay spread at 1.8 V (us)'],
                       [[corner, *(khz(points[(corner, control)]['edge_hz']) for control in sfg.CONTROLS),
                         f'{points[(corner, MIDDLE)]["ripple_db"]:.3f}', f'{points[(corner, MIDDLE)]["stopband_db"]:.2f}',
                         f'{points[(corner, MIDDLE)]["gdd_us"]:.2f}'] for corner in sfg.CORNERS])
    return '\n'.join(lines)


def check_text(study, result, check, grid, command):
    """The transistor-level runs of the committed filter and the drawn inversion variant beside the prediction."""
    predicted = {'committed': study['tables']['predicted'], 'inversion': result['drawn_found']['points']}
    schematic = {'committed': check['committed_lpf_tune.txt'], 'inversion': check['inversion_lpf_tune.txt']}
    figure = {LOW: 'fc_1v4_khz', HIGH: 'fc_2v2_khz'}

    def edge(design, view, corner, control):
        if view == 'schematic':
            return schematic[design][corner][figure[control]]
        if design == 'committed':
            return grid[corner][control]
        return check[f'inversion_lpf_tune_x_{corner}.txt'][corner][figure[control]]

    lines = ['..', f'   Generated by {command}, so run it again instead of editing.', '']
    rows, ratios = [], []
    for corner, control in ((FAST, LOW), (SLOW, HIGH)):
        for design in ('committed', 'inversion'):
            expected = predicted[design][(corner, control)]['edge_hz'] / 1e3
            for view in ('schematic', 'extracted'):
                found = edge(design, view, corner, control)
                rows.append([design, view, corner, f'{control} V', f'{found:.2f}', f'{expected:.2f}',
                             f'{100 * (found / expected - 1):+.2f}'])
        expected = (predicted['inversion'][(corner, control)]['edge_hz']
                    / predicted['committed'][(corner, control)]['edge_hz'])
        found = [edge('inversion', view, corner, control) / edge('committed', view, corner, control)
                 for view in ('schematic', 'extracted')]
        ratios.append([corner, f'{control} V', f'{found[0]:.4f}', f'{found[1]:.4f}', f'{expected:.4f}'])
    lines += list_table(['design', 'integrator', 'corner', 'V_C', 'edge (kHz)', 'predicted (kHz)',
                            'difference (%)'], rows)
    lines += list_table(['corner', 'V_C', 'inversion over committed, schematic',
                            'inversion over committed, extracted', 'predicted'], ratios)

    rows = []
    for corner in sfg.CORNERS:
        cells = [corner]
        for name, form in (('fc_khz', '.2f'), ('ripple_db', '.3f'), ('stopband_db', '.2f'), ('gdd_us', '.2f')):
            cells += [f'{check[run][corner][name]:{form}}' for run in ('committed_lpf_ac.txt', 'inversion_lpf_ac.txt')]
        rows.append(cells)
    lines += list_table(['corner', 'edge, committed (kHz)', 'edge, inversion (kHz)', 'ripple, committed (dB)',
                            'ripple, inversion (dB)', 'stopband, committed (dB)', 'stopband, inversion (dB)',
                            'group-delay spread, committed (us)', 'group-delay spread, inversion (us)'], rows)

    rows = []
    for corner in sfg.CORNERS:
        tune = [check[run][corner]['vc_138_v'] if check[run][corner].get('vc_138_found') else None
                for run in ('committed_lpf_tune.txt', 'inversion_lpf_tune.txt')]
        decay = check['inversion_lpf_decay.txt'][corner]
        rows.append([corner, *('not reached' if value is None else f'{value:.3f}' for value in tune),
                     f'{decay["decay_us"]:.2f}', 'yes' if decay['grows'] else 'no'])
    lines += list_table(['corner', 'V_C for 138 kHz, committed (V)', 'V_C for 138 kHz, inversion (V)',
                            'decay to 1 %, inversion (us)', 'grows, inversion'], rows)
    return '\n'.join(lines)


# Study --------------------------------------------------------------------------------

def run_study(study):
    result = {'requirement': requirement(study)}
    mim = Variant('re-centred MIM', mim=1.0)
    committed = summarise(study, 'committed', {key: dict(value) for key, value in study['tables']['predicted'].items()},
                          0.0)
    committed['scale'] = 1.0
    print('tuning_study: re-centring the MIM', flush=True)
    attempts = [committed]
    for label, scale in (('1a re-centred for cutoff_low', scale_for_low(study, mim)),
                         ('1b re-centred for cutoff_high', scale_for_high(study, mim)),
                         ('1c re-centred, rows balanced', balanced_scale(study, mim))):
        attempts.append(evaluate(study, mim, scale, label))

    print('tuning_study: gate capacitance in inversion', flush=True)
    sweep = []
    for share in INVERSION_SHARES:
        variant = Variant(f'inversion {share}', mim=1 - share, inversion=share)
        scale = balanced_scale(study, variant)
        sweep.append((share, scale, row_margins(study, variant, scale)[0]))
    result['inversion_sweep'] = sweep

    def least_margin(share):
        variant = Variant(f'inversion {share}', mim=1 - share, inversion=share)
        return row_margins(study, variant, balanced_scale(study, variant))[0] - 1
    try:
        result['inversion_least'] = brentq(least_margin, INVERSION_SHARES[0], 1.0, xtol=1e-4)
    except ValueError:
        raise StudyError('tuning_study: no inversion share up to 1 closes both rows') from None
    inversion = Variant('inversion', inversion=1.0)
    scale = balanced_scale(study, inversion)
    attempts.append(evaluate(study, inversion, scale, '2 gate capacitance in inversion, rows balanced'))
    drawn = drawn_inversion(study, scale)
    result['drawn'] = drawn
    result['drawn_found'] = evaluate_drawn(study, drawn, '2d attempt 2 as drawn')
    result['drawn_found']['scale'] = scale
    attempts.append(result['drawn_found'])

    print('tuning_study: gate capacitance that tracks V_C', flush=True)
    result['tracking_sweeps'] = {}
    for rest, label in (('mim', '3'), ('inversion', '4')):
        sweep = {}
        for share in TRACKING_SHARES:
            for divider in DIVIDERS:
                variant = Variant(f'tracking {share} at {divider}', tracking=share, divider=divider,
                                  **{rest: 1 - share})
                scale = balanced_scale(study, variant)
                sweep[(share, divider)] = row_margins(study, variant, scale)[0]
        result['tracking_sweeps']['MIM' if rest == 'mim' else 'in inversion'] = sweep
        share = TRACKING_SHARES[1]
        divider = max(DIVIDERS, key=lambda divider: sweep[(share, divider)])
        variant = Variant('tracking', tracking=share, divider=divider, **{rest: 1 - share})
        rest_name = 'MIM' if rest == 'mim' else 'inversion'
        attempts.append(evaluate(study, variant, balanced_scale(study, variant),
                                 f'{label} {share:.0%} tracking at k = {divider:.2f}, rest {rest_name}'))
    result['attempts'] = attempts
    return result


def main(argv):
    parser = argparse.ArgumentParser(description='tuning study of the elliptic lowpass')
    parser.add_argument('--cell', required=True)
    parser.add_argument('--tables', required=True)
    parser.add_argument('--moscap', required=True)
    parser.add_argument('--doc', help='reStructuredText tables of the study to write')
    parser.add_argument('--variant', help='folder for the schematic of the drawn inversion variant')
    parser.add_argument('--check', help='folder of the lpf_tune runs of make tuning-check')
    parser.add_argument('--check-doc', help='reStructuredText table of the check to write')
    args = parser.parse_args(argv[1:])
    if bool(args.check) != bool(args.check_doc):
        parser.error('--check and --check-doc go together')
    try:
        study = study_of(args.cell, args.tables, args.moscap)
        result = run_study(study)
        text = study_text(study, result, 'make tuning-study (sizing/tuning_study.py)')
        check = None
        if args.check:
            check = check_text(study, result, read_check(args.check), read_extracted_grid(),
                               'make tuning-check (sizing/tuning_study.py --check)')
    except (StudyError, sfg.SfgError, moscap.MoscapError, cmim.CmimError) as error:
        print(error, file=sys.stderr)
        return 1
    if args.doc:
        Path(args.doc).write_text(text)
    if args.variant:
        folder = Path(args.variant)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / 'elliptic_lpf.sch').write_text(variant_schematic(result['drawn']))
        (folder / 'elliptic_lpf.sym').write_text((ROOT / 'xschem' / 'elliptic_lpf.sym').read_text())
    if check:
        Path(args.check_doc).write_text(check)
        print(check)
    for found in result['attempts']:
        print(f'tuning_study: {found["name"]}: {khz(found["edges"][0])} kHz at ff_cold, 1.4 V, '
              f'{khz(found["edges"][1])} kHz at ss_hot, 2.2 V, closes both: {"yes" if found["closes"] else "no"}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
