"""Floorplan reader tests"""

from pathlib import Path

import pytest

from anquo.floorplan import Column, FloorplanError, Gap, read_floorplan
from anquo.topology import read_topology

CASES = Path(__file__).parent / "cases" / "layout"
BUFFER = CASES / "cells" / "ANQ_BUF"
BUFFER_TOPOLOGY = BUFFER / "ANQ_BUF.topology"


def write_plan(tmp_path, *lines):
    path = tmp_path / "ANQ_BUF.floorplan"
    path.write_text("\n".join(lines) + "\n")
    return path


def buffer_with(tmp_path, old, new):
    text = BUFFER_TOPOLOGY.read_text()
    assert old in text, f"{old!r} not found in {BUFFER_TOPOLOGY}"
    path = tmp_path / "ANQ_BUF.topology"
    path.write_text(text.replace(old, new, 1))
    return read_topology(path)


def expect_error(path, line, phrase, cell=None):
    with pytest.raises(FloorplanError) as caught:
        read_floorplan(path, cell)
    message = str(caught.value)
    print(message)
    prefix = f"{path}: " if line is None else f"{path}:{line}: "
    assert message.startswith(prefix), message
    assert caught.value.line == line, message
    assert phrase in message, message


def test_good_floorplan_reads_columns_gaps_and_tracks():
    plan = read_floorplan(CASES / "buffer.floorplan", read_topology(BUFFER_TOPOLOGY))
    assert plan.cell == "ANQ_BUF"
    assert plan.columns == [Column("MP1", "MN1", 5), Gap(6), Column("MP2", "MN2", 7)]
    assert plan.devices() == ["MP1", "MN1", "MP2", "MN2"]
    assert plan.tracks == {"AN": (2, 9), "X": (4, 10)}
    assert plan.width_sites == 6


def test_unknown_keyword_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "row MP2 MN2")
    expect_error(path, 3, "unknown keyword 'row'")


def test_column_with_two_fields_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "column MP2")
    expect_error(path, 3, "column takes a pmos and an nmos device")


def test_column_with_four_fields_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1 MN2")
    expect_error(path, 2, "column takes a pmos and an nmos device")


def test_column_without_device_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "column - -")
    expect_error(path, 3, "column holds no device")


def test_cell_twice_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "cell ANQ_BUF")
    expect_error(path, 3, "cell given twice")


def test_non_numeric_track_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "track AN two")
    expect_error(path, 3, "track takes a net and a track number")


def test_track_with_superscript_digit_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "track AN \u00b2")
    expect_error(path, 3, "track takes a net and a track number")


def test_track_for_unknown_net_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "column MP2 MN2", "track NOPE 1")
    expect_error(path, 4, "track for unknown net NOPE", read_topology(BUFFER_TOPOLOGY))


def test_device_placed_twice_names_second_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "column MP2 MN1")
    expect_error(path, 3, "MN1 placed twice (also line 2)", read_topology(BUFFER_TOPOLOGY))


def test_pmos_in_nmos_strip_names_line(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "column MN2 MP2")
    expect_error(path, 3, "MN2 stands in the pmos strip", read_topology(BUFFER_TOPOLOGY))


def test_unplaced_device_names_file_only(tmp_path):
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "column MP2 -")
    expect_error(path, None, "devices not placed: MN2", read_topology(BUFFER_TOPOLOGY))


def test_device_with_two_fingers_names_line(tmp_path):
    cell = buffer_with(tmp_path, "0.42  0.13  1\nMP2", "0.42  0.13  2\nMP2")
    path = write_plan(tmp_path, "cell ANQ_BUF", "column MP1 MN1", "column MP2 MN2")
    expect_error(path, 3, "MN2 has nf=2", cell)


def test_missing_file_names_path(tmp_path):
    path = tmp_path / "absent.floorplan"
    with pytest.raises(FloorplanError) as caught:
        read_floorplan(path)
    print(caught.value)
    assert str(caught.value) == f"{path}: floorplan file not found"


def test_floorplan_for_other_cell_fails(tmp_path):
    path = write_plan(tmp_path, "# inverter plan", "cell ANQ_INV", "column MP1 MN1", "column MP2 MN2")
    with pytest.raises(FloorplanError) as caught:
        read_floorplan(path, read_topology(BUFFER_TOPOLOGY))
    print(caught.value)
    assert str(caught.value).startswith(f"{path}:"), caught.value
    assert "floorplan is for ANQ_INV, topology for ANQ_BUF" in str(caught.value)


def test_floorplan_for_other_cell_names_cell_line(tmp_path):
    path = write_plan(tmp_path, "# inverter plan", "cell ANQ_INV", "column MP1 MN1", "column MP2 MN2")
    expect_error(path, 2, "floorplan is for ANQ_INV, topology for ANQ_BUF", read_topology(BUFFER_TOPOLOGY))
