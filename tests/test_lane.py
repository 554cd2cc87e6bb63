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
