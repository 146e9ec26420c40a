#!/usr/bin/env python3
# Signal-flow graph of the elliptic lowpass onto gmc_integrator instances
#
# Maps the ladder of sizing/ladder.py onto eight instances, counts every
# instance's output and input capacitance into its node, puts an rppd resistor
# in series with each node's MIM for phase lead, predistorts the node
# capacitances over the CI corners, and writes the filter's tables.
#
#     python3 sizing/sfg.py --cell sizing/filter_cell.toml --tables sizing/elliptic_lpf.tables --doc FILE

import argparse
import itertools
import math
import sys
import tomllib
from pathlib import Path

import numpy
from scipy.optimize import minimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'benches'))
import cmim  # noqa: E402
import ladder  # noqa: E402
import moscap  # noqa: E402
import params  # noqa: E402
import passband as _passband  # noqa: E402
from rst_tables import list_table  # noqa: E402

EDGE_HZ = 138e3
RIPPLE_TARGET_DB = 0.9
EDGE_TOLERANCE = 0.01
DELAY_BAND_HZ = (34.5e3, 138e3)
CORNERS = ('tt', 'ss_hot', 'ff_cold', 'sf', 'fs')
CONTROLS = ('1.4', '1.8', '2.2')
CELL_FIGURES = ('gm_us', 'gout_ns', 'cout_pf', 'cin_pf', 'delay_ns', 'vcm_v', 'idd_ua', 'cmim_pf', 'rppd_ohm')
VDD = 3.3
LIMITS = Path(__file__).resolve().parent.parent / 'signoff' / 'olive_ladder.limits.toml'
DEVICE_PARAMS = Path(__file__).resolve().parent / 'device_params.txt'

# Instances: name, input node, output node, sign of the current into the output node
INSTANCES = (
    ('xin1', 'in', 'n1', 1),
    ('xin2', 'in', 'n1', 1),
    ('xt1', 'n1', 'n1', -1),
    ('xl1', 'nl', 'n1', -1),
    ('x1l', 'n1', 'nl', 1),
    ('x3l', 'n3', 'nl', -1),
    ('xl3', 'nl', 'n3', 1),
    ('xt3', 'n3', 'n3', -1),
)
NODES = ('n1', 'nl', 'n3')

# Largest and smallest side of a square cap_cmim unit of the node arrays, in um
CMIM_SIDE_UM = (5.0, 30.0)
# rppd per square and per end at tt (doc/primitives.rst), and the string's segment width
RPPD_SHEET = 260.0
RPPD_END = 35.0
RPPD_WIDTH_UM = 2.0
RPPD_LENGTH_UM = (1.0, 40.0)

# Grounded node capacitance: cap_cmim arrays, or sg13_hv_nmos units in inversion with the channel on vss
NODE_KINDS = ('mim', 'gate')

# Filter wiring on each side of a node, an estimate until the filter's layout gives it: about 600 um of
# Metal3 or Metal4 track in the routing channel and its stubs, at 0.1 fF/um to ground and to the other half.
# The committed MIM design was fitted before this estimate, so it counts no wiring.
WIRING_F = 60e-15

# A gate unit's channel is contacted at both ends, so its distributed resistance adds a twelfth of the on-resistance
CHANNEL_SHARE = 1 / 12


class SfgError(Exception):
    pass


def read_kit():
    """The kit's cap_cmim model and the CI corners' cap library and temperature."""
    try:
        return {'model': cmim.read_kit(), 'corners': cmim.read_corners()}
    except cmim.CmimError as error:
        raise SfgError(f'sfg: {error}') from None


def read_limits(path=LIMITS):
    """Bounds of the filter rows that the design is held to."""
    try:
        with open(path, 'rb') as handle:
            rows = {row['name']: row for row in tomllib.load(handle)['spec']}
        return {'cutoff_low': float(rows['cutoff_low']['max']), 'cutoff_high': float(rows['cutoff_high']['min']),
                'inband_ripple': float(rows['inband_ripple']['max']),
                'group_delay_distortion': float(rows['group_delay_distortion']['max'])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SfgError(f'sfg: cannot read the filter rows of {path}: {error}') from None


def read_unit(path, params):
    """The gate unit of sizing/moscap.toml at every corner, with its series resistance at tt.

    The resistance is the model's gate resistance and CHANNEL_SHARE of the
    channel's on-resistance, which the kit's quasi-static model leaves out
    and is taken by hand from the square law with the fitted kp and vt0.
    """
    try:
        unit = moscap.read_unit(path)
    except moscap.MoscapError as error:
        raise SfgError(f'sfg: {error}') from None
    unit['on_ohm'] = on_resistance(params, unit['w_um'], unit['l_um'], unit['tt']['gate_v'])
    unit['series_ohm'] = unit['tt']['rs_ohm'] + CHANNEL_SHARE * unit['on_ohm']
    return unit


def read_nmos(path=DEVICE_PARAMS):
    """Fitted sg13_hv_nmos parameters of a 10 um channel at tt."""
    try:
        return params.load(path)['devices']['tt']['nmos_l10']
    except (OSError, ValueError, KeyError) as error:
        raise SfgError(f'sfg: no nmos_l10 parameters at tt in {path}: {error}') from None


def on_resistance(params, width, length, gate):
    """Square-law on-resistance of an sg13_hv_nmos channel at tt, source, drain and bulk on vss."""
    overdrive = gate - params['vt0']
    if not overdrive > 0:
        raise SfgError(f'sfg: the gate at {gate} V is not above the threshold of {params["vt0"]} V')
    return 1 / (params['kp'] * width / length * overdrive)


def read_cell(path):
    """{(corner, vc): figures} of the integrator as the filter sees it, in SI units."""
    try:
        with open(path, 'rb') as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SfgError(f'sfg: cannot read {path}: {error.strerror}') from None
    except tomllib.TOMLDecodeError as error:
        raise SfgError(f'sfg: {path} is not TOML: {error}') from None
    scale = {'gm_us': 1e-6, 'gout_ns': 1e-9, 'cout_pf': 1e-12, 'cin_pf': 1e-12, 'delay_ns': 1e-9, 'vcm_v': 1,
             'idd_ua': 1e-6, 'cmim_pf': 1e-12, 'rppd_ohm': 1}
    cell = {}
    for corner in CORNERS:
        for control in CONTROLS:
            try:
                entry = data[corner][control]
                figures = {name: float(entry[name]) * scale[name] for name in CELL_FIGURES}
            except (KeyError, TypeError, ValueError) as error:
                raise SfgError(f'sfg: {path} has no usable figure {error} at {corner}, V_C = {control} V') from None
            for name in ('gm_us', 'cout_pf', 'cin_pf', 'idd_ua', 'cmim_pf', 'rppd_ohm'):
                if not figures[name] > 0:
                    raise SfgError(f'sfg: {path} gives {name} = {entry[name]} at {corner}, V_C = {control} V')
            cell[(corner, control)] = figures

    # Scale the passives of every corner to those at tt
    for (corner, control), figures in cell.items():
        figures['cmim_ratio'] = figures['cmim_pf'] / cell[('tt', control)]['cmim_pf']
        figures['rppd_ratio'] = figures['rppd_ohm'] / cell[('tt', control)]['rppd_ohm']
    return cell


def prototype_capacitances(values, gm):
    """Per-side node and floating capacitances that realise the ladder at EDGE_HZ with g_m."""
    omega = 2 * math.pi * EDGE_HZ
    elements = values.elements()
    return {'n1': elements['C1'] * gm / omega, 'nl': elements['L2'] * gm / omega,
            'n3': elements['C3'] * gm / omega, 'c2': elements['C2'] * gm / omega}


def node_parasitics(figures):
    """Capacitance that the instances put on each node: every joined output and every reader."""
    found = {node: 0.0 for node in NODES}
    for _, source, target, _ in INSTANCES:
        found[target] += figures['cout']
        if source in found:
            found[source] += figures['cin']
    return found


def response(frequencies, design, figures):
    """v(n3) / v(in) of the half circuit at each frequency, one figure set for every instance."""
    matrix, drive = system(frequencies, design, figures)
    return numpy.linalg.solve(matrix, drive[..., None])[:, NODES.index('n3'), 0]


def transimpedance(frequencies, design, figures, node):
    """v(n3) per unit current into node, in ohm, with the input at zero."""
    matrix, drive = system(frequencies, design, figures)
    current = numpy.zeros_like(drive)
    current[:, NODES.index(node)] = 1.0
    return numpy.linalg.solve(matrix, current[..., None])[:, NODES.index('n3'), 0]


def system(frequencies, design, figures):
    """Nodal matrix of the half circuit and the input's drive at each frequency."""
    index = {node: k for k, node in enumerate(NODES)}
    s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
    matrix = numpy.zeros((len(s), 3, 3), complex)
    drive = numpy.zeros((len(s), 3), complex)
    delay = numpy.exp(-s * figures['delay'])
    for _, source, target, sign in INSTANCES:
        current = sign * figures['gm'] * delay
        if source == 'in':
            drive[:, index[target]] += current
        else:
            matrix[:, index[target], index[source]] -= current
            matrix[:, index[source], index[source]] += s * figures['cin']
        matrix[:, index[target], index[target]] += 2 * figures['gout'] + s * figures['cout']
    for node in NODES:
        added = node_capacitance(design, node, figures) - design.get('wiring', 0.0)
        resistance = design['rppd'][node] * figures['rppd_ratio'] + design.get('unit_ohm', {}).get(node, 0.0)
        matrix[:, index[node], index[node]] += s * added / (1 + s * resistance * added)
        matrix[:, index[node], index[node]] += s * design.get('wiring', 0.0)
    floating = s * node_capacitance(design, 'c2', figures)
    for first, second in (('n1', 'n3'), ('n3', 'n1')):
        matrix[:, index[first], index[first]] += floating
        matrix[:, index[first], index[second]] -= floating
    return matrix, drive


def node_capacitance(design, node, figures):
    """Added capacitance of a node at the figures' corner, with the filter's wiring.

    A drawn cap_cmim array comes from the kit model and drawn gate units from
    their table at the corner. A fitted value is scaled by the corner's MIM or
    gate ratio.
    """
    wiring = design.get('wiring', 0.0) if node in NODES else 0.0
    corner = figures.get('corner')
    if node in NODES and design.get('nodes') == 'gate':
        unit = design['unit']
        if 'units' in design and corner:
            return design['units'][node] * unit[corner]['c_f'] + wiring
        return design['mim'][node] * (unit[corner]['c_f'] / unit['tt']['c_f'] if corner else 1.0) + wiring
    if 'arrays' in design and corner:
        side, count = design['arrays'][node]
        cap, temp = design['kit']['corners'][corner]
        return cmim.array(side, count, design['kit']['model'], cap, temp) + wiring
    return design['mim'][node] * figures['cmim_ratio'] + wiring


def ideal_figures(gm):
    return {'gm': gm, 'gout': 0.0, 'cout': 0.0, 'cin': 0.0, 'delay': 0.0, 'cmim_ratio': 1.0, 'rppd_ratio': 1.0}


def figures_of(cell, corner, control):
    entry = cell[(corner, control)]
    return {'gm': entry['gm_us'], 'gout': entry['gout_ns'], 'cout': entry['cout_pf'], 'cin': entry['cin_pf'],
            'delay': entry['delay_ns'], 'cmim_ratio': entry['cmim_ratio'], 'rppd_ratio': entry['rppd_ratio'],
            'corner': corner}


def passband(frequencies, gain_db):
    """Passband edge, ripple and peak of a response in dB, as sizing/passband.py defines them."""
    try:
        return _passband.passband(frequencies, gain_db)
    except _passband.PassbandError as error:
        raise SfgError(f'sfg: {error}') from None


def measures(design, figures, values):
    """Passband edge, ripple, stopband attenuation and group-delay spread of one figure set."""
    frequencies = numpy.geomspace(1e3, 2e6, 6001)
    gains = response(frequencies, design, figures)
    gain_db = 20 * numpy.log10(numpy.abs(gains))
    edge, ripple, peak = passband(frequencies, gain_db)
    band = numpy.geomspace(*DELAY_BAND_HZ, 401)
    try:
        attenuation = _passband.stopband_attenuation(frequencies, gain_db, values.stopband_edge * edge, peak)
        spread = _passband.group_delay_spread(band, response(band, design, figures))
    except _passband.PassbandError as error:
        raise SfgError(f'sfg: {error}') from None
    return {'edge_hz': edge, 'ripple_db': ripple, 'stopband_db': attenuation, 'gdd_us': spread * 1e6,
            'peak_db': peak}


def build_design(multipliers, values, cell, nodes='mim', unit=None):
    """Added capacitance and series resistance of each node for multipliers on the prototype's capacitances.

    The added capacitance is the prototype's less the instances' own and the
    wiring, and each node's series resistance gives it an RC equal to the
    integrator's excess delay at tt.
    """
    if nodes not in NODE_KINDS or (nodes == 'gate') != (unit is not None):
        raise SfgError(f'sfg: node kind {nodes!r} needs a gate unit exactly when it is gate')
    nominal = cell[('tt', '1.8')]
    gm = nominal['gm_us']
    proto = prototype_capacitances(values, gm)
    parasitic = node_parasitics({'cout': nominal['cout_pf'], 'cin': nominal['cin_pf']})
    wiring = WIRING_F if nodes == 'gate' else 0.0
    mim, rppd = {}, {}
    for node, factor in zip(('n1', 'nl', 'n3', 'c2'), multipliers):
        mim[node] = factor * proto[node] - parasitic.get(node, 0.0) - (wiring if node in NODES else 0.0)
        if mim[node] <= 0:
            raise SfgError(f'sfg: the parasitics at {node} exceed its capacitance')
    for node in NODES:
        rppd[node] = nominal['delay_ns'] / mim[node]
    design = {'gm': gm, 'mim': mim, 'rppd': rppd, 'multipliers': list(multipliers), 'nodes': nodes,
              'wiring': wiring}
    if unit is not None:
        design['unit'] = unit
    return design


def predict(design, values, cell):
    """Figures at every corner and V_C."""
    return {(corner, control): measures(design, figures_of(cell, corner, control), values)
            for corner in CORNERS for control in CONTROLS}


def row_margins(design, values, cell, limits):
    """Margins of cutoff_low and cutoff_high, 1 or more where the row is met: limit over edge, edge over limit."""
    low = measures(design, figures_of(cell, 'ff_cold', '1.4'), values)['edge_hz']
    high = measures(design, figures_of(cell, 'ss_hot', '2.2'), values)['edge_hz']
    return limits['cutoff_low'] * 1e3 / low, high / (limits['cutoff_high'] * 1e3)


def fit(values, cell, target=RIPPLE_TARGET_DB, nodes='mim', unit=None, limits=None):
    """Predistort the node capacitances; a corner that cannot reach the target fails by name.

    MIM nodes put the edge at tt and V_C = 1.8 V on EDGE_HZ. Gate nodes place
    it where cutoff_low and cutoff_high have equal margins instead, and the
    V_C for EDGE_HZ is found by the filter's tuning bench.
    """
    if nodes == 'gate' and limits is None:
        raise SfgError('sfg: gate nodes are placed by the cutoff rows, which were not given')

    def cost(multipliers):
        try:
            design = build_design(multipliers, values, cell, nodes, unit)
        except SfgError:
            return 1e6
        total = 0.0
        for corner in CORNERS:
            found = measures(design, figures_of(cell, corner, '1.8'), values)
            total += max(0.0, found['ripple_db'] - (target - 0.03)) ** 2 * 100
            if corner == 'tt' and nodes == 'mim':
                total += (found['edge_hz'] / EDGE_HZ - 1) ** 2 * 1e4
        if nodes == 'mim':
            return total + 1e-3 * sum((factor - 1) ** 2 for factor in multipliers)

        # Scale every capacitor together to balance the rows, and keep the shape near the prototype's
        low, high = row_margins(design, values, cell, limits)
        scale = math.prod(multipliers) ** (1 / len(multipliers))
        return total + math.log(low / high) ** 2 * 1e4 + 1e-3 * sum((factor / scale - 1) ** 2 for factor in multipliers)

    start = [1.0, 1.0, 1.0, 1.0]
    result = minimize(cost, start, method='Nelder-Mead', options={'xatol': 1e-5, 'fatol': 1e-9, 'maxiter': 4000})
    design = build_design(result.x, values, cell, nodes, unit)
    failing = []
    for corner in CORNERS:
        found = measures(design, figures_of(cell, corner, '1.8'), values)
        if found['ripple_db'] > target:
            failing.append(f'{corner} ({found["ripple_db"]:.3f} dB)')
    tt = measures(design, figures_of(cell, 'tt', '1.8'), values)
    if nodes == 'mim' and abs(tt['edge_hz'] / EDGE_HZ - 1) > EDGE_TOLERANCE:
        failing.append(f'tt edge ({tt["edge_hz"] / 1e3:.2f} kHz)')
    if nodes == 'gate':
        low, high = row_margins(design, values, cell, limits)
        if abs(math.log(low / high)) > 1e-3:
            failing.append(f'equal cutoff margins ({low:.4f} and {high:.4f})')
    if failing:
        raise SfgError(f'sfg: the fit reaches no {target} dB of ripple at ' + ', '.join(failing))
    return design


def cmim_array(capacitance, model):
    """Square cap_cmim units: side in um, count and capacitance at tt from the kit model, for capacitance."""
    if not capacitance > 0:
        raise SfgError(f'sfg: no cap_cmim array makes {capacitance} F')
    largest = cmim.unit(CMIM_SIDE_UM[1], CMIM_SIDE_UM[1], model)
    count = max(1, math.ceil(capacitance / largest))
    side = cmim.fit_side(capacitance, count, model)
    if side < CMIM_SIDE_UM[0]:
        raise SfgError(f'sfg: {capacitance * 1e12:.3f} pF needs units below {CMIM_SIDE_UM[0]} um')
    return side, count, cmim.array(side, count, model)


def draw(design, kit, balance=None):
    """The design as drawn: each node as an array of units and each rppd as a string, at tt.

    The drawn values replace the fitted ones, which stay under fit_mim and
    fit_rppd, and the prediction takes each array's capacitance at each corner
    from the kit model or the gate unit's table. A string of gate units gives
    the node's series resistance less the units' own. Gate units are whole, so
    with balance = (values, cell, limits) each node's count is rounded up or
    down, whichever leaves the larger least margin of the two cutoff rows.
    """
    if design.get('nodes') != 'gate':
        return drawn_with(design, kit, None)
    unit = design['unit']
    exact = {node: design['mim'][node] / unit['tt']['c_f'] for node in NODES}
    choices = [{node: max(1, round(exact[node])) for node in NODES}]
    if balance is not None:
        choices = [dict(zip(NODES, counts)) for counts in itertools.product(
            *[sorted({max(1, math.floor(exact[node])), max(1, math.ceil(exact[node]))}) for node in NODES])]
    best = None
    for counts in choices:
        drawn = drawn_with(design, kit, counts)
        score = min(row_margins(drawn, *balance)) if balance is not None else 0.0
        if best is None or score > best[0]:
            best = (score, drawn)
    return best[1]


def drawn_with(design, kit, counts):
    """The drawn design with counts gate units on each grounded node, or MIM arrays where counts is None."""
    drawn = dict(design, fit_mim=dict(design['mim']), fit_rppd=dict(design['rppd']), kit=kit, arrays={}, strings={})
    drawn['mim'], drawn['rppd'] = {}, {}
    if counts is not None:
        unit = design['unit']
        drawn['units'] = dict(counts)
        drawn['unit_ohm'] = {node: unit['series_ohm'] / count for node, count in counts.items()}
        for node, count in counts.items():
            drawn['mim'][node] = count * unit['tt']['c_f']
    for node in NODES + ('c2',):
        if node in drawn['mim']:
            continue
        side, count, value = cmim_array(design['mim'][node], kit['model'])
        drawn['arrays'][node] = (side, count)
        drawn['mim'][node] = value
    for node in NODES:
        count, length, value = rppd_string(design['rppd'][node] - drawn.get('unit_ohm', {}).get(node, 0.0))
        drawn['strings'][node] = (count, length)
        drawn['rppd'][node] = value
    return drawn


def rppd_string(resistance):
    """rppd segments of RPPD_WIDTH_UM: count and length in um for the resistance at tt."""
    ends = 2 * RPPD_END / RPPD_WIDTH_UM
    for count in range(1, 50):
        body = resistance / count - ends
        length = body * (RPPD_WIDTH_UM + 0.012) / RPPD_SHEET
        if RPPD_LENGTH_UM[0] <= length <= RPPD_LENGTH_UM[1]:
            length = round(length / 0.005) * 0.005
            return count, length, count * (RPPD_SHEET * length / (RPPD_WIDTH_UM + 0.012) + ends)
    raise SfgError(f'sfg: no rppd string of {RPPD_WIDTH_UM} um segments makes {resistance:.1f} ohm')


def tables(design, predicted, cell, command):
    """The filter's instance, capacitor and resistor tables and its predicted figures, as text."""
    lines = [f'# elliptic_lpf tables, generated by {command}', '']
    lines.append('# instance  input  output  wiring  V_C')
    for name, source, target, sign in INSTANCES:
        wiring = 'straight' if sign > 0 else 'crosswise'
        lines.append(f'{name}  {source}  {target}  {wiring}  vc')
    lines += ['', '# capacitor  node  per side (pF)  sg13_hv_nmos  unit side (um)  units  drawn (pF)' if 'units' in design
              else '# capacitor  node  per side (pF)  cap_cmim side (um)  units  drawn (pF)']
    for node in NODES + ('c2',):
        device, side, count = unit_of(design, node)
        where = 'n1 to n3' if node == 'c2' else node
        kind = '  sg13_hv_nmos' if device == 'sg13_hv_nmos' else ''
        lines.append(f'c_{node}  {where}  {design["fit_mim"][node] * 1e12:.4f}{kind}  {side:.3f}  {count}  '
                     f'{design["mim"][node] * 1e12:.4f}')
    lines += ['', '# resistor  node  per side (ohm)  rppd width (um)  segments  segment length (um)  drawn (ohm)']
    for node in NODES:
        count, length = design['strings'][node]
        lines.append(f'r_{node}  {node}  {design["fit_rppd"][node]:.1f}  {RPPD_WIDTH_UM:.2f}  {count}  {length:.3f}  '
                     f'{design["rppd"][node]:.1f}')
    idd = cell[('tt', '1.8')]['idd_ua']
    gate, mim = areas(design)
    lines += [''] + ([f'# gate area of both sides: {gate:.0f} um2'] if gate else []) + [
              f'# MIM area of both sides: {mim:.0f} um2',
              f'# supply current of the eight instances at tt: {8 * idd * 1e6:.0f} uA, {8 * idd * VDD * 1e3:.2f} mW',
              '', '# corner  V_C  edge (kHz)  ripple (dB)  stopband (dB)  group-delay spread (us)']
    for (corner, control), found in predicted.items():
        lines.append(f'{corner}  {control}  {found["edge_hz"] / 1e3:.2f}  {found["ripple_db"]:.3f}  '
                     f'{found["stopband_db"]:.2f}  {found["gdd_us"]:.2f}')
    return '\n'.join(lines) + '\n'


def unit_of(design, node):
    """Device, unit side in um and count of a node's drawn capacitor."""
    if node in design.get('units', {}):
        return 'sg13_hv_nmos', design['unit']['w_um'], design['units'][node]
    side, count = design['arrays'][node]
    return 'cap_cmim', side, count


def areas(design):
    """Drawn gate area (None for MIM nodes) and MIM area of both sides, in um2."""
    mim = sum(2 * count * side * side for side, count in design['arrays'].values())
    if 'units' not in design:
        return None, mim
    unit = design['unit']
    return 2 * sum(design['units'].values()) * unit['w_um'] * unit['l_um'], mim


def rst(values, design, predicted, cell, command):
    """The guide's generated tables."""
    elements = values.elements()
    lines = ['..', f'   Generated by {command}, so run it again instead of editing.', '']
    lines += list_table(['element', 'normalised value'],
                       [[name, f'{value:.6f}'] for name, value in elements.items()]
                       + [['transmission zero (rad/s)', f'{values.transmission_zero:.6f}'],
                          ['stopband edge (rad/s)', f'{values.stopband_edge:.6f}']])
    lines += list_table(['instance', 'input node', 'output node', 'wiring', 'V_C'],
                       [[name, source, target, 'straight' if sign > 0 else 'crosswise', 'vc']
                        for name, source, target, sign in INSTANCES])
    rows = []
    for node in NODES + ('c2',):
        device, side, count = unit_of(design, node)
        rows.append([f'c_{node}', 'n1 to n3' if node == 'c2' else node] + ([device] if 'units' in design else [])
                    + [f'{design["fit_mim"][node] * 1e12:.3f}', f'{side:.3f}', str(count),
                       f'{design["mim"][node] * 1e12:.3f}'])
    header = ['capacitor', 'node', 'device', 'per side (pF)', 'unit side (um)'] if 'units' in design else \
        ['capacitor', 'node', 'per side (pF)', 'cap_cmim unit side (um)']
    lines += list_table(header + ['units per side', 'drawn per side (pF)'], rows)
    rows = []
    for node in NODES:
        count, length = design['strings'][node]
        rows.append([f'r_{node}', node, f'{design["fit_rppd"][node]:.1f}', f'{RPPD_WIDTH_UM:.1f}', str(count),
                     f'{length:.3f}', f'{design["rppd"][node]:.1f}'])
    lines += list_table(['resistor', 'node', 'per side (ohm)', 'rppd width (um)', 'segments',
                        'segment length (um)', 'drawn per side (ohm)'], rows)
    idd = cell[('tt', '1.8')]['idd_ua']
    gate, mim = areas(design)
    where = f'The gate units take {gate:.0f} um2 and C2 {mim:.0f} um2 of MIM' if gate else f'The MIM takes {mim:.0f} um2'
    lines += [f'{where} for both sides. The eight instances draw {8 * idd * 1e6:.0f} uA at tt, '
              f'{8 * idd * VDD * 1e3:.2f} mW at 3.3 V. The node capacitances are the prototype\'s times '
              + ', '.join(f'{factor:.4f}' for factor in design['multipliers']) + ' (C1, L2, C3, C2).', '']
    rows = []
    for corner in CORNERS:
        middle = predicted[(corner, '1.8')]
        rows.append([corner, f'{middle["edge_hz"] / 1e3:.2f}', f'{middle["ripple_db"]:.3f}',
                     f'{middle["stopband_db"]:.2f}', f'{middle["gdd_us"]:.2f}',
                     f'{predicted[(corner, "1.4")]["edge_hz"] / 1e3:.2f}',
                     f'{predicted[(corner, "2.2")]["edge_hz"] / 1e3:.2f}'])
    lines += list_table(['corner', 'edge at V_C = 1.8 V (kHz)', 'ripple (dB)', 'stopband (dB)',
                        'group-delay spread (us)', 'cutoff at V_C = 1.4 V (kHz)', 'cutoff at V_C = 2.2 V (kHz)'], rows)
    return '\n'.join(lines)


def model_netlist(design, corner, control_v, library, osdi):
    """An ngspice deck of the filter from the Verilog-A model, for a second simulation of the graph."""
    lines = ['* elliptic_lpf from the behavioural model of gmc_integrator', '.control', f'pre_osdi {osdi}', '.endc',
             f'.include "{library}"', 'vdd vdd 0 3.3', f'vcv vc 0 {control_v}',
             'vsp inp_p 0 dc 1.8 ac 0.5', 'vsn inp_n 0 dc 1.8 ac -0.5']
    node = {'in': 'inp', 'n1': 'n1', 'nl': 'nl', 'n3': 'n3'}
    for name, source, target, sign in INSTANCES:
        positive, negative = (f'{node[source]}_p', f'{node[source]}_n')
        if sign < 0:
            positive, negative = negative, positive
        lines.append(f'N{name} {positive} {negative} {target}_p {target}_n vc vdd 0 gmc_integrator_{corner}')
    for target in NODES:
        for side in ('p', 'n'):
            lines.append(f'r{target}{side} {target}_{side} m{target}{side} {design["rppd"][target]:.6g}')
            lines.append(f'c{target}{side} m{target}{side} 0 {design["mim"][target]:.6g}')
    for side in ('p', 'n'):
        lines.append(f'cc2{side} n1_{side} n3_{side} {design["mim"]["c2"]:.6g}')
    lines += ['.control', 'set num_threads=1', 'ac dec 400 1k 2meg', 'wrdata response.txt v(n3_p)-v(n3_n)',
              '.endc', '.end']
    return '\n'.join(lines) + '\n'


def model_figures_of(library, corner):
    """Figures of the Verilog-A model's card at V_C = 1.8 V, as response() takes them."""
    card, found = None, {}
    for line in Path(library).read_text().splitlines():
        if line.startswith('.model '):
            card = line.split()[1]
        elif card == f'gmc_integrator_{corner}' and line.startswith('+ '):
            name, value = line[2:].split('=')
            found[name] = float(value)
    try:
        return {'gm': found['g1_mid'], 'gout': found['gout_mid'], 'cout': found['cout'], 'cin': found['cin'],
                'delay': 0.0, 'cmim_ratio': 1.0, 'rppd_ratio': 1.0}
    except KeyError as error:
        raise SfgError(f'sfg: {library} has no {error} for {corner}') from None


def main(argv):
    parser = argparse.ArgumentParser(description='signal-flow graph of the elliptic lowpass')
    parser.add_argument('--cell', required=True)
    parser.add_argument('--tables', required=True)
    parser.add_argument('--doc', help='reStructuredText tables to write')
    parser.add_argument('--nodes', choices=NODE_KINDS, default='mim', help='capacitance of the grounded nodes')
    parser.add_argument('--moscap', help='gate unit table (sizing/moscap.toml), for --nodes gate')
    args = parser.parse_args(argv[1:])
    if (args.nodes == 'gate') != bool(args.moscap):
        parser.error('--moscap goes with --nodes gate, and only with it')
    target = 'make gate-check' if args.nodes == 'gate' else 'make sfg'
    command = f'{target} (python3 sizing/sfg.py ' + ' '.join(argv[1:]) + ')'
    if not hasattr(ladder, 'synthesise'):
        print('sfg: sizing/ladder.py has no synthesise()', file=sys.stderr)
        return 1
    try:
        values = ladder.synthesise(order=3, ripple_db=1.0, attenuation_db=40.0)
        cell = read_cell(args.cell)
        kit = read_kit()
        unit, limits = None, None
        if args.nodes == 'gate':
            unit = read_unit(args.moscap, read_nmos())
            limits = read_limits()
        print(f'sfg: fitting the node capacitances ({args.nodes})', flush=True)
        design = draw(fit(values, cell, nodes=args.nodes, unit=unit, limits=limits), kit,
                      (values, cell, limits) if args.nodes == 'gate' else None)
        predicted = predict(design, values, cell)
        text = tables(design, predicted, cell, command)
        doc = rst(values, design, predicted, cell, command)
    except SfgError as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.tables).write_text(text)
    if args.doc:
        Path(args.doc).write_text(doc)
    print(text)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
