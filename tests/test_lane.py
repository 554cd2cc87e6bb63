import numpy as np
import pytest

from kutqa import lane, measure, model, plant
from kutqa.prbs import reciprocal_prbs7
from test_sources import evaluate

CODES = {"dcc0": 24, "dcc90": 20, "skew0": 22, "skew90": 10, "inv": 0, "dqs0": 27, "dqs90": 27}
VDD, VREF = 1.8, 0.9
STEP_PS = 5.0
EDGE_PS = 20.0
SHIFT = 37
CURRENTS = {"clock": 2e-3, "divider_detector": 0.5e-3, "transmit": 1e-3, "strobe_transmit": 1.5e-3, "receive": 1e-3,
            "logic": 0.2e-3, "tie_high": -1e-6, "vref": 2e-6}


@pytest.fixture(scope="module")
def blocks():
    return plant.nominal_blocks()


def lane_of(stop=64e-9):
    return lane.Lane(lane.Codes(**CODES), lane.Stimulus(stop=stop))


def square(times_ps, rises_ps, high_ps):
    """A 0 to VDD clock with linear edges of EDGE_PS centred on each rise and fall."""
    wave = np.zeros(times_ps.size)
    for rise in rises_ps:
        up = np.clip((times_ps - rise + EDGE_PS / 2) / EDGE_PS, 0, 1)
        down = np.clip((times_ps - rise - high_ps + EDGE_PS / 2) / EDGE_PS, 0, 1)
        wave += up - down
    return VDD * wave


def held(times_ps, changes, values):
    """Levels that take values[i] from changes[i] on, with linear edges of EDGE_PS."""
    wave = np.zeros(times_ps.size)
    level = 0
    for change, value in zip(changes, values):
        wave += (value - level) * np.clip((times_ps - change + EDGE_PS / 2) / EDGE_PS, 0, 1)
        level = value
    return VDD * wave


def synthetic(blocks, the_lane, word_delay=lane.WORD_PERIODS_BEFORE, line=None, late_s90_ps=0.0):
    """Waveforms of a lane that behaves exactly as the model: its pad, clocks, strobes and rx words.

    The data launched in slot s is the bits sent from SHIFT on; line stands in for it when given. word_delay sets
    the periods between a period's decisions and the rxclk rise that hands them over, and late_s90_ps delays the
    dqs90 samplers' clocks.
    """
    stimulus = the_lane.stimulus
    period = stimulus.period * 1e12
    origin = lane.model_origin(the_lane, blocks) * 1e12
    clock, model_lane = model.build_lane(blocks, CODES, 2, 1, dict(lane.QUIET))
    count = int(stimulus.stop * 1e12 / STEP_PS) + 1
    times = STEP_PS * np.arange(count)
    slots = int((stimulus.stop * 1e12 - origin) / model_lane.unit) + 40
    sent = lane.sent_bits(stimulus)
    data = sent[(np.arange(slots) + SHIFT) % 127] if line is None else line[:slots]

    # pad and clocks in the model's time, which starts at the origin
    start = times[0] - origin
    waves = {"pad_rx_dq": model_lane.pad(data, start, count)}
    cycles = np.arange(-1, int(stimulus.stop * 1e12 / period) + 1)
    for phase in model.PHASES:
        waves[phase] = square(times, origin + clock["rise_ps"][phase] + period * cycles, clock["high_ps"][phase])
    periods = np.arange(0, cycles[-1])
    edges = model_lane.clock_edges((CODES["dqs0"], CODES["dqs90"]), periods)
    edges[:, [1, 3]] += late_s90_ps
    for sampler, name in enumerate(lane.SAMPLER_CLOCKS):
        waves[name] = square(times, origin + edges[:, sampler], period / 2)

    # decisions handed over two periods at a time, at the rise of s0 in every other period
    grid = start + STEP_PS * np.arange(count)
    decisions = model_lane.decide(grid, waves["pad_rx_dq"], edges, periods)
    raised = periods[word_delay::2]
    rxclk = origin + edges[raised, 0] + 150.0
    waves["rxclk"] = square(times, rxclk, period)
    for place in range(8):
        values = [decisions[period_raised - word_delay + place // 4, place % 4] for period_raised in raised]
        waves[f"rx_r{place}"] = held(times, rxclk - period, values)
    currents = {name: np.full(count, value) for name, value in CURRENTS.items()}
    return times * 1e-12, waves, currents, clock


def test_figures_of_a_lane_that_is_the_model(blocks):
    the_lane = lane_of()
    times, waves, currents, clock = synthetic(blocks, the_lane)
    result = lane.figures(the_lane, blocks, times, waves, currents, VDD, VREF)

    # every bit right at the lag that the model gives, which a free search of the received bits agrees with
    assert result["bit_errors"] == 0 and result["model_bit_errors"] == 0
    received, rx_edges = lane.received_bits(times, waves, VDD, lane.COMPARE_FROM, the_lane.stimulus.stop - 1e-9)
    assert result["bits_compared"] == 8 * rx_edges.size == received.size
    assert measure.align_bits(lane.sent_bits(the_lane.stimulus), received.ravel(), 127) == \
        (0, result["bits_compared"], result["alignment_lag"])

    # the same waveform gives the model's margin, and the clocks read as the model's clock state
    assert result["margin_ps"] == pytest.approx(result["model_margin_ps"], abs=0.5)
    assert result["margin_error_pct"] < 0.5
    assert abs(result["neighbour_timing_error_ps"]) < 0.5
    assert result["duty_error_pct"] == pytest.approx(clock["duty_error_pct"], abs=0.01)
    assert result["skew_error_ps"] == pytest.approx(clock["skew_error_ps"], abs=0.3)
    for name, value in clock["skews_ps"].items():
        assert result[f"skew_{name}_ps"] == pytest.approx(value, abs=0.3)

    # energy of constant currents over the words compared, the logic and the other sources outside the total
    total = sum(CURRENTS[name] for name in lane.SUPPLIES)
    assert result["energy_pj_per_bit"] == pytest.approx(VDD * total * 500.0, rel=1e-6)
    assert result["energy_logic_pj_per_bit"] == pytest.approx(VDD * CURRENTS["logic"] * 500.0, rel=1e-6)
    assert result["energy_vref_pj_per_bit"] == pytest.approx(VREF * CURRENTS["vref"] * 500.0, rel=1e-6)
    assert result["strobe_centre_error_ps"] < 20


@pytest.mark.parametrize("late_ps", [30.0, -30.0])
def test_strobe_centring_follows_a_late_or_early_strobe(blocks, late_ps):
    # moving the dqs90 sampler clocks moves every dqs90 margin by late_ps, and the figure with them
    the_lane = lane_of()
    times, waves, currents, _ = synthetic(blocks, the_lane)
    centred = lane.figures(the_lane, blocks, times, waves, currents, VDD, VREF)
    times, waves, currents, _ = synthetic(blocks, the_lane, late_s90_ps=late_ps)
    moved = lane.figures(the_lane, blocks, times, waves, currents, VDD, VREF)
    assert moved["bit_errors"] == 0
    assert moved["strobe_centre_dqs90_ps"] - centred["strobe_centre_dqs90_ps"] == pytest.approx(late_ps, abs=0.5)
    assert moved["strobe_centre_dqs0_ps"] == pytest.approx(centred["strobe_centre_dqs0_ps"], abs=0.5)
    assert moved["strobe_centre_error_ps"] == pytest.approx(
        max(abs(moved["strobe_centre_dqs0_ps"]), abs(moved["strobe_centre_dqs90_ps"])), abs=1e-9)


def test_words_a_period_late_are_errors(blocks):
    the_lane = lane_of()
    times, waves, currents, _ = synthetic(blocks, the_lane, word_delay=lane.WORD_PERIODS_BEFORE + 1)
    result = lane.figures(the_lane, blocks, times, waves, currents, VDD, VREF)
    assert result["bit_errors"] > result["bits_compared"] / 4


def test_a_lane_that_samples_a_neighbour_fails(blocks):
    the_lane = lane_of()
    neighbour = reciprocal_prbs7(400, model.NEIGHBOUR_SEEDS[0])
    times, waves, currents, _ = synthetic(blocks, the_lane, line=neighbour)
    with pytest.raises(measure.MeasurementError, match="does not carry"):
        lane.figures(the_lane, blocks, times, waves, currents, VDD, VREF)


def test_a_strobe_that_takes_the_next_bit_has_errors_and_a_negative_margin(blocks):
    the_lane = lane_of()
    times, waves, currents, _ = synthetic(blocks, the_lane, late_s90_ps=400.0)
    compared = lane.compare_bits(the_lane, blocks, times, waves, VDD, VREF)
    wrong = compared["received"] != compared["expected"]
    assert np.count_nonzero(wrong) > 0
    assert set(compared["samplers"][wrong]) <= {1, 3}
    with pytest.raises(measure.MeasurementError, match="no open eye"):
        lane.figures(the_lane, blocks, times, waves, currents, VDD, VREF)


def test_a_supply_current_of_the_wrong_sign_fails(blocks):
    the_lane = lane_of()
    times, waves, currents, _ = synthetic(blocks, the_lane)
    currents["receive"] = -currents["receive"]
    with pytest.raises(measure.MeasurementError, match="receive"):
        lane.figures(the_lane, blocks, times, waves, currents, VDD, VREF)


@pytest.mark.parametrize("missing", ["s90", "rx_r5", "ck270"])
def test_a_missing_waveform_fails(blocks, missing):
    the_lane = lane_of()
    times, waves, currents, _ = synthetic(blocks, the_lane)
    del waves[missing]
    with pytest.raises(measure.MeasurementError, match=missing):
        lane.figures(the_lane, blocks, times, waves, currents, VDD, VREF)


def test_neighbour_edges_fall_on_the_data_grid(blocks):
    the_lane = lane_of()
    points = lane.neighbour_points(the_lane, blocks, model.NEIGHBOUR_SEEDS[0])
    clock = lane.clock_residual(the_lane, blocks)
    origin = lane.CLOCK_START + 1e-12 * (plant.CLOCK_PATH_PS + CODES["skew0"] * plant.SKEW_STEP_PS)
    unit = the_lane.stimulus.unit_interval
    source = blocks["transmit.xtalk_source_delay_rise_ps"]
    ramp = blocks["transmit.xtalk_source_ramp_ps"] * 1e-12

    # the first edge is the first one of the pattern, its near-pad crossing at the data's launch
    pattern = model.Lane(model.read_link(blocks, 2), 2).neighbour_patterns[0]
    slot = int(np.argmax(pattern))
    launch = origin + slot * unit + 1e-12 * (clock["rise_ps"][model.PHASES[slot % 4]] - (slot % 4) * 500.0
                                             + blocks["transmit.launch_rise_ps"] - source)
    assert points[1] == (pytest.approx(launch - ramp / 2, abs=1e-15), 0)
    assert points[2] == (pytest.approx(launch + ramp / 2, abs=1e-15), 1)

    # the level after each slot's edge is the model's neighbour bit of that slot
    times = np.array([time for time, _ in points[2::2]])
    levels = np.array([level for _, level in points[2::2]])
    slots = np.round((times - ramp / 2 - origin) / unit).astype(int)
    assert np.array_equal(levels, pattern[slots % 127])
    assert np.all(np.diff([time for time, _ in points]) > 0)


def test_neighbour_source_crosses_half_way_at_each_edge(blocks):
    the_lane = lane_of()
    points = lane.neighbour_points(the_lane, blocks, model.NEIGHBOUR_SEEDS[1])
    centres = np.array([(start + end) / 2 for (start, _), (end, _) in zip(points[1::2], points[2::2])])
    rising = np.array([level for _, level in points[2::2]]) == 1
    times = np.arange(0.0, centres[-1] + 0.2e-9, 0.5e-12)
    wave = evaluate(lane.neighbour_expression(the_lane, blocks, model.NEIGHBOUR_SEEDS[1]), times)
    assert measure.crossings(times, wave, VDD / 2, +1) == pytest.approx(centres[rising], abs=0.1e-12)
    assert measure.crossings(times, wave, VDD / 2, -1) == pytest.approx(centres[~rising], abs=0.1e-12)


def test_neighbour_points_need_the_source_keys(blocks):
    broken = dict(blocks)
    del broken["transmit.xtalk_source_delay_fall_ps"]
    with pytest.raises(model.CharacterisationError, match="xtalk_source_delay_fall_ps"):
        lane.neighbour_points(lane_of(), broken, model.NEIGHBOUR_SEEDS[0])
    broken = dict(blocks)
    broken["clock.rise_delay_ps.ck0"] = broken["clock.rise_delay_ps.ck0"][::-1]
    with pytest.raises(model.CharacterisationError, match="rise_delay"):
        lane.neighbour_points(lane_of(), broken, model.NEIGHBOUR_SEEDS[0])


def test_deck_measures_every_source(blocks, tmp_path):
    text, probes, sources = lane.deck(lane_of(), tmp_path, blocks)
    assert sources == list(lane.SOURCES)
    for source in lane.SOURCES.values():
        assert f"{source}#branch" in text
    assert f"rneighbour_a neighbour_source_a pad_tx_a {blocks['transmit.xtalk_source_ohm']:.4g}" in text
    assert probes == lane.PROBES


# clock origin and strobe periods

PERIOD_PS = 2000.0
FIRST_RISE_PS = 1234.5


def clock_wave(rises_ps, high_ps=PERIOD_PS / 2, stop_ps=64000.0):
    """A clean square wave in s with linear edges of EDGE_PS, rising at each of rises_ps."""
    times_ps = STEP_PS * np.arange(int(stop_ps / STEP_PS) + 1)
    return times_ps * 1e-12, square(times_ps, rises_ps, high_ps)


def origin_of(rises_ps, guess_ps, start_ps=20000.0, stop_ps=60000.0):
    times, wave = clock_wave(rises_ps)
    return 1e12 * lane.clock_origin(times, wave, VDD, PERIOD_PS * 1e-12, guess_ps * 1e-12, start_ps * 1e-12,
                                    stop_ps * 1e-12)


RISES_PS = FIRST_RISE_PS + PERIOD_PS * np.arange(32)


@pytest.mark.parametrize("from_rise_ps", [0.0, 170.0, -170.0, 900.0, -900.0])
def test_clock_origin_is_the_ck0_rise_nearest_the_guess(from_rise_ps):
    # the guess lies near the rise of period 3, 7234.5 ps, whatever the window
    guess = FIRST_RISE_PS + 3 * PERIOD_PS + from_rise_ps
    assert origin_of(RISES_PS, guess) == pytest.approx(7234.5, abs=0.01)
    assert origin_of(RISES_PS, guess, start_ps=40000.0) == pytest.approx(7234.5, abs=0.01)
    assert origin_of(RISES_PS, guess + PERIOD_PS) == pytest.approx(9234.5, abs=0.01)


def test_clock_origin_takes_the_median_of_rises_within_an_eighth_of_a_period():
    # one rise in the window 200 ps late stays within an eighth of a period (250 ps) and leaves the median
    rises = RISES_PS.copy()
    rises[15] += 200.0
    assert origin_of(rises, 7234.5) == pytest.approx(7234.5, abs=0.01)


@pytest.mark.parametrize("case", ["one_rise_moved", "wrong_period", "one_rise", "no_rise", "window_empty"])
def test_clock_origin_rejects_rises_that_do_not_fit(case):
    rises, start, stop, message = RISES_PS.copy(), 20000.0, 60000.0, "one period"
    if case == "one_rise_moved":
        rises[15] += 260.0
    elif case == "wrong_period":
        rises = FIRST_RISE_PS + 1.5 * PERIOD_PS * np.arange(21)
    elif case == "one_rise":
        start, stop, message = 21000.0, 22500.0, "fewer than two"
    elif case == "no_rise":
        rises, message = [], "fewer than two"
    elif case == "window_empty":
        start, stop, message = 60000.0, 20000.0, "fewer than two"
    with pytest.raises(measure.MeasurementError, match=message):
        origin_of(rises, 7234.5, start, stop)


@pytest.mark.parametrize("case", ["unequal", "nan", "missing", "backwards"])
def test_clock_origin_and_strobe_periods_reject_garbled_waves(case):
    times, wave = clock_wave(RISES_PS)
    if case == "unequal":
        wave = wave[:-1]
    elif case == "nan":
        wave[4000] = np.nan
    elif case == "missing":
        wave = None
    elif case == "backwards":
        times = times[::-1].copy()
    with pytest.raises(measure.MeasurementError):
        lane.clock_origin(times, wave, VDD, 2e-9, 7.2345e-9, 20e-9, 60e-9)
    with pytest.raises(measure.MeasurementError):
        lane.strobe_periods(times, wave, VDD, 1.2345e-9, 0.65e-9, 2e-9, 20e-9, 60e-9)


EXPECTED_PS = 650.0


def periods_of(rises_ps, expected_ps=EXPECTED_PS, start_ps=20000.0, stop_ps=60000.0):
    times, wave = clock_wave(rises_ps)
    rises, periods = lane.strobe_periods(times, wave, VDD, FIRST_RISE_PS * 1e-12, expected_ps * 1e-12,
                                         PERIOD_PS * 1e-12, start_ps * 1e-12, stop_ps * 1e-12)
    return rises * 1e12, periods


@pytest.mark.parametrize("off_ps", [0.0, 40.0, -40.0, 490.0, -490.0])
def test_strobe_periods_number_each_rise_by_the_model_edge(off_ps):
    # a sampler clock rising off_ps from the model's edge of each period: origin + 650 ps + 2000 ps n
    rises = FIRST_RISE_PS + EXPECTED_PS + off_ps + PERIOD_PS * np.arange(-1, 31)
    found, periods = periods_of(rises)
    first = int(np.ceil((20000.0 - FIRST_RISE_PS - EXPECTED_PS - off_ps) / PERIOD_PS))
    assert found == pytest.approx(rises[(rises > 20000.0) & (rises < 60000.0)], abs=0.01)
    assert list(periods) == list(range(first, first + found.size))

    # the model's edge a period later numbers the same rises one period lower
    _, later = periods_of(rises, EXPECTED_PS + PERIOD_PS)
    assert list(later) == list(periods - 1)


@pytest.mark.parametrize("case, message", [("late", "rises 510 ps"), ("early", "rises -510 ps"),
                                           ("double_rate", "ps from the model's edge"),
                                           ("no_rise", "never rises"), ("window_empty", "never rises")])
def test_strobe_periods_reject_rises_off_the_model_edge_or_none(case, message):
    rises, start = FIRST_RISE_PS + EXPECTED_PS + PERIOD_PS * np.arange(-1, 31), 20000.0
    high = PERIOD_PS / 2
    if case == "late":
        rises[15] += 510.0
    elif case == "early":
        rises[15] -= 510.0
    elif case == "double_rate":
        rises, high = FIRST_RISE_PS + EXPECTED_PS + PERIOD_PS / 2 * np.arange(-1, 62), PERIOD_PS / 4
    elif case == "no_rise":
        rises = []
    elif case == "window_empty":
        start = 60000.0
    times, wave = clock_wave(rises, high)
    with pytest.raises(measure.MeasurementError, match=message):
        lane.strobe_periods(times, wave, VDD, FIRST_RISE_PS * 1e-12, EXPECTED_PS * 1e-12, PERIOD_PS * 1e-12,
                            start * 1e-12, 60000.0 * 1e-12)
