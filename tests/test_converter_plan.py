import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import converter  # noqa: E402
from birsta import decode  # noqa: E402

VDD = 1.2


def value_at(points, time):
    """Value of a PWL list at a time, by linear interpolation."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_input_changes_in_the_previous_amplify_phase():
    plan = converter.Plan()
    plan.add("a", 0.1, count=2)
    plan.add("b", -0.2)
    inputs, _ = converter.stimulus(plan, VDD)
    sampling = converter.edge(2) + 0.2 * converter.PERIOD
    assert value_at(inputs, converter.edge(1) + 0.5 * converter.PERIOD) == pytest.approx(0.1)
    assert value_at(inputs, converter.edge(2) - 0.3 * converter.PERIOD) == pytest.approx(-0.2)
    assert value_at(inputs, sampling) == pytest.approx(-0.2)


def test_force_changes_after_the_sampling_edge():
    plan = converter.Plan()
    plan.add("a", 0.1, test=1, force=converter.FORCE_ZERO)
    plan.add("b", 0.1, test=1, force=converter.FORCE_PLUS)
    _, pins = converter.stimulus(plan, VDD)
    before, after = converter.edge(1) - 1e-9, converter.edge(1) + 3e-9
    assert value_at(pins["f1"], before) == pytest.approx(VDD)
    assert value_at(pins["f0"], before) == pytest.approx(0)
    assert value_at(pins["f0"], after) == pytest.approx(VDD)


def test_pd_falls_before_the_edge_of_the_first_sample():
    plan = converter.Plan()
    plan.add("off", 0.0, pd=1, count=2)
    plan.add("on", 0.0)
    _, pins = converter.stimulus(plan, VDD)
    assert value_at(pins["pd"], converter.edge(1) + 1e-9) == pytest.approx(VDD)
    assert value_at(pins["pd"], converter.edge(2) - 1e-9) == pytest.approx(0)


def test_test_mode_held_for_the_latency_then_released():
    plan = converter.Plan()
    plan.add("trim", 0.1, test=1, count=2)
    plan.add("next", 0.0, count=decode.LATENCY + 3)
    held = [sample["test"] for sample in plan.samples]
    assert held[:2 + decode.LATENCY + 1] == [1] * (2 + decode.LATENCY + 1)
    assert held[2 + decode.LATENCY + 1:] == [0, 0]


def raw_word(decisions, flash):
    word = 0
    for decision in decisions:
        high, low = {-1: (0, 0), 0: (0, 1), 1: (1, 1)}[decision]
        word = (word << 2) | (high << 1) | low
    return (word << 2) | flash


def test_code_change_is_forced_zero_minus_forced_plus():
    zero = raw_word([0, 1, 0, 0, 0, 0], 2)
    plus = raw_word([1, -1, 0, 0, 0, 0], 2)
    codes = {0: (0, zero), 1: (0, plus), 2: (0, plus), 3: (0, zero)}
    assert converter.code_changes(codes, [0, 1, 2, 3]) == [64, -64]


def trim_applied(plan):
    """First sample that the picked trim code reaches: the halt after the last measured word is out."""
    return plan.marks["trim"][-1] + converter.FLUSH + 1


def test_staircase_and_sine_start_at_the_picked_code():
    for plan, section in ((converter.staircase_plan(), "levels"), (converter.function_plan(), "sine")):
        assert plan.marks[section][0] == trim_applied(plan)
        assert len(plan.marks[section + "_flush"]) == decode.LATENCY


def test_dnl_confirmation_after_the_picked_code_and_sweep_after_the_coarse_words():
    plan, coarse, sweep = converter.dnl_plan(0.125)
    assert plan.marks["confirm"][0] >= trim_applied(plan)
    assert plan.marks["sweep"][0] >= plan.marks["coarse"][-1] + converter.FLUSH + 1
    assert len(plan.marks["sweep"]) == len(sweep) == 48
    # the samples between the trim and the picked code are coarse levels, which the trim code does not move
    between = range(plan.marks["trim"][-1] + 1, trim_applied(plan))
    assert all(sample in plan.marks["coarse"] for sample in between)


def test_dnl_plan_is_shorter_than_separate_flushes():
    plan, _, _ = converter.dnl_plan(-0.125)
    assert len(plan.samples) == converter.SETTLE + 16 + 16 + 16 + 48 + converter.FLUSH


def test_function_plan_forces_with_test_low_where_d1_is_zero():
    plan = converter.function_plan()
    forces = []
    for index in range(2):
        unforced = [plan.samples[sample] for sample in plan.marks[f"unforced_{index}"]]
        forced = [plan.samples[sample] for sample in plan.marks[f"forced_{index}"]]
        assert all(sample["test"] == 0 for sample in forced + unforced)
        assert all(sample["force"] == converter.NO_FORCE for sample in unforced)
        assert len({sample["vin"] for sample in forced + unforced}) == 1
        vin = unforced[0]["vin"]
        assert 0.05 < abs(vin) < 0.125
        # forced away from the input's sign, so that a leak overranges the back end
        force = forced[0]["force"]
        assert force == (converter.FORCE_MINUS if vin > 0 else converter.FORCE_PLUS)
        forces.append(force)
        # the codes come out before the trim is picked, so no flush of their own is needed
        assert plan.marks[f"forced_{index}"][-1] + decode.LATENCY < plan.marks["trim"][-1]
    assert sorted(forces) == [converter.FORCE_MINUS, converter.FORCE_PLUS]
