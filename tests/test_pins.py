"""Pin access tests"""

import re
from pathlib import Path

import pytest

from anquo.pins import (WANTED, PinError, Tracks, crossings, least_access, main, placements, platform_tracks,
                        read_pins, read_tracks)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "pins"
GRID = Tracks(0.0, 0.42, 0.0, 0.42)


def macro(tmp_path, rects, size="4.80 BY 3.78"):
    lines = ["MACRO ANQ_X", f"  SIZE {size} ;", "  PIN A", "    DIRECTION INPUT ;", "    PORT",
             "      LAYER Metal1 ;"]
    lines += [f"        RECT {' '.join(f'{value:.3f}' for value in rect)} ;" for rect in rects]
    lines += ["    END", "  END A", "END ANQ_X", "END LIBRARY"]
    path = tmp_path / "ANQ_X.lef"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_platform_grid_is_read():
    tracks = platform_tracks()
    print(f"pins: Metal2 tracks at {tracks.x_pitch} um by {tracks.y_pitch} um")
    assert tracks.x_pitch > 0 and tracks.y_pitch > 0


@pytest.mark.parametrize("text, words", [
    ("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n", "no make_tracks line for Metal2"),
    ("make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0\n", "lacks an offset or a pitch"),
    ("make_tracks Metal2 -x_offset 0.0 -x_pitch 0 -y_offset 0.0 -y_pitch 0.42\n", "pitch of zero"),
])
def test_a_garbled_track_file_fails(tmp_path, text, words):
    path = tmp_path / "make_tracks.tcl"
    path.write_text(text)
    with pytest.raises(PinError, match=words):
        read_tracks(path, "Metal2")


def test_a_missing_track_file_fails(tmp_path):
    with pytest.raises(PinError, match="cannot read"):
        read_tracks(tmp_path / "make_tracks.tcl", "Metal2")


def test_a_pin_without_metal1_or_with_a_garbled_rect_fails(tmp_path):
    path = macro(tmp_path, [(0.1, 0.1, 0.5, 0.5)])
    path.write_text(path.read_text().replace("LAYER Metal1", "LAYER Metal2"))
    with pytest.raises(PinError, match="pin A has no Metal1 shape"):
        read_pins(path)
    path = macro(tmp_path, [(0.1, 0.1, 0.5, 0.5)])
    path.write_text(path.read_text().replace("0.500 0.500 ;", "0.500 ;"))
    with pytest.raises(PinError, match="RECT line that is not understood"):
        read_pins(path)


def test_the_case_abstract_is_read_under_its_macro_name(capsys):
    abstract = read_pins(CASES / "two_signal_pins.lef")
    assert abstract.name == "ANQ_CASE"
    assert abstract.size == (1.92, 3.78)
    assert abstract.pins == {"D": [(0.3, 1.785, 0.59, 1.995)], "Q": [(1.33, 1.785, 1.62, 1.995)]}
    # The case's pins are one Metal2 pitch short, so the command reports them and fails
    assert main([str(CASES / "two_signal_pins.lef")]) == 1
    printed = capsys.readouterr().out
    print(printed, end="")
    assert printed.startswith("pins: ANQ_CASE D: ") and "(SHORT)" in printed
    assert "two_signal_pins" not in printed


@pytest.mark.parametrize("case, line, reason", [
    ("garbled_pin_line", 8, "PIN statement not understood: PIN D D2 garbage"),
    ("truncated", 19, "PORT of PIN Q has no END before the end of the file at line 21"),
    ("no_end_library", 36, "the file ends without END LIBRARY"),
    ("no_macro", 4, "no MACRO before END LIBRARY"),
    ("two_macros", 37, "a second MACRO ANQ_OTHER; the file holds one cell, ANQ_CASE from line 4"),
    ("pin_end_missing", 8, "PIN D has no END D before PIN Q at line 15"),
    ("pin_end_names_other", 15, "END Q does not close PIN D from line 8"),
    ("pin_end_without_name", 15, "END without a name inside PIN D"),
    ("macro_end_missing", 4, "MACRO ANQ_CASE has no END ANQ_CASE before END LIBRARY at line 36"),
    ("macro_end_names_other", 36, "END ANQ_OTHER does not close MACRO ANQ_CASE from line 4"),
    ("unknown_in_pin", 9, "statement not understood inside PIN D: DIRECTON INPUT ;"),
    ("unknown_in_port", 13, "statement not understood inside PORT of PIN D: POLYGON"),
    ("garbled_number", 13, "'0.59O' is not a number"),
    ("garbled_size", 6, "SIZE statement not understood: SIZE 1.920 3.780 ;"),
    ("no_size", 4, "MACRO ANQ_CASE has no SIZE"),
    ("pin_twice", 16, "a second PIN D; the first is at line 8"),
    ("rect_before_layer", 12, "RECT before any LAYER in PORT of PIN D"),
    ("after_end_library", 38, "statement after END LIBRARY at line 37: SITE CoreSite ;"),
    ("only_supply_pins", 4, "MACRO ANQ_CASE has no signal pins"),
])
def test_a_bad_abstract_fails_at_its_line(case, line, reason):
    path = CASES / f"{case}.lef"
    with pytest.raises(PinError) as caught:
        read_pins(path)
    print(f"pins: {caught.value}")
    assert str(caught.value).startswith(f"{path}:{line}: {reason}")


def test_an_empty_or_missing_abstract_fails(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("")
    with pytest.raises(PinError, match=f"^{re.escape(str(path))}: the file ends without END LIBRARY$"):
        read_pins(path)
    with pytest.raises(PinError, match=f"^{re.escape(str(tmp_path / 'absent.lef'))}: cannot read"):
        read_pins(tmp_path / "absent.lef")


def test_a_bad_abstract_stops_the_command(capsys):
    assert main([str(CASES / "garbled_pin_line.lef")]) == 1
    error = capsys.readouterr().err
    assert error == f"pins: {CASES / 'garbled_pin_line.lef'}:8: PIN statement not understood: PIN D D2 garbage\n"


def test_two_crossings_and_one_short_of_them(tmp_path):
    # A bar over x = 0.84 from y = 0.84 to 1.26 crosses two tracks; 1 nm shorter it crosses one
    assert len(crossings([(0.74, 0.84, 0.94, 1.26)], GRID)) == 2
    assert len(crossings([(0.74, 0.84, 0.94, 1.259)], GRID)) == 1


def test_every_phase_of_the_sites_is_placed_both_ways():
    found = placements(4.8, GRID)
    assert len(found) == 2 * 7
    assert {round(shift % 0.42, 4) for shift, _ in found} == {round(k * 0.06, 4) for k in range(7)}


@pytest.mark.parametrize("wide_first", [True, False])
def test_the_worst_placement_is_taken(tmp_path, wide_first):
    # A narrow bar on a track at the origin loses it at other phases; a wide one keeps it
    narrow, wide = (0.80, 0.84, 0.88, 1.26), (0.70, 0.84, 1.13, 1.26)
    rects = [wide, narrow] if wide_first else [narrow, wide]
    path = macro(tmp_path, [rects[0]])
    assert least_access(read_pins(path), GRID)["A"] == (2 if wide_first else 0)
    path = macro(tmp_path, [rects[1]])
    assert least_access(read_pins(path), GRID)["A"] == (0 if wide_first else 2)


@pytest.mark.xfail(strict=True, reason="the pins are single Via1 pads where the router leaves them; listed in signoff/pending")
@pytest.mark.parametrize("lef", sorted((ROOT / "cells").glob("*/*.lef")), ids=lambda path: path.stem)
def test_every_committed_pin_has_two_crossings_at_every_placement(lef):
    access = least_access(read_pins(lef), platform_tracks())
    for name, count in access.items():
        print(f"pins: {lef.stem} {name} {count} crossings at its worst placement")
    short = {name: count for name, count in access.items() if count < WANTED}
    assert not short, f"{lef.stem}: pins with fewer than {WANTED} Metal2 track crossings: {short}"
