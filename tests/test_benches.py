"""Power and delay bench writer tests"""

from pathlib import Path

import pytest

from anquo import benches
from anquo.benches import (ACTIVITY_FREQUENCIES, BenchError, Wave, activity_plan, deck_text,
                           idle_plan, subckt_ports, tcq_plan)
from anquo.patterns import PATTERN_BITS, read_patterns

CASES = Path(__file__).parent / "cases" / "power"


def two_patterns():
    return read_patterns(CASES / "two.patterns")


def capture_times(plan, segment):
    """Falling CLK edges of the measured cycles of one segment"""
    period = dict(ACTIVITY_FREQUENCIES)[segment]
    window = next(window for window in plan.windows if window.name == segment)
    first = window.start - 5 * period / 8
    return [first + (cycle - 1) * period + period / 2 for cycle in range(1, PATTERN_BITS + 1)]


def test_wave_refuses_an_edge_before_the_last():
    wave = Wave("x", 0)
    wave.set(2.0, 1)
    with pytest.raises(BenchError, match="before the edge"):
        wave.set(1.0, 0)


def test_wave_keeps_only_changes():
    wave = Wave("x", 0)
    wave.set(1.0, 0)
    wave.set(2.0, 1)
    wave.set(3.0, 1)
    assert wave.edges == [(2.0, 1)]
    assert wave.level(2.5) == 1
    assert wave.level(1.5) == 0


def test_activity_data_is_the_pattern_at_every_capture():
    plan = activity_plan(two_patterns())
    for pattern in two_patterns():
        data = plan.waves[f"d_{pattern.name}"]
        for segment, _ in ACTIVITY_FREQUENCIES:
            levels = [data.level(time) for time in capture_times(plan, segment)]
            assert "".join(map(str, levels)) == pattern.bits, segment


def test_activity_sleep_is_asserted_where_data_equals_the_stored_bit():
    plan = activity_plan(two_patterns())
    for pattern in two_patterns():
        sleep = plan.waves[f"sleep_{pattern.name}"]
        for segment, _ in ACTIVITY_FREQUENCIES:
            levels = [sleep.level(time) for time in capture_times(plan, segment)]
            expected = [int(pattern.bit(cycle) == pattern.bit(cycle - 1))
                        for cycle in range(1, PATTERN_BITS + 1)]
            assert levels == expected, segment


@pytest.mark.parametrize("plan", [activity_plan(two_patterns()), idle_plan()],
                         ids=["activity", "idle"])
def test_sleep_changes_only_while_clk_is_high(plan):
    clock = plan.waves["clk"]
    ramp = benches.RAMP_PS / 1000
    for name, wave in plan.waves.items():
        if not name.startswith(("sleep", "asleep")):
            continue
        for time, _ in wave.edges:
            assert clock.level(time) == 1 and clock.level(time + ramp) == 1, (name, time)


@pytest.mark.parametrize("plan", [activity_plan(two_patterns()), idle_plan(), tcq_plan()],
                         ids=["activity", "idle", "tcq"])
def test_data_keeps_a_quarter_period_from_every_clock_edge(plan):
    clock = plan.waves["clk"]
    shortest = min(period for _, period in ACTIVITY_FREQUENCIES)
    for name, wave in plan.waves.items():
        if name == "clk":
            continue
        for time, _ in wave.edges:
            for edge, _ in clock.edges:
                assert abs(time - edge) >= shortest / 4 - 1e-9, (name, time, edge)


def test_window_ends_in_the_state_it_starts_in():
    plan = activity_plan(two_patterns())
    for window in plan.windows:
        for name, wave in plan.waves.items():
            assert wave.level(window.start) == wave.level(window.stop), (window.name, name)
        for pattern in two_patterns():
            edges = [time for time, _ in plan.waves[f"d_{pattern.name}"].edges
                     if window.start < time < window.stop]
            assert len(edges) == pattern.changes, (window.name, pattern.name)


def test_windows_hold_sixteen_cycles():
    plan = activity_plan(two_patterns())
    for window, (segment, period) in zip(plan.windows, ACTIVITY_FREQUENCIES):
        assert window.name == segment
        assert window.stop - window.start == pytest.approx(PATTERN_BITS * period)
    assert plan.stop >= max(time for flop in plan.flops for _, time, _ in flop.checks)


def test_every_input_is_driven_by_a_kit_buffer():
    text = deck_text(idle_plan())
    for flop in idle_plan().flops:
        for pin in flop.inputs:
            assert f"X{flop.name}_{pin.lower()} " in text
            assert f"Vs_{flop.name}_{pin.lower()} " in text


def test_tcq_inputs_are_ideal_ramps():
    text = deck_text(tcq_plan())
    assert "sg13g2_buf_2" not in text
    assert "Xgdff_1 w_clk w_d w_low q_gdff_1 s_gdff_1 vss ANQ_GDFF_1" in text


def test_first_line_names_the_writer():
    for plan in (tcq_plan(), idle_plan(), activity_plan(two_patterns())):
        assert deck_text(plan).splitlines()[0].startswith(f"{plan.name} bench, written by")


def test_a_cell_missing_from_its_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt OTHER A Y VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit ANQ_GDFF_1"):
        subckt_ports(netlist, "ANQ_GDFF_1")
    with pytest.raises(BenchError, match="cannot read"):
        subckt_ports(tmp_path / "missing.spice", "ANQ_GDFF_1")
