import numpy as np
import pytest

from kutqa.characterise import receive
from kutqa.measure import MeasurementError

NS = 1e-9
PS = 1e-12
MV = 1e-3


def ramp_wave(times, edges, vdd=1.8, edge=50 * PS):
    """A logic wave that ramps linearly through each (time, rising) edge, starting low."""
    wave = np.zeros_like(times)
    level = 0.0
    for time, rising in edges:
        target = vdd if rising else 0.0
        fraction = np.clip((times - (time - edge / 2)) / edge, 0, 1)
        after = times >= time - edge / 2
        wave[after] = level + (target - level) * fraction[after]
        level = target
    return wave


# a line whose delay is linear in the bits, with weights unlike a binary series so that a swapped bit shows
BASE = 1700 * PS
@pytest.fixture(autouse=True)
def one_step_at_a_time(monkeypatch):
    monkeypatch.setenv("KUTQA_JOBS", "1")


WEIGHTS = np.array([22, 47, 90, 185, 368, 740]) * PS


def line_delay(code, scale=1.0, extra=0.0):
    return BASE + extra + scale * float(sum(weight for bit, weight in enumerate(WEIGHTS) if (code >> bit) & 1))


# waveform tables

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(pad) v(s0)\n0 0.1 1.7\n1e-9 0.2 1.6\n2e-9 0.3 1.5\n")
    times, waves = receive.read_table(path, ["v(s0)", "v(pad)"])
    assert times.tolist() == [0, 1e-9, 2e-9]
    assert waves["v(s0)"].tolist() == [1.7, 1.6, 1.5]
    assert waves["v(pad)"].tolist() == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text", ["", "time v(pad)\n0 0.1\n", "time v(pad)\n0 0.1\n1e-9 x\n",
                                  "time v(pad)\n0 0.1\n1e-9 0.2 0.3\n", "v(pad) time\n0 0\n1 1\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        receive.read_table(path, ["v(pad)"])


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasurementError):
        receive.read_table(tmp_path / "none.txt", ["v(pad)"])
    path = tmp_path / "wave.txt"
    path.write_text("time v(pad)\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(MeasurementError):
        receive.read_table(path, ["v(s0)"])


# strobe delay

def test_matched_edge():
    assert receive.matched_edge([1.0, 3.0, 5.0], 2.5, 0.0, 1.0) == 3.0
    with pytest.raises(MeasurementError):
        receive.matched_edge([1.0, 5.0], 2.5, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        receive.matched_edge([3.0, 3.4], 2.5, 0.0, 1.0)


def test_superposed_table_exact_for_a_linear_line():
    codes = receive.BASIS_CODES
    table = receive.superposed_table(codes, [line_delay(code) for code in codes])
    assert table == pytest.approx([line_delay(code) for code in range(receive.CODES)], abs=1e-16)
    # bit 5 weighs 740 ps and bit 0 22 ps: a factor of 2 or a swapped bit would show
    assert table[32] - table[0] == pytest.approx(740 * PS, abs=1e-16)
    assert table[1] - table[0] == pytest.approx(22 * PS, abs=1e-16)


def test_superposed_table_misses_an_interaction():
    # 9 ps more wherever bits 1 and 4 are both set, which a table linear in the bits cannot hold
    def delay(code):
        return line_delay(code) + (9 * PS if (code >> 1) & (code >> 4) & 1 else 0)
    table = receive.superposed_table(receive.BASIS_CODES, [delay(code) for code in receive.BASIS_CODES])
    assert receive.superposition_error(table, {18: delay(18)}) > 4 * PS
    assert receive.superposition_error(table, {1: delay(1)}) < 4 * PS


@pytest.mark.parametrize("codes", [(1, 2, 4, 8, 16, 32), (0, 1, 2, 4, 8, 16, 16), (0, 1, 2, 4, 8, 16, 64),
                                   (-1, 1, 2, 4, 8, 16, 32)])
def test_superposed_table_rejects_a_poor_basis(codes):
    with pytest.raises(MeasurementError):
        receive.superposed_table(codes, [line_delay(code % 64) for code in codes])


def test_superposed_table_garbled():
    codes = receive.BASIS_CODES
    delays = [line_delay(code) for code in codes]
    with pytest.raises(MeasurementError):
        receive.superposed_table(codes, delays[:6])
    delays[3] = np.nan
    with pytest.raises(MeasurementError):
        receive.superposed_table(codes, delays)


def test_superposition_error_either_order_and_sign():
    table = np.arange(64) * 20 * PS
    assert receive.superposition_error(table, {10: 203 * PS, 20: 391 * PS}) == pytest.approx(9 * PS)
    assert receive.superposition_error(table, {20: 391 * PS, 10: 203 * PS}) == pytest.approx(9 * PS)
    assert receive.superposition_error(table, {10: 209 * PS, 20: 397 * PS}) == pytest.approx(9 * PS)
    with pytest.raises(MeasurementError):
        receive.superposition_error(table, {})
    with pytest.raises(MeasurementError):
        receive.superposition_error(table, {64: 0.0})


def test_strobe_figures_known():
    # fall is 3.5 ps slower; the check code misses by 2 ps rising and 3 ps falling, of a 23.3 ps mean step
    measured = {code: (line_delay(code), line_delay(code, extra=3.5 * PS)) for code in receive.BASIS_CODES}
    measured[63] = (line_delay(63) + 2 * PS, line_delay(63, extra=3.5 * PS) - 3 * PS)
    rise, fall, miss = receive.strobe_figures(measured, (63,))
    assert rise == pytest.approx([line_delay(code) for code in range(64)], abs=1e-16)
    assert fall - rise == pytest.approx(np.full(64, 3.5 * PS), abs=1e-16)
    assert miss == pytest.approx(3 * PS / (np.sum(WEIGHTS) / 63), rel=1e-9)


def test_strobe_figures_reject_a_falling_table():
    measured = {code: (-line_delay(code), -line_delay(code)) for code in receive.BASIS_CODES + (63,)}
    with pytest.raises(MeasurementError):
        receive.strobe_figures(measured, (63,))


def test_line_figures_known():
    codes = np.arange(64)
    rise = 1.0 * NS + 20 * PS * codes
    fall = rise + 3 * PS
    fall[10] = rise[10] - 7 * PS
    figures = receive.line_figures(rise, fall)
    assert figures["reach_ps"] == pytest.approx(63 * 20, abs=1e-6)
    assert figures["step_ps"] == pytest.approx(20, abs=1e-6)
    assert figures["rise_fall_ps"] == pytest.approx(7, abs=1e-6)
    assert figures["min_step_ps"] == pytest.approx(10, abs=1e-6)
    assert figures["max_step_ps"] == pytest.approx(30, abs=1e-6)


def test_line_figures_worst_either_order():
    rise = np.array([1.0, 1.1, 1.2]) * NS
    later = rise + np.array([2, -9, 4]) * PS
    earlier = rise + np.array([-9, 2, 4]) * PS
    assert receive.line_figures(rise, later)["rise_fall_ps"] == pytest.approx(9, abs=1e-6)
    assert receive.line_figures(rise, earlier)["rise_fall_ps"] == pytest.approx(9, abs=1e-6)
    assert receive.line_figures(later, rise)["rise_fall_ps"] == pytest.approx(9, abs=1e-6)


def test_line_figures_non_monotonic_step_is_negative():
    rise = np.array([1.0, 1.02, 1.01, 1.05]) * NS
    assert receive.line_figures(rise, rise)["min_step_ps"] == pytest.approx(-10, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 2.0])])
def test_line_figures_garbled(rise, fall):
    with pytest.raises(MeasurementError):
        receive.line_figures(np.array(rise) * NS, np.array(fall) * NS)


# short strobe check

def test_rise_fall_shares_known_and_signed():
    # 40 ps on a mean delay of 1.98 ns; a share of the sum or of one delay would read half or a shade more
    shares = receive.rise_fall_shares({0: (2000 * PS, 1960 * PS), 63: (3000 * PS, 3030 * PS)})
    assert shares[0] == pytest.approx(4000 / 1980, rel=1e-9)
    assert shares[63] == pytest.approx(-3000 / 3015, rel=1e-9)


@pytest.mark.parametrize("codes", [{}, {0: (2 * NS,)}, {0: (2 * NS, np.nan)}, {0: (2 * NS, -2 * NS)},
                                   {0: (2 * NS, 0.0)}, {0: ("2e-9", 2 * NS)}, {0: None}])
def test_rise_fall_shares_garbled(codes):
    with pytest.raises(MeasurementError):
        receive.rise_fall_shares(codes)


def test_rise_fall_pct_worst_over_paths_and_codes_either_order():
    small = {0: (2000 * PS, 1990 * PS), 32: (3000 * PS, 3010 * PS)}
    large = {5: (1900 * PS, 1960 * PS), 63: (4000 * PS, 4005 * PS)}
    # 60 ps on a mean of 1.93 ns, fall later, on either path and in either order
    worst = 6000 / 1930
    assert receive.rise_fall_pct({"dqs0": small, "dqs90": large}) == pytest.approx(worst, rel=1e-9)
    assert receive.rise_fall_pct({"dqs90": large, "dqs0": small}) == pytest.approx(worst, rel=1e-9)
    assert receive.rise_fall_pct({"dqs0": large, "dqs90": small}) == pytest.approx(worst, rel=1e-9)
    swapped = {code: (fall, rise) for code, (rise, fall) in large.items()}
    assert receive.rise_fall_pct({"dqs0": small, "dqs90": swapped}) == pytest.approx(worst, rel=1e-9)
    reordered = dict(reversed(list(large.items())))
    assert receive.rise_fall_pct({"dqs0": reordered, "dqs90": small}) == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("measured", [{}, {"dqs0": {}}, {"dqs0": {0: (2 * NS, 2 * NS)}, "dqs90": {}},
                                      {"dqs0": {0: (2 * NS, 2 * NS)}, "dqs90": {5: (2 * NS, np.inf)}}])
def test_rise_fall_pct_garbled(measured):
    with pytest.raises(MeasurementError):
        receive.rise_fall_pct(measured)


# rise-fall difference linear in the bits: bit 5 and bit 2 make fall later, bit 0 makes rise later
DIFFERENCE = np.array([2, 0, -3, 0, 0, -10]) * PS


def path_delays(code, offset=1 * PS):
    """(rise, fall) of a line whose rise-fall difference is linear in the bits."""
    rise = line_delay(code)
    return rise, rise - offset - float(sum(DIFFERENCE[bit] for bit in range(6) if (code >> bit) & 1))


def test_worst_share_code_finds_the_worst_code():
    measured = {code: path_delays(code) for code in receive.RISE_FALL_CODES}
    shares = receive.rise_fall_shares({code: path_delays(code) for code in range(64)})
    expected = max(shares, key=lambda code: abs(shares[code]))
    assert expected == 36 and expected not in receive.RISE_FALL_CODES
    assert receive.worst_share_code(measured) == 36
    flipped = {code: (fall, rise) for code, (rise, fall) in measured.items()}
    assert receive.worst_share_code(flipped) == 36
    # rise 14 ps later at code 0 makes bit 0 alone the worst
    later = {code: path_delays(code, offset=14 * PS) for code in receive.RISE_FALL_CODES}
    assert receive.worst_share_code(later) == 1


def test_worst_share_code_needs_every_basis_code():
    measured = {code: path_delays(code) for code in receive.RISE_FALL_CODES[:-1]}
    with pytest.raises(MeasurementError):
        receive.worst_share_code(measured)
    measured = {code: path_delays(code) for code in receive.RISE_FALL_CODES}
    measured[20] = (np.nan, measured[20][1])
    with pytest.raises(MeasurementError):
        receive.worst_share_code(measured)


def test_rise_fall_codes_cover_ends_middle_and_every_bit():
    codes = receive.RISE_FALL_CODES
    assert {0, 31, 32, 63} <= set(codes)
    rows = np.array([[1] + [(code >> bit) & 1 for bit in range(6)] for code in codes])
    assert np.linalg.matrix_rank(rows) == 7


@pytest.fixture
def fake_check(monkeypatch):
    decks = []

    def sweep(folder, period, delays, drive, codes, deck):
        decks.append((deck, period, drive, codes))
        # dqs90's fall is 5 ps later throughout, so that the paths cannot be swapped unseen
        return {path: {code: (lambda rise, fall: (rise, fall + 5 * PS * (path == "dqs90")))(*path_delays(code))
                       for code in path_codes} for path, path_codes in codes.items()}, {}

    monkeypatch.setattr(receive, "probe", lambda folder, drive: [1.7 * NS, 3.2 * NS])
    monkeypatch.setattr(receive, "strobe_sweep", sweep)
    return decks


def test_strobe_check_measures_the_worst_code_in_a_second_deck(tmp_path, fake_check):
    measured = receive.strobe_check(tmp_path)
    assert [deck[0] for deck in fake_check] == ["strobe_check", "strobe_check_worst"]
    assert fake_check[0][3] == {"dqs0": receive.RISE_FALL_CODES, "dqs90": receive.RISE_FALL_CODES}
    assert fake_check[1][3] == {"dqs0": (36,), "dqs90": (36,)}
    assert all(deck[1] == receive.FULL_PERIOD and deck[2] is receive.BENCH_DRIVE for deck in fake_check)
    assert sorted(measured["dqs90"]) == sorted(receive.RISE_FALL_CODES + (36,))
    assert measured["dqs90"][36][1] - measured["dqs0"][36][1] == pytest.approx(5 * PS)
    rise, fall = path_delays(36)
    assert receive.rise_fall_pct(measured) == pytest.approx(200 * (fall + 5 * PS - rise) / (rise + fall + 5 * PS))


def test_strobe_check_skips_the_second_deck_when_the_worst_code_was_measured(tmp_path, fake_check):
    codes = receive.RISE_FALL_CODES + (36,)
    measured = receive.strobe_check(tmp_path, codes=codes)
    assert [deck[0] for deck in fake_check] == ["strobe_check"]
    assert sorted(measured["dqs0"]) == sorted(codes)


def test_strobe_main_prints_the_worst_share(tmp_path, fake_check, capsys):
    assert receive.strobe_main(tmp_path) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    rise, fall = path_delays(36)
    assert float(lines["strobe_rise_fall_pct"]) == pytest.approx(200 * (fall + 5 * PS - rise) / (rise + fall + 5 * PS),
                                                                 rel=1e-3)
    assert lines["dqs90_worst_code"] == "36"
    assert float(lines["dqs0_code32_rise_fall_ps"]) == pytest.approx(-9, abs=0.01)


@pytest.mark.parametrize("failure", [MeasurementError("no edge"), receive.spice.SimulationError("ngspice"),
                                     FileNotFoundError("no header"), KeyError("v(s0)")])
def test_strobe_main_fails_on_any_failure(tmp_path, monkeypatch, capsys, failure):
    def broken(folder):
        raise failure

    monkeypatch.setattr(receive, "strobe_check", broken)
    assert receive.strobe_main(tmp_path) == 1
    assert "strobe_rise_fall_pct" not in capsys.readouterr().out


def test_strobe_main_fails_on_a_garbled_delay(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(receive, "strobe_check", lambda folder: {"dqs0": {0: (2 * NS, np.nan)},
                                                                 "dqs90": {0: (2 * NS, 2 * NS)}})
    assert receive.strobe_main(tmp_path) == 1
    assert "strobe_rise_fall_pct" not in capsys.readouterr().out


def test_main_runs_the_strobe_check_in_the_signoff_folder(tmp_path, monkeypatch):
    folders = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(receive, "strobe_main", lambda folder: folders.append(folder) or 0)
    assert receive.main(["strobe"]) == 0
    assert folders == [tmp_path]


def test_schedule_keeps_edges_apart():
    period = 2 * NS
    expected = [1.6 * NS, 3.1 * NS, 2.2 * NS, 2.7 * NS]
    changes, edges, stop = receive.schedule(expected, period)
    assert len(changes) == len(edges) == len(expected)
    assert edges[0] == 0 and changes[0] < receive.START
    assert np.all(np.diff(changes) > 0)
    for code in range(len(expected)):
        second_edge = receive.START + (edges[code] + 1) * period / 2
        end = changes[code + 1] if code + 1 < len(expected) else stop
        assert end >= second_edge + expected[code] + receive.EXIT_GUARD
        assert changes[code] == pytest.approx(receive.START + edges[code] * period / 2 - receive.CHANGE_LEAD)
    # a slow code holds the line longer than a fast one
    assert edges[2] - edges[1] > edges[1] - edges[0]


def test_schedule_rejects_bad_delays():
    with pytest.raises(MeasurementError):
        receive.schedule([], 2 * NS)
    with pytest.raises(MeasurementError):
        receive.schedule([1 * NS, 0.0], 2 * NS)


# sampler decisions

def test_flip_point():
    offsets = np.array([-20, -10, 0, 10, 20]) * PS
    assert receive.flip_point(offsets, [1, 1, 1, 0, 0]) == pytest.approx(5 * PS)
    assert receive.flip_point(offsets, [1, 0, 0, 0, 0]) == pytest.approx(-15 * PS)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1, 1], [0, 0, 1, 1, 1], [1, 0, 1, 0, 0], [1, 1, 2, 0, 0]])
def test_flip_point_garbled(decisions):
    with pytest.raises(MeasurementError):
        receive.flip_point(np.array([-20, -10, 0, 10, 20]) * PS, decisions)


def test_flip_point_unsorted():
    with pytest.raises(MeasurementError):
        receive.flip_point(np.array([0, -10, 10]) * PS, [1, 1, 0])


def test_bracket():
    offsets = np.array([-20, -10, 0, 10, 20]) * PS
    assert receive.bracket(offsets, [1, 1, 0, 0, 0]) == (pytest.approx(-10 * PS), pytest.approx(0.0))
    with pytest.raises(MeasurementError):
        receive.bracket(offsets, [0, 0, 1, 1, 1])


def test_decision_window():
    offsets = np.arange(-10, 11, 2) * PS
    new = (offsets < 1 * PS).astype(int)
    delays = np.full(offsets.size, 100.0) * PS
    delays[new == 0] = 150 * PS
    delays[np.abs(offsets) <= 4 * PS] += 30 * PS
    low, high = receive.decision_window(offsets, new, delays, 100 * PS, 150 * PS, 20 * PS)
    assert low == pytest.approx(-6 * PS)
    assert high == pytest.approx(6 * PS)


def test_decision_window_uses_each_decisions_own_settled_delay():
    offsets = np.arange(-10, 11, 2) * PS
    new = (offsets < 1 * PS).astype(int)
    delays = np.where(new == 1, 40.0, 110.0) * PS
    # with one settled delay for both decisions every old decision would look slow
    low, high = receive.decision_window(offsets, new, delays, 40 * PS, 110 * PS, 20 * PS)
    assert (low, high) == (pytest.approx(0.0), pytest.approx(2 * PS))
    with pytest.raises(MeasurementError):
        receive.decision_window(offsets, new, delays, 40 * PS, 40 * PS, 20 * PS)


def test_decision_window_garbled():
    offsets = np.arange(-4, 5, 2) * PS
    with pytest.raises(MeasurementError):
        receive.decision_window(offsets, [1, 1, 0, 0, 0], np.full(4, 1.0), 1.0, 1.0, 0.1)
    with pytest.raises(MeasurementError):
        receive.decision_window(offsets, [1, 1, 0, 0, 0], np.full(5, 1.0), -1.0, 1.0, 0.1)


def test_window_of_either_order():
    assert receive.window_of([(-5 * PS, 40 * PS), (-12 * PS, 30 * PS)]) == (pytest.approx(12 * PS),
                                                                            pytest.approx(40 * PS))
    assert receive.window_of([(-12 * PS, 30 * PS), (-5 * PS, 40 * PS)]) == (pytest.approx(12 * PS),
                                                                            pytest.approx(40 * PS))
    with pytest.raises(MeasurementError):
        receive.window_of([])
    with pytest.raises(MeasurementError):
        receive.window_of([(10 * PS, -10 * PS)])


def test_settled_delays_known():
    values = [1, 1, 1, 0, 0, 0, 1]
    delays = np.array([50, 52, 90, 70, 71, 95, 51]) * PS
    settled = [True, True, False, True, True, False, True]
    assert receive.settled_delays(values, delays, settled) == {1: pytest.approx(51 * PS), 0: pytest.approx(70.5 * PS)}


def test_settled_delays_garbled():
    with pytest.raises(MeasurementError):
        receive.settled_delays([1, 1, 0], np.array([50, 52, 70]) * PS, [True, True, False])
    with pytest.raises(MeasurementError):
        receive.settled_delays([1, 0], np.array([50, 52, 70]) * PS, [True, True, True])


def test_threshold_known_both_signs():
    levels = np.arange(-5, 6) * MV
    assert receive.threshold_mv(levels + 0.1 * MV, (levels > 1.5 * MV).astype(int)) == pytest.approx(1.6)
    assert receive.threshold_mv(levels, (levels > -3.5 * MV).astype(int)) == pytest.approx(-3.5)


def test_threshold_out_of_range():
    levels = np.arange(-5, 6) * MV
    with pytest.raises(MeasurementError):
        receive.threshold_mv(levels, np.ones(11, dtype=int))
    with pytest.raises(MeasurementError):
        receive.threshold_mv(levels, (levels < 0).astype(int))


def test_nearest_distance():
    assert receive.nearest_distance([0.0, 1.0, 4.5], [0.8, 3.0, 5.0]) == pytest.approx([0.8, 0.2, 0.5])
    with pytest.raises(MeasurementError):
        receive.nearest_distance([1.0], [])


def test_clock_to_q_slower_value_either_order():
    assert receive.clock_to_q([200e-12, 230e-12, 202e-12, np.nan, 231e-12], [1, 0, 1, 1, 0]) == pytest.approx(230.5e-12)
    assert receive.clock_to_q([230e-12, 200e-12, 231e-12, 202e-12], [1, 0, 1, 0]) == pytest.approx(230.5e-12)
    with pytest.raises(MeasurementError):
        receive.clock_to_q([200e-12, np.nan], [1, 0])


def test_joined_later_sweeps_replace_earlier_ones_in_their_span():
    coarse = {"offset": np.array([-40, 0, 40]) * PS, "sampler": np.array([0, 0, 0]), "new": np.array([1, 0, 0])}
    fine = {"offset": np.array([-6, -2, 2, 0]) * PS, "sampler": np.array([0, 0, 0, 1]), "new": np.array([1, 1, 0, 0])}
    rows = receive.joined([coarse, fine], lambda table: table["sampler"] == 0)
    assert rows["offset"] == pytest.approx(np.array([-40, -6, -2, 2, 40]) * PS)
    assert rows["new"].tolist() == [1, 1, 1, 0, 0]


def fine_table(new_by_sweep, start=0):
    rows = {"offset": [], "sampler": [], "rising": [], "new": []}
    for (sampler, rising), new in new_by_sweep.items():
        for index, value in enumerate(new):
            rows["offset"].append((start + 2 * index) * PS)
            rows["sampler"].append(sampler)
            rows["rising"].append(rising)
            rows["new"].append(value)
    return {key: np.array(values) for key, values in rows.items()}


def test_fine_moves_go_later_where_every_decision_is_new_and_earlier_where_none_is():
    sweeps = {(sampler, rising): [1, 1, 0, 0] for sampler in range(4) for rising in (1, 0)}
    sweeps[1, 1] = [1, 1, 1, 1]
    sweeps[2, 0] = [0, 0, 0, 0]
    shifts = receive.fine_moves([fine_table(sweeps)])
    span = receive.FINE_POINTS * receive.FINE_STEP
    assert shifts == {(1, 1): pytest.approx(span), (2, 0): pytest.approx(-span)}


def test_fine_moves_read_a_moved_sweep_joined_to_the_first():
    first = {(sampler, rising): [1, 1, 0, 0] for sampler in range(4) for rising in (1, 0)}
    first[1, 1] = [1, 1, 1, 1]
    moved = dict(first)
    moved[1, 1] = [1, 0, 0, 0]
    assert receive.fine_moves([fine_table(first), fine_table(moved, start=20)]) == {}
    moved[1, 1] = [1, 1, 1, 1]
    assert (1, 1) in receive.fine_moves([fine_table(first), fine_table(moved, start=20)])


def test_fine_moves_fail_on_a_sweep_with_no_decision():
    sweeps = {(sampler, rising): [1, 0] for sampler in range(4) for rising in (1, 0)}
    del sweeps[3, 0]
    with pytest.raises(MeasurementError):
        receive.fine_moves([fine_table(sweeps)])


# sampler stimulus

def test_dense_slots_give_every_sampler_each_offset_both_ways():
    offsets = [[np.array([1.0, 2.0]) + 10 * sampler, np.array([3.0, 4.0]) + 10 * sampler] for sampler in range(4)]
    slots = receive.dense_slots(offsets)
    assert len(slots) == 16
    assert max(slot[0] for slot in slots) + 1 == 5
    level = 0
    for period, sampler, offset, after in slots:
        assert after != level
        level = after
    for sampler in range(4):
        rising = sorted(offset for _, k, offset, after in slots if k == sampler and after == 1)
        falling = sorted(offset for _, k, offset, after in slots if k == sampler and after == 0)
        assert rising == [1.0 + 10 * sampler, 2.0 + 10 * sampler]
        assert falling == [3.0 + 10 * sampler, 4.0 + 10 * sampler]
    # sampler 0 has no edge in the period between the halves
    assert (2, 0) not in [(period, sampler) for period, sampler, _, _ in slots]


def test_dense_slots_garbled():
    with pytest.raises(MeasurementError):
        receive.dense_slots([[[1.0], [2.0]]] * 3)
    with pytest.raises(MeasurementError):
        receive.dense_slots([[[1.0], [2.0, 3.0]]] * 4)
    with pytest.raises(MeasurementError):
        receive.dense_slots([[[], []]] * 4)


def test_clock_slots_then_dense_sweep_alternate():
    slots = receive.clock_slots(4, -250 * PS)
    assert [slot[3] for slot in slots] == [1, 0, 1, 0]
    shifted = receive.shift_slots(receive.dense_slots([[[0.0], [0.0]]] * 4), 4)
    assert min(slot[0] for slot in shifted) == 4
    points = receive.slot_points(slots + shifted, 2 * NS, 1.8)
    assert len(points) == 1 + 2 * len(slots + shifted)


def test_slot_points_known():
    slots = [(0, 0, 0.0, 1), (0, 1, 10 * PS, 0), (1, 3, -20 * PS, 1)]
    points = receive.slot_points(slots, 2 * NS, 1.8, first=1 * NS)
    middles = [(points[index][0] + points[index + 1][0]) / 2 for index in range(1, len(points), 2)]
    skew = receive.CLOCK_SKEW
    assert middles == pytest.approx([1 * NS + skew, 1.5 * NS + 10 * PS + skew, 4.5 * NS - 20 * PS + skew])
    assert [points[index + 1][1] for index in range(1, len(points), 2)] == [1.8, 0.0, 1.8]


def test_slot_points_garbled():
    with pytest.raises(MeasurementError):
        receive.slot_points([(0, 0, 0.0, 1), (0, 1, 0.0, 1)], 2 * NS, 1.8)
    with pytest.raises(MeasurementError):
        receive.slot_points([(0, 0, 0.0, 1), (0, 1, -480 * PS, 0)], 2 * NS, 1.8)


def test_slot_offsets_known():
    clocks = [np.array([1.0, 3.0]) * NS, np.array([1.5, 3.5]) * NS, np.array([2.0]) * NS, np.array([2.5]) * NS]
    slots = [(0, 0, 0.0, 1), (0, 1, 0.0, 0), (1, 0, 0.0, 1)]
    offsets = receive.slot_offsets([1.04 * NS, 2.95 * NS], [1.52 * NS], clocks, slots)
    assert offsets == pytest.approx(np.array([40, 20, -50]) * PS)


def test_slot_offsets_garbled():
    clocks = [np.array([1.0]) * NS, np.array([1.5]) * NS, np.array([2.0]) * NS, np.array([2.5]) * NS]
    slots = [(0, 0, 0.0, 1), (0, 1, 0.0, 0)]
    with pytest.raises(MeasurementError):
        receive.slot_offsets([1.04 * NS], [], clocks, slots)
    with pytest.raises(MeasurementError):
        receive.slot_offsets([1.52 * NS], [1.04 * NS], clocks, slots)
    with pytest.raises(MeasurementError):
        receive.slot_offsets([1.04 * NS, 3.0 * NS], [1.52 * NS], clocks, slots + [(1, 0, 0.0, 1)])


def test_ramp_points_set_each_level_before_its_sampler():
    levels = np.array([[1, 1, 2, 2], [3, 3, 3, 3]]) * MV
    points = receive.ramp_points(levels, 2 * NS, 0.9, first=1 * NS)
    assert points[0] == (0.0, pytest.approx(0.901))
    changes = [(points[index][0] + points[index + 1][0]) / 2 for index in range(1, len(points), 2)]
    late = receive.LEVEL_CHANGE + receive.CLOCK_SKEW
    # sampler 2's level follows sampler 1's clock, and period 1's follows sampler 3's
    assert changes == pytest.approx([1.5 * NS + late, 2.5 * NS + late])
    assert [points[index + 1][1] for index in range(1, len(points), 2)] == pytest.approx([0.902, 0.903])


def test_ramp_points_garbled():
    with pytest.raises(MeasurementError):
        receive.ramp_points(np.zeros((3, 3)), 2 * NS, 0.9)
    with pytest.raises(MeasurementError):
        receive.ramp_points(np.zeros(4), 2 * NS, 0.9)


def test_ramp_window_known():
    levels = [-10, -4, -2, 0, 2, 4, 10]
    assert receive.ramp_window(levels, [0, 0, 0, 1, 1, 1, 1], 2) == [-4, -3, -2, -1, 0, 1, 2]
    assert receive.ramp_window(levels, [0, 0, 0, 0, 0, 0, 1], 1) == list(range(3, 12))
    with pytest.raises(MeasurementError):
        receive.ramp_window(levels, [1] * 7)
    with pytest.raises(MeasurementError):
        receive.ramp_window(levels, [1, 1, 0, 0, 0, 0, 0])


def test_sampler_ramps_widen_to_the_longest():
    levels = receive.sampler_ramps([[-3, -2, -1], [5, 6, 7, 8, 9], [0, 1, 2, 3], [-20, -19]])
    assert levels.shape == (5, 4)
    assert levels[:, 1].tolist() == [5, 6, 7, 8, 9]
    for column, window in zip(levels.T, ([-3, -1], [5, 9], [0, 3], [-20, -19])):
        assert np.all(np.diff(column) == 1)
        assert column[0] <= window[0] and column[-1] >= window[1]
    with pytest.raises(MeasurementError):
        receive.sampler_ramps([[0, 1]] * 3)
    with pytest.raises(MeasurementError):
        receive.sampler_ramps([[0, 1], [0, 1], [0, 1], [0]])


# word hand-off

def test_word_slack_known():
    times = np.arange(0, 20 * NS, 5 * PS)
    clock = [(2 * NS + 4 * NS * index, True) for index in range(4)]
    clock = sorted(clock + [(4 * NS + 4 * NS * index, False) for index in range(4)])
    waves = {"v(rxclk)": ramp_wave(times, clock)}
    # r0 toggles 1.1 ns before and 0.9 ns after each rxclk rise; r1..r7 change 1.5 ns after
    r0 = []
    for index in range(4):
        edge = 2 * NS + 4 * NS * index
        r0 += [(edge - 1.1 * NS, index % 2 == 0)]
    waves["v(r0)"] = ramp_wave(times, r0)
    for index in range(1, 8):
        waves[f"v(r{index})"] = ramp_wave(times, [(2 * NS + 1.5 * NS, True)])
    bits, setup, hold = receive.word_slack(times, waves, 1 * NS)
    assert setup == pytest.approx(1.1 * NS, abs=1 * PS)
    assert hold == pytest.approx(1.5 * NS, abs=1 * PS)
    assert bits.reshape(-1, 8)[:, 0].tolist() == [1, 0, 1, 0]
    assert bits.reshape(-1, 8)[:, 1].tolist() == [0, 1, 1, 1]


def test_word_slack_no_clock():
    times = np.arange(0, 4 * NS, 5 * PS)
    waves = {f"v(r{index})": np.zeros_like(times) for index in range(8)}
    waves["v(rxclk)"] = np.zeros_like(times)
    with pytest.raises(MeasurementError):
        receive.word_slack(times, waves, 0.0)


# energy

def test_energy_known():
    # 1 mW a strobe path, 0.2 pJ a decision at 500 MHz, 0.5 mW of rx_deser: 2.9 mW at 2 Gb/s
    assert receive.energy_pj_per_bit(1e-3, 0.2, 0.5e-3) == pytest.approx(1.45, rel=1e-9)


@pytest.mark.parametrize("values", [(0.0, 0.2, 0.5e-3), (1e-3, float("nan"), 0.5e-3), (1e-3, 0.2, -1.0)])
def test_energy_garbled(values):
    with pytest.raises(MeasurementError):
        receive.energy_pj_per_bit(*values)


# the whole characterisation on a fake run

SAMPLER_FIGURES = {**{f"sampler{k}.{name}": value + k for k in range(4)
                      for name, value in (("aperture_rise_ps", 55.0), ("aperture_fall_ps", 41.0), ("offset_mv", -2.0))},
                   "setup_ps": 30.0, "hold_ps": 60.0, "clk_to_q_ps": 215.0, "sampler_energy_pj": 0.13}


@pytest.fixture
def drives():
    return []


@pytest.fixture
def fake_run(monkeypatch, drives):
    calls = []

    def sweep(folder, period, delays, drive):
        calls.append(("strobe", period))
        drives.append(drive)
        # the dqs90 path is 5 % slower and 1 Gb/s adds 2 ps, so that paths and rates cannot be swapped unseen
        measured, powers = {}, {}
        extra = 2 * PS if period == receive.HALF_PERIOD else 0.0
        for name, scale in (("dqs0", 1.0), ("dqs90", 1.05)):
            codes = receive.BASIS_CODES + (receive.CHECK_CODES[name],)
            measured[name] = {code: (line_delay(code, scale, extra), line_delay(code, scale, extra + PS))
                              for code in codes}
            # each path's power grows by 0.1 mW a set bit from 1 mW and 1.2 mW, 0.3 mW more at the mean code
            powers[name] = {code: 1e-3 + 0.2e-3 * (name == "dqs90") + 0.1e-3 * bin(code).count("1") for code in codes}
        return measured, powers

    timing = {name: value for name, value in SAMPLER_FIGURES.items() if "offset" not in name}
    offsets = {name: value for name, value in SAMPLER_FIGURES.items() if "offset" in name}

    def stage(name, before=None, result=None):
        def run(folder, drive, state=None):
            calls.append((name,))
            drives.append(drive)
            assert state == before
            return result or {"stage": name}
        return run

    def figures(state):
        assert state == {"stage": "sampler fine"}
        return dict(timing)

    def ramp(folder, drive, windows):
        calls.append(("ramp fine",))
        drives.append(drive)
        assert windows == [[-1, 0, 1]] * 4
        return dict(offsets)

    def deser(folder, drive):
        calls.append(("deser",))
        drives.append(drive)
        return {"deser_bit_errors": 0, "deser_bits": 48, "deser_setup_ps": 1000.0, "deser_hold_ps": 900.0,
                "deser_power_w": 0.6e-3}

    monkeypatch.setattr(receive, "probe", lambda folder, drive: drives.append(drive) or [1.7 * NS, 3.2 * NS])
    monkeypatch.setattr(receive, "strobe_sweep", sweep)
    monkeypatch.setattr(receive, "sampler_coarse", stage("sampler coarse"))
    monkeypatch.setattr(receive, "sampler_split", stage("sampler split", {"stage": "sampler coarse"}))
    monkeypatch.setattr(receive, "sampler_fine", stage("sampler fine", {"stage": "sampler split"}))
    monkeypatch.setattr(receive, "sampler_timing", figures)
    monkeypatch.setattr(receive, "offsets_coarse", stage("ramp coarse", result=[[-1, 0, 1]] * 4))
    monkeypatch.setattr(receive, "offsets_fine", ramp)
    monkeypatch.setattr(receive, "deser_figures", deser)
    return calls


def test_characterise_full_keys(tmp_path, fake_run):
    result = receive.characterise(tmp_path)
    for prefix in ("", "half."):
        for name in ("dqs0", "dqs90"):
            for edge in ("rise", "fall"):
                assert len(result[f"receive.{prefix}{name}.strobe_{edge}_ps"]) == 64
    assert result["receive.dqs0.strobe_rise_ps"] == pytest.approx([line_delay(code) / PS for code in range(64)])
    assert result["receive.half.dqs0.strobe_rise_ps"][5] - result["receive.dqs0.strobe_rise_ps"][5] == pytest.approx(2)
    assert result["receive.dqs0.rise_fall_ps"] == pytest.approx(1.0)
    # the dqs90 path's bit weights are 5 % larger, and code 32 sets bit 5 alone (740 ps)
    assert result["receive.strobe_path_difference_ps"] == pytest.approx(37.0)
    assert result["receive.half.dqs90.superposition_error_steps"] == pytest.approx(0.0, abs=1e-9)
    for k in range(4):
        assert result[f"receive.sampler{k}.offset_mv"] == pytest.approx(-2.0 + k)
        assert result[f"receive.sampler{k}.aperture_rise_ps"] == pytest.approx(55.0 + k)
    assert result["receive.energy_pj_per_bit"] == pytest.approx(receive.energy_pj_per_bit(1.4e-3, 0.13, 0.6e-3))
    assert result["receive.deser_bits"] == 48
    assert "receive.sampler_energy_pj" not in result
    assert ("strobe", receive.HALF_PERIOD) in fake_run and ("deser",) in fake_run


SAMPLER_STAGES = [("sampler coarse",), ("sampler split",), ("sampler fine",), ("ramp coarse",), ("ramp fine",)]


def test_characterise_lean_keys(tmp_path, fake_run):
    result = receive.characterise(tmp_path, rates=(2,), extras=False)
    assert not [key for key in result if key.startswith("receive.half.")]
    assert not [key for key in result if "deser" in key or "energy" in key]
    assert len(result["receive.dqs90.strobe_fall_ps"]) == 64
    assert "receive.sampler3.offset_mv" in result and "receive.clk_to_q_ps" in result
    assert fake_run == [("strobe", receive.FULL_PERIOD)] + SAMPLER_STAGES


def test_strobe_rise_fall_pct_from_the_full_rate_sweep(tmp_path, fake_run):
    result = receive.characterise(tmp_path, rates=(2, 1), extras=False)
    # every measured code falls 1 ps after it rises; the share is largest at the shortest delay, code 2 of dqs0
    rise = line_delay(2)
    assert result["receive.strobe_rise_fall_pct"] == pytest.approx(200 * PS / (2 * rise + PS))
    assert "receive.half.strobe_rise_fall_pct" not in result


@pytest.mark.parametrize("worse", ["dqs0", "dqs90"])
def test_strobe_rise_fall_pct_takes_the_worse_path_in_either_order(tmp_path, fake_run, monkeypatch, worse):
    sweep = receive.strobe_sweep

    def skewed(folder, period, delays, drive):
        measured, powers = sweep(folder, period, delays, drive)
        measured[worse] = {code: (rise, fall + 6 * PS) for code, (rise, fall) in measured[worse].items()}
        return measured, powers

    monkeypatch.setattr(receive, "strobe_sweep", skewed)
    result = receive.characterise(tmp_path, rates=(2,), extras=False)
    # the worse path falls 7 ps after it rises at every code, largest as a share at its code 2
    rise = line_delay(2, 1.05 if worse == "dqs90" else 1.0)
    assert result["receive.strobe_rise_fall_pct"] == pytest.approx(200 * 7 * PS / (2 * rise + 7 * PS))


def test_steps_take_the_driver_from_the_transmit_step(tmp_path):
    found = receive.steps(tmp_path, rates=(2,), extras=False, equivalent="transmit trial")
    assert all(step.needs.get("equivalent") == "transmit trial" and "drive" not in step.arguments for step in found)
    folders = {step.name: step.arguments["folder"] for step in found}
    # steps that can run at once write into folders of their own
    assert folders["receive probe"] != folders["receive strobe 2 Gb/s"] != folders["receive sampler coarse"]
    assert folders["receive sampler coarse"] == folders["receive sampler fine"] != folders["receive ramp coarse"]
    given = receive.steps(tmp_path, rates=(2, 1))
    assert all(step.arguments["drive"] is receive.BENCH_DRIVE and "equivalent" not in step.needs for step in given)
    assert {"receive strobe 1 Gb/s", "receive word hand-off"} <= {step.name for step in given}


def test_a_step_without_a_driver_fails(tmp_path):
    with pytest.raises(MeasurementError):
        receive.chosen_drive(None, None)
    with pytest.raises(MeasurementError):
        receive.chosen_drive(None, {"transmit.xtalk_source_ohm": 63.7})
    assert receive.chosen_drive(None, {"transmit.xtalk_source_ohm": 63.7,
                                       "transmit.xtalk_source_ramp_ps": 80.0}).edge == pytest.approx(64e-12)


@pytest.mark.parametrize("rates", [(1,), (2, 3), ()])
def test_characterise_rejects_rates(tmp_path, fake_run, rates):
    with pytest.raises(ValueError):
        receive.characterise(tmp_path, rates=rates)


def test_characterise_fails_when_a_check_code_misses(tmp_path, fake_run, monkeypatch):
    sweep = receive.strobe_sweep
    check = receive.CHECK_CODES["dqs90"]

    def missing(folder, period, delays, drive):
        measured, powers = sweep(folder, period, delays, drive)
        rise, fall = measured["dqs90"][check]
        measured["dqs90"][check] = (rise, fall + (receive.SUPERPOSITION_TOLERANCE + 0.02) * np.sum(WEIGHTS) * 1.05 / 63)
        return measured, powers

    monkeypatch.setattr(receive, "strobe_sweep", missing)
    with pytest.raises(MeasurementError):
        receive.characterise(tmp_path, rates=(2,), extras=False)


def test_characterise_passes_a_check_code_just_inside(tmp_path, fake_run, monkeypatch):
    sweep = receive.strobe_sweep
    check = receive.CHECK_CODES["dqs0"]

    def close(folder, period, delays, drive):
        measured, powers = sweep(folder, period, delays, drive)
        rise, fall = measured["dqs0"][check]
        measured["dqs0"][check] = (rise - (receive.SUPERPOSITION_TOLERANCE - 0.02) * np.sum(WEIGHTS) / 63, fall)
        return measured, powers

    monkeypatch.setattr(receive, "strobe_sweep", close)
    result = receive.characterise(tmp_path, rates=(2,), extras=False)
    assert result["receive.dqs0.superposition_error_steps"] == pytest.approx(receive.SUPERPOSITION_TOLERANCE - 0.02)


def test_characterise_gives_every_deck_the_drive(tmp_path, fake_run, drives):
    drive = receive.Drive(64.0, 64e-12)
    receive.characterise(tmp_path, drive=drive)
    assert len(drives) == 9 and all(given is drive for given in drives)


def test_driver_equivalent_takes_the_transmit_source():
    drive = receive.driver_equivalent({"transmit.xtalk_source_ohm": 63.7, "transmit.xtalk_source_ramp_ps": 80.0})
    assert drive.ohms == pytest.approx(63.7)
    assert drive.edge == pytest.approx(64e-12)


@pytest.mark.parametrize("figures", [{}, {"transmit.xtalk_source_ohm": 63.7},
                                     {"transmit.xtalk_source_ohm": -63.7, "transmit.xtalk_source_ramp_ps": 80.0},
                                     {"transmit.xtalk_source_ohm": 63.7, "transmit.xtalk_source_ramp_ps": float("nan")}])
def test_driver_equivalent_fails_without_a_positive_source(figures):
    with pytest.raises(MeasurementError):
        receive.driver_equivalent(figures)


def test_pad_sources_take_the_drive():
    drive = receive.Drive(63.7, 64e-12)
    body = receive.strobe_body({"dqs0": [5], "dqs90": [9]}, [0.0], 2 * NS, 3 * NS, ["v(s0)"], drive)
    assert "rdqs0 dqs0_source dqs0_tx 63.7" in body and "rdqs90 dqs90_source dqs90_tx 63.7" in body
    points = receive.clock_points(receive.START, 2 * NS, 3 * NS, 1.8, drive.edge)
    assert points[2][0] - points[1][0] == pytest.approx(drive.edge / 0.8)
    sampler = receive.sampler_body([(0.0, 0.0)], 3 * NS, ["v(pad)"], drive)
    assert "rdata data_source pad_tx 63.7" in sampler
