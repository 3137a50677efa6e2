"""Spectrum, trim and trim spread on the real-number model, with parameters from the corner's block simulations."""

import copy
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from birsta import model, spectrum, trim  # noqa: E402
from birsta.textfile import InputError  # noqa: E402

POINTS, CYCLES = 1024, 103
AMPLITUDE = model.VREF * 10 ** (-1 / 20)
PHASE = 0.3
NOISE_SEED = 1

# the best trim code is judged by the back-end change without noise and with 64 inputs; the search range
# reaches a back-end gain 25 % off, so that a gross back-end error still gives the spectrum a figure
DENSE = 64
MATCH_RANGE = (0.75, 1.25)
MATCH_STEPS = 16

# stage-1 step shortfalls over the range that the trim corrects, codes 0 to 15
SPREAD_CASES = 200
SPREAD_SEED = 2
SPREAD_RANGE = (-0.005, 0.0325)

# what each error source takes from the corner's parameter set
SOURCES = {
    "gain": lambda stage: {"gain": stage["gain"], "gain_curve": stage["gain_curve"]},
    "steps": lambda stage: {key: stage[key] for key in ("step", "trim_steps") if key in stage},
    "thresholds": lambda stage: {"threshold_high": stage["threshold_high"], "threshold_low": stage["threshold_low"]},
    "settling": lambda stage: {"settling": stage["settling"]},
    "noise": lambda stage: {"noise_v": stage["noise_v"]},
    "tracking": lambda stage: {},
}


def sine_spectrum(runner, parameters, trim_code, name="sine", record=None):
    samples = [model.Sample(0.0)] * POINTS
    sine = model.Sine(AMPLITUDE, CYCLES / POINTS, 0, POINTS, PHASE)
    codes = runner.run(parameters, samples, trim_code, NOISE_SEED, sine=sine, name=name)
    if record is not None:
        Path(record).write_text("".join(f"{int(code)}\n" for code in codes.dout))
    return spectrum.spectrum(codes.dout.astype(float), CYCLES)


def trimmed(runner, parameters, seed=NOISE_SEED, name="trim"):
    return trim.run_trim(model.trim_measure(runner, parameters, seed, name))


def exact_change(runner, parameters, step):
    """Back-end change that the trim measures, with the stage-1 step at the nominal code set to step, taken
    without noise over DENSE inputs in place of eight."""
    quiet = with_nominal_step(parameters, step)
    for stage in quiet["stages"]:
        stage["noise_v"] = 0.0
    inputs = trim.THRESHOLD - (np.arange(DENSE) + 0.5) * trim.LSB / DENSE
    samples = [model.Sample(vin, test=1, force=force) for vin in inputs for force in (model.FORCE_ZERO, model.FORCE_PLUS)]
    words = runner.run(quiet, samples, trim.NOMINAL_CODE, NOISE_SEED, name="exact").rawout
    parts = np.array([trim.backend_part(int(word)) for word in words], dtype=float)
    return float(parts[0::2].mean() - parts[1::2].mean())


def matched_step(runner, parameters):
    """Stage-1 step, in multiples of Vref, whose exact back-end change is the ideal 64 codes."""
    low, high = MATCH_RANGE
    if not exact_change(runner, parameters, low) < trim.IDEAL_CHANGE < exact_change(runner, parameters, high):
        raise InputError(f"no stage-1 step between {low} and {high} gives a change of {trim.IDEAL_CHANGE} codes")
    for _ in range(MATCH_STEPS):
        middle = (low + high) / 2
        if exact_change(runner, parameters, middle) < trim.IDEAL_CHANGE:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def with_nominal_step(parameters, step):
    """Every stage-1 trim step scaled by one factor, so that the nominal code's step is step."""
    changed = copy.deepcopy(parameters)
    first = changed["stages"][0]
    scale = step / first["trim_steps"][trim.NOMINAL_CODE]
    first["trim_steps"] = [value * scale for value in first["trim_steps"]]
    return changed


def best_code(parameters, matched):
    steps = parameters["stages"][0]["trim_steps"]
    return min(trim.CODES, key=lambda code: abs(steps[code] - matched))


def trim_spread(runner, parameters, matched, cases=SPREAD_CASES, seed=SPREAD_SEED):
    """Codes between the one the procedure picks and the best one, for fixed-seed stage-1 step shortfalls."""
    distances = []
    for index, shortfall in enumerate(np.random.default_rng(seed).uniform(*SPREAD_RANGE, cases)):
        case = with_nominal_step(parameters, matched * (1 - shortfall))
        picked = trimmed(runner, case, seed=index + 1, name="spread").code
        distances.append(abs(picked - best_code(case, matched)))
    return distances


def with_source(parameters, source):
    """The ideal parameter set with one error source taken from parameters."""
    chosen = model.ideal_parameters(parameters["corner"])
    for ideal, measured in zip(chosen["stages"], parameters["stages"]):
        ideal.update(copy.deepcopy(SOURCES[source](measured)))
    if source == "thresholds":
        chosen["flash_thresholds"] = list(parameters["flash_thresholds"])
    if source == "tracking":
        chosen["tracking"] = dict(parameters["tracking"])
    return chosen


def error_budget(runner, parameters):
    """SNDR lost to each error source alone, every case trimmed as in production."""
    ideal = model.ideal_parameters(parameters["corner"])
    reference = sine_spectrum(runner, ideal, trimmed(runner, ideal).code, name="budget").sndr_db
    losses = {}
    for source in SOURCES:
        alone = with_source(parameters, source)
        losses[source] = reference - sine_spectrum(runner, alone, trimmed(runner, alone).code, name="budget").sndr_db
    return reference, losses


def cpu_seconds():
    """This process and the simulators it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def spectrum_bench(parameters, folder, budget=False):
    began = cpu_seconds()
    runner = model.Model(Path(folder) / "model")
    model.check_parameters(parameters)

    result = trimmed(runner, parameters)
    after = sine_spectrum(runner, parameters, result.code, record=Path(folder) / "sine_codes.txt")
    before = sine_spectrum(runner, parameters, trim.NOMINAL_CODE)
    matched = matched_step(runner, parameters)
    distances = trim_spread(runner, parameters, matched)
    misses = sum(distance > 1 for distance in distances)

    print(f"trim_code = {result.code}")
    print(f"trim_best_code = {best_code(parameters, matched)}")
    print(f"matched_step_pct = {100 * (matched - 1):.4f}")
    print(f"trim_measured_pct = {result.error_pct:.4f}")
    print(f"trim_residual_pct = {abs(result.residual_pct):.4f}")
    print(f"sndr_db = {after.sndr_db:.2f}")
    print(f"sfdr_db = {after.sfdr_db:.2f}")
    print(f"enob = {after.enob:.3f}")
    print(f"spur_bin = {after.spur_bin}")
    print(f"sndr_untrimmed_db = {before.sndr_db:.2f}")
    print(f"trim_cases = {len(distances)}")
    print(f"trim_misses = {misses}")
    print(f"trim_miss_pct = {100 * misses / len(distances):.2f}")
    print(f"trim_worst_codes = {max(distances)}")
    if budget:
        reference, losses = error_budget(runner, parameters)
        print(f"budget_ideal_sndr_db = {reference:.2f}")
        for source, loss in losses.items():
            print(f"loss_{source}_db = {loss:.2f}")
    print(f"model_seconds = {cpu_seconds() - began:.1f}")


def main():
    environment = dict(os.environ)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR"):
        if name not in environment:
            raise SystemExit(f"{name} is not set; this bench runs under signoff")
    folder = Path(environment["SIGNOFF_DIR"])
    try:
        from birsta.characterise import characterise

        began = cpu_seconds()
        parameters = characterise(environment, folder)
        print(f"characterise_seconds = {cpu_seconds() - began:.1f}")
        spectrum_bench(parameters, folder, budget=bool(environment.get("BIRSTA_ERROR_BUDGET")))
    except (ImportError, InputError, model.SimulationError) as error:
        raise SystemExit(f"spectrum: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main()
