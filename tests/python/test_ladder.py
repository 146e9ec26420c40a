# Elliptic ladder

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import sympy as sp
from scipy import signal
from scipy.optimize import brentq

from sizing.ladder import synthesise

ROOT = Path(__file__).resolve().parents[2]
NAMES = ('C1', 'C2', 'L2', 'C3')
TOLERANCE = 0.01
FREQUENCIES = np.logspace(-2, 1, 200)


def elliptic(ripple_db=1.0, attenuation_db=40.0):
    return signal.ellip(3, ripple_db, attenuation_db, 1, analog=True, output='zpk')


def scipy_response(omega, ripple_db=1.0, attenuation_db=40.0):
    _, response = signal.freqs_zpk(*elliptic(ripple_db, attenuation_db), omega)
    return response


def ladder_polynomials():
    """V_out/V_s of the ladder as sympy polynomials in s, from its two node equations."""
    s = sp.Symbol('s')
    c1, c2, l2, c3 = sp.symbols(NAMES)
    bridge = s * c2 + 1 / (s * l2)
    nodes = sp.Matrix([[1 + s * c1 + bridge, -bridge], [-bridge, bridge + s * c3 + 1]])
    voltages = nodes.LUsolve(sp.Matrix([1, 0]))
    numerator, denominator = sp.fraction(sp.cancel(sp.together(voltages[1])))
    return s, sp.Poly(numerator, s), sp.Poly(denominator, s)


def reference_elements():
    """C1, C2, L2, C3 that make the ladder's V_out/V_s half of scipy's elliptic response."""
    zeros, poles, gain = elliptic()
    s, numerator, denominator = ladder_polynomials()

    # Scale both sides to a numerator constant term of 1
    zero_sq = float(np.real(np.prod(zeros)))
    goal_numerator = np.real(np.poly(zeros))[::-1] / zero_sq
    goal_denominator = 2 * np.real(np.poly(poles))[::-1] / (gain * zero_sq)
    scale = numerator.coeff_monomial(1)

    # Equate coefficients, checking the ones without unknowns
    equations = []
    for poly, goal in ((numerator, goal_numerator), (denominator, goal_denominator)):
        for power, value in enumerate(goal):
            coefficient = sp.simplify(poly.coeff_monomial(s ** power) / scale)
            if coefficient.free_symbols:
                equations.append(coefficient - value)
            else:
                assert float(coefficient) == pytest.approx(value, rel=1e-9, abs=1e-12)
    unknowns = sp.symbols(NAMES)
    solutions = sp.solve(equations, unknowns, dict=True)

    # Keep the real positive solutions, allowing an imaginary part below 1e-6.
    # C1 and C3 form a double root, which rounding splits by about the square
    # root of the machine epsilon, so they can come out as a conjugate pair.
    found = []
    for solution in solutions:
        values = {name: complex(solution[symbol]) for name, symbol in zip(NAMES, unknowns)}
        if all(abs(value.imag) <= 1e-6 * abs(value.real) and value.real > 0 for value in values.values()):
            found.append({name: value.real for name, value in values.items()})
    print(f'ladder: {len(solutions)} solutions from scipy, {len(found)} real and positive')
    assert found, f'no real positive ladder matches scipy: {solutions}'
    return found[0]


def outside(values, reference, tolerance=TOLERANCE):
    """Names of the elements more than the tolerance away from the reference."""
    return [name for name in NAMES if abs(values[name] / reference[name] - 1) > tolerance]


@pytest.fixture(scope='module')
def ladder():
    return synthesise()


@pytest.fixture(scope='module')
def reference():
    return reference_elements()


def test_elements_match_scipy(ladder, reference):
    values = ladder.elements()
    for name in NAMES:
        print(f'ladder: {name} {values[name]:.6f}, from scipy {reference[name]:.6f}, '
              f'difference {values[name] / reference[name] - 1:+.1e}')
    assert outside(values, reference) == []


# Move one synthesised element just past and just inside the tolerance
@pytest.mark.parametrize('name', NAMES)
@pytest.mark.parametrize('factor', [1.011, 0.989])
def test_element_moved_past_tolerance_fails(ladder, reference, name, factor):
    values = dict(ladder.elements())
    values[name] *= factor
    print(f'ladder: {name} times {factor} is outside for {outside(values, reference)}')
    assert outside(values, reference) == [name]


@pytest.mark.parametrize('name', NAMES)
@pytest.mark.parametrize('factor', [1.009, 0.991])
def test_element_moved_inside_tolerance_passes(ladder, reference, name, factor):
    values = dict(ladder.elements())
    values[name] *= factor
    print(f'ladder: {name} times {factor} is outside for {outside(values, reference)}')
    assert outside(values, reference) == []


def test_response_matches_scipy(ladder):
    expected = scipy_response(FREQUENCIES)
    found = 2 * ladder.response(FREQUENCIES)
    magnitude = np.max(np.abs(np.abs(found) / np.abs(expected) - 1))
    complex_error = np.max(np.abs(found / expected - 1))
    print(f'ladder: {FREQUENCIES.size} frequencies, magnitude error {magnitude:.2e}, complex error {complex_error:.2e}')
    assert magnitude < 1e-6
    assert complex_error < 1e-6


# Corners of the supported range
@pytest.mark.parametrize('ripple_db', [0.01, 3.0])
@pytest.mark.parametrize('attenuation_db', [20.0, 100.0])
def test_range_corners_match_scipy(ripple_db, attenuation_db):
    ladder = synthesise(3, ripple_db, attenuation_db)
    expected = scipy_response(FREQUENCIES, ripple_db, attenuation_db)
    error = np.max(np.abs(2 * ladder.response(FREQUENCIES) / expected - 1))
    print(f'ladder: {ripple_db} dB ripple, {attenuation_db} dB attenuation, response error {error:.2e}')
    assert error < 1e-6


def test_hand_checks(ladder):
    tank = 1 / math.sqrt(ladder.l2 * ladder.c2)
    print(f'ladder: b {ladder.transmission_zero:.6f}, 1/sqrt(L2 C2) {tank:.6f}, |H(j0)| {abs(ladder.response(0.0)):.9f}')
    assert ladder.transmission_zero == pytest.approx(tank, rel=1e-12)
    assert abs(ladder.response(0.0)) == pytest.approx(0.5, rel=1e-12)
    assert abs(ladder.response(ladder.transmission_zero)) < 1e-9
    assert abs(ladder.response(1.0)) == pytest.approx(0.5 * 10 ** (-1 / 20), rel=1e-9)
    assert ladder.c1 == pytest.approx(ladder.c3, rel=1e-9)

    # Check w_s = a b, which holds for an elliptic response with its passband edge at 1
    product = ladder.reflection_zero * ladder.transmission_zero
    print(f'ladder: a b {product:.6f}, w_s {ladder.stopband_edge:.6f}')
    assert ladder.stopband_edge == pytest.approx(product, rel=1e-9)


def test_stopband_edge(ladder):
    zeros, _, _ = elliptic()
    zero = float(np.max(np.imag(zeros)))
    def margin(omega):
        return 40 + 20 * math.log10(abs(scipy_response([omega])[0]))

    edge = brentq(margin, 1.0, zero * (1 - 1e-9), xtol=1e-14)
    attenuation = -20 * math.log10(abs(2 * ladder.response(ladder.stopband_edge)))
    print(f'ladder: w_s {ladder.stopband_edge:.6f}, from scipy {edge:.6f}, attenuation there {attenuation:.6f} dB')
    assert ladder.stopband_edge == pytest.approx(edge, rel=1e-9)
    assert attenuation == pytest.approx(40, abs=1e-9)


@pytest.mark.parametrize('order, ripple_db, attenuation_db, message', [
    (5, 1.0, 40.0, 'order 5 is not supported'),
    (2, 1.0, 40.0, 'order 2 is not supported'),
    (3, 0.005, 40.0, 'ripple 0.005 dB is outside'),
    (3, 3.5, 40.0, 'ripple 3.5 dB is outside'),
    (3, float('nan'), 40.0, 'ripple nan dB is outside'),
    (3, 1.0, 15.0, 'attenuation 15.0 dB is outside'),
    (3, 1.0, 120.0, 'attenuation 120.0 dB is outside'),
])
def test_unsupported_request_fails(order, ripple_db, attenuation_db, message):
    with pytest.raises(ValueError, match=message) as error:
        synthesise(order, ripple_db, attenuation_db)
    print(f'ladder: {error.value}')


def run_ladder(*options):
    return subprocess.run([sys.executable, '-m', 'sizing.ladder', *options], capture_output=True, text=True, cwd=ROOT)


def test_command_line():
    good = run_ladder()
    print(good.stdout, end='')
    assert good.returncode == 0
    assert 'C1 = 1.909' in good.stdout and 'stopband edge w_s = 2.416' in good.stdout


@pytest.mark.parametrize('options, message', [
    (['--order', '4'], 'order 4 is not supported'),
    (['--ripple', '5'], 'ripple 5.0 dB is outside'),
])
def test_command_line_refuses(options, message):
    bad = run_ladder(*options)
    print(f'ladder: {" ".join(options)} exits {bad.returncode}: {bad.stderr.strip()}')
    assert bad.returncode != 0 and message in bad.stderr
