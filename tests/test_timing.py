"""Tests of the demo block's timing step"""

import pytest

from anquo import timing

PERIOD = 2.5

HEAD = """summary: clock period {period}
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
