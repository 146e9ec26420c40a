# Run one of the built bench decks in plain ngspice, with the block or a stand-in

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / 'benches'))
from sim_output import NUMBER  # noqa: E402

BENCHES = ROOT / 'build' / 'benches'
CASES = ROOT / 'tests' / 'cases' / 'benches'


def deck_text(bench, standin=None):
    """The built deck of a bench; with a stand-in, its gmc_integrator subcircuit replaced by the stand-in's."""
    path = BENCHES / f'{bench}.sp'
    if not path.is_file():
        raise AssertionError(f'no built deck {path}: run make benches first')
    lines = path.read_text().splitlines()
    if standin is None:
        return '\n'.join(lines) + '\n'
    starts = [k for k, line in enumerate(lines) if re.match(r'\.subckt gmc_integrator\s', line, re.I)]
    if len(starts) != 1:
        raise AssertionError(f'{path} defines gmc_integrator {len(starts)} times, expected once')
    end = next((k for k in range(starts[0], len(lines)) if re.match(r'\.ends\b', lines[k], re.I)), None)
    if end is None:
        raise AssertionError(f'{path} has no .ends after gmc_integrator')
    kept = lines[:starts[0]] + (CASES / standin).read_text().splitlines() + lines[end + 1:]
    return '\n'.join(kept) + '\n'


def run(bench, folder, standin=None):
    """Every 'name = number' line that the run prints, as a dict; fails on an ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(BENCHES / '.spiceinit', folder / '.spiceinit')
    (folder / 'deck.sp').write_text(deck_text(bench, standin))
    env = dict(os.environ, PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'), PDK='ihp-sg13g2')
    result = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=env)
    output = result.stdout + result.stderr
    (folder / 'run.log').write_text(output)
    if result.returncode != 0 or re.search(r'^\s*Error|fatal|failed', output, re.M | re.I):
        raise AssertionError(f'ngspice failed on {bench} in {folder}, see run.log')
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r'\s*(\w+)\s*=\s*(' + NUMBER + r')\s*', line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
