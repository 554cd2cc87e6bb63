import importlib.util
import subprocess
import sys

import numpy as np
import pytest

from kutqa import channel, spice

STEP = 1e-12
SAMPLES = 5000
TAU = 50e-12
TRAPEZOID = ((0.0, 0.0), (100e-12, 0.0), (160e-12, 1.0), (600e-12, 1.0), (660e-12, 0.0))


def one_pole_response(times, points, tau=TAU):
    """Exact response of 1 / (1 + j w tau) to a piecewise-linear input: a sum of ramp responses."""
    breaks = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    slopes = np.diff(values) / np.diff(breaks)
    changes = np.diff(np.concatenate(([0.0], slopes, [0.0])))
    response = np.zeros_like(times)
    for start, change in zip(breaks, changes):
        late = np.clip(times - start, 0, None)
        response += change * (late - tau * (1 - np.exp(-late / tau)))
    return response


def one_pole(frequencies, tau=TAU, gain=1.0):
    return gain / (1 + 2j * np.pi * frequencies * tau)


def grid():
    times = np.arange(SAMPLES) * STEP
    return times, np.fft.rfftfreq(SAMPLES, STEP)


# inverse FFT pulse

def test_predicted_pulse_matches_one_pole_rc():
    times, frequencies = grid()
    incident = channel.sample(TRAPEZOID, times)
    predicted = channel.predicted_pulse(frequencies, one_pole(frequencies), STEP, incident)
    exact = one_pole_response(times, TRAPEZOID)
    assert exact.max() == pytest.approx(0.9997, abs=1e-3)
    assert np.max(np.abs(predicted - exact)) < 1e-3 * exact.max()


def test_predicted_pulse_is_causal_and_scaled():
    times, frequencies = grid()
    incident = channel.sample(TRAPEZOID, times)
    conjugate = channel.predicted_pulse(frequencies, np.conj(one_pole(frequencies)), STEP, incident)
    doubled = channel.predicted_pulse(frequencies, 2 * one_pole(frequencies), STEP, incident)
    exact = one_pole_response(times, TRAPEZOID)
    assert np.max(np.abs(conjugate - exact)) > 0.2 * exact.max()
    assert np.max(doubled) == pytest.approx(2 * exact.max(), rel=1e-3)


def test_predicted_pulse_delay_moves_later():
    times, frequencies = grid()
    incident = channel.sample(TRAPEZOID, times)
    delay = 37
    predicted = channel.predicted_pulse(frequencies, np.exp(-2j * np.pi * frequencies * delay * STEP), STEP, incident)
    assert np.max(np.abs(predicted - np.roll(incident, delay))) < 1e-9
    assert np.argmax(predicted > 0.4) - np.argmax(incident > 0.4) == delay


@pytest.mark.parametrize("case", ["short", "missing", "shifted", "nan", "empty"])
def test_predicted_pulse_rejects_bad_input(case):
    times, frequencies = grid()
    incident = channel.sample(TRAPEZOID, times)
    s21 = one_pole(frequencies)
    if case == "short":
        frequencies, s21 = frequencies[:-1], s21[:-1]
    elif case == "missing":
        frequencies, s21 = np.delete(frequencies, 5), np.delete(s21, 5)
    elif case == "shifted":
        frequencies = frequencies + 1e6
    elif case == "nan":
        s21[100] = np.nan
    elif case == "empty":
        incident = np.array([])
    with pytest.raises(channel.ChannelError):
        channel.predicted_pulse(frequencies, s21, STEP, incident)


# pulse error

def test_pulse_error_share_of_peak_both_signs():
    response = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    above = response + np.array([0.0, 0.01, 0.0, 0.05, 0.0])
    below = response - np.array([0.0, 0.05, 0.0, 0.01, 0.0])
    assert channel.pulse_error_pct(response, above) == pytest.approx(2.5)
    assert channel.pulse_error_pct(response, below) == pytest.approx(2.5)
    assert channel.pulse_error_pct(-response, -above) == pytest.approx(2.5)


@pytest.mark.parametrize("response, predicted", [([], []), ([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 1.0]),
                                                 ([0.0, 0.0], [0.0, 0.1])])
def test_pulse_error_rejects_bad_input(response, predicted):
    with pytest.raises(channel.ChannelError):
        channel.pulse_error_pct(response, predicted)


def test_peak_keeps_sign_in_both_orders():
    assert channel.peak([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert channel.peak([0.2, -0.3, 0.1][::-1]) == pytest.approx(-0.3)
    assert channel.peak([-0.1, 0.4, -0.3]) == pytest.approx(0.4)
    with pytest.raises(channel.ChannelError):
        channel.peak([])


# loss readout

def test_loss_at_1ghz_from_known_s21():
    frequencies = np.array([0.9e9, 1.0e9, 1.1e9])
    s21 = 10 ** (-np.array([1.5, 2.0, 3.0]) / 20) * np.exp(-1j * np.array([0.4, 0.6, 0.8]))
    assert channel.loss_at(frequencies, s21) == pytest.approx(2.0, abs=1e-12)
    assert channel.loss_at(frequencies[::-1], s21[::-1]) == pytest.approx(2.0, abs=1e-12)
    assert channel.loss_at(frequencies, s21, 1.1e9) == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("frequencies, s21", [
    ([], []),
    ([0.9e9, 1.1e9], [0.8, 0.7]),
    ([0.9e9, 1.0e9], [0.8, np.nan]),
    ([0.9e9, np.nan], [0.8, 0.7]),
    ([1.0e9, 1.0e9], [0.8, 0.8]),
    ([0.9e9, 1.0e9], [0.8]),
    ([0.9e9, 1.0e9], [0.8, 0.0])])
def test_loss_at_rejects_bad_input(frequencies, s21):
    with pytest.raises(channel.ChannelError):
        channel.loss_at(frequencies, s21)


# waveform files

def test_read_columns_reads_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" frequency v(fb) v(fb)\n 1.0e+09 5.0e-01 -2.5e-01\n 2.0e+09 4.0e-01 -3.0e-01\n")
    assert channel.read_columns(path, 3) == pytest.approx(np.array([[1e9, 0.5, -0.25], [2e9, 0.4, -0.3]]))


@pytest.mark.parametrize("text", ["", " time v(fb)\n", " time v(fb)\n 0.0 1.0\n 1e-12\n", " time v(fb)\n 0.0 x\n",
                                  " time v(fb)\n 0.0 nan\n", " time v(fb)\n 0.0 1.0 2.0\n"])
def test_read_columns_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(channel.ChannelError):
        channel.read_columns(path, 2)


def test_read_columns_rejects_missing_file(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.read_columns(tmp_path / "absent.txt", 2)


# bench arithmetic on a known channel

def known_result(gain=0.8, scale=1.0):
    times, frequencies = grid()
    fine = np.arange(0, SAMPLES * STEP + STEP / 2, STEP / 4)
    omega = 2 * np.pi
    return {"dc_frequency": 1.0, "dc_s21_b": gain + 0j, "dc_s21_d": 0.5 + 0j,
            "current_b": -1j * omega * 0.8e-12, "current_a": -1j * omega * 0.7e-12, "current_d": -1j * omega * 0.6e-12,
            "frequencies": frequencies[1:], "s21_b": one_pole(frequencies[1:], gain=gain),
            "s21_d": one_pole(frequencies[1:], gain=0.5), "plot_frequencies": frequencies[1:],
            "plot_s21_b": one_pole(frequencies[1:], gain=gain), "time": fine,
            "pulse_b": scale * gain * one_pole_response(fine, channel.PULSE) / 2,
            "near_a": np.where(fine < 1e-9, 0.02, -0.001), "far_a": np.where(fine < 1e-9, -0.01, 0.003)}


def test_figures_of_a_known_channel():
    loss, error, record = channel.figures(known_result())
    expected = -20 * np.log10(abs(one_pole(np.array([1e9]), gain=0.8)[0]))
    assert loss == pytest.approx(expected, abs=1e-9)
    assert error < 0.1
    assert record["resistance_b"] == pytest.approx(25.0)
    assert record["resistance_d"] == pytest.approx(100.0)
    assert record["capacitance_b"] == pytest.approx(0.8e-12)
    assert record["capacitance_a"] == pytest.approx(0.7e-12)
    assert record["near_a"] == pytest.approx(0.02)
    assert record["far_a"] == pytest.approx(-0.01)


def test_figures_catch_a_wrong_pulse():
    _, error, _ = channel.figures(known_result(scale=2.0))
    assert error == pytest.approx(50.0, abs=0.1)


def test_figures_reject_short_transient():
    result = known_result()
    keep = result["time"] < 4e-9
    result["time"], result["pulse_b"] = result["time"][keep], result["pulse_b"][keep]
    with pytest.raises(channel.ChannelError):
        channel.figures(result)


# generated model

def test_interposer_file_is_what_the_fit_writes(monkeypatch):
    monkeypatch.setattr(sys, "dont_write_bytecode", True)
    spec = importlib.util.spec_from_file_location("channel_fit", spice.ROOT / "channel" / "fit.py")
    fit = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fit)
    corner = fit.fit_corner()
    assert fit.loss_db(corner, 3) == pytest.approx(fit.LOSS_DB, abs=1e-3)
    assert (spice.ROOT / "channel" / "interposer.sp").read_text() == fit.render(corner)


# ngspice runs

def test_step_responses_settle_in_the_lane_load(tmp_path):
    steps = channel.step_responses(tmp_path)
    assert len(steps["time_ps"]) == 601
    assert steps["time_ps"][1] == pytest.approx(5.0) and steps["time_ps"][-1] == pytest.approx(3000.0)
    for driven in ("b", "a"):
        waves = {line: np.array(steps[f"step_{driven}"][line]) for line in "abc"}
        assert all(wave.size == 601 for wave in waves.values())
        assert waves[driven][0] == pytest.approx(0.0, abs=1e-6)
        assert waves[driven][-1] == pytest.approx(1.0, abs=1e-3)
        for line in "abc".replace(driven, ""):
            assert abs(waves[line][-1]) < 1e-3
        assert 0 < np.max(waves["a" if driven == "b" else "b"]) < 0.2
    assert np.max(np.abs(np.array(steps["step_b"]["a"]) - np.array(steps["step_b"]["c"]))) < 1e-6


def test_bench_fails_when_the_model_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(channel, "MODEL", tmp_path / "absent.sp")
    assert channel.main(["--folder", str(tmp_path)]) != 0
    assert "channel bench failed" in capsys.readouterr().err


def test_bench_prints_exactly_two_figures(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kutqa.channel", "--folder", str(tmp_path)], cwd=spice.ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    values = spice.parse(done.stdout)
    assert sorted(values) == ["loss_1ghz_db", "pulse_error_pct"]
    assert [line for line in done.stdout.splitlines() if line.strip()] == [
        f"loss_1ghz_db = {values['loss_1ghz_db']:.4f}", f"pulse_error_pct = {values['pulse_error_pct']:.4f}"]
    assert " = " not in done.stderr
