#!/usr/bin/env python3
# Ring tuning-curve plot

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the ring bench's band curves")
    parser.add_argument("csv", nargs="+", help="tuning.csv files written by benches/ring.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="Ring tuning")
    args = parser.parse_args()

    # Draw each band of each file
    figure, axis = plt.subplots(figsize=(7, 4.5))
    styles = ["-", "--", ":"]
    for number, path in enumerate(args.csv):
        print(f"plot_tuning: reading {path}", flush=True)
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise SystemExit(f"plot_tuning: {path} holds no rows")
        vctrl = [float(row["vctrl_v"]) for row in rows]
        for band in range(8):
            # Leave out points too slow for the bench's window
            pairs = [(x, float(row[f"band{band}_mhz"])) for x, row in zip(vctrl, rows) if row[f"band{band}_mhz"]]
            label = f"band {band}" if number == 0 else None
            axis.plot([x for x, _ in pairs], [y for _, y in pairs], styles[number % 3] + "o", color=f"C{band}", label=label, markersize=3)
    axis.axhspan(300, 400, color="0.92", zorder=0)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("free-running ring frequency (MHz)")
    axis.set_title(args.title)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot_tuning: wrote {args.png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
