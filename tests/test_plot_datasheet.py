import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from birsta import InputError  # noqa: E402
from birsta.spectrum import spectrum  # noqa: E402
from plot_datasheet import NAMES, main, power_dbfs, read_spectrum, worst_corner  # noqa: E402

LSB = 1.0 / 256
LEVELS = [(4 + 8 * index - 127.5) * LSB for index in range(32)]
POINTS, CYCLES = 1024, 103
AMPLITUDE = 114.1


def sine_codes(noise, seed=1):
    index = np.arange(POINTS)
    wave = 127.5 + AMPLITUDE * np.cos(2 * np.pi * CYCLES * index / POINTS + 0.3)
    wave += np.random.default_rng(seed).normal(0, noise, POINTS)
    return np.clip(np.floor(wave + 0.5), 0, 255).astype(int)


def write_spectrum(spec, corner, noise, logged=None):
    folder = spec / "spectrum" / corner
    folder.mkdir(parents=True)
    codes = sine_codes(noise)
    (folder / "sine_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    sndr = spectrum(codes.astype(float), CYCLES).sndr_db if logged is None else logged
    (folder / "command.log").write_text(f"trim_code = 7\nsndr_db = {sndr:.2f}\nsfdr_db = 60.00\n"
                                        f"sndr_untrimmed_db = {sndr - 2:.2f}\n")
    return sndr


def dnl_sweep(side):
    threshold = side * 0.125
    inputs = threshold + (np.arange(48) - 23.5) * LSB / 8
    codes = np.floor(inputs / LSB).astype(int) + 128

    # codes past the transition come one sweep point late, so the code at it is 1/8 LSB too wide
    above = inputs > threshold
    codes[above] = np.floor((inputs[above] - LSB / 8) / LSB).astype(int) + 128
    d1 = np.where(above, max(side, 0), min(side, 0))
    return "# input_v code d1\n" + "".join(f"{v:.7f} {c} {d}\n" for v, c, d in zip(inputs, codes, d1))


def make_run(spec, model=True):
    staircase = spec / "staircase" / "ss"
    staircase.mkdir(parents=True)
    codes = [4 + 8 * index for index in range(32)]
    codes[9] += 1
    (staircase / "staircase_codes.txt").write_text("".join(f"{v:.6f} {c}\n" for v, c in zip(LEVELS, codes)))
    if model:
        (staircase / "model_codes.txt").write_text("".join(f"{v:.6f} {4 + 8 * i}\n" for i, v in enumerate(LEVELS)))
    for side in (-1, 1):
        folder = spec / "dnl" / f"ss_transition_{side}"
        folder.mkdir(parents=True)
        (folder / "dnl_sweep.txt").write_text(dnl_sweep(side))
    write_spectrum(spec, "tt", noise=0.3)
    write_spectrum(spec, "ss", noise=1.0)
    return spec


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.mark.parametrize("model", [True, False])
def test_synthetic_run_gives_three_small_plots(tmp_path, model):
    spec = make_run(tmp_path / "spec", model=model)
    main([str(spec), "--output", str(tmp_path / "img")])
    for name in NAMES:
        path = tmp_path / "img" / name
        assert png_size(path) == (600, 350)
        assert path.stat().st_size < 60_000


def test_full_scale_sine_in_dbfs():
    index = np.arange(POINTS)
    for amplitude, expected in ((AMPLITUDE, -1.0), (AMPLITUDE / 2, -7.02)):
        frequencies, dbfs = power_dbfs(127.5 + amplitude * np.cos(2 * np.pi * CYCLES * index / POINTS))
        peak = int(np.argmax(dbfs))
        assert frequencies[peak] == pytest.approx(2.0117e6, rel=1e-4)
        assert dbfs[peak] == pytest.approx(expected, abs=0.02)
        assert frequencies[-1] == pytest.approx(10e6)


@pytest.mark.parametrize("noises, worst", [((0.3, 1.0), "ss"), ((1.0, 0.3), "ff")])
def test_worst_corner_in_either_order(tmp_path, noises, worst):
    figures = {corner: write_spectrum(tmp_path, corner, noise) for corner, noise in zip(("ff", "ss"), noises)}
    assert figures[worst] == min(figures.values())
    assert max(figures.values()) - figures[worst] > 1
    corner, logged = worst_corner(tmp_path)
    assert corner == worst
    assert logged == pytest.approx(figures[worst], abs=0.006)
    found = read_spectrum(tmp_path)
    assert found["corner"] == worst
    assert found["figures"].sndr_db == pytest.approx(figures[worst], abs=0.006)


def test_codes_that_disagree_with_the_log_fail(tmp_path):
    write_spectrum(tmp_path, "tt", noise=0.3, logged=44.0)
    with pytest.raises(InputError, match="log says 44.00"):
        read_spectrum(tmp_path)


@pytest.mark.parametrize("log", ["trim_code = 7\n", "sndr_db = 4x.1\n", "sndr_db = 46.1\nsndr_db = 47.2\n"])
def test_garbled_log_fails(tmp_path, log):
    write_spectrum(tmp_path, "tt", noise=0.3)
    (tmp_path / "spectrum" / "tt" / "command.log").write_text(log)
    with pytest.raises(InputError, match="sndr_db"):
        worst_corner(tmp_path)


def test_missing_sine_codes_fail(tmp_path):
    spec = make_run(tmp_path / "spec")
    (spec / "spectrum" / "ss" / "sine_codes.txt").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_datasheet.py"), str(spec),
                             "--output", str(tmp_path / "img")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ss/sine_codes.txt: file not found" in result.stderr
    assert not list(tmp_path.glob("img/*.png"))


@pytest.mark.parametrize("change, message", [(lambda lines: lines[:-1], "31 levels"),
                                             (lambda lines: lines[:5] + ["-0.480469 4o"] + lines[6:], "not a number"),
                                             (lambda lines: lines[1:] + lines[:1], "do not rise")])
def test_garbled_staircase_fails(tmp_path, change, message):
    spec = make_run(tmp_path / "spec")
    path = spec / "staircase" / "ss" / "staircase_codes.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(SystemExit) as error:
        main([str(spec), "--output", str(tmp_path / "img")])
    assert message in str(error.value.code)
    assert not list(tmp_path.glob("img/*.png"))


def test_sweep_without_transition_fails(tmp_path):
    spec = make_run(tmp_path / "spec")
    path = spec / "dnl" / "ss_transition_-1" / "dnl_sweep.txt"
    path.write_text(path.read_text().replace(" 0\n", " -1\n"))
    with pytest.raises(SystemExit) as error:
        main([str(spec), "--output", str(tmp_path / "img")])
    assert "transition is outside it" in str(error.value.code)
