import math

import numpy as np
import pytest
from test_sources import evaluate

from kutqa import measure
from kutqa.characterise import detector


def test_zero_crossing_known_line():
    # outp - outn = -0.7 mV/ps * (e - 4.2 ps)
    errors = (-8.0, 8.0)
    differences = tuple(-0.7e-3 * (e - 4.2) for e in errors)
    assert detector.zero_crossing(errors, differences) == pytest.approx(4.2, abs=1e-9)
    assert detector.slope(errors, differences) == pytest.approx(-0.7e-3, rel=1e-9)


def test_zero_crossing_sign_and_order():
    assert detector.zero_crossing((0.0, 10.0), (1.0, -1.0)) == pytest.approx(5.0)
    assert detector.zero_crossing((0.0, 10.0), (-1.0, 3.0)) == pytest.approx(2.5)
    assert detector.zero_crossing((10.0, 0.0), (3.0, -1.0)) == pytest.approx(2.5)


def test_zero_crossing_outside_the_points():
    assert detector.zero_crossing((-6.0, 6.0), (2.0, 1.0)) == pytest.approx(18.0)


@pytest.mark.parametrize("errors, differences", [((1.0,), (0.1,)), ((1.0, 1.0), (0.1, 0.2)), ((1.0, 2.0), (0.1, 0.1)),
                                                  ((1.0, 2.0), (math.nan, 0.1)), ((1.0, 2.0), ("0.1", 0.2))])
def test_zero_crossing_rejects_bad_points(errors, differences):
    with pytest.raises((ValueError, TypeError)):
        detector.zero_crossing(errors, differences)


def test_decision_confirms_bracket_and_sign():
    assert detector.decision_confirms((-8.0, 8.0), (1, 0), 3.0, -0.7e-3)
    assert detector.decision_confirms((8.0, -8.0), (0, 1), 3.0, -0.7e-3)
    assert not detector.decision_confirms((-8.0, 8.0), (0, 1), 3.0, -0.7e-3)
    assert detector.decision_confirms((-8.0, 8.0), (0, 1), 3.0, 0.7e-3)
    assert not detector.decision_confirms((-8.0, 8.0), (1, 0), 9.0, -0.7e-3)
    with pytest.raises(ValueError):
        detector.decision_confirms((-8.0, 8.0), (1, 2), 3.0, -0.7e-3)


def test_comparator_threshold_known_step():
    steps = [-0.4, -0.2, 0.0, 0.2, 0.4]
    assert detector.comparator_threshold(steps, [0, 0, 0, 1, 1]) == pytest.approx(0.1)
    assert detector.comparator_threshold(steps, [0, 1, 1, 1, 1]) == pytest.approx(-0.3)


@pytest.mark.parametrize("steps, decisions", [([-0.2, 0.0, 0.2], [0, 0, 0]), ([-0.2, 0.0, 0.2], [1, 1, 1]),
                                              ([-0.2, 0.0, 0.2], [1, 0, 0]), ([-0.2, 0.0, 0.2], [0, 1, 0]),
                                              ([-0.2, 0.0, 0.2], [0, 1]), ([0.2, 0.0, -0.2], [0, 1, 1]),
                                              ([-0.2, 0.0, 0.2], [0, 0.5, 1])])
def test_comparator_threshold_rejects_bad_sweeps(steps, decisions):
    with pytest.raises(ValueError):
        detector.comparator_threshold(steps, decisions)


def test_end_range_both_orders():
    assert detector.end_range([1.31, 0.95, 1.38]) == (0.95, 1.38)
    assert detector.end_range([1.38, 0.95, 1.31]) == (0.95, 1.38)
    with pytest.raises(ValueError):
        detector.end_range([])
    with pytest.raises(ValueError):
        detector.end_range([1.2, math.nan])


def test_logic_levels():
    assert detector.logic(1.79, 1.8) == 1
    assert detector.logic(0.01, 1.8) == 0
    with pytest.raises(ValueError):
        detector.logic(0.9, 1.8)


def known_values(plan, gain_duty=-0.7e-3, offset_duty=3.0, gain_skew=-1.2e-3, offset_skew=2.0,
                 offset_exchanged=-1.0, threshold=0.2e-3):
    """Printed frame values whose three balances cross the comparator threshold at known errors."""
    values = {"window_open": 10e-9, "window_close": 18.003e-9}
    rows = [(e, gain_duty * (e - offset_duty)) for e in detector.DUTY_ERRORS_PS]
    rows += [(e, gain_skew * (e - offset_skew)) for e in detector.SKEW_ERRORS_PS]
    rows += [(e, -gain_skew * (e - offset_exchanged)) for e in detector.SKEW_ERRORS_PS]
    for index, (error, difference) in enumerate(rows):
        values[f"va_{index}"] = 1.2 + (difference + threshold) / 2
        values[f"vb_{index}"] = 1.2 - (difference + threshold) / 2
        values[f"q_{index}"] = 1.8 if difference > 0 else 0.0
    return values


def test_figures_from_known_values():
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    values = known_values(plan)
    out = detector.figures(values, plan, 1.8, period, 0.2)
    balance = [values[f"{side}_{index}"] for index in range(6) for side in ("va", "vb")]
    assert (out["end_v_min"], out["end_v_max"]) == (min(balance), max(balance))
    assert out["comparator_threshold_mv"] == pytest.approx(0.2)
    assert out["duty_offset_ps"] == pytest.approx(3.0, abs=1e-6)
    assert out["gain_mv_per_ps.duty"] == pytest.approx(0.7, rel=1e-6)
    assert out["skew_offset_direct_ps"] == pytest.approx(2.0, abs=1e-6)
    assert out["skew_offset_exchanged_ps"] == pytest.approx(-1.0, abs=1e-6)
    assert out["skew_offset_ps"] == pytest.approx(0.5, abs=1e-6)
    assert out["window_error_ps"] == pytest.approx(3.0, abs=1e-6)
    assert not any(key.startswith("phase") for key in out)


def test_threshold_moves_each_offset_by_itself_over_the_gain():
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    values = known_values(plan)
    out = detector.figures(values, plan, 1.8, period, 0.6)
    assert out["comparator_threshold_mv"] == pytest.approx(0.6)
    assert out["duty_offset_ps"] == pytest.approx(3.0 - 0.4 / 0.7, abs=1e-6)
    assert out["skew_offset_direct_ps"] == pytest.approx(2.0 - 0.4 / 1.2, abs=1e-6)
    assert out["skew_offset_exchanged_ps"] == pytest.approx(-1.0 + 0.4 / 1.2, abs=1e-6)
    assert out["skew_offset_ps"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("threshold", [None, math.nan, "0.2"])
def test_figures_need_a_threshold(threshold):
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    with pytest.raises(detector.DetectorError):
        detector.figures(known_values(plan), plan, 1.8, period, threshold)


def staircase_values(steps, trip_mv=0.0):
    """A comparator staircase that trips between trip_mv and the next step up."""
    values = {}
    for k, step in enumerate(steps):
        values[f"sp_{k}"], values[f"sn_{k}"] = 1.2 + step["difference_mv"] * 0.5e-3, 1.2 - step["difference_mv"] * 0.5e-3
        values[f"sq_{k}"] = 1.8 if step["difference_mv"] > trip_mv else 0.0
    return values


def test_threshold_figure_from_the_staircase():
    steps = detector.staircase_plan(100e-9)
    assert detector.threshold_figure(staircase_values(steps), steps, 1.8) == pytest.approx(0.2)
    assert detector.threshold_figure(staircase_values(steps, -1.7), steps, 1.8) == pytest.approx(-1.8)
    assert detector.threshold_figure(staircase_values(steps, 1.3), steps, 1.8) == pytest.approx(1.4)
    with pytest.raises(detector.DetectorError):
        detector.threshold_figure({}, [], 1.8)
    values = staircase_values(steps)
    del values["sq_4"]
    with pytest.raises(KeyError):
        detector.threshold_figure(values, steps, 1.8)
    values = staircase_values(steps)
    values["sq_4"] = 0.9
    with pytest.raises(ValueError):
        detector.threshold_figure(values, steps, 1.8)


def test_staircase_only_where_asked_and_same_instances():
    full = detector.chain(2e-9, False, 1.8, True)
    half = detector.chain(4e-9, True, 1.8, False)
    assert len(full["steps"]) == len(detector.COMPARATOR_STEPS_MV) and half["steps"] == []
    assert full["stop"] == pytest.approx(full["steps"][-1]["start"] + detector.STAIRCASE_STEP)
    last = half["plan"][-1]
    assert half["stop"] == pytest.approx(last["start"] + detector.FRAME_PERIODS * 4e-9)
    closed = next(line for line in half["sources"] if line.startswith("vclose "))
    assert closed == "vclose close 0 pwl(0.000000e+00 0)"
    assert not any(name.startswith("s") for name in detector.expected_names(half))
    assert "sq_20" in detector.expected_names(full)
    for chain in (full, half):
        assert all(" v(" not in line or any(saved in line for saved in detector.SAVED)
                   for line in chain["measures"])


def test_staircase_steps_leave_the_comparator_time_to_reset_and_decide():
    step = detector.STAIRCASE_STEP
    hold, sample, read = detector.STAIRCASE_HOLD, detector.STAIRCASE_SAMPLE, detector.STAIRCASE_READ
    rise, fall = detector.STAIRCASE_CLOCK
    assert hold < sample < rise < read < fall < step
    assert read - rise >= 1e-9
    assert step - fall >= 1.4e-9


def test_end_in_range_takes_every_rate():
    assert detector.end_in_range({"detector.end_v_min": 1.1, "detector.end_v_max": 1.3}) == 1
    assert detector.end_in_range({"detector.end_v_min": 1.1, "detector.end_v_max": 1.3,
                                  "detector.half.end_v_min": 0.85, "detector.half.end_v_max": 1.2}) == 0
    assert detector.end_in_range({"detector.end_v_min": 0.95, "detector.end_v_max": 1.45,
                                  "detector.half.end_v_min": 1.0, "detector.half.end_v_max": 1.2}) == 0
    with pytest.raises(detector.DetectorError):
        detector.end_in_range({})


def test_figures_reject_unbracketed_decisions():
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    values = {"window_open": 0.0, "window_close": 16e-9}
    for index in range(len(plan)):
        values[f"va_{index}"], values[f"vb_{index}"], values[f"q_{index}"] = 1.3 - 0.001 * index, 1.2, 1.8
    with pytest.raises(RuntimeError):
        detector.figures(values, plan, 1.8, period, 0.0)


def test_figures_missing_value_raises():
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    with pytest.raises(KeyError):
        detector.figures({"window_open": 0.0, "window_close": 16e-9}, plan, 1.8, period, 0.0)


def test_window_request_falls_between_clock_edges():
    for period in (2e-9, 4e-9):
        for frame in detector.frame_plan(period, detector.frames()):
            assert (frame["request"][0] / period) % 1 == pytest.approx(0.5)
            assert (frame["request"][1] / period) % 1 == pytest.approx(0.5)


def test_figures_reject_end_voltage_out_of_range():
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    values = {"window_open": 0.0, "window_close": 16e-9}
    for index, frame in enumerate(plan):
        sign = -1 if frame["kind"] == "exchanged" else 1
        difference = -sign * 0.5e-3 * frame["error_ps"]
        values[f"va_{index}"], values[f"vb_{index}"] = 1.2 + difference / 2, 1.2 - difference / 2
        values[f"q_{index}"] = 1.8 if difference > 0 else 0.0
    assert detector.figures(values, plan, 1.8, period, 0.0)["skew_offset_ps"] == pytest.approx(0.0, abs=1e-6)
    for level in (1.45, 0.85):
        shifted = dict(values, va_0=level, vb_0=level - values["va_0"] + values["vb_0"])
        with pytest.raises(RuntimeError):
            detector.figures(shifted, plan, 1.8, period, 0.0)


def chain_wave(chain, name, times):
    line = next(row for row in chain["sources"] if row.startswith(f"b{name} "))
    return evaluate(line.split("\n")[0].split(" v=", 1)[1], times)


@pytest.mark.parametrize("period", [2e-9, 4e-9])
def test_bench_clocks_carry_each_frame_error(period):
    chain = detector.chain(period, period > 2e-9, 1.8, False)
    times = np.arange(0, chain["stop"], 0.2e-12)
    ck0, ck90 = chain_wave(chain, "det_ck0", times), chain_wave(chain, "det_ck90", times)
    rise0, fall0 = measure.crossings(times, ck0, 0.9, +1), measure.crossings(times, ck0, 0.9, -1)
    rise90 = measure.crossings(times, ck90, 0.9, +1)
    for frame in chain["plan"]:
        k = int(round(frame["start"] / period)) + 3 - 1
        error = frame["error_ps"] * 1e-12
        assert rise0[k] == pytest.approx(frame["start"] + 3 * period, abs=0.05e-12)
        high = period / 2 + (error if frame["kind"] == "duty" else 0.0)
        assert fall0[k] - rise0[k] == pytest.approx(high, abs=0.05e-12)
        late = error if frame["kind"] in ("skew", "exchanged") else 0.0
        assert rise90[k] - rise0[k] == pytest.approx(period / 4 + late, abs=0.05e-12)


def test_control_levels_change_at_each_frame():
    period = 2e-9
    chain = detector.chain(period, False, 1.8, False)
    times = np.arange(0, chain["stop"], 0.2e-12)
    reset = measure.crossings(times, chain_wave(chain, "rst", times), 0.9, -1)
    assert reset == pytest.approx([f["reset_end"] + detector.LEVEL_EDGE / 2 for f in chain["plan"]], abs=0.05e-12)
    swap = measure.crossings(times, chain_wave(chain, "swap", times), 0.9, +1)
    exchanged = next(f for f in chain["plan"] if f["kind"] == "exchanged")
    assert swap == pytest.approx([exchanged["start"] + detector.LEVEL_EDGE / 2], abs=0.05e-12)
    assert chain_wave(chain, "half", times) == pytest.approx(0.0)
    half = detector.chain(4e-9, True, 1.8, False)
    assert chain_wave(half, "half", np.arange(0, 10e-9, 1e-12)) == pytest.approx(1.8)
