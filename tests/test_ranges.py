import math

import numpy as np
import pytest
from test_sources import evaluate

from kutqa import measure, ranges, spice
from kutqa.characterise import clock, detector

PS = 1e-12
PERIOD = ranges.PERIOD
SUPPLY = 1.8


def truth(path, step=8.0, delay_step=2.5, input_high=920.0, offset=0.0, delay=900.0):
    """A path whose high time and rise delay move by known amounts per code, in ps."""
    return {"high": lambda code: input_high + offset + (code - 16) * step,
            "delay": lambda code: delay + code * delay_step,
            "input_high": input_high,
            "first": clock.first_rise(PERIOD, path)}


def synthetic(bench, model):
    """Simulation results that a path following model would print, keyed as the deck names them."""
    path = bench["path"]
    codes = {block["measured"] + 1: block["code"] for block in bench["blocks"]}
    values = {}
    for start, end in ranges.needed_intervals(bench):
        (node_a, _, n), (node_b, _, m) = start, end
        if (node_a, node_b) == ("source", "source"):
            value = model["input_high"]
        elif (node_a, node_b) == ("true", "true"):
            value = model["high"](codes[n])
        elif (node_a, node_b) == ("source", "true"):
            value = model["delay"](codes[m])
        else:
            raise AssertionError(f"no model for {start} {end}")
        values[clock.interval_name(path, start, end)] = value * PS
    values[f"source_first{path}"] = model["first"]
    return values


def run_paths(zero=None, ninety=None, codes=ranges.CODES):
    models = {"0": zero or truth("0"), "90": ninety or truth("90", input_high=960.0)}
    paths = {}
    for path, model in models.items():
        bench = ranges.plan(path, codes)
        paths[path] = ranges.path_figures(synthetic(bench, model), bench)
    return ranges.figures(paths)


def test_figures_of_a_known_path():
    found = run_paths()
    assert found["duty_step_ps"] == pytest.approx(8.0)
    assert found["duty_range_ps"] == pytest.approx(15 * 8.0)
    assert found["skew_step_ps"] == pytest.approx(2.5)
    assert found["skew_range_ps"] == pytest.approx(31 * 2.5)


def test_duty_takes_the_smaller_corrector_in_both_orders():
    small = {"step": 6.0, "offset": 10.0}
    first = run_paths(zero=truth("0", **small))
    second = run_paths(ninety=truth("90", input_high=960.0, **small))
    # lengthening reach 15 * 6 + 10, shortening 16 * 6 - 10
    assert first["duty_range_ps"] == pytest.approx(86.0)
    assert second["duty_range_ps"] == pytest.approx(86.0)
    assert first["duty_step_ps"] == pytest.approx(6.0) and second["duty_step_ps"] == pytest.approx(6.0)


def test_duty_reach_takes_the_smaller_side_in_both_directions():
    longer = run_paths(zero=truth("0", offset=30.0), ninety=truth("90", input_high=960.0, offset=30.0))
    shorter = run_paths(zero=truth("0", offset=-30.0), ninety=truth("90", input_high=960.0, offset=-30.0))
    assert longer["duty_range_ps"] == pytest.approx(16 * 8.0 - 30.0)
    assert shorter["duty_range_ps"] == pytest.approx(15 * 8.0 - 30.0)


def test_skew_reach_takes_the_smaller_side_in_both_orders():
    late = run_paths(ninety=truth("90", input_high=960.0, delay=920.0))
    early = run_paths(zero=truth("0", delay=920.0))
    assert late["skew_range_ps"] == pytest.approx(31 * 2.5 - 20.0)
    assert early["skew_range_ps"] == pytest.approx(31 * 2.5 - 20.0)
    assert late["skew_step_ps"] == pytest.approx(2.5) and early["skew_step_ps"] == pytest.approx(2.5)


def test_skew_step_is_the_mean_of_both_lines():
    found = run_paths(zero=truth("0", delay_step=2.0), ninety=truth("90", input_high=960.0, delay_step=3.0))
    assert found["skew_step_ps"] == pytest.approx(2.5)
    assert found["skew_range_ps"] == pytest.approx(31 * 2.0)


def test_more_codes_give_the_same_figures():
    assert run_paths(codes=ranges.CODES + (8, 15, 30)) == pytest.approx(run_paths())


def test_every_code_beside_the_basis_checks_the_table():
    zero = truth("0")
    clean = zero["high"]
    zero["high"] = lambda value: clean(value) + (0.45 * 8.0 if value == 15 else 0.0)
    assert run_paths(zero=zero)["duty_superposition_error_steps"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ranges.RangesError, match="measured code"):
        run_paths(zero=zero, codes=ranges.CODES + (15,))
    zero["high"] = lambda value: clean(value) + (0.35 * 8.0 if value == 15 else 0.0)
    found = run_paths(zero=zero, codes=ranges.CODES + (15,))
    assert found["duty_superposition_error_steps"] == pytest.approx(0.35)


def weighted(weights, input_high=920.0):
    """A high time linear in the code's bits with the given weight of each bit, in ps."""
    return lambda code: input_high - 124.0 + sum(w for bit, w in enumerate(weights) if code >> bit & 1)


def test_smallest_step_share_of_an_even_corrector_is_one():
    assert run_paths()["duty_step_smallest_share"] == pytest.approx(1.0)
    assert run_paths()["duty_superposition_error_steps"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("path", ["0", "90"])
def test_exchanged_weights_give_a_negative_share_in_either_path(path):
    # bits 3 and 4 exchanged: code 15 holds 8 + 16 + 32 + 128 and code 16 holds 64, a step of -120 ps against a
    # mean of 248 / 31 = 8 ps
    models = {"0": truth("0"), "90": truth("90", input_high=960.0)}
    models[path]["high"] = weighted((8.0, 16.0, 32.0, 128.0, 64.0), models[path]["input_high"])
    found = run_paths(zero=models["0"], ninety=models["90"])
    assert found["duty_step_smallest_share"] == pytest.approx(-15.0)
    assert found["duty_step_ps"] == pytest.approx(8.0)


def test_smaller_share_wins_in_either_order():
    small, large = (8.0, 16.0, 32.0, 60.0, 132.0), (8.0, 16.0, 32.0, 62.0, 130.0)
    for first, second in ((small, large), (large, small)):
        zero, ninety = truth("0"), truth("90", input_high=920.0)
        zero["high"], ninety["high"] = weighted(first), weighted(second)
        # the step from 7 to 8: 60 - 56 = 4 ps against a mean of 8 ps
        assert run_paths(zero=zero, ninety=ninety)["duty_step_smallest_share"] == pytest.approx(0.5)


def test_a_basis_code_far_off_the_table_fails():
    zero = truth("0")
    clean = zero["high"]
    zero["high"] = lambda value: clean(value) + (3.0 * 8.0 if value == 16 else 0.0)
    with pytest.raises(ranges.RangesError, match="measured code"):
        run_paths(zero=zero)


@pytest.mark.parametrize("zero", [truth("0", step=-8.0), truth("0", delay_step=-2.5)])
def test_a_swapped_code_direction_raises(zero):
    with pytest.raises(ranges.RangesError, match="does not rise"):
        run_paths(zero=zero)


@pytest.mark.parametrize("codes", [(0, 31), (16, 31), (0, 16), ranges.CODES + (31,), ranges.CODES + (32,),
                                   ranges.CODES[:-1] + (16.0,), (), tuple(c for c in ranges.CODES if c != 9)])
def test_plan_rejects_codes_that_leave_out_an_end(codes):
    with pytest.raises(ranges.RangesError):
        ranges.plan("0", codes)


def test_plan_rejects_an_unknown_path():
    with pytest.raises(ranges.RangesError):
        ranges.plan("45")


def test_a_missing_or_garbled_value_raises():
    bench = ranges.plan("0")
    values = synthetic(bench, truth("0"))
    n = bench["blocks"][2]["measured"] + 1
    name = clock.interval_name("0", ("true", "r", n), ("true", "f", n))
    assert name in values
    for broken in ({k: v for k, v in values.items() if k != name}, {**values, name: math.nan},
                   {k: v for k, v in values.items() if k != "source_first0"}):
        with pytest.raises(clock.ClockError):
            ranges.path_figures(broken, bench)
    with pytest.raises(clock.ClockError):
        ranges.path_figures({**values, name: 2.5 * PERIOD}, bench)


def test_a_lost_edge_raises():
    bench = ranges.plan("0")
    values = synthetic(bench, truth("0"))
    n = bench["blocks"][3]["measured"] + 1
    name = clock.interval_name("0", ("source", "r", n), ("true", "r", n))
    with pytest.raises(clock.ClockError, match="lost or added"):
        ranges.path_figures({**values, name: values[name] + PERIOD}, bench)


def test_figures_need_both_paths():
    bench = ranges.plan("0")
    with pytest.raises(ranges.RangesError):
        ranges.figures({"0": ranges.path_figures(synthetic(bench, truth("0")), bench)})


def test_plan_measures_the_third_period_of_every_code_and_runs_one_more():
    bench = ranges.plan("90")
    assert [block["code"] for block in bench["blocks"]] == [c for c in clock.BASIS_CODES if c != 16] + [16]
    count = len(bench["blocks"])
    assert [block["measured"] for block in bench["blocks"]] == [1] + [1 + 3 * k for k in range(1, count)]
    assert bench["stop"] == pytest.approx(bench["first"] + (3 * count + 0) * PERIOD)
    assert bench["first"] - ranges.plan("0")["first"] == pytest.approx(PERIOD / 4 + 30 * PS)
    assert bench["high"] == pytest.approx(PERIOD / 2 - 40 * PS)


def source_wave(text, name, times):
    line = next(row for row in text.split("\n") if row.startswith(f"b{name} "))
    return evaluate(line.split(" v=", 1)[1], times)


def test_deck_holds_the_clock_paths_without_the_detector():
    built = ranges.deck(SUPPLY)
    lines = built["body"].split("\n")
    elements = [line for line in lines if line[:1] in ("x", "c")]
    assert elements == clock.instances()
    assert not any(line in built["body"] for line in detector.INSTANCES)
    assert "cpins_true0 true0 vss" in built["body"] and "xdivider90 buffered90 vss" in built["body"]
    names = [line.split()[2] for line in lines if line.startswith(".meas")]
    assert sorted(names) == sorted(built["expect"])
    stop = float(next(line for line in lines if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(max(bench["stop"] for bench in built["benches"].values()))


def test_deck_sets_each_code_before_its_periods_and_keeps_the_pair_enabled():
    built = ranges.deck(SUPPLY)
    bench = built["benches"]["0"]
    times = np.arange(0, bench["stop"] + PERIOD, 0.5e-12)
    top = source_wave(built["body"], "a4", times) / SUPPLY
    low = source_wave(built["body"], "a0", times) / SUPPLY
    for block in bench["blocks"]:
        at = clock.rise_time(bench, block["measured"])
        index = np.searchsorted(times, at)
        assert round(top[index]) == block["code"] >> 4 and round(low[index]) == block["code"] & 1
    assert source_wave(built["body"], "en", times) / SUPPLY == pytest.approx(1.0)
    rises = measure.crossings(times, source_wave(built["body"], "source0", times), SUPPLY / 2, +1)
    assert len(rises) == clock.pulse_count(bench)


def test_measure_ranges_runs_one_deck_and_reads_it(monkeypatch, tmp_path):
    decks = []

    def fake_run(text, folder, name, expect):
        decks.append(text)
        values = {}
        for path, model in (("0", truth("0")), ("90", truth("90", input_high=960.0))):
            values.update(synthetic(ranges.plan(path), model))
        assert sorted(values) == sorted(expect)
        return values

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "deck", lambda title, body, folder: body)
    found = ranges.measure_ranges(tmp_path)
    assert len(decks) == 1
    assert found["duty_range_ps"] == pytest.approx(120.0)


def test_main_fails_when_the_simulation_fails(monkeypatch, tmp_path, capsys):
    def broken(*arguments, **options):
        raise spice.SimulationError("ranges: ngspice failed")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ranges, "measure_ranges", broken)
    assert ranges.main() != 0
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err and " = " not in captured.out


def test_main_prints_each_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ranges, "measure_ranges", lambda folder: {"duty_range_ps": 120.0, "skew_step_ps": 2.5})
    assert ranges.main() == 0
    assert spice.parse(capsys.readouterr().out) == {"duty_range_ps": 120.0, "skew_step_ps": 2.5}
