"""ngspice runner and ledger tests"""

import os
import re
import shutil
import threading
import time
from dataclasses import replace
from pathlib import Path

import pytest

from anquo import characterise
from anquo.constraints import DataSetup, Runner
from anquo.library import CELLS, CharacteriseError
from anquo.ngspice import BudgetError, Ledger, RunError, Session, run_deck, transients
from anquo.wake import schematic_text

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "ngspice"

DECK = "stand-in\n.control\ntran 1p 1n\ntran 1p 2n\n.endc\n.end\n"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Puts one of the stand-ins of tests/cases/ngspice first on PATH as ngspice"""
    def choose(name):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        shutil.copy(CASES / name, folder / "ngspice")
        os.chmod(folder / "ngspice", 0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        run = tmp_path / "run"
        run.mkdir(exist_ok=True)
        return run
    return choose


def test_transients_are_counted_in_netlist_and_control():
    assert transients(DECK) == 2
    assert transients(".tran 1p 10n\n* tran in a comment\nmeas tran x find v(q) at=1n\n") == 1


def test_a_clean_run_returns_its_output_and_is_counted(stand_in):
    folder = stand_in("passes.sh")
    ledger = Ledger("ANQ_GDFF_1", "tt", budget=2)
    text = run_deck(folder, DECK, ledger=ledger, task="setup of D")
    assert "trial 1 qend = 0" in text
    assert (ledger.transients, ledger.processes) == (2, 1)
    assert ledger.by_task["setup of D"] == 2
    assert ledger.seconds >= 0
    assert "2 transients in 1 ngspice processes" in ledger.summary()


def test_one_transient_past_the_budget_stops_before_the_run(stand_in):
    folder = stand_in("passes.sh")
    ledger = Ledger("ANQ_GDFF_1", "ss", budget=3)
    run_deck(folder, DECK, ledger=ledger, task="hold of D")
    with pytest.raises(BudgetError, match="ANQ_GDFF_1 ss setup of SLEEP rising: 2 more transients would take"
                                          " the cell and corner to 4, past its budget of 3"):
        run_deck(folder, DECK, ledger=ledger, task="setup of SLEEP rising")
    assert ledger.processes == 1


def test_an_error_line_stops_the_run_at_once(stand_in):
    folder = stand_in("error_then_hang.sh")
    ledger = Ledger("ANQ_TGFF_1", "tt")
    start = time.monotonic()
    with pytest.raises(RunError, match=r"ngspice reported 'Error: unknown subckt.*' in ANQ_TGFF_1 tt hold of D, deck"):
        run_deck(folder, DECK, ledger=ledger, task="hold of D")
    assert time.monotonic() - start < 10
    assert ledger.session.failure is not None


def test_an_error_stops_the_other_runs_of_the_session(stand_in, tmp_path):
    quiet = stand_in("quiet_hang.sh")
    session = Session()
    waiting = Ledger("ANQ_GDFF_1", "ss", session=session)
    failures = []

    def hang():
        try:
            run_deck(quiet, DECK, ledger=waiting, task="wake")
        except RunError as error:
            failures.append(str(error))

    thread = threading.Thread(target=hang)
    start = time.monotonic()
    thread.start()
    time.sleep(1)
    session.fail("ANQ_GDFF_1 tt: a deck of the hold of D did not parse")
    thread.join(20)
    assert not thread.is_alive()
    assert time.monotonic() - start < 10
    assert failures and "stopped after an earlier failure" in failures[0]
    with pytest.raises(RunError, match="stopped after an earlier failure"):
        run_deck(quiet, DECK, ledger=waiting, task="wake")


def test_an_exit_status_fails(stand_in):
    folder = stand_in("fails.sh")
    with pytest.raises(RunError, match="ngspice failed with exit 3"):
        run_deck(folder, DECK)


def test_a_time_out_fails(stand_in):
    folder = stand_in("quiet_hang.sh")
    with pytest.raises(RunError, match="took more than 1 s"):
        run_deck(folder, DECK, timeout=1)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="not on PATH"):
        run_deck(tmp_path, DECK)


def test_charges_that_do_not_add_up_to_the_deck_fail(stand_in):
    folder = stand_in("passes.sh")
    ledger = Ledger("ANQ_GDFF_1", "tt")
    with pytest.raises(RunError, match="has 2 transients, but 3 are charged"):
        run_deck(folder, DECK, ledger=ledger, shares={"setup of D": 3})


def constraint_trials():
    arc = DataSetup("ANQ_GDFF_1", ("CLK", "D", "SLEEP"))
    point = arc.points()[0]
    return [replace(arc.trial(point, offset, 1.2), point=point, offset=offset, title=arc.title)
            for offset in (0.1, 0.2, 0.3)]


def test_a_search_one_transient_past_the_budget_stops_naming_it(stand_in, tmp_path):
    stand_in("passes.sh")
    ledger = Ledger("ANQ_GDFF_1", "ss", budget=2)
    runner = Runner("ANQ_GDFF_1", ("CLK", "D", "SLEEP"), "ss", "cell.spice", tmp_path / "trials", ledger=ledger)
    with pytest.raises(BudgetError, match="ANQ_GDFF_1 ss setup of D: 3 more transients would take the cell and"
                                          " corner to 3, past its budget of 2"):
        runner("searches", constraint_trials(), "round0")
    assert ledger.processes == 0


@pytest.mark.parametrize("case, words", [("garbled.sh", "is not understood"),
                                         ("truncated.sh", "no qheld for trial 0")])
def test_a_garbled_or_truncated_output_fails(stand_in, tmp_path, case, words):
    stand_in(case)
    runner = Runner("ANQ_GDFF_1", ("CLK", "D", "SLEEP"), "tt", "cell.spice", tmp_path / "trials")
    start = time.monotonic()
    with pytest.raises(CharacteriseError, match=words):
        runner("searches", constraint_trials(), "round0")
    assert time.monotonic() - start < 10


def test_the_characteriser_stops_at_a_netlist_that_does_not_parse(tmp_path, capsys):
    # Schematic netlists stand in for the extracted ones, which pytest may run before
    for cell in CELLS:
        (tmp_path / f"{cell}.spice").write_text(schematic_text(ROOT / "cells" / cell / f"{cell}.topology"))
    lines = (tmp_path / "ANQ_GDFF_1.spice").read_text().splitlines()
    lines[4] = lines[4].replace("sg13_lv_", "sg13_xx_")
    (tmp_path / "ANQ_GDFF_1.spice").write_text("\n".join(lines) + "\n")

    print("ngspice: characterising with one garbled device line", flush=True)
    start = time.monotonic()
    status = characterise.main(["--no-extract", "--netlists", str(tmp_path), "--out", str(tmp_path / "lib"),
                                "--build", str(tmp_path / "build")])
    took = time.monotonic() - start
    error = capsys.readouterr().err
    assert status == 1
    assert took < 60, took
    assert re.search(r"ngspice reported 'Error.*' in ANQ_GDFF_1 (tt|ss) .*, deck .*run\.sp", error), error
    assert not (tmp_path / "lib").exists()
