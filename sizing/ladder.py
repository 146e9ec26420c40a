# Doubly terminated elliptic ladder

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial

ORDERS = (3,)
RIPPLE_DB = (0.01, 3.0)
ATTENUATION_DB = (20.0, 100.0)

# Relative residue allowed where the algebra gives an exact zero
RESIDUE = 1e-9


@dataclass(frozen=True)
class Ladder:
    """Normalised ladder with Rs = RL = 1 and passband edge 1 rad/s: shunt C1, series L2 bridged by C2, shunt C3."""
    c1: float
    c2: float
    l2: float
    c3: float
    transmission_zero: float
    reflection_zero: float
    stopband_edge: float
    ripple_db: float
    attenuation_db: float

    def elements(self):
        return {'C1': self.c1, 'C2': self.c2, 'L2': self.l2, 'C3': self.c3}

    def transfer(self):
        """V_out/V_s as numerator and denominator coefficients, highest power of s first."""
        c1, c2, l2, c3 = self.c1, self.c2, self.l2, self.c3
        numerator = np.array([l2 * c2, 0.0, 1.0])
        denominator = np.array([l2 * (c1 * c3 + c2 * (c1 + c3)), l2 * (c1 + c3 + 2 * c2), l2 + c1 + c3, 2.0])
        return numerator, denominator

    def response(self, omega):
        """V_out/V_s at s = j omega."""
        numerator, denominator = self.transfer()
        s = 1j * np.asarray(omega, dtype=float)
        return np.polyval(numerator, s) / np.polyval(denominator, s)


def check_request(order, ripple_db, attenuation_db):
    if order not in ORDERS:
        raise ValueError(f'order {order} is not supported, the ladder synthesis covers order 3 only')
    low, high = RIPPLE_DB
    if not low <= ripple_db <= high:
        raise ValueError(f'passband ripple {ripple_db} dB is outside the supported {low} to {high} dB')
    low, high = ATTENUATION_DB
    if not low <= attenuation_db <= high:
        raise ValueError(f'stopband attenuation {attenuation_db} dB is outside the supported {low} to {high} dB')


def family(peak):
    """Scale k, a^2, b^2 and the stopband minimum L of the equal-ripple F whose passband peak is at w = peak."""
    scale = 1 / (2 * peak - 1)
    a_sq = peak * (2 - peak)
    b_sq = scale * peak ** 2
    middle = 3 * b_sq - a_sq
    trough_sq = (middle + math.sqrt(middle ** 2 - 4 * a_sq * b_sq)) / 2
    trough = math.sqrt(trough_sq)
    third = -(a_sq + trough_sq) / (2 * trough)
    return scale, a_sq, b_sq, scale * (2 * trough + third)


def characteristic(epsilon_sq, attenuation_db):
    """k, a^2 and b^2 of F(w) = k w (w^2 - a^2) / (w^2 - b^2) with equal ripple in both bands."""
    bound = math.sqrt((10 ** (attenuation_db / 10) - 1) / epsilon_sq)

    # Bisect on the passband peak w0. With F = N / D odd, N + D = k (w - 1) (w + w0)^2
    # fixes k, a and b from w0 alone, and the double root of N - L D beyond b then
    # gives L, which falls from infinity to 1 as w0 goes from 1/2 to 1.
    low, high = 0.5, 1.0
    for _ in range(200):
        peak = (low + high) / 2
        if peak in (low, high):
            break
        if family(peak)[3] > bound:
            low = peak
        else:
            high = peak
    scale, a_sq, b_sq, minimum = family(peak)
    if abs(minimum / bound - 1) > RESIDUE:
        raise ArithmeticError(f'equal-ripple solve missed the stopband bound: L = {minimum:.9g}, wanted {bound:.9g}')
    return scale, a_sq, b_sq, bound


def stopband_edge(scale, a_sq, b_sq, bound):
    """Least w > 1 with |F(w)| = L, which lies between the passband edge and the transmission zero."""
    edge = Polynomial([-bound * b_sq, -scale * a_sq, bound, scale])
    found = [root.real for root in edge.roots()
             if abs(root.imag) < RESIDUE and 1 < root.real < math.sqrt(b_sq)]
    if len(found) != 1:
        raise ArithmeticError(f'expected one stopband edge between 1 and b, got {edge.roots()}')
    return found[0]


def hurwitz(epsilon_sq, scale, a_sq, b_sq):
    """E(s) with E(s) E(-s) = P(s) P(-s) + F(s) F(-s), factored in x = s^2."""
    product = Polynomial([b_sq, 1]) ** 2 - epsilon_sq * scale ** 2 * Polynomial([0, 1]) * Polynomial([a_sq, 1]) ** 2

    # Keep the left half-plane root of each s^2 root
    poles = [-np.sqrt(complex(x)) for x in product.roots()]
    if any(pole.real >= 0 for pole in poles):
        raise ArithmeticError(f'E(s) has a root off the left half-plane: {poles}')
    return math.sqrt(epsilon_sq) * scale * Polynomial(np.real(Polynomial.fromroots(poles).coef))


def extract(hurwitz_poly, reflection, b_sq):
    """C1, C2, L2, C3 and the load from Y_in = (E + F) / (E - F) by zero shifting."""
    zero = math.sqrt(b_sq)
    transmission = Polynomial([b_sq, 0, 1])
    upper = hurwitz_poly + reflection
    lower = (hurwitz_poly - reflection).cutdeg(2)

    # Remove part of C1 so that the rest of Y_in vanishes at s = jb
    admittance = upper(1j * zero) / lower(1j * zero)
    if abs(admittance.real) > RESIDUE * abs(admittance):
        raise ArithmeticError(f'Y_in(jb) = {admittance} is not reactive')
    c1 = admittance.imag / zero

    # Remove the L2 C2 tank at its pole of Z
    quotient, leftover = divmod(upper - Polynomial([0, c1]) * lower, transmission)
    if max(abs(leftover.coef)) > RESIDUE * max(abs(upper.coef)):
        raise ArithmeticError(f'zero shifting left {leftover} after C1')
    pole = lower(1j * zero) / (1j * zero * quotient(1j * zero))
    if abs(pole.imag) > RESIDUE * abs(pole):
        raise ArithmeticError(f'tank residue {pole} is not real')
    c2 = 1 / pole.real
    l2 = pole.real / b_sq

    # Leave C3 in parallel with the load
    tail, leftover = divmod(lower - pole.real * Polynomial([0, 1]) * quotient, transmission)
    if max(abs(leftover.coef)) > RESIDUE * max(abs(lower.coef)) or tail.degree() > 0:
        raise ArithmeticError(f'tank removal left {leftover} over {tail}')
    c3 = quotient.coef[1] / tail.coef[0]
    load = tail.coef[0] / quotient.coef[0]
    return c1, c2, l2, c3, load


def synthesise(order=3, ripple_db=1.0, attenuation_db=40.0):
    check_request(order, ripple_db, attenuation_db)
    epsilon_sq = 10 ** (ripple_db / 10) - 1
    scale, a_sq, b_sq, bound = characteristic(epsilon_sq, attenuation_db)
    edge = stopband_edge(scale, a_sq, b_sq, bound)

    # Take the sign of F(s) that puts a shunt capacitor at the source
    hurwitz_poly = hurwitz(epsilon_sq, scale, a_sq, b_sq)
    reflection = math.sqrt(epsilon_sq) * scale * Polynomial([0, a_sq, 0, 1])
    c1, c2, l2, c3, load = extract(hurwitz_poly, reflection, b_sq)
    if abs(load - 1) > 1e-6:
        raise ArithmeticError(f'extraction ended on a load of {load:.9g} instead of 1')
    if min(c1, c2, l2, c3) <= 0:
        raise ArithmeticError(f'extraction gave a non-positive element: C1 {c1}, C2 {c2}, L2 {l2}, C3 {c3}')
    return Ladder(c1, c2, l2, c3, math.sqrt(b_sq), math.sqrt(a_sq), edge, ripple_db, attenuation_db)


def main(argv):
    parser = argparse.ArgumentParser(prog='ladder', description='Synthesise the normalised elliptic lowpass ladder')
    parser.add_argument('--order', type=int, default=3)
    parser.add_argument('--ripple', type=float, default=1.0, help='passband ripple in dB')
    parser.add_argument('--attenuation', type=float, default=40.0, help='stopband attenuation in dB')
    options = parser.parse_args(argv[1:])
    try:
        ladder = synthesise(options.order, options.ripple, options.attenuation)
    except ValueError as error:
        print(f'ladder: {error}', file=sys.stderr)
        return 1

    print(f'ladder: order {options.order}, ripple {options.ripple:g} dB, attenuation {options.attenuation:g} dB, '
          f'Rs = RL = 1, passband edge 1 rad/s')
    for name, value in ladder.elements().items():
        print(f'ladder: {name} = {value:.6f}')
    print(f'ladder: transmission zero b = {ladder.transmission_zero:.6f} rad/s')
    print(f'ladder: reflection zero a = {ladder.reflection_zero:.6f} rad/s')
    print(f'ladder: stopband edge w_s = {ladder.stopband_edge:.6f} rad/s')
    numerator, denominator = ladder.transfer()
    print(f'ladder: V_out/V_s numerator {np.array2string(numerator, precision=6)}, '
          f'denominator {np.array2string(denominator, precision=6)}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
