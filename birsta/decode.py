import argparse
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path
from typing import NamedTuple

import numpy as np

from birsta.textfile import InputError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "birsta_logic.sv"
TESTBENCH = ROOT / "sim" / "decode_tb.sv"

VECTORS = ("clk", "pd", "test", "force1", "force0",
           "d1h", "d1l", "d2h", "d2l", "d3h", "d3l",
           "d4h", "d4l", "d5h", "d5l", "d6h", "d6l",
           "fh", "fm", "fl")
STEP = 0.5e-9

# rising clk edges from the edge that starts a sample's period to its DOUT
LATENCY = 5
MID_RAIL = (0.3, 0.7)

# decisions by capture edge
RISING_CAPTURE = ("d1h", "d1l", "d3h", "d3l", "d5h", "d5l", "fh", "fm", "fl", "test")
FALLING_CAPTURE = ("d2h", "d2l", "d4h", "d4l", "d6h", "d6l")

VECTOR_FILE = "decode_vectors.txt"
CODE_FILE = "decode_codes.txt"


class SimulationError(RuntimeError):
    pass


class Codes(NamedTuple):
    time: np.ndarray
    dout: np.ndarray
    rawout: np.ndarray


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")

    columns = 2 * len(VECTORS)
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                # ngspice writes the vector names first with wr_vecnames set
                if number == 1 and not rows and len(fields) == columns:
                    continue
                raise InputError(f"{path}: line {number}: not a number: {line.strip()[:80]!r}") from None
            if len(values) != columns:
                raise InputError(
                    f"{path}: line {number}: {len(values)} columns, expected {columns} "
                    f"(time and value of {' '.join(VECTORS)})")
            rows.append(values)

    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: value is not finite")

    time = table[:, 0]
    scale = max(abs(time[-1]), 1e-12)
    for index in range(1, len(VECTORS)):
        if np.any(np.abs(table[:, 2 * index] - time) > 1e-9 * scale):
            raise InputError(f"{path}: time column of {VECTORS[index]} differs from that of clk")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise InputError(f"{path}: time does not increase")

    signals = {name: table[:, 2 * index + 1] for index, name in enumerate(VECTORS)}
    return time, signals


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[starts], values[starts + 1]
    fraction = (level - first) / (second - first)
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def first_between_rails(path, name, edge, moments, values, vdd):
    between = np.nonzero((values > MID_RAIL[0] * vdd) & (values < MID_RAIL[1] * vdd))[0]
    if len(between):
        first = between[0]
        raise InputError(
            f"{path}: {name} at {values[first]:.3f} V, between the rails, "
            f"on the {edge} clock edge at {moments[first] * 1e9:.3f} ns")


def check_capture_levels(path, time, signals, vdd):
    for rising, names in ((True, RISING_CAPTURE), (False, FALLING_CAPTURE)):
        edge = "rising" if rising else "falling"
        moments = crossings(time, signals["clk"], vdd / 2, rising)
        pd = np.interp(moments, time, signals["pd"])
        first_between_rails(path, "pd", edge, moments, pd, vdd)

        # decisions do not matter while pd clears the logic
        moments = moments[pd < vdd / 2]
        for name in names:
            first_between_rails(path, name, edge, moments, np.interp(moments, time, signals[name]), vdd)


def write_vectors(target, time, signals, vdd, step):
    grid = time[0] + step * np.arange(int(math.floor((time[-1] - time[0]) / step + 1e-9)) + 1)
    bits = {name: np.interp(grid, time, signals[name]) > vdd / 2 for name in VECTORS}

    def digits(names, index):
        return "".join("1" if bits[name][index] else "0" for name in names)

    high = tuple(f"d{stage}h" for stage in range(6, 0, -1))
    low = tuple(f"d{stage}l" for stage in range(6, 0, -1))
    with open(target, "w") as handle:
        handle.write(f"{round(step * 1e12)}\n")
        for index in range(len(grid)):
            handle.write(" ".join((digits(("clk",), index), digits(("pd",), index),
                                   digits(("test",), index), digits(high, index),
                                   digits(low, index), digits(("fh", "fm", "fl"), index))) + "\n")
    return grid


def run_icarus(folder, vectors, codes, sources):
    program = folder / "decode.vvp"
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} not found on PATH")

    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(program), f"+vectors={vectors}", f"+codes={codes}"],
                         capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line.startswith("decode_edges = ")]
    if run.returncode != 0 or not lines:
        raise SimulationError(f"vvp failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return int(lines[-1].split("=")[1])


def read_codes(path, expected):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 3 or not all(field.isdigit() for field in fields):
                raise SimulationError(f"{path}: unexpected line from the testbench: {line.strip()!r}")
            rows.append([int(field) for field in fields])
    if len(rows) != expected:
        raise SimulationError(f"{path}: {len(rows)} codes written, testbench counted {expected}")
    return np.array(rows, dtype=np.int64).reshape(-1, 3)


def match_edges(path, time, signals, vdd, step, grid_end, edge_ps):
    grid_times = time[0] + edge_ps * 1e-12
    analog = crossings(time, signals["clk"], vdd / 2, True)
    analog = analog[analog <= grid_end]
    if len(analog) != len(grid_times) or np.any(np.abs(grid_times - analog) > step * 1.001):
        raise InputError(
            f"{path}: {len(analog)} rising clock edges in the waveform but {len(grid_times)} "
            f"on the {step * 1e9:g} ns grid (clock pulse shorter than the grid step?)")
    return analog


def write_codes(path, codes):
    with open(path, "w") as handle:
        handle.write("# time_ns dout rawout\n")
        for moment, dout, rawout in zip(*codes):
            handle.write(f"{moment * 1e9:.4f} {dout} {rawout:014b}\n")


def decode(wrdata, vdd, work, step=STEP, sources=(TESTBENCH, LOGIC)):
    if not vdd > 0:
        raise InputError(f"vdd must be positive, got {vdd}")
    if step < 2e-12 or abs(round(step * 1e12) * 1e-12 - step) > 1e-16:
        raise InputError(f"step must be a whole number of picoseconds, got {step}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in (VECTOR_FILE, CODE_FILE):
        (work / name).unlink(missing_ok=True)

    time, signals = read_wrdata(wrdata)
    check_capture_levels(wrdata, time, signals, vdd)

    folder = Path(tempfile.mkdtemp(prefix="decode.", dir=work))
    try:
        vectors, icarus_codes, codes = folder / VECTOR_FILE, folder / "icarus_codes.txt", folder / CODE_FILE
        grid = write_vectors(vectors, time, signals, vdd, step)
        edges = run_icarus(folder, vectors, icarus_codes, sources)
        table = read_codes(icarus_codes, edges)

        # the testbench sees the first vector as an edge when clk starts high
        table = table[table[:, 0] > 0]
        edge_time = match_edges(wrdata, time, signals, vdd, step, grid[-1], table[:, 0])
        result = Codes(edge_time, table[:, 1], table[:, 2])
        write_codes(codes, result)
        os.replace(vectors, work / VECTOR_FILE)
        os.replace(codes, work / CODE_FILE)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return result


def main():
    parser = argparse.ArgumentParser(description="Decode an ngspice wrdata file through birsta_logic.")
    parser.add_argument("wrdata")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--work", required=True)
    arguments = parser.parse_args()
    codes = decode(arguments.wrdata, arguments.vdd, arguments.work)
    print((Path(arguments.work) / CODE_FILE).read_text(), end="")


if __name__ == "__main__":
    main()
