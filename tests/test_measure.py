import numpy as np
import pytest

from kutqa import measure
from kutqa.prbs import prbs7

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


def test_skew_sign_late_clock():
    times, early = clock(high=1e-9)
    _, late = clock(high=1e-9, delay=PERIOD / 4 + 30e-12)
    _, soon = clock(high=1e-9, delay=PERIOD / 4 - 12e-12)
    assert measure.skew(times, early, late, 0.9, PERIOD) == pytest.approx(30e-12, abs=0.2e-12)
    assert measure.skew(times, early, soon, 0.9, PERIOD) == pytest.approx(-12e-12, abs=0.2e-12)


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
    assert skews["ck0_ck90"] == pytest.approx(5e-12, abs=0.2e-12)
    assert skews["ck180_ck270"] == pytest.approx(-7e-12, abs=0.2e-12)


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


def test_sampling_margin_nearest_crossing_either_side():
    times, wave = nrz([0, 1, 1, 0, 1, 0, 0, 1], edge=2e-12)
    # crossings at 0.5, 1.5, 2.0, 2.5, 3.5 ns
    assert measure.sampling_margin(times, wave, [0.75e-9, 1.25e-9], 0.9) == pytest.approx(250e-12, abs=2e-12)
    assert measure.sampling_margin(times, wave, [0.60e-9, 1.25e-9], 0.9) == pytest.approx(100e-12, abs=2e-12)
    assert measure.sampling_margin(times, wave, [1.25e-9, 1.45e-9], 0.9) == pytest.approx(50e-12, abs=2e-12)
    assert measure.sampling_margin(times, wave, [1.45e-9, 1.25e-9], 0.9) == pytest.approx(50e-12, abs=2e-12)


def test_sampling_margin_needs_edges_and_crossings():
    times, wave = nrz([0, 1, 0, 1])
    with pytest.raises(measure.MeasurementError):
        measure.sampling_margin(times, wave, [], 0.9)
    with pytest.raises(measure.MeasurementError):
        measure.sampling_margin(times, np.zeros(times.size), [1e-9], 0.9)


def test_energy_per_bit_known_charge():
    times = np.linspace(0, 10e-9, 1001)
    current = np.full(times.size, 2e-3)
    assert measure.energy_per_bit(times, current, 1.8, 20) == pytest.approx(1.8 * 2e-3 * 10e-9 / 20)
    assert measure.energy_per_bit(times, current, 1.8, 20, 5e-9, 10e-9) == pytest.approx(1.8 * 2e-3 * 5e-9 / 20)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(times, current, 1.8, 0)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(times, current, 1.8, 20, 5e-9, 20e-9)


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
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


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
