import copy
import json
import math
import shutil
import subprocess
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

import numpy as np

from birsta import decode, trim
from birsta.textfile import InputError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "birsta_logic.sv", ROOT / "model" / "birsta_model.sv", ROOT / "sim" / "model_tb.sv")

STAGES = 6
TRIM_CODES = 16
VREF = 0.5
LATENCY = decode.LATENCY
PROGRAM = "model.vvp"

# force codes on FORCE[1:0]
NO_FORCE, FORCE_MINUS, FORCE_ZERO, FORCE_PLUS = 0, 1, 2, 3


class SimulationError(RuntimeError):
    pass


class Sample(NamedTuple):
    vin: float
    test: int = 0
    force: int = NO_FORCE
    pd: int = 0


class Sine(NamedTuple):
    """A continuous input over count samples from first on, at the sampling instants amplitude * cos(2 pi cycles n + phase)."""
    amplitude: float
    cycles: float
    first: int
    count: int
    phase: float = 0.0


class Codes(NamedTuple):
    dout: np.ndarray
    rawout: np.ndarray


def ideal_parameters(corner="ideal"):
    flat = [[-0.5, 1.0], [0.5, 1.0]]
    stages = [{"gain": 2.0, "gain_curve": copy.deepcopy(flat), "step": 1.0, "settling": 0.0, "noise_v": 0.0,
               "threshold_high": 0.125, "threshold_low": -0.125} for _ in range(STAGES)]
    stages[0]["trim_steps"] = [1 + 0.0025 * (code - 2) for code in range(TRIM_CODES)]
    return {"corner": corner, "vref": VREF, "stages": stages, "flash_thresholds": [0.25, 0.0, -0.25],
            "tracking": {"tau_s": 0.0, "hd3": 0.0}}


# parameter set
def _number(value, name, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"model parameter {name} is {value!r}, not a number")
    if not math.isfinite(value) or not low <= value <= high:
        raise InputError(f"model parameter {name} = {value!r} is outside {low:g} to {high:g}")
    return float(value)


def _list(value, name, length=None):
    if not isinstance(value, (list, tuple)) or (length is not None and len(value) != length):
        size = f"of {length} " if length is not None else ""
        raise InputError(f"model parameter {name} must be a list {size}(got {value!r:.80})")
    return value


def _key(table, key, name):
    if not isinstance(table, Mapping):
        raise InputError(f"model parameter {name} must be a table, got {table!r:.80}")
    if key not in table:
        raise InputError(f"model parameter {name}.{key} is missing")
    return table[key]


def check_parameters(parameters):
    """The parameter set as numbers in their physical ranges; raises InputError on anything else."""
    vref = _number(_key(parameters, "vref", "set"), "vref", 0.4, 0.6)
    if not isinstance(_key(parameters, "corner", "set"), str):
        raise InputError("model parameter corner must be a name")

    stages = _list(_key(parameters, "stages", "set"), "stages", STAGES)
    checked = []
    for index, stage in enumerate(stages):
        name = f"stages[{index}]"
        entry = {
            "gain": _number(_key(stage, "gain", name), f"{name}.gain", 1.0, 3.0),
            # an overshoot at the sampling instant reads as a small negative settling
            "settling": _number(_key(stage, "settling", name), f"{name}.settling", -0.5, 0.5),
            "noise_v": _number(_key(stage, "noise_v", name), f"{name}.noise_v", 0.0, 0.05),
            "threshold_high": _number(_key(stage, "threshold_high", name), f"{name}.threshold_high", -vref, vref),
            "threshold_low": _number(_key(stage, "threshold_low", name), f"{name}.threshold_low", -vref, vref),
        }
        if index == 0:
            steps = _list(_key(stage, "trim_steps", name), f"{name}.trim_steps", TRIM_CODES)
            entry["trim_steps"] = [_number(step, f"{name}.trim_steps[{code}]", 0.5, 1.5) for code, step in enumerate(steps)]
        else:
            entry["step"] = _number(_key(stage, "step", name), f"{name}.step", 0.5, 1.5)

        curve = _list(_key(stage, "gain_curve", name), f"{name}.gain_curve")
        points = []
        for number, point in enumerate(curve):
            point = _list(point, f"{name}.gain_curve[{number}]", 2)
            points.append((_number(point[0], f"{name}.gain_curve[{number}] vout", -1.0, 1.0),
                           _number(point[1], f"{name}.gain_curve[{number}] relative gain", 1e-3, 1.5)))
        if not 2 <= len(points) <= 64:
            raise InputError(f"model parameter {name}.gain_curve needs 2 to 64 points, got {len(points)}")
        if any(second[0] <= first[0] for first, second in zip(points, points[1:])):
            raise InputError(f"model parameter {name}.gain_curve must rise in vout")
        entry["gain_curve"] = points
        checked.append(entry)

    flash = _list(_key(parameters, "flash_thresholds", "set"), "flash_thresholds", 3)
    flash = [_number(level, f"flash_thresholds[{index}]", -vref, vref) for index, level in enumerate(flash)]
    tracking = _key(parameters, "tracking", "set")
    return {"vref": vref, "stages": checked, "flash_thresholds": flash,
            "tau_s": _number(_key(tracking, "tau_s", "tracking"), "tracking.tau_s", 0.0, 50e-9),
            "hd3": _number(_key(tracking, "hd3", "tracking"), "tracking.hd3", -10.0, 10.0)}


def write_parameters(parameters, path):
    """The model's own text form: one 'key index value' line each, stages counted from 1."""
    checked = check_parameters(parameters)
    lines = [f"vref 0 {checked['vref']!r}"]
    for number, stage in enumerate(checked["stages"], start=1):
        for key, field in (("gain", "gain"), ("settling", "settling"), ("noise", "noise_v"),
                           ("threshold_high", "threshold_high"), ("threshold_low", "threshold_low")):
            lines.append(f"{key} {number} {stage[field]!r}")
        if number > 1:
            lines.append(f"step {number} {stage['step']!r}")
        for vout, relative in stage["gain_curve"]:
            lines += [f"curve_vout {number} {vout!r}", f"curve_gain {number} {relative!r}"]
    lines += [f"trim_step {code} {step!r}" for code, step in enumerate(checked["stages"][0]["trim_steps"])]
    lines += [f"flash_threshold {index} {level!r}" for index, level in enumerate(checked["flash_thresholds"])]
    lines += [f"tau 0 {checked['tau_s']!r}", f"hd3 0 {checked['hd3']!r}"]
    Path(path).write_text("\n".join(lines) + "\n")


# stimulus
def _samples(samples):
    checked = []
    for index, sample in enumerate(samples):
        if isinstance(sample, Mapping):
            sample = Sample(sample["vin"], sample.get("test", 0), sample.get("force", NO_FORCE), sample.get("pd", 0))
        vin = _number(sample.vin, f"sample {index} vin", -1.0, 1.0)
        if sample.test not in (0, 1) or sample.pd not in (0, 1) or sample.force not in range(4):
            raise InputError(f"sample {index}: test and pd must be 0 or 1 and force 0 to 3, got {tuple(sample)}")
        checked.append(Sample(vin, int(sample.test), int(sample.force), int(sample.pd)))
    if not checked:
        raise InputError("the model needs at least one sample")
    return checked


def write_stimulus(samples, sine, path):
    if sine is None:
        sine = Sine(0.0, 0.0, 0, 0)
    elif sine.count < 1 or sine.first < 0 or sine.first + sine.count > len(samples):
        raise InputError(f"sine of {sine.count} samples from {sine.first} lies outside the {len(samples)} samples")
    lines = [str(len(samples)), f"{sine.amplitude!r} {sine.cycles!r} {sine.phase!r} {sine.first} {sine.count}"]
    lines += [f"{sample.vin!r} {sample.test} {sample.force} {sample.pd}" for sample in samples]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path, count):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 3 or not all(field.isdigit() for field in fields):
                raise SimulationError(f"{path}: line {number}: not 'edge dout rawout': {line.strip()!r}")
            rows.append([int(field) for field in fields])
    table = np.array(rows, dtype=np.int64).reshape(-1, 3)
    if len(table) != count + LATENCY or np.any(table[:, 0] != np.arange(len(table))):
        raise SimulationError(f"{path}: {len(table)} edges, expected {count + LATENCY} in order")
    if np.any(table[:, 1] > 255) or np.any(table[:, 2] >= 1 << 14):
        raise SimulationError(f"{path}: code out of range")
    return Codes(table[LATENCY:, 1], table[LATENCY:, 2])


class Model:
    """The model compiled once in folder, then run as often as needed."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise SimulationError(f"{tool} not found on PATH")
        self.program = self.folder / PROGRAM
        build = subprocess.run(["iverilog", "-g2012", "-o", str(self.program), *map(str, SOURCES)],
                               capture_output=True, text=True)
        if build.returncode != 0 or build.stderr.strip():
            raise SimulationError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    def run(self, parameters, samples, trim_code, seed, sine=None, name="run"):
        if trim_code not in range(TRIM_CODES):
            raise InputError(f"trim code {trim_code} outside 0..15")
        if not isinstance(seed, int) or not 0 < seed < 1 << 31:
            raise InputError(f"seed must be a positive 31-bit integer, got {seed!r}")
        samples = _samples(samples)
        work = self.folder / name
        work.mkdir(exist_ok=True)
        for stale in ("codes.txt", "params.txt", "stimulus.txt"):
            (work / stale).unlink(missing_ok=True)
        write_parameters(parameters, work / "params.txt")
        (work / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")
        write_stimulus(samples, sine, work / "stimulus.txt")

        run = subprocess.run(["vvp", "-n", str(self.program), f"+params={work / 'params.txt'}", f"+seed={seed}",
                              f"+stimulus={work / 'stimulus.txt'}", f"+codes={work / 'codes.txt'}",
                              f"+trim={trim_code}"], capture_output=True, text=True)
        edges = [line for line in run.stdout.splitlines() if line.startswith("model_edges = ")]
        if run.returncode != 0 or not edges or "error" in run.stdout.lower() or run.stderr.strip():
            raise SimulationError(f"vvp failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")
        return read_codes(work / "codes.txt", len(samples))


def run(parameters, samples, trim_code, seed, folder, sine=None):
    return Model(folder).run(parameters, samples, trim_code, seed, sine)


# production trim on the model
def trim_samples():
    samples = []
    for vin in trim.trim_inputs():
        samples += [Sample(vin, test=1, force=FORCE_ZERO), Sample(vin, test=1, force=FORCE_PLUS)]
    return samples


def trim_measure(model, parameters, seed, name="trim"):
    """A measure for trim.run_trim: one model run per trim code gives every input with D1 forced to 0 and +1."""
    words = {}

    def measure(code, forced, vin):
        if code not in words:
            codes = model.run(parameters, trim_samples(), code, seed, name=name)
            words[code] = {}
            for index, sample in enumerate(trim_samples()):
                key = (round(sample.vin * 1e9), {FORCE_ZERO: 0, FORCE_PLUS: 1}[sample.force])
                words[code][key] = int(codes.rawout[index])
        key = (round(vin * 1e9), forced)
        if key not in words[code]:
            raise InputError(f"no trim sample at {vin * 1e3:.4f} mV with D1 forced to {forced:+d}")
        return words[code][key]

    return measure
