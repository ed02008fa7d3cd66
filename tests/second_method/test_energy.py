"""Second methods for the internal energy and leakage of the characteriser"""

import pytest

from anquo.constraints import RAMP_PER_SLEW
from anquo.crosscheck import (AWAKE_CLOCK_NETS, AWAKE_PHASES, CORNERS, EXTRACTED, HAND_TOLERANCE,
                              CrossCheckError, agree, asleep_leakage, corner_header, cycle_energy,
                              ngspice_folder, read_extracted, run_deck, unit_capacitances)
from anquo.energy import CLOCK_SLEW_NS, asleep_cycle_agrees, internal_energy, leakage, read_values, sleep_entry_agrees
from anquo.library import SLEWS_NS

VDD = CORNERS["tt"][1]

# Long runs of a cell storing a 1, ten cycles after a capture. The period is about the spacing of
# the characteriser's asleep CLK edges, since an asleep cycle draws more the longer CLK is high
# (0.008 fJ at 10 ns against 0.005 fJ at 5.4 ns)
PERIOD_NS = 5.4
CYCLES = 10
FIRST_CYCLE = 3
RAMP_NS = CLOCK_SLEW_NS * RAMP_PER_SLEW
LEAD_NS = 0.05
STORED = 1


def fall_time(cycle):
    """The start of the CLK fall that opens a cycle, cycle 0 being the capture"""
    return 1.0 + cycle * PERIOD_NS


def ramp_points(moments, first):
    """PWL points of an input that starts at a level and toggles at the given times in ns"""
    level = first
    points = [f"0 {level * VDD}"]
    for moment in moments:
        points += [f"{moment:.6g}n {level * VDD}", f"{moment + RAMP_NS:.6g}n {(1 - level) * VDD}"]
        level = 1 - level
    return " ".join(points)


def clock_edges(cycles):
    return [moment for cycle in cycles for moment in (fall_time(cycle), fall_time(cycle) + PERIOD_NS / 2)]


def sleep_edge(cycle):
    """The middle of the high phase before a cycle's CLK fall, so that SLEEP moves while CLK is high"""
    return fall_time(cycle) - PERIOD_NS / 4


def long_run(folder, instances):
    """Supply charge in C of each instance over cycles 3 to 10, and the range of its Q"""
    lines = ["ANQ_GDFF_1 long asleep runs"] + corner_header("tt")
    lines += [f".include {EXTRACTED / 'ANQ_GDFF_1.spice'}", "VSS vss 0 0"]
    for index, (clock, sleep) in enumerate(instances):
        lines += [f"VDD{index} vdd{index} 0 {{vdd}}", f"VCLK{index} clk{index} 0 PWL({ramp_points(clock, 1)})",
                  f"VD{index} d{index} 0 {STORED * VDD}", f"VSLEEP{index} sleep{index} 0 PWL({ramp_points(sleep, 0)})",
                  f"X{index} clk{index} d{index} sleep{index} q{index} vdd{index} vss ANQ_GDFF_1",
                  f"CQ{index} q{index} 0 1f"]
    begin, end = fall_time(FIRST_CYCLE) - LEAD_NS, fall_time(CYCLES + 1) - LEAD_NS
    lines += [".option abstol=1e-15 reltol=1e-4 method=gear", ".control", "set num_threads=1",
              f"tran 1p {end + 0.1:.6g}n 0 5p"]
    for index in range(len(instances)):
        measures = {"charge": f"integ i(vdd{index}) from={begin:.6g}n to={end:.6g}n",
                    "qlow": f"min v(q{index}) from={fall_time(1):.6g}n to={end:.6g}n",
                    "qhigh": f"max v(q{index}) from={fall_time(1):.6g}n to={end:.6g}n"}
        for name, measure in measures.items():
            lines += [f"meas tran s{index}_{name} {measure}", f"echo \"trial 0 s{index}_{name} = $&s{index}_{name}\""]
    lines += ["quit", ".endc", ".end"]
    log = run_deck(ngspice_folder(folder), "\n".join(lines) + "\n")
    subjects = [f"long run {index}" for index in range(len(instances))]
    values = read_values(log, "ANQ_GDFF_1", "tt", 1, [("charge", "qlow", "qhigh")] * len(instances), subjects)
    for index, subject in enumerate(subjects):
        low, high = values[(0, f"s{index}_qlow")], values[(0, f"s{index}_qhigh")]
        assert min(low, high) > 0.9 * STORED * VDD, f"{subject}: Q moved between {low:.3f} and {high:.3f} V"
    return [-values[(0, f"s{index}_charge")] for index in range(len(instances))]


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    print(f"energy: CLK and SLEEP edges of ANQ_GDFF_1 at tt in ngspice, at {CLOCK_SLEW_NS} ns")
    figures = internal_energy("ANQ_GDFF_1", "tt", tmp_path_factory.mktemp("energy"), EXTRACTED / "ANQ_GDFF_1.spice",
                              pins=("CLK", "SLEEP"), slews=(CLOCK_SLEW_NS,))

    def cycle(pin, when, state):
        entry = figures[pin][when]["states"][state]
        return {sense: entry[sense][0] * 1e-12 for sense in ("rise", "fall")}

    awake = f"CLK=1 D={STORED} SLEEP=0 Q={STORED}"
    return {"asleep": cycle("CLK", "SLEEP", f"CLK=1 D={STORED} SLEEP=1 Q={STORED}"),
            "awake": cycle("CLK", "!SLEEP", awake), "sleep": cycle("SLEEP", "CLK", awake)}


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


def test_a_long_sleep_draws_the_asleep_clk_energy(tmp_path, characterised):
    print(f"energy: ANQ_GDFF_1 asleep for {CYCLES} cycles of {PERIOD_NS} ns, and a twin with CLK held high")
    clocked = clock_edges(range(CYCLES + 1))
    held = clock_edges(range(2))
    clocked_charge, held_charge = long_run(tmp_path / "asleep", [(clocked, [sleep_edge(1)]),
                                                                  (held, [sleep_edge(1)])])
    count = CYCLES - FIRST_CYCLE + 1
    measured = (clocked_charge - held_charge) * VDD / count
    expected = characterised["asleep"]["rise"] + characterised["asleep"]["fall"]
    ratio = asleep_cycle_agrees(measured, expected)
    print(f"energy: cycles {FIRST_CYCLE} to {CYCLES} draw {measured * 1e15:.4f} fJ a cycle less leakage, the"
          f" characteriser {expected * 1e15:.4f} fJ, ratio {ratio:.3f}")
    for wrong, right in ((2 * measured, expected), (measured, 2 * expected)):
        with pytest.raises(CrossCheckError, match="outside"):
            asleep_cycle_agrees(wrong, right)


def test_alternating_sleep_draws_the_sleep_entry(tmp_path, characterised):
    print(f"energy: ANQ_GDFF_1 alternating awake and asleep cycles of {PERIOD_NS} ns, and a twin with CLK"
          " held high")

    # Asleep in the odd cycles, with SLEEP rising before and falling after each of them
    clocked = clock_edges(range(CYCLES + 1))
    sleep = [moment for cycle in range(1, CYCLES + 2, 2) for moment in (sleep_edge(cycle), sleep_edge(cycle + 1))]
    sleep = [moment for moment in sleep if moment < fall_time(CYCLES + 1)]
    clocked_charge, held_charge = long_run(tmp_path / "alternating", [(clocked, sleep), (clock_edges(range(1)), [])])
    pairs = (CYCLES - FIRST_CYCLE + 1) / 2
    pair = (clocked_charge - held_charge) * VDD / pairs
    awake = characterised["awake"]["rise"] + characterised["awake"]["fall"]
    asleep = characterised["asleep"]["rise"] + characterised["asleep"]["fall"]
    sleep_rise, sleep_fall = characterised["sleep"]["rise"], characterised["sleep"]["fall"]
    ratio = sleep_entry_agrees(pair, awake, asleep, sleep_fall, sleep_rise)
    listed = awake + asleep + sleep_rise + sleep_fall
    print(f"energy: a pair of cycles draws {pair * 1e15:.3f} fJ less leakage, the Liberty's sum {listed * 1e15:.3f} fJ"
          f" (CLK awake {awake * 1e15:.3f}, asleep {asleep * 1e15:.4f}, SLEEP rise {sleep_rise * 1e15:.3f}, fall"
          f" {sleep_fall * 1e15:.3f}); the sleep entry {(pair - listed + sleep_rise) * 1e15:.3f} fJ against SLEEP's"
          f" rise, ratio {ratio:.3f}")
    for wrong in (2 * sleep_rise, sleep_rise / 2):
        with pytest.raises(CrossCheckError, match="outside"):
            sleep_entry_agrees(pair, awake, asleep, sleep_fall, wrong)
