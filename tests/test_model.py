import copy
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from birsta import InputError, trim
from birsta.model import (FORCE_MINUS, FORCE_PLUS, FORCE_ZERO, Model, Sample, SimulationError, Sine, check_parameters,
                          ideal_parameters, read_codes, trim_measure, write_parameters)
from birsta.spectrum import spectrum

CASES = Path(__file__).parent / "cases"
LSB = 1.0 / 256
POINTS, CYCLES = 1024, 103
AMPLITUDE = 0.5 * 10 ** (-1 / 20)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("model"))


def sine_codes(model, parameters, trim_code=2, seed=1):
    samples = [Sample(0.0)] * POINTS
    codes = model.run(parameters, samples, trim_code, seed, sine=Sine(AMPLITUDE, CYCLES / POINTS, 0, POINTS, 0.3))
    return codes.dout.astype(float)


def ramp_codes(model, parameters, per_code):
    inputs = -0.5 + (np.arange(256 * per_code) + 0.5) * LSB / per_code
    return model.run(parameters, [Sample(vin) for vin in inputs], 2, 1).dout


def with_stage(parameters, stage, **values):
    changed = copy.deepcopy(parameters)
    changed["stages"][stage].update(values)
    return changed


def test_ideal_ramp_gives_every_code_once(model):
    codes = ramp_codes(model, ideal_parameters(), 1)
    assert list(codes) == list(range(256))


def test_ideal_sine_reaches_the_ideal_sndr(model):
    ideal_db = 6.02 * 8 + 1.76 - 1
    result = spectrum(sine_codes(model, ideal_parameters()), CYCLES)
    assert result.signal_bin == CYCLES
    assert abs(result.sndr_db - ideal_db) < 0.5


def test_stage2_gain_error_narrows_the_codes_at_its_transitions(model):
    # 3 % low in stage 2 loses about 32 x 3 % of a code at each of its six transitions
    codes = ramp_codes(model, with_stage(ideal_parameters(), 1, gain=1.94), 16)
    dnl = np.bincount(codes, minlength=256)[1:255] / 16 - 1
    narrow = set(np.nonzero(dnl < -0.3)[0] + 1)
    assert narrow == {47, 48, 79, 80, 111, 112, 143, 144, 175, 176, 207, 208}
    assert np.all(np.abs(np.delete(dnl, [code - 1 for code in narrow])) < 0.1)


def test_stage1_step_error_misses_codes_at_its_transitions(model):
    # 3 % short on the stage-1 step leaves about two codes out where D1 changes, at +/-Vref/4
    steps = [step * 0.97 for step in ideal_parameters()["stages"][0]["trim_steps"]]
    codes = ramp_codes(model, with_stage(ideal_parameters(), 0, trim_steps=steps), 16)
    dnl = np.bincount(codes, minlength=256)[1:255] / 16 - 1
    missing = set(np.nonzero(dnl == -1)[0] + 1)
    near = {code for transition in (96, 160) for code in range(transition - 2, transition + 3)}
    assert missing & set(range(94, 99)) and missing & set(range(158, 163))
    assert missing <= near
    assert np.all(np.abs(np.delete(dnl, [code - 1 for code in near])) < 0.2)


def test_noise_adds_to_quantisation(model):
    noisy = with_stage(ideal_parameters(), 0, noise_v=LSB)
    signal = (AMPLITUDE / LSB) ** 2 / 2
    expected = 10 * math.log10(signal / (1 / 12 + 1))
    assert spectrum(sine_codes(model, noisy), CYCLES).sndr_db == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("hd3", [0.18, -0.18])
def test_tracking_third_harmonic(model, hd3):
    parameters = ideal_parameters()
    parameters["tracking"] = {"tau_s": 0.4e-9, "hd3": hd3}
    result = spectrum(sine_codes(model, parameters), CYCLES)
    assert result.spur_bin == 3 * CYCLES
    assert result.sfdr_db == pytest.approx(20 * math.log10(4 / (abs(hd3) * AMPLITUDE ** 2)), abs=1.0)


def test_same_seed_same_noise(model):
    noisy = with_stage(ideal_parameters(), 2, noise_v=2 * LSB)
    first, second = (sine_codes(model, noisy, seed=7) for _ in range(2))
    assert np.array_equal(first, second)
    assert not np.array_equal(first, sine_codes(model, noisy, seed=8))


def test_forced_d1_shows_in_rawout(model):
    # RAWOUT of a sample is driven LATENCY edges later, by TEST as it is then
    forced = {FORCE_MINUS: -1, FORCE_ZERO: 0, FORCE_PLUS: 1}
    samples = [Sample(vin, test=1, force=force) for force in forced for vin in (-0.3, 0.0, 0.3)]
    samples += [Sample(0.01, test=1)] * 5
    samples += [Sample(vin, test=0, force=FORCE_PLUS) for vin in (-0.3, 0.01, 0.3)]
    codes = model.run(ideal_parameters(), samples, 2, 1)
    for index, sample in enumerate(samples[:9]):
        assert trim.decision(int(codes.rawout[index]), 1) == forced[sample.force]
    assert list(codes.dout[9:14]) == [130] * 5
    assert list(codes.rawout[14:]) == [0, 0, 0]
    assert list(codes.dout[14:]) == [51, 130, 204]


def test_trim_on_the_model_picks_the_code(model):
    steps = [step * (1 - 0.012) for step in ideal_parameters()["stages"][0]["trim_steps"]]
    result = trim.run_trim(trim_measure(model, with_stage(ideal_parameters(), 0, trim_steps=steps), 3))
    assert result.code == 7
    assert result.error_pct == pytest.approx(-1.2, abs=0.1)


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("tracking"),
    lambda p: p["stages"].pop(),
    lambda p: p["stages"][3].pop("settling"),
    lambda p: p["stages"][2].update(gain=float("nan")),
    lambda p: p["stages"][2].update(gain="2.0"),
    lambda p: p["stages"][0]["trim_steps"].pop(),
    lambda p: p["stages"][4].update(gain_curve=[[0.5, 1.0], [-0.5, 1.0]]),
    lambda p: p["stages"][4].update(gain_curve=[[0.0, 1.0]]),
    lambda p: p.update(flash_thresholds=[0.25, 0.0]),
    lambda p: p["stages"][1].update(noise_v=-1e-4),
])
def test_garbled_parameters_fail(model, garble):
    parameters = ideal_parameters()
    garble(parameters)
    with pytest.raises(InputError):
        check_parameters(parameters)
    with pytest.raises(InputError):
        model.run(parameters, [Sample(0.0)], 2, 1)


def test_model_refuses_an_incomplete_parameter_file(model, tmp_path):
    model.run(ideal_parameters(), [Sample(0.1)], 2, 1, name="incomplete")
    work = model.folder / "incomplete"
    lines = (work / "params.txt").read_text().splitlines()
    (work / "params.txt").write_text("\n".join(line for line in lines if not line.startswith("threshold_low 4")) + "\n")
    run = subprocess.run(["vvp", "-n", str(model.program), f"+params={work / 'params.txt'}", "+seed=1",
                          f"+stimulus={work / 'stimulus.txt'}", f"+codes={tmp_path / 'codes.txt'}", "+trim=2"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "threshold_low 4 is missing" in run.stdout


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{edge} 128 0\n" for edge in range(8)))
    assert list(read_codes(path, 3).dout) == [128] * 3
    with pytest.raises(SimulationError):
        read_codes(path, 4)
    path.write_text("".join(f"{edge} {'x' if edge == 6 else 128} 0\n" for edge in range(8)))
    with pytest.raises(SimulationError):
        read_codes(path, 3)


def test_bad_run_arguments_fail(model):
    with pytest.raises(InputError):
        model.run(ideal_parameters(), [Sample(0.0)], 16, 1)
    with pytest.raises(InputError):
        model.run(ideal_parameters(), [Sample(0.0, force=4)], 2, 1)
    with pytest.raises(InputError):
        model.run(ideal_parameters(), [], 2, 1)


def test_logic_bench_parameters_match_their_generator(tmp_path):
    sys.path.insert(0, str(CASES))
    import make_logic_params

    write_parameters(make_logic_params.parameters(), tmp_path / "logic_params.txt")
    assert (tmp_path / "logic_params.txt").read_text() == (CASES / "logic_params.txt").read_text()
