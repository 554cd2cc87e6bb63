import math
import re

import numpy as np
import pytest
from test_sources import evaluate

from kutqa import measure, spice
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
                 offset_exchanged=-1.0, threshold=0.2e-3, period=2e-9, taps=(0.0, 0.0)):
    """Printed frame values whose three balances cross the comparator threshold at known errors at the taps. The
    taps read each frame's bench error plus taps[0] ps of high time and taps[1] ps of skew."""
    values = {"window_open": 10e-9, "window_close": 18.003e-9}
    rows = [(e + taps[0], gain_duty * (e + taps[0] - offset_duty)) for e in detector.DUTY_ERRORS_PS]
    rows += [(e + taps[1], gain_skew * (e + taps[1] - offset_skew)) for e in detector.SKEW_ERRORS_PS[2]]
    rows += [(e + taps[1], -gain_skew * (e + taps[1] - offset_exchanged)) for e in detector.SKEW_ERRORS_PS[2]]
    for index, (error, difference) in enumerate(rows):
        values[f"va_{index}"] = 1.2 + (difference + threshold) / 2
        values[f"vb_{index}"] = 1.2 - (difference + threshold) / 2
        values[f"q_{index}"] = 1.8 if difference > 0 else 0.0
        nominal = period / 2 if plan[index]["kind"] == "duty" else period / 4
        for place in detector.TAP_PERIODS:
            values[f"tap_{index}_{place}"] = nominal + error * 1e-12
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


def test_offsets_are_read_at_the_taps():
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    out = detector.figures(known_values(plan, taps=(2.5, -1.5)), plan, 1.8, period, 0.2)
    assert out["duty_offset_ps"] == pytest.approx(3.0, abs=1e-6)
    assert out["skew_offset_direct_ps"] == pytest.approx(2.0, abs=1e-6)
    # the same integrators with the taps' high time 2.5 ps long: the balance sits 2.5 ps longer at the taps
    values = known_values(plan)
    for index, frame in enumerate(plan):
        for place in detector.TAP_PERIODS:
            values[f"tap_{index}_{place}"] += (2.5e-12 if frame["kind"] == "duty" else -1.5e-12)
    moved = detector.figures(values, plan, 1.8, period, 0.2)
    assert moved["duty_offset_ps"] == pytest.approx(5.5, abs=1e-6)
    assert moved["skew_offset_direct_ps"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("value", [None, float("nan"), -1e-12, 3e-9])
def test_a_missing_or_garbled_tap_timing_fails(value):
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    values = known_values(plan)
    if value is None:
        del values["tap_2_3"]
    else:
        values["tap_2_3"] = value
    with pytest.raises(detector.DetectorError):
        detector.figures(values, plan, 1.8, period, 0.2)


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
    """A comparator staircase that trips above trip_mv."""
    values = {}
    for k, step in enumerate(steps):
        values[f"sp_{k}"], values[f"sn_{k}"] = 1.2 + step["difference_mv"] * 0.5e-3, 1.2 - step["difference_mv"] * 0.5e-3
        values[f"sq_{k}"] = 1.8 if step["difference_mv"] > trip_mv else 0.0
    return values


def passes(trip_mv):
    """A coarse and a fine pass of a comparator that trips above trip_mv, as run_staircase takes them."""
    coarse = detector.staircase_plan(detector.COARSE_STEPS_MV)
    values = staircase_values(coarse, trip_mv)
    fine = detector.staircase_plan(detector.fine_levels(*detector.staircase_decisions(values, coarse, 1.8)))
    return [(values, coarse), (staircase_values(fine, trip_mv), fine)]


def test_threshold_figure_from_a_coarse_and_a_fine_pass():
    assert detector.threshold_figure(passes(0.1), 1.8) == pytest.approx(0.2)
    assert detector.threshold_figure(passes(-1.7), 1.8) == pytest.approx(-1.8)
    assert detector.threshold_figure(passes(1.3), 1.8) == pytest.approx(1.4)
    assert detector.threshold_figure(passes(-3.9), 1.8) == pytest.approx(-3.8)
    assert detector.threshold_figure(passes(3.9), 1.8) == pytest.approx(3.8)
    with pytest.raises(detector.DetectorError):
        detector.threshold_figure([], 1.8)


def test_fine_levels_split_the_coarse_bracket():
    coarse = list(detector.COARSE_STEPS_MV)
    assert detector.fine_levels(coarse, [0, 0, 0, 1, 1, 1]) == pytest.approx([-0.4, 0.0, 0.4])
    assert detector.fine_levels(coarse, [0, 1, 1, 1, 1, 1]) == pytest.approx([-3.6, -3.2, -2.8])
    # every level of both passes lies on the 0.4 mV grid from -4 mV
    for level in coarse + detector.fine_levels(coarse, [0, 0, 0, 0, 0, 1]):
        assert (level + 4.0) / 0.4 == pytest.approx(round((level + 4.0) / 0.4), abs=1e-9)


@pytest.mark.parametrize("decisions", [[0] * 6, [1] * 6, [1, 0, 0, 0, 0, 0], [0, 1, 0, 1, 1, 1], [0, 0, 0.5, 1, 1, 1]])
def test_a_coarse_pass_that_never_flips_cleanly_fails(decisions):
    with pytest.raises(ValueError):
        detector.fine_levels(list(detector.COARSE_STEPS_MV), decisions)


def test_passes_that_disagree_fail():
    (coarse_values, coarse), (fine_values, fine) = passes(0.1)
    fine_values["sq_0"] = 1.8
    fine_values["sq_2"] = 0.0
    with pytest.raises(ValueError, match="monotonic"):
        detector.threshold_figure([(coarse_values, coarse), (fine_values, fine)], 1.8)


def test_a_missing_or_garbled_staircase_value_fails():
    (values, steps), fine = passes(0.1)
    del values["sq_4"]
    with pytest.raises(detector.DetectorError, match="sq_4"):
        detector.threshold_figure([(values, steps), fine], 1.8)
    (values, steps), fine = passes(0.1)
    values["sq_4"] = 0.9
    with pytest.raises(ValueError):
        detector.threshold_figure([(values, steps), fine], 1.8)


def fake_staircase(monkeypatch, trip_mv, lose=None):
    runs = []

    def run(deck, folder, name, expect=()):
        points = [float(v) for v in re.search(r"^vforcep forcep 0 pwl\((.*)\)$", deck, re.M)[1].split()]
        levels = [2e3 * (level - detector.COMPARATOR_COMMON_V) for level in points[5::4]]
        runs.append((name, [round(level, 6) for level in levels]))
        values = staircase_values(detector.staircase_plan(levels), trip_mv)
        if lose and lose[0] == name:
            del values[lose[1]]
        missing = [key for key in expect if key not in values]
        if missing:
            raise spice.SimulationError(f"{name}: no value printed for {', '.join(missing)}")
        return values

    monkeypatch.setattr(spice, "deck", lambda title, body, folder: body)
    monkeypatch.setattr(spice, "run", run)
    return runs


def test_run_staircase_takes_a_coarse_then_a_fine_deck(monkeypatch, tmp_path):
    runs = fake_staircase(monkeypatch, -0.1)
    found = detector.run_staircase(tmp_path, 1.8)
    assert found["threshold_mv"] == pytest.approx(-0.2)
    assert runs == [("staircase_coarse", list(detector.COARSE_STEPS_MV)), ("staircase_fine", [-0.4, 0.0, 0.4])]
    assert len(runs[0][1]) + len(runs[1][1]) < len(range(21))


def test_run_staircase_fails_when_the_comparator_never_flips(monkeypatch, tmp_path):
    runs = fake_staircase(monkeypatch, 5.0)
    with pytest.raises(detector.DetectorError, match="coarse staircase"):
        detector.run_staircase(tmp_path, 1.8)
    assert [name for name, _ in runs] == ["staircase_coarse"]


def test_run_staircase_fails_on_a_missing_value(monkeypatch, tmp_path):
    fake_staircase(monkeypatch, 0.1, lose=("staircase_fine", "sq_1"))
    with pytest.raises(spice.SimulationError, match="sq_1"):
        detector.run_staircase(tmp_path, 1.8)


def test_staircase_deck_holds_the_frames_instances_and_no_running_clock():
    frames = detector.frames_deck(2, 1.8)["body"].split("\n")
    stairs = detector.staircase_deck([-0.4, 0.0, 0.4], 1.8)
    lines = stairs["body"].split("\n")

    def elements(body):
        return [line for line in body if line[:1] in ("x", "s") or line.startswith("cpins")]

    assert elements(frames) == elements(lines) == list(detector.INSTANCES)
    assert "vsrc0 src0 0 0" in lines and "vsrc90 src90 0 0" in lines
    assert not any(line.startswith("bsrc") for line in lines)
    assert any(line.startswith("bsrc0 ") for line in frames)
    assert sorted(stairs["expect"]) == sorted(f"{k}_{i}" for i in range(3) for k in ("sp", "sn", "sq"))
    frame_step = float(re.search(r"^\.tran \S+ \S+ 0 (\S+) uic$", "\n".join(frames), re.M)[1])
    stair_step = float(re.search(r"^\.tran \S+ \S+ 0 (\S+) uic$", stairs["body"], re.M)[1])
    assert frame_step == pytest.approx(detector.MAX_STEP) and stair_step > frame_step
    # the frames deck's bench switches stay open
    assert "vclose close 0 0" in frames


def test_staircase_holds_the_last_frames_controls_and_the_integrators_out_of_reset():
    plan = detector.frame_plan(2e-9, detector.frames())
    last = plan[-1]
    for name in detector.CONTROLS:
        assert detector.STAIRCASE_CONTROLS[name] == last[name]
    chain = {"sources": detector.staircase_deck([0.0], 1.8)["body"].split("\n")}
    times = np.arange(0, 6.4e-9, 1e-12)
    reset = chain_wave(chain, "rst", times)
    assert reset[times < 1e-9] == pytest.approx(1.8)
    steps = detector.staircase_plan([0.0])
    assert reset[times > steps[0]["start"]] == pytest.approx(0.0, abs=1e-9)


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
    values = known_values(plan)
    for index in range(len(plan)):
        values[f"va_{index}"], values[f"vb_{index}"], values[f"q_{index}"] = 1.3 - 0.001 * index, 1.2, 1.8
    with pytest.raises(RuntimeError):
        detector.figures(values, plan, 1.8, period, 0.0)


def test_figures_missing_value_raises():
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    with pytest.raises(KeyError):
        detector.figures({"window_open": 0.0, "window_close": 16e-9}, plan, 1.8, period, 0.0)


@pytest.mark.parametrize("rate, periods", [(2, 8), (1, 7)])
def test_frames_follow_the_clock_bench_timing(rate, periods):
    period = 4e-9 / rate
    plan = detector.frame_plan(period, detector.frames(rate), rate)
    assert len(plan) == 6
    released = 0.0
    for index, frame in enumerate(plan):
        assert frame["opening"] == pytest.approx((detector.FIRST_OPENING + index * periods) * period)
        assert frame["closing"] - frame["opening"] == pytest.approx(4 * period)
        assert frame["clock"][0] - frame["closing"] == pytest.approx(0.75 * period + 0.7e-9)
        assert frame["read"] - frame["clock"][0] == pytest.approx(0.9e-9)
        assert frame["clock"][0] < frame["read"] < frame["clock"][1]
        assert frame["sample"] < frame["clock"][0]
        assert frame["reset_end"] - released >= (3.9e-9 if rate == 2 else 6.4e-9) - 1e-15
        assert frame["request"][0] < frame["opening"] and frame["request"][1] < frame["closing"]
        assert frame["request"][0] > frame["reset_end"]
        # the request changes in ck0's low phase, clear of its falling edge
        for request in frame["request"]:
            assert 0.5 < (request / period) % 1 < 1
        assert frame["controls"] == pytest.approx(released)
        assert frame["start"] == pytest.approx(frame["opening"] - (periods - 5) * period)
        if index:
            # the controls change once the frame before has been read
            assert frame["controls"] > plan[index - 1]["read"]
        released = frame["clock"][1]


def test_a_frame_too_short_for_the_precharge_fails(monkeypatch):
    monkeypatch.setitem(detector.FRAME_PERIODS, 2, 7)
    with pytest.raises(detector.DetectorError, match="precharges"):
        detector.frame_plan(2e-9, detector.frames(), 2)
    with pytest.raises(detector.DetectorError):
        detector.frame_plan(2e-9, detector.frames(), 3)


def test_figures_reject_end_voltage_out_of_range():
    period = 2e-9
    plan = detector.frame_plan(period, detector.frames())
    values = known_values(plan)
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


@pytest.mark.parametrize("rate", [2, 1])
def test_bench_clocks_carry_each_frame_error_through_its_window(rate):
    period = 4e-9 / rate
    chain = detector.chain(period, rate, 1.8)
    times = np.arange(0, chain["stop"], 0.2e-12)
    ck0, ck90 = chain_wave(chain, "src0", times), chain_wave(chain, "src90", times)
    rise0, fall0 = measure.crossings(times, ck0, 0.9, +1), measure.crossings(times, ck0, 0.9, -1)
    rise90 = measure.crossings(times, ck90, 0.9, +1)
    for frame in chain["plan"]:
        error = frame["error_ps"] * 1e-12
        window = (rise0 > frame["start"] - 1e-12) & (rise0 < frame["closing"] + period / 2)
        assert np.count_nonzero(window) >= 5
        assert rise0[window][0] == pytest.approx(frame["start"], abs=0.05e-12)
        for k in np.nonzero(window)[0]:
            high = period / 2 + (error if frame["kind"] == "duty" else 0.0)
            assert fall0[k] - rise0[k] == pytest.approx(high, abs=0.05e-12)
            late = error if frame["kind"] in ("skew", "exchanged") else 0.0
            assert rise90[k] - rise0[k] == pytest.approx(period / 4 + late, abs=0.05e-12)


def test_control_levels_change_at_each_frame():
    period = 2e-9
    chain = detector.chain(period, 2, 1.8)
    times = np.arange(0, chain["stop"], 0.2e-12)
    reset = measure.crossings(times, chain_wave(chain, "rst", times), 0.9, -1)
    assert reset == pytest.approx([f["reset_end"] + detector.LEVEL_EDGE / 2 for f in chain["plan"]], abs=0.05e-12)
    again = measure.crossings(times, chain_wave(chain, "rst", times), 0.9, +1)
    assert again == pytest.approx([f["clock"][1] + detector.LEVEL_EDGE / 2 for f in chain["plan"][:-1]],
                                  abs=0.05e-12)
    swap = measure.crossings(times, chain_wave(chain, "swap", times), 0.9, +1)
    exchanged = next(f for f in chain["plan"] if f["kind"] == "exchanged")
    assert swap == pytest.approx([exchanged["controls"] + detector.LEVEL_EDGE / 2], abs=0.05e-12)
    clocked = measure.crossings(times, chain_wave(chain, "clk", times), 0.9, +1)
    assert clocked == pytest.approx([f["clock"][0] for f in chain["plan"]], abs=0.05e-12)
    assert chain_wave(chain, "half", times) == pytest.approx(0.0)
    half = detector.chain(4e-9, 1, 1.8)
    assert chain_wave(half, "half", np.arange(0, 10e-9, 1e-12)) == pytest.approx(1.8)


@pytest.mark.parametrize("rate", [2, 1])
def test_frames_deck_measures_every_frame_and_the_window(rate):
    built = detector.frames_deck(rate, 1.8)
    measured = re.findall(r"^\.meas tran (\S+)", built["body"], re.M)
    assert sorted(measured) == sorted(built["expect"]) == sorted(detector.expected_names(built["chain"]))
    assert len(measured) == 3 * 6 + 2 + 6 * len(detector.TAP_PERIODS)
    stop = float(re.search(r"^\.tran \S+ (\S+) ", built["body"], re.M)[1])
    assert stop == pytest.approx(built["chain"]["plan"][-1]["clock"][1])
    assert max(float(at) for at in re.findall(r"at=(\S+)", built["body"])) < stop
    assert "bypass" not in built["body"] and ".option bypass=1" in detector.frames_deck(rate, 1.8, True)["body"]
    assert ".option bypass=1" in detector.staircase_deck([0.0], 1.8)["body"]


def test_skew_frames_keep_their_difference_at_half_rate():
    full = [f["error_ps"] for f in detector.frames(2) if f["kind"] != "duty"]
    half = [f["error_ps"] for f in detector.frames(1) if f["kind"] != "duty"]
    assert half == [2 * error for error in full]
    assert [f["error_ps"] for f in detector.frames(1) if f["kind"] == "duty"] == list(detector.DUTY_ERRORS_PS)
