import numpy as np
import pytest

from kutqa import clockbench
from kutqa.clockbench import BenchError, WalkFailure


def test_line_codes_follow_the_logic():
    assert clockbench.line_codes(32) == (16, 16)
    assert clockbench.line_codes(1) == (31, 0)
    assert clockbench.line_codes(63) == (0, 31)
    assert clockbench.line_codes(24) == (20, 12)
    line0, line90 = clockbench.line_codes(41)
    assert line90 - line0 == 41 - 32


@pytest.mark.parametrize("search", [0, 64, -3])
def test_line_codes_refuse_codes_without_lines(search):
    with pytest.raises(BenchError):
        clockbench.line_codes(search)


def test_mean_code_rounds_up():
    assert clockbench.mean_code(24, 24) == 24
    assert clockbench.mean_code(24, 25) == 25
    assert clockbench.mean_code(25, 24) == 25
    assert clockbench.mean_code(10, 13) == 12


@pytest.mark.parametrize("start, steps", [(9, 0), (5, 4), (15, 6), (0, 9), (31, 21)])
def test_bracket_walks_to_the_change(start, steps):
    asked = []

    def decide(code):
        asked.append(code)
        return code < 10

    code, walked, decided = clockbench.bracket(decide, start, 0, 31)
    assert code == 9 and walked == steps
    assert decided[9] is True and decided[10] is False
    assert len(asked) == len(set(asked))


def test_bracket_fails_at_either_rail():
    with pytest.raises(WalkFailure, match="code 31 still raises"):
        clockbench.bracket(lambda code: True, 20, 0, 31)
    with pytest.raises(WalkFailure, match="code 0 still lowers"):
        clockbench.bracket(lambda code: False, 20, 0, 31)
    with pytest.raises(WalkFailure, match="code 1 still lowers"):
        clockbench.bracket(lambda code: code > 40, 30, 1, 63)


def test_bracket_ends_on_the_first_change_it_meets():
    code, _, _ = clockbench.bracket(lambda code: code < 10 or 12 <= code < 14, 13, 0, 31)
    assert code == 13


def answers(pairs):
    """A decider that answers each trial code in turn and fails on any other code."""
    queue = list(pairs)

    def decide(code):
        expected, answer = queue.pop(0)
        assert code == expected
        return answer

    return decide, queue


@pytest.mark.parametrize("pairs, final", [
    ([(26, True), (27, False)], 26),
    ([(26, False), (25, True)], 25),
    ([(26, True), (27, True), (28, False)], 27),
    ([(26, False), (25, False), (24, True)], 24),
])
def test_check_moves_the_bracket_one_code_a_decision(pairs, final):
    decide, left = answers(pairs)
    assert clockbench.check(decide, 26, 0, 31, "duty") == final
    assert not left


def test_check_fails_after_its_moves_and_at_the_rails():
    decide, _ = answers([(26, False), (25, False), (24, False)])
    with pytest.raises(WalkFailure, match="after 2 moves"):
        clockbench.check(decide, 26, 0, 31, "duty")
    decide, _ = answers([(26, True), (27, True), (28, True), (29, True)])
    with pytest.raises(WalkFailure, match="after 2 moves"):
        clockbench.check(decide, 26, 0, 31, "duty")
    decide, _ = answers([(0, False)])
    with pytest.raises(WalkFailure, match="at 0 decided 0 after 0"):
        clockbench.check(decide, 0, 0, 31, "duty")
    decide, _ = answers([(30, True), (31, True)])
    with pytest.raises(WalkFailure, match="at 31 decided 1 after 0"):
        clockbench.check(decide, 30, 0, 31, "duty")
    decide, _ = answers([(1, False)])
    with pytest.raises(WalkFailure):
        clockbench.check(decide, 1, 1, 63, "skew")


def test_start_code_reads_the_interpolated_table():
    assert clockbench.start_code([8, 16, 24], [822.0, 922.0, 1005.0], 1000.0, 0, 31) == 23
    assert clockbench.start_code([8, 16, 24], [822.0, 922.0, 1005.0], 922.0, 0, 31) == 15
    assert clockbench.start_code([8, 16, 24], [822.0, 922.0, 1005.0], 500.0, 0, 31) == 0
    assert clockbench.start_code([8, 16, 24], [822.0, 922.0, 1005.0], 2000.0, 0, 31) == 30
    assert clockbench.start_code([16, 32, 48], [-37.0, 30.0, 95.0], 0.0, 1, 63) == 24


@pytest.mark.parametrize("values", [[922.0, 822.0, 1005.0], [822.0, 822.0, 1005.0]])
def test_start_code_refuses_a_table_that_does_not_rise(values):
    with pytest.raises(BenchError):
        clockbench.start_code([8, 16, 24], values, 900.0, 0, 31)


def test_start_code_needs_two_points():
    with pytest.raises(BenchError):
        clockbench.start_code([8], [822.0], 900.0, 0, 31)


def phases(period, high_errors, rises, step=1e-12, count=4):
    """Four trapezoid clocks: each phase's rise times within the period and its high-time error, in s."""
    times = np.arange(0, count * period, step)
    waves = {}
    for name, rise in rises.items():
        high = period / 2 + high_errors.get(name, 0.0)
        since = np.mod(times - rise, period)
        waves[name] = np.where(since < high, 1.8, 0.0)
    return times, waves


def test_residual_reads_duty_and_all_four_spacings():
    period = 2e-9
    # ck90 10 ps short, so ck270 rises 10 ps early: ck180 to ck270 is 10 ps short and ck270 to ck0 10 ps long
    rises = {"ck0": 0.0, "ck90": 0.5e-9, "ck180": 1.0e-9, "ck270": 1.49e-9}
    times, waves = phases(period, {"ck0": 0.0, "ck90": -10e-12, "ck180": 0.0, "ck270": 10e-12}, rises)
    duty, skew, duties, skews = clockbench.residual(times, waves, 0.9, period, 0.1e-9, 7.9e-9)
    assert skew == pytest.approx(10e-12, abs=1.5e-12)
    assert skews["ck180_ck270"] == pytest.approx(-10e-12, abs=1.5e-12)
    assert skews["ck270_ck0"] == pytest.approx(10e-12, abs=1.5e-12)
    assert duty == pytest.approx(0.5, abs=0.08)
    assert duties["ck90"] == pytest.approx(-0.5, abs=0.08)


def test_residual_fails_without_a_phase():
    period = 2e-9
    times, waves = phases(period, {}, {"ck0": 0.0, "ck90": 0.5e-9, "ck180": 1.0e-9, "ck270": 1.5e-9})
    del waves["ck270"]
    with pytest.raises(ValueError):
        clockbench.residual(times, waves, 0.9, period, 0.1e-9, 7.9e-9)


def test_settled_level_leaves_the_middle_undecided():
    assert clockbench.settled_level(1.75, 1.8) == 1
    assert clockbench.settled_level(0.05, 1.8) == 0
    assert clockbench.settled_level(0.56, 1.8) is None
    assert clockbench.settled_level(1.3, 1.8) is None
    for garbled in (float("nan"), 5.0, -1.0, None):
        with pytest.raises(BenchError):
            clockbench.settled_level(garbled, 1.8)


def test_logic_level():
    assert clockbench.logic_level(1.75, 1.8) == 1
    assert clockbench.logic_level(0.01, 1.8) == 0
    with pytest.raises(BenchError):
        clockbench.logic_level(0.9, 1.8)


def result(duty, skew):
    return {"duty_error_pct": duty, "skew_error_ps": skew, "codes": {"dcc0": 23}, "decisions": 12, "steps": 1,
            "skew_offset_ps": 1.5, "skew_gain_mv_per_ps": 0.9, "simulated_ns": 300.0, "cpu_s": 390.0, "unresolved": 1}


@pytest.mark.parametrize("order", [("full", "half"), ("half", "full")])
def test_figures_take_the_worst_case_in_either_order(order):
    cases = {"full": result(0.4, -3.0), "half": result(-0.9, 7.5)}
    out = clockbench.figures({name: cases[name] for name in order})
    assert out["duty_error_pct"] == pytest.approx(0.9)
    assert out["skew_error_ps"] == pytest.approx(7.5)
    assert out["code_dcc0_half"] == 23 and out["decisions_full"] == 12
    assert out["simulated_ns_half"] == pytest.approx(300.0) and out["cpu_s_per_ns_full"] == pytest.approx(1.3)
    assert out["unresolved_half"] == 1


def test_figures_need_a_case():
    with pytest.raises(BenchError):
        clockbench.figures({})


def test_cases_at_a_corner_and_in_a_sample():
    for corner in ("tt", "ss"):
        assert {name: phases for name, _, phases in clockbench.cases(None, corner)} == {"full": ("0", "90"),
                                                                                      "half": ("90",)}
    chosen = clockbench.cases(None, "ff")
    assert {name: phases for name, _, phases in chosen} == {"full": ("0", "90"), "half": ("90",), "far": ()}
    far = next(stimulus for name, stimulus, _ in chosen if name == "far")
    assert far.ck0_high_error == pytest.approx(100e-12) and far.ck90_late == pytest.approx(-60e-12)
    assert far.rate == 2
    sample = clockbench.cases(3, "tt")
    assert [(name, stimulus.rate, phases) for name, stimulus, phases in sample] == [("full", 2, ()), ("half", 1, ())]


def test_divider_input_is_the_dividers_clock_stages():
    from kutqa import spice
    drawn = [line.split("$")[0].split() for line in (spice.ROOT / "circuits" / "div2.sp").read_text().split("\n")
             if line.startswith(("xmc1", "xmc2"))]
    fixture = [line.split() for line in clockbench.DIVIDER_INPUT.split("\n") if line.startswith("x")]
    assert len(drawn) == 4 and fixture == drawn


def held_run(differences, shift=0.0, count=6, moved=None):
    """Phase edges a period apart from 2 ns, each phase at its own place in the period, all shifted by shift and the
    edges of phase `moved` by shift once more."""
    places = {"ck0_rise": 0.0, "ck90_rise": 0.5e-9, "ck180_rise": 1.0e-9, "ck270_rise": 1.5e-9, "ck0_fall": 1.0e-9,
              "ck90_fall": 1.5e-9, "ck180_fall": 2.0e-9, "ck270_fall": 2.5e-9}
    edges = {key: [2e-9 * k + place + shift + (shift if key == moved else 0.0) for k in range(1, count)]
             for key, place in places.items()}
    return {"differences_mv": differences, "edges": edges}


def test_held_comparison_takes_the_worst_move():
    reference = held_run({"duty0": [5.0, 5.1, 5.0], "skew_a": [-2.0, -2.1, -2.0]})
    candidate = held_run({"duty0": [5.2, 5.1, 4.1], "skew_a": [-2.0, -1.5, -2.0]}, shift=0.15e-12, moved="ck90_fall")
    compared = clockbench.held_comparison(reference, candidate, 20e-9)
    assert compared["difference_mv"] == pytest.approx(0.9)
    assert compared["edge_ps"] == pytest.approx(0.15)
    assert compared["delay_ps"] == pytest.approx(0.15)
    swapped = clockbench.held_comparison(candidate, reference, 20e-9)
    assert swapped["difference_mv"] == pytest.approx(0.9) and swapped["edge_ps"] == pytest.approx(0.15)


def test_held_comparison_reads_edges_against_their_ck0_rise():
    reference = held_run({"duty0": [1.0]})
    common = clockbench.held_comparison(reference, held_run({"duty0": [1.0]}, shift=3e-12), 20e-9)
    assert common["edge_ps"] == pytest.approx(0.0, abs=1e-9) and common["delay_ps"] == pytest.approx(3.0)
    late = clockbench.held_comparison(reference, held_run({"duty0": [1.0]}, shift=0.4e-12, moved="ck270_rise"), 20e-9)
    assert late["edge_ps"] == pytest.approx(0.4)


def test_held_comparison_reads_only_edges_before_the_end():
    reference = held_run({"duty0": [1.0]})
    candidate = held_run({"duty0": [1.0]})
    candidate["edges"]["ck90_rise"][-1] += 5e-12
    assert clockbench.held_comparison(reference, candidate, 10e-9)["edge_ps"] == pytest.approx(0.0)
    assert clockbench.held_comparison(reference, candidate, 11e-9)["edge_ps"] == pytest.approx(5.0)


@pytest.mark.parametrize("change", ["loop", "decision", "edges", "phase"])
def test_held_comparison_fails_on_runs_that_differ(change):
    reference = held_run({"duty0": [1.0, 2.0], "skew_a": [0.5, 0.4]})
    candidate = held_run({"duty0": [1.0, 2.0], "skew_a": [0.5, 0.4]})
    if change == "loop":
        del candidate["differences_mv"]["skew_a"]
    elif change == "decision":
        candidate["differences_mv"]["duty0"].pop()
    elif change == "edges":
        candidate["edges"]["ck90_fall"] = candidate["edges"]["ck90_fall"][:1]
    else:
        del candidate["edges"]["ck270_rise"]
    with pytest.raises(BenchError):
        clockbench.held_comparison(reference, candidate, 20e-9)


def test_table_of_sequence_records():
    codes = {"dcc0": 24, "dcc90": 20, "line0": 20, "line90": 12}
    records = [{"corner": "tt", "walk": {"codes": codes, "decisions": 12},
                "sequence": {"codes": codes, "decisions": 32}, "equal": 1},
               {"corner": "ss", "walk": {"codes": codes, "decisions": 13},
                "sequence": {"fail": "duty of ck0: bracket"}, "equal": 0}]
    text = clockbench.table(records)
    assert "| tt     | 24 20 20 12       | 24 20 20 12       | 12        | 32        | yes   |" in text
    assert "| ss     | 24 20 20 12       | FAIL              | 13        |           | no    |" in text


def test_record_command_fails_when_codes_differ(tmp_path, capsys):
    import json
    codes = {"dcc0": 24, "dcc90": 20, "line0": 20, "line90": 12}
    equal = tmp_path / "tt.json"
    equal.write_text(json.dumps({"corner": "tt", "walk": {"codes": codes, "decisions": 12},
                                 "sequence": {"codes": codes, "decisions": 32}, "equal": 1}))
    unequal = tmp_path / "ss.json"
    unequal.write_text(json.dumps({"corner": "ss", "walk": {"codes": codes, "decisions": 12},
                                   "sequence": {"codes": {**codes, "dcc0": 25}, "decisions": 32}, "equal": 0}))
    assert clockbench.main(["record", str(equal)]) == 0
    assert clockbench.main(["record", str(equal), str(unequal)]) == 1
    assert "no" in capsys.readouterr().out


def test_null_code_between_a_bracket():
    assert clockbench.null_code(24, 3.0, -1.0) == pytest.approx(24.75)
    assert clockbench.null_code(24, -1.0, 3.0) == pytest.approx(24.25)
    # one sign at both codes: the comparator's own offset decided, so the middle of the bracket
    assert clockbench.null_code(24, -0.2, -1.5) == pytest.approx(24.5)
    assert clockbench.null_code(24, 1.5, 0.2) == pytest.approx(24.5)
    with pytest.raises(BenchError):
        clockbench.null_code(24, float("nan"), 1.0)


def frame(loop, search, outp, outn):
    line0, line90 = clockbench.line_codes(search)
    return {"loop": loop, "kind": "decision", "line0": line0, "line90": line90, "outp": outp, "outn": outn}


def test_skew_offset_from_both_searches():
    # a null three quarters of the way from 24 to 25 in search a and a quarter of the way in b: the mean, 24.5, lies
    # half a code above the applied code 24, which reads +2 ps of spacing with 4 ps a code, so the null is at +4 ps
    frames = [frame("skew_a", 24, 1.2030, 1.2000), frame("skew_a", 25, 1.2000, 1.2010),
              frame("skew_b", 24, 1.2000, 1.2010), frame("skew_b", 25, 1.2030, 1.2000)]
    offset, gain = clockbench.skew_offset(frames, 24, 24, 2.0, 4.0)
    assert offset == pytest.approx(4.0, abs=1e-6)
    assert gain == pytest.approx(1.0)
    offset, _ = clockbench.skew_offset(frames, 24, 24, -3.0, 4.0)
    assert offset == pytest.approx(-1.0, abs=1e-6)


def test_skew_offset_needs_its_brackets():
    frames = [frame("skew_a", 24, 1.2030, 1.2000), frame("skew_a", 25, 1.2000, 1.2010)]
    with pytest.raises(BenchError):
        clockbench.skew_offset(frames, 24, 24, 2.0, 4.0)
    with pytest.raises(BenchError):
        clockbench.skew_offset(frames + frames, 24, 24, 2.0, 0.0)


def record(setting, differences, moved=0.0, corner="ss", rate=2):
    return {"corner": corner, "rate": rate, "setting": setting, "simulated_ns": 30.0, "cpu_s": 40.0,
            **held_run(differences, moved, moved="ck180_fall")}


def test_compare_records_marks_each_setting_against_the_limits():
    reference = record("reference", {"duty90": [1.0, 1.0], "skew_a": [10.2, 10.2]})
    rows = clockbench.compare_records(reference, [record("bypass", {"duty90": [1.2, 0.9], "skew_a": [9.7, 9.9]}),
                                                  record("clock", {"duty90": [1.1, 1.2], "skew_a": [11.8, 13.1]}),
                                                  record("dividers", {"duty90": [1.0, 1.0], "skew_a": [10.2, 10.2]},
                                                         moved=0.3e-12)])
    assert [(row["setting"], row["within"]) for row in rows] == [("bypass", 1), ("clock", 0), ("dividers", 0)]
    assert rows[1]["difference_mv"] == pytest.approx(2.9)
    assert rows[2]["edge_ps"] == pytest.approx(0.3)


@pytest.mark.parametrize("corner, rate", [("ff", 2), ("ss", 1)])
def test_compare_records_refuses_another_corner_or_rate(corner, rate):
    reference = record("reference", {"duty90": [1.0]})
    with pytest.raises(BenchError):
        clockbench.compare_records(reference, [record("all", {"duty90": [1.0]}, corner=corner, rate=rate)])


def test_sequence_command_writes_the_corners_record(tmp_path, monkeypatch):
    import json
    monkeypatch.setenv("KUTQA_CORNER", "tt")
    codes = {"dcc0": 23, "dcc90": 20, "line0": 20, "line90": 12}
    asked = []

    def compare(corner, folder):
        asked.append((corner, folder))
        return {"corner": corner, "walk": {"codes": codes}, "sequence": {"codes": codes}, "equal": 1}

    monkeypatch.setattr(clockbench, "compare", compare)
    output = tmp_path / "sequence" / "tt.json"
    assert clockbench.main(["sequence", str(output)]) == 0
    assert asked == [("tt", output.with_suffix(""))]
    assert json.loads(output.read_text())["equal"] == 1
