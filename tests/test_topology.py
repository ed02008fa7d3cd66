"""Topology reader tests"""

from pathlib import Path

import pytest

from anquo.topology import TopologyError, main, read_topology

CASES = Path(__file__).parent / "cases" / "topology"
INVERTER = CASES / "inverter.topology"
MN1_LINE = 9
MN1_TEXT = "MN1     sg13_lv_nmos  Y      A     VSS     VSS   0.42  0.13  1"


def write_inverter(tmp_path, old, new):
    text = INVERTER.read_text()
    assert old in text, f"{old!r} not found in {INVERTER}"
    path = tmp_path / "inverter.topology"
    path.write_text(text.replace(old, new, 1))
    return path


def mn1_with(tmp_path, w="0.42", l="0.13", nf="1"):
    line = f"MN1 sg13_lv_nmos Y A VSS VSS {w} {l} {nf}"
    return write_inverter(tmp_path, MN1_TEXT, line)


def expect_error(path, line, phrase):
    with pytest.raises(TopologyError) as caught:
        read_topology(path)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}:{line}: "), message
    assert phrase in message, message


def test_inverter_reads_ports_devices_and_sizes():
    cell = read_topology(INVERTER)
    assert cell.name == "ANQ_EXAMPLE"
    assert cell.ports == ("A", "Y", "VDD", "VSS")
    assert cell.nets() == ("A", "Y", "VDD", "VSS")
    assert [device.name for device in cell.devices] == ["MN1", "MP1"]

    mn1 = cell.device("MN1")
    assert (mn1.drain, mn1.gate, mn1.source, mn1.bulk) == ("Y", "A", "VSS", "VSS")
    assert (mn1.w_nm, mn1.l_nm, mn1.nf, mn1.line) == (420, 130, 1, MN1_LINE)
    assert mn1.w == pytest.approx(0.42)
    assert not mn1.is_pmos
    assert cell.device("MP1").is_pmos


def test_internal_nets_follow_ports_in_table_order():
    cell = read_topology(CASES / "kit_a21o_2.topology")
    assert cell.nets() == ("A1", "A2", "B1", "X", "VDD", "VSS", "net1", "net2", "net3")
    assert {device.w_nm for device in cell.devices if device.is_pmos} == {1000, 2240}


def test_width_below_act_a_fails(tmp_path):
    expect_error(mn1_with(tmp_path, w="0.145"), MN1_LINE, "below the Act.a minimum")


def test_width_at_act_a_passes(tmp_path):
    assert read_topology(mn1_with(tmp_path, w="0.15")).device("MN1").w_nm == 150


def test_length_below_gat_a_fails(tmp_path):
    expect_error(mn1_with(tmp_path, l="0.125"), MN1_LINE, "below the Gat.a minimum")


def test_length_at_gat_a_passes(tmp_path):
    assert read_topology(mn1_with(tmp_path, l="0.13")).device("MN1").l_nm == 130


def test_width_off_5nm_grid_fails(tmp_path):
    expect_error(mn1_with(tmp_path, w="0.4225"), MN1_LINE, "off the 5 nm grid")


def test_width_on_1nm_but_off_5nm_grid_fails(tmp_path):
    expect_error(mn1_with(tmp_path, w="0.421"), MN1_LINE, "off the 5 nm grid")


def test_width_in_exponent_notation_fails(tmp_path):
    expect_error(mn1_with(tmp_path, w="4.2e-1"), MN1_LINE, "not a decimal number")


def test_zero_fingers_fails(tmp_path):
    expect_error(mn1_with(tmp_path, nf="0"), MN1_LINE, "not a positive integer")


def test_unknown_device_type_fails():
    expect_error(CASES / "unknown_type.topology", 7, "unknown device type nokit_nmos")


def test_device_line_with_eight_fields_fails():
    expect_error(CASES / "eight_fields.topology", 8, "has 8 fields, expected 9")


def test_duplicate_device_name_fails():
    expect_error(CASES / "duplicate_device.topology", 8, "MN1 already defined on line 7")


def test_device_name_without_m_fails(tmp_path):
    path = write_inverter(tmp_path, "MN1 ", "XN1 ")
    expect_error(path, MN1_LINE, "must begin with M")


def test_output_on_no_device_fails():
    expect_error(CASES / "port_on_no_device.topology", 4, "port YN is on no device terminal")


def test_input_on_no_device_fails(tmp_path):
    path = write_inverter(tmp_path, "inputs A", "inputs A B")
    expect_error(path, 4, "input B drives no gate")


def test_input_on_drain_fails():
    expect_error(CASES / "input_on_drain.topology", 9, "input A is on the drain of MN2")


def test_nmos_bulk_on_power_fails():
    expect_error(CASES / "wrong_bulk.topology", 7, "bulk is VDD, must be VSS")


def test_missing_file_names_path(tmp_path):
    path = tmp_path / "absent.topology"
    with pytest.raises(TopologyError) as caught:
        read_topology(path)
    print(caught.value)
    assert str(caught.value) == f"{path}: topology file not found"


def test_header_keyword_twice_fails():
    expect_error(CASES / "header_twice.topology", 5, "'outputs' given twice, first on line 4")


def test_inputs_without_names_fails(tmp_path):
    path = write_inverter(tmp_path, "inputs A", "inputs")
    expect_error(path, 4, "'inputs' needs at least one name")


def test_header_after_first_device_fails(tmp_path):
    path = tmp_path / "inverter.topology"
    path.write_text(INVERTER.read_text() + "outputs YN\n")
    expect_error(path, 11, "header keyword 'outputs' after the first device")


def test_missing_header_fails(tmp_path):
    path = write_inverter(tmp_path, "supplies VDD VSS\n", "")
    expect_error(path, MN1_LINE - 1, "missing header 'supplies'")


def test_command_line_reports_error_and_exits_1(capsys):
    assert main([str(INVERTER)]) == 0
    assert "cell ANQ_EXAMPLE, 2 devices" in capsys.readouterr().out

    assert main([str(INVERTER), str(CASES / "wrong_bulk.topology")]) == 1
    assert f"{CASES / 'wrong_bulk.topology'}:7: " in capsys.readouterr().err
