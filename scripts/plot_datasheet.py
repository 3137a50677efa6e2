#!/usr/bin/env python3
"""Plot the staircase, DNL and spectrum figures of the datasheet from the run folders of one sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from birsta import dnl, spectrum, staircase  # noqa: E402
from birsta.textfile import InputError, integer_column, read_table  # noqa: E402

STAIRCASE_CORNER = "ss"
DNL_CORNER = "ss"
TRANSITIONS = (-1, 1)
DNL_LIMIT = 0.6

SAMPLE_RATE = 20e6
POINTS, CYCLES = 1024, 103
FULL_SCALE = 128.0
FLOOR_DBFS = -120.0

SIZE = (6, 3.5)
DPI = 100
NAMES = ("datasheet_staircase.png", "datasheet_dnl.png", "datasheet_spectrum.png")
SNDR_LINE = re.compile(r"^sndr_db = (\S+)\s*$")

# the log prints two decimals
SNDR_TOLERANCE = 0.006


# reading

def read_levels(path):
    columns = read_table(path, ("input", "code"))
    inputs, codes = columns["input"], integer_column(path, "code", columns["code"])
    if len(codes) != staircase.LEVELS:
        raise InputError(f"{path}: {len(codes)} levels, expected {staircase.LEVELS}")
    if np.any(np.diff(inputs) <= 0):
        raise InputError(f"{path}: inputs do not rise")
    return inputs, codes


def read_staircase(spec):
    folder = Path(spec) / "staircase" / STAIRCASE_CORNER
    inputs, codes = read_levels(folder / "staircase_codes.txt")
    found = {"inputs": inputs, "codes": codes, "fit": staircase.staircase_error(codes), "model": None}

    # the model's codes come last in the bench, so an older run has none
    model_path = folder / "model_codes.txt"
    if model_path.exists():
        model_inputs, model_codes = read_levels(model_path)
        if np.any(np.abs(model_inputs - inputs) > 1e-6):
            raise InputError(f"{model_path}: levels differ from staircase_codes.txt")
        found["model"] = {"codes": model_codes, "fit": staircase.staircase_error(model_codes)}
    return found


def read_dnl(spec):
    sweeps = {}
    for side in TRANSITIONS:
        path = Path(spec) / "dnl" / f"{DNL_CORNER}_transition_{side}" / "dnl_sweep.txt"
        inputs, codes, d1 = dnl.read_sweep(path)
        try:
            result = dnl.dnl(inputs, codes, d1)
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
        sweeps[side] = {"inputs": inputs, "codes": codes, "result": result}
    return sweeps


def logged_sndr(path):
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    values = [match.group(1) for match in map(SNDR_LINE.match, path.read_text().splitlines()) if match]
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} lines 'sndr_db = ...', expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise InputError(f"{path}: sndr_db is not a number: {values[0]!r}") from None
    if not np.isfinite(value):
        raise InputError(f"{path}: sndr_db is not finite")
    return value


def worst_corner(spec):
    folders = sorted(path for path in (Path(spec) / "spectrum").glob("*") if path.is_dir())
    if not folders:
        raise InputError(f"{Path(spec) / 'spectrum'}: no corner folders")
    figures = {folder.name: logged_sndr(folder / "command.log") for folder in folders}
    corner = min(figures, key=figures.get)
    return corner, figures[corner]


def power_dbfs(codes):
    """One-sided power of each bin against a full-scale sine, DC left out."""
    power = np.abs(np.fft.rfft(np.asarray(codes, dtype=float))) ** 2
    power[1:-1] *= 2
    full_scale = (FULL_SCALE * len(codes)) ** 2 / 2
    dbfs = 10 * np.log10(np.maximum(power / full_scale, 10 ** (FLOOR_DBFS / 10)))
    bins = np.arange(len(power))
    return bins[1:] * SAMPLE_RATE / len(codes), dbfs[1:]


def read_spectrum(spec):
    corner, logged = worst_corner(spec)
    path = Path(spec) / "spectrum" / corner / "sine_codes.txt"
    codes = spectrum.read_codes(path)
    if len(codes) != POINTS:
        raise InputError(f"{path}: {len(codes)} codes, expected {POINTS}")
    figures = spectrum.spectrum(codes.astype(float), CYCLES)
    if abs(figures.sndr_db - logged) > SNDR_TOLERANCE:
        raise InputError(f"{path}: SNDR of the codes is {figures.sndr_db:.2f} dB, "
                         f"the run's log says {logged:.2f} dB")
    frequencies, dbfs = power_dbfs(codes)
    return {"corner": corner, "figures": figures, "frequencies": frequencies, "dbfs": dbfs}


def read_all(spec):
    if not Path(spec).is_dir():
        raise InputError(f"{spec}: no such folder")
    return read_staircase(spec), read_dnl(spec), read_spectrum(spec)


# drawing

def draw_staircase(plt, found, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    millivolts = 1e3 * found["inputs"]
    fit = found["fit"]
    line = fit.slope * np.arange(len(millivolts)) + fit.intercept

    upper.plot(millivolts, found["codes"], "o", markersize=3, label="transistors")
    upper.plot(millivolts, line, "-", linewidth=0.8, color="grey", label="best-fit line")
    lower.plot(millivolts, fit.residuals, "o-", markersize=3, linewidth=0.8, label="transistors")
    if found["model"] is not None:
        model = found["model"]
        upper.plot(millivolts, model["codes"], "x", markersize=4, label="model")
        lower.plot(millivolts, model["fit"].residuals, "x--", markersize=4, linewidth=0.8, label="model")

    upper.set_ylabel("DOUT")
    upper.set_title(f"32-level staircase at {STAIRCASE_CORNER}, worst error {fit.worst_lsb:.2f} LSB")
    upper.legend(loc="upper left")
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("differential input (mV)")
    save(figure, path)


def draw_dnl(plt, sweeps, path):
    figure, axes = plt.subplots(2, len(TRANSITIONS), figsize=SIZE, gridspec_kw={"height_ratios": [3, 2]})
    for column, side in enumerate(TRANSITIONS):
        sweep = sweeps[side]
        result = sweep["result"]
        millivolts = 1e3 * sweep["inputs"]
        codes_axis, dnl_axis = axes[0][column], axes[1][column]

        codes_axis.step(millivolts, sweep["codes"], where="mid", linewidth=1)
        codes_axis.axvline(1e3 * result.transition_input, color="grey", linestyle=":", linewidth=1)
        codes_axis.set_title(f"{DNL_CORNER}, {side:+d} Vref/4: worst {result.worst_lsb:.3f} LSB "
                             f"at code {result.worst_code}")
        codes_axis.set_xlabel("differential input (mV)")

        table = sorted(result.table)
        near = [code for code in table if code in result.near_codes]
        others = [code for code in table if code not in result.near_codes]
        dnl_axis.bar(near, [result.table[code] for code in near], color="C1", width=0.6,
                     label="next to the D1 change")
        dnl_axis.bar(others, [result.table[code] for code in others], color="C0", width=0.6)
        for limit in (-DNL_LIMIT, DNL_LIMIT):
            dnl_axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        dnl_axis.axhline(0, color="grey", linewidth=0.5)
        dnl_axis.set_ylim(-1, 1)
        dnl_axis.set_xticks(table)
        dnl_axis.set_xlabel("code")
    axes[0][0].set_ylabel("DOUT")
    axes[1][0].set_ylabel("DNL (LSB)")
    axes[1][0].legend(loc="lower left")
    save(figure, path)


def draw_spectrum(plt, found, path):
    figure, axes = plt.subplots(figsize=SIZE)
    figures = found["figures"]
    axes.plot(1e-6 * found["frequencies"], found["dbfs"], linewidth=0.7)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"model at {found['corner']}, {POINTS} points, SNDR {figures.sndr_db:.2f} dB, "
                   f"SFDR {figures.sfdr_db:.2f} dB")
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def plot(spec, output):
    found = read_all(spec)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 7, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 6})
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    paths = [output / name for name in NAMES]
    for draw, data, path in zip((draw_staircase, draw_dnl, draw_spectrum), found, paths):
        draw(plt, data, path)
        plt.close("all")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a sign-off run, e.g. build/signoff/birsta/spec")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img"))
    args = parser.parse_args(argv)
    try:
        paths = plot(args.spec, args.output)
    except InputError as error:
        sys.exit(f"plot_datasheet: {error}")
    for path in paths:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
