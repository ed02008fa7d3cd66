"""Planted faults"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "keeper_gate_cut.patch"
SCRIPT = Path("cells/ANQ_GDFF_1/ANQ_GDFF_1.tcl")


def test_keeper_gate_cut_patch_says_it_is_deliberate():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_keeper_gate_cut_patch_applies_to_committed_script(tmp_path):
    (tmp_path / SCRIPT.parent).mkdir(parents=True)
    shutil.copy(ROOT / SCRIPT, tmp_path / SCRIPT)
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = (tmp_path / SCRIPT).read_text()
    assert "VSS poly contact" in patched
    assert patched.count("paint_box polycont") < (ROOT / SCRIPT).read_text().count("paint_box polycont")


def test_keeper_gate_cut_patch_is_current(tmp_path):
    copy = tmp_path / "tests" / "faults"
    copy.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "faults" / "make_keeper_gate_cut.py", copy)
    (tmp_path / SCRIPT.parent).mkdir(parents=True)
    shutil.copy(ROOT / SCRIPT, tmp_path / SCRIPT)
    done = subprocess.run([sys.executable, str(copy / "make_keeper_gate_cut.py")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (copy / "keeper_gate_cut.patch").read_text() == PATCH.read_text()


def test_keeper_gate_cut_generator_fails_without_contact(tmp_path):
    copy = tmp_path / "tests" / "faults"
    copy.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "faults" / "make_keeper_gate_cut.py", copy)
    (tmp_path / SCRIPT.parent).mkdir(parents=True)
    text = (ROOT / SCRIPT).read_text().replace("# VSS poly contact", "# VSS contact")
    (tmp_path / SCRIPT).write_text(text)
    done = subprocess.run([sys.executable, str(copy / "make_keeper_gate_cut.py")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no VSS poly contact" in done.stderr


SWAP = ROOT / "tests" / "faults" / "sleep_d_swap.patch"
TABLE = Path("cells/ANQ_GDFF_1/ANQ_GDFF_1.topology")


def test_sleep_d_swap_patch_says_it_is_deliberate():
    assert SWAP.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_sleep_d_swap_patch_exchanges_the_pins_on_the_committed_table(tmp_path):
    (tmp_path / TABLE.parent).mkdir(parents=True)
    shutil.copy(ROOT / TABLE, tmp_path / TABLE)
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(SWAP)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    swap = {"D": "SLEEP", "SLEEP": "D"}
    expected = []
    for line in (ROOT / TABLE).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M") and len(fields) == 9:
            fields[2:5] = [swap.get(net, net) for net in fields[2:5]]
            expected.append(fields)
    patched = [line.split() for line in (tmp_path / TABLE).read_text().splitlines()
               if line.split() and line.split()[0].startswith("M") and len(line.split()) == 9]
    assert patched == expected
