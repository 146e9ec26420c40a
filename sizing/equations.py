# Design equations of the low-voltage transconductor

import sympy as sp

Kn1, Kn2, Kn, Keq, Kp1, Kp2 = sp.symbols('K_n1 K_n2 K_n K_eq K_p1 K_p2', positive=True)
V1, V2, VA, VB, VTn, VC, VTeq, Vcm, vin = sp.symbols('V_1 V_2 V_A V_B V_Tn V_C V_Teq V_cm v_in', real=True)
Va, Vb, VDD, Vcmfb, VTp = sp.symbols('V_a V_b V_DD V_cmfb V_Tp', real=True)
KT = sp.symbols('K_T', positive=True)


def series_node():
    """V_A of the series composite from I1a = I2a, equations (1) and (3)."""
    i1 = Kn1 / 2 * (V1 - VA - VTn) ** 2
    i2 = Kn2 / 2 * ((V1 - VTn) ** 2 - (V1 - VA - VTn) ** 2)
    roots = sp.solve(sp.Eq(i1, i2), VA)

    # Keep the root with V_A below V_1 - V_Tn, where M1 conducts
    probe = {Kn1: 3, Kn2: 1, V1: 2, VTn: sp.Rational(1, 2)}
    chosen = [root for root in roots if 0 < root.subs(probe) < 1.5]
    if len(chosen) != 1:
        raise ArithmeticError(f'equation (5): expected one root of V_A in the conducting range, got {roots}')
    return sp.simplify(chosen[0])


def k_t():
    """K_T as derived, so that V_A = K_T (V_1 - V_Tn), equation (5)."""
    return sp.simplify(series_node() / (V1 - VTn))


def k_t_printed():
    """K_T as the paper prints it, with the denominator's parentheses missing."""
    return 1 - sp.sqrt(Kn2 / Kn1 + Kn2)


def k_t_intended():
    return 1 - sp.sqrt(Kn2 / (Kn1 + Kn2))


def output_current(keq=Kn):
    """I_out = I_1a - I_1b - I_3a + I_3b, equation (11), with K_n1 = K_n and K_eq given."""
    va = KT * (V1 - VTn)
    vb = KT * (V2 - VTn)
    i1a = Kn / 2 * (V1 - va - VTn) ** 2
    i1b = Kn / 2 * (V2 - vb - VTn) ** 2
    i3a = keq / 2 * (VC - va - VTeq) ** 2
    i3b = keq / 2 * (VC - vb - VTeq) ** 2
    return i1a - i1b - i3a + i3b


def transconductance(keq=Kn):
    """g_m = d I_out / d v_in with V_1 = V_cm + v_in/2 and V_2 = V_cm - v_in/2."""
    iout = output_current(keq).subs({V1: Vcm + vin / 2, V2: Vcm - vin / 2})
    return sp.expand(sp.simplify(sp.diff(iout, vin)))


def transconductance_printed():
    """Equation (12) as printed."""
    return Kn / 2 * (2 * (1 - 2 * KT) * (Vcm - VTn) + 2 * KT * (VC - VTeq))


def common_mode_free_ratio():
    """K_eq / K_n at which g_m does not depend on V_cm."""
    slope = sp.diff(transconductance(Keq), Vcm)
    return sp.simplify(sp.solve(sp.Eq(slope, 0), Keq)[0] / Kn)


def load_currents():
    """I_a and I_b that the NRL supplies to nodes a and b, equations (14) and (15).

    The common source sits V_cmfb below V_DD, so a PMOS with its gate at V_a has a
    source-gate voltage of V_DD - V_cmfb - V_a. The paper prints V_a + V_DD - V_cmfb,
    which is the same expression with V_a counted downwards.
    """
    ia = Kp1 / 2 * (VDD - Vcmfb - Va - VTp) ** 2 + Kp2 / 2 * (VDD - Vcmfb - Vb - VTp) ** 2
    ib = Kp1 / 2 * (VDD - Vcmfb - Vb - VTp) ** 2 + Kp2 / 2 * (VDD - Vcmfb - Va - VTp) ** 2
    return ia, ib


def nrl_current():
    """I_R = I_a - I_b, equation (16)."""
    ia, ib = load_currents()
    return sp.factor(ia - ib)


def nrl_resistance():
    """R_N = V_out / I_R with V_out = V_b - V_a, equation (17)."""
    return sp.simplify((Vb - Va) / nrl_current())


def nrl_resistance_printed():
    return 2 / ((Kp1 - Kp2) * (Va + Vb + 2 * VDD - 2 * Vcmfb - 2 * VTp))


def nrl_printed_agrees():
    """Equation (17) as printed equals the derived R_N once V_a and V_b are counted downwards."""
    flipped = nrl_resistance_printed().subs({Va: -Va, Vb: -Vb}, simultaneous=True)
    return sp.simplify(nrl_resistance() - flipped) == 0
