"""Second methods for the figures of the power and delay benches"""

import subprocess
from pathlib import Path

import pytest

from anquo.benches import IDLE_PERIOD_NS
from anquo.crosscheck import (ASLEEP_CLOCK_NETS, ASLEEP_PHASES, AWAKE_CLOCK_NETS, AWAKE_PHASES,
                              CORNERS, EXTRACTED, HAND_TOLERANCE, SAME_DECK_TOLERANCE, CrossCheckError,
                              agree, asleep_leakage, bench_figures, cycle_energy, plain_deck,
                              read_extracted, run_ngspice, ngspice_folder, unit_capacitances)

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "second_method"
CELLS = ("ANQ_GDFF_1", "ANQ_TGFF_1", "sg13g2_dfrbp_1", "sg13g2_buf_2")
CORNER = "tt"
VDD = CORNERS[CORNER][1]
FREQUENCY = 1e9 / IDLE_PERIOD_NS


@pytest.fixture(scope="module")
def extracted():
    print("second method: signoff extract of", " ".join(CELLS))
    result = subprocess.run(["signoff", "extract", "signoff/anquo.toml", *CELLS], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_extracted(EXTRACTED / "ANQ_GDFF_1.spice", "ANQ_GDFF_1")


@pytest.fixture(scope="module")
def units():
    return unit_capacitances(BUILD / "units", CORNER)


@pytest.fixture(scope="module")
def idle():
    return bench_figures("idle_gdff_1", CORNER, post=True)


def test_tcq_bench_matches_a_plain_ngspice_run(extracted):
    bench = bench_figures("tcq", CORNER)
    deck = plain_deck((ROOT / "benches" / "power" / "tcq.cir").read_text(), CORNER, CELLS)
    plain = run_ngspice(ngspice_folder(BUILD / "tcq"), deck)
    for name in ("gdff_1_rise_ps", "gdff_1_fall_ps", "dfrbp_rise_ps", "dfrbp_fall_ps"):
        ratio = agree(bench[name], plain[name], SAME_DECK_TOLERANCE, f"tcq {name}")
        print(f"second method: {name} {bench[name]:.2f} ps in signoff, {plain[name]:.2f} ps plain,"
              f" ratio {ratio:.4f}")


def awake_energy(extracted, units, nets=AWAKE_CLOCK_NETS):
    transistors, capacitors = extracted
    return cycle_energy(transistors, capacitors, AWAKE_PHASES, nets, units, VDD)


def test_awake_clock_power_matches_cv2f(extracted, units, idle):
    hand = sum(awake_energy(extracted, units).values()) * FREQUENCY * 1e6
    for tag in ("d0", "d1"):
        measured = idle[f"awake_{tag}_vdd_uw"]
        ratio = agree(measured, hand, HAND_TOLERANCE, f"awake VDD power with D held at {tag[1]}")
        print(f"second method: awake {tag} {measured:.4f} uW, C V^2 f {hand:.4f} uW, ratio {ratio:.3f}")


@pytest.mark.parametrize("left_out", AWAKE_CLOCK_NETS)
def test_awake_calculation_without_a_net_fails(extracted, units, idle, left_out):
    nets = [net for net in AWAKE_CLOCK_NETS if net != left_out]
    hand = sum(awake_energy(extracted, units, nets).values()) * FREQUENCY * 1e6
    with pytest.raises(CrossCheckError, match="outside"):
        agree(idle["awake_d0_vdd_uw"], hand, HAND_TOLERANCE, f"awake without {left_out}")


def test_awake_calculation_off_by_two_fails(extracted, units, idle):
    hand = sum(awake_energy(extracted, units).values()) * FREQUENCY * 1e6
    for measured, expected in ((idle["awake_d0_vdd_uw"], 2 * hand), (2 * idle["awake_d0_vdd_uw"], hand)):
        with pytest.raises(CrossCheckError, match="outside"):
            agree(measured, expected, HAND_TOLERANCE, "awake off by two")


def test_clk_pin_power_matches_cv2f(extracted, units, idle):
    transistors, capacitors = extracted
    energy = cycle_energy(transistors, capacitors, AWAKE_PHASES, ("CLK",), units, VDD)["CLK"]
    hand = energy * FREQUENCY * 1e6
    measured = idle["awake_clk_pin_uw"]
    ratio = agree(measured, hand, HAND_TOLERANCE, "CLK pin power")
    print(f"second method: CLK pin {measured:.4f} uW, C V^2 f {hand:.4f} uW, ratio {ratio:.3f}")


# A listed miss, kept as it fails: with the footer nothing switches on VDD while asleep, and the
# bench's 40 ns window after the sleep entry holds a stored 0 on S below the level that its DC
# operating point reaches, so the two differ by more than the tolerance in both directions.
@pytest.mark.xfail(strict=True, reason="asleep VDD power is at leakage level and not in its DC state within the window")
def test_asleep_power_is_leakage_and_whatever_still_switches(extracted, units, idle):
    transistors, capacitors = extracted
    switching = cycle_energy(transistors, capacitors, ASLEEP_PHASES, ASLEEP_CLOCK_NETS, units, VDD)
    dynamic = sum(switching.values()) * FREQUENCY
    leakage = asleep_leakage(BUILD / "leakage", CORNER)
    for bit in (0, 1):
        hand = (leakage[bit] + dynamic) * 1e6
        measured = idle[f"asleep_d{bit}_vdd_uw"]
        print(f"second method: asleep d{bit} {measured * 1e3:.2f} nW, leakage {leakage[bit] * 1e9:.2f} nW"
              f" and C V^2 f {dynamic * 1e9:.2f} nW")
        agree(measured, hand, HAND_TOLERANCE, f"asleep VDD power with D held at {bit}")


def test_asleep_power_shows_the_input_inverter_stopped(extracted, units, idle):
    transistors, capacitors = extracted
    stopped = cycle_energy(transistors, capacitors, {"CLK": 1, "ckb": -1}, ("ckb",), units, VDD)
    running = sum(stopped.values()) * FREQUENCY * 1e6
    for bit in (0, 1):
        measured = idle[f"asleep_d{bit}_vdd_uw"]
        print(f"second method: asleep d{bit} {measured:.5f} uW against {running:.4f} uW if CKB still switched")
        assert measured < 0.1 * running
