"""Seconds per bench of a signoff run, from its run folders.

Every run is one ngspice thread, so the time from the run's deck to the last write of its log is its CPU
time while the cores are not oversubscribed. The table lists runs and seconds for each bench.
"""

import argparse
import sys
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd", "run.log.cmd")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not starts or not ends:
        return None
    seconds = max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)
    if seconds < 0:
        raise ValueError(f"{folder}: its log is older than its deck")
    return seconds


def bench_table(spec):
    """{bench: (runs, seconds)} for every run folder below spec/BENCH/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no such folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [bench / name for name in sorted(path.name for path in bench.iterdir() if path.is_dir())]
        times = [run_seconds(run) for run in runs]
        times = [time for time in times if time is not None]
        if times:
            table[bench.name] = (len(times), sum(times))
    if not table:
        raise ValueError(f"{spec}: no run folder with a deck and a log")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/birsta/spec")
    arguments = parser.parse_args(argv)
    try:
        table = bench_table(arguments.spec)
    except (FileNotFoundError, ValueError) as error:
        raise SystemExit(f"cpu_table: {error}")
    total = 0.0
    print(f"{'bench':<16} {'runs':>5} {'seconds':>9}")
    for bench, (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"{bench:<16} {runs:>5} {seconds:>9.0f}")
        total += seconds
    print(f"{'total':<16} {sum(runs for runs, _ in table.values()):>5} {total:>9.0f}")


if __name__ == "__main__":
    sys.exit(main())
