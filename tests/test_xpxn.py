"""Virtual-ground terminal tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECKER = ROOT / "tests" / "xpxn_terminals.py"
CASES = ROOT / "tests" / "cases"


def run_checker(netlist_dir):
    result = subprocess.run([sys.executable, str(CHECKER), "--netlist-dir", str(netlist_dir)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout


def test_channel_passes():
    # a missing channel netlist must fail here rather than skip
    assert (ROOT / "circuits" / "fescue_channel.spice").is_file(), \
        "circuits/fescue_channel.spice is missing"
    code, output = run_checker(ROOT / "circuits")
    assert code == 0
    assert "xpxn_terminals: PASS" in output


def test_thin_gate_is_a_fault():
    code, output = run_checker(CASES / "xpxn_thin_gate")
    assert code == 1
    assert "fault: XN: xbuf.xm1 sg13_lv_nmos g" in output
    assert "XP: xm1 sg13_hv_nmos g" in output
    assert "fault: XP: xm1" not in output


def test_lv_diffusion_is_a_fault():
    code, output = run_checker(CASES / "xpxn_lv_diffusion")
    assert code == 1
    assert "fault: XP: xmr2 sg13_lv_pmos d" in output
    assert "fault: XN: xmr1" not in output


def test_garbled_netlist_is_unreadable():
    code, output = run_checker(CASES / "xpxn_garbled")
    assert code == 2
    assert "tail_bias (bias.spice:2) has no .ends" in output
    assert "subcircuit ghost_amp is referenced but not defined" in output
    assert "xpxn_terminals: PASS" not in output


def test_missing_folder_is_unreadable():
    code, output = run_checker(CASES / "xpxn_no_such_case")
    assert code == 2
