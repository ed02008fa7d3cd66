"""Activity pattern reader tests"""

from pathlib import Path

import pytest

from anquo.patterns import PatternError, read_patterns

CASES = Path(__file__).parent / "cases" / "power"
COMMITTED = Path(__file__).parent.parent / "benches" / "power" / "activity.patterns"


def test_committed_patterns_are_the_papers():
    patterns = read_patterns(COMMITTED)
    assert [pattern.bits for pattern in patterns] == [
        "0100000000000000", "1111111111111111", "0000000000000000",
        "1111010110010000", "1010101010101010"]
    assert [pattern.name for pattern in patterns] == ["p1", "p2", "p3", "p4", "p5"]


def test_changes_count_the_repeating_pattern():
    # The paper gives data activities of 0, 0, 0.5 and 1 for the last four
    patterns = read_patterns(COMMITTED)
    assert [pattern.changes for pattern in patterns] == [2, 0, 0, 8, 16]


def test_settling_cycle_holds_the_last_bit():
    pattern = read_patterns(CASES / "two.patterns")[0]
    assert pattern.bit(0) == 1
    assert pattern.bit(1) == 0
    assert pattern.bit(16) == 1
    assert pattern.bit(17) == 0


@pytest.mark.parametrize("case, words", [
    ("garbled.patterns", "other than 0 and 1"),
    ("short.patterns", "15 bits"),
    ("long.patterns", "17 bits"),
    ("twice.patterns", "given twice"),
    ("three_fields.patterns", "found 3 fields"),
    ("empty.patterns", "no patterns"),
    ("missing.patterns", "not found"),
])
def test_bad_pattern_files_fail(case, words):
    with pytest.raises(PatternError, match=words):
        read_patterns(CASES / case)
