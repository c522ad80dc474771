"""Plots the DCO's tuning (frequency against band at fine 0 and 1023) from the dco
bench's dco_table.csv into docs/dco_tuning_tt.png; the title names the run.

    python3 benches/plot_tuning.py RUN_FOLDER [OUT.png]

RUN_FOLDER is the dco bench's folder at tt (it holds dco_table.csv).
"""
import csv
import sys
from pathlib import Path


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}")
    bands, f0, f1 = [], [], []
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    for row in rows:
        try:
            bands.append(int(row["band"]))
            f0.append(float(row["f_fine0_ghz"]))
            f1.append(float(row["f_fine1023_ghz"]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: bad row {row}") from None
    if bands != list(range(256)):
        raise ValueError(f"{path}: expected bands 0 to 255 in order")
    return bands, f0, f1


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    png = Path(argv[2]) if len(argv) > 2 else Path(__file__).resolve().parents[1] / "docs/dco_tuning_tt.png"
    bands, f0, f1 = read_table(run / "dco_table.csv")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2))
    ax.plot(bands, f1, label="fine 1023", lw=1.2)
    ax.plot(bands, f0, label="fine 0", lw=1.2)
    ax.axhspan(0.6, 1.2, color="0.9", label="0.6 to 1.2 GHz")
    ax.set_xlabel("band code")
    ax.set_ylabel("f (GHz)")
    ax.set_xlim(0, 255)
    ax.grid(alpha=0.3)
    ax.legend()
    ax.set_title(f"DCO tuning, schematic, tt\nrun: {run}", fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=110)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
