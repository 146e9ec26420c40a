# gmc_integrator sizing

import math
import sys
import tomllib
from pathlib import Path

from scipy.optimize import brentq

from . import table
from .model import Group, Integrator

GRID = 0.005
FINGER_MIN = 0.30
FINGER_MAX = 10.0

INSTANCES = {
    'M1': ['M1A1', 'M1A2', 'M1B1', 'M1B2'],
    'M2': ['M2A1', 'M2A2', 'M2B1', 'M2B2'],
    'M3': ['M3A1', 'M3A2', 'M3B1', 'M3B2'],
    'M4': ['M4A', 'M4B'],
    'M5': ['M5A', 'M5B'],
    'MS': ['MSA', 'MSB'],
    'MP5': ['MP5A', 'MP5B'],
    'M4R': ['M4RA', 'M4RB'],
    'M3R': ['M3R1', 'M3R2'],
    'MSR': ['MSR'],
    'MD': ['MD'],
    'MI': ['MIA', 'MIB'],
    'MP1': ['MP1A', 'MP1B'],
    'MP2': ['MP2A', 'MP2B'],
    'MC1': ['MC1A', 'MC1B'],
    'MB0': ['MB0'],
    'MSP': ['MSP'],
    'MPD': ['MPD'],
}
MODELS = {name: 'sg13_hv_pmos' if name in ('M5', 'MP5', 'MD', 'MI', 'MP1', 'MP2', 'MC1', 'MPD') else 'sg13_hv_nmos'
          for name in INSTANCES}

# Groups that copy another group's finger width and length, so that they match finger for finger
FOLLOWS = {'M3R': 'M3', 'M4R': 'M4', 'MSR': 'MS', 'MB0': 'MS', 'MSP': 'MS', 'MD': 'MI', 'MP2': 'MP1'}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def finger(name, value):
    value = snap(value)
    if not FINGER_MIN <= value <= FINGER_MAX:
        raise ValueError(f'{name}: finger width {value} um is outside {FINGER_MIN} to {FINGER_MAX} um; change its finger count in design.toml')
    return value


def worst_margin(rows, sigmas):
    """Least g_out less its mismatch margin over a set of corner rows."""
    rows = list(rows)
    if not rows:
        raise ValueError('no corner rows to judge g_out on')
    return min(row['gout'] - sigmas * row['sigma'] for row in rows)


def largest_step(margin, steps):
    """Largest whole step in -steps..steps whose margin is above zero; the margin falls as the step grows."""
    if not margin(-steps) > 0:
        raise ValueError(f'no MP2 width down to {steps} grid steps below MP1 keeps g_out positive')
    if margin(steps) > 0:
        raise ValueError(f'g_out stays positive {steps} grid steps above MP1; widen the search')
    low, high = -steps, steps
    while high - low > 1:
        middle = (low + high) // 2
        if margin(middle) > 0:
            low = middle
        else:
            high = middle
    return low


class Sizer:
    def __init__(self, inputs, params):
        self.inputs = inputs
        self.params = params
        self.target = inputs['target']
        self.groups = {}
        fingers, lengths = inputs['fingers'], inputs['length_um']
        for name, instances in INSTANCES.items():
            source = FOLLOWS.get(name) or name
            length = lengths.get(name, lengths.get(source))
            if length is None:
                raise ValueError(f'design: no length for group {name}')
            self.groups[name] = Group(MODELS[name], 1.0, float(length), int(fingers[name]), list(instances))
        bias = inputs['bias']
        segments = int(bias['resistor_segments'])
        self.groups['RREF'] = Group('rppd', float(bias['resistor_w_um']), 10.0, 1, [f'R{i}' for i in range(1, segments + 1)])
        self.groups['CA'] = Group('cap_cmim', 9.08, 9.08, 1, [f'CA{i}' for i in range(1, 5)])
        self.groups['CB'] = Group('cap_cmim', 9.08, 9.08, 1, [f'CB{i}' for i in range(1, 5)])
        for name in ('MP5', 'MPD'):
            self.groups[name].finger_w = float(bias['pmos_finger_um'])
        self.groups['MC1'].finger_w = float(inputs['cmfb']['finger_um'])

    def model(self, corner='tt', vdd=None):
        return Integrator(self.groups, corner, self.params, vdd)

    def corners(self):
        return list(self.params['corners'])

    def follow(self):
        """Copy finger widths into the groups that match another group finger for finger."""
        for follower, source in FOLLOWS.items():
            self.groups[follower].finger_w = self.groups[source].finger_w

    # Sinks from their overdrive, reference from the sink current
    def size_bias(self):
        bias = self.inputs['bias']
        tt = self.params['devices']['tt']['nmos_l10']
        sink = bias['sink_ua'] * 1e-6
        ratio = 2 * sink / (tt['kp'] * bias['sink_overdrive_v'] ** 2)
        self.groups['MS'].finger_w = finger('MS', ratio * self.groups['MS'].l / self.groups['MS'].ng)
        self.follow()

        # Segment length for the reference current at tt
        iref = sink * self.groups['MB0'].ng / self.groups['MS'].ng
        res = self.groups['RREF']
        res.l = 10.0
        model = self.model('tt')
        vgs = model.d('MB0').vgs_for(iref)
        sheet = self.params['passives']['tt']['rppd_sheet']
        total = (model.vdd - vgs) / iref
        res.l = round(total / (sheet * len(res.instances)) * res.finger_w, 2)

    # Followers from their overdrive and their offset shares
    #
    # A follower fed by a fixed current moves X by its own V_T shift, which M3 turns
    # into a current, so each offset share sets a least gate area. The overdrive keeps
    # X close to A. The wider of the two widths is drawn.
    def size_followers(self):
        vc, vcm = self.target['vc_v'], self.target['input_cm_v']
        model = self.model('tt')
        side = model.half(vcm, vc)
        gm3 = model.d('M3').gm(vc - side['vx'], side['vx'])
        gain = math.sqrt(2) * gm3 / model.gm(vc, vcm)
        currents = {'M4': side['i4'], 'M5': side['i5']}
        bounds = {}
        for name in ('M4', 'M5'):
            group = self.groups[name]
            fitted = model.d(name).p
            overdrive = self.inputs['follower_overdrive_v'][name]
            by_overdrive = 2 * currents[name] / (fitted['kp'] * overdrive ** 2) * group.l
            share = self.inputs['offset_share_mv'][name] * 1e-3
            by_offset = (gain * self.params['mismatch'][group.kind]['avt'] / share) ** 2 / group.l
            group.finger_w = finger(name, max(by_overdrive, by_offset) / group.ng)
            bounds[name] = 'overdrive' if by_overdrive >= by_offset else 'offset'
        self.follow()
        return bounds

    # Series composite and M3 for the g_m target and a flat g_m over input common mode
    def size_core(self):
        target = self.target['gm_us'] * 1e-6
        vc, vcm = self.target['vc_v'], self.target['input_cm_v']
        m1, m2, m3 = self.groups['M1'], self.groups['M2'], self.groups['M3']

        def apply(width, ratio):
            m1.finger_w = width
            m3.finger_w = width * m1.ng / m3.ng
            m2.finger_w = width * ratio * m1.ng / m2.ng
            self.follow()

        def scale_for(ratio):
            def error(width):
                apply(width, ratio)
                return self.model('tt').gm(vc, vcm) - target
            return brentq(error, 0.5, 40.0, xtol=1e-4)

        def slope(ratio):
            apply(scale_for(ratio), ratio)
            return self.model('tt').gm_slope(vc, vcm)

        ratio = brentq(slope, 0.1, 0.8, xtol=1e-4)
        width = scale_for(ratio)
        m1.finger_w = finger('M1', width)
        m3.finger_w = finger('M3', width * m1.ng / m3.ng)
        m2.finger_w = finger('M2', width * ratio * m1.ng / m2.ng)
        self.follow()
        return ratio

    def replica_margin(self, corner):
        """Saturation margin of the replica M3R at the largest V_C, in volts."""
        model = self.model(corner)
        vc = max(self.target['vc_range_v'])
        op = model.operating_point(vc, self.target['input_cm_v'])
        rep = op['replica']
        drain = model.vdd - rep['vsg_md']
        return drain - rep['vx'] - model.d('M3R').overdrive(vc - rep['vx'], rep['vx'])

    # Injection mirror: the highest overdrive that keeps the replica saturated
    #
    # The rule holds at every corner with the nominal supply or more. At 3.0 V
    # M3 itself reaches the edge of triode at the highest V_C, and sizing MI for
    # that case would cost about 10 nV/rtHz of input noise everywhere else.
    def size_injection(self):
        margin = self.inputs['headroom']['replica_margin_v']
        nominal = self.params['corners']['tt']['vdd']
        corners = [c for c in self.corners() if self.params['corners'][c]['vdd'] >= nominal]
        mi = self.groups['MI']

        def worst(width):
            mi.finger_w = width
            self.follow()
            return min(self.replica_margin(corner) for corner in corners) - margin
        low, high = FINGER_MIN, FINGER_MAX
        if worst(high) < 0:
            raise ValueError('MI: even the widest finger leaves the replica out of saturation')
        width = brentq(worst, low, high, xtol=1e-3) if worst(low) < 0 else low
        mi.finger_w = finger('MI', math.ceil(width / GRID) * GRID)
        self.follow()

    # NRL width for the output common mode at tt
    def size_load(self):
        target = self.target['output_cm_v']
        vc, vcm = self.target['vc_v'], self.target['input_cm_v']

        def error(width):
            self.groups['MP1'].finger_w = width
            self.follow()
            return self.model('tt').operating_point(vc, vcm)['vocm'] - target
        width = brentq(error, FINGER_MIN, FINGER_MAX, xtol=1e-4)
        self.groups['MP1'].finger_w = finger('MP1', width)
        self.follow()

    # Ratio of the NRL
    def gout_table(self, width2=None):
        """g_out and its mismatch sigma at every corner and V_C, for a finger width of MP2."""
        saved = self.groups['MP2'].finger_w
        if width2 is not None:
            self.groups['MP2'].finger_w = width2
        rows = {}
        try:
            for corner in self.corners():
                model = self.model(corner)
                for vc in self.target['vc_range_v']:
                    result = model.output_conductance(vc, self.target['input_cm_v'])
                    result['sigma'] = model.gout_sigma(result['op'])
                    result['gm'] = model.gm(vc, self.target['input_cm_v'])
                    rows[corner, vc] = result
        finally:
            self.groups['MP2'].finger_w = saved
        return rows

    def exact_ratio(self):
        """r0: the Kp2/Kp1 at which R_N cancels g_out exactly at tt and V_C = 1.8 V."""
        base = self.groups['MP1'].finger_w
        saved = self.groups['MP2'].finger_w
        vc, vcm = self.target['vc_v'], self.target['input_cm_v']

        def gout(ratio):
            self.groups['MP2'].finger_w = base * ratio
            return self.model('tt').output_conductance(vc, vcm)['gout']
        try:
            return brentq(gout, 0.9, 1.2, xtol=1e-6)
        finally:
            self.groups['MP2'].finger_w = saved

    def choose_ratio(self, steps=60):
        """Largest MP2 finger width on the grid that keeps g_out less its mismatch margin above zero."""
        base = self.groups['MP1'].finger_w
        sigmas = self.target['nrl_sigmas']
        step = largest_step(lambda k: worst_margin(self.gout_table(snap(base + k * GRID)).values(), sigmas), steps)
        self.groups['MP2'].finger_w = snap(base + step * GRID)
        return step

    def run(self, rounds=3):
        self.size_bias()
        for group in ('M4', 'M5'):
            self.groups[group].finger_w = 5.0
        self.groups['MI'].finger_w = 3.0
        self.groups['MP1'].finger_w = 2.0
        self.follow()
        for round_number in range(rounds):
            print(f'size: round {round_number + 1}: core, followers, injection, load', flush=True)
            self.size_core()
            self.size_followers()
            self.size_injection()
            self.size_load()
        print('size: ratio of the NRL', flush=True)
        return self.choose_ratio()


def main(argv):
    root = Path(__file__).resolve().parent.parent
    output = Path(argv[1]) if len(argv) > 1 else root / 'build' / 'sizing'
    output.mkdir(parents=True, exist_ok=True)
    with open(root / 'sizing' / 'design.toml', 'rb') as file:
        inputs = tomllib.load(file)
    from . import params as device_params
    params = device_params.load(root / 'sizing' / 'device_params.txt')

    sizer = Sizer(inputs, params)
    steps = sizer.run()
    source = 'sizing/design.toml and sizing/device_params.txt'
    table.write(output / 'gmc_integrator.sizes', sizer.groups, source)
    print(f'size: wrote {output / "gmc_integrator.sizes"}, MP2 {steps:+d} grid steps from MP1', flush=True)

    # Report
    from . import report
    print('size: corner figures for the report', flush=True)
    data = report.figures(sizer)
    (output / 'sizing.rst').write_text(report.render(sizer, data, source))
    print(f'size: wrote {output / "sizing.rst"}')
    return sizer, data


if __name__ == '__main__':
    main(sys.argv)
