import numpy as np
import pytest

from kutqa.characterise import receive
from kutqa.measure import MeasurementError

NS = 1e-9
PS = 1e-12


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


def test_strobe_delays_known():
    # pad edges every 1 ns, rising first; three codes of 1.50, 1.52, 1.55 ns rising and 1.60, 1.63, 1.65 ns falling
    period = 2 * NS
    pad_rising = np.arange(10) * period
    pad_falling = pad_rising + period / 2
    rise = [1.50 * NS, 1.52 * NS, 1.55 * NS]
    fall = [1.60 * NS, 1.63 * NS, 1.65 * NS]
    starts = [0.0 - 0.1 * NS, 3 * period - 0.1 * NS, 6 * period - 0.1 * NS]
    s0, s0b = [], []
    for code, start in enumerate(starts):
        for index in range(3):
            s0.append(start + 0.1 * NS + index * period + rise[code])
            s0b.append(start + 0.1 * NS + index * period + period / 2 + fall[code])
    got_rise, got_fall = receive.strobe_delays(pad_rising, pad_falling, np.array(s0), np.array(s0b), starts,
                                               1.4 * NS, 1.6 * NS)
    assert got_rise == pytest.approx(rise, abs=1e-15)
    assert got_fall == pytest.approx(fall, abs=1e-15)


def test_strobe_delays_no_edge():
    with pytest.raises(MeasurementError):
        receive.strobe_delays(np.array([0.0]), np.array([1 * NS]), np.array([]), np.array([2.6 * NS]), [-0.1 * NS],
                              1.4 * NS, 1.7 * NS)
    with pytest.raises(MeasurementError):
        receive.strobe_delays(np.array([0.0]), np.array([1 * NS]), np.array([1.5 * NS]), np.array([2.6 * NS]), [],
                              1.4 * NS, 1.7 * NS)


def test_line_figures_known():
    codes = np.arange(64)
    rise = 1.0 * NS + 20 * PS * codes
    fall = rise + 3 * PS
    fall[10] = rise[10] - 7 * PS
    figures = receive.line_figures(rise, fall)
    assert figures["reach_ps"] == pytest.approx(63 * 20, abs=1e-6)
    assert figures["step_ps"] == pytest.approx(20, abs=1e-6)
    assert figures["duty_error_ps"] == pytest.approx(7, abs=1e-6)
    assert figures["min_step_ps"] == pytest.approx(10, abs=1e-6)
    assert figures["max_step_ps"] == pytest.approx(30, abs=1e-6)


def test_line_figures_worst_either_order():
    rise = np.array([1.0, 1.1, 1.2]) * NS
    later = rise + np.array([2, -9, 4]) * PS
    earlier = rise + np.array([-9, 2, 4]) * PS
    assert receive.line_figures(rise, later)["duty_error_ps"] == pytest.approx(9, abs=1e-6)
    assert receive.line_figures(rise, earlier)["duty_error_ps"] == pytest.approx(9, abs=1e-6)
    assert receive.line_figures(later, rise)["duty_error_ps"] == pytest.approx(9, abs=1e-6)


def test_line_figures_non_monotonic_step_is_negative():
    rise = np.array([1.0, 1.02, 1.01, 1.05]) * NS
    assert receive.line_figures(rise, rise)["min_step_ps"] == pytest.approx(-10, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 2.0])])
def test_line_figures_garbled(rise, fall):
    with pytest.raises(MeasurementError):
        receive.line_figures(np.array(rise) * NS, np.array(fall) * NS)


def test_schedule_keeps_edges_apart():
    period = 2 * NS
    first, last = 1.6 * NS, 3.1 * NS
    changes, edges, stop = receive.schedule(first, last, period)
    assert len(changes) == len(edges) == receive.CODES
    assert np.all(np.diff(changes) > 0)
    for code in range(receive.CODES - 1):
        delay = first + (last - first) * code / (receive.CODES - 1)
        second_edge = receive.START + (edges[code] + 1) * period / 2
        assert changes[code + 1] >= second_edge + delay
        assert changes[code] < receive.START + edges[code] * period / 2
    assert stop > changes[-1] + last
    # both polarities start a measurement somewhere
    assert {edge % 2 for edge in edges} == {0, 1}


def test_schedule_rejects_bad_probe():
    with pytest.raises(MeasurementError):
        receive.schedule(3 * NS, 1 * NS, 2 * NS)
    with pytest.raises(MeasurementError):
        receive.schedule(0.0, 1 * NS, 2 * NS)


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


def test_offset_known():
    steps = np.linspace(-15, 15, 31) * 1e-3
    up = (steps > 3.2e-3).astype(int)
    down = (steps[::-1] > 2.8e-3).astype(int)
    assert receive.offset_mv(steps, up, steps[::-1], down) == pytest.approx(3.0, abs=0.01)
    up = (steps > -6.2e-3).astype(int)
    down = (steps[::-1] > -6.2e-3).astype(int)
    assert receive.offset_mv(steps, up, steps[::-1], down) == pytest.approx(-6.5, abs=0.01)


def test_offset_out_of_range():
    steps = np.linspace(-15, 15, 31) * 1e-3
    with pytest.raises(MeasurementError):
        receive.offset_mv(steps, np.ones(31, dtype=int), steps[::-1], np.ones(31, dtype=int))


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
