import math

import numpy as np
import pytest

from kutqa.characterise import transmit
from kutqa.measure import MeasurementError

NS = 1e-9
PS = 1e-12
VDD = 1.8


def ramp_wave(times, edges, vdd=VDD, edge=10 * PS, start=0):
    """A logic wave that ramps linearly through vdd/2 at each (time, rising) edge, starting at level start.

    An edge may carry its own 0-100 % ramp time as a third item.
    """
    wave = np.full_like(times, vdd * start, dtype=float)
    level = vdd * start
    for time, rising, *width in sorted(edges):
        ramp = width[0] if width else edge
        target = vdd if rising else 0.0
        after = times >= time - ramp / 2
        fraction = np.clip((times - (time - ramp / 2)) / ramp, 0, 1)
        wave[after] = level + (target - level) * fraction[after]
        level = target
    return wave


def clock_edges(first, period, stop, high=None):
    high = period / 2 if high is None else high
    edges = []
    time = first
    while time < stop:
        edges += [(time, True), (time + high, False)]
        time += period
    return edges


# waveform tables

def test_read_table(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(far) i(vck0)\n 0 0.1 -1e-6\n 5e-12 0.2 -2e-6\n 1e-11 0.3 0\n")
    times, waves = transmit.read_table(path, ["i(vck0)", "v(far)"])
    assert times.tolist() == [0, 5e-12, 1e-11]
    assert waves["v(far)"].tolist() == [0.1, 0.2, 0.3]
    assert waves["i(vck0)"].tolist() == [-1e-6, -2e-6, 0]


def test_read_table_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep i(vsense_up)\n 0 0.02\n 0.9 0.01\n 1.8 0\n")
    volts, waves = transmit.read_table(path, ["i(vsense_up)"], scale="v-sweep")
    assert volts.tolist() == [0, 0.9, 1.8]
    with pytest.raises(MeasurementError):
        transmit.read_table(path, ["i(vsense_up)"])


@pytest.mark.parametrize("text", ["", "time v(far)\n0 0.1\n", "time v(far)\n0 0.1\n1e-9 x\n",
                                  "time v(far)\n0 0.1\n1e-9 0.2 0.3\n", "v(far) time\n0 0\n1 1\n",
                                  "time v(far)\n0 0.1\n1e-9 nan\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        transmit.read_table(path, ["v(far)"])


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasurementError):
        transmit.read_table(tmp_path / "none.dat", ["v(far)"])
    path = tmp_path / "wave.dat"
    path.write_text("time v(far)\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(MeasurementError):
        transmit.read_table(path, ["v(near)"])


# waveform figures

@pytest.mark.parametrize("times, wave", [([0, 1], [0]), ([0, 1, 0.5], [0, 1, 2]), ([0, 1], [0, math.nan]), ([0], [0])])
def test_trace_garbled(times, wave):
    with pytest.raises(MeasurementError):
        transmit.trace(times, wave)


def test_samples_known():
    times = np.linspace(0, 4 * NS, 801)
    wave = 0.5 * times / NS
    got = transmit.samples(times, wave, 1 * NS, 5 * PS, 601)
    assert got.size == 601
    assert got[0] == pytest.approx(0.5)
    assert got[200] == pytest.approx(1.0)
    assert got[-1] == pytest.approx(2.0)


def test_samples_outside():
    times = np.linspace(0, 3 * NS, 601)
    with pytest.raises(MeasurementError):
        transmit.samples(times, times, 0.1 * NS, 5 * PS, 601)
    with pytest.raises(MeasurementError):
        transmit.samples(times, times, -1 * PS, 5 * PS, 10)
    with pytest.raises(MeasurementError):
        transmit.samples(times, times, 0, 0, 10)


def test_first_crossing():
    times = np.linspace(0, 10 * NS, 10001)
    wave = ramp_wave(times, [(2 * NS, True), (5 * NS, False), (7 * NS, True)])
    assert transmit.first_crossing(times, wave, VDD / 2, +1, 0) == pytest.approx(2 * NS, abs=1 * PS)
    assert transmit.first_crossing(times, wave, VDD / 2, +1, 3 * NS) == pytest.approx(7 * NS, abs=1 * PS)
    assert transmit.first_crossing(times, wave, VDD / 2, -1, 0) == pytest.approx(5 * NS, abs=1 * PS)
    with pytest.raises(MeasurementError):
        transmit.first_crossing(times, wave, VDD / 2, -1, 5.5 * NS)
    with pytest.raises(MeasurementError):
        transmit.first_crossing(times, wave, VDD / 2, +1, 3 * NS, 6 * NS)


def test_transition_time_known():
    times = np.linspace(0, 4 * NS, 40001)
    rising = ramp_wave(times, [(1 * NS, True), (3 * NS, False)], edge=200 * PS)
    assert transmit.transition_time(times, rising, 0, VDD, 0.5 * NS) == pytest.approx(160 * PS, abs=0.5 * PS)
    assert transmit.transition_time(times, rising, 0, VDD, 2 * NS) == pytest.approx(160 * PS, abs=0.5 * PS)
    slow = ramp_wave(times, [(1 * NS, True), (3 * NS, False)], edge=400 * PS)
    assert transmit.transition_time(times, slow, 0, VDD, 0.5 * NS) == pytest.approx(320 * PS, abs=0.5 * PS)
    with pytest.raises(MeasurementError):
        transmit.transition_time(times, rising, VDD, 0, 0.5 * NS)


def test_transition_time_direction():
    # a wave that starts high measures its fall, not the rise that follows
    times = np.linspace(0, 4 * NS, 40001)
    wave = ramp_wave(times, [(1 * NS, False, 100 * PS), (3 * NS, True, 300 * PS)], start=1)
    assert transmit.transition_time(times, wave, 0, VDD, 0.5 * NS) == pytest.approx(80 * PS, abs=0.5 * PS)
    assert transmit.transition_time(times, wave, 0, VDD, 2 * NS) == pytest.approx(240 * PS, abs=0.5 * PS)


def test_charge_known():
    times = np.linspace(0, 10 * NS, 101)
    current = np.full_like(times, 2e-3)
    assert transmit.charge(times, current, 1 * NS, 3.05 * NS) == pytest.approx(2e-3 * 2.05 * NS)
    triangle = np.interp(times, [0, 5 * NS, 10 * NS], [0, 1e-3, 0])
    assert transmit.charge(times, triangle, 0, 10 * NS) == pytest.approx(0.5 * 1e-3 * 10 * NS)
    with pytest.raises(MeasurementError):
        transmit.charge(times, current, 5 * NS, 11 * NS)
    with pytest.raises(MeasurementError):
        transmit.charge(times, current, 3 * NS, 2 * NS)


def test_energy_pj_per_bit():
    # 1.2 pF charged to 1.8 V twice in 12 bits draws 2 C V from the supply
    charge = 2 * 1.2e-12 * VDD
    assert transmit.energy_pj_per_bit(charge, VDD, 12) == pytest.approx(2 * 1.2 * VDD * VDD / 12)
    assert transmit.energy_pj_per_bit(charge, VDD, 6) == pytest.approx(2 * transmit.energy_pj_per_bit(charge, VDD, 12))
    with pytest.raises(MeasurementError):
        transmit.energy_pj_per_bit(-charge, VDD, 12)
    with pytest.raises(MeasurementError):
        transmit.energy_pj_per_bit(charge, VDD, 0)
    with pytest.raises(MeasurementError):
        transmit.energy_pj_per_bit(math.nan, VDD, 12)


def test_pin_capacitance_known():
    # 10 fF charged through the source on every rising edge; the source current is negative while it charges the pin
    times = np.linspace(0, 8 * NS, 8001)
    pin = ramp_wave(times, clock_edges(1 * NS, 2 * NS, 6.5 * NS), edge=40 * PS)
    current = np.zeros_like(times)
    for edge in (1, 3, 5):
        inside = (times >= (edge - 0.02) * NS) & (times < (edge + 0.02) * NS)
        current[inside] = -10e-15 * VDD / (0.04 * NS)
        falling = (times >= (edge + 0.98) * NS) & (times < (edge + 1.02) * NS)
        current[falling] = 10e-15 * VDD / (0.04 * NS)
    assert transmit.pin_capacitance(times, current, pin, VDD, 0.5 * NS) == pytest.approx(10, rel=0.01)
    assert transmit.pin_capacitance(times, 2 * current, pin, VDD, 0.5 * NS) == pytest.approx(20, rel=0.01)
    with pytest.raises(MeasurementError):
        transmit.pin_capacitance(times, current, pin, VDD, 7.5 * NS)


# timing margins

def test_interval_margins_capture():
    # capture edges at 10 and 20 ns; data change 0.4 ns before the first and 0.3 ns after the second
    changes = [9.6, 10.5, 19.0, 20.3]
    rising = [True, False, True, False]
    setup, hold = transmit.interval_margins([10.0, 20.0], [10.0, 20.0], changes, rising)
    assert setup == pytest.approx(min(10.0 - 9.6, 20.0 - 19.0))
    assert hold == pytest.approx(min(10.5 - 10.0, 20.3 - 20.0))


def test_interval_margins_both_orders():
    # the worst edge first and last give the same answer
    changes = [0.8, 1.5, 3.5, 4.6]
    rising = [True, False, True, False]
    first = transmit.interval_margins([1.0, 4.0], [1.0, 4.0], changes, rising)
    last = transmit.interval_margins([4.0, 1.0], [4.0, 1.0], changes[::-1], rising[::-1])
    assert first == pytest.approx(last)
    assert first == pytest.approx((0.2, 0.5))


def test_interval_margins_needs_by_direction():
    # the setup need is taken from the direction of the change that sets it, and the hold need likewise
    changes, rising = [9.6, 10.5], [True, False]
    setup, hold = transmit.interval_margins([10.0], [10.0], changes, rising, setup_need=(0.05, 0.1),
                                            hold_need=(0.02, 0.04))
    assert setup == pytest.approx(0.4 - 0.1)
    assert hold == pytest.approx(0.5 - 0.02)
    swapped = transmit.interval_margins([10.0], [10.0], changes, [False, True], setup_need=(0.05, 0.1),
                                        hold_need=(0.02, 0.04))
    assert swapped == pytest.approx((0.4 - 0.05, 0.5 - 0.04))


def test_interval_margins_window():
    # a window from 2 to 2.5 with data changes at 1.4 and 3.1; a change inside makes both margins negative
    assert transmit.interval_margins([2.0], [2.5], [1.4, 3.1], [True, False]) == pytest.approx((0.6, 0.6))
    setup, hold = transmit.interval_margins([2.0], [2.5], [1.4, 2.2, 3.1], [True, False, True])
    assert setup == pytest.approx(-0.2)
    assert hold == pytest.approx(-0.3)


def test_interval_margins_garbled():
    with pytest.raises(MeasurementError):
        transmit.interval_margins([], [], [1.0], [True])
    with pytest.raises(MeasurementError):
        transmit.interval_margins([1.0, 2.0], [1.0], [0.5], [True])
    with pytest.raises(MeasurementError):
        transmit.interval_margins([1.0], [1.0], [0.5, 1.5], [True])
    with pytest.raises(MeasurementError):
        transmit.interval_margins([2.0], [1.0], [0.5, 2.5], [True, False])
    with pytest.raises(MeasurementError):
        transmit.interval_margins([1.0], [1.0], [math.nan, 2.0], [True, False])
    # data that never move after (or before) the edges can't be checked
    with pytest.raises(MeasurementError):
        transmit.interval_margins([1.0], [1.0], [0.5], [True])
    with pytest.raises(MeasurementError):
        transmit.interval_margins([1.0], [1.0], [1.5], [True])
    with pytest.raises(MeasurementError):
        transmit.interval_margins([1.0], [1.0], [], [])


def test_data_changes():
    times = np.linspace(0, 10 * NS, 10001)
    wave = ramp_wave(times, [(2 * NS, True), (5 * NS, False)])
    changes, rising = transmit.data_changes(times, wave, VDD / 2)
    order = np.argsort(changes)
    assert changes[order] == pytest.approx([2 * NS, 5 * NS], abs=1 * PS)
    assert rising[order].tolist() == [True, False]


# impedance

def test_resistance_of_a_resistor():
    volts = np.linspace(0, VDD, 181)
    up = (VDD - volts) / 50.0
    down = volts / 80.0
    assert transmit.mid_resistance(volts, up, VDD) == pytest.approx(50.0)
    assert transmit.mid_resistance(volts, down, VDD) == pytest.approx(80.0)
    assert transmit.edge_resistance(volts, up, VDD) == pytest.approx(50.0, rel=1e-3)
    assert transmit.edge_resistance(volts, down, VDD) == pytest.approx(80.0, rel=1e-3)
    assert transmit.edge_resistance(volts, up / 2, VDD) == pytest.approx(100.0, rel=1e-3)


def test_edge_resistance_of_a_current_source():
    # a constant 10 mA moves 80 % of the swing at C * 0.8 VDD / I, which a resistor does in ln(9) R C
    volts = np.linspace(0, VDD, 181)
    current = np.full_like(volts, 10e-3)
    assert transmit.edge_resistance(volts, current, VDD) == pytest.approx(0.8 * VDD / 10e-3 / math.log(9), rel=1e-6)
    assert transmit.mid_resistance(volts, current, VDD) == pytest.approx(VDD / 2 / 10e-3)


def test_resistance_garbled():
    volts = np.linspace(0, VDD, 181)
    with pytest.raises(MeasurementError):
        transmit.edge_resistance(volts[:50], (VDD - volts[:50]) / 50, VDD)
    with pytest.raises(MeasurementError):
        transmit.mid_resistance(volts[:40], (VDD - volts[:40]) / 50, VDD)
    with pytest.raises(MeasurementError):
        transmit.edge_resistance(volts, -(VDD - volts) / 50, VDD)
    with pytest.raises(MeasurementError):
        transmit.mid_resistance(volts, np.zeros_like(volts), VDD)


def test_matched_ramp():
    # a 100 ps ramp gave sqrt(80^2 + 180^2) ps, so a driver edge of sqrt(40^2 + 180^2) ps needs a 50 ps ramp
    trial = math.hypot(80, 180) * PS
    assert transmit.matched_ramp(100 * PS, trial, math.hypot(40, 180) * PS) == pytest.approx(50 * PS)
    assert transmit.matched_ramp(100 * PS, trial, trial) == pytest.approx(100 * PS)
    with pytest.raises(MeasurementError):
        transmit.matched_ramp(100 * PS, trial, 170 * PS)
    with pytest.raises(MeasurementError):
        transmit.matched_ramp(100 * PS, 70 * PS, 200 * PS)
    with pytest.raises(MeasurementError):
        transmit.matched_ramp(0, trial, 200 * PS)


# bench sources

def test_level_points():
    points = transmit.level_points([(1 * NS, 1), (3 * NS, 0)], VDD, edge=100 * PS)
    assert points == [(0.0, 0.0), (1 * NS, 0.0), (1 * NS + 100 * PS, VDD), (3 * NS, VDD), (3 * NS + 100 * PS, 0.0)]
    with pytest.raises(MeasurementError):
        transmit.level_points([(3 * NS, 1), (1 * NS, 0)], VDD)


def test_retimer_bits():
    words = [transmit.retimer_bits(word) for word in range(4)]
    for before, after in zip(words, words[1:]):
        assert all(a != b for a, b in zip(before, after))
    for word in words:
        assert all(word[index] != word[index + 4] for index in range(4))


def retimer_outputs(words, first, flip=None):
    """Ideal q0..q3 of the retimer: q_k holds its bit from half a period before its window to half a period after."""
    times = np.linspace(0, first + (len(words) + 1) * transmit.WORD, 200001)
    waves = {}
    for index in range(4):
        edges = []
        level = None
        for word, bits in enumerate(words):
            for nibble in range(2):
                bit = bits[4 * nibble + index]
                if flip == (word, nibble, index):
                    bit = 1 - bit
                start = first + word * transmit.WORD + nibble * transmit.PERIOD + index * transmit.UNIT_INTERVAL
                if bit != level:
                    edges.append((start - transmit.PERIOD / 2, bool(bit)))
                    level = bit
        waves[f"v(q{index})"] = ramp_wave(times, edges)
    return times, waves


def test_retimer_outputs_match():
    words = [transmit.retimer_bits(word) for word in range(transmit.RETIMER_WORDS)]
    times, waves = retimer_outputs(words, 4 * NS)
    transmit.retimer_outputs_match(times, waves, VDD, 4 * NS)
    times, waves = retimer_outputs(words, 4 * NS, flip=(2, 1, 3))
    with pytest.raises(MeasurementError):
        transmit.retimer_outputs_match(times, waves, VDD, 4 * NS)


def retimer_waves(insertion, select_fall=2.25):
    """Ideal retimer waveforms in ns with every check's margin known; the select flip-flop and latch are the worst."""
    stop = 24.0
    times = np.linspace(0, stop * NS, 240001)
    words = range(6)
    edges = {}
    for index, phase in enumerate(transmit.PHASES):
        clock = clock_edges((0.5 * index) * NS, 2 * NS, stop * NS)
        edges[f"v({phase})"] = clock
        edges[f"v(m{phase})"] = clock
    edges["v(clk250)"] = clock_edges(-insertion * NS + 4 * NS, 4 * NS, stop * NS, high=2 * NS)
    edges["v(xretimer.s)"] = [((0.2 + 4 * w) * NS, True) for w in words] + [((select_fall + 4 * w) * NS, False) for w in words]
    edges["v(xretimer.sb)"] = [((0.25 + 4 * w) * NS, False) for w in words] + [((2.3 + 4 * w) * NS, True) for w in words]
    edges["v(xretimer.gh)"] = clock_edges(0.5 * NS, 4 * NS, stop * NS, high=1 * NS)
    edges["v(xretimer.gu)"] = clock_edges(3.0 * NS, 4 * NS, stop * NS, high=1 * NS)
    edges["v(xretimer.gs2)"] = clock_edges(1.05 * NS, 2 * NS, stop * NS, high=1 * NS)
    for index in range(8):
        edges[f"v(d{index})"] = [((4 * w) * NS, w % 2 == 0) for w in words]
        edges[f"v(xretimer.h{index})"] = [((1.6 + 4 * w) * NS, w % 2 == 0) for w in words]
    for index in range(4):
        edges[f"v(xretimer.gq{index})"] = clock_edges((1.0 + 0.5 * index) * NS, 2 * NS, stop * NS, high=1 * NS)
        edges[f"v(xretimer.m{index})"] = [((1.0 + 0.5 * index + 2 * n) * NS, n % 2 == 0) for n in range(12)]
        edges[f"v(q{index})"] = [((1.1 + 0.5 * index + 2 * n) * NS, n % 2 == 0) for n in range(12)]
    waves = {name: ramp_wave(times, [edge for edge in found if 0 < edge[0] < stop * NS])
             for name, found in edges.items()}
    return times, waves


BOUNDARIES = {"latch_rise": 0.05 * NS, "latch_fall": 0.03 * NS, "flop_rise": 0.02 * NS, "flop_fall": -0.01 * NS}


def test_retimer_events_known():
    # select flip-flop: clk250 moves 0.1 ns before ck0 rises, less the rising need of 0.02 ns;
    # select latch: s falls 0.2 ns after gs2 falls and rises 0.15 ns after, plus each direction's boundary
    times, waves = retimer_waves(0.1)
    (setup, setup_name), (hold, hold_name) = transmit.retimer_events(times, waves, VDD, BOUNDARIES, 4.5 * NS)
    assert setup_name == "select flip-flop"
    assert setup == pytest.approx(0.08 * NS, abs=1 * PS)
    assert hold_name == "select latch"
    assert hold == pytest.approx(min(0.2 + 0.03, 0.15 + 0.05) * NS, abs=1 * PS)


def test_retimer_events_directions_swapped():
    times, waves = retimer_waves(0.1)
    swapped = {"latch_rise": 0.03 * NS, "latch_fall": 0.05 * NS, "flop_rise": -0.01 * NS, "flop_fall": 0.02 * NS}
    (setup, _), (hold, hold_name) = transmit.retimer_events(times, waves, VDD, swapped, 4.5 * NS)
    # clk250 falls 0.1 ns before the other ck0 edges, which now sets the setup margin
    assert setup == pytest.approx(0.08 * NS, abs=1 * PS)
    assert hold_name == "select latch"
    assert hold == pytest.approx(min(0.2 + 0.05, 0.15 + 0.03) * NS, abs=1 * PS)


def test_retimer_events_insertion():
    # a later clk250 (insertion 0.35 ns) leaves the ck90 gate enable as the worst setup: s falls 0.25 ns before ck90
    times, waves = retimer_waves(0.35)
    (setup, setup_name), _ = transmit.retimer_events(times, waves, VDD, BOUNDARIES, 4.5 * NS)
    assert setup_name == "ck90 gate enable"
    assert setup == pytest.approx(0.25 * NS, abs=1 * PS)


def test_retimer_events_missing():
    times, waves = retimer_waves(0.1)
    waves["v(xretimer.m2)"] = np.zeros_like(times)
    with pytest.raises(MeasurementError):
        transmit.retimer_events(times, waves, VDD, BOUNDARIES, 4.5 * NS)
    times, waves = retimer_waves(0.1)
    del waves["v(xretimer.gu)"]
    with pytest.raises(KeyError):
        transmit.retimer_events(times, waves, VDD, BOUNDARIES, 4.5 * NS)


def test_source_delay_from_the_middle_of_the_ramp():
    assert transmit.source_delay(1.30e-9, 1.0e-9, 0.2e-9) == pytest.approx(0.2e-9)
    assert transmit.source_delay(1.05e-9, 1.0e-9, 0.2e-9) == pytest.approx(-0.05e-9)


@pytest.mark.parametrize("crossing, start, ramp", [(1.3e-9, 1.0e-9, 0.0), (0.9e-9, 1.0e-9, 0.2e-9)])
def test_source_delay_garbled(crossing, start, ramp):
    with pytest.raises(MeasurementError):
        transmit.source_delay(crossing, start, ramp)


# the group's steps

RESISTANCE = {"up": 70.0, "down": 60.0, "edge_up": 66.0, "edge_down": 58.0}
EDGES = {"rise": np.linspace(0.0, 1.8, 601), "fall": np.linspace(1.8, 0.0, 601), "launch_rise": 300 * PS,
         "launch_fall": 310 * PS, "near_rise": 90 * PS, "near_fall": 80 * PS, "far_rise": 150 * PS,
         "far_fall": 140 * PS, "gate_rise": 40 * PS, "gate_fall": 48 * PS, "driver_energy": 1.2, "mux_energy": 0.3,
         "clock_pin_ff": {phase: 10.0 + k for k, phase in enumerate(transmit.PHASES)}}


def talk(ramp):
    found = {key: np.full(601, 0.01 * k) for k, key in enumerate(("rise_a", "rise_c", "fall_a", "fall_c"))}
    # the trial's near-pad edge grows with its ramp, so that the matched ramp is known
    found.update({"near_rise_a": math.hypot(60 * PS, 0.8 * ramp), "near_fall_a": math.hypot(60 * PS, 0.8 * ramp),
                  "delay_rise_a": 20 * PS, "delay_fall_a": 22 * PS})
    return found


@pytest.fixture
def fake_decks(monkeypatch):
    calls = []

    def crosstalk(folder, source_ohms, ramp, launch_rise, launch_fall, channel):
        calls.append(("crosstalk", folder.name, source_ohms, ramp))
        return talk(ramp)

    monkeypatch.setenv("KUTQA_JOBS", "1")
    monkeypatch.setattr(transmit, "impedance", lambda folder: calls.append(("impedance", folder.name)) or RESISTANCE)
    monkeypatch.setattr(transmit, "driver_edges", lambda folder, ohms, channel: calls.append(("edges", ohms)) or EDGES)
    monkeypatch.setattr(transmit, "crosstalk", crosstalk)
    monkeypatch.setattr(transmit, "capture_boundaries", lambda folder: calls.append(("boundaries",)) or
                        {"latch_rise": 10 * PS, "latch_fall": 12 * PS, "flop_rise": 20 * PS, "flop_fall": 22 * PS})
    monkeypatch.setattr(transmit, "retimer_run", lambda folder, insertion, boundaries, channel:
                        calls.append(("retimer", insertion)) or
                        ((insertion * 100, "latch"), (insertion * 200, "flop"), {"clk250": 3.0}))
    return calls


def test_characterise_matches_the_source_in_a_trial_then_measures_the_crosstalk(tmp_path, fake_decks):
    result = transmit.characterise(tmp_path, extras=False)
    # the trial's guess is the gates' mean 10-90 % time over 0.8; the driver's pad edge is 85 ps
    guess = 44 * PS / 0.8
    matched = math.sqrt((85 * PS) ** 2 - (60 * PS) ** 2) / 0.8
    crosstalks = [call for call in fake_decks if call[0] == "crosstalk"]
    assert crosstalks[0][2:] == pytest.approx((62.0, guess)) and crosstalks[1][2:] == pytest.approx((62.0, matched))
    assert crosstalks[0][1] != crosstalks[1][1]
    assert ("edges", 62.0) in fake_decks
    assert result["transmit.xtalk_source_ohm"] == pytest.approx(62.0)
    assert result["transmit.xtalk_source_ramp_ps"] == pytest.approx(matched * 1e12)
    assert result["transmit.launch_ps"] == pytest.approx(305.0)
    assert result["transmit.edges.crosstalk_fall"][1][0] == pytest.approx(0.03)
    assert result["transmit.mux4_clock_ff.ck270"] == pytest.approx(13.0)
    assert not any("retimer" in key for key in result)
    assert not any(call[0] in ("boundaries", "retimer") for call in fake_decks)


def test_characterise_with_the_retimer_margins(tmp_path, fake_decks):
    result = transmit.characterise(tmp_path, extras=True)
    assert result["transmit.retimer_setup_margin_ps"] == pytest.approx(transmit.INSERTION_SETUP * 100 * 1e12)
    assert result["transmit.retimer_hold_margin_ps"] == pytest.approx(transmit.INSERTION_HOLD * 200 * 1e12)
    assert result["transmit.retimer_boundary_ps.flop_fall"] == pytest.approx(22.0)
    assert sorted(call[1] for call in fake_decks if call[0] == "retimer") == sorted(
        [transmit.INSERTION_SETUP, transmit.INSERTION_HOLD])


def test_steps_set_each_source_before_the_next_deck(tmp_path):
    steps = {step.name: step for step in transmit.steps(tmp_path, extras=True)}
    assert steps["transmit edges"].needs == {"resistance": "transmit impedance"}
    assert set(steps[transmit.EQUIVALENT_STEP].needs.values()) == {"transmit impedance", "transmit edges"}
    assert steps["transmit crosstalk"].needs["trial"] == transmit.EQUIVALENT_STEP
    assert steps["transmit retimer hold"].needs == {"boundaries": "transmit capture boundaries"}
    alone = [step.arguments["folder"] for step in steps.values() if not step.needs]
    assert len(alone) == len(set(alone))
    assert "transmit capture boundaries" not in {step.name for step in transmit.steps(tmp_path, extras=False)}


def test_a_failing_deck_fails_the_group(tmp_path, fake_decks, monkeypatch):
    def broken(folder, ohms, channel):
        raise MeasurementError("no rising crossing")

    monkeypatch.setattr(transmit, "driver_edges", broken)
    with pytest.raises(RuntimeError, match="transmit edges"):
        transmit.characterise(tmp_path, extras=False)
    assert not any(call[0] == "crosstalk" for call in fake_decks)
