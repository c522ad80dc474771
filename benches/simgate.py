"""Starts ngspice processes only while the machine has a core and the memory for them,
and keeps the CPU seconds of every run it started.

Each ngspice run of the kit holds about 1.3 to 1.8 GB (the corner's model library
alone takes most of it), and the sign-off runs several benches at once, some with
two or three ngspice runs each: more runs than the memory holds get killed by the
kernel, and more runs than cores only thrash. So every bench starts its ngspice runs
here: under one lock shared by every bench on the machine, a run starts only when
fewer ngspice processes run than the machine has cores and

    headroom = MemAvailable - sum over running ngspice of max(0, FULL_KB - VmRSS)

is at least FULL_KB + MARGIN_KB (a run that is still loading its models is counted at
its full size); otherwise it waits, polling every POLL_S, as long as it must: the
bench's own time-out in the sign-off bounds the wait. Waiting runs take turns by
priority, then by arrival: each holds a ticket in SPOOL, and only the first live ticket
may start (a bench on the critical path of the sign-off, such as the loop, sets
SIMGATE_PRIORITY, 0 to 9, in its environment). The lock is held only from the check to
the start, so that the next check sees the new process. run() and popen() take
subprocess.run's and Popen's arguments (no time-out: runs are limited by their cycles
and codes).

Every run's user and system CPU seconds (from wait4) go into a ledger in the bench's
folder ($SIGNOFF_DIR, shared by the bench's worker processes); cpu_seconds() adds them
up and say_cpu() prints the bench's figure ngspice_cpu_s.
"""
import fcntl
import os
import subprocess
import threading
import time
from pathlib import Path

FULL_KB = 1_900_000       # an ngspice run of the kit at its largest (1.7 GB seen in the loop decks)
MARGIN_KB = 1_000_000     # left free besides it
POLL_S = 0.5
LOCK = Path(os.environ.get("TMPDIR", "/tmp")) / "mosstrobeclock-ngspice.lock"
SPOOL = Path(os.environ.get("TMPDIR", "/tmp")) / "mosstrobeclock-ngspice-queue"
LEDGER = "ngspice_cpu.txt"


def cores():
    """The cores this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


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


def room_for_one(avail_kb, rss_kb, n_cores):
    """True when one more ngspice run may start: a free core and the memory for it."""
    if n_cores < 1:
        raise ValueError("no cores")
    return len(rss_kb) < n_cores and headroom_kb(avail_kb, rss_kb) >= FULL_KB + MARGIN_KB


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


def priority():
    """This process's priority, 0 (default) to 9, from $SIMGATE_PRIORITY."""
    text = os.environ.get("SIMGATE_PRIORITY", "0")
    if not text.isdigit() or int(text) > 9:
        raise ValueError(f"SIMGATE_PRIORITY must be 0 to 9, not {text!r}")
    return int(text)


def ticket_name(prio, stamp_ns, pid, tid):
    """A ticket's name: sorted by name, a higher priority comes first, then an earlier one."""
    return f"{9 - prio}-{stamp_ns:020d}-{pid}-{tid}"


def first_live(names, alive):
    """The first ticket (by name) that alive(name) holds, or None."""
    for name in sorted(names):
        parts = name.split("-")
        if len(parts) != 4 or not all(p.isdigit() for p in parts):
            raise ValueError(f"garbled ticket {name!r}")
        if alive(name):
            return name
    return None


def _held(name):
    """A ticket is live while its waiter holds the flock on it: a waiter that died has
    let it go, so no reused pid can keep a stale ticket alive. A stale one is removed."""
    path = SPOOL / name
    try:
        with open(path) as fh:
            try:
                fcntl.flock(fh, fcntl.LOCK_SH | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            fcntl.flock(fh, fcntl.LOCK_UN)
    except FileNotFoundError:
        return False
    path.unlink(missing_ok=True)
    return False


def _my_turn(mine):
    first = first_live([p.name for p in SPOOL.iterdir()], _held)
    return first == mine and room_for_one(mem_available_kb(Path("/proc/meminfo").read_text()),
                                          ngspice_rss_kb(), cores())


def _ledger():
    d = os.environ.get("SIGNOFF_DIR")
    return Path(d) / LEDGER if d else None


def _book(cpu_s, cmd):
    path = _ledger()
    if path is None:
        return
    with open(path, "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        name = "".join(Path(str(cmd[-1])).name.split())[:80] or "run"     # the deck's name
        fh.write(f"{cpu_s:.3f} {name}\n")
        fcntl.flock(fh, fcntl.LOCK_UN)


class _Run(subprocess.Popen):
    """Popen that reaps its process with wait4 and books its CPU seconds (wait and poll)."""

    def _reap(self, pid, flags):
        got, sts, ru = os.wait4(pid, flags)
        if got == pid:
            _book(ru.ru_utime + ru.ru_stime, self.args)
        return got, sts

    def _try_wait(self, wait_flags):
        try:
            return self._reap(self.pid, wait_flags)
        except ChildProcessError:
            return self.pid, 0

    def _internal_poll(self, _deadstate=None, **kw):
        return super()._internal_poll(_deadstate, _waitpid=self._reap)


def popen(cmd, **kw):
    """subprocess.Popen, started in its turn when there is a core and the memory for it."""
    SPOOL.mkdir(exist_ok=True)
    mine = ticket_name(priority(), time.time_ns(), os.getpid(), threading.get_ident())
    ticket = None
    try:
        while True:
            if ticket is None or not (SPOOL / mine).exists():
                # a ticket removed from under its waiter is laid again, or the waiter waits for ever
                if ticket is not None:
                    ticket.close()
                ticket = open(SPOOL / mine, "w")
                fcntl.flock(ticket, fcntl.LOCK_EX)
            with open(LOCK, "a") as fh:
                fcntl.flock(fh, fcntl.LOCK_EX)
                try:
                    if _my_turn(mine):
                        return _Run(cmd, **kw)
                finally:
                    fcntl.flock(fh, fcntl.LOCK_UN)
            time.sleep(POLL_S)
    finally:
        (SPOOL / mine).unlink(missing_ok=True)
        if ticket is not None:
            ticket.close()


def run(cmd, check=False, capture_output=False, input=None, **kw):
    """subprocess.run, started when there is a core and the memory for it."""
    if capture_output:
        kw["stdout"] = subprocess.PIPE
        kw["stderr"] = subprocess.PIPE
    if input is not None:
        kw["stdin"] = subprocess.PIPE
    p = popen(cmd, **kw)
    out, err = p.communicate(input=input)
    res = subprocess.CompletedProcess(cmd, p.returncode, out, err)
    if check:
        res.check_returncode()
    return res


def call(cmd, **kw):
    """subprocess.call, started when there is a core and the memory for it."""
    return run(cmd, **kw).returncode


def cpu_seconds(path=None):
    """The CPU seconds booked in a ledger (default: this bench's); raises on a garbled line."""
    path = Path(path) if path else _ledger()
    if path is None:
        raise ValueError("no $SIGNOFF_DIR: no ledger")
    if not path.is_file():
        return 0.0
    total = 0.0
    for n, line in enumerate(path.read_text().splitlines(), 1):
        w = line.split()
        if len(w) != 2:
            raise ValueError(f"{path}:{n}: garbled ledger line {line!r}")
        total += float(w[0])
    return total


def say_cpu():
    """Prints ngspice_cpu_s, the CPU seconds of the bench's ngspice runs."""
    print(f"ngspice_cpu_s = {cpu_seconds():.0f}", flush=True)
