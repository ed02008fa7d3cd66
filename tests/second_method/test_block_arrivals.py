"""Second method for the SLEEP fall check of the demo block"""

import re

import pytest

from anquo import timing

BUILD = timing.ROOT / "build" / "second_method" / "block_arrivals"
RULE_CHECK = timing.ROOT / "blocks" / "demo" / "rule_check.tcl"
CORNER = "ss"
TOLERANCE_NS = 0.0002
ROW = re.compile(r"^(\S+)/SLEEP \(\S+\)\s+\S+\s+\S+\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")

# EN and CLEAR timed against the CLK rise reach the latches while they are open, so that SLEEP
# falls through a transparent latch, later than its GATE opens it
LATE_INPUTS = "set_input_delay 0.5 -clock core_clock [get_ports {EN CLEAR}]\n"


def data_check_slacks(text):
    body = text.split("section: rule", 1)[1].split("section: end", 1)[0]
    slacks = {}
    for line in body.splitlines():
        match = ROW.match(line.strip())
        if match:
            slacks[match.group(1)] = float(match.group(2))
    return slacks


@pytest.mark.parametrize("variant", ["block", "late_inputs"])
def test_fall_margins_equal_the_data_check_slacks(variant):
    BUILD.mkdir(parents=True, exist_ok=True)
    more = None
    if variant == "late_inputs":
        more = BUILD / "late_inputs.sdc"
        more.write_text(LATE_INPUTS)
    block = timing.BLOCK
    print(f"block_arrivals: {variant}: anquo.timing and OpenSTA data checks at {CORNER}", flush=True)

    # margins of the timing step
    report = timing.parse_report(timing.run_sta(block, CORNER, BUILD / f"{variant}_timing.rpt", more_constraints=more))
    setup = timing.read_setup(timing.SLEEP_TIMING, CORNER)
    assert setup < 0, "the comparison assumes the data check's zero setup"
    margins = {instance: margin for margin, instance in timing.fall_margins(report.arrivals, report.period, setup)}

    # slacks of the data checks
    text = timing.run_sta(block, CORNER, BUILD / f"{variant}_rule.rpt", more_constraints=more, script=RULE_CHECK)
    slacks = data_check_slacks(text)

    assert set(slacks) == set(margins) and len(margins) == report.gated
    for instance in sorted(margins):
        print(f"block_arrivals: {instance}: margin {margins[instance]:.4f} ns, data check {slacks[instance]:.4f} ns",
              flush=True)
        assert abs(margins[instance] - slacks[instance]) <= TOLERANCE_NS
    if variant == "late_inputs":
        assert min(margins.values()) < 0, "the late inputs must make some SLEEP fall too late"
