import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from kutqa import measure, sources

VDD = 1.8
PERIOD = 2e-9


def python_text(text):
    """The expression with each ngspice choice (time<t?a:b) written as numpy.where(time<t, a, b)."""
    start = text.find("(time<")
    if start < 0:
        return text
    question = text.index("?", start)
    depth, colon = 0, None
    for place in range(question + 1, len(text)):
        if text[place] == "(":
            depth += 1
        elif text[place] == ")":
            if depth == 0:
                end = place
                break
            depth -= 1
        elif text[place] == ":" and depth == 0 and colon is None:
            colon = place
    condition = text[start + 1:question]
    left, right = text[question + 1:colon], text[colon + 1:end]
    return (text[:start] + f"where({condition},{python_text(left)},{python_text(right)})" + python_text(text[end + 1:]))


def evaluate(expression, times):
    """The value of a source expression, with ngspice's functions taken from numpy."""
    text = python_text(expression.replace("{vdd}", repr(VDD)))
    text = re.sub(r"\buramp\(", "ramp(", text)
    text = re.sub(r"\bu\(", "step(", text)
    names = {"time": times, "floor": np.floor, "pow": np.power, "where": np.where,
             "ramp": lambda x: np.maximum(x, 0.0), "step": lambda x: (x > 0).astype(float)}
    return eval(text, {"__builtins__": {}}, names) * np.ones_like(times)


def run_ngspice(folder, expression, stop):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (f"source check\n.param vdd={VDD}\nbsource wave 0 v={expression}\nrload wave 0 1k\n"
            f".control\nset wr_singlescale\nset numdgt=10\ntran 1p {stop:.6g} 0 1p\nwrdata wave.txt v(wave)\n.endc\n.end\n")
    (folder / "wave.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "wave.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
    data = np.loadtxt(folder / "wave.txt")
    return data[:, 0], data[:, 1]


def linear_clock(times, period, high, delay, edge):
    phase = np.mod(times - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall) * (times > delay - edge / 2)


@pytest.mark.parametrize("high, delay", [(0.92e-9, 0.5e-9), (1.06e-9, 1.03e-9)])
def test_clock_crosses_mid_swing_at_its_edges(high, delay):
    times = np.arange(0, 12e-9, 0.1e-12)
    wave = evaluate(sources.clock_expression(PERIOD, high, delay), times)
    rising = measure.crossings(times, wave, VDD / 2, +1)
    falling = measure.crossings(times, wave, VDD / 2, -1)
    assert rising[:5] == pytest.approx(delay + PERIOD * np.arange(5), abs=0.05e-12)
    assert falling[:5] == pytest.approx(delay + high + PERIOD * np.arange(5), abs=0.05e-12)


def test_clock_is_the_linear_edge_away_from_its_corners():
    times = np.arange(0, 12e-9, 0.1e-12)
    wave = evaluate(sources.clock_expression(PERIOD, 0.92e-9, 0.5e-9, edge=100e-12, corner=20e-12), times)
    linear = linear_clock(times, PERIOD, 0.92e-9, 0.5e-9, 100e-12)
    middle = (linear > 0.2 * VDD + 1e-6) & (linear < 0.8 * VDD - 1e-6)
    assert np.max(np.abs(wave - linear)[middle]) < 1e-6
    assert np.max(np.abs(wave - linear)) == pytest.approx(VDD * 20 / 400, rel=0.01)


def test_clock_edge_takes_its_own_time():
    times = np.arange(0, 6e-9, 0.1e-12)
    slow = evaluate(sources.clock_expression(PERIOD, 1e-9, 0.5e-9, edge=200e-12, corner=20e-12), times)
    fast = evaluate(sources.clock_expression(PERIOD, 1e-9, 0.5e-9, edge=100e-12, corner=20e-12), times)
    for wave, edge in ((slow, 200e-12), (fast, 100e-12)):
        low = measure.crossings(times, wave, 0.3 * VDD, +1)[0]
        high = measure.crossings(times, wave, 0.7 * VDD, +1)[0]
        assert high - low == pytest.approx(0.4 * edge, abs=0.1e-12)


def test_clock_is_low_before_its_first_edge_and_flat_between_edges():
    times = np.arange(0, 6e-9, 0.1e-12)
    wave = evaluate(sources.clock_expression(PERIOD, 0.92e-9, 1.03e-9), times)
    assert np.all(wave[times < 1.03e-9 - 70e-12] == pytest.approx(0.0, abs=1e-9))
    top = (times > 1.03e-9 + 70e-12) & (times < 1.95e-9 - 70e-12)
    assert np.all(wave[top] == pytest.approx(VDD, abs=1e-9))


@pytest.mark.parametrize("period, high, edge, corner", [
    (2e-9, 0.1e-9, 100e-12, 20e-12),
    (2e-9, 1.9e-9, 100e-12, 20e-12),
    (2e-9, 1e-9, 100e-12, 60e-12),
    (2e-9, 1e-9, 100e-12, 0.0),
    (0.0, 1e-9, 100e-12, 20e-12),
])
def test_clock_refuses_edges_that_do_not_fit(period, high, edge, corner):
    with pytest.raises(ValueError):
        sources.clock_expression(period, high, 0.5e-9, edge=edge, corner=corner)


def test_clock_in_ngspice_crosses_at_its_edges(tmp_path):
    times, wave = run_ngspice(tmp_path, sources.clock_expression(PERIOD, 0.92e-9, 0.5e-9), 6e-9)
    rising = measure.crossings(times, wave, VDD / 2, +1)
    falling = measure.crossings(times, wave, VDD / 2, -1)
    assert rising == pytest.approx([0.5e-9, 2.5e-9, 4.5e-9], abs=0.1e-12)
    assert falling == pytest.approx([1.42e-9, 3.42e-9, 5.42e-9], abs=0.1e-12)


BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 1, 0, 0, 1]


def linear_bits(times, bits, first_change, interval, edge):
    """Levels 0 and 1 with a linear edge over edge about each change."""
    points = [(0.0, float(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = first_change + (index - 1) * interval
            points += [(time - edge / 2, float(bits[index - 1])), (time + edge / 2, float(bits[index]))]
    points = np.array(points)
    return np.interp(times, points[:, 0], points[:, 1])


def test_bit_source_crosses_mid_swing_at_each_change():
    times = np.arange(0, 20e-9, 0.1e-12)
    wave = evaluate(sources.bits_expression(BITS, 2e-9, 0.5e-9, 80e-12), times)
    changes = np.nonzero(np.diff(BITS))[0] + 1
    expected = 2e-9 + (changes - 1) * 0.5e-9
    rising = expected[np.array(BITS)[changes] == 1]
    falling = expected[np.array(BITS)[changes] == 0]
    assert measure.crossings(times, wave, VDD / 2, +1) == pytest.approx(rising, abs=0.05e-12)
    assert measure.crossings(times, wave, VDD / 2, -1) == pytest.approx(falling, abs=0.05e-12)


def test_bit_source_is_the_linear_wave_away_from_its_corners():
    times = np.arange(0, 20e-9, 0.1e-12)
    wave = evaluate(sources.bits_expression(BITS, 2e-9, 0.5e-9, 80e-12, corner=20e-12), times)
    linear = VDD * linear_bits(times, BITS, 2e-9, 0.5e-9, 80e-12)
    middle = (linear > 0.25 * VDD + 1e-6) & (linear < 0.75 * VDD - 1e-6)
    assert np.max(np.abs(wave - linear)[middle]) < 1e-6
    assert np.max(np.abs(wave - linear)) == pytest.approx(VDD * 20 / 320, rel=0.01)
    assert wave[times < 1.5e-9] == pytest.approx(VDD)


def test_bit_source_edge_takes_its_own_time():
    times = np.arange(0, 4e-9, 0.1e-12)
    for edge in (80e-12, 160e-12):
        wave = evaluate(sources.bits_expression([0, 1], 2e-9, 0.5e-9, edge, corner=20e-12), times)
        low = measure.crossings(times, wave, 0.3 * VDD, +1)[0]
        high = measure.crossings(times, wave, 0.7 * VDD, +1)[0]
        assert high - low == pytest.approx(0.4 * edge, abs=0.1e-12)


def test_bit_source_without_a_change_holds_its_level():
    times = np.arange(0, 4e-9, 1e-12)
    assert evaluate(sources.bits_expression([1, 1, 1], 1e-9, 0.5e-9, 80e-12), times) == pytest.approx(VDD)
    assert evaluate(sources.bits_expression([0], 1e-9, 0.5e-9, 80e-12), times) == pytest.approx(0.0)


@pytest.mark.parametrize("bits, interval, edge, corner", [
    ([], 0.5e-9, 80e-12, 20e-12),
    ([0, 2, 1], 0.5e-9, 80e-12, 20e-12),
    ([0, 1, 0], 0.1e-9, 80e-12, 20e-12),
    ([0, 1, 0], 0.5e-9, 80e-12, 50e-12),
    ([0, 1, 0], 0.5e-9, 0.0, 20e-12),
])
def test_bit_source_refuses_garbled_input(bits, interval, edge, corner):
    with pytest.raises(ValueError):
        sources.bits_expression(bits, 2e-9, interval, edge, corner=corner)


def test_bit_source_in_ngspice_crosses_at_each_change(tmp_path):
    times, wave = run_ngspice(tmp_path, sources.bits_expression(BITS, 2e-9, 0.5e-9, 80e-12), 16e-9)
    changes = np.nonzero(np.diff(BITS))[0] + 1
    expected = 2e-9 + (changes - 1) * 0.5e-9
    assert measure.crossings(times, wave, VDD / 2, +1) == pytest.approx(expected[np.array(BITS)[changes] == 1], abs=0.1e-12)
    assert measure.crossings(times, wave, VDD / 2, -1) == pytest.approx(expected[np.array(BITS)[changes] == 0], abs=0.1e-12)


def test_counted_clock_rests_low_after_its_last_pulse():
    times = np.arange(0, 14e-9, 0.1e-12)
    wave = evaluate(sources.clock_expression(PERIOD, 0.92e-9, 0.5e-9, count=3), times)
    rising = measure.crossings(times, wave, VDD / 2, +1)
    falling = measure.crossings(times, wave, VDD / 2, -1)
    assert rising == pytest.approx([0.5e-9, 2.5e-9, 4.5e-9], abs=0.05e-12)
    assert falling == pytest.approx([1.42e-9, 3.42e-9, 5.42e-9], abs=0.05e-12)
    assert np.all(wave[times > 5.42e-9 + 70e-12] == pytest.approx(0.0, abs=1e-9))
    four = evaluate(sources.clock_expression(PERIOD, 0.92e-9, 0.5e-9, count=4), times)
    assert len(measure.crossings(times, four, VDD / 2, +1)) == 4


@pytest.mark.parametrize("count", [0, -1, 2.5, "3"])
def test_counted_clock_refuses_a_garbled_count(count):
    with pytest.raises(ValueError):
        sources.clock_expression(PERIOD, 1e-9, 0.5e-9, count=count)


def test_counted_clock_in_ngspice_stops(tmp_path):
    times, wave = run_ngspice(tmp_path, sources.clock_expression(PERIOD, 0.92e-9, 0.5e-9, count=2), 8e-9)
    assert measure.crossings(times, wave, VDD / 2, +1) == pytest.approx([0.5e-9, 2.5e-9], abs=0.1e-12)
    assert measure.crossings(times, wave, VDD / 2, -1) == pytest.approx([1.42e-9, 3.42e-9], abs=0.1e-12)
    assert np.max(np.abs(wave[times > 3.6e-9])) < 1e-9


STEPS = [(1e-9, 1.3), (1.5e-9, 1.1), (1.6e-9, 1.1), (3e-9, 0.0)]


def linear_steps(times, first, changes, edge):
    points, level = [(0.0, first)], first
    for time, new in changes:
        if new != level:
            points += [(time - edge / 2, level), (time + edge / 2, new)]
            level = new
    points = np.array(points)
    return np.interp(times, points[:, 0], points[:, 1])


def test_steps_cross_half_way_at_each_change():
    times = np.arange(0, 4e-9, 0.1e-12)
    wave = evaluate(sources.steps_expression(1.2, STEPS, 50e-12), times)
    assert measure.crossings(times, wave, 1.25, +1) == pytest.approx([1e-9], abs=0.05e-12)
    assert measure.crossings(times, wave, 1.2, -1) == pytest.approx([1.5e-9], abs=0.05e-12)
    assert measure.crossings(times, wave, 0.55, -1) == pytest.approx([3e-9], abs=0.05e-12)
    assert wave[times < 0.9e-9] == pytest.approx(1.2)
    assert wave[(times > 1.6e-9) & (times < 2.9e-9)] == pytest.approx(1.1)


def test_steps_follow_the_linear_wave_away_from_their_corners():
    times = np.arange(0, 4e-9, 0.1e-12)
    wave = evaluate(sources.steps_expression(1.2, STEPS, 50e-12, corner=10e-12), times)
    linear = linear_steps(times, 1.2, STEPS, 50e-12)
    corners = np.zeros_like(times, dtype=bool)
    for time in (1e-9, 1.5e-9, 3e-9):
        for side in (-25e-12, 25e-12):
            corners |= np.abs(times - time - side) < 10e-12 + 1e-15
    assert np.max(np.abs(wave - linear)[~corners]) < 1e-9
    assert np.max(np.abs(wave - linear)) == pytest.approx(1.1 * 10 / 200, rel=0.01)


def test_steps_without_a_change_hold_their_level():
    times = np.arange(0, 4e-9, 1e-12)
    assert evaluate(sources.steps_expression(0.75, [(1e-9, 0.75)], 50e-12), times) == pytest.approx(0.75)
    assert evaluate(sources.steps_expression(0, [], 50e-12), times) == pytest.approx(0.0)


@pytest.mark.parametrize("first, changes, edge, corner", [
    (0.0, [(2e-9, 1.0), (1e-9, 0.0)], 50e-12, 20e-12),
    (0.0, [(1e-9, 1.0), (1.05e-9, 0.0)], 50e-12, 20e-12),
    (0.0, [(10e-12, 1.0)], 50e-12, 20e-12),
    (0.0, [(1e-9, math.nan)], 50e-12, 20e-12),
    (None, [(1e-9, 1.0)], 50e-12, 20e-12),
    (0.0, [(1e-9, "1")], 50e-12, 20e-12),
    (0.0, [(1e-9, 1.0)], 50e-12, 30e-12),
    (0.0, [(1e-9, 1.0)], 0.0, 20e-12),
])
def test_steps_refuse_garbled_input(first, changes, edge, corner):
    with pytest.raises(ValueError):
        sources.steps_expression(first, changes, edge, corner=corner)


def test_steps_in_ngspice_cross_at_each_change(tmp_path):
    times, wave = run_ngspice(tmp_path, sources.steps_expression(1.2, STEPS, 50e-12), 4e-9)
    assert measure.crossings(times, wave, 1.25, +1) == pytest.approx([1e-9], abs=0.1e-12)
    assert measure.crossings(times, wave, 1.2, -1) == pytest.approx([1.5e-9], abs=0.1e-12)
    assert measure.crossings(times, wave, 0.55, -1) == pytest.approx([3e-9], abs=0.1e-12)
