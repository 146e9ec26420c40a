# The sizing report's DC gain at tt against the ac bench of this sign-off run, on the extracted layout
#
# It reads doc/sizing.rst and the sign-off's spec/values.csv, which make test
# makes first. A values file older than the schematic netlist or the decks, or
# one without the row, fails.

import csv
import re

import pytest

from deck import BENCHES, ROOT

VALUES = ROOT / 'build' / 'signoff' / 'olive_ladder' / 'spec' / 'values.csv'
REPORT = ROOT / 'doc' / 'sizing.rst'
SOURCES = [ROOT / 'build' / 'schematic' / 'gmc_integrator.spice', BENCHES / 'ac.sp']
LIMIT_DB = 1.0


def report_gain(text, corner='tt', vc='1.8'):
    """The gain column of the g_out table of the sizing report at one corner and V_C."""
    match = re.search(r'^   \* - ' + re.escape(f'{corner}, V_C = {vc} V') + r'\n((?:     - .*\n){9})', text, re.M)
    if not match:
        raise AssertionError(f'the sizing report has no g_out row for {corner} at V_C = {vc} V')
    cells = [line[len('     - '):] for line in match.group(1).splitlines()]
    return float(cells[5])


def bench_gain(path, corner='tt'):
    if not path.is_file():
        raise AssertionError(f'no {path}: make test runs the sign-off first')
    stale = [source.name for source in SOURCES if source.stat().st_mtime > path.stat().st_mtime]
    if stale:
        raise AssertionError(f'{path} is older than {", ".join(stale)}')
    with open(path, newline='') as handle:
        rows = [row for row in csv.DictReader(handle)
                if row['row'] == 'dc_gain' and row['where'] == corner and row['netlist'] == 'layout']
    if len(rows) != 1:
        raise AssertionError(f'{path} has {len(rows)} dc_gain rows at {corner} on the extracted layout, expected one')
    return float(rows[0]['value'])


def within(model, bench):
    return abs(model - bench) <= LIMIT_DB


@pytest.mark.parametrize('model, bench, ok', [(48.0, 47.01, True), (47.01, 48.0, True),
                                              (48.0, 46.99, False), (46.99, 48.0, False)])
def test_limit_either_way(model, bench, ok):
    assert within(model, bench) == ok


def test_report_gain_reads_its_table():
    # The tt row at V_C = 1.8 V of the committed report (doc/sizing.rst, g_out table)
    assert report_gain(REPORT.read_text()) == pytest.approx(48.5)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / 'values.csv'
    path.write_text('row,where,value,unit,netlist\nthd,tt,0.08,%,schematic\n')
    with pytest.raises(AssertionError, match='0 dc_gain rows'):
        bench_gain(path)


def test_sizing_gain_within_1_db_of_the_ac_bench():
    model = report_gain(REPORT.read_text())
    bench = bench_gain(VALUES)
    assert within(model, bench), f'sizing report {model} dB, ac bench {bench} dB at tt'
