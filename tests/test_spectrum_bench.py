import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum as bench  # noqa: E402
from birsta.model import Model, ideal_parameters  # noqa: E402

IDEAL_SNDR = 6.02 * 8 + 1.76 - 1
LSB = 1.0 / 256


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("spectrum"))


def with_stage(stage, **values):
    parameters = ideal_parameters("test")
    parameters["stages"][stage].update(values)
    return parameters


def figures(text):
    lines = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_nominal_step_scales_every_code():
    steps = bench.with_nominal_step(ideal_parameters(), 1.01)["stages"][0]["trim_steps"]
    assert steps[2] == pytest.approx(1.01)
    assert steps[15] / steps[0] == pytest.approx(1.0325 / 0.995)


@pytest.mark.parametrize("shortfall, code", [(-0.005, 0), (0.0125, 7), (0.0325, 15), (-0.0001, 2)])
def test_best_code_of_a_shortfall(shortfall, code):
    case = bench.with_nominal_step(ideal_parameters(), 1.0 - shortfall)
    assert bench.best_code(case, 1.0) == code


@pytest.mark.parametrize("parameters, expected", [
    (ideal_parameters(), 1.0),
    (with_stage(0, gain=1.96), 2 / 1.96),
    (with_stage(0, gain=2.03), 2 / 2.03),
    (with_stage(1, step=1.01), 1.01),
    (with_stage(1, gain=1.96), 1.0),
])
def test_matched_step(runner, parameters, expected):
    # the trim matches the stage-1 jump, gain / 2 x step, to the stage-2 step; stage-2 gain does not enter
    assert bench.matched_step(runner, parameters) == pytest.approx(expected, abs=5e-4)


def test_trim_spread_on_the_ideal_model(runner):
    distances = bench.trim_spread(runner, ideal_parameters(), 1.0, cases=20)
    assert len(distances) == 20
    assert max(distances) <= 1


def test_trim_spread_counts_a_wrong_step_size(runner):
    # trim steps of 0.125 % where the procedure expects 0.25 % leave the picked code about halfway
    parameters = ideal_parameters()
    parameters["stages"][0]["trim_steps"] = [1 + 0.00125 * (code - 2) for code in range(16)]
    distances = bench.trim_spread(runner, parameters, 1.0, cases=20)
    assert sum(distance > 1 for distance in distances) >= 10
    assert max(distances) >= 5


def test_trim_recovers_the_untrimmed_loss(runner):
    parameters = with_stage(0, gain=1.96)
    result = bench.trimmed(runner, parameters)
    assert result.code == 10
    trimmed = bench.sine_spectrum(runner, parameters, result.code).sndr_db
    untrimmed = bench.sine_spectrum(runner, parameters, 2).sndr_db
    assert trimmed > IDEAL_SNDR - 1.0
    assert untrimmed < trimmed - 1.0


def test_error_budget_names_each_source(runner):
    parameters = with_stage(0, noise_v=LSB)
    parameters["stages"][2]["gain"] = 1.94
    reference, losses = bench.error_budget(runner, parameters)
    signal = (bench.AMPLITUDE / LSB) ** 2 / 2
    noise_alone = 10 * math.log10(signal / (1 / 12 + 1))
    assert reference == pytest.approx(IDEAL_SNDR, abs=0.5)
    assert losses["noise"] == pytest.approx(reference - noise_alone, abs=0.5)
    assert losses["gain"] > 0.3
    assert all(abs(losses[source]) < 0.05 for source in ("steps", "thresholds", "settling", "tracking"))


def test_bench_on_the_ideal_model(runner, capsys, tmp_path):
    bench.spectrum_bench(ideal_parameters("test"), tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=0.5)
    assert printed["sndr_untrimmed_db"] == printed["sndr_db"]
    assert printed["trim_code"] == printed["trim_best_code"] == 2
    assert printed["trim_cases"] == 200
    assert printed["trim_miss_pct"] == 0
    assert printed["sfdr_db"] > 58


def test_bench_refuses_a_garbled_parameter_set(tmp_path):
    parameters = ideal_parameters("test")
    del parameters["stages"][4]["threshold_low"]
    with pytest.raises(bench.InputError):
        bench.spectrum_bench(parameters, tmp_path)


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench.main()
