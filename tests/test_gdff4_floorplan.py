"""Floorplan writer of ANQ_GDFF4_1"""

import importlib.util
from pathlib import Path

from anquo.topology import read_topology

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "banks" / "gdff4_floorplan.py"
CELL = ROOT / "cells" / "ANQ_GDFF4_1"

spec = importlib.util.spec_from_file_location("gdff4_floorplan", SCRIPT)
gdff4_floorplan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gdff4_floorplan)


def test_the_committed_floorplan_is_the_written_one(tmp_path):
    print("gdff4_floorplan: writing the floorplan into a scratch folder")
    out = tmp_path / "ANQ_GDFF4_1.floorplan"
    assert gdff4_floorplan.main(["--out", str(out)]) == 0
    assert out.read_text() == (CELL / "ANQ_GDFF4_1.floorplan").read_text()


def test_the_floorplan_places_every_device_of_the_table_once():
    text = gdff4_floorplan.floorplan_text()
    names = [word for line in text.splitlines() if line.startswith("column ")
             for word in line.split()[1:] if word != "-"]
    devices = read_topology(CELL / "ANQ_GDFF4_1.topology").devices
    assert sorted(names) == sorted(device.name for device in devices)
