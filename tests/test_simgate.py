"""benches/simgate.py: the memory check before an ngspice run starts."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import simgate  # noqa: E402

MEMINFO = "MemTotal:       24000000 kB\nMemFree:         1000000 kB\nMemAvailable:    5000000 kB\n"


def test_mem_available_known_answer():
    assert simgate.mem_available_kb(MEMINFO) == 5_000_000


@pytest.mark.parametrize("text", ["MemTotal: 24000000 kB\n", "MemAvailable: lots kB\n",
                                  "MemAvailable: 5000000 MB\n", ""])
def test_mem_available_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        simgate.mem_available_kb(text)


def test_headroom_counts_loading_runs_at_full_size():
    full = simgate.FULL_KB
    # one run still loading (100 MB) is counted at its full size; one at full size adds nothing
    assert simgate.headroom_kb(5_000_000, [100_000]) == 5_000_000 - (full - 100_000)
    assert simgate.headroom_kb(5_000_000, [full + 500_000]) == 5_000_000
    # the order of the runs does not matter
    assert simgate.headroom_kb(9_000_000, [200_000, full]) == simgate.headroom_kb(9_000_000, [full, 200_000])
    with pytest.raises(ValueError):
        simgate.headroom_kb(-1, [])


def test_ngspice_rss_from_a_proc_tree(tmp_path):
    for pid, comm, rss in (("11", "ngspice", "1500000"), ("12", "python3", "900000"), ("13", "ngspice", None)):
        d = tmp_path / pid
        d.mkdir()
        (d / "comm").write_text(comm + "\n")
        (d / "status").write_text("Name:\t%s\n" % comm + (f"VmRSS:\t{rss} kB\n" if rss else ""))
    (tmp_path / "self").mkdir()
    assert sorted(simgate.ngspice_rss_kb(tmp_path)) == [0, 1_500_000]


def test_room_needs_a_free_core_and_the_memory():
    full = simgate.FULL_KB
    enough = 2 * full + simgate.MARGIN_KB - 1
    # two full runs on two cores: no core left, whatever the memory
    assert not simgate.room_for_one(10 * full, [full, full], 2)
    assert simgate.room_for_one(10 * full, [full, full], 3)
    # a free core but a loading run counted at its full size leaves too little memory
    assert simgate.room_for_one(enough, [full], 8)
    assert not simgate.room_for_one(enough, [0], 8)
    with pytest.raises(ValueError):
        simgate.room_for_one(enough, [], 0)


def test_run_books_its_cpu_seconds(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(simgate, "room_for_one", lambda *a: True)     # the machine's load aside
    monkeypatch.setattr(simgate, "SPOOL", tmp_path / "queue")
    monkeypatch.setattr(simgate, "LOCK", tmp_path / "lock")
    spin = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"
    assert simgate.run([sys.executable, "-c", spin]).returncode == 0
    p = simgate.popen([sys.executable, "-c", spin])
    while p.poll() is None:
        pass
    assert simgate.call(["false"]) == 1
    r = simgate.run([sys.executable, "-c", "print(6 * 7)"], capture_output=True, text=True)
    assert r.stdout.strip() == "42"
    lines = (tmp_path / simgate.LEDGER).read_text().splitlines()
    assert len(lines) == 4
    # two runs of at least 0.3 s each, reaped by wait and by poll; well under a factor of 2 above
    assert 0.6 <= simgate.cpu_seconds() < 3.0


def test_ledger_garbled_or_missing_dir_fails(tmp_path, monkeypatch):
    (tmp_path / "l.txt").write_text("1.5 ngspice\nlots ngspice\n")
    with pytest.raises(ValueError):
        simgate.cpu_seconds(tmp_path / "l.txt")
    (tmp_path / "m.txt").write_text("1.5\n")
    with pytest.raises(ValueError):
        simgate.cpu_seconds(tmp_path / "m.txt")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        simgate.cpu_seconds()


def test_tickets_by_priority_then_arrival():
    hi_late = simgate.ticket_name(3, 2_000, 11, 1)
    lo_early = simgate.ticket_name(0, 1_000, 12, 1)
    mid_early = simgate.ticket_name(0, 900, 13, 1)
    alive = lambda name: True  # noqa: E731
    assert simgate.first_live([lo_early, hi_late, mid_early], alive) == hi_late
    assert simgate.first_live([hi_late, mid_early, lo_early], alive) == hi_late
    assert simgate.first_live([lo_early, mid_early], alive) == mid_early
    # a ticket whose waiter has gone is passed over
    assert simgate.first_live([lo_early, hi_late], lambda name: name != hi_late) == lo_early
    assert simgate.first_live([], alive) is None
    with pytest.raises(ValueError):
        simgate.first_live(["3-12-x-1"], alive)


def test_priority_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIMGATE_PRIORITY", raising=False)
    assert simgate.priority() == 0
    monkeypatch.setenv("SIMGATE_PRIORITY", "3")
    assert simgate.priority() == 3
    for bad in ("10", "-1", "high"):
        monkeypatch.setenv("SIMGATE_PRIORITY", bad)
        with pytest.raises(ValueError):
            simgate.priority()


def test_ticket_live_while_its_waiter_holds_it(tmp_path, monkeypatch):
    import fcntl
    monkeypatch.setattr(simgate, "SPOOL", tmp_path)
    name = simgate.ticket_name(1, 5, 99, 1)
    with open(tmp_path / name, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        r = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, {str(Path(simgate.__file__).parent)!r}); "
                            f"import simgate, pathlib; simgate.SPOOL = pathlib.Path({str(tmp_path)!r}); "
                            f"print(simgate._held({name!r}))"], capture_output=True, text=True)
        assert r.stdout.strip() == "True"
    # let go (its waiter gone): stale, and removed
    assert simgate._held(name) is False
    assert not (tmp_path / name).exists()


def test_a_removed_ticket_is_laid_again(tmp_path, monkeypatch):
    monkeypatch.setattr(simgate, "SPOOL", tmp_path / "queue")
    monkeypatch.setattr(simgate, "LOCK", tmp_path / "lock")
    monkeypatch.setattr(simgate, "POLL_S", 0.01)
    seen = []

    def turn(mine):
        seen.append((simgate.SPOOL / mine).exists())
        if len(seen) == 1:
            (simgate.SPOOL / mine).unlink()          # another waiter took it for stale
            return False
        return True
    monkeypatch.setattr(simgate, "_my_turn", turn)
    assert simgate.run(["true"]).returncode == 0
    assert seen == [True, True]
    assert list((tmp_path / "queue").iterdir()) == []
