import math

import pytest

from kutqa.characterise import clock

PS = 1e-12
PERIOD = 2e-9
SUPPLY = 1.8


def model(path, step=8.0, delay_step=2.5, input_high=920.0, offset=0.0, line_rise_fall=0.3, errors=(1.0, -2.0)):
    """A path whose high time and rise delay move by known amounts per code, in ps."""
    return {"high": lambda code: input_high + offset + (code - 16) * step,
            "delay": lambda code: 900.0 + code * delay_step + (7.0 if path == "90" else 0.0),
            "line_rise": lambda code: 400.0 + 2 * code + line_rise_fall,
            "line_fall": lambda code: 400.0 + 2 * code,
            "errors": errors, "input_high": input_high, "buffer": 1.5,
            "first": PERIOD / 2 + (PERIOD / 4 + 30 * PS if path == "90" else 0.0),
            "running": -1.3e-3, "quiet": -1e-8, "park": (0.0, SUPPLY)}


def synthetic(bench, truth):
    """Simulation results that a path following truth would print, keyed as the deck names them."""
    codes = {block["measured"] + 1: block["code"] for block in bench["blocks"]}
    mid_code = clock.MID_CODE
    values = {}
    for start, end in clock.needed_intervals(bench):
        (node_a, edge_a, n), (node_b, edge_b, m) = start, end
        if node_a == "source" and node_b == "source":
            value = truth["input_high"]
        elif node_a == "pin":
            value = truth["input_high"] + 0.5
        elif node_a == "buffered":
            value = truth["input_high"] + 0.5 + truth["buffer"]
        elif (node_a, node_b) == ("true", "true"):
            value = truth["high"](codes.get(n, mid_code))
        elif (node_a, node_b) == ("source", "true"):
            value = truth["delay"](codes.get(m, mid_code))
        elif (node_a, edge_a) == ("corrected", "r"):
            value = truth["line_rise"](codes[n])
        elif (node_a, edge_a) == ("corrected", "f"):
            value = truth["line_fall"](codes[n])
        elif (node_a, edge_a, node_b) == ("true", "r", "complement"):
            value = truth["errors"][0]
        elif (node_a, edge_a, node_b) == ("true", "f", "complement"):
            value = truth["errors"][1]
        else:
            raise AssertionError(f"no model for {start} {end}")
        values[clock.interval_name(start, end)] = value * PS
    values.update({"source_first": truth["first"], "supply_running": truth["running"], "supply_quiet": truth["quiet"]})
    if bench["enable"]:
        values.update({"park_true": truth["park"][0], "park_complement": truth["park"][1]})
    return values


def run_paths(zero=None, ninety=None, enable=True):
    zero = zero or model("0")
    ninety = ninety or model("90", input_high=960.0)
    paths = {}
    for path, truth in (("0", zero), ("90", ninety)):
        bench = clock.plan(PERIOD, path, enable)
        paths[path] = clock.path_figures(synthetic(bench, truth), bench)
    return clock.figures(paths, PERIOD, SUPPLY)


def test_line_codes_follow_the_logic():
    assert clock.line_codes(0) == (16, 16)
    assert clock.line_codes(31) == (0, 31)
    assert clock.line_codes(-31) == (31, 0)
    assert clock.line_codes(1) == (15, 16)
    assert clock.line_codes(-1) == (16, 15)
    with pytest.raises(clock.ClockError):
        clock.line_codes(32)


def test_plan_measures_the_second_period_of_every_code():
    bench = clock.plan(PERIOD, "0")
    sweep = [b for b in bench["blocks"] if b["kind"] == "sweep"]
    assert [b["code"] for b in sweep] == list(range(32))
    assert all(b["measured"] == b["start"] + 1 for b in bench["blocks"])
    single = clock.plan(2 * PERIOD, "0", enable=False, hold=1)
    assert all(b["measured"] == b["start"] for b in single["blocks"] if b["kind"] == "sweep")
    assert single["change"] < 0 < bench["change"] < PERIOD
    with pytest.raises(clock.ClockError):
        clock.plan(PERIOD, "0", hold=3)
    assert bench["high"] == pytest.approx(PERIOD / 2 - 80 * PS)
    ninety = clock.plan(PERIOD, "90")
    assert ninety["first"] - bench["first"] == pytest.approx(PERIOD / 4 + 30 * PS)
    assert ninety["high"] == pytest.approx(PERIOD / 2 - 40 * PS)
    for b in (bench, ninety):
        phase = (b["enable_off"] - b["first"]) % PERIOD
        assert 0 < phase < b["high"]
        assert (b["enable_on"] - b["first"]) % PERIOD == pytest.approx(phase)
    with pytest.raises(clock.ClockError):
        clock.plan(0.0, "0")
    with pytest.raises(clock.ClockError):
        clock.plan(PERIOD, "45")


def test_clock_source_crosses_mid_level_at_the_given_times():
    text = clock.clock_source("source", "pin", 1e-9, 0.92e-9, PERIOD, SUPPLY)
    fields = text.split("pulse(")[1].split(")")[0].split()
    low, high, delay, rise, fall, width, period = (float(f) for f in fields)
    assert (low, high, period) == (0.0, SUPPLY, PERIOD)
    assert delay + rise / 2 == pytest.approx(1e-9)
    assert rise == pytest.approx(clock.EDGE_10_90 / 0.8)
    assert rise / 2 + width + fall / 2 == pytest.approx(0.92e-9)
    assert "rsource source pin 75" in text


def test_level_source_steps_only_on_changes():
    text = clock.level_source("c0", [(0.0, 1), (1e-9, 1), (2e-9, 0)], SUPPLY)
    points = [float(v) for v in text.split("pwl(")[1].split(")")[0].split()]
    assert points == pytest.approx([0.0, SUPPLY, 2e-9, SUPPLY, 2e-9 + clock.CODE_EDGE, 0.0])


def test_deck_measures_every_interval_the_figures_use():
    bench = clock.plan(PERIOD, "0")
    body = clock.bench_body(bench, SUPPLY)
    for name in clock.expected_names(bench):
        assert f".meas tran {name} " in body
    assert "dcc_pair_corrector" in body and "skew_dl" in body and "s2d" in body and "clkin_buf" in body
    assert body.count(".tran ") == 1


def test_known_path_gives_its_figures():
    figures = run_paths()
    assert figures["high_ps.ck0"][16] == pytest.approx(920.0)
    assert figures["high_ps.ck90"][0] == pytest.approx(960.0 - 16 * 8.0)
    assert figures["step_dcc_ps"] == pytest.approx(8.0)
    assert figures["duty_range_ps"] == pytest.approx(15 * 8.0)
    assert figures["code16_duty_error_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["high_ps.ck180"][16] == pytest.approx(2000.0 - 920.0 + 1.0 + 2.0)
    assert figures["s2d_crossing_ps"] == pytest.approx(2.0)
    assert figures["input_buffer_distortion_ps"] == pytest.approx(1.5)
    assert figures["skew_line_rise_fall_ps"] == pytest.approx(0.3)
    assert figures["skew_line_duty_change_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["energy_pj_per_bit"] == pytest.approx(SUPPLY * 1.3e-3 * 2 * PERIOD / 4 * 1e12)
    assert figures["supply_quiescent_ua"] == pytest.approx(0.02)
    assert figures["park_low_max_v"] == pytest.approx(0.0)
    assert figures["park_high_min_v"] == pytest.approx(SUPPLY)
    assert figures["enable_runt_ps"] == pytest.approx(0.0, abs=1e-9)


def test_skew_follows_the_line_codes_with_ck90_late_positive():
    figures = run_paths()
    skews = figures["skew_ps"]
    assert len(skews) == 63
    input_skew = 30.0 + 7.0
    assert skews[31] == pytest.approx(input_skew)
    assert skews[62] == pytest.approx(input_skew + 2.5 * (31 - 16) - 2.5 * (0 - 16))
    assert skews[0] == pytest.approx(input_skew + 2.5 * (0 - 16) - 2.5 * (31 - 16))
    assert figures["step_skew_ps"] == pytest.approx(2.5)
    assert figures["skew_range_ps"] == pytest.approx(2.5 * 31 - 7.0)


def test_duty_range_takes_the_smaller_side_of_either_corrector():
    late = run_paths(zero=model("0", offset=10.0))
    assert late["duty_range_ps"] == pytest.approx(16 * 8.0 - 10.0)
    early = run_paths(ninety=model("90", input_high=960.0, offset=-10.0))
    assert early["duty_range_ps"] == pytest.approx(15 * 8.0 - 10.0)
    small = run_paths(ninety=model("90", input_high=960.0, step=7.0))
    assert small["step_dcc_ps"] == pytest.approx(7.0)
    assert small["duty_range_ps"] == pytest.approx(15 * 7.0)


def test_skew_range_takes_the_smaller_side():
    figures = run_paths(ninety=model("90", input_high=960.0, delay_step=3.0))
    skews = figures["skew_ps"]
    assert skews[-1] == pytest.approx(30.0 + 907.0 + 3.0 * 31 - 900.0)
    assert skews[0] == pytest.approx(30.0 + 907.0 - 900.0 - 2.5 * 31)
    assert figures["skew_range_ps"] == pytest.approx(30.0 - skews[0])
    wide = run_paths(zero=model("0", delay_step=3.0))
    assert wide["skew_range_ps"] == pytest.approx(wide["skew_ps"][-1] - 30.0)


def test_worst_crossing_and_line_error_in_either_order():
    assert run_paths(zero=model("0", errors=(-3.0, 1.0)))["s2d_crossing_ps"] == pytest.approx(3.0)
    assert run_paths(ninety=model("90", input_high=960.0, errors=(1.0, 4.0)))["s2d_crossing_ps"] == pytest.approx(4.0)
    assert run_paths(zero=model("0", line_rise_fall=-1.2))["skew_line_rise_fall_ps"] == pytest.approx(1.2)
    assert run_paths(ninety=model("90", input_high=960.0, line_rise_fall=0.9))["skew_line_rise_fall_ps"] == \
        pytest.approx(0.9)


def test_half_rate_run_without_enable_test():
    zero, ninety = model("0"), model("90", input_high=960.0)
    paths = {}
    for path, truth in (("0", zero), ("90", ninety)):
        bench = clock.plan(2 * PERIOD, path, enable=False, hold=1)
        paths[path] = clock.path_figures(synthetic(bench, truth), bench)
    figures = clock.figures(paths, 2 * PERIOD, SUPPLY)
    assert "enable_runt_ps" not in figures
    assert figures["step_dcc_ps"] == pytest.approx(8.0)


def test_missing_result_raises():
    bench = clock.plan(PERIOD, "0")
    values = synthetic(bench, model("0"))
    values.pop(next(iter(values)))
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)
    values = synthetic(bench, model("0"))
    del values["supply_running"]
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)


def test_garbled_result_raises():
    bench = clock.plan(PERIOD, "0")
    name = clock.interval_name(("true", "r", 5), ("true", "f", 5))
    for bad in (math.nan, "1e-9", None):
        values = synthetic(bench, model("0"))
        values[name] = bad
        with pytest.raises(clock.ClockError):
            clock.path_figures(values, bench)


def test_swapped_edges_raise():
    bench = clock.plan(PERIOD, "0")
    values = synthetic(bench, model("0"))
    name = clock.interval_name(("true", "r", 5), ("true", "f", 5))
    values[name] = -values[name]
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)


def test_lost_edge_raises():
    bench = clock.plan(PERIOD, "0")
    values = synthetic(bench, model("0"))
    name = clock.interval_name(("source", "r", 13), ("true", "r", 13))
    values[name] += PERIOD
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)


def test_idle_supply_raises():
    bench = clock.plan(PERIOD, "0")
    values = synthetic(bench, model("0"))
    values["supply_running"] = 0.0
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)


def test_non_monotonic_corrector_raises():
    def bumpy(code):
        return 920.0 + (code - 16) * 8.0 - (20.0 if code == 20 else 0.0)

    truth = model("0")
    truth["high"] = bumpy
    with pytest.raises(clock.ClockError):
        run_paths(zero=truth)


def test_reach_and_steps_known_answers():
    assert clock.reach([900.0, 1000.0, 1150.0], 1000.0) == pytest.approx(100.0)
    assert clock.reach([850.0, 1000.0, 1100.0], 1000.0) == pytest.approx(100.0)
    assert clock.mean_step([1.0, 3.0, 5.0]) == pytest.approx(2.0)
    assert clock.largest_step([1.0, 3.0, 7.0]) == pytest.approx(4.0)
    with pytest.raises(clock.ClockError):
        clock.reach([1.0], 0.0)
    with pytest.raises(clock.ClockError):
        clock.reach([1.0, math.nan], 0.0)
    with pytest.raises(clock.ClockError):
        clock.mean_step([1.0, 1.0])


def test_figures_need_both_paths():
    bench = clock.plan(PERIOD, "0")
    paths = {"0": clock.path_figures(synthetic(bench, model("0")), bench)}
    with pytest.raises(clock.ClockError):
        clock.figures(paths, PERIOD, SUPPLY)
