# wiring: capacitance of nets in an extracted netlist

import subprocess
import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import wiring  # noqa: E402

CASES = ROOT / 'tests' / 'cases' / 'wiring'


def test_sums_ground_and_coupling_in_femtofarads():
    totals = wiring.wiring((CASES / 'two_outputs.spice').read_text(), ['outp', 'outn'])
    assert totals['outp'] == pytest.approx(3.5)
    assert totals['outn'] == pytest.approx(2.0)


def test_net_order_does_not_matter():
    text = (CASES / 'two_outputs.spice').read_text()
    assert wiring.wiring(text, ['outn', 'outp']) == wiring.wiring(text, ['outp', 'outn'])


def test_a_net_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match='no capacitor touches inp'):
        wiring.wiring((CASES / 'two_outputs.spice').read_text(), ['outp', 'inp'])


def test_a_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="unreadable value '3ee-15'"):
        wiring.wiring((CASES / 'garbled.spice').read_text(), ['outp'])


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match='no capacitor'):
        wiring.wiring('* empty\n.end\n', ['outp'])


def test_a_missing_file_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / 'benches' / 'wiring.py'), str(tmp_path / 'none.spice'), 'outp'],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert 'wiring:' in result.stderr


def test_the_command_prints_one_line_a_net():
    result = subprocess.run([sys.executable, str(ROOT / 'benches' / 'wiring.py'), str(CASES / 'two_outputs.spice'),
                             'outp', 'outn'], capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ['wiring_outp_ff = 3.5', 'wiring_outn_ff = 2']
