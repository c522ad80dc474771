"""tools/cpu.py: the benches' ngspice CPU seconds by bench and in all."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cpu  # noqa: E402


def ledger(path, lines):
    path.mkdir(parents=True)
    (path / "ngspice_cpu.txt").write_text("".join(f"{s} ngspice\n" for s in lines))


def test_sums_by_bench_and_fault(tmp_path):
    ledger(tmp_path / "spec/loop/tt", [100.0, 20.5])
    ledger(tmp_path / "spec/loop/ss_hot", [300.0])
    ledger(tmp_path / "spec/iq/tt_dco_duty_46", [7.0])
    ledger(tmp_path / "faults/fault-x/run/spec/model/tt", [50.0])
    got = cpu.totals(tmp_path)
    assert got == {("spec", "loop"): 420.5, ("spec", "iq"): 7.0, ("faults/fault-x", "model"): 50.0}


def test_garbled_ledger_or_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "spec/dco/tt").mkdir(parents=True)
    (tmp_path / "spec/dco/tt/ngspice_cpu.txt").write_text("12 ngspice\nabc\n")
    with pytest.raises(ValueError):
        cpu.totals(tmp_path)
    assert cpu.main(["cpu", str(tmp_path / "none")]) == 1
    (tmp_path / "empty").mkdir()
    assert cpu.main(["cpu", str(tmp_path / "empty")]) == 1
    ledger(tmp_path / "odd/loop", [1.0])
    with pytest.raises(ValueError):
        cpu.totals(tmp_path / "odd")
