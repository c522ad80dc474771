"""Plots the DCO's tuning (frequency against band at each swept fine code) from the dco
bench's dco_table.csv into docs/dco_tuning_tt.png; the title names the run.

    python3 benches/plot_tuning.py RUN_FOLDER [OUT.png [RUN_NAME]]

RUN_FOLDER is the dco bench's folder at tt (it holds dco_table.csv).
"""
import csv
import re
import sys
from pathlib import Path


def read_table(path):
    """(bands, {fine: [f_ghz by band]}) of a dco_table.csv: a band column and one
    f_fine<code>_ghz column for each swept fine code. Raises on a missing file, a bad row,
    bands out of order or out of 0 .. 255, or fewer than two fine codes."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}")
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        cols = {int(m.group(1)): c for c in reader.fieldnames or []
                if (m := re.fullmatch(r"f_fine(\d+)_ghz", c))}
        rows = list(reader)
    if len(cols) < 2:
        raise ValueError(f"{path}: fewer than two fine codes")
    bands, f = [], {c: [] for c in sorted(cols)}
    for row in rows:
        try:
            bands.append(int(row["band"]))
            for c, name in cols.items():
                f[c].append(float(row[name]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: bad row {row}") from None
    if len(bands) < 2 or bands != sorted(set(bands)) or bands[0] < 0 or bands[-1] > 255:
        raise ValueError(f"{path}: bands must rise within 0 to 255")
    return bands, f


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    png = Path(argv[2]) if len(argv) > 2 else Path(__file__).resolve().parents[1] / "docs/dco_tuning_tt.png"
    name = argv[3] if len(argv) > 3 else str(run)
    bands, f = read_table(run / "dco_table.csv")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for c in sorted(f, reverse=True):
        ax.plot(bands, f[c], label=f"fine {c}", lw=1.2, marker=".")
    ax.axhspan(0.6, 1.2, color="0.9", label="0.6 to 1.2 GHz")
    ax.set_xlabel("band code")
    ax.set_ylabel("f (GHz)")
    ax.set_xlim(0, 255)
    ax.grid(alpha=0.3)
    ax.legend()
    ax.set_title(f"DCO tuning, schematic, tt\nrun: {name}", fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=110)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
