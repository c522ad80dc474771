#!/usr/bin/env python3
"""Lock transient of a loop bench run: the logic's phase error and fine code
against time, with the band and the lock output; written as a small PNG.

    python3 benches/loop/plot_lock.py RUN_FOLDER OUT.png "title naming the run"
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    run, out, title = Path(argv[1]), Path(argv[2]), argv[3]
    # a run folder of the loop bench holds its runs in a/ (settling run), full/ or behav/
    found = [run / d / "loop_trace.txt" for d in ("", "a", "full", "behav") if (run / d / "loop_trace.txt").is_file()]
    if not found:
        sys.exit(f"no loop_trace.txt in {run} or its run folders")
    log = run / "command.log"
    steps = [float(l.split("=")[1]) for l in (log.read_text().splitlines() if log.is_file() else [])
             if l.split("=")[0].strip().endswith("_tdc_step_cycles")]
    if not steps:
        sys.exit(f"no TDC step (a '_tdc_step_cycles' line) in {log}")
    window = measure.lock_window(steps[0])
    tr = measure.read_trace(found[0])
    main = tr["k"] >= 2        # from the loop's restart on (the rows before it hold the preset's words)
    tr = {c: v[main] for c, v in tr.items()}
    t_us = tr["t_ps"] * 1e-6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    a1.step(t_us, tr["e_q8"] / 256.0, where="post", color="C0", label="phase error e")
    a1.axhline(window, color="0.6", lw=0.8, ls="--")
    a1.axhline(-window, color="0.6", lw=0.8, ls="--", label=f"lock window {window:.3f} cycle")
    lock = tr["lock"] == 1
    if lock.any():
        a1.axvspan(t_us[lock.argmax()], t_us[-1], color="C2", alpha=0.12, label="lock indicated")
    a1.set_ylabel("e (DCO cycles)")
    a1.legend(fontsize=7, loc="lower right")
    a2.step(t_us, tr["fine"], where="post", color="C1", label="fine code")
    a2.axhline(307, color="0.6", lw=0.8, ls=":")
    a2.axhline(716, color="0.6", lw=0.8, ls=":", label="tracking window 30-70 %")
    for k in range(1, len(t_us)):
        # a band change between two rows in the same state is the coarse loop's (the preset's is not)
        if tr["band"][k] != tr["band"][k - 1] and tr["state"][k] == tr["state"][k - 1]:
            a2.annotate(f"band {tr['band'][k - 1]} -> {tr['band'][k]}", (t_us[k], tr["fine"][k]),
                        fontsize=7, xytext=(5, 8), textcoords="offset points")
    a2.set_ylabel("fine code")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=7, loc="lower right")
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
