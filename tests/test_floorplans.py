"""Floorplan search tests"""

import shutil
from pathlib import Path

import pytest

from anquo import floorplans
from anquo.floorplan import Column, Space, read_floorplan
from anquo.geometry import LayoutError, Template
from anquo.layout import CellLayout
from anquo.topology import read_topology

CASES = Path(__file__).parent / "cases" / "layout" / "cells"
TEMPLATE = Path(__file__).parent.parent / "tech" / "row_template.toml"


@pytest.fixture
def buffer(tmp_path):
    folder = tmp_path / "cells" / "ANQ_BUF"
    shutil.copytree(CASES / "ANQ_BUF", folder)
    cell = read_topology(folder / "ANQ_BUF.topology")
    return cell, read_floorplan(folder / "ANQ_BUF.floorplan", cell), folder


def fake_attempt(widths):
    """Sites by the number of free columns left, so that the search's choices can be followed"""
    def attempt(cell, plan, template, passes):
        spaces = sum(isinstance(column, Space) for column in plan.columns)
        return widths.get(spaces, "unrouted")
    return attempt


def padded(plan, count):
    columns = list(plan.columns)
    for _ in range(count):
        columns.insert(1, Space(0))
    plan.columns = columns
    return plan


@pytest.mark.parametrize("widths, expected", [
    ({3: 12, 2: 11, 1: 10, 0: "unrouted"}, 10),
    ({3: 12, 2: "unrouted", 1: 10, 0: 9}, 12),
], ids=["narrows to the last that routes", "stops where the next step fails"])
def test_the_search_keeps_the_narrowest_that_routes(buffer, monkeypatch, widths, expected):
    cell, plan, _ = buffer
    plan = padded(plan, 3)
    monkeypatch.setattr(floorplans, "attempt", fake_attempt(widths))
    monkeypatch.setattr(floorplans, "width_of", lambda cell, trial, template: 9 + sum(
        isinstance(column, Space) for column in trial.columns))
    monkeypatch.setattr(floorplans, "ProcessPoolExecutor", SerialPool)
    tried = []
    found, sites = floorplans.search(cell, plan, None, seed=1, tries=20, passes=10, workers=1,
                                     report=lambda text, flush=False: tried.append(text))
    print("\n".join(tried))
    assert sites == expected
    assert tried[-1].endswith("found no narrower change to try in %d rounds after %d tries"
                              % (floorplans.EMPTY_ROUNDS, 3 if expected == 10 else 1))


class SerialPool:
    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def map(self, function, *iterables):
        return [function(*arguments) for arguments in zip(*iterables)]


def test_a_start_that_does_not_route_fails(buffer, monkeypatch):
    cell, plan, _ = buffer
    monkeypatch.setattr(floorplans, "attempt", fake_attempt({}))
    with pytest.raises(floorplans.SearchError, match="starting floorplan failed \\(unrouted\\) with 10 passes"):
        floorplans.search(cell, plan, None, passes=10)


def test_the_written_floorplan_reads_back(buffer, tmp_path):
    cell, plan, folder = buffer
    text = floorplans.floorplan_text(plan, cell, 1, 5, 50, 2)
    assert text.startswith("# ANQ_BUF floorplan, written by python3 -m anquo.floorplans ANQ_BUF --seed 1")
    path = tmp_path / "written.floorplan"
    path.write_text(text)
    again = read_floorplan(path, cell)
    assert [(c.pmos, c.nmos) for c in again.columns if isinstance(c, Column)] == \
        [(c.pmos, c.nmos) for c in plan.columns if isinstance(c, Column)]


@pytest.mark.parametrize("change, words", [
    (lambda text: "", "no 'cell' line"),
    (lambda text: text.replace("column", "colum", 1), "unknown keyword 'colum'"),
])
def test_a_garbled_start_fails(buffer, capsys, change, words, monkeypatch):
    _, _, folder = buffer
    path = folder / "ANQ_BUF.floorplan"
    path.write_text(change(path.read_text()))
    monkeypatch.setattr(floorplans, "ROOT", folder.parent.parent)
    assert floorplans.main(["ANQ_BUF", "--tries", "1"]) == 1
    assert words in capsys.readouterr().err


def test_a_missing_start_fails(buffer, capsys, monkeypatch):
    _, _, folder = buffer
    monkeypatch.setattr(floorplans, "ROOT", folder.parent.parent)
    assert floorplans.main(["ANQ_BUF", "--start", str(folder / "missing.floorplan")]) == 1
    assert "floorplan file not found" in capsys.readouterr().err


def test_no_tries_is_refused(capsys):
    assert floorplans.main(["ANQ_BUF", "--tries", "0"]) == 1
    assert "tries and passes must be at least 1" in capsys.readouterr().err


def test_a_cell_too_crowded_to_route_stops_at_its_pass_limit(buffer):
    # Without its gaps and free columns ANQ_GDFF_1 does not route; the router must stop, not loop
    root = Path(__file__).parent.parent / "cells" / "ANQ_GDFF_1"
    cell = read_topology(root / "ANQ_GDFF_1.topology")
    plan = read_floorplan(root / "ANQ_GDFF_1.floorplan", cell)
    plan.columns = [column for column in plan.columns if isinstance(column, Column)]
    layout = CellLayout(cell, plan, Template(TEMPLATE))
    layout.place()
    with pytest.raises(LayoutError, match="no legal wiring after 20 passes"):
        layout.wire(limit=20)
