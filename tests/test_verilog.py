"""Verilog model tests"""

import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from anquo.characterise import library_group, liberty_text
from anquo.verilog import VerilogError, find_cell, main, model_text, specify_values
from test_characterise import synthetic_figures

CASES = Path(__file__).parent / "cases" / "verilog"


def synthetic_library(rise_first=False):
    return parse_liberty(liberty_text("tt", synthetic_figures(rise_first)))


@pytest.mark.parametrize("rise_first", [True, False])
def test_specify_values_are_the_liberty_entries(rise_first):
    library = synthetic_library(rise_first)
    delays, limits = specify_values(find_cell(library, "ANQ_GDFF_1"), "ANQ_GDFF_1")
    cell = find_cell(library, "ANQ_GDFF_1")
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    clock = next(t for t in pins["Q"].get_groups("timing") if str(t["related_pin"]).strip('"') == "CLK")
    assert delays["CLK"][0] == pytest.approx(clock.get_groups("cell_rise")[0].get_array("values")[1][1])
    setup = next(t for t in pins["D"].get_groups("timing") if str(t["timing_type"]) == "setup_falling")
    rise = setup.get_groups("rise_constraint")[0].get_array("values")[1][1]
    fall = setup.get_groups("fall_constraint")[0].get_array("values")[1][1]
    assert limits["setup_falling"] == pytest.approx(max(rise, fall))
    text = model_text("ANQ_GDFF_1", delays, limits, "synthetic.lib")
    assert f"$setup(D, negedge CLK, {limits['setup_falling']:.4f});" in text
    assert "(negedge SLEEP => (Q +: D))" in text

    # SLEEP checks from the SLEEP pin's tables
    sleep = {str(t["timing_type"]): t for t in pins["SLEEP"].get_groups("timing")}
    wake = sleep["hold_rising"].get_groups("fall_constraint")[0].get_array("values")[1][1]
    assert limits["sleep_hold_rising"] == pytest.approx(wake)
    assert f"$hold(posedge CLK, negedge SLEEP, {wake:.4f});" in text
    setup = sleep["setup_falling"].get_groups("rise_constraint")[0].get_array("values")[1][1]
    hold = sleep["hold_falling"].get_groups("rise_constraint")[0].get_array("values")[1][1]
    assert f"$setuphold(negedge CLK, posedge SLEEP, {setup:.4f}, {hold:.4f});" in text


@pytest.mark.parametrize("pin, words", [("D", "no setup_falling of D"), ("SLEEP", "no setup_falling of SLEEP")])
def test_a_cell_without_constraints_fails(tmp_path, capsys, pin, words):
    library = library_group("tt", synthetic_figures())
    for cell in library.get_groups("cell"):
        for group in cell.get_groups("pin"):
            if group.args[0] == pin:
                group.groups = [timing for timing in group.groups
                                if str(timing["timing_type"]) != "setup_falling"]
    path = tmp_path / "partial.lib"
    path.write_text(str(library) + "\n")
    assert main(["--lib", str(path), "--out", str(tmp_path)]) == 1
    assert words in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    assert main(["--lib", str(tmp_path / "missing.lib"), "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def simulate(model, tmp_path):
    if shutil.which("iverilog") is None:
        raise AssertionError("iverilog is not on PATH")
    binary = tmp_path / "late_wake"
    subprocess.run(["iverilog", "-o", str(binary), str(model), str(CASES / "late_wake_tb.v")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    return result.stdout


def judge_late_wake(output):
    """The model must store the new D at a late wake and report the SLEEP change"""
    if "PASS: the late wake stored the new D" not in output:
        raise AssertionError("the model did not store the new D at the late wake")
    if "SLEEP changed to 0 while CLK is low" not in output:
        raise AssertionError("the model did not report the late wake")


def test_late_wake_stores_d_and_reports(tmp_path):
    judge_late_wake(simulate(Path(__file__).parent.parent / "cells" / "ANQ_GDFF_1" / "ANQ_GDFF_1.v", tmp_path))


def test_late_wake_check_fails_without_the_report(tmp_path):
    text = (Path(__file__).parent.parent / "cells" / "ANQ_GDFF_1" / "ANQ_GDFF_1.v").read_text()
    quiet = tmp_path / "quiet.v"
    lines = ["      ;" if "$display(" in line else line for line in text.splitlines()]
    quiet.write_text("\n".join(lines) + "\n")
    with pytest.raises(AssertionError, match="did not report"):
        judge_late_wake(simulate(quiet, tmp_path))
