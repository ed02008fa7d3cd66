"""Verilog model tests"""

import copy
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from anquo import verilog
from anquo.characterise import library_group, liberty_text
from anquo.library import CELLS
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
    assert delays[("Q", "CLK")][0] == pytest.approx(clock.get_groups("cell_rise")[0].get_array("values")[1][1])
    setup = next(t for t in pins["D"].get_groups("timing") if str(t["timing_type"]) == "setup_falling")
    rise = setup.get_groups("rise_constraint")[0].get_array("values")[1][1]
    fall = setup.get_groups("fall_constraint")[0].get_array("values")[1][1]
    assert limits[("D", "setup_falling")] == pytest.approx(max(rise, fall))
    text = model_text("ANQ_GDFF_1", delays, limits, "synthetic.lib")
    assert f"$setup(D, negedge CLK, {limits[('D', 'setup_falling')]:.4f});" in text
    assert "(negedge SLEEP => (Q +: D))" in text

    # SLEEP checks from the SLEEP pin's tables
    sleep = {str(t["timing_type"]): t for t in pins["SLEEP"].get_groups("timing")}
    wake = sleep["hold_rising"].get_groups("fall_constraint")[0].get_array("values")[1][1]
    assert limits[("SLEEP", "hold_rising")] == pytest.approx(wake)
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


BANKS = ("ANQ_GDFF2_1", "ANQ_GDFF4_1")
BANK_STEPS = ["stores_0101", "stores_1010", "stores_0011", "stores_1100",
              "asleep_holds_0110_against_1001", "awake_again_stores_1001",
              "asleep_holds_1001_against_0110", "awake_again_stores_0110",
              "sleep_x_q0101_d0011_goes_0xx1", "sleep_x_q1010_d1100_goes_1xx0",
              "clk_fall_after_x_stores_0110"]
BANK_TESTBENCHES = {
    "bank_tb.v": [f"{bank}_{step}" for bank in ("gdff2", "gdff4") for step in BANK_STEPS],
    "bank_power_up_tb.v": [
        f"{bank}_{start}_{step}"
        for bank in ("gdff2", "gdff4")
        for start, steps in (("declared_low", ("no_capture_at_time_zero", "no_capture_at_rise", "first_fall_takes_d")),
                             ("assigned_low", ("no_capture_at_time_zero", "no_capture_at_rise", "first_fall_takes_d")),
                             ("declared_high", ("first_fall_takes_d",)),
                             ("assigned_high", ("first_fall_takes_d",)))
        for step in steps
    ],
}
SLEEP_REPORT = re.compile(r"^(ANQ_\w+) \S+: SLEEP changed to (\S+) while CLK is low", re.MULTILINE)


def raise_tables(pin, offset):
    for timing in pin.get_groups("timing"):
        for table in timing.groups:
            if table.get("values") is not None:
                table.set_array("values", table.get_array("values") + offset)


def bank_cell(template, cell, offsets):
    """A bank made from the synthetic ANQ_GDFF_1, each bit's tables raised by its own offset"""
    pins = {str(pin.args[0]).strip('"'): pin for pin in template.get_groups("pin")}
    bank = copy.deepcopy(template)
    bank.args = [cell]
    bank.groups = [group for group in bank.groups if group.group_name not in ("ff", "pin")]
    bits = dict(CELLS[cell]["bits"])

    # Add one flip-flop a bit
    for data, output in bits.items():
        bank.groups.append(Group("ff", [f"I{output}", f"IQN{output[1:]}"], attributes=[
            Attribute("clocked_on", EscapedString(CELLS[cell]["clocked_on"])),
            Attribute("next_state", EscapedString(data))]))

    # Copy D and Q for every bit
    for pin in CELLS[cell]["inputs"]:
        group = copy.deepcopy(pins["D" if pin in bits else pin])
        group.args = [pin]
        if pin in bits:
            raise_tables(group, offsets[pin])
        bank.groups.append(group)
    for data, output in bits.items():
        group = copy.deepcopy(pins["Q"])
        group.args = [output]
        group["function"] = EscapedString(f"I{output}")
        raise_tables(group, offsets[data])
        bank.groups.append(group)
    return bank


def bank_library(descending=False, rise_first=False):
    """The synthetic typical Liberty with both banks, their bits' values rising or falling with
    the bit number"""
    library = library_group("tt", synthetic_figures(rise_first))
    template = find_cell(library, "ANQ_GDFF_1")

    # Replace any bank that the synthetic figures already hold, so that every bit's values differ
    library.groups = [group for group in library.groups
                      if not (group.group_name == "cell" and str(group.args[0]).strip('"') in BANKS)]
    for cell in BANKS:
        inputs = [data for data, _ in CELLS[cell]["bits"]]
        steps = range(len(inputs), 0, -1) if descending else range(1, len(inputs) + 1)
        library.groups.append(bank_cell(template, cell, {data: 0.01 * step for data, step in zip(inputs, steps)}))
    return library


def write_bank_models(library, folder):
    path = folder / "banks.lib"
    path.write_text(str(library) + "\n")
    print(f"test_verilog: writing the bank models from {path.name}")
    assert main(["--lib", str(path), "--out", str(folder / "models"), *BANKS]) == 0
    return [folder / "models" / cell / f"{cell}.v" for cell in BANKS]


def liberty_entry(cell_group, pin, related_or_kind, table):
    pins = {str(group.args[0]).strip('"'): group for group in cell_group.get_groups("pin")}
    for timing in pins[pin].get_groups("timing"):
        if related_or_kind in (str(timing["related_pin"]).strip('"'), str(timing["timing_type"])):
            return float(timing.get_groups(table)[0].get_array("values")[1][1])
    raise AssertionError(f"{pin} has no timing group {related_or_kind}")


@pytest.mark.parametrize("rise_first", [True, False])
@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("cell", BANKS)
def test_each_bit_gets_its_own_liberty_entries(cell, descending, rise_first):
    library = parse_liberty(str(bank_library(descending, rise_first)))
    group = find_cell(library, cell)
    delays, limits = specify_values(group, cell)
    text = model_text(cell, delays, limits, "banks.lib")
    print(f"test_verilog: {cell}, bit values {'falling' if descending else 'rising'} with the bit number")
    seen = set()
    for data, output in CELLS[cell]["bits"]:
        for clock in ("CLK", "SLEEP"):
            rise = liberty_entry(group, output, clock, "cell_rise")
            fall = liberty_entry(group, output, clock, "cell_fall")
            assert delays[(output, clock)] == pytest.approx((rise, fall))
            assert f"    (negedge {clock} => ({output} +: {data})) = ({rise:.4f}, {fall:.4f});" in text
            seen.add((clock, round(rise, 4)))
        setup = max(liberty_entry(group, data, "setup_falling", "rise_constraint"),
                    liberty_entry(group, data, "setup_falling", "fall_constraint"))
        hold = max(liberty_entry(group, data, "hold_falling", "rise_constraint"),
                   liberty_entry(group, data, "hold_falling", "fall_constraint"))
        assert f"    $setup({data}, negedge CLK, {setup:.4f});" in text
        assert f"    $hold(negedge CLK, {data}, {hold:.4f});" in text

    # Every bit's arcs differ, so a bit that took another's entry would show
    assert len(seen) == 2 * len(CELLS[cell]["bits"]), seen
    setup = liberty_entry(group, "SLEEP", "setup_falling", "rise_constraint")
    hold = liberty_entry(group, "SLEEP", "hold_falling", "rise_constraint")
    wake = liberty_entry(group, "SLEEP", "hold_rising", "fall_constraint")
    assert f"    $setuphold(negedge CLK, posedge SLEEP, {setup:.4f}, {hold:.4f});" in text
    assert f"    $hold(posedge CLK, negedge SLEEP, {wake:.4f});" in text


def specify_lines(text):
    start, end = text.index("  specify\n"), text.index("  endspecify\n")
    return [line.strip() for line in text[start:end].splitlines()[1:]]


@pytest.mark.parametrize("cell", BANKS)
def test_the_bank_model_is_one_module_naming_every_bit(tmp_path, cell):
    model = write_bank_models(bank_library(), tmp_path)[BANKS.index(cell)]
    text = model.read_text()
    bits = CELLS[cell]["bits"]
    outputs = [output for _, output in bits]
    assert f"module {cell} ({', '.join([*CELLS[cell]['inputs'], *outputs])});\n" in text
    assert len(re.findall(r"^module ", text, re.MULTILINE)) == 1
    assert not re.search(r"^\s*ANQ_\w+\s+\w+\s*\(", text, re.MULTILINE), f"{model} instantiates a cell"
    assert text.count("always @(SLEEP)") == 1
    assert text.count("$display(") == 1

    # One capture and one output buffer a bit
    for data, output in bits:
        assert text.count(f"      I{output} <= {data};\n") == 1
        assert text.count(f"  buf ({output}, I{output});\n") == 1

    # Two paths and two checks a bit, and the SLEEP checks once
    lines = specify_lines(text)
    for data, output in bits:
        mine = [line for line in lines if re.search(rf"\b({data}|{output})\b", line)]
        assert [line.split(" = ")[0] if " = " in line else line.split(",")[0] for line in mine] == [
            f"(negedge CLK => ({output} +: {data}))", f"(negedge SLEEP => ({output} +: {data}))",
            f"$setup({data}", f"$hold(negedge CLK"]
    sleep = [line for line in lines if "SLEEP," in line]
    assert [line.split(",")[:2] for line in sleep] == [["$setuphold(negedge CLK", " posedge SLEEP"],
                                                      ["$hold(posedge CLK", " negedge SLEEP"]]
    assert len(lines) == 4 * len(bits) + 2


@pytest.mark.parametrize("testbench", list(BANK_TESTBENCHES))
def test_the_bank_models_store_hold_and_are_x_true(tmp_path, testbench):
    models = write_bank_models(bank_library(), tmp_path)
    judge(testbench, run_testbench(CASES / testbench, models, tmp_path), BANK_TESTBENCHES[testbench])


def test_each_bank_reports_a_wake_while_clk_is_low_once(tmp_path):
    output = run_testbench(CASES / "bank_tb.v", write_bank_models(bank_library(), tmp_path), tmp_path)
    reports = SLEEP_REPORT.findall(output)
    assert sorted(reports) == [("ANQ_GDFF2_1", "0"), ("ANQ_GDFF4_1", "0")], reports


def failed_cases(testbench, models, folder):
    cases = BANK_TESTBENCHES[testbench]
    found = verdicts(testbench, run_testbench(CASES / testbench, models, folder), cases)
    assert set(found) == set(cases)
    return {case for case, (_, verdict, _) in found.items() if verdict == "FAIL"}


@pytest.mark.parametrize("testbench", list(BANK_TESTBENCHES))
def test_the_optimistic_bank_model_fails_the_x_cases(tmp_path, monkeypatch, testbench):
    monkeypatch.setattr(verilog, "capture_lines", optimistic_capture)
    failed = failed_cases(testbench, write_bank_models(bank_library(), tmp_path), tmp_path)
    cases = BANK_TESTBENCHES[testbench]

    # Icarus fires negedge at time zero for a gated clock that starts low, and the capture after
    # X fails too because it finds no X stored before its edge.
    if testbench == "bank_power_up_tb.v":
        expected = {case for case in cases if "no_capture" in case}
    else:
        expected = {case for case in cases if "_goes_" in case or "_after_x_" in case}
    assert failed == expected


def test_a_bank_model_with_crossed_bits_fails_the_stores(tmp_path):
    models = write_bank_models(bank_library(), tmp_path)
    text = models[1].read_text()
    assert text.count("      IQ1 <= D1;\n") == 1, f"{models[1]} no longer has the capture that this test crosses"
    models[1].write_text(text.replace("      IQ1 <= D1;\n", "      IQ1 <= D2;\n"))
    failed = failed_cases("bank_tb.v", models, tmp_path)
    assert {f"gdff4_{step}" for step in BANK_STEPS if step.startswith("stores_")} <= failed
    assert not {case for case in failed if case.startswith("gdff2_")}


def test_a_bank_model_without_gating_fails_the_asleep_cases(tmp_path):
    models = write_bank_models(bank_library(), tmp_path)
    for model in models:
        text = model.read_text()
        assert text.count("  wire gck = CLK | SLEEP;\n") == 1, f"{model} no longer has the gated clock that this test removes"
        model.write_text(text.replace("  wire gck = CLK | SLEEP;\n", "  wire gck = CLK;\n"))
    failed = failed_cases("bank_tb.v", models, tmp_path)
    assert {f"{bank}_{step}" for bank in ("gdff2", "gdff4") for step in BANK_STEPS if step.startswith("asleep_")} <= failed


def pin_group(library, cell, pin):
    return next(group for group in find_cell(library, cell).get_groups("pin") if group.args[0] == pin)


def drop_timing(library, cell, pin, words):
    group = pin_group(library, cell, pin)
    kept = [timing for timing in group.groups
            if timing.group_name != "timing" or words not in (str(timing["related_pin"]).strip('"'), str(timing["timing_type"]))]
    assert len(kept) == len(group.groups) - 1
    group.groups = kept


def drop_pin(library, cell, pin):
    group = find_cell(library, cell)
    group.groups = [child for child in group.groups if not (child.group_name == "pin" and child.args[0] == pin)]


def cross_state(library, cell, pin):
    for ff in find_cell(library, cell).get_groups("ff"):
        if ff.args[0] == f"I{pin}":
            ff["next_state"] = EscapedString("D0")


def double_timing(library, cell, pin, words):
    group = pin_group(library, cell, pin)
    timing = next(timing for timing in group.get_groups("timing")
                  if words in (str(timing["related_pin"]).strip('"'), str(timing["timing_type"])))
    group.groups.append(copy.deepcopy(timing))


def drop_related_pin(library, cell, pin):
    timing = pin_group(library, cell, pin).get_groups("timing")[0]
    timing.attributes = [attribute for attribute in timing.attributes if attribute.name != "related_pin"]


def clock_state(library, cell, pin):
    for ff in find_cell(library, cell).get_groups("ff"):
        if ff.args[0] == f"I{pin}":
            ff["clocked_on"] = EscapedString("!CLK")


def name_no_state(library, cell, pin):
    pin_group(library, cell, pin)["function"] = EscapedString("IQ9")


def shrink_table(library, cell, pin):
    timing = pin_group(library, cell, pin).get_groups("timing")[0]
    timing.get_groups("cell_rise")[0].set_array("values", np.array([[0.1]]))


def garble_table(library, cell, pin):
    timing = pin_group(library, cell, pin).get_groups("timing")[0]
    table = timing.get_groups("rise_constraint")[0]
    table["values"] = [EscapedString("0.1, 0.2, 0.3, 0.4, 0.5"), EscapedString("0.1, fast, 0.3, 0.4, 0.5")]


@pytest.mark.parametrize("change, cell, pin, words", [
    (drop_timing, "ANQ_GDFF2_1", ("Q1", "SLEEP"), "ANQ_GDFF2_1 has no timing from SLEEP to Q1"),
    (drop_timing, "ANQ_GDFF4_1", ("Q3", "CLK"), "ANQ_GDFF4_1 has no timing from CLK to Q3"),
    (drop_timing, "ANQ_GDFF4_1", ("D2", "hold_falling"), "ANQ_GDFF4_1 has no hold_falling of D2"),
    (drop_timing, "ANQ_GDFF2_1", ("D0", "setup_falling"), "ANQ_GDFF2_1 has no setup_falling of D0"),
    (drop_timing, "ANQ_GDFF4_1", ("SLEEP", "hold_rising"), "ANQ_GDFF4_1 has no hold_rising of SLEEP"),
    (drop_pin, "ANQ_GDFF4_1", "Q2", "ANQ_GDFF4_1 has no pin Q2"),
    (drop_pin, "ANQ_GDFF2_1", "D1", "ANQ_GDFF2_1 has no pin D1"),
    (cross_state, "ANQ_GDFF4_1", "Q3", "ANQ_GDFF4_1 ff(IQ3) for pin Q3 stores D0, not D3"),
    (double_timing, "ANQ_GDFF4_1", ("Q0", "CLK"), "ANQ_GDFF4_1 has two timing groups from CLK to Q0"),
    (double_timing, "ANQ_GDFF2_1", ("D1", "hold_falling"), "ANQ_GDFF2_1 pin D1 has two hold_falling groups"),
    (drop_related_pin, "ANQ_GDFF4_1", "Q2", "ANQ_GDFF4_1 pin Q2: a timing group has no related_pin"),
    (clock_state, "ANQ_GDFF2_1", "Q0", "ANQ_GDFF2_1 ff(IQ0) for pin Q0 is clocked on !CLK, not !CLK & !SLEEP"),
    (name_no_state, "ANQ_GDFF2_1", "Q1", "ANQ_GDFF2_1 pin Q1 has the function IQ9, which is no ff group of the cell"),
    (shrink_table, "ANQ_GDFF2_1", "Q1", "ANQ_GDFF2_1 pin Q1: the timing from CLK: the cell_rise table has no number"),
    (garble_table, "ANQ_GDFF4_1", "D3", "ANQ_GDFF4_1 pin D3: the setup_falling: the rise_constraint table has no number"),
])
def test_a_bank_liberty_missing_or_garbling_a_bits_value_fails_naming_it(tmp_path, capsys, change, cell, pin, words):
    library = bank_library()
    if isinstance(pin, tuple):
        change(library, cell, *pin)
    else:
        change(library, cell, pin)
    path = tmp_path / "partial.lib"
    path.write_text(str(library) + "\n")
    assert main(["--lib", str(path), "--out", str(tmp_path), cell]) == 1
    error = capsys.readouterr().err
    print(error)
    assert words in error


@pytest.mark.parametrize("cell", ["ANQ_GDFF_1", "ANQ_TGFF_1"])
def test_yosys_reads_and_elaborates_the_committed_model(cell):
    assert shutil.which("yosys"), "yosys is not on PATH"
    model = Path(__file__).resolve().parent.parent / "cells" / cell / f"{cell}.v"
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {model}; proc; opt"],
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "ERROR" not in done.stdout + done.stderr
