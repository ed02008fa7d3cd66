"""Demo block testbench tests"""

import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "blocks" / "demo" / "run_tb.sh"
DESIGN = ROOT / "blocks" / "demo" / "demo.v"
TIME_LIMIT = 120
SLEEP_REPORT = re.compile(r"^ANQ_GDFF_1 .*: SLEEP changed to .* while CLK is low", re.MULTILINE)


def run_testbench(build, design=None):
    command = ["bash", str(SCRIPT), str(build)] + ([str(design)] if design else [])
    print(f"test_demo_tb: running {' '.join(command)}")
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    print(result.stdout[-4000:])
    print(result.stderr[-4000:])
    print(f"test_demo_tb: exit {result.returncode} after {time.monotonic() - start:.1f} s")
    return result


def test_demo_passes(tmp_path):
    result = run_testbench(tmp_path / "sim")
    assert result.returncode == 0
    assert result.stdout.rstrip().splitlines()[-1] == "run_tb: PASS"
    assert re.search(r"^demo_tb: PASS \d+ cycles, 70000 counted, CLEAR at cycle \d+, wrap at cycle \d+, 0 errors$",
                     result.stdout, re.MULTILINE)
    assert not SLEEP_REPORT.search(result.stdout)


def test_latch_on_inverted_clock_fails(tmp_path):
    # Open bit 3's SLEEP latch while CLK is low, so that its SLEEP moves after each CLK fall.
    text = DESIGN.read_text()
    broken, count = re.subn(r"(\.D\(~\(CLEAR \| carry\[i\]\)\),\s*)\.GATE\(CLK\)",
                            r"\1.GATE(i == 3 ? ~CLK : CLK)", text)
    assert count == 1, "demo.v no longer has the counter latch that this test breaks"
    design = tmp_path / "demo.v"
    design.write_text(broken)

    result = run_testbench(tmp_path / "sim", design)
    assert result.returncode != 0
    assert "run_tb: compiling" in result.stdout and "run_tb: running" in result.stdout
    assert re.search(r"^demo_tb: FAIL ", result.stdout, re.MULTILINE)
    assert re.search(r"^demo_tb: error at cycle \d+: COUNT is \w+, expected \w+$", result.stdout, re.MULTILINE)
    assert "demo_tb: error at cycle 2: SLEEP of counter bit 3 changed to 1 while CLK is low" in result.stdout
    assert SLEEP_REPORT.search(result.stdout)
    assert "run_tb: FAIL" in result.stderr
