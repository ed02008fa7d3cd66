"""Clock skew bench reader tests"""

import importlib.util
from pathlib import Path

import pytest

from anquo.power import ReportError, read_measures

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "banks" / "clock_skew.py"
spec = importlib.util.spec_from_file_location("clock_skew", SCRIPT)
clock_skew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_skew)
BenchError = clock_skew.BenchError

MEASURES = {
    "gck_first_rise": 150e-12, "gck_last_rise": 152e-12, "gck_first_fall": 149e-12, "gck_last_fall": 150e-12,
    "tcq_first_rise": 280e-12, "tcq_last_rise": 284e-12, "tcq_first_fall": 240e-12, "tcq_last_fall": 242e-12,
}

NETLIST = """* ANQ_GDFF2_1, extracted by Magic
.subckt ANQ_GDFF2_1 CLK D0 D1 SLEEP Q0 Q1 VDD VSS
X0 m0 gck db0 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u
X1 db1 gck m1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u
X2 m0 gckb db0 VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u
Cw1 gck VSS 2.5f
Cw2 gckb gck 1e-16
Cw3 gckb VDD 3f
.ends
"""

LIBERTY = """library (test) {
  cell (ANQ_GDFF_1) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.20, 0.26", "0.24, 0.30");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.18, 0.22", "0.21, 0.25");
        }
      }
    }
  }
}
"""


def write_log(tmp_path, measures):
    path = tmp_path / "run.log"
    path.write_text("".join(f"{name} = {value:e}\n" for name, value in measures.items()))
    return path


def test_figures_of_a_clean_log(tmp_path):
    print("clock_skew: reading a complete log")
    result = clock_skew.figures(read_measures(write_log(tmp_path, MEASURES)), "run.log")
    assert result["skew"] == pytest.approx(2.0)
    assert result["spread"] == pytest.approx(4 / 280)
    assert clock_skew.within(result)


def test_missing_measure_fails_naming_it(tmp_path):
    print("clock_skew: a log without the last bit's clock-to-Q")
    measures = {name: value for name, value in MEASURES.items() if name != "tcq_last_fall"}
    log = write_log(tmp_path, measures)
    with pytest.raises(BenchError, match=r"run\.log: no measure tcq_last_fall"):
        clock_skew.figures(read_measures(log), log)


def test_failed_measure_fails_naming_the_file(tmp_path):
    print("clock_skew: a log whose measure failed")
    log = tmp_path / "run.log"
    log.write_text("gck_first_rise = failed\n")
    with pytest.raises(ReportError, match=r"run\.log:1: measure gck_first_rise is 'failed'"):
        read_measures(log)


def test_empty_log_fails(tmp_path):
    print("clock_skew: an empty log")
    log = tmp_path / "run.log"
    log.write_text("")
    with pytest.raises(ReportError, match=r"run\.log: no measures"):
        read_measures(log)


def test_zero_clock_to_q_fails(tmp_path):
    print("clock_skew: a nearest bit with no delay")
    log = write_log(tmp_path, dict(MEASURES, tcq_first_rise=0.0))
    with pytest.raises(BenchError, match="clock-to-Q rise of the nearest bit"):
        clock_skew.figures(read_measures(log), log)


@pytest.mark.parametrize("rise, fall, expected", [(3.0, -5.0, -5.0), (-5.0, 3.0, -5.0), (5.0, -3.0, 5.0),
                                                  (-3.0, 5.0, 5.0)])
def test_greatest_keeps_the_larger_size_in_both_orders(rise, fall, expected):
    print(f"clock_skew: greatest of {rise} and {fall}")
    assert clock_skew.greatest([rise, fall]) == expected


def test_greatest_of_nothing_fails():
    with pytest.raises(BenchError, match="no values"):
        clock_skew.greatest([])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_spread_picks_the_worse_edge(tmp_path, edge):
    print(f"clock_skew: the {edge} edge is the worse")
    other = "fall" if edge == "rise" else "rise"
    measures = dict(MEASURES)
    measures[f"tcq_first_{edge}"] = 200e-12
    measures[f"tcq_last_{edge}"] = 212e-12
    measures[f"tcq_first_{other}"] = 200e-12
    measures[f"tcq_last_{other}"] = 204e-12
    result = clock_skew.figures(read_measures(write_log(tmp_path, measures)), "run.log")
    assert result["spread"] == pytest.approx(0.06)
    assert not clock_skew.within(result)


@pytest.mark.parametrize("last, inside", [(209.9, True), (210.1, False), (190.1, True), (189.9, False)])
def test_limit_of_five_percent(tmp_path, last, inside):
    print(f"clock_skew: last bit at {last} ps against 200 ps")
    measures = dict(MEASURES, tcq_first_rise=200e-12, tcq_last_rise=last * 1e-12,
                    tcq_first_fall=200e-12, tcq_last_fall=200e-12)
    result = clock_skew.figures(read_measures(write_log(tmp_path, measures)), "run.log")
    assert clock_skew.within(result) is inside


def test_extracted_netlist_gives_probes_and_wire_capacitance(tmp_path):
    print("clock_skew: probes of a small extracted bank")
    path = tmp_path / "ANQ_GDFF2_1.spice"
    path.write_text(NETLIST)
    ports, transistors, capacitors, _ = clock_skew.read_cell(path, "ANQ_GDFF2_1")
    bits = clock_skew.bit_suffixes(path, ports)
    assert bits == ["0", "1"]
    assert clock_skew.master_gate_node(path, transistors, "1") == "gck"
    assert clock_skew.wire_capacitance(capacitors, "gck") == pytest.approx(2.6)
    assert clock_skew.wire_capacitance(capacitors, "gckb") == pytest.approx(3.1)


def test_rc_extraction_probes_the_piece_of_gck_at_the_gate(tmp_path):
    print("clock_skew: probes of a bank extracted with wire resistance")
    path = tmp_path / "ANQ_GDFF2_1.spice"
    text = (NETLIST.replace("X1 db1 gck m1", "X1 db1__a_5927_96t0 gck__a_2167_96t2 m1__a_6245_96t0")
            .replace("Cw1 gck VSS 2.5f", "Cw1 gck VSS 2.5f\nRw1 gck gck__a_2167_96t2 96.985"))
    path.write_text(text)
    ports, transistors, capacitors, resistors = clock_skew.read_cell(path, "ANQ_GDFF2_1")
    assert clock_skew.master_gate_node(path, transistors, "1") == "gck__a_2167_96t2"
    assert resistors == [("gck", "gck__a_2167_96t2", pytest.approx(96.985))]


def test_rc_piece_of_gckb_on_a_master_gate_fails(tmp_path):
    path = tmp_path / "ANQ_GDFF2_1.spice"
    path.write_text(NETLIST.replace("X1 db1 gck m1", "X1 db1__a_1t0 gckb__a_2t1 m1__a_3t0"))
    ports, transistors, _, _ = clock_skew.read_cell(path, "ANQ_GDFF2_1")
    with pytest.raises(BenchError, match="driven by gckb__a_2t1, not GCK"):
        clock_skew.master_gate_node(path, transistors, "1")


def test_garbled_resistance_fails(tmp_path):
    path = tmp_path / "ANQ_GDFF2_1.spice"
    path.write_text(NETLIST.replace("Cw1 gck VSS 2.5f", "Cw1 gck VSS 2.5f\nRw1 gck gck__a_1t2 9x7"))
    with pytest.raises(BenchError, match=r"'9x7' is not a SPICE number"):
        clock_skew.read_cell(path, "ANQ_GDFF2_1")


def test_missing_netlist_fails_naming_it(tmp_path):
    path = tmp_path / "ANQ_GDFF4_1.spice"
    with pytest.raises(BenchError, match=r"ANQ_GDFF4_1\.spice: cannot read the extracted netlist"):
        clock_skew.read_cell(path, "ANQ_GDFF4_1")


def test_garbled_netlist_line_fails_naming_the_line(tmp_path):
    path = tmp_path / "ANQ_GDFF2_1.spice"
    path.write_text(NETLIST.replace("Cw2 gckb gck 1e-16", "Cw2 gckb gck 1e-16 extra"))
    with pytest.raises(BenchError, match=r"ANQ_GDFF2_1\.spice:7: line not understood"):
        clock_skew.read_cell(path, "ANQ_GDFF2_1")


def test_garbled_capacitance_fails(tmp_path):
    path = tmp_path / "ANQ_GDFF2_1.spice"
    path.write_text(NETLIST.replace("Cw1 gck VSS 2.5f", "Cw1 gck VSS 2.5x"))
    with pytest.raises(BenchError, match=r"ANQ_GDFF2_1\.spice:6: '2\.5x' is not a SPICE number"):
        clock_skew.read_cell(path, "ANQ_GDFF2_1")


def test_missing_master_gate_fails(tmp_path):
    path = tmp_path / "ANQ_GDFF2_1.spice"
    path.write_text(NETLIST.replace("X1 db1 gck m1", "X1 db1 gck n1"))
    ports, transistors, _, _ = clock_skew.read_cell(path, "ANQ_GDFF2_1")
    with pytest.raises(BenchError, match="no nmos between db1 and m1"):
        clock_skew.master_gate_node(path, transistors, "1")


def test_master_gate_on_gckb_fails(tmp_path):
    path = tmp_path / "ANQ_GDFF2_1.spice"
    path.write_text(NETLIST.replace("X1 db1 gck m1", "X1 db1 gckb m1"))
    ports, transistors, _, _ = clock_skew.read_cell(path, "ANQ_GDFF2_1")
    with pytest.raises(BenchError, match="driven by gckb, not GCK"):
        clock_skew.master_gate_node(path, transistors, "1")


def test_missing_output_fails(tmp_path):
    path = tmp_path / "ANQ_GDFF2_1.spice"
    with pytest.raises(BenchError, match=r"ANQ_GDFF2_1\.spice: no output Q1"):
        clock_skew.bit_suffixes(path, ["CLK", "D0", "D1", "SLEEP", "Q0", "VDD", "VSS"])


def test_liberty_nearest_point(tmp_path):
    print("clock_skew: Liberty entry at the nearest index point")
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY)
    result = clock_skew.liberty_clock_to_q(path, "ANQ_GDFF_1", 0.1, 0.01)
    assert result["cell_rise"] == (0.1, 0.001, 0.24)
    assert result["cell_fall"] == (0.1, 0.001, 0.21)
    result = clock_skew.liberty_clock_to_q(path, "ANQ_GDFF_1", 0.03, 0.012)
    assert result["cell_rise"] == (0.02, 0.02, 0.26)


def test_liberty_short_table_fails(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY.replace('values ("0.20, 0.26", "0.24, 0.30");', 'values ("0.20, 0.26", "0.24");'))
    with pytest.raises(BenchError, match=r"test\.lib: ANQ_GDFF_1 cell_rise has 3 values for a 2 by 2 table"):
        clock_skew.liberty_clock_to_q(path, "ANQ_GDFF_1", 0.1, 0.01)


def test_liberty_without_the_cell_fails(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY.replace("ANQ_GDFF_1", "ANQ_TGFF_1"))
    with pytest.raises(BenchError, match=r"test\.lib: no group"):
        clock_skew.liberty_clock_to_q(path, "ANQ_GDFF_1", 0.1, 0.01)


# clock-net wiring
WIRING_SCRIPT = SCRIPT.with_name("clock_wiring.py")
wiring_spec = importlib.util.spec_from_file_location("clock_wiring", WIRING_SCRIPT)
clock_wiring = importlib.util.module_from_spec(wiring_spec)
wiring_spec.loader.exec_module(clock_wiring)


class Stub:
    pass


def stub_layout(xs, gate_level=1):
    """A routed net GCK on Metal1 at level 2 over slots at the given x, with one poly hop and one gate"""
    from anquo import route
    layout = Stub()
    layout.cell = Stub()
    layout.cell.name = "ANQ_TEST"
    layout.slots = []
    for x in xs:
        slot = Stub()
        slot.x = x
        slot.gates = {}
        layout.slots.append(slot)
    device = Stub()
    device.name, device.gate, device.w_nm = "MN7", "GCK", 300
    layout.slots[0].gates = {"n": device}
    layout.gate_terminals = {"MN7": (0, gate_level)}
    layout.levels_y = [0, 1000, 1500, 2000, 2500, 3000, 3500]
    layout.y_nmos = 200
    layout.y_pmos = 3600
    net = Stub()
    net.name, net.fixed = "GCK", set()
    layout.nets = [net]
    nodes = {(index, 2, route.METAL1) for index in range(len(xs))} | {(0, 2, route.POLY), (0, 1, route.POLY)}
    edges = {((index, 2, route.METAL1), (index + 1, 2, route.METAL1)) for index in range(len(xs) - 1)}
    edges.add(((0, 2, route.METAL1), (0, 2, route.POLY)))
    result = Stub()
    result.nodes, result.edges = {"GCK": nodes}, {"GCK": edges}
    layout.result = result
    layout.node_xy = lambda node: (layout.slots[node[0]].x, layout.levels_y[node[1]])
    layout.close_gaps = lambda nodes, edges: edges.add(((0, 1, route.POLY), (0, 2, route.POLY)))
    return layout


@pytest.mark.parametrize("xs", [[100, 600, 1600], [1600, 600, 100]])
def test_wiring_lengths_and_span_in_both_orders(xs):
    print(f"clock_wiring: slots at {xs}")
    figures = clock_wiring.net_wiring(stub_layout(xs), "GCK")
    assert figures["metal1"] == 1500
    assert figures["poly"] == 500
    assert figures["gate_poly"] == 1000 - 500
    assert figures["contacts"] == 1
    assert figures["span"] == 1500


def test_wiring_of_a_missing_net_fails():
    with pytest.raises(clock_wiring.WiringError, match="ANQ_TEST: no net GCKB in the layout"):
        clock_wiring.net_wiring(stub_layout([100, 600]), "GCKB")
