#!/usr/bin/env python3
# Device parameter extraction

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares, minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "device_sweeps.sp"
KIT = "ihp-sg13g2"

CORNERS = (
    ("tt", "tt", "typ", "typ", "27", "3.3"),
    ("ss_hot", "ss", "wcs", "wcs", "85", "3.3"),
    ("ff_cold", "ff", "bcs", "bcs", "-40", "3.3"),
    ("sf", "sf", "typ", "typ", "27", "3.3"),
    ("fs", "fs", "typ", "typ", "27", "3.3"),
    ("ss_cold", "ss", "wcs", "wcs", "-40", "3.3"),
    ("ff_hot_3v0", "ff", "bcs", "bcs", "85", "3.0"),
    ("ss_bcs", "ss", "bcs", "bcs", "27", "3.3"),
    ("ff_wcs", "ff", "wcs", "wcs", "27", "3.3"),
    ("tt_3v6", "tt", "typ", "typ", "27", "3.6"),
)

# Name, type, W, effective L and finger width in um
DEVICES = (
    ("nmos_l10s2", "nmos", 20, 20, 10),
    ("nmos_l10", "nmos", 20, 10, 10),
    ("nmos_l4", "nmos", 20, 4, 10),
    ("pmos_l10", "pmos", 20, 10, 10),
    ("pmos_l4", "pmos", 20, 4, 10),
    ("nmos_l10s2n", "nmos", 1.2, 20, 0.6),
    ("nmos_l10n", "nmos", 1.2, 10, 0.6),
    ("nmos_l4n", "nmos", 1.2, 4, 0.6),
    ("pmos_l10n", "pmos", 1.2, 10, 0.6),
    ("pmos_l4n", "pmos", 1.2, 4, 0.6),
)

# Biases of the deck, in V and Hz
BODY_BIAS = (0.0, 0.2, 0.4, 0.6, 0.8)
DRAIN_PASSES = (1.48, 1.50, 1.52)
FLICKER_HZ = 100.0
THERMAL_HZ = 1e6
RPPD_VOLTS = 0.1
RPPD_SQUARES = 20 / 0.5
CMIM_HZ = 1e6
CMIM_SIZES = (10, 20)

# Fit window and small-signal bias, both as overdrive in V, and the triode gate drive
WINDOW = (-0.1, 0.8)
OVERDRIVE = 0.4
TRIODE_VGS = 1.65

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DIGITS = 5


class ExtractError(Exception):
    pass


def number(value):
    return f"{value:#.{DIGITS}g}"


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"


def fill(template, corner):
    name, mos, res, cap, temp, vdd = corner
    values = {
        "CORNER": name,
        "MOS": f"mos_{mos}",
        "RES": f"res_{res}",
        "CAP": f"cap_{cap}",
        "TEMP": temp,
        "VDD": vdd,
    }
    return re.sub(r"@(\w+)@", lambda match: values[match.group(1)], template)


def check_template(template):
    tokens = set(re.findall(r"@(\w+)@", template))
    expected = {"CORNER", "MOS", "RES", "CAP", "TEMP", "VDD"}
    if tokens != expected:
        raise ExtractError(f"{DECK}: the deck holds the tokens {sorted(tokens)}, expected {sorted(expected)}")
    if not template.split("\n", 1)[0].strip():
        raise ExtractError(f"{DECK}: the first line must be the title")


def simulate(corner, template, work):
    name = corner[0]
    folder = work / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "device_sweeps.sp").write_text(fill(template, corner))
    shutil.copy(kit_folder() / ".spiceinit", folder / ".spiceinit")

    # Run ngspice with the kit named for its .spiceinit
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(
                ["ngspice", "device_sweeps.sp"],
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                timeout=300,
            )
        except FileNotFoundError:
            raise ExtractError("ngspice is not on the PATH")
        except subprocess.TimeoutExpired:
            raise ExtractError(f"{folder}: ngspice ran past 300 s")
    seconds = time.monotonic() - started

    # Treat any error or warning as fatal, since ngspice carries on after both
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\b(error|warning)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:10]) or text[-2000:]
        raise ExtractError(f"{folder}: ngspice failed with status {result.returncode}\n{detail}")
    return folder, seconds


def read_table(path):
    if not path.is_file():
        raise ExtractError(f"{path}: ngspice wrote no such file")
    names = None
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if names is not None and [field.lower() for field in fields] != names:
                raise ExtractError(f"{path}:{line_number}: the header changed")
            names = [field.lower() for field in fields]
            continue
        if names is None or len(fields) != len(names):
            raise ExtractError(f"{path}:{line_number}: {len(fields)} columns where the header has {len(names or [])}")
    if not rows:
        raise ExtractError(f"{path}: no data")
    return names, np.array(rows)


def column(path, names, table, name):
    if name not in names:
        raise ExtractError(f"{path}: no column {name}")
    return table[:, names.index(name)]


def smooth_law(vgs, current, temperature, label, fixed=None):
    """Fit V_T, beta and the slope factor n of the smooth square law over the window.

    I_D = (beta/2) F^2 with F = 2 n U_T ln(1 + exp((V_GS - V_T)/(2 n U_T))), which is the
    square law in strong inversion and an exponential of slope n below threshold.
    With fixed = (beta, n) only V_T is fitted, as for the body-bias passes.
    """
    if np.any(current <= 0):
        raise ExtractError(f"{label}: the drain current is not positive over the sweep")
    thermal = BOLTZMANN * temperature / CHARGE

    def law(values, threshold, beta, slope):
        scale = 2 * slope * thermal
        return beta / 2 * (scale * np.logaddexp(0, (values - threshold) / scale)) ** 2

    # Start from the tangent at the steepest point of sqrt(I_D)
    root = np.sqrt(current)
    gradient = np.gradient(root, vgs)
    steepest = int(np.argmax(gradient))
    threshold = vgs[steepest] - root[steepest] / gradient[steepest]
    beta, slope = (2 * gradient[steepest] ** 2, 1.4) if fixed is None else fixed

    # Refit until the window, which follows V_T, stops moving
    #
    # The fit reads a spline of ln I_D on a dense grid, so that the window edges
    # move continuously with V_T rather than in sweep steps.
    curve = CubicSpline(vgs, np.log(current))
    for _ in range(50):
        if threshold + WINDOW[0] < vgs[0] or threshold + WINDOW[1] > vgs[-1]:
            raise ExtractError(f"{label}: the fit window at V_T = {threshold:.3f} V leaves the sweep")
        dense = np.linspace(threshold + WINDOW[0], threshold + WINDOW[1], 451)
        measured = curve(dense)
        if fixed is None:
            found = least_squares(lambda p: np.log(law(dense, p[0], p[1] * 1e-6, p[2])) - measured,
                                  [threshold, beta * 1e6, slope], x_scale=[0.1, beta * 1e6, 0.1])
            moved = found.x[0] - threshold
            threshold, beta, slope = found.x[0], found.x[1] * 1e-6, found.x[2]
        else:
            found = least_squares(lambda p: np.log(law(dense, p[0], beta, slope)) - measured, [threshold])
            moved = found.x[0] - threshold
            threshold = found.x[0]
        if not found.success:
            raise ExtractError(f"{label}: the fit did not converge ({found.message})")
        if abs(moved) < 1e-7:
            break
    else:
        raise ExtractError(f"{label}: the fit window did not settle")
    if not 1.0 < slope < 2.5:
        raise ExtractError(f"{label}: slope factor {slope:.3f} is out of the physical range")

    residual = float(np.max(np.abs(law(dense, threshold, beta, slope) / np.exp(measured) - 1)))
    return threshold, beta, slope, residual


def triode_gain(vds, current, threshold, label):
    """beta in the triode region at the gate drive TRIODE_VGS, by least squares."""
    shape = (TRIODE_VGS - threshold) * vds - vds ** 2 / 2
    if np.any(shape <= 0) or np.any(current <= 0):
        raise ExtractError(f"{label}: the triode sweep leaves the triode region")
    beta = float(shape @ current / (shape @ shape))
    residual = float(np.max(np.abs(beta * shape / current - 1)))
    return beta, residual


def body_effect(thresholds, label):
    bias = np.array(BODY_BIAS)
    shift = np.array(thresholds) - thresholds[0]

    # Solve gamma by least squares for each phi and search phi alone
    def gamma_for(phi):
        basis = np.sqrt(phi + bias) - math.sqrt(phi)
        return float(basis @ shift / (basis @ basis)), basis

    def error(phi):
        gamma, basis = gamma_for(phi)
        return float(np.sum((shift - gamma * basis) ** 2))

    bounds = (0.05, 3.0)
    found = minimize_scalar(error, bounds=bounds, method="bounded", options={"xatol": 1e-9})
    phi = float(found.x)
    if not bounds[0] + 1e-3 < phi < bounds[1] - 1e-3:
        raise ExtractError(f"{label}: phi ran to the bound {phi:.3f} V")
    gamma, basis = gamma_for(phi)
    residual = float(np.max(np.abs(shift - gamma * basis)))
    return gamma, phi, residual


def thermal_floor(frequency, density, label):
    low = density[frequency == FLICKER_HZ][0]
    decade = density[frequency == 10 * FLICKER_HZ][0]
    high = density[frequency == THERMAL_HZ][0]

    # Remove the flicker tail still present at 1 MHz
    #
    # At L = 4 um the flicker corner sits near 1 MHz, and above a few MHz the
    # spectrum of the long devices rises again, so no frequency is clean for
    # all five. The tail is fitted as a power law through 100 Hz and 1 kHz,
    # since the kit's PMOS flicker falls as 1/f^1.15, not 1/f.
    floor = high
    for _ in range(20):
        if not low > decade > floor:
            raise ExtractError(f"{label}: the drain noise does not fall from 100 Hz through 1 kHz to 1 MHz")
        exponent = math.log10((low - floor) / (decade - floor))
        tail = (low - floor) * (FLICKER_HZ / THERMAL_HZ) ** exponent
        floor = high - tail
    return floor, tail / high, exponent


def noise_at(path, vgs_target, temperature, area, label):
    names, table = read_table(path)
    frequency = column(path, names, table, "frequency")
    gate = column(path, names, table, "vgs")
    output = column(path, names, table, "onoise_spectrum")
    referred = column(path, names, table, "inoise_spectrum")

    # Pick the four grid points around the bias for a cubic through them
    grid = np.array(sorted(set(gate)))
    below = int(np.searchsorted(grid, vgs_target)) - 1
    if below < 1 or below + 2 >= len(grid):
        raise ExtractError(f"{label}: V_GS = {vgs_target:.3f} V lies too close to the ends of the noise grid {grid[0]} to {grid[-1]} V")
    nearby = grid[below - 1:below + 3]

    gammas = []
    flickers = []
    exponents = []
    tails = []
    for value in nearby:
        rows = gate == value
        needed = {FLICKER_HZ, 10 * FLICKER_HZ, THERMAL_HZ}
        if not needed <= set(frequency[rows]):
            raise ExtractError(f"{path}: V_GS = {value} V lacks one of the frequencies {sorted(needed)}")
        density = output[rows] ** 2

        # Take g_m as the gain from gate to drain current at 100 Hz
        at_low = frequency[rows] == FLICKER_HZ
        gm = float(output[rows][at_low][0] / referred[rows][at_low][0])

        floor, tail, exponent = thermal_floor(frequency[rows], density, f"{label} V_GS = {value} V")
        gammas.append(floor / (4 * BOLTZMANN * temperature * gm))
        flickers.append((density[at_low][0] - floor) / gm**2 * FLICKER_HZ * area)
        exponents.append(exponent)
        tails.append(tail)

    gamma_th = float(CubicSpline(nearby, gammas)(vgs_target))
    kv = float(CubicSpline(nearby, flickers)(vgs_target))
    ef = float(CubicSpline(nearby, exponents)(vgs_target))
    return gamma_th, kv, ef, max(tails)


def fit_corner(corner, folder):
    name, _, _, _, temp, _ = corner
    temperature = float(temp) + 273.15
    sweep_path = folder / "sweep.dat"
    names, table = read_table(sweep_path)
    vgs_all = table[:, 0]

    # Split the sweep into its three drain passes
    passes = len(DRAIN_PASSES)
    if len(vgs_all) % passes:
        raise ExtractError(f"{sweep_path}: {len(vgs_all)} rows do not split into {passes} passes")
    points = len(vgs_all) // passes
    vgs = vgs_all[:points]
    for index in range(1, passes):
        if not np.array_equal(vgs_all[index * points:(index + 1) * points], vgs):
            raise ExtractError(f"{sweep_path}: the drain passes do not share one V_GS sweep")

    def current(device, bias, pass_index):
        values = column(sweep_path, names, table, f"i(vm_{device}_{round(10 * bias)})")
        return values[pass_index * points:(pass_index + 1) * points]

    # Triode sweep at the gate drive TRIODE_VGS
    triode_path = folder / "triode.dat"
    triode_names, triode_table = read_table(triode_path)
    triode_vds = triode_table[:, 0]

    def triode_current(device):
        return np.abs(column(triode_path, triode_names, triode_table, f"i(vm_{device}_0)"))

    devices = {}
    triode_worst = (0.0, "")
    worst = (0.0, "")
    tail_worst = (0.0, "")
    body_worst = 0.0
    for device, kind, width, length, finger in DEVICES:
        label = f"{name} {device}"

        # Fit the smooth square law at zero body bias, then V_T alone at each body bias
        thresholds = []
        for bias in BODY_BIAS:
            fixed = None if bias == 0 else (beta, slope)
            threshold, gain, factor, residual = smooth_law(vgs, current(device, bias, 1), temperature,
                                                           f"{label} V_SB = {bias} V", fixed)
            thresholds.append(threshold)
            if bias == 0:
                vt0, beta, slope = threshold, gain, factor
                if residual > worst[0]:
                    worst = (residual, device)
        kp = beta * length / width
        gamma, phi, body_residual = body_effect(thresholds, label)
        body_worst = max(body_worst, body_residual)

        # Triode gain at the input common mode's gate drive
        triode, triode_residual = triode_gain(triode_vds, triode_current(device), vt0, label)
        kp_lin = triode * length / width
        if triode_residual > triode_worst[0]:
            triode_worst = (triode_residual, device)

        # Read I_D and g_ds at 0.4 V overdrive from the middle and outer passes
        target = vt0 + OVERDRIVE
        drain = [float(CubicSpline(vgs, current(device, 0.0, index))(target)) for index in range(passes)]
        gds = (drain[2] - drain[0]) / (DRAIN_PASSES[2] - DRAIN_PASSES[0])
        lam = gds / drain[1]

        gamma_th, kv, ef, tail = noise_at(folder / f"noise_{device}.dat", target, temperature, width * length, label)
        if tail > tail_worst[0]:
            tail_worst = (tail, device)

        devices[device] = dict(
            type=kind, w=width, l_eff=length, finger=finger, vt0=vt0, kp=kp, n=slope, kp_lin=kp_lin, gamma=gamma, phi=phi,
            lam=lam, gamma_th=gamma_th, kv=kv, ef=ef,
        )

    # Sheet resistance of rppd, contact ends included
    names, table = read_table(folder / "rppd.dat")
    rppd_current = abs(float(column(folder / "rppd.dat", names, table, "i(vr)")[0]))
    sheet = RPPD_VOLTS / rppd_current / RPPD_SQUARES

    # Split the cap_cmim capacitance into area and perimeter parts
    names, table = read_table(folder / "cmim.dat")
    capacitance = [
        abs(float(column(folder / "cmim.dat", names, table, f"imag(i(vc{size}))")[0])) / (2 * math.pi * CMIM_HZ) * 1e15
        for size in CMIM_SIZES
    ]
    geometry = np.array([[size * size, 4 * size] for size in CMIM_SIZES], dtype=float)
    area, perimeter = np.linalg.solve(geometry, capacitance)

    passive = dict(rppd_sheet=sheet, cmim_area=area, cmim_perimeter=perimeter)
    return devices, passive, dict(fit=worst, body=body_worst, tail=tail_worst, triode=triode_worst)


def kit_mismatch():
    path = kit_folder() / "models" / "sg13g2_moshv_mismatch.lib"
    if not path.is_file():
        raise ExtractError(f"{path}: no such file")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"\s*\.param\s+sg13g2_hv_(nmos|pmos)_(delvto|factuo)_mm\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            try:
                values[(match.group(1).lower(), match.group(2).lower())] = float(match.group(3))
            except ValueError:
                raise ExtractError(f"{path}:{line_number}: {match.group(3)} is not a number")
    result = {}
    for kind in ("nmos", "pmos"):
        for parameter in ("delvto", "factuo"):
            if (kind, parameter) not in values:
                raise ExtractError(f"{path}: no sg13g2_hv_{kind}_{parameter}_mm")
        result[kind] = (values[(kind, "delvto")], values[(kind, "factuo")])
    return result


def report(corners, results, mismatch):
    lines = [
        "# Device parameters of the IHP SG13G2 thick-oxide devices for the Gm-C sizing",
        "# Generated by sizing/extract.py from the ngspice deck sizing/device_sweeps.sp, do not edit",
        "# Remake with make device-params",
        "#",
        "# Smooth square law I_D = (kp/2)(W/L_eff) F^2, F = 2 n U_T ln(1 + exp((V_GS - V_T)/(2 n U_T))),",
        "# at |V_DS| = 1.5 V, fitted over -0.1 V to 0.8 V overdrive on the logarithm of I_D",
        "# kp_lin is kp in triode at |V_GS| = 1.65 V over |V_DS| = 0.05 V to 0.4 V",
        "# V_T = vt0 + gamma (sqrt(phi + V_SB) - sqrt(phi)) over |V_SB| = 0 to 0.8 V, PMOS vt0 as a magnitude",
        "# lam = g_ds/I_D, gamma_th = S_id/(4 k T g_m) and kv = S_vg f W L_eff at 0.4 V overdrive, kv at 100 Hz",
        "# ef is the flicker exponent between 100 Hz and 1 kHz, so S_vg(f) = kv/(W L_eff 100 Hz) (100 Hz/f)^ef",
        "# Units: V, A/V^2, n without unit, A/V^2, sqrt(V), V, 1/V, V^2 um^2, w and l_eff in um",
        "# rppd_sheet in ohm per square of one rppd w=0.5u l=20u b=0, contact ends included",
        "# cmim_area in fF/um^2 and cmim_perimeter in fF/um, from the 10x10 and 20x20 um cap_cmim",
        "# avt in V um and abeta in um are the kit's one-device sigmas, so a pair's difference is sqrt(2) times larger",
        f"kit {KIT}",
    ]
    for name, mos, res, cap, temp, vdd in corners:
        lines.append(f"corner {name} mos={mos} res={res} cap={cap} temp={temp} vdd={vdd}")
    for corner in corners:
        devices, passive = results[corner[0]]
        for device, values in devices.items():
            fields = [f"type={values['type']}", f"w={values['w']}", f"l_eff={values['l_eff']}", f"finger={values['finger']}"]
            fields += [f"{key}={number(values[key])}" for key in ("vt0", "kp", "n", "kp_lin", "gamma", "phi", "lam", "gamma_th", "kv", "ef")]
            lines.append(f"device {corner[0]} {device} " + " ".join(fields))
        lines.append(f"passive {corner[0]} " + " ".join(f"{key}={number(value)}" for key, value in passive.items()))
    for kind, (avt, abeta) in mismatch.items():
        lines.append(f"mismatch {kind} avt={number(avt)} abeta={number(abeta)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Fit square-law, noise and passive figures per corner from ngspice")
    parser.add_argument("output", type=Path)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing" / "extract")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    template = DECK.read_text()
    check_template(template)
    mismatch = kit_mismatch()
    if not (kit_folder() / ".spiceinit").is_file():
        raise ExtractError(f"{kit_folder() / '.spiceinit'}: no such file")

    # Run the corners in parallel and fit them in order
    print(f"extract: {len(CORNERS)} corners of {DECK.relative_to(ROOT)} in {arguments.work}", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = [pool.submit(simulate, corner, template, arguments.work) for corner in CORNERS]
        for corner, run in zip(CORNERS, runs):
            folder, seconds = run.result()
            devices, passive, quality = fit_corner(corner, folder)
            results[corner[0]] = (devices, passive)
            fit, tail = quality["fit"], quality["tail"]
            print(
                f"extract: {corner[0]:<11} ngspice {seconds:4.1f} s, I_D fit within {100 * fit[0]:.1f} % ({fit[1]}),"
                f" V_T(V_SB) within {1e3 * quality['body']:.2f} mV, flicker tail at 1 MHz {100 * tail[0]:.1f} % ({tail[1]}),"
                f" triode within {100 * quality['triode'][0]:.1f} % ({quality['triode'][1]})",
                flush=True,
            )

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(report(CORNERS, results, mismatch))
    print(f"extract: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        sys.exit(1)
