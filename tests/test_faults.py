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


GCK_SWAP = ROOT / "tests" / "faults" / "gdff4_gck_bit2.patch"
BANK_TABLE = Path("cells/ANQ_GDFF4_1/ANQ_GDFF4_1.topology")
SLAVE_GATE = ("MN9A_2", "MN9B_2", "MP9A_2", "MP9B_2")


def test_gdff4_gck_bit2_patch_says_it_is_deliberate():
    assert GCK_SWAP.read_text().splitlines()[0].startswith("Deliberate test bug")


def device_fields(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines()
            if line.split() and line.split()[0].startswith("M") and len(line.split()) == 9}


def test_gdff4_gck_bit2_patch_exchanges_the_clocks_of_bit_2_slave_only(tmp_path):
    (tmp_path / BANK_TABLE.parent).mkdir(parents=True)
    shutil.copy(ROOT / BANK_TABLE, tmp_path / BANK_TABLE)
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(GCK_SWAP)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    before = device_fields(ROOT / BANK_TABLE)
    after = device_fields(tmp_path / BANK_TABLE)
    assert after.keys() == before.keys()
    swap = {"GCK": "GCKB", "GCKB": "GCK"}
    for name, fields in before.items():
        expected = list(fields)
        if name in SLAVE_GATE:
            expected[3] = swap[fields[3]]
        assert after[name] == expected, name
    assert sum(after[name] != before[name] for name in before) == len(SLAVE_GATE)
