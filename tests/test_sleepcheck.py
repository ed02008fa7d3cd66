"""SLEEP launch check tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from anquo import sleepcheck
from anquo.crosscheck import kit_root
from anquo.sleepcheck import Design, SleepCheckError, check, main, read_libraries, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sleepcheck"
KIT_LIBERTY = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
LIBERTY = [KIT_LIBERTY, ROOT / "lib" / "anquo_tt_1p20V_25C.lib"]
OPTIONS = [option for path in LIBERTY for option in ("--liberty", str(path))]


@pytest.fixture(scope="module")
def library():
    return read_libraries(LIBERTY)


def faults(library, case):
    path = CASES / f"{case}.v"
    findings = check(Design(path, read_netlist(path), library))
    found = [fault for finding in findings for fault in finding.faults]
    for fault in found:
        print(f"sleepcheck: {case}: {fault}")
    return found


def test_the_two_liberty_files_are_read(library):
    print(f"sleepcheck: {len(library.cells)} cells")
    assert library.cells["ANQ_GDFF_1"].gated()
    assert not library.cells["ANQ_TGFF_1"].gated()
    assert library.cells["sg13g2_inv_1"].sense() == 1 and library.cells["sg13g2_buf_1"].sense() == 0
    assert library.cells["sg13g2_tielo"].constant("L_LO") and not library.cells["sg13g2_dlhq_1"].constant("Q")
    assert library.cells["sg13g2_dfrbpq_1"].states[0].clear == ("not", ("pin", "RESET_B"))
    assert library.cells["sg13g2_sdfbbp_1"].states[0].preset == ("not", ("pin", "SET_B"))


@pytest.mark.parametrize("case", ["passing", "tie", "hierarchy"])
def test_a_legal_block_passes(library, case):
    assert faults(library, case) == []


def test_the_command_passes_a_legal_block(capsys):
    assert main([str(CASES / "passing.v"), *OPTIONS]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert all(line.startswith("sleepcheck: ") for line in lines)
    assert any("g1 (ANQ_GDFF_1): SLEEP from 1 latch, 1 flip-flop" in line for line in lines)
    assert lines[-1] == "sleepcheck: 2 gated instances in passing, every SLEEP launched while CLK is high"


@pytest.mark.parametrize("case, words", [
    ("falling_tgff", 'flip-flop _0_ (ANQ_TGFF_1) is clocked on "!CLK"'),
    ("inverted_clock_ff", "flip-flop _2_ (sg13g2_dfrbpq_1) launches on the falling edge of CLK (clk)"),
    ("primary_input", "primary input sleep_in; from SLEEP back through _0_ (sg13g2_buf_1)"),
    ("illegal_first", 'flip-flop _2_ (ANQ_TGFF_1) is clocked on "!CLK"'),
    ("illegal_second", 'flip-flop _2_ (ANQ_TGFF_1) is clocked on "!CLK"'),
    ("inverted_gate_latch", "latch _1_ (sg13g2_dlhq_1) is transparent while CLK (clk) is low"),
    ("other_clock", "latch _0_ (sg13g2_dlhq_1) is clocked from net clk2, not from net clk"),
    ("loop", "combinational loop at net sleep"),
    ("open_sleep", "not connected"),
])
def test_an_illegal_launch_fails(library, case, words):
    found = faults(library, case)
    assert len(found) == 1
    assert found[0].startswith("g0 (ANQ_GDFF_1) SLEEP: ") and words in found[0]


@pytest.mark.parametrize("case", ["reset_tie", "reset_latch", "reset_self"])
def test_a_legal_clear_passes(library, case):
    assert faults(library, case) == []


MIXED = ("flip-flop _1_ (sg13g2_dfrbpq_1) clear pin RESET_B: primary input rst_n;"
         " from RESET_B of _1_ back through _3_ (sg13g2_and2_1)")


@pytest.mark.parametrize("case, words", [
    ("reset_input", "flip-flop _0_ (sg13g2_dfrbpq_1) clear pin RESET_B: primary input rst_n"),
    ("reset_mixed_first", MIXED),
    ("reset_mixed_second", MIXED),
    ("reset_falling", "flip-flop _2_ (sg13g2_dfrbpq_1) clear pin RESET_B: flip-flop _4_ (sg13g2_dfrbpq_1) launches"
                      " on the falling edge of CLK (clk)"),
    ("reset_preset", "flip-flop _2_ (sg13g2_sdfbbp_1) preset pin SET_B: primary input set_n"),
])
def test_an_illegal_clear_fails(library, case, words):
    assert faults(library, case) == [f"g0 (ANQ_GDFF_1) SLEEP: {words}"]


def test_an_open_clear_fails(library, tmp_path):
    text = (CASES / "reset_tie.v").read_text()
    old = "    .Q(sleep),\n    .RESET_B(_0_)\n"
    assert old in text
    path = tmp_path / "reset_open.v"
    path.write_text(text.replace(old, "    .Q(sleep)\n"))
    found = [fault for finding in check(Design(path, read_netlist(path), library)) for fault in finding.faults]
    print("\n".join(found))
    assert found == ["g0 (ANQ_GDFF_1) SLEEP: flip-flop _1_ (sg13g2_dfrbpq_1) clear pin RESET_B: not connected"]


def test_registers_that_clear_each_other_fail_once_each(library):
    assert faults(library, "reset_loop") == [
        "g0 (ANQ_GDFF_1) SLEEP: flip-flop _1_ (sg13g2_dfrbpq_1) clear pin RESET_B: primary input rst_n;"
        " from RESET_B of _1_ back through _2_ (sg13g2_and2_1)",
        "g1 (ANQ_GDFF_1) SLEEP: flip-flop _3_ (sg13g2_dfrbpq_1) clear pin RESET_B: flip-flop _1_ (sg13g2_dfrbpq_1)"
        " clear pin RESET_B: primary input rst_n; from RESET_B of _1_ back through _2_ (sg13g2_and2_1)",
    ]


def test_the_command_fails_naming_the_instance_and_pin(capsys):
    assert main([str(CASES / "illegal_second.v"), *OPTIONS]) == 1
    errors = capsys.readouterr().err.splitlines()
    print("\n".join(errors))
    assert errors[0].startswith("sleepcheck: g0 (ANQ_GDFF_1) SLEEP: flip-flop _2_ (ANQ_TGFF_1)")
    assert errors[-1] == ("sleepcheck: 1 gated instance of 1 in illegal_second has a SLEEP not launched while CLK"
                          " is high")


def test_a_cell_absent_from_the_liberty_fails(library):
    path = CASES / "unknown_cell.v"
    with pytest.raises(SleepCheckError, match=r"unknown_cell.v:18: instance _1_ is of cell sg13g2_nand2_7,"):
        Design(path, read_netlist(path), library)


def test_a_missing_netlist_fails(capsys, tmp_path):
    assert main([str(tmp_path / "missing.v"), *OPTIONS]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert f"sleepcheck: {tmp_path / 'missing.v'}: cannot read the netlist" in error


def test_a_missing_liberty_fails(capsys, tmp_path):
    assert main([str(CASES / "passing.v"), "--liberty", str(tmp_path / "missing.lib")]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert f"sleepcheck: {tmp_path / 'missing.lib'}: cannot read the Liberty" in error


@pytest.mark.parametrize("old, new, line, words", [
    ("    .X(gate)\n  );", "    .X(gate)\n  )", 30, "expected ';', found 'sg13g2_nor2b_1'"),
    ("  wire held;", "  reg held;", 21, "'reg' is not part of a structural netlist"),
    ("    .A(held),\n    .B(launched),", "    held,\n    launched,", 63, "only named port connections"),
    ("    .A(wake),", "    .A(asleep),", 31, "asleep is not declared in module passing"),
    ("    .Y(sleep[0])", "    .Y(sleep[2])", 60, "bit 2 is outside sleep[1:0]"),
    ("  assign launched", "  /* assign launched", 85, "comment is not closed"),
    ("  assign launched = \\u_ctl.state ;", "  assign launched = ~\\u_ctl.state ;", 85, "unexpected character '~'"),
    ("endmodule", "", 4, "module passing has no endmodule"),
])
def test_a_garbled_netlist_fails_at_its_line(library, tmp_path, old, new, line, words):
    text = (CASES / "passing.v").read_text()
    assert old in text
    path = tmp_path / "garbled.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(SleepCheckError) as error:
        Design(path, read_netlist(path), library)
    print(f"sleepcheck: {error.value}")
    assert error.value.line == line and words in str(error.value)


@pytest.mark.parametrize("old, new, later, words", [
    # A missing ';' shows at the next line's token
    ("    area : 68.9472;", "    area : 68.9472", 1, "expected ';', found 'cell_leakage_power'"),
    ('      clocked_on : "!CLK & !SLEEP";', '      clocked_on : "!CLK & & !SLEEP";', 0, "is not understood"),
    ("  cell (ANQ_TGFF_1) {", "  cell (ANQ_TGFF_1) {{", 0, "expected an attribute or group name, found '{'"),
    ('      direction : "input";', '      direction : "sideways";', 0, "has direction 'sideways'"),
])
def test_a_garbled_liberty_fails_at_its_line(tmp_path, old, new, later, words):
    text = LIBERTY[1].read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SleepCheckError) as error:
        read_libraries([path])
    print(f"sleepcheck: {error.value}")
    line = text[:text.index(old)].count("\n") + 1 + later
    assert str(error.value).startswith(f"{path}:{line}: ") and words in str(error.value)


def test_an_unclosed_liberty_group_fails(tmp_path):
    path = tmp_path / "open.lib"
    path.write_text("library (open) {\n  cell (X) {\n    area : 1;\n  }\n")
    with pytest.raises(SleepCheckError, match=r"open.lib:5: expected '}', found 'end of file'"):
        read_libraries([path])


RTL = """
module block(input clk, input en, input wake, input [1:0] d, output [1:0] q);
  reg held, launched;
  always @* if (clk) held = en & ~wake;
  always @(EDGE clk) launched <= en | wake;
  ANQ_GDFF_1 g0 (.CLK(clk), .D(d[0]), .SLEEP(held), .Q(q[0]));
  ANQ_GDFF_1 g1 (.CLK(clk), .D(d[1]), .SLEEP(held | launched), .Q(q[1]));
endmodule
"""


def synthesise(tmp_path, rtl):
    # Synthesise as OpenROAD-flow-scripts does, with attributes on and its writer options
    yosys = shutil.which("yosys")
    if not yosys:
        pytest.fail("yosys is not on PATH, so no netlist can be synthesised")
    (tmp_path / "block.v").write_text(rtl)
    reads = " ".join(f"read_liberty -lib {path};" for path in LIBERTY)
    script = (f"read_verilog block.v; {reads} synth -top block; dfflibmap -liberty {KIT_LIBERTY};"
              f" abc -liberty {KIT_LIBERTY}; setundef -zero; splitnets; opt_clean -purge;"
              " hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;"
              " write_verilog -nohex -nodec block_synth.v")
    run = subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return tmp_path / "block_synth.v"


@pytest.mark.parametrize("edge, result", [("posedge", 0), ("negedge", 1)])
def test_a_yosys_netlist_is_read(capsys, tmp_path, edge, result):
    netlist = synthesise(tmp_path, RTL.replace("EDGE", edge))
    assert main([str(netlist), *OPTIONS]) == result
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    if result:
        assert "g1 (ANQ_GDFF_1) SLEEP: flip-flop" in output.err and "falling edge of CLK (clk)" in output.err
    else:
        assert "g1 (ANQ_GDFF_1): SLEEP from 1 latch, 1 flip-flop" in output.out


RESET_RTL = """
module block(input clk, input en, input rst_in, input rst_n, input d, output q);
  reg held, launched;
  always @* if (clk) held = rst_in;
  always @(posedge clk or negedge RESET) if (!RESET) launched <= 1'b0; else launched <= en;
  ANQ_GDFF_1 g0 (.CLK(clk), .D(d), .SLEEP(launched), .Q(q));
endmodule
"""


@pytest.mark.parametrize("reset, result", [("held", 0), ("rst_n", 1)])
def test_a_yosys_netlist_with_a_clear_is_read(capsys, tmp_path, reset, result):
    netlist = synthesise(tmp_path, RESET_RTL.replace("RESET", reset))
    assert main([str(netlist), *OPTIONS]) == result
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    if result:
        assert "(sg13g2_dfrbpq_1) clear pin RESET_B: primary input rst_n" in output.err
    else:
        assert "g0 (ANQ_GDFF_1): SLEEP from 1 flip-flop" in output.out


def test_the_module_runs_from_the_command_line():
    run = subprocess.run([sys.executable, "-m", "anquo.sleepcheck", str(CASES / "primary_input.v"), *OPTIONS],
                         cwd=ROOT, capture_output=True, text=True)
    print(run.stdout + run.stderr, end="")
    assert run.returncode == 1
    assert "sleepcheck: g0 (ANQ_GDFF_1) SLEEP: primary input sleep_in" in run.stderr


# The gated register of tests/cases

BLOCK = Path(__file__).parent / "cases" / "gated_register"
FLOW_KIT = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib"
TYPICAL = [FLOW_KIT / "sg13g2_stdcell_typ_1p20V_25C.lib", ROOT / "lib" / "anquo_tt_1p20V_25C.lib"]
SLOW = [FLOW_KIT / "sg13g2_stdcell_slow_1p08V_125C.lib", ROOT / "lib" / "anquo_ss_1p08V_125C.lib"]
BLOCK_OPTIONS = [option for path in TYPICAL for option in ("--liberty", path)]


def command(capsys, arguments):
    with capsys.disabled():
        print(f"sleepcheck: running {' '.join(str(argument) for argument in arguments)}", flush=True)
    result = main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    with capsys.disabled():
        print(output.out + output.err, end="", flush=True)
    return result, output.out, output.err


@pytest.mark.parametrize("case, libraries", [("gated_register", TYPICAL), ("gated_register", SLOW),
                                              ("late_sleep", TYPICAL)])
def test_the_gated_register_passes(capsys, case, libraries):
    # A SLEEP that falls late is the timing step's to find
    options = [option for path in libraries for option in ("--liberty", path)]
    result, out, _ = command(capsys, [BLOCK / f"{case}.v", *options])
    assert result == 0
    assert out.splitlines()[-1] == ("sleepcheck: 4 gated instances in gated_register, every SLEEP launched while"
                                    " CLK is high")


def test_a_latch_open_while_clk_is_low_fails_for_every_instance(capsys):
    result, _, error = command(capsys, [BLOCK / "low_phase_latch.v", *BLOCK_OPTIONS])
    assert result == 1
    faults = [line for line in error.splitlines() if "is transparent while CLK" in line]
    assert faults == [f"sleepcheck: bit{index} (ANQ_GDFF_1) SLEEP: latch sleep_latch (sg13g2_dlhq_1) is transparent"
                      " while CLK (CLK) is low" for index in range(4)]


@pytest.mark.parametrize("libraries, words", [
    (TYPICAL + SLOW[1:], "{ss}:61: cell ANQ_GDFF_1 is defined again, first in {tt}:61"),
    (TYPICAL[:1] + SLOW[1:] + TYPICAL[1:], "{tt}:61: cell ANQ_GDFF_1 is defined again, first in {ss}:61"),
    (TYPICAL[:1] + SLOW[1:], "{ss}: the library is at 1.08 V, but {kit} is at 1.2 V"),
])
def test_liberty_files_of_two_corners_are_refused(capsys, libraries, words):
    options = [option for path in libraries for option in ("--liberty", path)]
    result, out, error = command(capsys, [BLOCK / "gated_register.v", *options])
    names = dict(tt=TYPICAL[1], ss=SLOW[1], kit=TYPICAL[0])
    assert result == 1 and out == ""
    assert error == f"sleepcheck: {words.format(**names)}; give the Liberty files of one corner\n"


def test_a_missing_netlist_fails_before_the_liberty_is_read(capsys, tmp_path):
    result, out, error = command(capsys, [tmp_path / "missing.v", *BLOCK_OPTIONS])
    assert result == 1 and out == ""
    assert error == f"sleepcheck: {tmp_path / 'missing.v'}: cannot read the netlist (no such file)\n"


def test_the_demo_block_is_the_default(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(sleepcheck, "DEMO_NETLIST", tmp_path / "1_2_yosys.v")
    result, _, error = command(capsys, [])
    assert result == 1 and f"sleepcheck: {tmp_path / '1_2_yosys.v'}: cannot read the netlist" in error

    # The default Liberty files are those of the demo at tt
    monkeypatch.setattr(sleepcheck, "DEMO_NETLIST", BLOCK / "gated_register.v")
    result, out, _ = command(capsys, [])
    cells = sum(len(re.findall(r"^\s*cell\s*\(", Path(path).read_text(), re.M)) for path in TYPICAL)
    assert result == 0 and out.startswith(f"sleepcheck: {cells} cells from {TYPICAL[1]}, {TYPICAL[0]}\n")


def test_a_top_module_absent_from_the_netlist_fails(capsys):
    result, _, error = command(capsys, [BLOCK / "gated_register.v", "--top", "demo", *BLOCK_OPTIONS])
    assert result == 1 and error == f"sleepcheck: {BLOCK / 'gated_register.v'}: no module demo\n"
