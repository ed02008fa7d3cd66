"""Power bench reader tests"""

import re
from pathlib import Path

import pytest

from anquo import power
from anquo.benches import activity_plan, idle_plan
from anquo.patterns import read_patterns
from anquo.power import ReportError, figures, read_measures

CASES = Path(__file__).parent / "cases" / "power"
IDLE_LOG = CASES / "idle_measures.txt"
VDD = 1.2


def edited_log(tmp_path, changes=None, drop=()):
    """The idle case log with some measures given new values and some left out"""
    changes = changes or {}
    lines = []
    for line in IDLE_LOG.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in drop:
            continue
        if name in changes:
            line = f"{name} = {changes[name]}"
        lines.append(line)
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def total_power(measures, flop, pins):
    own = -VDD * measures[f"i_{flop}_idle_vdd"]
    for pin, wave in pins.items():
        own += -VDD * (measures[f"i_{flop}_idle_{pin}"] - measures[f"i_ref_{wave}_idle"])
    return own


def idle_pins(mode, data):
    if mode == "dfrbp":
        return {"clk": "clk", "d": data, "reset_b": "high"}
    return {"clk": "clk", "d": data, "sleep": "asleep" if mode == "asleep" else "low"}


def idle_ratio(measures, numerator, denominator, tag, data):
    return (total_power(measures, f"{numerator}_{tag}", idle_pins(numerator, data))
            / total_power(measures, f"{denominator}_{tag}", idle_pins(denominator, data)))


def test_idle_ratios_follow_the_log():
    measures = read_measures(IDLE_LOG)
    values = dict(figures(idle_plan(), measures, VDD))
    expected = max(idle_ratio(measures, "asleep", "awake", "d0", "low"),
                   idle_ratio(measures, "asleep", "awake", "d1", "high"))
    assert values["asleep_to_awake"] == pytest.approx(expected, rel=1e-9)
    assert values["asleep_d0_vdd_uw"] == pytest.approx(-VDD * measures["i_asleep_d0_idle_vdd"] * 1e6)


def test_pin_power_is_the_driver_less_the_unloaded_one():
    measures = read_measures(IDLE_LOG)
    values = dict(figures(idle_plan(), measures, VDD))
    pins = [-VDD * (measures[f"i_awake_{tag}_idle_clk"] - measures["i_ref_clk_idle"]) * 1e6
            for tag in ("d0", "d1")]
    assert values["awake_clk_pin_uw"] == pytest.approx(max(pins))
    assert 0.3 < values["awake_clk_pin_uw"] < 0.6


@pytest.mark.parametrize("worse", ["d0", "d1"])
def test_worse_of_d_held_low_and_high_is_printed(tmp_path, worse):
    measures = read_measures(IDLE_LOG)
    name = f"i_asleep_{worse}_idle_vdd"
    path = edited_log(tmp_path, {name: measures[name] * 1.5})
    edited = read_measures(path)
    values = dict(figures(idle_plan(), edited, VDD))
    ratios = {"d0": idle_ratio(edited, "asleep", "awake", "d0", "low"),
              "d1": idle_ratio(edited, "asleep", "awake", "d1", "high")}
    assert ratios[worse] > ratios["d1" if worse == "d0" else "d0"]
    assert values["asleep_to_awake"] == pytest.approx(ratios[worse])
    assert values["asleep_uw"] == pytest.approx(values[f"asleep_{worse}_uw"])


def test_wrong_final_bit_fails(tmp_path):
    path = edited_log(tmp_path, {"q_awake_d1_idle": 0.6})
    with pytest.raises(ReportError, match="awake_d1 .* must store 1"):
        figures(idle_plan(), read_measures(path), VDD)


def test_bit_just_inside_and_past_its_margin(tmp_path):
    inside = edited_log(tmp_path, {"q_awake_d0_idle": 0.119})
    figures(idle_plan(), read_measures(inside), VDD)
    past = edited_log(tmp_path, {"q_awake_d0_idle": 0.121})
    with pytest.raises(ReportError, match="must store 0"):
        figures(idle_plan(), read_measures(past), VDD)


def test_missing_denominator_run_fails(tmp_path):
    path = edited_log(tmp_path, drop={"i_awake_d0_idle_vdd"})
    with pytest.raises(ReportError, match="no measure i_awake_d0_idle_vdd"):
        figures(idle_plan(), read_measures(path), VDD)


def test_zero_denominator_fails(tmp_path):
    measures = read_measures(IDLE_LOG)
    pins = idle_pins("awake", "low")
    rest = total_power(measures, "awake_d0", pins) + VDD * measures["i_awake_d0_idle_vdd"]
    path = edited_log(tmp_path, {"i_awake_d0_idle_vdd": repr(rest / VDD)})
    with pytest.raises(ReportError, match="no ratio"):
        figures(idle_plan(), read_measures(path), VDD)


def test_failed_measure_fails(tmp_path):
    path = edited_log(tmp_path, {"i_ref_clk_idle": "failed"})
    with pytest.raises(ReportError, match="i_ref_clk_idle is 'failed'"):
        read_measures(path)


def test_truncated_log_fails(tmp_path):
    lines = IDLE_LOG.read_text().splitlines()
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines[:12]) + "\n")
    with pytest.raises(ReportError, match="no measure"):
        figures(idle_plan(), read_measures(path), VDD)


def test_empty_and_missing_logs_fail(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: No compatibility mode selected!\n")
    with pytest.raises(ReportError, match="no measures"):
        read_measures(path)
    with pytest.raises(ReportError, match="cannot read"):
        read_measures(tmp_path / "missing.log")


def test_main_needs_a_log_and_a_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert power.main(["idle_gdff_1", "--vdd", "1.2"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert power.main(["idle_gdff_1", "--log", str(IDLE_LOG)]) == 1
    assert "supply voltage" in capsys.readouterr().err


def test_main_prints_figures_from_signoffs_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(IDLE_LOG.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert power.main(["idle_gdff_1"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^asleep_to_dfrbp = 0\.\d+$", printed, re.MULTILINE)


def synthetic_activity(plan, vdd):
    """Measures in which every cell draws 1 uA per flop number and holds the right bits"""
    measures = {}
    for index, flop in enumerate(plan.flops, start=1):
        for window in plan.windows:
            measures[f"i_{flop.name}_{window.name}_vdd"] = -1e-6 * index
            for pin, wave in flop.inputs.items():
                measures[f"i_{flop.name}_{window.name}_{pin.lower()}"] = -2e-7
                measures[f"i_ref_{wave}_{window.name}"] = -1e-7
        for window, _, bit in flop.checks:
            measures[f"q_{flop.name}_{window}"] = bit * vdd
    return measures


def test_activity_ratio_names_and_values():
    plan = activity_plan(read_patterns(CASES / "two.patterns"))
    values = dict(figures(plan, synthetic_activity(plan, VDD), VDD))
    dfrbp = plan.flops.index(plan.flop("dfrbp_q1")) + 1
    gated = plan.flops.index(plan.flop("gdff_1_q1")) + 1
    expected = (gated * 1e-6 + 3 * 1e-7) / (dfrbp * 1e-6 + 3 * 1e-7)
    assert values["gdff_1_q1_100mhz_to_dfrbp"] == pytest.approx(expected)
    assert values["gdff_1_awake_q2_1ghz_to_dfrbp"] > 0
    assert values["tgff_1_q1_400mhz_vdd_uw"] == pytest.approx(
        VDD * (plan.flops.index(plan.flop("tgff_1_q1")) + 1))


def test_activity_wrong_bit_in_one_segment_fails():
    plan = activity_plan(read_patterns(CASES / "two.patterns"))
    measures = synthetic_activity(plan, VDD)
    measures["q_tgff_1_q2_400mhz"] = VDD - measures["q_tgff_1_q2_400mhz"]
    with pytest.raises(ReportError, match="tgff_1_q2 .* 400mhz window"):
        figures(plan, measures, VDD)
