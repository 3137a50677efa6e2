#!/usr/bin/env python3
"""Plot the back-end OTA open-loop gain against output level, one curve a corner."""

import argparse
import glob
import os
import sys

DEFAULT_PATTERN = "build/signoff/*.sim.ota_gain_curve/spec/ota_gain_curve/*/backend_ota_gain.txt"


def read_table(path):
    levels, gains = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 4:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                continue
            levels.append(values[1])
            gains.append(values[2])
    if len(levels) < 3:
        raise ValueError(f"{path}: no gain table found")
    return levels, gains


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="*", help="tables from the ota_gain_curve bench")
    parser.add_argument("--output", default="doc/img/backend_ota_gain.png")
    args = parser.parse_args()

    tables = args.tables or sorted(glob.glob(DEFAULT_PATTERN))
    if not tables:
        sys.exit("no gain tables found: run the ota_gain_curve bench first (signoff sim ... ota_gain_curve)")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for path in tables:
        levels, gains = read_table(path)
        corner = os.path.basename(os.path.dirname(path))
        axes.plot([level / 2 for level in levels], gains, marker="o", markersize=3, label=corner)

    for edge in (-0.175, 0.175):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=1)
    axes.axhline(55, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("output level per side from VCM (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.set_title("backend_ota open-loop gain")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    figure.savefig(args.output, dpi=120)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
