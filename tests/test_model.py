import numpy as np
import pytest

from kutqa import measure, model, plant
from kutqa.prbs import prbs7

QUIET = {"launch_jitter_ps": 0.0, "strobe_jitter_ps": 0.0, "noise_mv": 0.0}
TRAINED = {"dcc0": 25, "dcc90": 20, "skew0": 22, "skew90": 10}
IDEAL_CLOCK = {"ck0_high_error_ps": 0.0, "ck90_high_error_ps": 0.0, "skew_ps": 0.0}
MID = {"dcc0": 16, "dcc90": 16, "skew0": 16, "skew90": 16, "dqs0": 27, "dqs90": 27}


@pytest.fixture(scope="module")
def nominal():
    return plant.nominal_blocks()


def ramp_blocks(rise_delay=50.0, fall_delay=50.0, strobe_zero=150.0, fall_extra=0.0, aperture=10.0, dqs90_extra=0.0,
                apertures=None, offsets=None):
    """Ideal 100 ps ramps that cross vref (0.9 V) 50 ps after their delay, no crosstalk, strobe steps of 22 ps.

    The falling-edge samplers' tables are fall_extra later and both of dqs90's tables dqs90_extra later; apertures
    (rise, fall) and offsets in mV may be given per sampler.
    """
    blocks = plant.nominal_blocks()
    times = np.arange(201) * model.SAMPLE_PS

    def ramp(delay):
        return 1.8 * np.clip((times - delay) / 100.0, 0.0, 1.0)

    quiet = [0.0, 0.0, 0.0]
    strobe = strobe_zero + 22.0 * np.arange(64)
    blocks.update({"transmit.edges.rise": ramp(rise_delay).tolist(),
                   "transmit.edges.fall": (1.8 - ramp(fall_delay)).tolist(),
                   "transmit.edges.crosstalk_rise": [quiet, quiet], "transmit.edges.crosstalk_fall": [quiet, quiet]})
    for prefix in ("receive.", "receive.half."):
        for name, extra in (("dqs0", 0.0), ("dqs90", dqs90_extra)):
            blocks[f"{prefix}{name}.strobe_rise_ps"] = (strobe + extra).tolist()
            blocks[f"{prefix}{name}.strobe_fall_ps"] = (strobe + extra + fall_extra).tolist()
    for sampler in range(4):
        rise, fall = apertures[sampler] if apertures else (aperture, aperture)
        blocks[f"receive.sampler{sampler}.aperture_rise_ps"] = rise
        blocks[f"receive.sampler{sampler}.aperture_fall_ps"] = fall
        blocks[f"receive.sampler{sampler}.offset_mv"] = offsets[sampler] if offsets else 0.0
    return blocks


def with_offsets(blocks, offsets):
    changed = dict(blocks)
    for sampler, offset in enumerate(offsets):
        changed[f"receive.sampler{sampler}.offset_mv"] = offset
    return changed


def pulse(index, length=32):
    bits = np.zeros(length, dtype=int)
    bits[index] = 1
    return bits


# waveform

def test_superpose_shifts_a_step_between_samples():
    step = np.concatenate([np.zeros(4), np.linspace(0.0, 1.0, 11), np.ones(5)])
    wave = model.superpose(np.array([12.5]), np.array([True]), 0.0, 30, step, -step, 0.2)
    times = np.arange(30) * model.SAMPLE_PS
    expected = 0.2 + np.interp(times - 12.5, np.arange(step.size) * model.SAMPLE_PS, step, left=0.0)
    assert np.max(np.abs(wave - expected)) < 1e-12

    # a rise then a fall make a pulse that returns to the base
    wave = model.superpose(np.array([0.0, 100.0]), np.array([True, False]), 0.0, 60, step, -step, 0.2)
    assert wave[-1] == pytest.approx(0.2)
    assert wave.max() == pytest.approx(1.2)


def test_each_transition_uses_its_own_edge():
    lane = plant.LinkPlant(ramp_blocks(rise_delay=50.0, fall_delay=80.0), **QUIET).lane
    start = 0.0
    wave = lane.pad(pulse(9), start, 2000)
    grid = start + model.SAMPLE_PS * np.arange(2000)
    upward = measure.crossings(grid, wave, 0.9, +1)
    downward = measure.crossings(grid, wave, 0.9, -1)
    assert upward == pytest.approx([9 * 500 + 100])
    assert downward == pytest.approx([10 * 500 + 130])


def test_launch_follows_the_clock_residual():
    blocks = ramp_blocks()
    clock = plant.ClockPlant(blocks).residual(16, 16, 16, 16)
    lane = plant.LinkPlant(blocks, clock=clock, **QUIET).lane
    grid = model.SAMPLE_PS * np.arange(1000)

    # ck0 80 ps short: ck180 and so bit 2 launch 80 ps early; ck90 30 ps late moves bit 1
    assert measure.crossings(grid, lane.pad(pulse(2), 0.0, 1000), 0.9, +1) == pytest.approx([1000 - 80 + 100])
    assert measure.crossings(grid, lane.pad(pulse(1), 0.0, 1000), 0.9, +1) == pytest.approx([500 + 30 + 100])


def test_windowed_waveform_matches_the_whole(nominal):
    lane = plant.LinkPlant(nominal).lane
    bits = prbs7(600)
    whole = lane.pad(bits, 0.0, 60000)
    window = lane.pad(bits, 200000.0, 4000)
    assert np.max(np.abs(window - whole[40000:44000])) < 1e-9


def test_random_numbers_do_not_depend_on_the_window():
    normal = model.Normal(3, 1)
    every = model.Normal(3, 1)(np.arange(6000))
    assert normal(np.array([5000, 3, 2047])) == pytest.approx(every[[5000, 3, 2047]])
    assert not np.allclose(model.Normal(4, 1)(np.arange(10)), every[:10])
    assert np.std(every) == pytest.approx(1.0, abs=0.05)


# sampling

def test_sampler_clock_edges():
    blocks = ramp_blocks(fall_extra=7.0, dqs90_extra=13.0)
    clock = plant.ClockPlant(blocks, **IDEAL_CLOCK).residual(16, 16, 16, 16)
    lane = plant.LinkPlant(blocks, clock=clock, **QUIET).lane
    edges = lane.clock_edges((3, 5), np.arange(2, 4))

    # strobe pad crossing 100 ps after its phase, then 150 + 22 code (+ 7 on falling edges, + 13 on dqs90)
    period = 2000.0
    expected = np.array([[0.0 + 100 + 150 + 66, 500 + 100 + 163 + 110, 1000 + 100 + 157 + 66, 1500 + 100 + 170 + 110]])
    assert edges == pytest.approx(expected + period * np.array([[2], [3]]))


def test_half_rate_reads_its_own_strobe_tables():
    blocks = ramp_blocks()
    for name in ("dqs0", "dqs90"):
        for edge in ("rise", "fall"):
            key = f"receive.half.{name}.strobe_{edge}_ps"
            blocks[key] = (np.array(blocks[key]) + 40.0).tolist()
    delays = {}
    for rate in (2, 1):
        lane = plant.LinkPlant(blocks, rate, **QUIET).lane
        delays[rate] = lane.clock_edges((5, 5), np.arange(2, 3))[0, 0] - lane.strobe_crossings("dqs0", [2])[0][0]
    assert delays == pytest.approx({2: 150 + 110, 1: 150 + 110 + 40})


@pytest.mark.parametrize("code, expected", [(15, [0, 1, 0, 0, 0, 0, 0, 0]), (16, [1, 0, 0, 0, 0, 0, 0, 0])])
def test_word_of_an_isolated_pulse(code, expected):
    # bit 9 is high from 4600 to 5100 ps at the pad; sampler 1 of period 2 samples at 4600 + 145 + 22 code + 10 - 100,
    # 485 ps into the bit at code 15, and sampler 0 samples 7 ps into it at code 16
    link_plant = plant.LinkPlant(ramp_blocks(strobe_zero=145.0), **QUIET)
    assert link_plant.word(pulse(9), 1, code, code) == expected


@pytest.mark.parametrize("apertures, expected", [((10.0, 30.0), 0), ((30.0, 10.0), 1)])
def test_decision_uses_the_aperture_of_each_direction(apertures, expected):
    # bit 9 crosses up at 4600 and down at 5100 ps, and sampler 1 of period 2 rises at 5075 ps at code 15: with a
    # falling aperture of 30 ps the fall counts and the sampler takes a zero; with a rising aperture of 30 ps and a
    # falling one of 10 ps it takes the one
    blocks = ramp_blocks(strobe_zero=145.0, apertures=[apertures] * 4)
    assert plant.LinkPlant(blocks, **QUIET).word(pulse(9), 1, 15, 15)[1] == expected


def test_instants_take_the_offset_out_of_the_apertures():
    # ramps of 18 mV/ps: 90 mV moves the rising instant 5 ps later and the falling one 5 ps earlier
    lane = plant.LinkPlant(ramp_blocks(apertures=[(10.0, 20.0)] * 4, offsets=[90.0, 0.0, -36.0, 0.0]), **QUIET).lane
    rising, falling = lane.instants(np.zeros((1, 4)))
    assert rising[0] == pytest.approx([15.0, 10.0, 8.0, 10.0])
    assert falling[0] == pytest.approx([15.0, 20.0, 22.0, 20.0])


def test_word_matches_the_whole_run(nominal):
    link_plant = plant.LinkPlant(nominal)
    lane = link_plant.lane
    codes = model.centred_codes(nominal, 2)
    bits = prbs7(400)
    periods = np.arange(80)
    edges = lane.clock_edges((codes["dqs0"], codes["dqs90"]), periods)
    grid, wave = lane.window(bits, edges)
    whole = lane.decide(grid, wave, edges, periods)
    for index in (3, 17, 38):
        expected = whole[2 * index:2 * index + 2].ravel().tolist()
        assert link_plant.word(bits, index, codes["dqs0"], codes["dqs90"]) == expected


@pytest.mark.parametrize("slot, fall_extra, expected", [(9, 30.0, 204.0), (10, 30.0, 234.0), (10, -30.0, 174.0)])
def test_margin_of_an_isolated_pulse(slot, fall_extra, expected):
    # at code 2 each decision instant lies 150 + 44 + 10 ps after its own bit's leading crossing: slot 9 is sampler
    # 1's, slot 10 sampler 2's, whose falling-edge tables are fall_extra later
    link_plant = plant.LinkPlant(ramp_blocks(fall_extra=fall_extra), **QUIET)
    assert link_plant.margin_ps(pulse(slot), 2, 2) == pytest.approx(expected, abs=1e-6)


def test_margin_needs_bits_and_crossings(nominal):
    link_plant = plant.LinkPlant(nominal, **QUIET)
    with pytest.raises(ValueError, match="0 and 1"):
        link_plant.margin_ps([1, 0, 2], 10, 10)
    for bits in ([1, 0], np.zeros(32, dtype=int)):
        with pytest.raises(ValueError, match="both sides"):
            link_plant.margin_ps(bits, 10, 10)


# runs

@pytest.mark.parametrize("rate", [2, 1])
def test_prbs_run_is_error_free_on_nominal(nominal, rate):
    codes = {**TRAINED, **model.centred_codes(nominal, rate)}
    result = model.prbs_run(nominal, codes, rate)
    print(f"\n{rate} Gb/s: {result['bits']} bits, {result['bit_errors']} errors, margin {result['margin_ps']:.1f} ps, "
          f"{result['cpu_s']:.2f} CPU s")
    assert result["bit_errors"] == 0
    assert result["bits"] == 32767
    unit = 1000.0 / rate
    assert 0.3 * unit < result["margin_ps"] < 0.5 * unit


def test_prbs_run_finds_errors_at_the_crossing(nominal):
    # the sampling instant lands 10 ps before the bit boundary at code 15
    codes = {**TRAINED, "dqs0": 15, "dqs90": 15}
    result = model.prbs_run(nominal, codes, 2, bits=4096)
    assert result["bit_errors"] > 200
    assert result["margin_ps"] < 20


@pytest.mark.parametrize("sampler", [0, 3])
def test_sampler_offset_of_one_sampler(nominal, sampler):
    offsets = [0.0] * 4
    offsets[sampler] = 1000.0
    codes = {**TRAINED, **model.centred_codes(nominal, 2)}
    result = model.prbs_run(with_offsets(nominal, offsets), codes, 2, bits=4096)
    errors = result["errors_by_sampler"]
    assert errors[sampler] == pytest.approx(1024 * 64 / 127, rel=0.1)
    assert sum(errors) == errors[sampler]


def test_noise_sets_the_error_rate_at_a_known_threshold():
    # threshold 2 mV under the settled high level: a one fails when the noise exceeds 2 mV, one sigma at 2 mV rms
    blocks = ramp_blocks(offsets=[898.0] * 4)
    codes = {**TRAINED, **model.centred_codes(blocks, 2)}
    result = model.prbs_run(blocks, codes, 2, bits=32767, launch_jitter_ps=0.0, strobe_jitter_ps=0.0, noise_mv=2.0)
    ones = 32767 * 64 / 127
    assert result["bit_errors"] / ones == pytest.approx(0.1587, abs=0.012)


@pytest.mark.parametrize("codes, centre", [((4, 4), {"dqs0": -2.0, "dqs90": 28.0}),
                                           ((5, 3), {"dqs0": 20.0, "dqs90": 6.0})])
def test_strobe_centre_errors_of_known_instants(codes, centre):
    # each instant lies 150 + 22 code + 10 ps after its bit's leading crossing, 250 ps from the middle; dqs90 is
    # 30 ps later
    blocks = ramp_blocks(dqs90_extra=30.0)
    result = model.prbs_run(blocks, {**MID, "dqs0": codes[0], "dqs90": codes[1]}, 2, bits=1024, **IDEAL_CLOCK,
                            **QUIET)
    worst = max(abs(value) for value in centre.values())
    assert result["strobe_centre_errors_ps"] == pytest.approx(centre, abs=1e-6)
    assert result["strobe_centre_error_ps"] == pytest.approx(worst, abs=1e-6)
    assert result["margin_ps"] == pytest.approx(250 - worst, abs=1e-6)
    assert result["bit_errors"] == 0


def test_run_bits_compares_the_slots_given(nominal):
    codes = {**TRAINED, **model.centred_codes(nominal, 2)}
    data = prbs7(400)
    result = model.run_bits(nominal, codes, 2, data, 40, 200, **QUIET)
    assert result["bits"] == 200 and result["bit_errors"] == 0
    assert model.sampler_lags(nominal, codes, 2) == result["lags"]

    assert model.run_bits(nominal, codes, 2, data, 41, 199, **QUIET)["bits"] == 199
    with pytest.raises(ValueError, match="inside"):
        model.run_bits(nominal, codes, 2, data, 300, 200, **QUIET)
    with pytest.raises(ValueError, match="0 and 1"):
        model.run_bits(nominal, codes, 2, np.full(400, 2), 40, 200, **QUIET)


def test_prbs_run_rejects_bad_input(nominal):
    codes = {**TRAINED, "dqs0": 27, "dqs90": 27}
    with pytest.raises(ValueError, match="missing"):
        model.prbs_run(nominal, {**TRAINED, "dqs0": 27}, 2)
    with pytest.raises(ValueError, match="unknown"):
        model.prbs_run(nominal, {**codes, "dqs180": 3}, 2)
    with pytest.raises(TypeError):
        model.prbs_run(nominal, codes, 2, offsets={"sampler_mv": [0, 0, 0, 0]})
    with pytest.raises(ValueError, match="127"):
        model.prbs_run(nominal, codes, 2, bits=100)
    with pytest.raises(ValueError, match="rate"):
        model.prbs_run(nominal, codes, 4)
    with pytest.raises(ValueError, match="dcc0"):
        model.prbs_run(nominal, {**codes, "dcc0": 40}, 2)
    assert model.prbs_run(nominal, {**codes, "inv": 1}, 2, bits=1024)["bits"] == 1024
    broken = dict(nominal)
    del broken["receive.vref_v"]
    with pytest.raises(model.CharacterisationError, match="vref"):
        model.prbs_run(broken, codes, 2)


def test_search_shift_is_read_per_rate_ck0_first(nominal):
    blocks = {**nominal, "clock.search_shift_ps": [4.0, 5.5], "clock.half.search_shift_ps": [6.0, 3.0]}
    assert model.read_clock(blocks, 2).search_shift == {"ck0": 4.0, "ck90": 5.5}
    assert model.read_clock(blocks, 1).search_shift == {"ck0": 6.0, "ck90": 3.0}
    assert model.read_clock(nominal, 2).search_shift == {"ck0": 4.5, "ck90": 4.5}
    for value in ([4.0, -5.5], [4.0], None):
        with pytest.raises(model.CharacterisationError, match="search_shift_ps"):
            model.read_clock({**nominal, "clock.search_shift_ps": value}, 2)
    broken = dict(nominal)
    del broken["clock.half.search_shift_ps"]
    model.read_clock(broken, 2)
    with pytest.raises(model.CharacterisationError, match=r"clock\.half\.search_shift_ps"):
        model.read_clock(broken, 1)


def test_quadrature_state_reads_all_four_spacings():
    # ck180 and ck270 both 8 ps late, every high time half a period
    high = {phase: 1000.0 for phase in model.PHASES}
    state = model.quadrature_state(2000.0, high, {"ck0": 0.0, "ck90": 500.0, "ck180": 1008.0, "ck270": 1508.0})
    assert state["duty_pct"] == pytest.approx({phase: 0.0 for phase in model.PHASES})
    assert state["pair_duty_pct"] == pytest.approx({"ck0_ck180": 0.4, "ck90_ck270": 0.4})
    assert state["skews_ps"] == pytest.approx({"ck0_ck90": 0.0, "ck90_ck180": 8.0, "ck180_ck270": 0.0,
                                               "ck270_ck0": -8.0})
    assert state["duty_error_pct"] == pytest.approx(0.4)
    assert state["skew_error_ps"] == pytest.approx(8.0)


# eye

@pytest.mark.parametrize("fall_delay, width", [(50.0, 1.0), (80.0, 0.94), (20.0, 0.94)])
def test_eye_of_ideal_ramps(fall_delay, width, capsys):
    blocks = ramp_blocks(fall_delay=fall_delay)
    found = model.pad_eye(blocks, MID, 2, bits=512, **IDEAL_CLOCK, **QUIET)
    assert found == pytest.approx((width, 1.8), abs=1e-6)
    assert "width" in capsys.readouterr().out


@pytest.mark.parametrize("jitter, low, high", [(2.0, 0.962, 0.982), (4.0, 0.935, 0.962)])
def test_eye_width_shrinks_with_launch_jitter(jitter, low, high):
    blocks = ramp_blocks()
    width, _ = model.pad_eye(blocks, MID, 2, bits=4096, **IDEAL_CLOCK, launch_jitter_ps=jitter, strobe_jitter_ps=0.0,
                             noise_mv=0.0)
    assert low < width < high


def test_nominal_eye(nominal):
    width, height = model.pad_eye(nominal, {**TRAINED, "dqs0": 27, "dqs90": 27}, 2, bits=4096)
    assert 0.85 < width < 1.0
    assert 1.2 < height < 1.8


@pytest.mark.parametrize("rate", [2, 1])
def test_centred_codes_sit_mid_eye(rate):
    # dqs90's tables run 50 ps later than dqs0's, so its centred code is two or three steps lower
    blocks = ramp_blocks(dqs90_extra=50.0, apertures=[(20.0, 0.0)] * 4)
    codes = model.centred_codes(blocks, rate)
    unit = 1000.0 / rate
    for name, extra in (("dqs0", 0.0), ("dqs90", 50.0)):
        place = (150.0 + extra + 22.0 * codes[name] + 10.0) / unit
        assert abs(place % 1.0 - 0.5) <= 22.0 / 2 / unit
    assert codes["dqs0"] - codes["dqs90"] in (2, 3)


@pytest.mark.parametrize("rate, expected", [(2, [90 / 22, 590 / 22, 1090 / 22]), (1, [340 / 22, 1340 / 22])])
def test_eye_centres_of_ideal_ramps(rate, expected):
    # each sampler sits 150 + 22 c + 10 ps after its bit starts; dqs90's tables run 50 ps later
    centres = model.eye_centres(ramp_blocks(dqs90_extra=50.0), rate)
    assert centres["dqs0"] == pytest.approx(expected, abs=1e-6)
    assert centres["dqs90"] == pytest.approx([value - 50 / 22 for value in expected], abs=1e-6)


def test_eye_centres_take_the_mean_of_both_samplers():
    # the falling samplers' tables run 44 ps later, so the mean place moves by a code and the centres a code earlier
    assert model.eye_centres(ramp_blocks(fall_extra=44.0), 2)["dqs0"] == pytest.approx([90 / 22 - 1, 590 / 22 - 1,
                                                                                         1090 / 22 - 1], abs=1e-6)


@pytest.mark.parametrize("extra", [0.0, 130.0, 260.0, 390.0, 520.0, 650.0, 780.0, 910.0])
def test_half_rate_centres_lie_half_a_pitch_from_full_rate_ones(extra):
    # the 1 Gb/s eye centres lie at the 2 Gb/s ones plus half a pitch plus whole pitches, one 2 Gb/s unit interval a
    # pitch, while both rates read the same strobe tables
    blocks = ramp_blocks(strobe_zero=150.0 + extra)
    full, half = model.eye_centres(blocks, 2)["dqs0"], model.eye_centres(blocks, 1)["dqs0"]
    pitch = 500.0 / 22.0
    assert full[1] - full[0] == pytest.approx(pitch)
    for centre in half:
        turns = (centre - full[0] - pitch / 2) / pitch
        assert turns == pytest.approx(round(turns), abs=1e-6)


def test_eye_centres_need_tables_that_rise_with_the_code():
    blocks = ramp_blocks()
    table = list(blocks["receive.dqs0.strobe_rise_ps"])
    table[30] = table[28]
    blocks["receive.dqs0.strobe_rise_ps"] = table
    with pytest.raises(model.CharacterisationError, match="dqs0"):
        model.eye_centres(blocks, 2)
