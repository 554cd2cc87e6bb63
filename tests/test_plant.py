import copy
import math

import numpy as np
import pytest

from kutqa import model, plant

FULL_RATE_KEYS = tuple(
    [f"clock.high_ps.{phase}" for phase in model.PHASES]
    + ["clock.skew_ps", "clock.step_dcc_ps", "clock.step_skew_ps", "clock.duty_range_ps", "clock.skew_range_ps",
       "clock.search_shift_ps"]
    + ["detector.duty_offset_ps", "detector.skew_offset_ps"]
    + [f"receive.{strobe}.strobe_{edge}_ps" for strobe in model.STROBES for edge in ("rise", "fall")])
HALF_RATE_KEYS = tuple(key.replace(".", ".half.", 1) for key in FULL_RATE_KEYS)
SHARED_KEYS = tuple(
    ["detector.window_error_ps", "detector.gain_mv_per_ps.duty", "detector.gain_mv_per_ps.skew"]
    + ["transmit.edges.rise", "transmit.edges.fall", "transmit.edges.crosstalk_rise", "transmit.edges.crosstalk_fall"]
    + [f"receive.sampler{sampler}.{name}" for sampler in range(4)
       for name in ("aperture_rise_ps", "aperture_fall_ps", "offset_mv")]
    + ["receive.vref_v"])
LANE_KEYS = ("clock.rise_delay_ps.ck0", "transmit.launch_rise_ps", "transmit.launch_fall_ps",
             "transmit.xtalk_source_ohm", "transmit.xtalk_source_ramp_ps", "transmit.xtalk_source_delay_rise_ps",
             "transmit.xtalk_source_delay_fall_ps")
NOMINAL_ONLY_KEYS = ("clock.rise_delay_ps.ck90", "clock.half.rise_delay_ps.ck0", "clock.half.rise_delay_ps.ck90")
MODEL_KEYS = FULL_RATE_KEYS + HALF_RATE_KEYS + SHARED_KEYS

MID = {"dcc0": 16, "dcc90": 16, "skew0": 16, "skew90": 16}
DUTY0 = {"sel": 0, "inv": 0, "mode": 0, "swap": 0, "half": 0, "search": 0}


@pytest.fixture(scope="module")
def blocks():
    return plant.nominal_blocks()


def sar(decide, bits):
    """Plain successive approximation: keep each trial bit where the decision is 1."""
    code = 0
    for position in reversed(range(bits)):
        trial = code | (1 << position)
        if decide(trial):
            code = trial
    return code


def lines(difference):
    difference = max(-31, min(31, difference))
    line90 = (32 + difference) // 2
    return line90 - difference, line90


def correct(clock_plant, rate, search=1):
    """The correction sequence on a plant: divider phase, duty of ck0 and of ck90 with the search unit as given,
    skew searched twice. The codes applied (each duty loop's final code, plus one with the search unit), the two
    skew searches and the duty loops' final codes."""
    half = int(rate == 1)
    duty = {"inv": 0, "mode": 0, "swap": 0, "half": half, "search": search}
    clock_plant.reset_dividers()
    inv = 1 - clock_plant.decide(**MID, sel=2, **{**duty, "search": 0})
    dcc0 = sar(lambda code: clock_plant.decide(**{**MID, "dcc0": code}, sel=0, **duty), 5)
    dcc90 = sar(lambda code: clock_plant.decide(**{**MID, "dcc0": dcc0, "dcc90": code}, sel=1, **duty), 5)
    found = []
    for swap in (0, 1):
        def decide(trial):
            skew0, skew90 = lines(trial - 32)
            return swap ^ clock_plant.decide(dcc0=dcc0, dcc90=dcc90, skew0=skew0, skew90=skew90, sel=2, inv=inv,
                                             mode=1, swap=swap, half=half, search=search)
        found.append(sar(decide, 6) - 32)
    skew0, skew90 = lines(math.floor(sum(found) / 2 + 0.5))
    loops = {"dcc0": dcc0, "dcc90": dcc90}
    applied = {"dcc0": min(dcc0 + search, 31), "dcc90": min(dcc90 + search, 31), "skew0": skew0, "skew90": skew90}
    return applied, found, loops


# nominal characterisation

def test_nominal_blocks_hold_every_contract_key(blocks):
    assert sorted(blocks) == sorted(MODEL_KEYS + LANE_KEYS + NOMINAL_ONLY_KEYS)
    model.check_blocks(blocks)


def test_one_rate_serves_its_own_model(blocks):
    full = {key: value for key, value in blocks.items() if ".half." not in key}
    model.check_blocks(full, (2,))
    plant.ClockPlant(full, 2)
    plant.LinkPlant(full, 2)
    with pytest.raises(model.CharacterisationError, match="half"):
        model.check_blocks(full)
    with pytest.raises(model.CharacterisationError, match="half"):
        plant.LinkPlant(full, 1)
    for rates in ((), (3,), "2", (True,)):
        with pytest.raises(ValueError, match="rates"):
            model.check_blocks(blocks, rates)


def test_nominal_clock_tables(blocks):
    assert blocks["clock.high_ps.ck0"][16] == pytest.approx(1000 - 80)
    assert blocks["clock.high_ps.ck0"][17] - blocks["clock.high_ps.ck0"][16] == pytest.approx(9.0)
    assert blocks["clock.high_ps.ck270"][16] == pytest.approx(1000 + 40)
    assert blocks["clock.half.high_ps.ck90"][16] == pytest.approx(2000 - 40)
    assert blocks["clock.skew_ps"][31] == pytest.approx(30.0)
    assert blocks["clock.skew_ps"][32] - blocks["clock.skew_ps"][31] == pytest.approx(2.6)
    assert blocks["clock.duty_range_ps"] == pytest.approx(135.0)
    assert blocks["clock.skew_range_ps"] == pytest.approx(80.6)
    assert blocks["receive.dqs90.strobe_rise_ps"][63] - blocks["receive.dqs90.strobe_rise_ps"][0] == pytest.approx(63 * 22)
    assert blocks["clock.rise_delay_ps.ck0"][20] - blocks["clock.rise_delay_ps.ck0"][0] == pytest.approx(20 * 2.6)


def test_line_response_of_a_lumped_load_is_one_pole(monkeypatch):
    # a line of negligible resistance and no neighbours is one pole of 100 ohm into 0.8 + 0.3 pF
    monkeypatch.setattr(plant, "LINE_OHMS", 1e-6)
    monkeypatch.setattr(plant, "NEIGHBOUR_FARADS", 0.0)
    rise, crosstalk, near = plant.line_responses(segments=4)
    tau = 100.0 * 1.1e-12 * 1e12
    ramp = plant.DRIVER_RAMP_PS
    times = np.arange(rise.size) * model.SAMPLE_PS - plant.DRIVER_DELAY_PS
    during = np.clip(times, 0, ramp)
    expected = plant.VDD / ramp * (during - tau * (np.exp(-np.clip(times - during, 0, None) / tau)
                                                   - np.exp(-np.clip(times, 0, None) / tau)))
    assert np.max(np.abs(rise - expected)) < 1e-4
    assert np.max(np.abs(near - expected)) < 1e-4
    assert np.max(np.abs(crosstalk)) < 1e-9


def test_nominal_edge_meets_its_elmore_delay(blocks):
    # 50 % delay of the distributed line near 0.69 of its Elmore delay, after the driver delay and half the ramp
    elmore = 100 * (0.8e-12 + 2 * 150e-15) + 20 * (0.4e-12 + 150e-15)
    expected = plant.DRIVER_DELAY_PS + plant.DRIVER_RAMP_PS / 2 + 0.69 * elmore * 1e12
    rise = np.array(blocks["transmit.edges.rise"])
    far = model.crossing_time(rise - rise[0], rise[0], plant.VDD / 2)
    assert far == pytest.approx(expected, abs=8.0)
    assert rise[-1] == pytest.approx(plant.VDD, abs=1e-6)
    assert np.allclose(np.array(blocks["transmit.edges.fall"]), plant.VDD - rise)

    # the near pad sees the driver through its own pad and the line's first segments only
    assert plant.DRIVER_DELAY_PS + plant.DRIVER_RAMP_PS / 2 < blocks["transmit.launch_rise_ps"] < far
    assert blocks["transmit.xtalk_source_delay_rise_ps"] == pytest.approx(
        blocks["transmit.launch_rise_ps"] - plant.DRIVER_DELAY_PS - plant.DRIVER_RAMP_PS / 2)


# characterisation errors

@pytest.mark.parametrize("key", MODEL_KEYS)
def test_missing_key_raises_at_the_rates_that_read_it(blocks, key):
    broken = dict(blocks)
    del broken[key]
    rates = (1,) if key in HALF_RATE_KEYS else (2,) if key in FULL_RATE_KEYS else (2, 1)
    for rate in rates:
        with pytest.raises(model.CharacterisationError, match=key.replace(".", r"\.")):
            plant.ClockPlant(broken, rate)
        with pytest.raises(model.CharacterisationError, match=key.replace(".", r"\.")):
            plant.LinkPlant(broken, rate)
    for rate in {2, 1} - set(rates):
        plant.LinkPlant(broken, rate)


@pytest.mark.parametrize("key, value", [
    ("clock.high_ps.ck0", "920"),
    ("clock.high_ps.ck0", [920.0] * 31),
    ("clock.high_ps.ck90", [float("nan")] * 32),
    ("clock.skew_ps", [True] * 63),
    ("clock.half.skew_ps", list(range(62, -1, -1))),
    ("clock.high_ps.ck180", list(np.linspace(900, 1100, 32))),
    ("clock.high_ps.ck0", list(np.linspace(-100, 100, 32))),
    ("clock.search_shift_ps", [4.5]),
    ("clock.search_shift_ps", [4.5, 4.5, 4.5]),
    ("clock.search_shift_ps", [4.5, -4.5]),
    ("clock.search_shift_ps", [0.0, 4.5]),
    ("clock.half.search_shift_ps", "4.5"),
    ("clock.half.search_shift_ps", [4.5, float("nan")]),
    ("detector.duty_offset_ps", "0"),
    ("detector.skew_offset_ps", float("inf")),
    ("detector.gain_mv_per_ps.duty", 0.0),
    ("receive.dqs90.strobe_rise_ps", list(range(63, -1, -1))),
    ("receive.half.dqs0.strobe_fall_ps", [100.0] * 63 + [90.0]),
    ("receive.dqs0.strobe_fall_ps", list(range(-1, 63))),
    ("receive.sampler2.aperture_fall_ps", None),
    ("receive.sampler3.aperture_rise_ps", "40"),
    ("receive.sampler1.offset_mv", float("nan")),
    ("receive.vref_v", 2.5),
    ("transmit.edges.crosstalk_rise", [[0.0, 0.01, 0.0]]),
    ("transmit.edges.crosstalk_fall", [[0.0, -0.01, -0.05], [0.0, -0.01, 0.0]]),
])
def test_garbled_key_raises(blocks, key, value):
    broken = dict(blocks)
    broken[key] = value
    with pytest.raises(model.CharacterisationError):
        model.check_blocks(broken)


def test_swapped_edges_raise(blocks):
    broken = dict(blocks)
    broken["transmit.edges.rise"] = blocks["transmit.edges.fall"]
    broken["transmit.edges.fall"] = blocks["transmit.edges.rise"]
    with pytest.raises(model.CharacterisationError, match="transmit.edges"):
        plant.LinkPlant(broken)


def test_unsettled_edge_raises(blocks):
    broken = dict(blocks)
    broken["transmit.edges.rise"] = blocks["transmit.edges.rise"][:50]
    with pytest.raises(model.CharacterisationError, match="settle"):
        plant.LinkPlant(broken)


def test_nested_keys_are_read_and_a_key_given_twice_raises(blocks):
    nested = {key: value for key, value in blocks.items() if not key.startswith("receive.")}
    nested["receive"] = {key.split(".", 1)[1]: value for key, value in blocks.items() if key.startswith("receive.")}
    model.check_blocks(nested)
    twice = dict(nested)
    twice["receive.sampler0.aperture_rise_ps"] = 10.0
    with pytest.raises(model.CharacterisationError, match="more than once"):
        model.check_blocks(twice)
    with pytest.raises(model.CharacterisationError):
        model.check_blocks([blocks])


# clock plant

def test_residual_at_mid_codes(blocks):
    state = plant.ClockPlant(blocks).residual(**MID)
    assert state["duty_pct"] == pytest.approx({"ck0": -4.0, "ck90": -2.0, "ck180": 4.0, "ck270": 2.0})
    assert state["skew_0_90_ps"] == pytest.approx(30.0)

    # ck180 rises at ck0's fall (920 ps) and ck270 at ck90's (530 + 960 ps)
    assert state["rise_ps"] == pytest.approx({"ck0": 0.0, "ck90": 530.0, "ck180": 920.0, "ck270": 1490.0})
    assert state["skews_ps"] == pytest.approx({"ck0_ck90": 30.0, "ck90_ck180": 920 - 530 - 500,
                                               "ck180_ck270": 1490 - 920 - 500, "ck270_ck0": 2000 - 1490 - 500})
    assert state["pair_duty_pct"] == pytest.approx({"ck0_ck180": -4.0, "ck90_ck270": -2.0})
    assert state["skew_error_ps"] == pytest.approx(110.0)
    assert state["duty_error_pct"] == pytest.approx(4.0)


def test_residual_interpolates_and_follows_input_distortion(blocks):
    clock_plant = plant.ClockPlant(blocks, ck0_high_error_ps=100.0, ck90_high_error_ps=-40.0, skew_ps=-60.0)
    state = clock_plant.residual(16.5, 16, 16, 16)
    assert state["high_ps"]["ck0"] == pytest.approx(1100 + 4.5)
    assert state["high_ps"]["ck180"] == pytest.approx(900 - 4.5)
    assert state["skew_0_90_ps"] == pytest.approx(-60.0)
    assert clock_plant.residual(16, 16, 10, 22)["skew_0_90_ps"] == pytest.approx(-60 + 12 * 2.6)


@pytest.mark.parametrize("ck0_error, ck90_error, worst", [(-60.0, 20.0, 3.0), (20.0, -60.0, 3.0)])
def test_worst_duty_either_order(blocks, ck0_error, ck90_error, worst):
    state = plant.ClockPlant(blocks, ck0_high_error_ps=ck0_error, ck90_high_error_ps=ck90_error).residual(**MID)
    assert state["duty_error_pct"] == pytest.approx(worst)


@pytest.mark.parametrize("codes, skews", [
    ({"dcc0": 20, "dcc90": 16}, {"ck0_ck90": -10.4, "ck90_ck180": 46.4, "ck180_ck270": -46.4, "ck270_ck0": 10.4}),
    ({"dcc0": 16, "dcc90": 24}, {"ck0_ck90": -10.4, "ck90_ck180": 10.4, "ck180_ck270": 61.6, "ck270_ck0": -61.6})])
def test_worst_skew_either_order(blocks, codes, skews):
    clock_plant = plant.ClockPlant(blocks, ck0_high_error_ps=0.0, ck90_high_error_ps=0.0, skew_ps=0.0)
    flat = clock_plant.residual(**MID)
    assert flat["skews_ps"] == pytest.approx({name: 0.0 for name in skews})

    # a long ck0 moves ck180 later, and a long ck90 ck270; skew0 four steps above skew90 moves ck90 10.4 ps early
    state = clock_plant.residual(**{**MID, "skew0": 20, "skew90": 16, **codes})
    assert state["skews_ps"] == pytest.approx(skews)
    assert state["skew_error_ps"] == pytest.approx(max(abs(value) for value in skews.values()))
    assert abs(state["skew_ps"]) == pytest.approx(state["skew_error_ps"])


def test_duty_decision_and_swap(blocks):
    clock_plant = plant.ClockPlant(blocks)

    # ck0 is 80 ps short at code 16: 992 ps at 24 (lengthen, q = 1), 1001 ps at 25 (shorten, q = 0)
    assert clock_plant.decide(**{**MID, "dcc0": 24}, **DUTY0) == 1
    assert clock_plant.decide(**{**MID, "dcc0": 25}, **DUTY0) == 0
    assert clock_plant.decide(**{**MID, "dcc0": 24}, **{**DUTY0, "swap": 1}) == 0
    assert clock_plant.decide(**{**MID, "dcc0": 25}, **{**DUTY0, "swap": 1}) == 1

    # ck90 is 40 ps short: 996 ps at 20, 1005 ps at 21
    assert clock_plant.decide(**{**MID, "dcc90": 20}, **{**DUTY0, "sel": 1}) == 1
    assert clock_plant.decide(**{**MID, "dcc90": 21}, **{**DUTY0, "sel": 1}) == 0


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_detector_offset_moves_the_duty_threshold(blocks, offset):
    shifted = dict(blocks)
    shifted["detector.duty_offset_ps"] = offset
    clock_plant = plant.ClockPlant(blocks, ck0_high_error_ps=-74.0)

    # ck0 74 ps short at the input is 2 ps short at code 24: q = 1 below the offset, with swap above minus the offset
    assert clock_plant.decide(**{**MID, "dcc0": 24}, **DUTY0) == 1
    clock_plant = plant.ClockPlant(shifted, ck0_high_error_ps=-74.0)
    assert clock_plant.decide(**{**MID, "dcc0": 24}, **DUTY0) == int(-2.0 < offset)
    assert clock_plant.decide(**{**MID, "dcc0": 24}, **{**DUTY0, "swap": 1}) == int(-2.0 > -offset)


def test_skew_decision_and_divider_phase(blocks):
    clock_plant = plant.ClockPlant(blocks)
    skew = {"sel": 2, "inv": 0, "mode": 1, "swap": 0, "half": 0, "search": 0}

    # d = -12 leaves s = -1.2 ps (ck90 early, q = 1); d = -11 leaves +1.4 ps
    early, late = dict(MID, skew0=22, skew90=10), dict(MID, skew0=22, skew90=11)
    clock_plant.divider_phase = 0
    assert clock_plant.decide(**early, **skew) == 1
    assert clock_plant.decide(**late, **skew) == 0
    assert clock_plant.decide(**early, **{**skew, "swap": 1}) == 0
    assert clock_plant.decide(**late, **{**skew, "swap": 1}) == 1

    # dividers in opposite phase: the XOR is high 3T/4 - s, and only inv restores the decision
    clock_plant.divider_phase = 1
    assert clock_plant.decide(**early, **skew) == 0
    assert clock_plant.decide(**late, **skew) == 0
    assert clock_plant.decide(**early, **{**skew, "inv": 1}) == 1
    assert clock_plant.decide(**late, **{**skew, "inv": 1}) == 0

    # the search unit moves falling edges only
    assert clock_plant.decide(**early, **{**skew, "inv": 1, "search": 1}) == 1
    assert clock_plant.decide(**late, **{**skew, "inv": 1, "search": 1}) == 0

    # phase check: XOR duty above one half gives q = 0 unless inv
    check = {"sel": 3, "mode": 0, "swap": 0, "half": 0, "search": 0}
    assert clock_plant.decide(**MID, inv=0, **check) == 0
    assert clock_plant.decide(**MID, inv=1, **check) == 1
    clock_plant.divider_phase = 0
    assert clock_plant.decide(**MID, inv=0, **check) == 1
    assert clock_plant.decide(**MID, inv=1, **check) == 0


def test_divider_phase_is_seeded(blocks):
    def draws(seed):
        clock_plant = plant.ClockPlant(blocks, seed=seed)
        phases = []
        for _ in range(16):
            clock_plant.reset_dividers()
            phases.append(clock_plant.divider_phase)
        return phases

    assert draws(5) == draws(5)
    assert set(draws(5)) == {0, 1}


def test_bad_controls_raise(blocks):
    clock_plant = plant.ClockPlant(blocks)
    with pytest.raises(ValueError, match="half"):
        clock_plant.decide(**MID, **{**DUTY0, "half": 1})
    with pytest.raises(ValueError, match="half"):
        plant.ClockPlant(blocks, rate=1).decide(**MID, **DUTY0)
    for name, value in (("dcc0", 32), ("dcc90", -1), ("skew0", 31.5), ("skew90", "16"), ("dcc0", True)):
        with pytest.raises(ValueError, match=name):
            clock_plant.decide(**{**MID, name: value}, **DUTY0)
    for name, value in (("sel", 4), ("inv", 2), ("mode", -1), ("swap", 0.5), ("search", 2), ("search", True)):
        with pytest.raises(ValueError, match=name):
            clock_plant.decide(**MID, **{**DUTY0, name: value})
    with pytest.raises(TypeError, match="search"):
        clock_plant.decide(**MID, **{name: value for name, value in DUTY0.items() if name != "search"})
    with pytest.raises(ValueError, match="rate"):
        plant.ClockPlant(blocks, rate=4)
    with pytest.raises(ValueError, match="unknown offsets"):
        plant.ClockPlant(blocks, offsets={"comparator_mv": 1.0})


@pytest.mark.parametrize("rate", [2, 1])
@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_correction_converges(blocks, rate, seed):
    clock_plant = plant.ClockPlant(blocks, rate=rate, seed=seed)
    codes, found, loops = correct(clock_plant, rate)

    # ck0 at 920 + 9 (c - 16) ps: 996.5 ps with the unit at 24, 1005.5 at 25, so 25 (1001 ps) is applied; ck90 at
    # 960 + 9 (c - 16): 991.5 at 19, 1000.5 at 20, so 20 (996 ps)
    assert loops == {"dcc0": 24, "dcc90": 19}
    assert codes == {"dcc0": 25, "dcc90": 20, "skew0": 22, "skew90": 10}
    assert found == [-12, -12]
    state = clock_plant.residual(**codes)
    assert state["high_ps"]["ck0"] - state["period_ps"] / 2 == pytest.approx(1.0)
    assert state["duty_error_pct"] < 1.5 and state["skew_error_ps"] < 10


def test_far_case_converges(blocks):
    clock_plant = plant.ClockPlant(blocks, ck0_high_error_ps=100.0, skew_ps=-60.0)
    codes, _, loops = correct(clock_plant, 2)
    state = clock_plant.residual(**codes)
    assert loops["dcc0"] == 4 and codes["dcc0"] == 5
    assert state["high_ps"]["ck0"] == pytest.approx(1001.0)
    assert state["duty_error_pct"] < 1.5 and state["skew_error_ps"] < 10


def test_low_input_duty_ends_on_the_rail_pointing_out(blocks):
    # a 35 % input duty is 300 ps short, beyond the 135 ps of lengthening and the half step of the search unit
    clock_plant = plant.ClockPlant(blocks, ck0_high_error_ps=-300.0)
    _, _, loops = correct(clock_plant, 2)
    assert loops["dcc0"] == 31
    assert clock_plant.decide(**{**MID, "dcc0": 31}, **{**DUTY0, "search": 1}) == 1


@pytest.mark.parametrize("offset", [0.0, 2.5, -2.5])
def test_search_unit_leaves_the_duty_within_half_a_step(blocks, offset):
    # input errors across the whole reach, the loops deciding with and without the search unit
    shifted = {**blocks, "detector.duty_offset_ps": offset}
    worst, worst_without = [], []
    for error in np.arange(-120.0, 121.0, 1.0):
        clock_plant = plant.ClockPlant(shifted, ck0_high_error_ps=error, ck90_high_error_ps=-error)
        codes, _, _ = correct(clock_plant, 2)
        high = clock_plant.residual(**codes)["high_ps"]
        worst += [high["ck0"] - 1000.0, high["ck90"] - 1000.0]
        codes, _, _ = correct(clock_plant, 2, search=0)
        high = clock_plant.residual(**codes)["high_ps"]
        worst_without += [high["ck0"] - 1000.0, high["ck90"] - 1000.0]

    # the unit's half step puts the residue in offset - 4.5 to offset + 4.5 ps, a whole step from offset - 9 to offset
    assert min(worst) == pytest.approx(offset - 4.5, abs=0.6) and max(worst) == pytest.approx(offset + 4.5, abs=1.1)
    assert max(abs(value) for value in worst) <= 4.5 + abs(offset)
    assert min(worst_without) == pytest.approx(offset - 9.0, abs=1.1)
    assert max(worst_without) == pytest.approx(offset, abs=1.1)


def test_search_shift_lengthens_each_high_time_by_its_own_entry(blocks):
    # ck0 and ck90 each 3 ps short at code 16; ck0's unit adds 2 ps (still short), ck90's 6 ps (long)
    unequal = {**blocks, "clock.search_shift_ps": [2.0, 6.0]}
    clock_plant = plant.ClockPlant(unequal, ck0_high_error_ps=-3.0, ck90_high_error_ps=-3.0)
    assert clock_plant.decide(**MID, **DUTY0) == 1
    assert clock_plant.decide(**MID, **{**DUTY0, "search": 1}) == 1
    assert clock_plant.decide(**MID, **{**DUTY0, "sel": 1}) == 1
    assert clock_plant.decide(**MID, **{**DUTY0, "sel": 1, "search": 1}) == 0

    # the entries the other way round
    swapped = {**blocks, "clock.search_shift_ps": [6.0, 2.0]}
    clock_plant = plant.ClockPlant(swapped, ck0_high_error_ps=-3.0, ck90_high_error_ps=-3.0)
    assert clock_plant.decide(**MID, **{**DUTY0, "search": 1}) == 0
    assert clock_plant.decide(**MID, **{**DUTY0, "sel": 1, "search": 1}) == 1


@pytest.mark.parametrize("rate, moved", [(1, True), (2, False)])
def test_half_rate_reads_its_own_search_shift(blocks, rate, moved):
    # ck0 3 ps short: the 1 Gb/s unit's 4 ps makes it long, the 2 Gb/s unit's 2 ps does not
    shifted = {**blocks, "clock.search_shift_ps": [2.0, 2.0], "clock.half.search_shift_ps": [4.0, 4.0]}
    clock_plant = plant.ClockPlant(shifted, rate=rate, ck0_high_error_ps=-3.0)
    assert clock_plant.decide(**MID, **{**DUTY0, "half": int(rate == 1), "search": 1}) == int(not moved)


@pytest.mark.parametrize("offset", [4.0, -4.0])
def test_exchanged_sides_cancel_the_skew_offset(blocks, offset):
    shifted = dict(blocks)
    shifted["detector.skew_offset_ps"] = offset
    clock_plant = plant.ClockPlant(shifted, seed=2)
    codes, found, _ = correct(clock_plant, 2)
    assert found[0] != found[1]
    single = plant.ClockPlant(blocks).residual(dcc0=codes["dcc0"], dcc90=codes["dcc90"], skew0=lines(found[0])[0],
                                               skew90=lines(found[0])[1])
    assert abs(clock_plant.residual(**codes)["skew_0_90_ps"]) < abs(single["skew_0_90_ps"])
    assert abs(clock_plant.residual(**codes)["skew_0_90_ps"]) <= 2.6


def test_mismatch_offsets_stand_in_for_the_nominal(blocks):
    shifted = plant.ClockPlant(blocks, ck0_high_error_ps=-74.0, offsets={"duty_offset_ps": -3.0})
    assert shifted.decide(**{**MID, "dcc0": 24}, **DUTY0) == 0
    with pytest.raises(ValueError, match="duty_offset_ps"):
        plant.ClockPlant(blocks, offsets={"duty_offset_ps": "high"})


# link plant

def test_link_plant_takes_the_clock_residual(blocks):
    clock_plant = plant.ClockPlant(blocks)
    link_plant = plant.LinkPlant(blocks, clock=clock_plant.residual(**MID))
    assert link_plant.lane.offsets == pytest.approx([0.0, 30.0, -80.0, -10.0])
    with pytest.raises(ValueError, match="period"):
        plant.LinkPlant(blocks, rate=1, clock=clock_plant.residual(**MID))
    broken = copy.deepcopy(clock_plant.residual(**MID))
    del broken["rise_ps"]["ck270"]
    with pytest.raises(ValueError, match="ck270"):
        plant.LinkPlant(blocks, clock=broken)


def test_word_returns_prbs_with_trained_codes(blocks):
    from kutqa.prbs import prbs7

    codes = model.centred_codes(blocks, 2)
    link_plant = plant.LinkPlant(blocks)
    sent = prbs7(200)
    received = np.array([link_plant.word(sent, index, codes["dqs0"], codes["dqs90"]) for index in range(20)]).ravel()
    lags = [lag for lag in range(8) if np.array_equal(received[8:], sent[8 + lag:160 + lag])]
    assert len(lags) == 1
    with pytest.raises(ValueError, match="bits sent"):
        link_plant.word(sent[:40], 19, codes["dqs0"], codes["dqs90"])
    with pytest.raises(ValueError, match="tx_bits"):
        link_plant.word([0, 1, 2], 0, codes["dqs0"], codes["dqs90"])
    with pytest.raises(ValueError, match="dqs90"):
        link_plant.word(sent, 0, codes["dqs0"], 64)


@pytest.mark.parametrize("rate", [2, 1])
def test_word_equals_the_model_lane(blocks, rate):
    from kutqa.prbs import prbs7

    clock = plant.ClockPlant(blocks, rate).residual(dcc0=25, dcc90=20, skew0=22, skew90=10)
    link_plant = plant.LinkPlant(blocks, rate, clock)
    lane = model.Lane(model.read_link(blocks, rate), rate, clock)
    sent = np.array(prbs7(8 * 180))
    for index in range(0, 150, 7):
        codes = ((index * 7) % 64, (index * 11) % 64)
        periods = np.arange(2 * index, 2 * index + 2)
        edges = lane.clock_edges(codes, periods)
        grid, wave = lane.window(sent, edges)
        expected = [int(value) for value in lane.decide(grid, wave, edges, periods).ravel()]
        assert link_plant.word(sent, index, *codes) == expected


def test_pad_at_grid_points_equals_the_model_pad(blocks):
    from kutqa.prbs import prbs7

    link_plant = plant.LinkPlant(blocks)
    sent = prbs7(400)
    grid = np.arange(20000, 60000, model.SAMPLE_PS)
    assert link_plant.lane.pad_at(sent, grid) == pytest.approx(link_plant.lane.pad(sent, 20000.0, grid.size),
                                                               abs=1e-9)
    picked = link_plant.lane.grid_around([20002.0, 59001.0])
    assert picked.tolist() == [20000.0, 20005.0, 59000.0, 59005.0]
    assert link_plant.lane.pad_at(sent, picked) == pytest.approx(
        link_plant.lane.pad(sent, 20000.0, grid.size)[[0, 1, 7800, 7801]], abs=1e-9)


def test_kept_launches_and_crossings_equal_the_model(blocks):
    clock = plant.ClockPlant(blocks).residual(**MID)
    link_plant = plant.LinkPlant(blocks, clock=clock)
    lane = model.Lane(model.read_link(blocks, 2), 2, clock)
    slots = np.arange(plant.LAUNCH_SLOTS - 50, plant.LAUNCH_SLOTS + 50)
    assert np.array_equal(link_plant.lane.launch(slots, "data"), lane.launch(slots, "data"))
    assert not np.array_equal(link_plant.lane.launch(slots, "neighbour0"), lane.launch(slots, "data"))

    # across a block of kept crossings; the grids differ, so the crossings agree within a small part of a sample
    periods = np.arange(plant.CROSSING_PERIODS - 5, plant.CROSSING_PERIODS + 5)
    for strobe in model.STROBES:
        kept, direct = link_plant.lane.strobe_crossings(strobe, periods), lane.strobe_crossings(strobe, periods)
        for edge in range(2):
            assert kept[edge] == pytest.approx(direct[edge], abs=0.1)
            assert np.diff(kept[edge]) == pytest.approx(np.full(9, model.period_ps(2)), abs=10.0)


def test_kept_launches_and_crossings_reject_bad_indices(blocks):
    link_plant = plant.LinkPlant(blocks)
    with pytest.raises(ValueError, match="negative"):
        link_plant.lane.launch([-1, 0], "data")
    with pytest.raises(ValueError, match="one after another"):
        link_plant.lane.strobe_crossings("dqs0", [3, 5])
    with pytest.raises(ValueError, match="one after another"):
        link_plant.lane.strobe_crossings("dqs0", [-1, 0])


@pytest.mark.parametrize("rate, moved", [(1, True), (2, False)])
def test_half_rate_reads_its_own_detector_offset(blocks, rate, moved):
    shifted = dict(blocks)
    shifted["detector.half.duty_offset_ps"] = 3.0
    clock_plant = plant.ClockPlant(shifted, rate=rate, ck0_high_error_ps=-79.0)

    # ck0 is 2 ps long at code 25 (79 ps short at the input), under the 3 ps offset only at 1 Gb/s
    assert clock_plant.decide(**{**MID, "dcc0": 25}, **{**DUTY0, "half": int(rate == 1)}) == int(moved)
    assert clock_plant.decide(**{**MID, "dcc0": 24}, **{**DUTY0, "half": int(rate == 1)}) == 1


def test_bits_needed_covers_the_last_sampling_instant(blocks):
    link_plant = plant.LinkPlant(blocks)
    needed = link_plant.bits_needed(10, 27, 27)
    latest = max(float(instants.max())
                 for instants in link_plant.lane.instants(link_plant.lane.clock_edges((27, 27), np.arange(20, 22))))
    assert link_plant.lane.launch([needed], "data")[0] > latest
    assert link_plant.lane.launch([needed - 1], "data")[0] <= latest
