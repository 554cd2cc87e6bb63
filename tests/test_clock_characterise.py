import math
import re

import numpy as np
import pytest
from test_sources import evaluate

from kutqa import measure, spice
from kutqa.bench import StepError
from kutqa.characterise import clock, detector

PS = 1e-12
PERIOD = 2e-9
SUPPLY = 1.8


def model(path, step=8.0, delay_step=2.5, input_high=920.0, offset=0.0, line_rise_fall=0.3, errors=(1.0, -2.0),
          delay=900.0, search=4.0):
    """A path whose high time and rise delay move by known amounts per code, in ps."""
    return {"high": lambda code: input_high + offset + (code - 16) * step, "search": search,
            "delay": lambda code: delay + code * delay_step + (7.0 if path == "90" else 0.0),
            "line_rise": lambda code: 400.0 + 2 * code + line_rise_fall,
            "line_fall": lambda code: 400.0 + 2 * code,
            "errors": errors, "input_high": input_high, "buffer": 1.5,
            "first": PERIOD / 2 + (PERIOD / 4 + 30 * PS if path == "90" else 0.0),
            "park": (0.0, SUPPLY)}


def synthetic(bench, truth):
    """Simulation results that a path following truth would print, keyed as the deck names them."""
    path = bench["path"]
    codes = {block["measured"] + 1: block["code"] for block in bench["blocks"]}
    searched = {block["measured"] + 1 for block in bench["blocks"] if block["kind"] == "search"}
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
            value = truth["high"](codes.get(n, mid_code)) + (truth["search"] if n in searched else 0.0)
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
        values[clock.interval_name(path, start, end)] = value * PS
    values[f"source_first{path}"] = truth["first"]
    if bench["enable"]:
        values.update({f"park_true{path}": truth["park"][0], f"park_complement{path}": truth["park"][1]})
    return values


SUPPLY_VALUES = {"supply_running": -2.6e-3, "supply_quiet": -2e-8}


@pytest.fixture(autouse=True)
def one_step_at_a_time(monkeypatch):
    monkeypatch.setenv("KUTQA_JOBS", "1")


def run_paths(zero=None, ninety=None, enable=True, period=PERIOD, hold=3):
    zero = zero or model("0")
    ninety = ninety or model("90", input_high=960.0)
    paths = {}
    for path, truth in (("0", zero), ("90", ninety)):
        bench = clock.plan(period, path, enable, hold)
        paths[path] = clock.path_figures(synthetic(bench, truth), bench)
    return clock.figures(paths, clock.supply_figures(SUPPLY_VALUES), period, SUPPLY)


def test_line_codes_follow_the_logic():
    assert clock.line_codes(0) == (16, 16)
    assert clock.line_codes(31) == (0, 31)
    assert clock.line_codes(-31) == (31, 0)
    assert clock.line_codes(1) == (15, 16)
    assert clock.line_codes(-1) == (16, 15)
    with pytest.raises(clock.ClockError):
        clock.line_codes(32)


def test_plan_measures_the_third_period_of_every_code_at_2_gbps():
    bench = clock.plan(PERIOD, "0")
    sweep = [b for b in bench["blocks"] if b["kind"] == "sweep"]
    assert [b["code"] for b in sweep] == list(clock.SWEEP_CODES)
    # the first code is set from the start and measured in the first period
    assert bench["blocks"][0]["start"] == bench["blocks"][0]["measured"] == clock.LEAD_PERIODS
    assert all(b["measured"] == b["start"] + 2 for b in bench["blocks"][1:] if b["kind"] != "search")
    assert [b["start"] for b in bench["blocks"][1:]] == [2 + 3 * k for k in range(len(clock.SWEEP_CODES) + 1)]
    search = bench["blocks"][-1]
    assert search["kind"] == "search" and search["measured"] == search["start"] + 1
    assert bench["last"] == search["start"] + clock.SEARCH_PERIODS
    assert 0 < bench["change"] < PERIOD
    for hold in (2, 4):
        with pytest.raises(clock.ClockError):
            clock.plan(PERIOD, "0", hold=hold)
    assert bench["high"] == pytest.approx(PERIOD / 2 - 80 * PS)
    ninety = clock.plan(PERIOD, "90")
    assert ninety["first"] - bench["first"] == pytest.approx(PERIOD / 4 + 30 * PS)
    assert ninety["high"] == pytest.approx(PERIOD / 2 - 40 * PS)
    with pytest.raises(clock.ClockError):
        clock.plan(0.0, "0")
    with pytest.raises(clock.ClockError):
        clock.plan(PERIOD, "45")


def test_plan_at_1_gbps_measures_the_first_period_and_guards_each_jump():
    single = clock.plan(2 * PERIOD, "0", enable=False, hold=1)
    sweep = [b for b in single["blocks"] if b["kind"] == "sweep"]
    assert all(b["measured"] == b["start"] for b in sweep)
    # a code followed by a jump of more than one code keeps a second, unmeasured period
    codes = [b["code"] for b in sweep] + [clock.MID_CODE]
    lengths = [later["start"] - b["start"] for b, later in zip(sweep, single["blocks"][1:])]
    assert lengths == [1 + (abs(following - code) > 1) for code, following in zip(codes, codes[1:])]
    assert lengths[clock.SWEEP_CODES.index(14)] == 1
    mid = next(b for b in single["blocks"] if b["kind"] == "mid")
    assert mid["measured"] == mid["start"] + 1
    assert single["change"] < 0


@pytest.mark.parametrize("codes", [(), (0, 9, 9), (0, 32), (0, 15.5)])
def test_plan_rejects_bad_codes(codes):
    with pytest.raises(clock.ClockError):
        clock.plan(PERIOD, "0", codes=codes)


def test_basis_codes_fix_every_bit_with_both_ends_and_the_check_codes_apart():
    assert {0, 31, clock.MID_CODE} <= set(clock.BASIS_CODES)
    assert not set(clock.CHECK_CODES) & set(clock.BASIS_CODES)
    # every basis code but the mid code, and every check code, is swept once; the mid block measures code 16
    assert set(clock.SWEEP_CODES) == set(clock.BASIS_CODES) - {clock.MID_CODE} | set(clock.CHECK_CODES)
    rows = np.array([[1] + [(code >> bit) & 1 for bit in range(5)] for code in clock.BASIS_CODES])
    assert np.linalg.matrix_rank(rows) == 6
    assert list(clock.SWEEP_CODES) == sorted(clock.SWEEP_CODES)


def test_shared_enable_changes_in_the_high_phase_of_both_paths():
    zero, ninety = clock.plan(PERIOD, "0"), clock.plan(PERIOD, "90")
    assert (zero["enable_off"], zero["enable_on"]) == (ninety["enable_off"], ninety["enable_on"])
    for bench in (zero, ninety):
        phase = (bench["enable_off"] - bench["first"]) % PERIOD
        assert 0 < phase < bench["high"]
        assert (bench["enable_on"] - bench["first"]) % PERIOD == pytest.approx(phase)
    assert (zero["enable_off"] - zero["first"]) % PERIOD == pytest.approx(clock.ENABLE_PHASE * PERIOD)


def test_enable_outside_a_high_phase_raises(monkeypatch):
    monkeypatch.setattr(clock, "ENABLE_PHASE", 0.2)
    clock.plan(PERIOD, "0")
    with pytest.raises(clock.ClockError):
        clock.plan(PERIOD, "90")
    monkeypatch.setattr(clock, "ENABLE_PHASE", 0.5)
    with pytest.raises(clock.ClockError):
        clock.plan(PERIOD, "0")


def source_wave(text, name, times):
    """The wave of the B-source named name in deck text, at the given times, and the node it drives."""
    line = next(row for row in text.split("\n") if row.startswith(f"b{name} "))
    node = line.split()[1]
    return evaluate(line.split(" v=", 1)[1], times), node


def test_clock_source_crosses_mid_level_at_the_given_times():
    text = clock.clock_source("source0", "pin0", 1e-9, 0.92e-9, PERIOD, 3)
    times = np.arange(0, 10e-9, 0.1e-12)
    wave, node = source_wave(text, "source0", times)
    assert node == "source0"
    assert measure.crossings(times, wave, SUPPLY / 2, +1) == pytest.approx([1e-9, 3e-9, 5e-9], abs=0.05e-12)
    assert measure.crossings(times, wave, SUPPLY / 2, -1) == pytest.approx([1.92e-9, 3.92e-9, 5.92e-9], abs=0.05e-12)
    low = measure.crossings(times, wave, 0.3 * SUPPLY, +1)[0]
    high = measure.crossings(times, wave, 0.7 * SUPPLY, +1)[0]
    assert high - low == pytest.approx(0.4 * clock.EDGE_10_90 / 0.8, abs=0.1e-12)
    assert "rsource0 source0 pin0 75" in text


def benches_of(rate):
    setting = clock.RATES[rate]
    return {p: clock.plan(setting["period"], p, rate == 2, setting["hold"]) for p in clock.PATHS}


def test_bench_clocks_run_through_every_measured_period_and_then_rest():
    for rate in (2, 1):
        benches = benches_of(rate)
        end = clock.supply_windows(benches)["running"][1]
        body = clock.rate_deck(rate, SUPPLY)["body"]
        for path, bench in benches.items():
            count = clock.pulse_count(bench)
            last_rise = clock.rise_time(bench, count - 1)
            assert last_rise == pytest.approx(bench["stop"])
            rises = [n for start, end_ in clock.needed_intervals(bench) for name, edge, n in (start, end_)
                     if name == "source"]
            assert clock.rise_time(bench, max(rises) - 1) < last_rise
            assert end <= last_rise + bench["high"]
            times = np.arange(0, bench["stop"] + 2 * bench["period"], 1e-12)
            wave, _ = source_wave(body, f"source{path}", times)
            rising = measure.crossings(times, wave, SUPPLY / 2, +1)
            assert len(rising) == count
            assert rising[-1] == pytest.approx(last_rise, abs=0.5e-12)


@pytest.mark.parametrize("rate, enable", [(2, True), (2, False), (1, False)])
def test_the_run_outlasts_the_last_measured_edge(rate, enable):
    setting = clock.RATES[rate]
    for path in clock.PATHS:
        bench = clock.plan(setting["period"], path, enable, setting["hold"])
        numbers = [n for interval in clock.needed_intervals(bench) for _, _, n in interval]
        # the last measured period's falling edge leaves the path at most a period and a half after its source rise
        assert bench["stop"] >= clock.rise_time(bench, max(numbers) - 1) + 1.5 * setting["period"]
        assert clock.pulse_count(bench) == round((bench["stop"] - bench["first"]) / setting["period"]) + 1


def test_level_source_steps_only_on_changes():
    text = clock.level_source("a0", [(0.0, 1), (1e-9, 1), (2e-9, 0), (3e-9, 1)])
    times = np.arange(0, 4e-9, 0.1e-12)
    wave, node = source_wave(text, "a0", times)
    assert node == "a0_source" and "ra0 a0_source a0 1000" in text
    assert measure.crossings(times, wave, SUPPLY / 2, -1) == pytest.approx([2e-9 + clock.CODE_EDGE / 2], abs=0.05e-12)
    assert measure.crossings(times, wave, SUPPLY / 2, +1) == pytest.approx([3e-9 + clock.CODE_EDGE / 2], abs=0.05e-12)
    assert wave[times < 1.9e-9] == pytest.approx(SUPPLY)


def test_each_path_has_its_own_code_bus():
    zero, ninety = clock.plan(PERIOD, "0"), clock.plan(PERIOD, "90")
    text0, text90 = clock.code_sources(zero), clock.code_sources(ninety)
    assert "ra4 a4_source a4" in text0 and "rb4 b4_source b4" in text90
    times = np.arange(0, 20e-9, 0.1e-12)
    change0 = measure.crossings(times, source_wave(text0, "a0", times)[0], SUPPLY / 2)[0]
    change90 = measure.crossings(times, source_wave(text90, "b0", times)[0], SUPPLY / 2)[0]
    assert change90 - change0 == pytest.approx(ninety["first"] - zero["first"], abs=0.05e-12)
    assert change0 == pytest.approx(clock.rise_time(zero, 2) + zero["change"] + clock.CODE_EDGE / 2, abs=0.05e-12)


def deck_lines(rate):
    return clock.rate_deck(rate, SUPPLY)["body"].split("\n")


def test_both_rates_hold_the_same_instances_in_the_same_order():
    def elements(lines):
        return [line for line in lines if line[:1] in ("x", "c", "s")]

    full, half = elements(deck_lines(2)), elements(deck_lines(1))
    assert full == half == clock.instances()
    names = [line.split()[0] for line in full]
    assert names[:4] == ["xbuffer0", "xbuffer90", "xdivider0", "xdivider90"]
    assert names.count("xpair") == 1 and "xline0" in names and "xline90" in names
    assert [n for n in names if n.startswith("xsplit")] == ["xsplit0", "xsplit90"]
    assert not any(line in full for line in detector.INSTANCES)


def test_deck_draws_the_whole_corrector_pair_and_no_inner_subcircuit():
    body = clock.rate_deck(2, SUPPLY)["body"]
    pair = [line for line in body.split("\n") if line.startswith("xpair ")]
    assert len(pair) == 1
    assert pair[0].split()[-1] == "dcc_pair"
    assert len(pair[0].split()) == 1 + 18 + 1
    assert "dcc_pair_" not in body
    for block in ("clkin_buf", "skew_dl", "s2d", "div2"):
        assert re.search(rf" {block}$", body, re.M)
    for block in ("edge_comb", "det_integ", "det_comp"):
        assert not re.search(rf" {block}$", body, re.M)


@pytest.mark.parametrize("rate", [2, 1])
def test_deck_measures_and_saves_everything_the_figures_use(rate):
    deck = clock.rate_deck(rate, SUPPLY)
    body = deck["body"]
    measured = set(re.findall(r"^\.meas tran (\S+)", body, re.M))
    assert set(deck["expect"]) == measured
    saved = set(re.search(r"^\.save (.*)$", body, re.M)[1].split())
    used = set(re.findall(r"[vi]\([\w.]+\)", "\n".join(line for line in body.split("\n") if line.startswith(".meas"))))
    assert used <= saved
    assert body.count(".tran ") == 1
    assert ("park_true0" in measured) == (rate == 2)
    assert "park_true0" not in set(clock.rate_deck(rate, SUPPLY, enable=False)["expect"])


def test_deck_runs_past_every_measure_at_the_clock_step():
    for rate in (2, 1):
        deck = clock.rate_deck(rate, SUPPLY)
        found = re.search(r"^\.tran (\S+) (\S+) 0 (\S+) uic$", deck["body"], re.M)
        assert float(found[2]) == pytest.approx(max(bench["stop"] for bench in deck["benches"].values()), rel=1e-6)
        assert float(found[3]) == pytest.approx(clock.MAX_STEP)
    assert ".option bypass=1" in clock.rate_deck(2, SUPPLY, bypass=True)["body"]
    assert "bypass" not in clock.rate_deck(2, SUPPLY, bypass=False)["body"]
    assert re.search(r"^\.tran \S+ \S+ 0 5\.000e-12 uic$", clock.rate_deck(2, SUPPLY, max_step=5e-12)["body"], re.M)


def test_supply_window_holds_one_period_of_each_path_and_no_code_change():
    for rate in (2, 1):
        period = clock.RATES[rate]["period"]
        benches = benches_of(rate)
        start, end = clock.supply_windows(benches)["running"]
        assert end - start == pytest.approx(period)
        for bench in benches.values():
            changes = [clock.rise_time(bench, b["start"]) + bench["change"] for b in bench["blocks"]
                       if b["kind"] != "search"]
            changes += list(clock.search_changes(benches["0"]))
            assert all(not start - clock.CODE_EDGE < t < end for t in changes)
            mid = next(b for b in bench["blocks"] if b["kind"] == "mid")
            assert clock.rise_time(bench, mid["start"]) + bench["change"] < start
            if bench["enable"]:
                assert bench["enable_off"] > end
        quiet = clock.supply_windows(benches)["quiet"]
        assert 0 < quiet[0] < quiet[1] < min(b["first"] for b in benches.values()) - period / 4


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
    assert figures["supply_dynamic_ma"] == pytest.approx(2.6)
    assert figures["energy_pj_per_bit"] == pytest.approx(SUPPLY * 2.6e-3 * PERIOD / 4 * 1e12)
    assert figures["supply_quiescent_ua"] == pytest.approx(0.02)
    assert figures["park_low_max_v"] == pytest.approx(0.0)
    assert figures["park_high_min_v"] == pytest.approx(SUPPLY)
    assert figures["enable_runt_ps"] == pytest.approx(0.0, abs=1e-9)


def test_rise_delay_tables_and_path_difference():
    figures = run_paths()
    assert len(figures["rise_delay_ps.ck0"]) == 32 and len(figures["rise_delay_ps.ck90"]) == 32
    assert figures["rise_delay_ps.ck0"][0] == pytest.approx(900.0)
    assert figures["rise_delay_ps.ck0"][31] == pytest.approx(900.0 + 31 * 2.5)
    assert figures["rise_delay_ps.ck90"][16] == pytest.approx(907.0 + 16 * 2.5)
    assert figures["path_difference_ps"] == pytest.approx(7.0)


def test_path_difference_sign_in_both_orders():
    late = run_paths(ninety=model("90", input_high=960.0, delay=912.0))
    assert late["path_difference_ps"] == pytest.approx(19.0)
    early = run_paths(zero=model("0", delay=930.0))
    assert early["path_difference_ps"] == pytest.approx(-23.0)
    steeper = run_paths(ninety=model("90", input_high=960.0, delay_step=5.0))
    assert steeper["path_difference_ps"] == pytest.approx(7.0 + 16 * 2.5)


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


def test_worst_park_levels_in_either_order():
    zero = model("0")
    zero["park"] = (0.05, 1.75)
    assert run_paths(zero=zero)["park_low_max_v"] == pytest.approx(0.05)
    assert run_paths(zero=zero)["park_high_min_v"] == pytest.approx(1.75)
    ninety = model("90", input_high=960.0)
    ninety["park"] = (0.07, 1.7)
    assert run_paths(ninety=ninety)["park_low_max_v"] == pytest.approx(0.07)
    assert run_paths(ninety=ninety)["park_high_min_v"] == pytest.approx(1.7)


def test_half_rate_run_without_enable_test():
    figures = run_paths(enable=False, period=2 * PERIOD, hold=1)
    assert "enable_runt_ps" not in figures
    assert figures["step_dcc_ps"] == pytest.approx(8.0)
    assert figures["path_difference_ps"] == pytest.approx(7.0)


def test_missing_result_raises():
    bench = clock.plan(PERIOD, "0")
    values = synthetic(bench, model("0"))
    values.pop(next(iter(values)))
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)
    values = synthetic(bench, model("0"))
    del values["source_first0"]
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)
    with pytest.raises(clock.ClockError):
        clock.supply_figures({"supply_running": -1e-3})


def test_values_of_the_other_path_do_not_stand_in():
    bench = clock.plan(PERIOD, "90")
    values = synthetic(clock.plan(PERIOD, "0"), model("0"))
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)


def measured_period(bench, index=2):
    return bench["blocks"][index]["measured"] + 1


def test_garbled_result_raises():
    bench = clock.plan(PERIOD, "0")
    n = measured_period(bench)
    name = clock.interval_name("0", ("true", "r", n), ("true", "f", n))
    for bad in (math.nan, "1e-9", None):
        values = synthetic(bench, model("0"))
        assert name in values
        values[name] = bad
        with pytest.raises(clock.ClockError):
            clock.path_figures(values, bench)
    with pytest.raises(clock.ClockError):
        clock.supply_figures({"supply_running": "-1e-3", "supply_quiet": 0.0})


def test_swapped_edges_raise():
    bench = clock.plan(PERIOD, "0")
    values = synthetic(bench, model("0"))
    n = measured_period(bench)
    name = clock.interval_name("0", ("true", "r", n), ("true", "f", n))
    values[name] = -values[name]
    with pytest.raises(clock.ClockError):
        clock.path_figures(values, bench)


def test_lost_edge_raises():
    bench = clock.plan(PERIOD, "0")
    values = synthetic(bench, model("0"))
    n = measured_period(bench, 4)
    name = clock.interval_name("0", ("source", "r", n), ("true", "r", n))
    values[name] += PERIOD
    with pytest.raises(clock.ClockError, match="lost or added"):
        clock.path_figures(values, bench)


def test_idle_supply_raises():
    with pytest.raises(clock.ClockError):
        clock.supply_figures({"supply_running": 0.0, "supply_quiet": 0.0})
    with pytest.raises(clock.ClockError):
        clock.supply_figures({"supply_running": 1e-3, "supply_quiet": 0.0})


def weighted(weights, offset=0.0, input_high=920.0):
    """A high time linear in the code's bits with the given weight of each bit, in ps."""
    return lambda code: input_high + offset - 124.0 + sum(w for bit, w in enumerate(weights) if code >> bit & 1)


EVEN = (8.0, 16.0, 32.0, 64.0, 128.0)


def test_corrector_step_share_of_an_even_table_is_one():
    assert run_paths()["step_dcc_smallest_share"] == pytest.approx(1.0)


@pytest.mark.parametrize("path", ["0", "90"])
def test_exchanged_weights_give_a_negative_share_in_either_path(path):
    # bits 3 and 4 exchanged: code 15 holds 8 + 16 + 32 + 128 and code 16 holds 64, a step of -120 ps against a
    # mean of 248 / 31 = 8 ps
    exchanged = (8.0, 16.0, 32.0, 128.0, 64.0)
    truths = {"zero": model("0"), "ninety": model("90", input_high=960.0)}
    key = "zero" if path == "0" else "ninety"
    truths[key]["high"] = weighted(exchanged, input_high=truths[key]["input_high"])
    figures = run_paths(**truths)
    assert figures["step_dcc_smallest_share"] == pytest.approx(-15.0)
    assert figures["step_dcc_ps"] == pytest.approx(8.0)
    assert figures["superposition_error_steps"] == pytest.approx(0.0, abs=1e-9)


def test_smaller_share_wins_in_either_order():
    small, large = (8.0, 16.0, 32.0, 60.0, 132.0), (8.0, 16.0, 32.0, 62.0, 130.0)
    for first, second in ((small, large), (large, small)):
        zero, ninety = model("0"), model("90", input_high=920.0)
        zero["high"], ninety["high"] = weighted(first), weighted(second)
        # the step from 7 to 8: 60 - 56 = 4 ps against a mean of 8 ps
        assert run_paths(zero, ninety)["step_dcc_smallest_share"] == pytest.approx(0.5)


def test_tables_come_from_the_basis_codes_alone():
    # a corrector that bends as the code's square misses a linear table by a known amount at every code
    zero = model("0")
    zero["high"] = lambda code: 800.0 + 8.0 * code + 0.02 * code * code
    found = run_paths(zero=zero)
    codes = np.array(clock.BASIS_CODES)
    rows = np.array([[1] + [(c >> bit) & 1 for bit in range(5)] for c in range(32)], dtype=float)
    weights, *_ = np.linalg.lstsq(rows[codes], 800.0 + 8.0 * codes + 0.02 * codes ** 2, rcond=None)
    assert found["high_ps.ck0"] == pytest.approx(list(rows @ weights), abs=1e-6)
    step = (rows[31] - rows[0]) @ weights / 31
    misses = [abs(rows[c] @ weights - (800.0 + 8.0 * c + 0.02 * c * c)) / step for c in clock.SWEEP_CODES + (16,)]
    assert found["superposition_error_steps"] == pytest.approx(max(misses), rel=1e-6)
    assert 0.05 < max(misses) < clock.SUPERPOSITION_TOLERANCE


def test_reaches_and_mean_steps_take_the_measured_end_codes():
    # bent correctors and line: the tables miss the ends, the reaches and steps do not
    zero, ninety = model("0"), model("90", input_high=960.0)
    zero["high"] = lambda code: 792.0 + 8.0 * code + 0.02 * code * code
    ninety["high"] = lambda code: 832.0 + 8.0 * code + 0.02 * code * code
    ninety["delay"] = lambda code: 907.0 + 2.5 * code + 0.004 * code * code
    found = run_paths(zero=zero, ninety=ninety)
    assert abs(found["high_ps.ck0"][31] - (792.0 + 8.0 * 31 + 0.02 * 961)) > 0.05
    assert found["step_dcc_ps"] == pytest.approx(8.0 + 0.02 * 31)
    # lengthening reach 792 + 248 + 19.22 - 920, shortening 920 - 792, and alike for ck90
    assert found["duty_range_ps"] == pytest.approx(128.0)
    low = 30.0 + 907.0 - (900.0 + 2.5 * 31)
    high = 30.0 + 907.0 + 2.5 * 31 + 0.004 * 961 - 900.0
    assert found["step_skew_ps"] == pytest.approx((high - low) / 62)
    assert found["skew_range_ps"] == pytest.approx(min(high - 30.0, 30.0 - low))


@pytest.mark.parametrize("key", ["high", "delay"])
def test_a_basis_code_far_off_the_table_fails(key):
    ninety = model("90", input_high=960.0)
    step = 8.0 if key == "high" else 2.5
    clean = ninety[key]
    ninety[key] = lambda value: clean(value) + (3.0 * step if value == 16 else 0.0)
    with pytest.raises(clock.ClockError, match="measured code"):
        run_paths(ninety=ninety)


@pytest.mark.parametrize("key, code", [("high", 15), ("delay", 15)])
def test_a_check_code_off_its_table_fails(key, code):
    ninety = model("90", input_high=960.0)
    step = 8.0 if key == "high" else 2.5
    clean = ninety[key]
    miss = (receive_tolerance() + 0.05) * step
    ninety[key] = lambda value: clean(value) + (miss if value == code else 0.0)
    with pytest.raises(clock.ClockError, match="measured code"):
        run_paths(ninety=ninety)
    ninety[key] = lambda value: clean(value) + ((receive_tolerance() - 0.05) * step if value == code else 0.0)
    assert run_paths(ninety=ninety)["superposition_error_steps"] == pytest.approx(receive_tolerance() - 0.05,
                                                                                   rel=1e-3)


def receive_tolerance():
    from kutqa.characterise import receive
    assert clock.SUPERPOSITION_TOLERANCE is receive.SUPERPOSITION_TOLERANCE
    return receive.SUPERPOSITION_TOLERANCE


def test_a_missing_basis_code_fails():
    with pytest.raises(clock.ClockError):
        clock.superposed({code: 1.0 for code in clock.BASIS_CODES[1:]})
    with pytest.raises(clock.ClockError):
        clock.check_share(np.ones(32), {15: 1.0})


def test_step_share_known_answers_and_bad_input():
    assert clock.smallest_step_share([0.0, 2.0, 3.0, 6.0]) == pytest.approx(0.5)
    assert clock.smallest_step_share([0.0, 8.0, 4.0, 12.0]) == pytest.approx(-1.0)
    for bad in ([1.0], [1.0, math.nan], [3.0, 5.0, 3.0], [4.0, 1.0]):
        with pytest.raises(clock.ClockError):
            clock.smallest_step_share(bad)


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
        clock.figures(paths, clock.supply_figures(SUPPLY_VALUES), PERIOD, SUPPLY)


def test_rates_always_hold_2_gbps():
    assert clock.check_rates((2, 1)) == [2, 1]
    assert clock.check_rates((1, 2)) == [2, 1]
    assert clock.check_rates((2,)) == [2]
    for bad in ((1,), (), (3,), (2, 2), ("2",)):
        with pytest.raises(clock.ClockError):
            clock.check_rates(bad)


def detector_values(chain, gain=-0.9e-3, offset=2.0, threshold_mv=0.6):
    """Printed frame values of a chain whose three balances cross zero at known errors, with a comparator that trips
    threshold_mv above zero."""
    values = {"window_open": 10e-9, "window_close": 10e-9 + 4 * chain["period"] + 30e-12}
    for index, frame in enumerate(chain["plan"]):
        sign = -1 if frame["kind"] == "exchanged" else 1
        difference = sign * gain * (frame["error_ps"] - offset) + threshold_mv * 1e-3
        values[f"va_{index}"], values[f"vb_{index}"] = 1.2 + difference / 2, 1.2 - difference / 2
        values[f"q_{index}"] = SUPPLY if difference > threshold_mv * 1e-3 else 0.0
        nominal = chain["period"] / 2 if frame["kind"] == "duty" else chain["period"] / 4
        for place in detector.TAP_PERIODS:
            values[f"tap_{index}_{place}"] = nominal + frame["error_ps"] * 1e-12
    return values


def staircase_values(body, threshold_mv):
    """Printed values of a staircase deck whose comparator trips above threshold_mv."""
    values = {}
    points = [float(v) for v in re.search(r"^vforcep forcep 0 pwl\((.*)\)$", body, re.M)[1].split()]
    levels = [round(2e3 * (level - detector.COMPARATOR_COMMON_V), 6) for level in points[5::4]]
    for k, level in enumerate(levels):
        values[f"sp_{k}"], values[f"sn_{k}"] = 1.2 + level * 0.5e-3, 1.2 - level * 0.5e-3
        values[f"sq_{k}"] = SUPPLY if level > threshold_mv else 0.0
    return values


def fake_run(paths, gains, threshold_mv=0.6):
    """A stand-in for spice.run that prints what known paths, a known detector and a known comparator would print
    in each deck."""
    runs = []

    def run(deck, folder, name, expect=()):
        runs.append(name)
        if name.startswith("clock_"):
            rate = 2 if name == "clock_full" else 1
            built = clock.rate_deck(rate, SUPPLY)
            values = dict(SUPPLY_VALUES)
            for path, bench in built["benches"].items():
                values.update(synthetic(bench, paths[path]))
        elif name.startswith("detector_"):
            rate = 2 if name == "detector_full" else 1
            values = detector_values(detector.frames_deck(rate, SUPPLY)["chain"], gain=gains[rate])
        else:
            values = staircase_values(deck, threshold_mv)
        missing = [key for key in expect if key not in values]
        assert not missing, missing[:5]
        return values

    return run, runs


@pytest.fixture
def known_decks(monkeypatch):
    monkeypatch.setattr(spice, "supply", lambda: SUPPLY)
    monkeypatch.setattr(spice, "deck", lambda title, body, folder: body)
    paths = {"0": model("0"), "90": model("90", input_high=960.0, delay=903.0)}
    run, runs = fake_run(paths, {2: -0.9e-3, 1: -0.45e-3})
    monkeypatch.setattr(spice, "run", run)
    return runs


def test_every_deck_of_both_groups_and_the_shared_threshold(known_decks, tmp_path):
    found = clock.characterise_with_detector(tmp_path, rates=(2, 1))
    assert sorted(known_decks) == sorted(["clock_full", "clock_half", "detector_full", "detector_half",
                                          "staircase_coarse", "staircase_fine"])
    assert known_decks.index("staircase_coarse") < known_decks.index("staircase_fine")
    assert found["clock.path_difference_ps"] == pytest.approx(10.0)
    assert found["clock.half.path_difference_ps"] == pytest.approx(10.0)
    assert found["clock.rise_delay_ps.ck90"][0] == pytest.approx(910.0)
    # the comparator trips above 0.6 mV: between the grid levels 0.4 and 0.8 mV
    assert found["detector.comparator_threshold_mv"] == pytest.approx(0.6)
    assert found["detector.half.comparator_threshold_mv"] == pytest.approx(0.6)
    for prefix in ("detector.", "detector.half."):
        assert found[prefix + "duty_offset_ps"] == pytest.approx(2.0, abs=1e-6)
        assert found[prefix + "skew_offset_ps"] == pytest.approx(2.0, abs=1e-6)
    assert found["detector.gain_mv_per_ps.duty"] == pytest.approx(0.9)
    assert found["detector.half.gain_mv_per_ps.duty"] == pytest.approx(0.45)
    assert found["detector.end_v_in_range"] == 1

    known_decks.clear()
    only = clock.characterise_with_detector(tmp_path, rates=(2,))
    assert sorted(known_decks) == ["clock_full", "detector_full", "staircase_coarse", "staircase_fine"]
    assert not any(".half." in key for key in only)
    known_decks.clear()
    assert set(clock.characterise(tmp_path, rates=(2,))) == {k for k in only if k.startswith("clock.")}
    assert known_decks == ["clock_full"]
    assert set(detector.characterise(tmp_path, rates=(2,))) == {k for k in only if k.startswith("detector.")}


def test_both_rates_move_with_the_staircase_threshold(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "supply", lambda: SUPPLY)
    monkeypatch.setattr(spice, "deck", lambda title, body, folder: body)
    paths = {"0": model("0"), "90": model("90", input_high=960.0)}
    run, _ = fake_run(paths, {2: -0.9e-3, 1: -0.45e-3}, threshold_mv=1.0)
    monkeypatch.setattr(spice, "run", run)
    found = clock.characterise_with_detector(tmp_path, rates=(2, 1))
    # the frames cross at 0.6 mV and the comparator trips between 0.8 and 1.2 mV
    assert found["detector.comparator_threshold_mv"] == pytest.approx(1.0)
    assert found["detector.half.duty_offset_ps"] == pytest.approx(2.0 - 0.4 / 0.45, abs=1e-6)
    assert found["detector.duty_offset_ps"] == pytest.approx(2.0 - 0.4 / 0.9, abs=1e-6)
    assert found["detector.half.skew_offset_direct_ps"] == pytest.approx(2.0 - 0.4 / 0.45, abs=1e-6)
    assert found["detector.half.skew_offset_exchanged_ps"] == pytest.approx(2.0 + 0.4 / 0.45, abs=1e-6)


def test_a_missing_staircase_value_fails_the_run(known_decks, monkeypatch, tmp_path):
    run = spice.run

    def lossy(deck, folder, name, expect=()):
        values = run(deck, folder, name, expect)
        if name == "staircase_fine":
            del values["sq_1"]
        return values

    monkeypatch.setattr(spice, "run", lossy)
    with pytest.raises(StepError, match="sq_1"):
        clock.characterise_with_detector(tmp_path, rates=(2,))


@pytest.mark.parametrize("shifts", [(4.0, 3.0), (3.0, 4.0)])
def test_search_shift_of_each_corrector(shifts):
    found = run_paths(zero=model("0", search=shifts[0]), ninety=model("90", input_high=960.0, search=shifts[1]))
    assert found["search_shift_ps"] == pytest.approx(list(shifts), abs=1e-6)


@pytest.mark.parametrize("shift", [0.0, -2.0, 8.5])
def test_a_search_unit_that_is_not_a_part_of_a_step_fails(shift):
    with pytest.raises(clock.ClockError, match="search unit"):
        run_paths(zero=model("0", search=shift))
