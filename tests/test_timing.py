"""Tests of the block timing step"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from anquo import timing

PERIOD = 2.5

HEAD = """summary: clock core_clock period {period}
worst slack max 0.0154
worst slack min 0.1118
summary: 2 gated instances
section: sleep checks
min_delay/hold group core_clock

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
first/SLEEP (ANQ_GDFF_1)    0.1990    0.6318    0.4329 (MET)
second/SLEEP (ANQ_GDFF_1)    0.2023    0.6361    0.4338 (MET)

max_delay/setup group core_clock

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
first/SLEEP (ANQ_GDFF_1)    1.7767    0.8022    0.9746 (MET)
second/SLEEP (ANQ_GDFF_1)    1.7768    0.8022    0.9750 (MET)

section: sleep arrivals
"""

GATED = """gated: {name}
Startpoint: {name}_latch (positive level-sensitive latch clocked by core_clock)
Endpoint: {name} (falling edge-triggered flip-flop)
Path Group: unconstrained
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.3460 ^ {name}_latch/GATE (sg13g2_dlhq_1)
   0.4449    0.7909 v {name}_latch/Q (sg13g2_dlhq_1)
   0.0029    {sleep:.4f} v {name}/SLEEP (ANQ_GDFF_1)
             {sleep:.4f}   data arrival time
-------------------------------------------------------------
(Path is unconstrained)


clock arrival:
(core_clock ^) r 0.3525:0.3525 f ---:---
(core_clock v) r ---:--- f {fall:.4f}:{fall:.4f}
"""

TAIL = """section: paths
section: end
"""


def report(first_sleep, second_sleep, fall=1.5410, period=PERIOD):
    return (HEAD.format(period=period) + GATED.format(name="first", sleep=first_sleep, fall=fall)
            + GATED.format(name="second", sleep=second_sleep, fall=fall) + TAIL)


def margins(text, setup_ns):
    parsed = timing.parse_report(text)
    return timing.judge(parsed, setup_ns)


def test_parses_the_figures():
    parsed = timing.parse_report(report(0.7938, 0.8000))
    assert parsed.period == 2.5 and parsed.gated == 2
    assert parsed.setup_slack == 0.0154 and parsed.hold_slack == 0.1118
    assert parsed.sleep_hold == {"first": 0.4329, "second": 0.4338}
    assert [arrival.sleep_fall for arrival in parsed.arrivals] == [0.7938, 0.8000]


def test_sleep_fall_just_inside_and_just_outside_the_limit():
    # 1.5410 ns CLK fall less a 0.1 ns setup leaves 1.4410 ns for the SLEEP fall
    assert margins(report(1.4400, 0.8), 0.1)[0]
    passed, _, failed = margins(report(1.4420, 0.8), 0.1)
    assert not passed
    assert failed == ["first: SLEEP falls 0.0010 ns too late for its CLK fall"]


@pytest.mark.parametrize("late", ["first", "second"])
def test_the_late_instance_fails_in_either_order(late):
    sleeps = (1.5500, 0.8000) if late == "first" else (0.8000, 1.5500)
    passed, lines, failed = margins(report(*sleeps), -0.08)
    assert not passed
    assert failed == [f"{late}: SLEEP falls 0.0090 ns too late for its CLK fall"]
    assert lines[-1].startswith("SLEEP fall before CLK fall -0.0090 ns at " + late)


def test_a_negative_setup_counts_as_zero():
    passed, lines, _ = margins(report(1.5400, 0.8), -0.5)
    assert passed
    assert lines[-1].startswith("SLEEP fall before CLK fall 0.0010 ns")


def test_a_fall_in_the_low_phase_fails():
    # after the CLK fall and before the next rise at 2.8525 ns
    passed, _, failed = margins(report(2.0, 0.8), 0.0)
    assert not passed and failed[0].startswith("first: SLEEP falls 0.4590 ns too late")


def test_a_fall_borrowed_into_the_next_high_phase_is_judged_against_its_fall():
    # 2.5 ns later than 0.7938, so inside the next cycle's high phase
    assert margins(report(3.2938, 0.8), 0.0)[0]


def test_a_negative_slack_fails():
    text = report(0.8, 0.8).replace("worst slack min 0.1118", "worst slack min -0.0002")
    passed, lines, _ = margins(text, 0.0)
    assert not passed and "hold slack -0.0002 ns at all paths (VIOLATED)" in lines


def test_missing_sleep_checks_fail():
    text = report(0.8, 0.8).replace("second/SLEEP (ANQ_GDFF_1)    1.7768    0.8022    0.9750 (MET)\n", "")
    with pytest.raises(timing.TimingError, match="SLEEP checks are missing"):
        timing.parse_report(text)


def test_a_line_that_does_not_parse_fails():
    text = report(0.8, 0.8).replace("(core_clock ^) r 0.3525:0.3525", "(core_clock ^) rise 0.3525")
    with pytest.raises(timing.TimingError, match="not understood"):
        timing.parse_report(text)


def test_a_missing_section_fails():
    with pytest.raises(timing.TimingError, match="no section 'end'"):
        timing.parse_report(report(0.8, 0.8).replace("section: end\n", ""))


def test_no_path_to_sleep_fails():
    text = report(0.8, 0.8)
    start = text.index("Startpoint: second_latch")
    end = text.index("clock arrival:", start)
    with pytest.raises(timing.TimingError, match="no path"):
        timing.parse_report(text[:start] + "No paths found.\n\n" + text[end:])


def test_an_instance_missing_from_the_arrivals_fails():
    text = report(0.8, 0.8)
    with pytest.raises(timing.TimingError, match="1 instances for 2"):
        timing.parse_report(text[:text.index("gated: second")] + TAIL)


def test_reads_the_setup_of_case_s1(tmp_path):
    path = tmp_path / "sleep_timing.csv"
    path.write_text("# made by a test\ncorner,figure,criterion,in_liberty,sleep_slew_ns,clock_slew_ns,limit_ns\n"
                    f"tt,{timing.S1_FIGURE},x,,0.0186,0.0186,0.0123\n"
                    f"ss,{timing.S1_FIGURE},x,,0.0186,0.0186,-0.0840\n")
    assert timing.read_setup(path, "tt") == 0.0123
    assert timing.read_setup(path, "ss") == -0.084
    with pytest.raises(timing.TimingError, match="0 rows"):
        timing.read_setup(path, "nokit")
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.read_setup(tmp_path / "missing.csv", "tt")


def test_search_finds_the_shortest_passing_period():
    found = timing.search(lambda period: period >= 1.2345, low=1.0, high=2.5, steps=12, report=lambda *a, **k: None)
    assert 1.2345 <= found < 1.2345 + 1.5 / 2 ** 12


def test_search_refuses_a_bracket_that_does_not_hold_the_limit():
    quiet = dict(report=lambda *a, **k: None)
    with pytest.raises(timing.TimingError, match="longest period"):
        timing.search(lambda period: False, **quiet)
    with pytest.raises(timing.TimingError, match="shortest period"):
        timing.search(lambda period: True, **quiet)


def test_the_period_is_that_of_the_clock_at_the_gated_instances():
    # A virtual clock of the port delays, listed before or after the clock of CLK
    for order in ("before", "after"):
        text = report(0.8, 0.8)
        line = f"summary: clock core_clock period {PERIOD}\n"
        virtual = "summary: clock ports period 5.000000\n"
        text = text.replace(line, virtual + line if order == "before" else line + virtual)
        parsed = timing.parse_report(text)
        assert parsed.clock == "core_clock" and parsed.period == PERIOD


def test_two_clocks_at_one_clock_pin_fail_naming_them():
    text = report(0.8, 0.8).replace("(core_clock v) r ---:--- f 1.5410:1.5410\n",
                                    "(core_clock v) r ---:--- f 1.5410:1.5410\n(fast ^) r 0.3525:0.3525 f ---:---\n",
                                    1)
    with pytest.raises(timing.TimingError, match=r"first: clocks core_clock, fast reach its CLK"):
        timing.parse_report(text)


def test_gated_instances_on_two_clocks_fail_naming_both():
    text = report(0.8, 0.8)
    second = text.index("gated: second")
    text = text[:second] + text[second:].replace("(core_clock ", "(other_clock ")
    text = text.replace("summary: 2 gated", "summary: clock other_clock period 3.000000\nsummary: 2 gated")
    with pytest.raises(timing.TimingError, match=r"clocks core_clock \(at first\), other_clock \(at second\) reach"):
        timing.parse_report(text)


def test_a_garbled_clock_line_fails():
    text = report(0.8, 0.8).replace(f"clock core_clock period {PERIOD}", "clock core_clock period fast")
    with pytest.raises(timing.TimingError, match="clock line not understood: summary: clock core_clock period fast"):
        timing.parse_report(text)


def test_a_report_without_a_clock_fails():
    text = report(0.8, 0.8).replace(f"summary: clock core_clock period {PERIOD}\n", "")
    with pytest.raises(timing.TimingError, match="names no clock"):
        timing.parse_report(text)


def test_a_block_without_gated_instances_fails():
    text = HEAD.format(period=PERIOD).split("section:")[0].replace("2 gated", "0 gated")
    text += "section: sleep checks\nsection: sleep arrivals\n" + TAIL
    with pytest.raises(timing.TimingError, match="no gated instance"):
        timing.parse_report(text)


@pytest.mark.parametrize("offset", [0.9e-5, -0.9e-5])
def test_a_searched_period_within_its_rounding_passes(offset):
    parsed = timing.parse_report(report(0.8, 0.8, period=1.25 + offset))
    timing.check_searched(parsed, 1.25, "constraint.sdc")


@pytest.mark.parametrize("offset", [1.1e-5, -1.1e-5])
def test_a_period_just_past_the_searched_one_fails(offset):
    parsed = timing.parse_report(report(0.8, 0.8, period=1.25 + offset))
    with pytest.raises(timing.TimingError, match="not at the searched 1.250000 ns; constraint.sdc must take"):
        timing.check_searched(parsed, 1.25, "constraint.sdc")


def test_liberty_files_at_one_voltage_written_apart_are_one_corner(tmp_path):
    written = []
    for name, volts in (("first", "1.2"), ("second", "1.20")):
        written.append(tmp_path / f"{name}.lib")
        written[-1].write_text(f"library ({name}) {{\n  nom_voltage : {volts};\n  cell ({name}_cell) {{\n  }}\n}}\n")
    assert timing.one_corner([timing.read_liberty(path) for path in written]) == 1.2


# Blocks on the command line

CASES = Path(__file__).parent / "cases" / "gated_register"
KIT = timing.flow_home() / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "tt": [KIT / "sg13g2_stdcell_typ_1p20V_25C.lib", timing.ROOT / "lib" / "anquo_tt_1p20V_25C.lib"],
    "ss": [KIT / "sg13g2_stdcell_slow_1p08V_125C.lib", timing.ROOT / "lib" / "anquo_ss_1p08V_125C.lib"],
}


def options(netlist="gated_register.v", corner="tt", libraries=None, sdc=None):
    found = ["--corner", corner, "--netlist", str(CASES / netlist), "--top", "gated_register",
             "--sdc", str(sdc or CASES / "constraint.sdc")]
    for path in libraries or CORNERS[corner]:
        found += ["--liberty", str(path)]
    return found


def run(capsys, arguments):
    print(f"timing: running {' '.join(arguments)}", flush=True)
    result = timing.main(arguments)
    output = capsys.readouterr()
    with capsys.disabled():
        print(output.out + output.err, end="", flush=True)
    return result, output.out, output.err


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_gated_register_passes(capsys, tmp_path, corner):
    out = tmp_path / "new" / "reports"
    result, text, _ = run(capsys, options(corner=corner) + ["--out", str(out)])
    assert result == 0
    assert "timing: no SPEF given, so the block is timed without parasitics" in text
    assert f"timing: {corner} at 2.5 ns on clock clk, 4 gated instances" in text
    assert files(out) == [f"timing_{corner}.rpt", f"timing_{corner}.tcl", f"timing_{corner}.txt"]
    assert "SLEEP fall before CLK fall" in (out / f"timing_{corner}.txt").read_text()


def test_a_late_sleep_fails_naming_the_instance_and_keeps_its_report(capsys, tmp_path):
    result, _, error = run(capsys, options("late_sleep.v") + ["--out", str(tmp_path / "out")])
    assert result == 1
    late = [line for line in error.splitlines() if "too late" in line]
    assert len(late) == 1 and late[0].startswith("timing: bit2: SLEEP falls ")
    assert files(tmp_path / "out") == ["timing_tt.rpt", "timing_tt.tcl", "timing_tt.txt"]


def test_a_virtual_clock_of_the_ports_is_not_the_period(capsys, tmp_path):
    sdc = tmp_path / "virtual.sdc"
    text = (CASES / "constraint.sdc").read_text().replace("-clock clk", "-clock ports")
    sdc.write_text(text.replace("# Time the ports", "create_clock -name ports -period 5.0\n\n# Time the ports"))
    # Paths from the ports cross the two clocks and may fail, which does not stop the run
    _, text, _ = run(capsys, options(sdc=sdc) + ["--out", str(tmp_path / "out")])
    assert "timing: tt at 2.5 ns on clock clk, 4 gated instances" in text
    assert (tmp_path / "out" / "timing_tt.txt").is_file()


def test_two_clocks_on_clk_fail_naming_them_and_leave_no_file(capsys, tmp_path):
    sdc = tmp_path / "two_clocks.sdc"
    sdc.write_text((CASES / "constraint.sdc").read_text()
                   + "create_clock -name fast -period 2.0 -add [get_ports CLK]\n")
    result, _, error = run(capsys, options(sdc=sdc) + ["--out", str(tmp_path / "out")])
    assert result == 1 and "clocks clk, fast reach its CLK; the arrival check takes one clock" in error
    assert not (tmp_path / "out").exists()


def test_the_search_finds_the_highest_frequency(capsys, tmp_path):
    result, text, _ = run(capsys, options() + ["--search", "--out", str(tmp_path)])
    assert result == 0
    summary = (tmp_path / "fmax_tt.txt").read_text()
    assert summary.startswith("timing: highest frequency at tt ") and "12 OpenSTA runs" in summary
    megahertz = float(summary.split()[5])
    assert 1000 / timing.SEARCH_HIGH_NS < megahertz < 1000 / timing.SEARCH_LOW_NS
    assert len(list((tmp_path / "timing").glob("search_tt_*.rpt"))) == 12


def test_a_search_on_an_sdc_that_ignores_the_searched_period_fails(capsys, tmp_path):
    sdc = tmp_path / "fixed.sdc"
    text = (CASES / "constraint.sdc").read_text()
    start, end = text.index("if {[info exists search_period]}"), text.index("# clock at 400 MHz")
    sdc.write_text(text[:start] + text[end:])
    result, _, error = run(capsys, options(sdc=sdc) + ["--search", "--out", str(tmp_path / "out")])
    assert result == 1
    assert f"not at the searched 1.000000 ns; {sdc} must take its period from search_period" in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("option, missing, what", [
    ("--netlist", "missing.v", "netlist"),
    ("--sdc", "missing.sdc", "SDC"),
    ("--spef", "missing.spef", "SPEF"),
    ("--liberty", "missing.lib", "Liberty"),
])
def test_a_missing_input_fails_naming_it_and_leaves_no_folder(capsys, tmp_path, option, missing, what):
    arguments = options()
    path = tmp_path / missing
    if option in arguments:
        arguments[arguments.index(option) + 1] = str(path)
    else:
        arguments += [option, str(path)]
    out = tmp_path / "absent" / "out"
    result, text, error = run(capsys, arguments + ["--out", str(out)])
    assert result == 1 and f"timing: {path}: the {what} file is not found" in error
    assert "OpenSTA at" not in text and files(tmp_path) == []


def test_a_missing_block_folder_is_not_created(capsys, tmp_path):
    result, _, error = run(capsys, ["--block", str(tmp_path / "noblock")])
    assert result == 1 and f"timing: {tmp_path / 'noblock' / '6_final.v'}: the netlist file is not found" in error
    assert files(tmp_path) == []


def test_the_demo_block_is_the_default(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "BLOCK", tmp_path / "block")
    result, _, error = run(capsys, ["--corner", "tt"])
    assert result == 1 and f"timing: {tmp_path / 'block' / '6_final.v'}: the netlist file is not found" in error
    assert files(tmp_path) == []


def test_a_top_module_absent_from_the_netlist_fails(capsys, tmp_path):
    arguments = options()
    arguments[arguments.index("--top") + 1] = "demo"
    result, _, error = run(capsys, arguments + ["--out", str(tmp_path / "out")])
    assert result == 1
    assert (f"timing: {CASES / 'gated_register.v'}: no module demo (it defines gated_register);"
            " give the top with --top") in error
    assert files(tmp_path) == []


def test_a_failing_opensta_shows_its_log_and_leaves_no_file(capsys, tmp_path):
    sdc = tmp_path / "garbled.sdc"
    sdc.write_text((CASES / "constraint.sdc").read_text().replace("create_clock -name", "create_clock -nonsense -name"))
    result, _, error = run(capsys, options(sdc=sdc) + ["--out", str(tmp_path / "out")])
    assert result == 1 and "timing: sta exited with 1; the end of its log:" in error
    assert "garbled.sdc line 14, create_clock -nonsense is not a known keyword or flag" in error
    assert "OpenSTA 3" not in error and files(tmp_path) == ["garbled.sdc"]


@pytest.mark.parametrize("libraries, words", [
    (CORNERS["tt"] + CORNERS["ss"][1:], "cell ANQ_GDFF_1 is defined in {tt}:61 and in {ss}:61"),
    (CORNERS["ss"][1:] + CORNERS["tt"], "cell ANQ_GDFF_1 is defined in {ss}:61 and in {tt}:61"),
    (CORNERS["tt"][:1] + CORNERS["ss"][1:], "{kit} is at 1.2 V and {ss} at 1.08 V"),
])
def test_liberty_files_of_two_corners_are_refused(capsys, tmp_path, libraries, words):
    result, _, error = run(capsys, options(libraries=libraries) + ["--out", str(tmp_path / "out")])
    names = dict(tt=CORNERS["tt"][1], ss=CORNERS["ss"][1], kit=CORNERS["tt"][0])
    assert result == 1 and words.format(**names) + "; give the Liberty files of one corner" in error
    assert files(tmp_path) == []


def test_liberty_files_of_another_corner_than_asked_are_refused(capsys, tmp_path):
    result, _, error = run(capsys, options(corner="ss", libraries=CORNERS["tt"]) + ["--out", str(tmp_path)])
    assert result == 1 and "timing: the Liberty files are at 1.2 V, but corner ss is at 1.08 V" in error


def test_the_gated_cells_are_the_cells_with_a_sleep_pin(tmp_path):
    assert timing.read_liberty(CORNERS["tt"][1]).gated == ["ANQ_GDFF_1", "ANQ_GDFF2_1"]
    assert timing.read_liberty(CORNERS["tt"][0]).gated == []
    path = tmp_path / "bank.lib"
    path.write_text('library (bank) {\n  nom_voltage : 1.2;\n  cell ("BANK_4") {\n    bus (D) {\n'
                    '      pin (D[0]) { direction : input; }\n    }\n    pin (CLK, SLEEP) { direction : input; }\n'
                    '  }\n  cell (PLAIN) {\n    pin (A) { direction : input; }\n  }\n}\n')
    found = timing.read_liberty(path)
    assert found.gated == ["BANK_4"] and found.cells == {"BANK_4": 3, "PLAIN": 9} and found.voltage == (1.2, 2)


@pytest.mark.parametrize("text, words", [
    ("library (open) {\n  cell (X) {\n", "2 groups are not closed at the end of the file"),
    ("library (shut) {\n}\n}\n", "garbled.lib:3: '}' without its group"),
    ("library (twice) {\n  cell (X) {\n  }\n  cell (X) {\n  }\n}\n",
     "garbled.lib:4: cell X is defined twice in this file, first at line 2"),
    ("library (bad) {\n  nom_voltage : high;\n}\n", "garbled.lib:2 nom_voltage: 'high' is not a number"),
    ("module gated_register;\nendmodule\n", "no library group, so this is not a Liberty file"),
])
def test_a_garbled_liberty_fails_naming_the_file(tmp_path, text, words):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(timing.TimingError) as error:
        timing.read_liberty(path)
    print(f"timing: {error.value}")
    assert str(error.value).startswith(str(path)) and words in str(error.value)


def test_the_module_runs_from_the_command_line(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(timing.flow_home()))
    command = [sys.executable, "-m", "anquo.timing", *options("late_sleep.v"), "--out", str(tmp_path)]
    done = subprocess.run(command, cwd=timing.ROOT, capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr, end="")
    assert done.returncode == 1 and "timing: bit2: SLEEP falls " in done.stderr
