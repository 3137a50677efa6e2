import math
from typing import NamedTuple

import numpy as np

from birsta.textfile import InputError, integer_column, read_table

LSB = 1.0 / 256
THRESHOLD = 0.125
INPUTS = 8
IDEAL_CHANGE = 64
STEP = 0.0025
NOMINAL_CODE = 2
CODES = range(16)
FORCED = (0, 1)


class TrimResult(NamedTuple):
    code: int
    start_code: int
    error_pct: float
    residual_pct: float
    changes: tuple
    confirmation: tuple


def trim_inputs():
    return THRESHOLD - (np.arange(INPUTS) + 0.5) * LSB / INPUTS


def decision(rawout, stage):
    if not 0 <= rawout < 1 << 14:
        raise InputError(f"RAWOUT word {rawout} is not 14 bits")
    high = (rawout >> (15 - 2 * stage)) & 1
    low = (rawout >> (14 - 2 * stage)) & 1
    return high + low - 1


def backend_part(rawout):
    part = sum(decision(rawout, stage) << (7 - stage) for stage in range(2, 7))
    return part + (rawout & 3)


def _output_codes(codes, name):
    codes = list(codes)
    if not codes:
        raise InputError(f"no {name} codes")
    for code in codes:
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255:
            raise InputError(f"{name} code {code!r} is not an output code 0..255")
    return [int(code) for code in codes]


def normal_mode_differences(unforced, forced):
    """Codes taken with TEST low and a force code set that differ from the code of the same input unforced."""
    unforced = _output_codes(unforced, "unforced")
    forced = _output_codes(forced, "forced")
    if len(set(unforced)) != 1:
        raise InputError(f"the unforced codes differ among themselves ({sorted(set(unforced))}), so no code is the reference")
    return sum(code != unforced[0] for code in forced)


def step_error(code_changes):
    changes = np.asarray(code_changes, dtype=float)
    if changes.shape != (INPUTS,):
        raise InputError(f"need {INPUTS} code changes, got {changes.size}")
    if not np.all(np.isfinite(changes)):
        raise InputError("code changes are not all finite")
    return float(changes.mean() / IDEAL_CHANGE - 1.0)


def pick(code_changes, code_now):
    if code_now not in CODES:
        raise InputError(f"trim code {code_now} outside 0..15")
    steps = math.floor(step_error(code_changes) / STEP + 0.5)
    return min(max(code_now - steps, CODES[0]), CODES[-1])


def confirm(code_changes):
    return 100.0 * step_error(code_changes)


def _backend_average(words, forced):
    words = [words] if np.isscalar(words) else list(words)
    if not words:
        raise InputError("measurement returned no RAWOUT word")
    parts = []
    for word in words:
        word = int(word)
        if decision(word, 1) != forced:
            raise InputError(f"RAWOUT {word:014b} shows D1 = {decision(word, 1):+d} "
                             f"while {forced:+d} was forced")
        parts.append(backend_part(word))
    return float(np.mean(parts))


def measure_changes(measure, code):
    changes = []
    for vin in trim_inputs():
        at_zero, at_one = (_backend_average(measure(code, forced, vin), forced) for forced in FORCED)
        changes.append(at_zero - at_one)
    return tuple(changes)


def run_trim(measure, code_now=NOMINAL_CODE):
    changes = measure_changes(measure, code_now)
    code = pick(changes, code_now)
    confirmation = measure_changes(measure, code)
    return TrimResult(code, code_now, confirm(changes), confirm(confirmation), changes, confirmation)


def read_record(path):
    columns = read_table(path, ("code", "forced", "vin_uv", "rawout"), minimum_rows=2 * INPUTS)
    keys = zip(integer_column(path, "code", columns["code"]),
               integer_column(path, "forced", columns["forced"]),
               integer_column(path, "vin_uv", columns["vin_uv"]))
    record = {}
    for key, word in zip(keys, integer_column(path, "rawout", columns["rawout"])):
        record.setdefault(tuple(int(value) for value in key), []).append(int(word))
    return record


def replay(record):
    def measure(code, forced, vin):
        key = (code, forced, int(round(vin * 1e6)))
        if key not in record:
            raise InputError(f"no recorded RAWOUT at code {code}, D1 forced to {forced:+d}, "
                             f"{vin * 1e3:.4f} mV")
        return record[key]
    return measure
