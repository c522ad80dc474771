"""Starts ngspice processes only while the machine has memory for them.

Each ngspice run of the kit holds about 1.3 to 1.8 GB (the corner's model library
alone takes most of it), and the sign-off runs several benches at once, some with
two or three ngspice runs each: more runs than the memory holds get killed by the
kernel, which stops their bench. So every bench starts its ngspice runs here: under
one lock shared by every bench on the machine, a run starts only when

    headroom = MemAvailable - sum over running ngspice of max(0, FULL_KB - VmRSS)

is at least FULL_KB + MARGIN_KB (a run that is still loading its models is counted at
its full size); otherwise it waits, polling every POLL_S, for at most MAX_POLLS polls
(then it fails). The lock is held only from the check to the start, so that the next
check sees the new process. run() and popen() take subprocess.run's and Popen's
arguments.
"""
import fcntl
import os
import subprocess
import time
from pathlib import Path

FULL_KB = 1_900_000       # an ngspice run of the kit at its largest (1.7 GB seen in the loop decks)
MARGIN_KB = 1_000_000     # left free besides it
POLL_S = 0.5
MAX_POLLS = 14_400        # two hours of waiting, as a safety net: then the bench fails
LOCK = Path(os.environ.get("TMPDIR", "/tmp")) / "mosstrobeclock-ngspice.lock"


def mem_available_kb(meminfo_text):
    """MemAvailable in kB from the text of /proc/meminfo; raises if it is missing or garbled."""
    for line in meminfo_text.splitlines():
        if line.startswith("MemAvailable:"):
            parts = line.split()
            if len(parts) != 3 or parts[2] != "kB":
                raise ValueError(f"garbled meminfo line: {line!r}")
            return int(parts[1])
    raise ValueError("no MemAvailable in meminfo")


def headroom_kb(avail_kb, rss_kb):
    """Memory left for a new run: MemAvailable less what the running ngspice processes
    (their VmRSS in kB) still take before they reach FULL_KB."""
    if avail_kb < 0 or any(r < 0 for r in rss_kb):
        raise ValueError("negative memory figure")
    return avail_kb - sum(max(0, FULL_KB - r) for r in rss_kb)


def ngspice_rss_kb(proc=Path("/proc")):
    """VmRSS (kB) of every running ngspice process (0 for one that has none yet)."""
    out = []
    for d in proc.iterdir():
        if not d.name.isdigit():
            continue
        try:
            if (d / "comm").read_text().strip() != "ngspice":
                continue
            rss = 0
            for line in (d / "status").read_text().splitlines():
                if line.startswith("VmRSS:"):
                    rss = int(line.split()[1])
            out.append(rss)
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue        # the process ended while it was read
    return out


def _wait_for_room():
    for _ in range(MAX_POLLS):
        room = headroom_kb(mem_available_kb(Path("/proc/meminfo").read_text()), ngspice_rss_kb())
        if room >= FULL_KB + MARGIN_KB:
            return
        time.sleep(POLL_S)
    raise RuntimeError(f"no memory for another ngspice run after {MAX_POLLS} polls")


def popen(cmd, **kw):
    """subprocess.Popen, started when there is memory for it."""
    with open(LOCK, "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            _wait_for_room()
            return subprocess.Popen(cmd, **kw)
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def run(cmd, timeout=None, check=False, capture_output=False, input=None, **kw):
    """subprocess.run, started when there is memory for it."""
    if capture_output:
        kw["stdout"] = subprocess.PIPE
        kw["stderr"] = subprocess.PIPE
    if input is not None:
        kw["stdin"] = subprocess.PIPE
    p = popen(cmd, **kw)
    try:
        out, err = p.communicate(input=input, timeout=timeout)
    except subprocess.TimeoutExpired:
        p.kill()
        p.communicate()
        raise
    res = subprocess.CompletedProcess(cmd, p.returncode, out, err)
    if check:
        res.check_returncode()
    return res


def call(cmd, timeout=None, **kw):
    """subprocess.call, started when there is memory for it."""
    return run(cmd, timeout=timeout, **kw).returncode
