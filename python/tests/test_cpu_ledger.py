import importlib.util
import os

import pytest
from conftest import ROOT

spec = importlib.util.spec_from_file_location("cpu_ledger", ROOT / "scripts" / "cpu_ledger.py")
cpu_ledger = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_ledger)


def run(folder, start, files, started="run.log.cmd"):
    """A run folder started at start, with each file written at its own time."""
    folder.mkdir(parents=True)
    (folder / started).write_text("ngspice -b run.sp\n")
    os.utime(folder / started, (start, start))
    for name, moment in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("x\n")
        os.utime(path, (moment, moment))


def test_runs_add_up_by_bench_and_fault(tmp_path):
    print("checking a ledger of known run times")
    run(tmp_path / "kensa/spec/full/typical_range_hi_1.0", 1000, {"run.log": 1060, "post.log": 1062})
    run(tmp_path / "kensa/spec/full/fast_cold_range_hi_1.0", 2000, {"run.log": 2120})
    run(tmp_path / "kensa/spec/model/typical", 3000, {"whole/run.sp": 3001, "whole/run.log": 3300, "command.log": 3600},
        started="command.log.cmd")
    run(tmp_path / "kensa/faults/segment3", 4990, {"patch.log": 4991})
    run(tmp_path / "kensa/faults/segment3/run/spec/model/typical", 5000, {"command.log": 5240}, started="command.log.cmd")
    run(tmp_path / "kensa/faults/park/run/spec/segment_driver/typical", 6000, {"run.log": 6030})
    run(tmp_path / "kensa/faults/park/run/spec/segment_driver/slow_hot", 6000, {"run.log": 6040})
    lines = cpu_ledger.ledger(tmp_path)
    assert lines["kensa", "full"] == (2, pytest.approx(182.0))
    assert lines["kensa", "model"] == (1, pytest.approx(600.0))
    assert lines["kensa", "fault segment3"] == (1, pytest.approx(240.0))
    assert lines["kensa", "fault park"] == (2, pytest.approx(70.0))


def test_table_puts_the_largest_first_in_either_order(tmp_path):
    print("checking the order of the table")
    for first, second in ((100.0, 300.0), (300.0, 100.0)):
        text = cpu_ledger.table({("kensa", "a"): (1, first), ("kensa", "b"): (1, second)}, total=600.0)
        rows = text.splitlines()
        assert rows[2].split("|")[2].strip() == ("b" if second > first else "a")
        assert rows[-2] == "| all | simulations | 2 | 6.7 | 100% |"
        assert rows[-1] == "| all | CI as `times` gives it | | 10.0 | |"


def test_missing_or_empty_folder_fails(tmp_path):
    print("checking that a missing or empty sign-off folder is refused")
    with pytest.raises(cpu_ledger.LedgerError):
        cpu_ledger.ledger(tmp_path / "none")
    (tmp_path / "kensa").mkdir()
    with pytest.raises(cpu_ledger.LedgerError, match="no run folders"):
        cpu_ledger.ledger(tmp_path)


def test_run_outside_a_bench_fails(tmp_path):
    print("checking that a run folder outside spec and faults is refused")
    run(tmp_path / "kensa/odd", 1000, {"run.log": 1010})
    with pytest.raises(cpu_ledger.LedgerError, match="not a bench or fault run"):
        cpu_ledger.ledger(tmp_path)
