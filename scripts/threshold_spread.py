"""Mean, sigma and mean + 4 sigma of the sub-ADC thresholds, from the comparator runs of a signoff run.

The threshold row holds the worst of its fixed-seed samples. This table adds, per corner and threshold, the
mean error from nominal, its standard deviation over the samples and |mean| + 4 sigma, and per case the
threshold with the largest of these beside the worst sample.
"""

import argparse
import math
import re
import sys
from pathlib import Path

NOMINAL_MV = {
    "stage1_high": 125.0, "stage1_low": -125.0,
    "backend_high": 125.0, "backend_low": -125.0,
    "flash_high": 250.0, "flash_mid": 0.0, "flash_low": -250.0,
}
CASES = ("stage1", "backend", "flash")
RUN = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^threshold_(?P<name>\w+)_mv = (?P<value>\S+)\s*$")
STUCK = "kept one decision"


class SpreadError(ValueError):
    pass


def read_run(log):
    """{threshold: error in mV} of one run's log."""
    if not log.is_file():
        raise SpreadError(f"{log}: no log")
    errors = {}
    for line in log.read_text().splitlines():
        if STUCK in line:
            raise SpreadError(f"{log}: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match["name"] not in NOMINAL_MV:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise SpreadError(f"{log}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"{log}: not finite: {line.strip()!r}")
        errors[match["name"]] = value - NOMINAL_MV[match["name"]]
    missing = [name for name in NOMINAL_MV if name not in errors]
    if missing:
        raise SpreadError(f"{log}: no figure for " + ", ".join(missing))
    return errors


def read_runs(spec):
    """{corner: [errors of each sample]} from spec/comparator/CORNER_sample_N/run.log."""
    folder = Path(spec) / "comparator"
    if not folder.is_dir():
        raise SpreadError(f"{folder}: no such folder")
    runs = {}
    for run in sorted(folder.iterdir(), key=lambda path: path.name):
        match = RUN.match(run.name)
        if run.is_dir() and match:
            runs.setdefault(match["corner"], []).append(read_run(run / "run.log"))
    if not runs:
        raise SpreadError(f"{folder}: no sample runs")
    for corner, samples in runs.items():
        if len(samples) < 2:
            raise SpreadError(f"{folder}: {corner} has {len(samples)} sample, at least 2 needed for a sigma")
    return runs


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "mean_4sigma": abs(mean) + 4 * sigma,
            "worst": max(abs(value) for value in values), "samples": len(values)}


def spread(runs):
    """{corner: {threshold: statistics}}"""
    return {corner: {name: statistics([sample[name] for sample in samples]) for name in NOMINAL_MV}
            for corner, samples in runs.items()}


def case_summary(table):
    """{corner: {case: (threshold with the largest mean + 4 sigma, that figure, worst sample of the case)}}"""
    summary = {}
    for corner, rows in table.items():
        summary[corner] = {}
        for case in CASES:
            names = [name for name in rows if name.startswith(case + "_")]
            largest = max(names, key=lambda name: rows[name]["mean_4sigma"])
            worst = max(rows[name]["worst"] for name in names)
            summary[corner][case] = (largest, rows[largest]["mean_4sigma"], worst)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/birsta/spec")
    arguments = parser.parse_args(argv)
    try:
        table = spread(read_runs(arguments.spec))
    except SpreadError as error:
        raise SystemExit(f"threshold_spread: {error}")

    print(f"{'corner':<10} {'threshold':<14} {'samples':>7} {'mean_mv':>8} {'sigma_mv':>9} {'mean+4sigma_mv':>15} {'worst_mv':>9}")
    for corner, rows in table.items():
        for name, row in rows.items():
            print(f"{corner:<10} {name:<14} {row['samples']:>7} {row['mean']:>+8.1f} {row['sigma']:>9.1f}"
                  f" {row['mean_4sigma']:>15.1f} {row['worst']:>9.1f}")
    print()
    for corner, cases in case_summary(table).items():
        for case, (name, figure, worst) in cases.items():
            print(f"{case} at {corner}: mean + 4 sigma {figure:.1f} mV ({name}), worst sample {worst:.1f} mV")


if __name__ == "__main__":
    sys.exit(main())
