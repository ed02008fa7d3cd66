"""Verilog model tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from anquo import verilog
from anquo.characterise import library_group, liberty_text
from anquo.verilog import VerilogError, find_cell, main, model_text, parse_arguments, specify_values
from test_characterise import synthetic_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "verilog"
TYPICAL = ROOT / "lib" / "anquo_tt_1p20V_25C.lib"
MODELS = [ROOT / "cells" / cell / f"{cell}.v" for cell in ("ANQ_GDFF_1", "ANQ_TGFF_1")]
TIME_LIMIT = 60
VERDICT = re.compile(r"^(PASS|FAIL) (\w+)(?:: (.+))?$")

# The cases that each testbench must print, one PASS or FAIL line each
TESTBENCHES = {
    "gdff_x_tb.v": [
        "sleep_x_at_clk_fall_d1_q0_goes_x",
        "sleep_x_at_clk_fall_d0_q1_goes_x",
        "sleep_x_at_clk_fall_d0_q0_keeps",
        "sleep_x_at_clk_fall_d1_q1_keeps",
        "clk_1_to_x_d1_q0_goes_x",
        "clk_1_to_x_d0_q1_goes_x",
        "clk_1_to_x_d1_q1_keeps",
        "clk_x_to_0_d0_q1_goes_x",
        "clk_x_to_0_d0_q0_keeps",
        "clk_0_to_x_d1_q0_keeps",
        "sleep_fall_with_clk_x_d1_q0_goes_x",
        "sleep_fall_with_clk_x_d0_q0_keeps",
        "sleep_0_to_x_with_clk_low_d0_q1_keeps",
        "sleep_x_to_1_with_clk_low_d0_q1_keeps",
        "sleep_1_to_x_with_clk_low_d0_q1_goes_x",
        "sleep_x_to_0_with_clk_low_d1_q0_goes_x",
        "d_x_at_clk_fall_goes_x",
        "clk_fall_after_x_takes_d",
    ],
    "tgff_x_tb.v": [
        "clk_1_to_x_d1_q0_goes_x",
        "clk_1_to_x_d0_q1_goes_x",
        "clk_1_to_x_d0_q0_keeps",
        "clk_x_to_0_d1_q0_goes_x",
        "clk_x_to_0_d0_q1_goes_x",
        "clk_x_to_0_d1_q1_keeps",
        "clk_0_to_x_d0_q1_keeps",
        "d_x_at_clk_fall_goes_x",
        "clk_fall_after_x_takes_d",
    ],
    "power_up_tb.v": [
        f"{cell}_{start}_{step}"
        for cell in ("gdff", "tgff")
        for start, steps in (("declared_low", ("no_capture_at_time_zero", "no_capture_at_rise", "first_fall_takes_d")),
                             ("assigned_low", ("no_capture_at_time_zero", "no_capture_at_rise", "first_fall_takes_d")),
                             ("declared_high", ("first_fall_takes_d",)),
                             ("assigned_high", ("first_fall_takes_d",)))
        for step in steps
    ],
}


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


def run_tool(testbench, command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise AssertionError(f"{testbench}: {command[0]} timed out after {TIME_LIMIT} s") from None
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or result.stdout.strip().splitlines()
        cause = lines[0] if lines else "no message"
        raise AssertionError(f"{testbench}: {command[0]} exited with status {result.returncode}: {cause}")
    return result.stdout


def run_testbench(testbench, models, folder):
    """The output of a testbench, compiled with iverilog -g2012 and run with vvp"""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{testbench}: {tool} is not on PATH")
    for path in [*models, testbench]:
        if not Path(path).is_file():
            raise AssertionError(f"{path}: not found")
    binary = folder / f"{Path(testbench).stem}.vvp"
    print(f"test_verilog: compiling {Path(testbench).name}")
    run_tool(testbench, ["iverilog", "-g2012", "-o", str(binary), *map(str, models), str(testbench)])
    print(f"test_verilog: running {Path(testbench).name}")
    output = run_tool(testbench, ["vvp", "-n", str(binary)])
    print(output)
    return output


def verdicts(testbench, output, cases):
    """{case: (output line, PASS or FAIL, detail)}, refusing a garbled, unknown or doubled line"""
    found = {}
    for number, line in enumerate(output.splitlines(), start=1):
        if not line.startswith(("PASS", "FAIL")):
            continue
        match = VERDICT.match(line)
        if not match:
            raise AssertionError(f"{testbench}: output line {number} is not a PASS or FAIL line that the test reads: {line}")
        verdict, case, detail = match.groups()
        if case not in cases:
            raise AssertionError(f"{testbench}: output line {number} gives the unknown case {case}")
        if case in found:
            raise AssertionError(f"{testbench}: output line {number} gives {case} a second time")
        found[case] = (number, verdict, detail)
    return found


def judge(testbench, output, cases):
    found = verdicts(testbench, output, cases)
    missing = [case for case in cases if case not in found]
    if missing:
        raise AssertionError(f"{testbench}: no PASS or FAIL line for {', '.join(missing)}")
    failed = [f"output line {number}: {case}: {detail}" for case, (number, verdict, detail) in found.items() if verdict == "FAIL"]
    if failed:
        raise AssertionError(f"{testbench}: {len(failed)} of {len(cases)} cases failed; " + "; ".join(failed))


def simulate(model, tmp_path):
    return run_testbench(CASES / "late_wake_tb.v", [model], tmp_path)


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


@pytest.mark.parametrize("testbench", list(TESTBENCHES))
def test_committed_models_are_x_true(tmp_path, testbench):
    judge(testbench, run_testbench(CASES / testbench, MODELS, tmp_path), TESTBENCHES[testbench])


def test_committed_models_are_the_generated_ones(tmp_path):
    assert main(["--lib", str(TYPICAL), "--out", str(tmp_path)]) == 0
    for model in MODELS:
        print(f"test_verilog: comparing {model.relative_to(ROOT)} with the generator's output")
        assert (tmp_path / model.parent.name / model.name).read_text() == model.read_text(), \
            f"{model} differs from python3 -m anquo.verilog; regenerate it"


def test_the_generator_writes_under_build_by_default():
    assert parse_arguments([]).out == ROOT / "build" / "cells"


def optimistic_capture(data, store):
    return ["  always @(negedge gck)", f"    {store} <= {data};"]


@pytest.mark.parametrize("testbench", list(TESTBENCHES))
def test_the_optimistic_model_fails_the_x_cases(tmp_path, monkeypatch, testbench):
    monkeypatch.setattr(verilog, "capture_lines", optimistic_capture)
    assert main(["--lib", str(TYPICAL), "--out", str(tmp_path)]) == 0
    models = [tmp_path / model.parent.name / model.name for model in MODELS]
    cases = TESTBENCHES[testbench]
    found = verdicts(testbench, run_testbench(CASES / testbench, models, tmp_path), cases)
    failed = {case for case, (_, verdict, _) in found.items() if verdict == "FAIL"}

    # expected failures
    if testbench == "power_up_tb.v":
        # Icarus fires negedge at time zero for a gated clock that starts low, and for a CLK
        # assigned low, but not for a bare CLK set low in its declaration.
        expected = {case for case in cases if "no_capture" in case and not case.startswith("tgff_declared")}
    else:
        expected = {case for case in cases if case.endswith("goes_x") and not case.startswith("d_x")}
    assert set(found) == set(cases)
    assert failed == expected


def test_a_model_without_the_initial_sample_misses_a_start_high(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    models = []
    for model in MODELS:
        text, count = re.subn(r"^  initial gck_before = gck;\n", "", model.read_text(), flags=re.MULTILINE)
        assert count == 1, f"{model} no longer has the initial sample that this test removes"
        models.append(folder / model.name)
        models[-1].write_text(text)
    found = verdicts("power_up_tb.v", run_testbench(CASES / "power_up_tb.v", models, tmp_path), TESTBENCHES["power_up_tb.v"])
    failed = {case for case, (_, verdict, _) in found.items() if verdict == "FAIL"}
    assert failed == {"gdff_declared_high_first_fall_takes_d", "tgff_declared_high_first_fall_takes_d"}


CASE_NAMES = ["clk_1_to_x_d1_q0_goes_x", "clk_1_to_x_d0_q1_goes_x"]


def test_judge_passes_every_case_in_either_order():
    judge("tb.v", "PASS clk_1_to_x_d1_q0_goes_x\nnote\nPASS clk_1_to_x_d0_q1_goes_x\n", CASE_NAMES)
    judge("tb.v", "PASS clk_1_to_x_d0_q1_goes_x\nPASS clk_1_to_x_d1_q0_goes_x\n", CASE_NAMES)


@pytest.mark.parametrize("output, words", [
    ("PASS clk_1_to_x_d1_q0_goes_x\n", "tb.v: no PASS or FAIL line for clk_1_to_x_d0_q1_goes_x"),
    ("", "tb.v: no PASS or FAIL line for clk_1_to_x_d1_q0_goes_x, clk_1_to_x_d0_q1_goes_x"),
    ("PASS clk_1_to_x_d1_q0_goes_x\nFAIL clk_1_to_x_d0_q1_goes_x: Q is 0, expected x\n",
     "tb.v: 1 of 2 cases failed; output line 2: clk_1_to_x_d0_q1_goes_x: Q is 0, expected x"),
    ("FAIL clk_1_to_x_d1_q0_goes_x: Q is 1, expected x\nPASS clk_1_to_x_d0_q1_goes_x\n",
     "tb.v: 1 of 2 cases failed; output line 1: clk_1_to_x_d1_q0_goes_x"),
    ("PASS clk_1_to_x_d1_q0_goes_x\nPASSED clk_1_to_x_d0_q1_goes_x\n", "tb.v: output line 2 is not a PASS or FAIL line"),
    ("PASS: clk_1_to_x_d1_q0_goes_x\n", "tb.v: output line 1 is not a PASS or FAIL line"),
    ("PASS clk_1_to_x_d1_q0_goes_x\nPASS clk_1_to_x_d1_q0_goes_x\n", "tb.v: output line 2 gives clk_1_to_x_d1_q0_goes_x a second time"),
    ("PASS clk_1_to_x_d1_q0_goes_x\nPASS clk_x_to_0_goes_x\n", "tb.v: output line 2 gives the unknown case clk_x_to_0_goes_x"),
])
def test_judge_refuses_a_missing_failed_or_garbled_line(output, words):
    with pytest.raises(AssertionError, match=re.escape(words)):
        judge("tb.v", output, CASE_NAMES)


def test_a_testbench_without_its_models_fails_to_compile(tmp_path):
    with pytest.raises(AssertionError, match=r"gdff_x_tb\.v: iverilog exited with status \d+: .*gdff_x_tb\.v:\d+"):
        run_testbench(CASES / "gdff_x_tb.v", [], tmp_path)


def test_a_missing_model_or_testbench_fails(tmp_path):
    with pytest.raises(AssertionError, match=re.escape(f"{tmp_path / 'missing.v'}: not found")):
        run_testbench(CASES / "gdff_x_tb.v", [tmp_path / "missing.v"], tmp_path)
    with pytest.raises(AssertionError, match=re.escape(f"{tmp_path / 'missing_tb.v'}: not found")):
        run_testbench(tmp_path / "missing_tb.v", MODELS, tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="gdff_x_tb.v: iverilog is not on PATH"):
        run_testbench(CASES / "gdff_x_tb.v", MODELS, tmp_path)
