# Square-law model of gmc_integrator

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

CI_CORNERS = ('tt', 'ss_hot', 'ff_cold', 'sf', 'fs')

# Frequency at which the flicker coefficient kv is given
FLICKER_HZ = 100.0

STACKED = ('M1', 'M2', 'M3', 'M3R')
SIDE_DEVICES = ('M1', 'M2', 'M3', 'M4', 'M5', 'MS', 'MP5')
OUTPUT_DEVICES = ('MI', 'MP1', 'MP2')


@dataclass
class Group:
    """One matched group of the size table: every instance has this finger width, length and count."""
    model: str
    finger_w: float
    l: float
    ng: int
    instances: list = field(default_factory=list)

    @property
    def w(self):
        return self.finger_w * self.ng

    @property
    def kind(self):
        return 'nmos' if self.model == 'sg13_hv_nmos' else 'pmos' if self.model == 'sg13_hv_pmos' else self.model


def blend(wide, narrow, finger):
    """Parameters at a finger width, linear in its inverse between the two characterised widths."""
    span = 1 / narrow['finger'] - 1 / wide['finger']
    share = min(max((1 / finger - 1 / wide['finger']) / span, 0.0), 1.0)
    return {key: value + share * (narrow[key] - value) if isinstance(value, float) else value
            for key, value in wide.items()}


def device_class(name, group):
    """The characterised device whose fitted parameters stand for a group."""
    if group.kind not in ('nmos', 'pmos'):
        raise ValueError(f'group {name}: {group.model} is not a MOS device')
    stacked = name in STACKED
    label = f'{group.kind}_l{group.l:g}' + ('s2' if stacked else '')
    return label, (2 if stacked else 1)


class Device:
    """A MOS device (or a two-device stack) at one corner, with the smooth square law."""

    def __init__(self, params, w, l_eff, temp):
        self.p = params
        self.w = w
        self.l_eff = l_eff
        self.beta = params['kp'] * w / l_eff
        self.beta_triode = params['kp_lin'] * w / l_eff
        self.thermal = BOLTZMANN * (temp + 273.15) / CHARGE
        self.temp = temp

    def vt(self, vsb=0.0):
        p = self.p
        return p['vt0'] + p['gamma'] * (math.sqrt(p['phi'] + max(vsb, -0.5 * p['phi'])) - math.sqrt(p['phi']))

    def _drive(self, vov):
        scale = 2 * self.p['n'] * self.thermal
        x = vov / scale
        soft = x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))
        return scale * soft, 1 / (1 + math.exp(-x))

    def overdrive(self, vgs, vsb=0.0):
        return self._drive(vgs - self.vt(vsb))[0]

    def current(self, vgs, vsb=0.0):
        drive, _ = self._drive(vgs - self.vt(vsb))
        return self.beta / 2 * drive ** 2

    def triode(self, vgs, vds, vsb=0.0):
        """Triode current, with the gain fitted in triode at the input common mode's gate drive."""
        drive, _ = self._drive(vgs - self.vt(vsb))
        vds = min(vds, drive)
        return self.beta_triode * (drive * vds - vds ** 2 / 2)

    def gm(self, vgs, vsb=0.0):
        drive, slope = self._drive(vgs - self.vt(vsb))
        return self.beta * drive * slope

    def gmb(self, vgs, vsb=0.0):
        p = self.p
        return self.gm(vgs, vsb) * p['gamma'] / (2 * math.sqrt(p['phi'] + max(vsb, 0.0)))

    def vgs_for(self, current, vsb=0.0):
        """Gate-source voltage that carries the current in saturation."""
        if current <= 0:
            raise ValueError(f'no gate voltage carries {current:.3g} A')
        scale = 2 * self.p['n'] * self.thermal
        drive = math.sqrt(2 * current / self.beta)
        x = drive / scale
        vov = scale * (x + math.log(-math.expm1(-x))) if x > 30 else scale * math.log(math.expm1(x))
        return self.vt(vsb) + vov

    def gds(self, current):
        return self.p['lam'] * current

    def sigma_vt(self, mismatch):
        return mismatch['avt'] / math.sqrt(self.w * self.l_eff)

    def sigma_beta(self, mismatch):
        return mismatch['abeta'] / math.sqrt(self.w * self.l_eff)

    def noise(self, gm, frequency):
        """Drain current noise density in A^2/Hz, thermal and flicker."""
        thermal = 4 * BOLTZMANN * (self.temp + 273.15) * self.p['gamma_th'] * gm
        gate = self.p['kv'] / (self.w * self.l_eff * FLICKER_HZ) * (FLICKER_HZ / frequency) ** self.p['ef']
        return thermal + gm ** 2 * gate


class Integrator:
    """gmc_integrator at one corner: bias, transconductor, replica and load."""

    def __init__(self, groups, corner, params, vdd=None):
        self.groups = groups
        self.corner = corner
        self.params = params
        info = params['corners'][corner]
        self.temp = info['temp']
        self.vdd = info['vdd'] if vdd is None else vdd
        self.devices = {}
        for name, group in groups.items():
            if group.kind in ('nmos', 'pmos'):
                label, stack = device_class(name, group)
                try:
                    wide = params['devices'][corner][label]
                    narrow = params['devices'][corner][label + 'n']
                except KeyError:
                    raise ValueError(f'group {name}: no fitted parameters for {label} at corner {corner}') from None
                fitted = blend(wide, narrow, group.finger_w)
                self.devices[name] = Device(fitted, group.w, group.l * stack, self.temp)
        self.bias = self._bias()

    def d(self, name):
        return self.devices[name]

    # Bias reference and its mirrors
    def _bias(self):
        res = self.groups['RREF']
        sheet = self.params['passives'][self.corner]['rppd_sheet']
        resistance = sheet * res.l / res.finger_w * len(res.instances)
        diode = self.d('MB0')
        vref = brentq(lambda v: (self.vdd - v) / resistance - diode.current(v), diode.vt(), self.vdd)
        iref = (self.vdd - vref) / resistance
        ratio = lambda a, b: self.d(a).beta / self.d(b).beta
        ileg = iref * ratio('MSP', 'MB0')
        return {
            'resistance': resistance, 'vref': vref, 'iref': iref,
            'ib': iref * ratio('MS', 'MB0'),
            'ibr': iref * ratio('MSR', 'MB0'),
            'ileg': ileg,
            'ib5': ileg * ratio('MP5', 'MPD'),
        }

    # One side of the transconductor
    #
    # The model has no channel-length modulation in the large-signal currents,
    # so the output voltage does not enter; g_out comes from the fitted lambda.
    def half(self, vin, vc, inject=None):
        """Node voltages and currents of one side; inject adds a current to a device's channel."""
        inject = inject or {}
        m1, m2, m3, m4, m5 = (self.d(n) for n in ('M1', 'M2', 'M3', 'M4', 'M5'))
        delta = lambda name: inject.get(name, 0.0)

        # Series node A, M1 saturated over M2 in triode
        def node_a(va):
            return m1.current(vin - va, va) + delta('M1') - m2.triode(vin, va) - delta('M2')
        high = vin - m2.vt() - 1e-6
        va = brentq(node_a, 1e-6, high)

        # PMOS follower, body tied to its source
        i5 = self.bias['ib5'] + delta('MP5') - delta('M5')
        vy = va + self.d('M5').vgs_for(i5)

        # NMOS follower and M3 share the sink at X
        sink = self.bias['ib'] + delta('MS')

        def node_x(vx):
            return m4.current(vy - vx, vx) + delta('M4') + m3.current(vc - vx, vx) + delta('M3') - sink
        vx = brentq(node_x, -0.5, vy)
        i1 = m1.current(vin - va, va) + delta('M1')
        i3 = m3.current(vc - vx, vx) + delta('M3')
        return {'va': va, 'vy': vy, 'vx': vx, 'i1': i1, 'i2': m2.triode(vin, va) + delta('M2'),
                'i3': i3, 'i4': sink - i3, 'i5': i5}

    def currents(self, vcm, vd, vc, inject_a=None, inject_b=None):
        """Ia drawn from outn and Ib from outp, with inp = vcm + vd/2."""
        a = self.half(vcm + vd / 2, vc, inject_a)
        b = self.half(vcm - vd / 2, vc, inject_b)
        return a['i1'] + b['i3'], b['i1'] + a['i3'], a, b

    def gm(self, vc, vcm=1.65, step=1e-3):
        ia1, ib1, _, _ = self.currents(vcm, step, vc)
        ia0, ib0, _, _ = self.currents(vcm, -step, vc)
        return ((ia1 - ib1) - (ia0 - ib0)) / (2 * step)

    def gm_slope(self, vc, vcm=1.65, step=0.02):
        """Relative change of g_m per volt of input common mode."""
        return (self.gm(vc, vcm + step) - self.gm(vc, vcm - step)) / (2 * step) / self.gm(vc, vcm)

    def k_t(self, vc, vcm=1.65):
        """Effective K_T = dV_A/dV_1 of the series composite."""
        step = 1e-3
        return (self.half(vcm + step, vc)['va'] - self.half(vcm - step, vc)['va']) / (2 * step)

    # Replica and injection
    def replica(self, vc, side):
        m4r, m3r = self.d('M4R'), self.d('M3R')

        def node(vx):
            return 2 * m4r.current(side['vy'] - vx, vx) + m3r.current(vc - vx, vx) - self.bias['ibr']
        vx = brentq(node, -0.5, side['vy'])
        i3r = m3r.current(vc - vx, vx)
        return {'vx': vx, 'i3r': i3r, 'inject': i3r * self.d('MI').beta / self.d('MD').beta,
                'vsg_md': self.d('MD').vgs_for(i3r) if i3r > 0 else 0.0}

    # Load: NRL quad and triode common-mode feedback
    def load(self, current):
        """Output common mode and common source S for a load current per side."""
        mp1, mp2, mc = self.d('MP1'), self.d('MP2'), self.d('MC1')
        vdd = self.vdd

        def source_for(vcm):
            return brentq(lambda s: 2 * current - 2 * mc.triode(vdd - vcm, vdd - s), vcm, vdd - 1e-9)

        def balance(vcm):
            s = source_for(vcm)
            vsb = vdd - s
            return mp1.current(s - vcm, vsb) + mp2.current(s - vcm, vsb) - current
        low = 0.05
        high = vdd - mc.vt() - 1e-3
        while mc.triode(vdd - high, vdd - high) < current and high > low:
            high -= 0.01
        vcm = brentq(balance, low, high)
        s = source_for(vcm)
        return {'vocm': vcm, 's': s, 'vsg': s - vcm, 'vsb': vdd - s}

    def operating_point(self, vc, vcm=1.65):
        """Quiescent point with the outputs free at their own common mode."""
        a = self.half(vcm, vc)
        rep = self.replica(vc, a)
        current = a['i1'] + a['i3'] - rep['inject']
        if current <= 0:
            raise ValueError(f'{self.corner}, V_C = {vc}: the injection exceeds the transconductor current')
        ld = self.load(current)
        return {'side': a, 'replica': rep, 'load': ld, 'load_current': current, 'vocm': ld['vocm']}

    def output_conductance(self, vc, vcm=1.65, op=None):
        """Net differential output conductance seen by a floating source, with its parts per side."""
        op = op or self.operating_point(vc, vcm)
        a, ld = op['side'], op['load']
        m1, m2, m3 = self.d('M1'), self.d('M2'), self.d('M3')
        mi, mp1, mp2 = self.d('MI'), self.d('MP1'), self.d('MP2')

        # M1 is degenerated by M2, whose triode conductance holds node A
        gm1 = m1.gm(vcm - a['va'], a['va'])
        gmb1 = m1.gmb(vcm - a['va'], a['va'])
        g2 = m2.beta_triode * (m2.overdrive(vcm) - a['va'])
        gds1 = m1.gds(a['i1'])
        parts = {
            'M1': gds1 * g2 / (g2 + gm1 + gmb1 + gds1),
            'M3': m3.gds(a['i3']),
            'MI': mi.gds(op['replica']['inject']),
        }
        i1 = mp1.current(ld['vsg'], ld['vsb'])
        i2 = mp2.current(ld['vsg'], ld['vsb'])
        parts['MP1'] = mp1.gds(i1)
        parts['MP2'] = mp2.gds(i2)
        negative = mp1.gm(ld['vsg'], ld['vsb']) - mp2.gm(ld['vsg'], ld['vsb'])
        other = sum(parts.values())
        return {'gout': (other + negative) / 2, 'parts': parts, 'other': other, 'nrl': negative,
                'cancelled': -negative / other, 'rn': nrl_resistance(mp1, mp2, ld), 'op': op}

    def gout_sigma(self, op):
        """One sigma of g_out from the mismatch of the four NRL devices."""
        ld = op['load']
        total = 0.0
        for name in ('MP1', 'MP2'):
            dev = self.d(name)
            mismatch = self.params['mismatch']['pmos']
            gm = dev.gm(ld['vsg'], ld['vsb'])
            total += 2 * ((dev.beta * dev.sigma_vt(mismatch)) ** 2 + (gm * dev.sigma_beta(mismatch)) ** 2)

        # Two output nodes in series, each with two devices
        return math.sqrt(total) / 4

    # Transfers from a current in a device's channel to Ia - Ib
    def transfers(self, vc, vcm=1.65, step=1e-9):
        base_a, base_b, _, _ = self.currents(vcm, 0.0, vc)
        result = {}
        for name in SIDE_DEVICES:
            ia, ib, _, _ = self.currents(vcm, 0.0, vc, inject_a={name: step})
            result[name] = ((ia - ib) - (base_a - base_b)) / step
        for name in OUTPUT_DEVICES:
            result[name] = 1.0
        return result

    def device_state(self, vc, vcm=1.65):
        """Current and g_m of every device that moves Ia - Ib."""
        a = self.half(vcm, vc)
        op = self.operating_point(vc, vcm)
        ld = op['load']
        state = {}
        state['M1'] = (a['i1'], self.d('M1').gm(vcm - a['va'], a['va']))
        state['M2'] = (a['i2'], self.d('M2').beta_triode * (self.d('M2').overdrive(vcm) - a['va']))
        state['M3'] = (a['i3'], self.d('M3').gm(vc - a['vx'], a['vx']))
        state['M4'] = (a['i4'], self.d('M4').gm(a['vy'] - a['vx'], a['vx']))
        state['M5'] = (a['i5'], self.d('M5').gm(a['vy'] - a['va']))
        state['MS'] = (self.bias['ib'], self.d('MS').gm(self.bias['vref']))
        state['MP5'] = (self.bias['ib5'], self.d('MP5').gm(self.vdd - self.d('MPD').vgs_for(self.bias['ileg'])))
        inject = op['replica']['inject']
        state['MI'] = (inject, self.d('MI').gm(self.d('MI').vgs_for(inject)) if inject > 0 else 0.0)
        for name in ('MP1', 'MP2'):
            dev = self.d(name)
            state[name] = (dev.current(ld['vsg'], ld['vsb']), dev.gm(ld['vsg'], ld['vsb']))
        return state

    def budgets(self, vc=1.8, vcm=1.65, frequency=1e5):
        """Input-referred noise density and offset sigma, each with its share per device group."""
        gm = self.gm(vc, vcm)
        transfer = self.transfers(vc, vcm)
        state = self.device_state(vc, vcm)
        noise, offset = {}, {}
        for name, (current, device_gm) in state.items():
            dev = self.d(name)
            mismatch = self.params['mismatch'][self.groups[name].kind]
            density = dev.noise(device_gm, frequency)
            noise[name] = 2 * transfer[name] ** 2 * density / gm ** 2
            sigma = math.hypot(device_gm * dev.sigma_vt(mismatch), current * dev.sigma_beta(mismatch))
            offset[name] = 2 * (transfer[name] * sigma / gm) ** 2
        return {'gm': gm, 'noise': noise, 'offset': offset, 'transfer': transfer, 'state': state,
                'noise_total': math.sqrt(sum(noise.values())), 'offset_total': math.sqrt(sum(offset.values()))}

    def supply(self, vc=1.8, vcm=1.65):
        b = self.bias
        a = self.half(vcm, vc)
        legs = {'reference': b['iref'], 'pmos bias leg': b['ileg'], 'I_B5 sources': 2 * b['ib5'],
                'sinks I_B': 2 * b['ib'], 'replica sink': b['ibr'], 'series composites': 2 * a['i1']}
        return legs, sum(legs.values())


def nrl_resistance(mp1, mp2, load):
    """R_N of equation (17) at the load's operating point, infinite at Kp1 = Kp2."""
    vov = mp1.overdrive(load['vsg'], load['vsb'])
    difference = mp1.beta - mp2.beta
    return math.inf if difference == 0 else 1 / (difference * vov)


def gate_area(groups):
    return sum(g.finger_w * g.ng * g.l * len(g.instances) for g in groups.values() if g.kind in ('nmos', 'pmos'))
