"""Internal power and leakage tests"""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import Attribute, Group

from anquo.library import SLEWS_NS, CharacteriseError, read_trials
from anquo.crosscheck import CORNERS, CrossCheckError
from anquo.energy import (ASLEEP_TOLERANCE, CLOCK_SLEW_NS, ENTRY_TOLERANCE, LEAKAGE_NAMES, POWER_TEMPLATE, QUIET_NS,
                          State, asleep_cycle_agrees, asleep_twin, cell_edges, dynamic, edge_energies, edge_states,
                          edge_times, energy_deck, energy_tables, holds, internal_energy, internal_power_groups,
                          leakage, leakage_groups, leakage_states, measured_edges, power_template, setting_events,
                          sleep_entry_agrees, state_leakage, trial_times)
from anquo.wake import schematic_text

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "energy"
VDD = CORNERS["tt"][1]


def replay(name):
    """A runner that gives the trial lines of a case instead of running ngspice"""
    text = (CASES / name).read_text()
    return lambda folder, deck: text


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "ANQ_TGFF_1.spice"
    path.write_text("* stands in for the extracted netlist, which a replayed run does not read\n")
    return path


def test_whens_allow_their_states():
    counts = {(edge.pin, edge.when): 0 for edge in cell_edges("ANQ_GDFF_1")}
    for edge in cell_edges("ANQ_GDFF_1"):
        counts[(edge.pin, edge.when)] += 1
        assert edge.state.level("D") == edge.state.stored
    assert counts == {("CLK", "SLEEP"): 2, ("CLK", "!SLEEP"): 2, ("D", "SLEEP | CLK"): 6,
                      ("D", "!SLEEP & !CLK"): 2, ("SLEEP", "CLK"): 2}
    assert all(state.level("CLK") for state in edge_states("ANQ_GDFF_1", "SLEEP", "CLK"))
    assert len(edge_states("ANQ_TGFF_1", "CLK", "")) == 2


@pytest.mark.parametrize("when, expected", [
    ("!CLK & !SLEEP & (D & !Q | !D & Q)", True),
    ("SLEEP | CLK", False),
    ("!SLEEP & !CLK", True),
    ("!(SLEEP | D)", False),
    ("", True),
])
def test_when_is_evaluated_with_liberty_precedence(when, expected):
    assert holds(when, {"CLK": 0, "D": 1, "SLEEP": 0, "Q": 0}) == expected


@pytest.mark.parametrize("when, words", [
    ("CLK &", "ends early"),
    ("(CLK", "unclosed parenthesis"),
    ("CLK + D", "not understood"),
    ("RESET", "no pin of the state"),
])
def test_bad_when_fails(when, words):
    with pytest.raises(CharacteriseError, match=words):
        holds(when, {"CLK": 0, "D": 1, "SLEEP": 0, "Q": 0})


def test_leakage_states_in_the_kits_style():
    whens = [state.when() for state in leakage_states("ANQ_GDFF_1")]
    assert len(whens) == 16 and len(set(whens)) == 16
    assert whens[0] == "!CLK&!D&!SLEEP&!Q" and "!CLK&D&!SLEEP&!Q" in whens
    assert [state.when() for state in leakage_states("ANQ_TGFF_1")][-1] == "CLK&D&Q"
    floating = [state.when() for state in leakage_states("ANQ_GDFF_1") if dynamic("ANQ_GDFF_1", state)]
    assert floating == ["!CLK&!D&!SLEEP&Q", "!CLK&D&!SLEEP&!Q"]
    assert not any(dynamic("ANQ_TGFF_1", state) for state in leakage_states("ANQ_TGFF_1"))


def test_setting_stores_the_bit_and_moves_sleep_only_while_clk_is_high():
    print("energy: walking the setting sequence of every state")
    states = leakage_states("ANQ_GDFF_1") + [edge.state for edge in cell_edges("ANQ_GDFF_1")]
    for state in states:
        levels, events = setting_events("ANQ_GDFF_1", state)
        captured = None
        for _, pin, level in sorted(events):
            if pin == "SLEEP" and level != levels["SLEEP"]:
                assert levels["CLK"] == 1, state.label()
            if pin == "CLK" and levels["CLK"] == 1 and level == 0 and not levels["SLEEP"]:
                captured = levels["D"]
            levels[pin] = level
        assert captured == state.stored, state.label()
        assert levels == dict(state.levels), state.label()


def test_energy_is_read_from_a_run(netlist):
    figures = internal_energy("ANQ_TGFF_1", "tt", None, netlist, runner=replay("tgff_tt.out"))
    assert sorted(figures) == ["CLK", "D"] and sorted(figures["D"]) == ["!CLK", "CLK"]
    clock = figures["CLK"][""]
    for sense in ("rise", "fall"):
        states = [state[sense] for state in clock["states"].values()]
        assert clock[sense] == pytest.approx([max(pair) for pair in zip(*states)])
        assert clock[f"{sense}_spread"] == pytest.approx([max(pair) - min(pair) for pair in zip(*states)])
    assert 0.005 < clock["fall"][1] < 0.03
    print(f"energy: CLK of ANQ_TGFF_1 at tt takes {clock['rise'][1] * 1e3:.2f} fJ rising and"
          f" {clock['fall'][1] * 1e3:.2f} fJ falling at {SLEWS_NS[1]} ns")


@pytest.mark.parametrize("case, words", [
    ("garbled.out", r"ANQ_TGFF_1 tt D under 'CLK' in state CLK=1 D=1 Q=1: line 107 .* is not understood"),
    ("truncated.out", r"ANQ_TGFF_1 tt CLK in state CLK=1 D=1 Q=1: the ngspice output has no quiet1 for trial 3"),
])
def test_bad_ngspice_output_names_cell_corner_and_pin(case, words, netlist):
    with pytest.raises(CharacteriseError, match=words):
        internal_energy("ANQ_TGFF_1", "tt", None, netlist, runner=replay(case))


def replay_gdff(main):
    """A runner that gives the trial lines of ANQ_GDFF_1's two decks at tt"""
    texts = {"internal": (CASES / main).read_text(), "asleep": (CASES / "gdff_tt_asleep.out").read_text()}
    return lambda folder, deck: texts[deck.split()[1]]


def test_sleep_rise_carries_the_ckb_recharge(netlist):
    print("energy: replaying one run of ANQ_GDFF_1 at tt")
    figures = internal_energy("ANQ_GDFF_1", "tt", None, netlist, runner=replay_gdff("gdff_tt.out"))
    edges = cell_edges("ANQ_GDFF_1")
    values = read_trials((CASES / "gdff_tt.out").read_text() + (CASES / "gdff_tt_asleep.out").read_text(), 0, ())
    clock = SLEWS_NS.index(CLOCK_SLEW_NS)
    for index, edge in enumerate(edges):
        if edge.pin != "SLEEP":
            continue
        twin = asleep_twin(edges, edge)
        steady = edge_energies(values, VDD, clock, twin, trial_times(edges[twin], CLOCK_SLEW_NS),
                               measured_edges(edges[twin]))[0]
        state = figures["SLEEP"]["CLK"]["states"][edge.state.label()]
        for trial, slew in enumerate(SLEWS_NS):
            sleep_rise, clock_fall, _, sleep_fall = edge_energies(values, VDD, trial, index, trial_times(edge, slew),
                                                                  (1, 2, 3, 4))
            assert state["rise"][trial] == pytest.approx(sleep_rise + clock_fall - steady)
            assert state["fall"][trial] == pytest.approx(sleep_fall)
    asleep = figures["CLK"]["SLEEP"]
    cycles = [rise + fall for rise, fall in zip(asleep["rise"], asleep["fall"])]
    assert all(abs(cycle) < 0.0001 for cycle in cycles)
    assert 0.004 < figures["SLEEP"]["CLK"]["rise"][clock] < 0.006
    print(f"energy: SLEEP rise {figures['SLEEP']['CLK']['rise'][clock] * 1e3:.3f} fJ, asleep CLK cycle"
          f" {cycles[clock] * 1e3:.4f} fJ at {CLOCK_SLEW_NS} ns")


def test_a_failed_measure_of_the_sleep_trial_names_it(netlist):
    with pytest.raises(CharacteriseError, match=r"ANQ_GDFF_1 tt SLEEP under 'CLK' in state CLK=1 D=1 SLEEP=0 Q=1:"
                                                r" line \d+ of the ngspice output is not understood: trial 2 s13_edge4 ="):
        internal_energy("ANQ_GDFF_1", "tt", None, netlist, runner=replay_gdff("gdff_missing.out"))


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "ANQ_GDFF_1.spice"
    for measure in (internal_energy, leakage):
        with pytest.raises(CharacteriseError, match="ANQ_GDFF_1 ss: the netlist .* does not exist"):
            measure("ANQ_GDFF_1", "ss", tmp_path / "run", missing, runner=replay("tgff_tt.out"))


def synthetic_values(edges, energies, quiet_current=0.0, q_offset=0.0):
    """Trial values of a run in which each state's first and second edges take the given
    energies in pJ, over a leakage current in A"""
    values = {}
    for trial, slew in enumerate(SLEWS_NS):
        window = edge_times(slew).window * 1e-9
        for index, (edge, (first, second)) in enumerate(zip(edges, energies)):
            for part in range(3):
                values[(trial, f"s{index}_quiet{part}")] = -quiet_current * QUIET_NS * 1e-9
            values[(trial, f"s{index}_edge1")] = -(first * 1e-12 / VDD + quiet_current * window)
            values[(trial, f"s{index}_edge2")] = -(second * 1e-12 / VDD + quiet_current * window)
            for name in ("qlow", "qhigh"):
                values[(trial, f"s{index}_{name}")] = edge.state.stored * VDD + q_offset
    return values


def master_edges():
    return [edge for edge in cell_edges("ANQ_TGFF_1") if edge.pin == "D" and edge.when == "CLK"]


@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_largest_state_is_written(order):
    edges = master_edges()
    assert [edge.senses() for edge in edges] == [("rise", "fall"), ("fall", "rise")]

    # One state rises dearer and the other falls dearer, so each table takes from both
    rise, fall = (0.012, 0.009), (0.011, 0.013)
    energies = [(rise[0], fall[0]), (fall[1], rise[1])]
    if order == "second larger":
        energies = [(rise[1], fall[1]), (fall[0], rise[0])]
    entry = energy_tables("ANQ_TGFF_1", "tt", VDD, edges, synthetic_values(edges, energies))["D"]["CLK"]
    assert entry["rise"] == pytest.approx([0.012] * len(SLEWS_NS))
    assert entry["fall"] == pytest.approx([0.013] * len(SLEWS_NS))
    assert entry["rise_spread"] == pytest.approx([0.003] * len(SLEWS_NS))
    assert entry["fall_spread"] == pytest.approx([0.002] * len(SLEWS_NS))


def test_leakage_is_taken_off_the_edges():
    edges = master_edges()
    values = synthetic_values(edges, [(0.004, 0.006), (0.005, 0.007)], quiet_current=1e-7)
    entry = energy_tables("ANQ_TGFF_1", "tt", VDD, edges, values)["D"]["CLK"]
    assert entry["rise"] == pytest.approx([0.007] * len(SLEWS_NS))
    assert entry["fall"] == pytest.approx([0.006] * len(SLEWS_NS))


def test_a_negative_cycle_after_the_leakage_fails():
    edges = master_edges()

    # The second state's edges take 1 fJ less than its quiet windows say it leaks
    values = synthetic_values(edges, [(0.004, 0.006), (-0.0015, 0.0005)])
    with pytest.raises(CharacteriseError, match=r"ANQ_TGFF_1 tt D under 'CLK' in state CLK=1 D=1 Q=1: a rise and"
                                                r" a fall at slew 0.0186 ns take -1 fJ, below zero"):
        energy_tables("ANQ_TGFF_1", "tt", VDD, edges, values)


def test_one_edge_below_zero_is_kept():
    edges = master_edges()
    values = synthetic_values(edges, [(-0.001, 0.006), (0.004, 0.002)])
    entry = energy_tables("ANQ_TGFF_1", "tt", VDD, edges, values)["D"]["CLK"]
    assert entry["states"]["CLK=1 D=0 Q=0"]["rise"][0] == pytest.approx(-0.001)


def test_q_moving_during_the_edges_fails():
    edges = master_edges()
    values = synthetic_values(edges, [(0.004, 0.006), (0.005, 0.007)], q_offset=-0.2)
    with pytest.raises(CharacteriseError, match="D under 'CLK' in state CLK=1 D=0 Q=0: Q moved"):
        energy_tables("ANQ_TGFF_1", "tt", VDD, edges, values)


def leakage_output(cell, powers, q_offset=0.0):
    """Trial lines of a leakage run, with each state's early and late power in pW"""
    lines = []
    for index, (state, (early, late)) in enumerate(zip(leakage_states(cell), powers)):
        level = state.stored * VDD + q_offset
        for name, value in zip(LEAKAGE_NAMES, (early * 1e-12, late * 1e-12, level, level)):
            lines.append(f"trial 0 s{index}_{name} = {value:.6g}")
    return "\n".join(lines) + "\n"


def test_leakage_is_read_in_every_state(netlist):
    text = leakage_output("ANQ_TGFF_1", [(300.0 + index, 300.0 + index) for index in range(8)])
    figures = leakage("ANQ_TGFF_1", "tt", None, netlist, runner=lambda folder, deck: text)
    assert figures["states"]["!CLK&!D&!Q"] == pytest.approx(300.0)
    assert figures["states"]["CLK&D&Q"] == pytest.approx(307.0)
    assert figures["mean"] == pytest.approx(303.5)


@pytest.mark.parametrize("early, q_offset, words", [
    (290.0, 0.0, r"leakage in state CLK=0 D=0 Q=0: not settled, 290 pW and then 300 pW"),
    (300.0, 0.5, r"leakage in state CLK=0 D=0 Q=0: Q lies between"),
])
def test_unsettled_or_lost_state_fails(netlist, early, q_offset, words):
    powers = [(early, 300.0)] * 8
    text = leakage_output("ANQ_TGFF_1", powers, q_offset)
    with pytest.raises(CharacteriseError, match=words):
        leakage("ANQ_TGFF_1", "tt", None, netlist, runner=lambda folder, deck: text)


def test_liberty_groups_round_trip(netlist):
    figures = internal_energy("ANQ_TGFF_1", "tt", None, netlist, runner=replay("tgff_tt.out"))
    leaks = {"states": {"!CLK&D&Q": 300.25, "CLK&D&Q": 400.5}, "mean": 350.375}
    groups, mean = leakage_groups(leaks)
    cell = Group("cell", ["ANQ_TGFF_1"], attributes=[Attribute("cell_leakage_power", mean)])
    cell.groups += groups
    pin = Group("pin", ["D"], attributes=[Attribute("direction", "input")])
    pin.groups += internal_power_groups(figures["D"])
    cell.groups.append(pin)
    library = Group("library", ["case"], groups=[power_template(), cell])

    parsed = parse_liberty(str(library))
    template = parsed.get_groups("power_lut_template")[0]
    assert template.args[0] == POWER_TEMPLATE and str(template["variable_1"]) == "input_transition_time"
    cell = parsed.get_groups("cell")[0]
    assert float(cell["cell_leakage_power"]) == pytest.approx(350.375)
    assert {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")} \
        == leaks["states"]
    powers = cell.get_groups("pin")[0].get_groups("internal_power")
    assert [str(group["when"]).strip('"') for group in powers] == ["CLK", "!CLK"]
    rise = powers[1].get_groups("rise_power")[0]
    assert rise.args[0] == POWER_TEMPLATE
    assert list(rise.get_array("values")[0]) == pytest.approx(figures["D"]["!CLK"]["rise"], abs=1e-6)


# A step inside and outside each tolerance, as a share of the expected figure
STEP = 0.005


@pytest.mark.parametrize("side", [1, -1], ids=["measured above", "measured below"])
def test_asleep_cycle_comparison_holds_its_tolerance(side):
    expected = 0.0049e-15
    for offset, passes in ((ASLEEP_TOLERANCE - STEP, True), (ASLEEP_TOLERANCE + STEP, False)):
        measured = expected * (1 + side * offset)
        print(f"energy: asleep cycle at {measured / expected:.3f} of the characteriser's")
        if passes:
            assert asleep_cycle_agrees(measured, expected) == pytest.approx(1 + side * offset)
        else:
            with pytest.raises(CrossCheckError, match="asleep CLK cycle: .* outside"):
                asleep_cycle_agrees(measured, expected)


@pytest.mark.parametrize("side", [1, -1], ids=["measured above", "measured below"])
def test_sleep_entry_comparison_holds_its_tolerance(side):
    awake, asleep, sleep_rise, sleep_fall = 24.0e-15, 0.0049e-15, 4.89e-15, 9.59e-15
    for offset, passes in ((ENTRY_TOLERANCE - STEP, True), (ENTRY_TOLERANCE + STEP, False)):
        pair = awake + asleep + sleep_fall + sleep_rise * (1 + side * offset)
        print(f"energy: sleep entry at {1 + side * offset:.3f} of SLEEP's rise")
        if passes:
            assert sleep_entry_agrees(pair, awake, asleep, sleep_fall, sleep_rise) == pytest.approx(1 + side * offset)
        else:
            with pytest.raises(CrossCheckError, match="sleep entry: .* outside"):
                sleep_entry_agrees(pair, awake, asleep, sleep_fall, sleep_rise)


def bank_leakage_output(cell, powers, lost=None):
    """Trial lines of a bank's leakage run, with each state's power in pW and each output at its
    stored level, or one output of one state half way"""
    lines = []
    for index, (state, power) in enumerate(zip(leakage_states(cell), powers)):
        lines += [f"trial 0 s{index}_early = {power * 1e-12:.6g}", f"trial 0 s{index}_late = {power * 1e-12:.6g}"]
        for output, bit in zip(state.outputs, state.bits()):
            level = VDD / 2 if (index, output) == lost else bit * VDD
            lines += [f"trial 0 s{index}_qlow{output[1:]} = {level:.6g}", f"trial 0 s{index}_qhigh{output[1:]} = {level:.6g}"]
    return "\n".join(lines) + "\n"


def test_a_banks_leakage_states_hold_every_bit_alike():
    states = leakage_states("ANQ_GDFF4_1")
    assert len(states) == 16
    for state in states:
        levels = dict(state.levels)
        assert len({levels[f"D{bit}"] for bit in range(4)}) == 1
        assert state.bits() == (state.stored,) * 4
    assert states[0].when() == "!CLK&!D0&!D1&!D2&!D3&!SLEEP&!Q0&!Q1&!Q2&!Q3"
    floating = [state for state in states if dynamic("ANQ_GDFF4_1", state)]
    assert [dict(state.levels)["D0"] + state.stored for state in floating] == [1, 1]


@pytest.mark.parametrize("order", ["D and Q at 0 least", "D and Q at 0 most"])
def test_a_banks_leakage_is_the_mean_over_its_bits_by_clk_and_sleep(netlist, order):
    states = leakage_states("ANQ_GDFF2_1")
    powers = [300.0 + 10.0 * index for index in range(len(states))]
    if order == "D and Q at 0 most":
        powers = powers[::-1]
    text = bank_leakage_output("ANQ_GDFF2_1", powers)
    figures = leakage("ANQ_GDFF2_1", "tt", None, netlist, runner=lambda folder, deck: text)
    assert sorted(figures["states"]) == sorted(["!CLK&!SLEEP", "!CLK&SLEEP", "CLK&!SLEEP", "CLK&SLEEP"])
    for when, value in figures["states"].items():
        chosen = [power for state, power in zip(states, powers) if state.when().startswith(when.split("&")[0] + "&")
                  and f"&{when.split('&')[1]}&" in f"&{state.when()}&"]
        assert len(chosen) == 4
        assert value == pytest.approx(sum(chosen) / 4)
    assert figures["mean"] == pytest.approx(sum(powers) / len(powers))
    assert len(figures["measured"]) == 16


def test_a_bank_state_that_loses_one_bit_fails_naming_it(netlist):
    text = bank_leakage_output("ANQ_GDFF2_1", [300.0] * 16, lost=(3, "Q1"))
    with pytest.raises(CharacteriseError, match=r"ANQ_GDFF2_1 tt leakage in state CLK=0 D0=1 D1=1 SLEEP=0 Q0=1"
                                                r" Q1=1: Q1 lies between 0\.600 and 0\.600 V"):
        leakage("ANQ_GDFF2_1", "tt", None, netlist, runner=lambda folder, deck: text)


def test_a_banks_leakage_output_without_one_bit_fails_naming_it(netlist):
    text = "\n".join(line for line in bank_leakage_output("ANQ_GDFF2_1", [300.0] * 16).splitlines()
                     if not line.startswith("trial 0 s5_qhigh1"))
    with pytest.raises(CharacteriseError, match=r"ANQ_GDFF2_1 tt leakage in state .*: the ngspice output has no"
                                                r" qhigh1 for trial 0"):
        leakage("ANQ_GDFF2_1", "tt", None, netlist, runner=lambda folder, deck: text)


def test_a_banks_data_inputs_take_the_whens_of_d_and_toggle_alone():
    edges = cell_edges("ANQ_GDFF2_1")
    whens = {(edge.pin, edge.when) for edge in edges}
    assert ("D1", "!SLEEP & !CLK") in whens and ("CLK", "SLEEP") in whens and ("SLEEP", "CLK") in whens
    for edge in edges:
        levels = dict(edge.state.levels)
        assert levels["D0"] == levels["D1"] == edge.state.stored
        start, events = setting_events("ANQ_GDFF2_1", edge.state)
        assert start["D0"] == start["D1"] == edge.state.stored
    deck = energy_deck("ANQ_GDFF2_1", "tt", "cell.spice", edges, indices=[4])
    source = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}
    assert edges[4].pin == "D0"
    assert source["VD04"].count("{vdd}") > source["VD14"].count("{vdd}")
    assert "X4 clk4 d04 d14 sleep4 q4_0 q4_1 vdd4 vss ANQ_GDFF2_1" in deck


def test_a_banks_mixed_state_leaks_the_mean_of_its_uniform_states(tmp_path):
    # Second simulation: a bank whose bits differ leaks the mean of the states in which every bit
    # holds what one of them does, which is what the bank's leakage tables take
    netlist = tmp_path / "ANQ_GDFF2_1.spice"
    netlist.write_text(schematic_text(ROOT / "cells" / "ANQ_GDFF2_1" / "ANQ_GDFF2_1.topology"))
    results = {}
    for clock, sleep in ((1, 1), (1, 0)):
        def state(d0, q0, d1, q1):
            return State((("CLK", clock), ("D0", d0), ("D1", d1), ("SLEEP", sleep)), (q0, q1), ("Q0", "Q1"))

        states = [state(0, 0, 0, 0), state(1, 1, 1, 1), state(0, 0, 1, 1), state(1, 0, 1, 0), state(0, 1, 0, 1),
                  state(1, 0, 0, 1)]
        print(f"energy: leakage of ANQ_GDFF2_1 at tt with CLK={clock} SLEEP={sleep}, uniform and mixed bits")
        powers = state_leakage("ANQ_GDFF2_1", "tt", tmp_path / f"c{clock}s{sleep}", netlist, states)
        results[(clock, sleep)] = powers
        uniform_00, uniform_11, mixed, uniform_10, uniform_01, mixed_10_01 = powers
        print(f"energy:   {', '.join(f'{power:.5g}' for power in powers)} pW")
        assert mixed == pytest.approx((uniform_00 + uniform_11) / 2, rel=0.02)
        assert mixed_10_01 == pytest.approx((uniform_10 + uniform_01) / 2, rel=0.02)
