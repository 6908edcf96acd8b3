#!/usr/bin/env python3
# Phase noise by source

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alnyx.noise import NoiseError, read_spectra  # noqa: E402

LABELS = {
    "ring_thermal": "ring, thermal",
    "ring_flicker": "ring, flicker",
    "receiver": "receiver edge",
    "buffer": "phase buffer",
    "vctrl": "VCTRL (pump)",
    "total": "total added",
}


def main():
    parser = argparse.ArgumentParser(description="Plot the added phase noise by source from saved spectra")
    parser.add_argument("spectra", nargs="+", help="noise_CORNER_FINmhz.csv files of one run")
    parser.add_argument("--run", required=True, help="name of the run that made the spectra, for the caption")
    parser.add_argument("--out", default="doc/phase_noise.png")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, len(args.spectra), figsize=(6.2 * len(args.spectra), 4.6), squeeze=False)
    try:
        for axis, name in zip(axes[0], args.spectra):
            path = Path(name)
            print(f"plot_noise: reading {path}", flush=True)
            frequency, spectra = read_spectra(path)
            summary_path = path.with_suffix(".json")
            if not summary_path.is_file():
                raise NoiseError(f"{summary_path}: no summary beside the spectra")
            summary = json.loads(summary_path.read_text())
            for source, values in spectra.items():
                part = summary["parts_ps"].get(source, summary["rj_ps"] if source == "total" else None)
                label = LABELS.get(source, source) + (f", {part:.2f} ps" if part is not None else "")
                axis.semilogx(frequency, values, linewidth=2.4 if source == "total" else 1.4,
                              color="black" if source == "total" else None, label=label)
            axis.axvline(summary["half_lock_hz"], color="grey", linestyle=":", linewidth=1)
            axis.set_title(
                f"{summary['corner']}, fin {summary['fin_hz'] / 1e9:g} GHz "
                f"(estimate, schematic)\ninjection corner {summary['half_lock_hz'] / 1e6:.0f} MHz, "
                f"tracking {summary['track_bw_hz'] / 1e6:g} MHz",
                fontsize=10,
            )
            axis.set_xlabel("offset from the ring frequency (Hz)")
            axis.set_ylabel("L(f) at the PH output (dBc/Hz)")
            axis.set_ylim(max(-190, min(spectra["total"]) - 60), max(spectra["total"]) + 10)
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=8, loc="lower left")
    except (NoiseError, KeyError, ValueError) as error:
        print(f"plot_noise: failed: {error}", file=sys.stderr)
        return 1

    figure.suptitle(f"Added random jitter by source, 10 kHz to 150 MHz (run {args.run})", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"plot_noise: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
