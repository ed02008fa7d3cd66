"""Wake and sleep testbench tests"""

from pathlib import Path

import pytest

from anquo import wake
from anquo.wake import Case, WakeError, allowed_edge, cases, fall, judge, rise, verdicts

VDD = 1.2
CASES = Path(__file__).parent / "cases" / "wake"


def measures_for(case, gck=1.2, s_min=0.0, s_max=0.0, q_min=0.0, q_max=0.0, s_held=0.0, q=0.0):
    return {f"gck_min_{case.name}": gck, f"s_min_{case.name}": s_min, f"s_max_{case.name}": s_max,
            f"q_min_{case.name}": q_min, f"q_max_{case.name}": q_max, f"s_held_{case.name}": s_held,
            f"q_stored_{case.name}": q}


def stored_zero():
    return next(case for case in cases() if case.name == "wake0_2")


def test_legal_edges_lie_in_the_high_phase():
    ramp = wake.ramp_ns()
    for case in cases():
        cycle = 2 if case.kind == "wake" else 1
        inside = rise(cycle) + ramp <= case.edge and case.edge + ramp <= fall(cycle)
        assert inside == case.legal, case.name


def test_every_kind_and_bit_has_a_planted_case():
    planted = {(case.kind, case.bit) for case in cases() if not case.legal}
    assert planted == {("wake", 0), ("wake", 1), ("sleep", 0), ("sleep", 1)}
    for case in cases():
        if not case.legal:
            assert fall(1) < case.edge < rise(2), case.name


def test_edges_span_the_allowed_part_of_the_high_phase():
    assert allowed_edge(2, 0.0) == pytest.approx(rise(2) + wake.ramp_ns())
    assert allowed_edge(2, 1.0) == pytest.approx(fall(2) - wake.ramp_ns())


@pytest.mark.parametrize("offset, keeps", [(0.119, True), (0.121, False), (-0.121, False)])
def test_s_just_inside_and_past_its_bound(offset, keeps):
    case = stored_zero()
    held = 0.2
    values = measures_for(case, s_held=held, s_min=min(held, held + offset), s_max=max(held, held + offset))
    assert judge(case, values, VDD)["keeps"] == keeps


@pytest.mark.parametrize("gck, keeps", [(1.081, True), (1.079, False)])
def test_gck_just_inside_and_past_its_bound(gck, keeps):
    case = stored_zero()
    assert judge(case, measures_for(case, gck=gck), VDD)["keeps"] == keeps


@pytest.mark.parametrize("low, high", [(-0.13, 0.0), (0.0, 0.13)])
def test_q_moving_either_way_breaks_the_bound(low, high):
    case = stored_zero()
    assert not judge(case, measures_for(case, q_min=low, q_max=high), VDD)["keeps"]


def test_planted_case_passes_only_when_it_breaks():
    planted = next(case for case in cases() if case.name == "wake0_low")
    broken = measures_for(planted, gck=0.0, s_max=1.2, q_max=1.2)
    quiet = measures_for(planted)
    assert verdicts([planted], broken, VDD)[0][1]["pass"]
    assert not verdicts([planted], quiet, VDD)[0][1]["pass"]


def test_missing_measure_fails():
    case = stored_zero()
    values = measures_for(case)
    del values[f"s_held_{case.name}"]
    with pytest.raises(WakeError, match="no measure s_held_wake0_2"):
        judge(case, values, VDD)


def test_a_cell_that_never_stored_its_bit_fails():
    case = stored_zero()
    with pytest.raises(WakeError, match="does not store 0"):
        judge(case, measures_for(case, q=0.6), VDD)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_schematic_keeps_the_bounds_and_breaks_the_planted_cases(corner, tmp_path):
    text = wake.schematic_text(wake.TOPOLOGY)
    print(f"wake: {corner} on the schematic of ANQ_GDFF_1")
    results, overlap = wake.run_corner(corner, text, tmp_path / corner)
    for line in wake.report(corner, "schematic", results):
        print(line)
    failed = [case.name for case, figures in results if not figures["pass"]]
    assert not failed
    assert any(not case.legal for case, _ in results)
    assert overlap > 0


def test_a_separate_deck_gives_the_same_figures(tmp_path):
    corner = "tt"
    text = wake.schematic_text(wake.TOPOLOGY)
    results, overlap = wake.run_corner(corner, text, tmp_path / "bench")
    figures = next(figures for case, figures in results if case.name == "wake0_2")

    hand = wake.run_cell_deck(corner, text, tmp_path / "hand", (CASES / "single_wake.cir").read_text())
    change = max(abs(hand["s_min"] - hand["s_held"]), abs(hand["s_max"] - hand["s_held"]))
    print(f"wake: GCK {figures['gck']:.4f} and {hand['gck_min']:.4f} V, S change {figures['s'] * 1e3:.2f}"
          f" and {change * 1e3:.2f} mV, overlap {overlap * 1e12:.2f} and {hand['overlap'] * 1e12:.2f} ps")
    assert hand["q_held"] < 0.1 * VDD
    assert figures["gck"] == pytest.approx(hand["gck_min"], abs=0.002)
    assert figures["s"] == pytest.approx(change, abs=0.002)
    assert overlap == pytest.approx(hand["overlap"], rel=0.02)
