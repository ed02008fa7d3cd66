"""Rising-edge race testbench tests"""

import pytest

from anquo import race
from anquo.race import RaceError, cases, judge
from anquo.wake import TOPOLOGY, fall, rise, schematic_text

VDD = 1.2


def measures_for(case, s_min=0.0, s_max=0.0, q_min=0.0, q_max=0.0, q=0.0):
    return {f"s_min_{case.name}": s_min, f"s_max_{case.name}": s_max, f"q_min_{case.name}": q_min,
            f"q_max_{case.name}": q_max, f"q_held_{case.name}": q}


def first():
    return cases()[0]


def test_d_reverses_in_the_low_phase_before_the_rise():
    for case in cases():
        assert fall(0) < case.change <= rise(1), case.name


@pytest.mark.parametrize("departure, keeps", [(0.119, True), (0.121, False), (-0.121, False)])
def test_s_departure_just_inside_and_past_its_bound(departure, keeps):
    case = first()
    values = measures_for(case, s_min=min(0.0, departure), s_max=max(0.0, departure))
    assert judge(case, values, VDD)["keeps"] == keeps


@pytest.mark.parametrize("low, high", [(-0.121, 0.0), (0.0, 0.121)])
def test_q_moving_either_way_breaks_the_bound(low, high):
    case = first()
    assert not judge(case, measures_for(case, q_min=low, q_max=high), VDD)["keeps"]


def test_missing_measure_and_unstored_bit_fail():
    case = first()
    values = measures_for(case)
    del values[f"s_max_{case.name}"]
    with pytest.raises(RaceError, match="no measure"):
        judge(case, values, VDD)
    with pytest.raises(RaceError, match="does not store 0"):
        judge(case, measures_for(case, q=0.6), VDD)


def test_schematic_keeps_the_bound_at_tt(tmp_path):
    results = race.run_corner("tt", schematic_text(TOPOLOGY), tmp_path)
    worst = max(figures["s"] for _, figures in results)
    print(f"race: tt schematic, largest S departure {worst * 1e3:.1f} mV")
    assert all(figures["keeps"] for _, figures in results)
