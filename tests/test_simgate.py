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


def test_run_and_its_timeout():
    assert simgate.run(["true"]).returncode == 0
    assert simgate.call(["false"]) == 1
    r = simgate.run([sys.executable, "-c", "print(6 * 7)"], capture_output=True, text=True)
    assert r.stdout.strip() == "42"
    with pytest.raises(subprocess.TimeoutExpired):
        simgate.run(["sleep", "5"], timeout=0.2)
