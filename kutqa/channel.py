import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kutqa import spice

MODEL = spice.ROOT / "channel" / "interposer.sp"
PLOT = spice.ROOT / "doc" / "plots" / "channel_loss.png"
RUN_FOLDER = Path("/tmp/kutqa/run-channel")

PORT = 50.0
LOSS_FREQUENCY = 1e9

# pulse bench grid: 1 ps samples over 5 ns, so the S21 sweep has 200 MHz steps and holds 1 GHz
STEP = 1e-12
SAMPLES = 5000

# pulse: 1 V from the 50 ohm source, 500 ps wide at half height, 60 ps 10-90 % edges (75 ps linear ramps)
PULSE = ((0.0, 0.0), (100e-12, 0.0), (175e-12, 1.0), (600e-12, 1.0), (675e-12, 0.0))
EDGE = ((0.0, 0.0), (100e-12, 0.0), (175e-12, 1.0))

# step responses for the model: 5 ps samples over 3 ns
STEP_SAMPLE = 5e-12
STEP_LENGTH = 3e-9
UNIT_STEP = ((0.0, 0.0), (1e-12, 1.0))


class ChannelError(RuntimeError):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def sample(points, times):
    """A piecewise-linear source evaluated at times."""
    return np.interp(times, [time for time, _ in points], [value for _, value in points])


def read_columns(path, count):
    """The numbers of a wrdata file with a header line, as rows of exactly count columns."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise ChannelError(f"{path}: no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != count:
            raise ChannelError(f"{path}:{number}: {len(fields)} columns, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: value not finite")
    return data


def finite_array(name, values, dtype=float):
    values = np.asarray(values, dtype=dtype)
    if values.ndim != 1 or values.size == 0:
        raise ChannelError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ChannelError(f"{name}: value not finite")
    return values


def loss_at(frequencies, s21, frequency=LOSS_FREQUENCY):
    """Insertion loss in dB (positive for a loss) at a frequency that the sweep holds."""
    frequencies = finite_array("frequencies", frequencies)
    s21 = finite_array("s21", s21, complex)
    if frequencies.size != s21.size:
        raise ChannelError(f"{frequencies.size} frequencies but {s21.size} values of S21")
    found = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6, atol=0))
    if found.size != 1:
        raise ChannelError(f"sweep holds {found.size} points at {frequency:g} Hz, expected 1")
    magnitude = abs(s21[found[0]])
    if magnitude == 0:
        raise ChannelError(f"S21 is zero at {frequency:g} Hz")
    return -20 * np.log10(magnitude)


def predicted_pulse(frequencies, s21, step, incident):
    """Response to the incident wave from the inverse FFT of S21 times its spectrum.

    S21 is given at every frequency of the incident wave's real FFT (k / (N step), DC included).
    """
    incident = finite_array("incident", incident)
    frequencies = finite_array("frequencies", frequencies)
    s21 = finite_array("s21", s21, complex)
    grid = np.fft.rfftfreq(incident.size, step)
    if frequencies.size != grid.size or s21.size != grid.size:
        raise ChannelError(f"S21 has {s21.size} points at {frequencies.size} frequencies, the pulse needs {grid.size}")
    if not np.allclose(frequencies, grid, rtol=1e-6, atol=1e-3):
        raise ChannelError("S21 frequencies are not those of the pulse's FFT")
    return np.fft.irfft(s21 * np.fft.rfft(incident), n=incident.size)


def pulse_error_pct(response, predicted):
    """Largest difference of the two responses as a share of the response's peak, in %."""
    response = finite_array("response", response)
    predicted = finite_array("predicted", predicted)
    if response.size != predicted.size:
        raise ChannelError(f"{response.size} response samples but {predicted.size} predicted")
    peak = np.max(np.abs(response))
    if peak == 0:
        raise ChannelError("pulse response is zero")
    return 100 * np.max(np.abs(response - predicted)) / peak


def peak(values):
    """Largest magnitude of a waveform, keeping its sign."""
    values = finite_array("waveform", values)
    return values[np.argmax(np.abs(values))]


def bench_body():
    ports = f"{PORT:g}"
    return f"""* interposer channel bench: 50 ohm ports, pads excluded
.include {MODEL}

* data line b driven, neighbours quiet in 50 ohm
vsb sb 0 dc 0 ac 1 {pwl(PULSE)}
rsb sb nb {ports}
rsa na 0 {ports}
rsc nc 0 {ports}
xs na nb nc fa fb fc 0 interposer3
rfa fa 0 {ports}
rfb fb 0 {ports}
rfc fc 0 {ports}

* single line
vsd sd 0 dc 0 ac 1
rsd sd nd {ports}
xone nd fd 0 interposer1
rfd fd 0 {ports}

* total capacitance: near ends held, far ends open
vcb cb 0 dc 0 ac 1
vcba cba 0 dc 0
vcbc cbc 0 dc 0
xcapb cba cb cbc oba obb obc 0 interposer3
vca ca 0 dc 0 ac 1
vcab cab 0 dc 0
vcac cac 0 dc 0
xcapa ca cab cac oaa oab oac 0 interposer3
vcd cd 0 dc 0 ac 1
xcapd cd od 0 interposer1

* crosstalk: 60 ps edge on b
vtb tb 0 dc 0 {pwl(EDGE)}
rtb tb tnb {ports}
rta tna 0 {ports}
rtc tnc 0 {ports}
xtalk tna tnb tnc tfa tfb tfc 0 interposer3
rtfa tfa 0 {ports}
rtfb tfb 0 {ports}
rtfc tfc 0 {ports}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1 Hz stands in for dc in the FFT, and gives capacitance from the held ends' currents
ac lin 1 1 1
wrdata dc.txt v(fb) v(fd) i(vcb) i(vca) i(vcd)
let dc_points = length(frequency)
print dc_points

ac lin {SAMPLES // 2} {1 / (SAMPLES * STEP):.10g} {1 / (2 * STEP):.10g}
wrdata s21.txt v(fb) v(fd)
let sweep_points = length(frequency)
print sweep_points

ac dec 50 10meg 10g
wrdata loss.txt v(fb)
let plot_points = length(frequency)
print plot_points

tran {STEP:g} {SAMPLES * STEP:g} 0 {STEP:g}
wrdata pulse.txt v(fb) v(tna) v(tfa)
let tran_points = length(time)
print tran_points
.endc
"""


def simulate(folder):
    """Run the bench deck and return its waveforms."""
    folder = Path(folder)
    for name in ("dc.txt", "s21.txt", "loss.txt", "pulse.txt"):
        (folder / name).unlink(missing_ok=True)
    deck = spice.deck("* kutqa channel bench", bench_body(), folder)
    spice.run(deck, folder, "channel", expect=["dc_points", "sweep_points", "plot_points", "tran_points"])

    dc = read_columns(folder / "dc.txt", 11)
    sweep = read_columns(folder / "s21.txt", 5)
    plot = read_columns(folder / "loss.txt", 3)
    pulse = read_columns(folder / "pulse.txt", 4)
    if dc.shape[0] != 1:
        raise ChannelError(f"dc.txt: {dc.shape[0]} rows, expected 1")
    return {"dc_frequency": dc[0, 0],
            "dc_s21_b": 2 * complex(dc[0, 1], dc[0, 2]),
            "dc_s21_d": 2 * complex(dc[0, 3], dc[0, 4]),
            "current_b": complex(dc[0, 5], dc[0, 6]),
            "current_a": complex(dc[0, 7], dc[0, 8]),
            "current_d": complex(dc[0, 9], dc[0, 10]),
            "frequencies": sweep[:, 0],
            "s21_b": 2 * (sweep[:, 1] + 1j * sweep[:, 2]),
            "s21_d": 2 * (sweep[:, 3] + 1j * sweep[:, 4]),
            "plot_frequencies": plot[:, 0],
            "plot_s21_b": 2 * (plot[:, 1] + 1j * plot[:, 2]),
            "time": pulse[:, 0],
            "pulse_b": pulse[:, 1],
            "near_a": pulse[:, 2],
            "far_a": pulse[:, 3]}


def figures(result):
    """The two bench figures and the record printed beside them."""
    times = np.arange(SAMPLES) * STEP
    frequencies = np.concatenate(([0.0], result["frequencies"]))
    s21 = np.concatenate(([result["dc_s21_b"]], result["s21_b"]))
    if not result["time"][-1] >= times[-1]:
        raise ChannelError(f"transient ends at {result['time'][-1]:g} s, before {times[-1]:g} s")

    # incident wave is half the source's open-circuit voltage
    predicted = predicted_pulse(frequencies, s21, STEP, sample(PULSE, times) / 2)
    response = np.interp(times, result["time"], result["pulse_b"])
    omega = 2 * np.pi * result["dc_frequency"]
    record = {"resistance_b": 2 * PORT / abs(result["dc_s21_b"]) - 2 * PORT,
              "resistance_d": 2 * PORT / abs(result["dc_s21_d"]) - 2 * PORT,
              "capacitance_b": abs(result["current_b"].imag) / omega,
              "capacitance_a": abs(result["current_a"].imag) / omega,
              "capacitance_d": abs(result["current_d"].imag) / omega,
              "loss_d": loss_at(result["frequencies"], result["s21_d"]),
              "near_a": peak(result["near_a"]),
              "far_a": peak(result["far_a"])}
    return loss_at(result["frequencies"], result["s21_b"]), pulse_error_pct(response, predicted), record


def plot_loss(result, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequencies = finite_array("plot frequencies", result["plot_frequencies"])
    loss = -20 * np.log10(np.abs(finite_array("plot S21", result["plot_s21_b"], complex)))
    at_1ghz = loss_at(frequencies, result["plot_s21_b"])
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequencies, loss, color="tab:blue", label="data line b, neighbours quiet")
    axes.axvline(LOSS_FREQUENCY, color="grey", linestyle=":")
    axes.plot([LOSS_FREQUENCY], [at_1ghz], "o", color="tab:red", label=f"{at_1ghz:.2f} dB at 1 GHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("channel model, ngspice .ac, python3 -m kutqa.channel --plot\n"
                   "4 mm interposer line, 50 ohm ports, pads excluded", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def step_body():
    lines = ["* coupled lines with pads, 50 ohm near-end sources, open far ends", f".include {MODEL}"]
    for driven in ("a", "b"):
        for line in "abc":
            source = f"dc 0 {pwl(UNIT_STEP)}" if line == driven else "dc 0"
            lines += [f"v{driven}{line} s{driven}{line} 0 {source}",
                      f"r{driven}{line} s{driven}{line} n{driven}{line} {PORT:g}",
                      f"xpadnear{driven}{line} n{driven}{line} 0 interposer_pad",
                      f"xpadfar{driven}{line} f{driven}{line} 0 interposer_pad"]
        lines.append(f"x{driven} n{driven}a n{driven}b n{driven}c f{driven}a f{driven}b f{driven}c 0 interposer3")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP / 2:g} {STEP_LENGTH:g} 0 {STEP / 2:g}",
              "wrdata steps.txt " + " ".join(f"v(f{driven}{line})" for driven in "ba" for line in "abc"),
              "let step_points = length(time)", "print step_points", ".endc"]
    return "\n".join(lines) + "\n"


def step_responses(folder):
    """Far-end voltages of the coupled lines for a unit step on b and on a.

    Pads at both ends of every line, 50 ohm source at every near end, far ends open, as in the lane. The step rises
    from 0 to 1 V at the source in 1 ps at t = 0. Returns {"time_ps": [...], "step_b": {"a", "b", "c"},
    "step_a": {"a", "b", "c"}}, each a list of volts every 5 ps from 0 to 3 ns.
    """
    folder = Path(folder)
    (folder / "steps.txt").unlink(missing_ok=True)
    deck = spice.deck("* kutqa channel step responses", step_body(), folder)
    spice.run(deck, folder, "channel_steps", expect=["step_points"])
    data = read_columns(folder / "steps.txt", 7)
    times = np.arange(round(STEP_LENGTH / STEP_SAMPLE) + 1) * STEP_SAMPLE
    if not data[-1, 0] >= times[-1] * (1 - 1e-9):
        raise ChannelError(f"steps.txt ends at {data[-1, 0]:g} s, before {times[-1]:g} s")
    wave = {}
    for index, (driven, line) in enumerate((driven, line) for driven in "ba" for line in "abc"):
        wave.setdefault(f"step_{driven}", {})[line] = np.interp(times, data[:, 0], data[:, index + 1]).tolist()
    return {"time_ps": (times * 1e12).round(6).tolist(), **wave}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutqa.channel",
                                     description="interposer channel bench: loss at 1 GHz and pulse against S21")
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(spice.ROOT)} instead")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(RUN_FOLDER)),
                        help="run folder for decks and waveforms")
    arguments = parser.parse_args(argv)
    try:
        result = simulate(arguments.folder)
        if arguments.plot:
            print(f"wrote {plot_loss(result)}", file=sys.stderr)
            return 0
        loss, error, record = figures(result)
    except (spice.SimulationError, ChannelError) as failure:
        print(f"channel bench failed: {failure}", file=sys.stderr)
        return 1

    print(f"dc resistance per line: b {record['resistance_b']:.3f} ohm, single line {record['resistance_d']:.3f} ohm",
          file=sys.stderr)
    print(f"total capacitance per line: b {record['capacitance_b'] * 1e12:.4f} pF, a {record['capacitance_a'] * 1e12:.4f}"
          f" pF, single line {record['capacitance_d'] * 1e12:.4f} pF", file=sys.stderr)
    print(f"single line loss at 1 GHz: {record['loss_d']:.3f} dB", file=sys.stderr)
    print(f"crosstalk on a for a 1 V 60 ps step from a 50 ohm source on b, 50 ohm ports: near end "
          f"{record['near_a'] * 1e3:.2f} mV, far end {record['far_a'] * 1e3:.2f} mV", file=sys.stderr)
    print(f"loss_1ghz_db = {loss:.4f}")
    print(f"pulse_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
