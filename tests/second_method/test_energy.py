"""Second methods for the internal energy and leakage of the characteriser"""

import pytest

from anquo.crosscheck import (AWAKE_CLOCK_NETS, AWAKE_PHASES, CORNERS, EXTRACTED, HAND_TOLERANCE,
                              CrossCheckError, agree, asleep_leakage, cycle_energy, read_extracted,
                              unit_capacitances)
from anquo.energy import internal_energy, leakage
from anquo.library import SLEWS_NS

VDD = CORNERS["tt"][1]


def test_clk_energy_awake_matches_cv2_of_the_clock_nets(tmp_path):
    print("energy: CLK edges of ANQ_GDFF_1 at tt in ngspice")
    figures = internal_energy("ANQ_GDFF_1", "tt", tmp_path / "energy", EXTRACTED / "ANQ_GDFF_1.spice",
                              pins=("CLK",))
    awake = figures["CLK"]["!SLEEP"]
    measured = (awake["rise"][1] + awake["fall"][1]) * 1e-12

    print("energy: C V^2 of the clock nets from the extracted netlist")
    transistors, capacitors = read_extracted(EXTRACTED / "ANQ_GDFF_1.spice", "ANQ_GDFF_1")
    units = unit_capacitances(tmp_path / "units", "tt")
    hand = sum(cycle_energy(transistors, capacitors, AWAKE_PHASES, AWAKE_CLOCK_NETS, units, VDD).values())
    ratio = agree(measured, hand, HAND_TOLERANCE, "CLK rise and fall awake")
    print(f"energy: CLK awake {measured * 1e15:.2f} fJ a cycle at {SLEWS_NS[1]} ns, C V^2 of"
          f" {', '.join(AWAKE_CLOCK_NETS)} {hand * 1e15:.2f} fJ, ratio {ratio:.3f}")
    for wrong, right in ((2 * measured, hand), (measured, 2 * hand)):
        with pytest.raises(CrossCheckError, match="outside"):
            agree(wrong, right, HAND_TOLERANCE, "CLK awake off by two")


def test_asleep_leakage_matches_the_dc_operating_point(tmp_path):
    print("energy: leakage of ANQ_GDFF_1 at tt in ngspice")
    states = leakage("ANQ_GDFF_1", "tt", tmp_path / "leakage", EXTRACTED / "ANQ_GDFF_1.spice")["states"]
    measured = (states["CLK&D&SLEEP&Q"] + states["!CLK&D&SLEEP&Q"]) / 2

    # The DC point takes VDD alone, and leaves out the gate leakage that the inputs at VDD supply
    print("energy: DC operating point of the asleep cell storing a 1")
    hand = asleep_leakage(tmp_path / "dc", "tt")[1] * 1e12
    ratio = agree(measured, hand, HAND_TOLERANCE, "asleep leakage storing a 1")
    print(f"energy: asleep with D and Q at 1, {measured:.1f} pW held against {hand:.1f} pW at DC,"
          f" ratio {ratio:.3f}")
    for wrong, right in ((2 * measured, hand), (measured, 2 * hand)):
        with pytest.raises(CrossCheckError, match="outside"):
            agree(wrong, right, HAND_TOLERANCE, "asleep leakage off by two")
