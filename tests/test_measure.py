import numpy as np
import pytest

from kutqa import measure
from kutqa.prbs import prbs7, reciprocal_prbs7

STEP = 1e-12
PERIOD = 2e-9


def clock(high, delay=0.0, period=PERIOD, cycles=8, edge=40e-12):
    """A trapezoidal clock whose mid-level high time is high, first rising at delay."""
    times = np.arange(0, cycles * period, STEP)
    phase = np.mod(times - delay, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - high + edge / 2) / edge, 0, 1)
    return times, 1.8 * (rise - fall) * (phase < period - edge / 2) + 1.8 * np.clip((phase - period + edge / 2) / edge, 0, 1)


def nrz(bits, unit_interval=500e-12, edge=100e-12, low=0.0, high=1.8, shifts=None):
    """Linear edges centred on each bit boundary, each moved by its own shift."""
    times = np.arange(0, len(bits) * unit_interval, STEP)
    wave = np.full(times.size, low + (high - low) * bits[0])
    shifts = np.zeros(len(bits)) if shifts is None else np.asarray(shifts, float)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = index * unit_interval + shifts[index]
            ramp = np.clip((times - centre + edge / 2) / edge, 0, 1)
            wave += (high - low) * (bits[index] - bits[index - 1]) * ramp
    return times, wave


def test_crossings_known_times_and_direction():
    times, wave = clock(high=1e-9, delay=100e-12)
    rising = measure.crossings(times, wave, 0.9, +1)
    falling = measure.crossings(times, wave, 0.9, -1)
    assert rising[0] == pytest.approx(100e-12, abs=1e-13)
    assert falling[0] == pytest.approx(1.1e-9, abs=1e-13)
    assert np.all(np.diff(rising) == pytest.approx(PERIOD, abs=1e-13))


def test_duty_error_sign_and_size():
    times, short = clock(high=0.92e-9)
    times, long = clock(high=1.10e-9)
    assert measure.duty_error_pct(times, short, 0.9, PERIOD) == pytest.approx(-4.0, abs=0.01)
    assert measure.duty_error_pct(times, long, 0.9, PERIOD) == pytest.approx(5.0, abs=0.01)


def test_duty_rejects_wrong_period():
    times, wave = clock(high=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.duty_error_pct(times, wave, 0.9, 2 * PERIOD)


def pulses(rises, high, stop=16e-9, edge=40e-12):
    """A 0 to 1.8 V wave with a pulse of high at each rise, linear edges of edge about each crossing."""
    times = np.arange(0, stop, STEP)
    wave = np.zeros(times.size)
    for rise in rises:
        wave += np.clip((times - rise + edge / 2) / edge, 0, 1) - np.clip((times - rise - high + edge / 2) / edge, 0, 1)
    return times, 1.8 * wave


def test_high_times_known_cycles():
    times, wave = clock(high=0.92e-9, delay=100e-12)
    rising, high = measure.high_times(times, wave, 0.9, start=1e-9, stop=12e-9)
    assert rising == pytest.approx(100e-12 + PERIOD * np.arange(1, 6), abs=1e-14)
    assert high == pytest.approx([0.92e-9] * 4, abs=1e-14)


def test_high_times_of_a_clock_that_starts_high():
    # the trace opens with a fall, which belongs to no whole cycle
    times, wave = clock(high=1.1e-9, delay=1.5e-9)
    assert wave[0] > 0.9
    rising, high = measure.high_times(times, wave, 0.9)
    assert rising[0] == pytest.approx(1.5e-9, abs=1e-14)
    assert high == pytest.approx([1.1e-9] * (rising.size - 1), abs=1e-14)


def test_high_times_pair_each_rise_with_its_own_fall_when_the_wave_touches_the_level():
    # the dip at 0.3 ns only reaches the level, so a fall and the next rise share that instant
    times = np.array([0.0, 0.1, 0.3, 0.5, 0.7, 0.9]) * 1e-9
    wave = np.array([0.0, 1.8, 0.9, 1.8, 0.0, 1.8])
    rising, high = measure.high_times(times, wave, 0.9)
    assert rising == pytest.approx([0.05e-9, 0.3e-9, 0.8e-9], abs=1e-18)
    assert high == pytest.approx([0.25e-9, 0.3e-9], abs=1e-18)


@pytest.mark.parametrize("case", ["one_rise_in_window", "window_before_the_clock", "flat", "unequal", "nan",
                                  "missing"])
def test_high_times_reject_too_few_rises_and_garbled_waves(case):
    times, wave = clock(high=1e-9, delay=100e-12)
    start, stop = None, None
    if case == "one_rise_in_window":
        start, stop = 1e-9, 3e-9
    elif case == "window_before_the_clock":
        times, wave = pulses([8e-9, 10e-9, 12e-9], 1e-9)
        stop = 7e-9
    elif case == "flat":
        wave = np.full(times.size, 1.8)
    elif case == "unequal":
        wave = wave[:-1]
    elif case == "nan":
        wave = wave.copy()
        wave[500] = np.nan
    elif case == "missing":
        wave = None
    with pytest.raises(measure.MeasurementError, match="two rising" if case in ("one_rise_in_window",
                       "window_before_the_clock", "flat") else "waveform"):
        measure.high_times(times, wave, 0.9, start, stop)


def test_skew_sign_late_clock():
    times, early = clock(high=1e-9)
    _, late = clock(high=1e-9, delay=PERIOD / 4 + 30e-12)
    _, soon = clock(high=1e-9, delay=PERIOD / 4 - 12e-12)
    assert measure.skew(times, early, late, 0.9, PERIOD) == pytest.approx(30e-12, abs=0.2e-12)
    assert measure.skew(times, early, soon, 0.9, PERIOD) == pytest.approx(-12e-12, abs=0.2e-12)


@pytest.mark.parametrize("case", ["one_early_rise", "no_early_rise", "no_late_rise"])
def test_skew_needs_two_early_rises_and_a_late_one(case):
    times, early = clock(high=1e-9, delay=100e-12)
    _, late = clock(high=1e-9, delay=PERIOD / 4 + 100e-12)
    start, stop = None, None
    if case == "one_early_rise":
        stop = 2e-9
    elif case == "no_early_rise":
        early = np.zeros(times.size)
    elif case == "no_late_rise":
        late = np.zeros(times.size)
    with pytest.raises(measure.MeasurementError, match="too few rising edges"):
        measure.skew(times, early, late, 0.9, PERIOD, start, stop)


def test_skew_needs_a_late_rise_after_an_early_one():
    # the late clock's only pulse comes before the early clock starts
    times, early = pulses([4e-9, 6e-9, 8e-9], 1e-9)
    _, late = pulses([1e-9], 1e-9)
    with pytest.raises(measure.MeasurementError, match="no rising edge of the late clock follows"):
        measure.skew(times, early, late, 0.9, PERIOD)

    # one late rise after the first early rise is enough, and the later early rises are left out
    _, late = pulses([1e-9, 4.5e-9], 1e-9)
    assert measure.skew(times, early, late, 0.9, PERIOD) == pytest.approx(0.5e-9 - PERIOD / 4, abs=1e-14)


def test_skew_rejects_garbled_waves():
    times, early = clock(high=1e-9)
    with pytest.raises(measure.MeasurementError, match="waveform"):
        measure.skew(times, early, early[:-1], 0.9, PERIOD)
    with pytest.raises(measure.MeasurementError, match="waveform"):
        measure.skew(times, early, None, 0.9, PERIOD)


def test_quadrature_needs_all_four_phases():
    times, wave = clock(high=1e-9)
    with pytest.raises(measure.MeasurementError, match="ck270"):
        measure.quadrature(times, {"ck0": wave, "ck90": wave, "ck180": wave}, 0.9, PERIOD)


def test_quadrature_known_case():
    times, ck0 = clock(high=0.98e-9)
    _, ck90 = clock(high=1.0e-9, delay=PERIOD / 4 + 5e-12)
    _, ck180 = clock(high=1.02e-9, delay=0.98e-9)
    _, ck270 = clock(high=1.0e-9, delay=0.98e-9 + PERIOD / 4 - 7e-12)
    duty, skews = measure.quadrature(times, {"ck0": ck0, "ck90": ck90, "ck180": ck180, "ck270": ck270}, 0.9, PERIOD)
    assert duty["ck0"] == pytest.approx(-1.0, abs=0.01)
    assert duty["ck180"] == pytest.approx(1.0, abs=0.01)

    # ck180 rises 20 ps early of half a period after ck0, ck270 32 ps early of half a period after ck90
    assert duty["ck0_ck180"] == pytest.approx(-1.0, abs=0.01)
    assert duty["ck90_ck270"] == pytest.approx(-1.6, abs=0.01)
    assert skews["ck0_ck90"] == pytest.approx(5e-12, abs=0.2e-12)
    assert skews["ck90_ck180"] == pytest.approx(-25e-12, abs=0.2e-12)
    assert skews["ck180_ck270"] == pytest.approx(-7e-12, abs=0.2e-12)
    assert skews["ck270_ck0"] == pytest.approx(27e-12, abs=0.2e-12)


def test_quadrature_sees_both_complements_late():
    # ck180 and ck270 both 8 ps late keep every high time and the 0-90 and 180-270 spacings
    times, ck0 = clock(high=1e-9)
    _, ck90 = clock(high=1e-9, delay=PERIOD / 4)
    _, ck180 = clock(high=1e-9, delay=PERIOD / 2 + 8e-12)
    _, ck270 = clock(high=1e-9, delay=3 * PERIOD / 4 + 8e-12)
    duty, skews = measure.quadrature(times, {"ck0": ck0, "ck90": ck90, "ck180": ck180, "ck270": ck270}, 0.9, PERIOD)
    assert [duty[phase] for phase in ("ck0", "ck90", "ck180", "ck270")] == pytest.approx([0.0] * 4, abs=0.01)
    assert duty["ck0_ck180"] == pytest.approx(0.4, abs=0.01)
    assert duty["ck90_ck270"] == pytest.approx(0.4, abs=0.01)
    assert skews["ck0_ck90"] == pytest.approx(0.0, abs=0.2e-12)
    assert skews["ck180_ck270"] == pytest.approx(0.0, abs=0.2e-12)
    assert skews["ck90_ck180"] == pytest.approx(8e-12, abs=0.2e-12)
    assert skews["ck270_ck0"] == pytest.approx(-8e-12, abs=0.2e-12)
    assert measure.worst(duty.values()) == pytest.approx(0.4, abs=0.01)
    assert measure.worst(skews.values()) == pytest.approx(8e-12, abs=0.2e-12)


def test_worst_takes_magnitude_in_either_order():
    assert measure.worst([3.0, -5.0]) == 5.0
    assert measure.worst([-5.0, 3.0]) == 5.0
    assert measure.worst([1.0, 2.0]) == measure.worst([2.0, 1.0]) == 2.0
    with pytest.raises(measure.MeasurementError):
        measure.worst([])
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")])


def test_align_finds_lag_and_counts_errors():
    sent = prbs7(254)
    received = np.roll(sent[:127], -17)[:100].copy()
    assert measure.align_bits(sent, received, 127) == (0, 100, 17)
    received[[3, 40]] ^= 1
    assert measure.align_bits(sent, received, 127) == (2, 100, 17)


def test_align_rejects_garbled_bits():
    with pytest.raises(measure.MeasurementError):
        measure.align_bits(prbs7(127), [0, 1, 2], 127)
    with pytest.raises(measure.MeasurementError):
        measure.align_bits(prbs7(127), [], 127)


def test_eye_of_clean_nrz():
    bits = prbs7(127)
    times, wave = nrz(bits, edge=100e-12, low=0.2, high=1.6)
    width, height = measure.eye(times, wave, 500e-12, 0.9, start=1e-9, stop=times[-1])
    assert width == pytest.approx(1.0, abs=0.01)
    assert height == pytest.approx(1.4, abs=0.01)


def test_eye_width_from_crossing_spread():
    bits = prbs7(127)
    shifts = np.where(np.arange(127) % 2 == 0, 50e-12, -50e-12)
    times, wave = nrz(bits, edge=60e-12, shifts=shifts)
    width, height = measure.eye(times, wave, 500e-12, 0.9, start=1e-9)
    assert width == pytest.approx(0.8, abs=0.01)
    assert height == pytest.approx(1.8, abs=0.01)
    late = np.where(np.arange(127) % 2 == 0, 100e-12, -100e-12)
    assert measure.eye(times, nrz(bits, edge=60e-12, shifts=late)[1], 500e-12, 0.9, 1e-9)[0] == pytest.approx(0.6, abs=0.01)


def test_eye_rejects_flat_wave():
    times = np.arange(0, 10e-9, STEP)
    with pytest.raises(measure.MeasurementError):
        measure.eye(times, np.full(times.size, 1.8), 500e-12, 0.9)


# sampling margin

MARGIN_BITS = [0, 1, 1, 0, 1, 0, 0, 1]
MARGIN_BOUNDARIES = 500e-12 * np.arange(8)


def margins(own, edges, apertures, wave=None):
    times, pulse = nrz(MARGIN_BITS, edge=2e-12)
    return measure.bit_margins(times, pulse if wave is None else wave, 0.9, MARGIN_BITS, MARGIN_BOUNDARIES, own, edges,
                               apertures)


def test_bit_margins_known_crossings_and_directions():
    # crossings: rise 0.5, fall 1.5, rise 2.0, fall 2.5, rise 3.5 ns
    own = np.array([1, 2, 4, 5])
    edges = np.array([0.55e-9, 0.55e-9, 1.95e-9, 2.6e-9])
    apertures = np.array([[100e-12, 300e-12], [100e-12, 300e-12], [100e-12, 100e-12], [200e-12, 50e-12]])
    leading, trailing, isolated = margins(own, edges, apertures)

    # slots 1 and 2 are one run, bounded by the rise at 0.5 and the fall at 1.5; slot 5 falls in and rises out
    assert leading == pytest.approx([150e-12, 150e-12, 50e-12, 150e-12], abs=1e-12)
    assert trailing == pytest.approx([650e-12, 650e-12, 450e-12, 700e-12], abs=1e-12)
    assert list(isolated) == [False, False, True, False]
    assert measure.sampling_margin(leading, trailing) == pytest.approx(50e-12, abs=1e-12)


def test_bit_margins_catch_swapped_aperture_directions():
    own, edges = np.array([1, 5]), np.array([0.55e-9, 2.6e-9])
    right = margins(own, edges, np.array([[100e-12, 300e-12], [200e-12, 50e-12]]))
    swapped = margins(own, edges, np.array([[300e-12, 100e-12], [50e-12, 200e-12]]))
    assert right[0] == pytest.approx([150e-12, 150e-12], abs=1e-12)
    assert swapped[0] == pytest.approx([350e-12, 300e-12], abs=1e-12)
    assert measure.sampling_margin(*right[:2]) != pytest.approx(measure.sampling_margin(*swapped[:2]), abs=10e-12)


def test_sampler_that_takes_the_next_bit_has_a_negative_margin():
    # slot 3 is a zero from the fall at 1.5 to the rise at 2.0; an instant at 2.15 ns takes slot 4
    leading, trailing, _ = margins(np.array([3]), np.array([2.1e-9]), np.array([[50e-12, 50e-12]]))
    assert leading == pytest.approx([650e-12], abs=1e-12)
    assert trailing == pytest.approx([-150e-12], abs=1e-12)
    assert measure.sampling_margin(leading, trailing) == pytest.approx(-150e-12, abs=1e-12)

    # an instant before its own bit is negative on the leading side
    leading, trailing, _ = margins(np.array([4]), np.array([1.9e-9]), np.array([[50e-12, 50e-12]]))
    assert leading == pytest.approx([-50e-12], abs=1e-12)


@pytest.mark.parametrize("case", ["bits", "own", "run_start", "run_end", "edges", "apertures", "flat", "moved",
                                  "boundaries", "nan"])
def test_bit_margins_reject_garbled_input(case):
    times, wave = nrz(MARGIN_BITS, edge=2e-12)
    bits, boundaries = list(MARGIN_BITS), MARGIN_BOUNDARIES
    own, edges, apertures = np.array([1]), np.array([0.6e-9]), np.array([[0.0, 0.0]])
    if case == "bits":
        bits[3] = 2
    elif case == "own":
        own = np.array([8])
    elif case == "run_start":
        own, edges = np.array([0]), np.array([0.1e-9])
    elif case == "run_end":
        own, edges = np.array([7]), np.array([3.6e-9])
    elif case == "edges":
        edges = np.array([0.6e-9, 0.7e-9])
    elif case == "apertures":
        apertures = np.array([0.0, 0.0])
    elif case == "flat":
        wave = np.zeros(times.size)
    elif case == "moved":
        wave = np.interp(times - 300e-12, times, wave)
    elif case == "boundaries":
        boundaries = boundaries[::-1]
    elif case == "nan":
        edges = np.array([float("nan")])
    with pytest.raises(measure.MeasurementError):
        measure.bit_margins(times, wave, 0.9, bits, boundaries, own, edges, apertures)


def test_sampling_margin_rejects_garbled_lists():
    with pytest.raises(measure.MeasurementError):
        measure.sampling_margin([], [])
    with pytest.raises(measure.MeasurementError):
        measure.sampling_margin([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasurementError):
        measure.sampling_margin([1.0], [float("nan")])


# samplers 0 and 2 belong to dqs0, 1 and 3 to dqs90
CENTRE_SAMPLERS = np.array([0, 2, 0, 2, 1, 3, 1, 3])


def test_strobe_centre_errors_known_answer_from_the_worst_margins():
    # dqs0: smallest leading 260, smallest trailing 230; dqs90: 200 and 260
    leading = np.array([300.0, 260.0, 280.0, 400.0, 200.0, 220.0, 210.0, 500.0])
    trailing = np.array([240.0, 250.0, 500.0, 230.0, 300.0, 280.0, 290.0, 260.0])
    errors = measure.strobe_centre_errors(leading, trailing, CENTRE_SAMPLERS)
    assert errors == pytest.approx({"dqs0": 15.0, "dqs90": -30.0}, abs=1e-12)
    assert measure.worst(errors.values()) == pytest.approx(30.0)


@pytest.mark.parametrize("shift", [40.0, -40.0])
@pytest.mark.parametrize("strobe", ["dqs0", "dqs90"])
def test_strobe_centre_errors_sign_of_a_late_and_an_early_strobe(strobe, shift):
    # moving a strobe's instants by shift adds it to every leading margin and takes it from every trailing one
    leading = np.array([250.0, 230.0, 240.0, 260.0, 250.0, 230.0, 240.0, 260.0])
    trailing = leading[::-1].copy()
    moved = np.isin(CENTRE_SAMPLERS, measure.STROBE_SAMPLERS[strobe])
    errors = measure.strobe_centre_errors(leading + shift * moved, trailing - shift * moved, CENTRE_SAMPLERS)
    other = "dqs90" if strobe == "dqs0" else "dqs0"
    assert errors[strobe] == pytest.approx(shift, abs=1e-12)
    assert errors[other] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_strobe_centre_errors_pick_the_smallest_margins_in_either_order(order):
    samplers = np.array([0, 2, 0, 1, 3, 1])
    leading = np.array([120.0, 90.0, 150.0, 140.0, 100.0, 160.0])
    trailing = np.array([80.0, 200.0, 110.0, 130.0, 170.0, 60.0])
    errors = measure.strobe_centre_errors(leading[order], trailing[order], samplers[order])
    assert errors == pytest.approx({"dqs0": 5.0, "dqs90": 20.0}, abs=1e-12)


@pytest.mark.parametrize("values, worst", [((-30.0, 20.0), 30.0), ((20.0, -30.0), 30.0), ((12.0, 25.0), 25.0),
                                           ((25.0, 12.0), 25.0)])
def test_worst_strobe_in_either_order(values, worst):
    # each strobe's two bits share one instant, so its error is (leading - trailing) / 2
    leading = np.array([250.0 + values[0], 250.0 + values[1]])
    trailing = np.array([250.0 - values[0], 250.0 - values[1]])
    errors = measure.strobe_centre_errors(leading, trailing, [0, 1])
    assert errors == pytest.approx({"dqs0": values[0], "dqs90": values[1]}, abs=1e-12)
    assert measure.worst(errors.values()) == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("samplers, missing", [([0, 2, 0], "dqs90"), ([1, 3, 3], "dqs0")])
def test_strobe_centre_errors_need_bits_of_each_strobe(samplers, missing):
    with pytest.raises(measure.MeasurementError, match=missing):
        measure.strobe_centre_errors([100.0] * 3, [120.0] * 3, samplers)


@pytest.mark.parametrize("case", ["short_trailing", "short_samplers", "empty", "nan", "infinite", "sampler",
                                  "missing"])
def test_strobe_centre_errors_reject_garbled_lists(case):
    lists = {"leading": [100.0, 110.0, 120.0, 130.0], "trailing": [130.0, 120.0, 110.0, 100.0],
             "samplers": [0, 1, 2, 3]}
    if case == "short_trailing":
        lists["trailing"] = lists["trailing"][:3]
    elif case == "short_samplers":
        lists["samplers"] = lists["samplers"][:3]
    elif case == "empty":
        lists = {name: [] for name in lists}
    elif case == "nan":
        lists["leading"][2] = float("nan")
    elif case == "infinite":
        lists["trailing"][1] = float("inf")
    elif case == "sampler":
        lists["samplers"][3] = 4
    elif case == "missing":
        lists["trailing"] = None
    with pytest.raises(measure.MeasurementError):
        measure.strobe_centre_errors(**lists)


def test_energy_per_bit_known_charge():
    times = np.linspace(0, 10e-9, 1001)
    current = np.full(times.size, 2e-3)
    assert measure.energy_per_bit(times, current, 1.8, 20) == pytest.approx(1.8 * 2e-3 * 10e-9 / 20)
    assert measure.energy_per_bit(times, current, 1.8, 20, 5e-9, 10e-9) == pytest.approx(1.8 * 2e-3 * 5e-9 / 20)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(times, current, 1.8, 0)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(times, current, 1.8, 20, 5e-9, 20e-9)


def test_supply_energies_fail_on_a_current_of_the_wrong_sign():
    times = np.linspace(0, 10e-9, 1001)
    drawn = np.full(times.size, 2e-3)
    energies = measure.supply_energies(times, {"clock": drawn, "receive": 0.5 * drawn}, 1.8, 20)
    assert energies == pytest.approx({"clock": 1.8e-12, "receive": 0.9e-12})
    with pytest.raises(measure.MeasurementError, match="receive"):
        measure.supply_energies(times, {"clock": drawn, "receive": -drawn}, 1.8, 20)
    with pytest.raises(measure.MeasurementError, match="clock"):
        measure.supply_energies(times, {"clock": np.zeros(times.size), "receive": drawn}, 1.8, 20)
    with pytest.raises(measure.MeasurementError):
        measure.supply_energies(times, {}, 1.8, 20)


def test_sample_levels_and_range():
    times, wave = nrz([0, 1, 0, 1])
    assert list(measure.sample(times, wave, [0.25e-9, 0.75e-9, 1.25e-9], 0.9)) == [0, 1, 0]
    with pytest.raises(measure.MeasurementError):
        measure.sample(times, wave, [5e-9], 0.9)


def test_trace_rejects_garbled_waveforms():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert any(not np.array_equal(bits[:127], np.roll(bits[:127], lag)) for lag in range(1, 127))
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254))
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


@pytest.mark.parametrize("seed", [0x15, 0x6A])
def test_neighbours_never_match_the_data(seed):
    neighbour = reciprocal_prbs7(254, seed)
    assert np.array_equal(neighbour[:127], neighbour[127:])
    assert all(neighbour[n] == neighbour[n - 7] ^ neighbour[n - 1] for n in range(7, 254))

    # a lane that sampled a neighbour would fail at every lag, inverted or not
    data = prbs7(127)
    errors = [int(np.count_nonzero(np.roll(data, -lag) != neighbour[:127])) for lag in range(127)]
    assert min(errors) >= 54 and max(errors) <= 127 - 53
    assert measure.align_bits(data, neighbour[:127], 127)[0] >= 54
    with pytest.raises(ValueError):
        reciprocal_prbs7(10, seed=128)


def test_margin_error_against_the_transistors():
    assert measure.margin_error_pct(190e-12, 170e-12) == pytest.approx(100 * 20 / 170)
    assert measure.margin_error_pct(150e-12, 170e-12) == pytest.approx(100 * 20 / 170)
    assert measure.margin_error_pct(170e-12, 190e-12) == pytest.approx(100 * 20 / 190)
    assert measure.margin_error_pct(340e-12, 170e-12) == pytest.approx(100.0)


@pytest.mark.parametrize("model_margin, transistor_margin", [(150e-12, 0.0), (150e-12, -20e-12),
                                                             (float("nan"), 170e-12), ("150", 170e-12)])
def test_margin_error_rejects_bad_margins(model_margin, transistor_margin):
    with pytest.raises(measure.MeasurementError):
        measure.margin_error_pct(model_margin, transistor_margin)
