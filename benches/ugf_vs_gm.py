#!/usr/bin/env python3
"""ugf_vs_gm: the integrator's unity-gain frequency against g_m / (2 pi C).

The ac bench prints, for every run, the measured unity-gain frequency ugf_hz,
the transconductance gm_us at 1 Hz with the outputs free, the capacitance of
each output cnode_pf (twice the imaginary part of the admittance that a
floating source between the outputs sees, over omega, at f_u) and the MIM
capacitance of one output alone cmim_pf. cnode_pf is the MIM value plus the
device capacitances at the same operating point plus, on an extracted netlist,
the wiring. The conventions of the plan put f_u at g_m / (2 pi C) with C the
capacitance of one output, because each output carries half the differential
current.

The check reads the output of `signoff sim CONFIG ac`, and for every run
compares ugf_hz with g_m / (2 pi cnode_pf). It passes when every ratio lies
within TOLERANCE of 1 and every named corner has a run. It also prints the
ratio against the MIM alone, which shows how far the device capacitance moves
f_u. TOLERANCE is 10 %: the first schematic runs gave ratios of 0.965 to 1.038
(the transconductor's own poles), and the errors that the check is there to
catch (the MIM alone for C, a factor of 2 in C or g_m) are 45 % or more.

    python3 benches/ugf_vs_gm.py SIM_OUTPUT --corners tt,ss_hot,ff_cold,sf,fs

It exits 1 on a failed ratio, a missing corner, a missing figure, a run that
printed an error or a line it cannot read.
"""
import argparse
import math
import sys

from sim_output import SimOutputError, runs

TOLERANCE = 0.10
NEEDED = ('ugf_hz', 'gm_us', 'cnode_pf', 'cmim_pf')


class CheckError(Exception):
    pass


def parse(text):
    """The ac runs of signoff sim's output, as a list of (where, figures)."""
    try:
        found = runs(text, 'ac')
    except SimOutputError as error:
        raise CheckError(f'ugf_vs_gm: {error}') from None
    for where, figures in found.items():
        missing = [name for name in NEEDED if name not in figures]
        if missing:
            raise CheckError(f'ugf_vs_gm: run {where} printed no {", ".join(missing)}')
    return list(found.items())


def predicted(gm_us, c_pf):
    """g_m / (2 pi C) in Hz, from g_m in uS and C in pF."""
    if not (gm_us > 0 and c_pf > 0):
        raise CheckError(f'ugf_vs_gm: g_m {gm_us} uS and C {c_pf} pF must both be positive')
    return gm_us * 1e-6 / (2 * math.pi * c_pf * 1e-12)


def judge(measured, corners):
    """Rows of the report, the worst run and whether every ratio and corner passed."""
    seen = {where.split()[0] for where, _ in measured}
    absent = [corner for corner in corners if corner not in seen]
    if absent:
        raise CheckError(f'ugf_vs_gm: no ac run at {", ".join(absent)}')
    rows = []
    for where, figures in measured:
        expected = predicted(figures['gm_us'], figures['cnode_pf'])
        ratio = figures['ugf_hz'] / expected
        mim_only = figures['ugf_hz'] / predicted(figures['gm_us'], figures['cmim_pf'])
        rows.append((where, figures, expected, ratio, mim_only))
    worst = max(rows, key=lambda row: abs(row[3] - 1))
    return rows, worst, abs(worst[3] - 1) <= TOLERANCE


def report(rows, worst, passed):
    lines = ['| run | g_m (uS) | C node (pF) | C MIM (pF) | f_u (MHz) | g_m/(2 pi C) (MHz) | ratio | ratio with MIM alone |',
             '|---|---|---|---|---|---|---|---|']
    for where, figures, expected, ratio, mim_only in rows:
        lines.append(f'| {where} | {figures["gm_us"]:.3f} | {figures["cnode_pf"]:.4f} | {figures["cmim_pf"]:.4f} | '
                     f'{figures["ugf_hz"] / 1e6:.4f} | {expected / 1e6:.4f} | {ratio:.4f} | {mim_only:.4f} |')
    verdict = 'pass' if passed else 'FAIL'
    lines.append(f'ugf_vs_gm: {verdict}, worst ratio {worst[3]:.4f} at {worst[0]} '
                 f'(within {TOLERANCE:.0%} of 1 to pass)')
    return '\n'.join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description='unity-gain frequency against g_m/(2 pi C)')
    parser.add_argument('sim_output')
    parser.add_argument('--corners', required=True)
    args = parser.parse_args(argv[1:])
    corners = [corner for corner in args.corners.split(',') if corner]
    try:
        with open(args.sim_output) as handle:
            text = handle.read()
        rows, worst, passed = judge(parse(text), corners)
    except OSError as error:
        print(f'ugf_vs_gm: cannot read {args.sim_output}: {error.strerror}', file=sys.stderr)
        return 1
    except CheckError as error:
        print(error, file=sys.stderr)
        return 1
    print(report(rows, worst, passed))
    return 0 if passed else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv))
