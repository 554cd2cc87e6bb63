"""Receive side at the corner: strobe delay per code, sampler timing and offset, word hand-off and energy."""
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from kutqa import measure, spice
from kutqa.measure import MeasurementError
from kutqa.prbs import prbs7

CODES = 64
FULL_PERIOD = 2e-9
HALF_PERIOD = 4e-9
BIT_RATE = 2e9

# bench driver standing in for the transmit driver: Thevenin source with real edges
DRIVE_OHMS = 100
DRIVE_EDGE = 75e-12
CODE_EDGE = 80e-12
CODE_OHMS = 200
START = 1e-9

# Strobe runs use a 20 ps step. A 10 ps step shortens the strobe delays by about 1 % and takes half as long again.
STEP = "20p"
STEP_SAMPLER = "10p"

# code schedule: a code changes this long before the pad edge that starts its measurement
CHANGE_LEAD = 150e-12
# extra time allowed after an edge's expected exit before the next code change
EXIT_GUARD = 250e-12

# sampler sweeps
COARSE_STEP = 40e-12
COARSE_SPAN = 560e-12
FINE_STEP = 2e-12
FINE_SPAN = 24e-12
RAMP_MV = 60.0
RAMP_STEPS = 120

# word hand-off bench
DESER_PERIODS = 16
DESER_START_PERIODS = 4


# waveform tables

def read_table(path, names):
    """Columns of a wrdata file written with a single time scale and vector names, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path} does not start with a header line naming time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} has no column for {', '.join(missing)}")
    return data[:, 0], {name: columns[name.lower()] for name in names}


# strobe delay

def matched_edge(effects, cause, low, high):
    """The one effect in [cause + low, cause + high]."""
    effects = np.asarray(effects, dtype=float)
    inside = effects[(effects >= cause + low) & (effects <= cause + high)]
    if inside.size != 1:
        raise MeasurementError(f"{inside.size} edges follow the cause at {cause * 1e9:.4f} ns within "
                               f"{low * 1e12:.0f} to {high * 1e12:.0f} ps, not one")
    return float(inside[0])


def strobe_delays(pad_rising, pad_falling, clock_rising, clock_falling_rising, starts, first_low, first_high,
                  step_low=-40e-12, step_high=120e-12):
    """Delay from each code's measured pad edges to the sampler clock edges they cause.

    starts are the times at which each code's measurement begins; its rising (falling) delay is from the first pad
    rising (falling) crossing after the start to the matching rising edge of s0 (s0b). The first code's edges are
    searched in [first_low, first_high]; each later code's within step_low to step_high of the code before.
    """
    pad_rising = np.asarray(pad_rising, dtype=float)
    pad_falling = np.asarray(pad_falling, dtype=float)
    if len(starts) == 0:
        raise MeasurementError("no codes to measure")
    rise, fall = [], []
    for index, start in enumerate(starts):
        following_rise = pad_rising[pad_rising >= start]
        following_fall = pad_falling[pad_falling >= start]
        if following_rise.size == 0 or following_fall.size == 0:
            raise MeasurementError(f"no pad edge follows the start of code {index}")
        for delays, cause, effects in ((rise, following_rise[0], clock_rising),
                                       (fall, following_fall[0], clock_falling_rising)):
            if delays:
                low, high = delays[-1] + step_low, delays[-1] + step_high
            else:
                low, high = first_low, first_high
            delays.append(matched_edge(effects, cause, low, high) - cause)
    return np.array(rise), np.array(fall)


def line_figures(rise, fall):
    """Reach, mean step, smallest step of either edge, and the largest rise-fall difference, all in ps."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size < 2:
        raise MeasurementError("rise and fall delays need equal lists of two or more codes")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError("a strobe delay is not a number")
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    reach = min(rise[-1] - rise[0], fall[-1] - fall[0])
    return {"reach_ps": reach * 1e12, "step_ps": reach / (rise.size - 1) * 1e12,
            "min_step_ps": float(steps.min()) * 1e12, "max_step_ps": float(steps.max()) * 1e12,
            "duty_error_ps": measure.worst(rise - fall) * 1e12}


def schedule(delay_first, delay_last, period, codes=CODES):
    """Code change times and measurement starts, alternating the polarity of the first measured edge.

    Edges leave the source every half period from START, rising first. A code's measurement begins at a source edge;
    the next code may change once both measured edges have left the line, with the delay interpolated between the
    first and last code and the guard added.
    """
    if not 0 < delay_first < delay_last:
        raise MeasurementError("the probe delays must be positive and grow with the code")
    half = period / 2
    edge = 2
    changes, edges = [], []
    for code in range(codes):
        changes.append(START + edge * half - CHANGE_LEAD)
        edges.append(edge)
        expected = delay_first + (delay_last - delay_first) * code / (codes - 1)
        leave = START + (edge + 1) * half + expected + EXIT_GUARD
        edge = max(edge + 2, math.ceil((leave + CHANGE_LEAD - START) / half))
    stop = START + (edge + 1) * half + delay_last + EXIT_GUARD
    return changes, edges, stop


# sampler decisions

def flip_point(offsets, decisions):
    """The offset at which decisions change from 1 to 0, midway between the samples either side."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if offsets.ndim != 1 or offsets.shape != decisions.shape or offsets.size < 2:
        raise MeasurementError("offsets and decisions need equal lists of two or more")
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets must rise")
    if not np.isin(decisions, (0, 1)).all():
        raise MeasurementError("decisions must be 0 or 1")
    change = np.nonzero(np.diff(decisions))[0]
    if change.size != 1 or decisions[0] != 1:
        raise MeasurementError(f"the decisions change {change.size} times and start at {decisions[0]}, "
                               "not once from 1 to 0")
    return float((offsets[change[0]] + offsets[change[0] + 1]) / 2)


def decision_window(offsets, new, delays, nominal_new, nominal_old, allowance):
    """(last clean offset before the flip, first clean offset after it) for one edge direction.

    new is 1 where the sampler took the value after the pad edge. A decision is clean when its delay stays within
    allowance of the settled delay of the same decision, nominal_new or nominal_old.
    """
    offsets = np.asarray(offsets, dtype=float)
    new = np.asarray(new, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if not (offsets.shape == new.shape == delays.shape) or offsets.size < 2:
        raise MeasurementError("offsets, decisions and delays need equal lists of two or more")
    if not (nominal_new > 0 and nominal_old > 0 and allowance > 0):
        raise MeasurementError("settled delays and the allowance must be positive")
    flip = flip_point(offsets, new)
    clean = np.where(new == 1, delays <= nominal_new + allowance, delays <= nominal_old + allowance)
    index = np.arange(offsets.size)
    slow_before = index[(offsets < flip) & ~clean]
    slow_after = index[(offsets > flip) & ~clean]
    low = slow_before[0] - 1 if slow_before.size else index[offsets < flip][-1]
    high = slow_after[-1] + 1 if slow_after.size else index[offsets > flip][0]
    if low < 0 or high >= offsets.size:
        raise MeasurementError("the sweep has no clean decision on one side of the flip")
    return float(offsets[low]), float(offsets[high])


def window_of(windows):
    """(setup, hold) in s over both edge directions: the earliest clean offset before a flip, negated, and the latest
    clean offset after one."""
    if len(windows) == 0:
        raise MeasurementError("no decision windows")
    for low, high in windows:
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise MeasurementError(f"the window {low:.4g} to {high:.4g} s is not a finite interval")
    return -min(low for low, _ in windows), max(high for _, high in windows)


def offset_mv(levels_up, decisions_up, levels_down, decisions_down):
    """Input offset from an upward and a downward ramp of in - vref (V): the mean of the two switching levels, in mV."""
    up = flip_point(levels_up, 1 - np.asarray(decisions_up, dtype=int))
    down = flip_point(np.asarray(levels_down, dtype=float)[::-1], 1 - np.asarray(decisions_down, dtype=int)[::-1])
    return (up + down) / 2 * 1e3


# benches

def channel_cards(near, far, tag):
    """One uncoupled interposer line with its pads, or the plain RC ladder until the channel model exists."""
    model = spice.ROOT / "channel" / "interposer.sp"
    if model.is_file():
        return (f"xpad_near_{tag} {near} 0 interposer_pad\nxline_{tag} {near} {far} 0 interposer1\n"
                f"xpad_far_{tag} {far} 0 interposer_pad\n")
    cards = [f"cpad_near_{tag} {near} 0 150f"]
    previous = near
    for index in range(16):
        node = far if index == 15 else f"line_{tag}_{index}"
        cards += [f"rline_{tag}_{index} {previous} {node} 1.25", f"cline_{tag}_{index} {node} 0 50f"]
        previous = node
    cards.append(f"cpad_far_{tag} {far} 0 150f")
    return "\n".join(cards) + "\n"


def includes():
    """The channel model, and stand-ins for blocks not yet written, listed in KUTQA_RECEIVE_STANDINS."""
    model = spice.ROOT / "channel" / "interposer.sp"
    extra = [model] if model.is_file() else []
    extra += [Path(path) for path in os.environ.get("KUTQA_RECEIVE_STANDINS", "").split(os.pathsep) if path]
    return "".join(f".include {path}\n" for path in extra)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def clock_points(first, period, stop, vdd, edge=DRIVE_EDGE):
    points = [(0.0, 0.0)]
    time = first
    while time < stop:
        points += [(time - edge / 1.6, 0.0), (time + edge / 1.6, vdd), (time + period / 2 - edge / 1.6, vdd),
                   (time + period / 2 + edge / 1.6, 0.0)]
        time += period
    return points


def code_sources(codes, changes, vdd):
    cards = []
    for bit in range(6):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for code, change in zip(codes[1:], changes[1:]):
            level = vdd * ((code >> bit) & 1)
            if level != points[-1][1]:
                points += [(change - CODE_EDGE, points[-1][1]), (change, level)]
        cards += [f"vcode{bit} code_source{bit} 0 {pwl(points)}", f"rcode{bit} code_source{bit} t{bit} {CODE_OHMS}"]
    return "\n".join(cards) + "\n"


def strobe_path(suffix, codes):
    return f"""
xrx{suffix} pad vref s{suffix} sb{suffix} vddr 0 strobe_rx
xdl{suffix} s{suffix} delayed{suffix} {codes} vddr 0 strobe_dl
xs2d{suffix} delayed{suffix} s0{suffix} s0b{suffix} vddr 0 s2d
xload0{suffix} load vref s0{suffix} load_q0{suffix} load_qb0{suffix} vdd 0 sampler
xload2{suffix} load vref s0b{suffix} load_q2{suffix} load_qb2{suffix} vdd 0 sampler
xdeser0{suffix} s0{suffix} load_ck0{suffix} load_ck0b{suffix} vdd 0 rx_deser_clock
xdeser2{suffix} s0b{suffix} load_ck2{suffix} load_ck2b{suffix} vdd 0 rx_deser_clock
"""


def strobe_body(paths, period, stop, data, probes, cycles=None):
    """The strobe pad through the channel into one strobe path for each entry of paths; sampler clocks load s2d."""
    vdd = spice.supply()
    pad_edges = clock_points(START, period, START + cycles * period if cycles else stop, vdd)
    return f"""
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vref vref 0 {spice.vref()}
vload load 0 {spice.vref() + 0.05}
vstrobe strobe_source 0 {pwl(pad_edges)}
rstrobe strobe_source pad_tx {DRIVE_OHMS}
{channel_cards('pad_tx', 'pad', 'strobe')}
{"".join(paths)}

.meas tran strobe_charge integ i(vddr) from={START:.6e} to={stop:.6e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {STEP} {stop:.6e}
wrdata {data} {probes}
.endc
"""


def strobe_run(folder, name, body, probes):
    data = Path(folder) / f"{name}.txt"
    if data.exists():
        data.unlink()
    deck = spice.deck(name, body.replace("WAVEFORMS", data.name) + includes(), folder)
    values = spice.run(deck, folder, name, ["strobe_charge"])
    times, waves = read_table(data, probes)
    return values, times, waves


def probe(folder, period):
    """Delays at code 0 and code 63 from the first strobe edge, with a path at each code and nothing in flight."""
    stop = START + 6e-9
    paths = [strobe_path("_first", "0 0 0 0 0 0"), strobe_path("_last", "vddr vddr vddr vddr vddr vddr")]
    probes = ["v(pad)", "v(s0_first)", "v(s0_last)"]
    body = strobe_body(paths, period, stop, "WAVEFORMS", " ".join(probes), cycles=1)
    _, times, waves = strobe_run(folder, f"probe_{int(period * 1e12)}", body, probes)
    level = spice.supply() / 2
    cause = measure.crossings(times, waves["v(pad)"], spice.vref(), +1)
    if cause.size != 1:
        raise MeasurementError(f"the probe's pad rises {cause.size} times, not once")
    delays = []
    for name in ("v(s0_first)", "v(s0_last)"):
        effect = measure.crossings(times, waves[name], level, +1)
        if effect.size != 1:
            raise MeasurementError(f"{name} rises {effect.size} times in the probe, not once")
        delays.append(float(effect[0] - cause[0]))
    return delays


def strobe_sweep(folder, period):
    first, last = probe(folder, period)
    codes = list(range(CODES))
    changes, _, stop = schedule(first, last, period)
    probes = ["v(pad)", "v(s0)", "v(s0b)"]
    body = strobe_body([code_sources(codes, changes, spice.supply()), strobe_path("", "t0 t1 t2 t3 t4 t5")],
                       period, stop, "WAVEFORMS", " ".join(probes))
    values, times, waves = strobe_run(folder, f"strobe_{int(period * 1e12)}", body, probes)
    vdd, level = spice.supply(), spice.supply() / 2
    pad_rising = measure.crossings(times, waves["v(pad)"], spice.vref(), +1)
    pad_falling = measure.crossings(times, waves["v(pad)"], spice.vref(), -1)
    clock = measure.crossings(times, waves["v(s0)"], level, +1)
    clock_b = measure.crossings(times, waves["v(s0b)"], level, +1)
    starts = [change + CHANGE_LEAD / 2 for change in changes]
    rise, fall = strobe_delays(pad_rising, pad_falling, clock, clock_b, starts, first - 100e-12, first + 100e-12)
    power = vdd * -values["strobe_charge"] / (stop - START)
    return rise, fall, power


def sampler_points(offsets, period, vdd, first_clock, skew, rising_first=True):
    """Data source: one edge a period, each at its offset from the clock, alternating in direction."""
    level = 0.0 if rising_first else vdd
    points = [(0.0, level)]
    for index, offset in enumerate(offsets):
        edge = first_clock + index * period + offset - skew
        level = vdd - level
        points += [(edge - DRIVE_EDGE / 1.6, vdd - level), (edge + DRIVE_EDGE / 1.6, level)]
    return points


def sampler_body(data_points, clock_first, period, stop, data):
    vdd = spice.supply()
    return f"""
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vref vref 0 {spice.vref()}
vclock clock_source 0 {pwl(clock_points(clock_first, period, stop, vdd))}
rclock clock_source clock_in {DRIVE_OHMS}
xclock clock_in clock_mid vdd 0 sampler_bench_inverter
xdriver clock_mid strobe vdd 0 sampler_bench_inverter
xs2d strobe s0 s0b vdd 0 s2d
vdata data_source 0 {pwl(data_points)}
rdata data_source pad_tx {DRIVE_OHMS}
{channel_cards('pad_tx', 'pad', 'data')}
xsampler pad vref s0 q qb vdds 0 sampler
xpartner pad vref s0b partner_q partner_qb vdd 0 sampler
xdeser0 s0 load_ck0 load_ck0b vdd 0 rx_deser_clock
xdeser2 s0b load_ck2 load_ck2b vdd 0 rx_deser_clock
xcapture q load_ck2 load_ck2b captured vdd 0 rx_deser_flop

.subckt sampler_bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends sampler_bench_inverter

.meas tran sampler_charge integ i(vdds) from={clock_first:.6e} to={stop:.6e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {STEP_SAMPLER} {stop:.6e}
wrdata {data} v(pad) v(s0) v(q) v(xsampler.o1) v(xsampler.o2)
.endc
"""


def sampler_run(folder, name, points, clock_first, period, stop):
    data = Path(folder) / f"{name}.txt"
    if data.exists():
        data.unlink()
    deck = spice.deck(name, sampler_body(points, clock_first, period, stop, data.name) + includes(), folder)
    values = spice.run(deck, folder, name, ["sampler_charge"])
    times, waves = read_table(data, ["v(pad)", "v(s0)", "v(q)", "v(xsampler.o1)", "v(xsampler.o2)"])
    return values, times, waves


def clock_edges(times, waves, count, first):
    edges = measure.crossings(times, waves["v(s0)"], spice.supply() / 2, +1)
    edges = edges[edges > first - FULL_PERIOD / 4]
    if edges.size < count:
        raise MeasurementError(f"{edges.size} sampler clock edges, not {count}")
    return edges[:count]


def sweep_decisions(times, waves, edges, pad_level, vdd):
    """For each clock edge: pad crossing minus clock edge, the level then held by q, clock-to-q where q changes,
    and the time for either latch node to fall to vdd/2."""
    pad = measure.crossings(times, waves["v(pad)"], pad_level)
    if pad.size == 0:
        raise MeasurementError("the sampler's input never crosses vref")
    q_edges = measure.crossings(times, waves["v(q)"], vdd / 2)
    latch = np.sort(np.concatenate([measure.crossings(times, waves[name], vdd / 2, -1)
                                    for name in ("v(xsampler.o1)", "v(xsampler.o2)")]))
    offsets, levels, to_q, resolve = [], [], [], []
    for edge in edges:
        offsets.append(pad[np.argmin(np.abs(pad - edge))] - edge)
        levels.append(int(measure.sample(times, waves["v(q)"], [edge + FULL_PERIOD / 2], vdd / 2)[0]))
        following = q_edges[(q_edges > edge) & (q_edges < edge + FULL_PERIOD / 2)]
        to_q.append(following[0] - edge if following.size else np.nan)
        falls = latch[(latch > edge) & (latch < edge + FULL_PERIOD / 2)]
        if falls.size == 0:
            raise MeasurementError(f"the sampler does not decide after the clock edge at {edge * 1e9:.4f} ns")
        resolve.append(falls[0] - edge)
    return np.array(offsets), np.array(levels), np.array(to_q), np.array(resolve)


def sweep(folder, name, nominal, first, skew):
    vdd, period = spice.supply(), FULL_PERIOD
    stop = first + (nominal.size + 1) * period
    values, times, waves = sampler_run(folder, name, sampler_points(nominal, period, vdd, first, skew), first, period,
                                       stop)
    edges = clock_edges(times, waves, nominal.size, first)
    return (values,) + sweep_decisions(times, waves, edges, spice.vref(), vdd)


def sampler_figures(folder):
    vdd, vref = spice.supply(), spice.vref()
    period = FULL_PERIOD
    first = START + period
    skew = -85e-12

    # a coarse sweep of alternating data edges locates each direction's flip and the settled delays
    coarse = np.repeat(np.arange(-COARSE_SPAN, COARSE_SPAN + COARSE_STEP / 2, COARSE_STEP), 2)
    _, offsets, levels, to_q, resolve = sweep(folder, "sampler_coarse", coarse, first, skew)
    rising = np.arange(coarse.size) % 2 == 0
    sweeps = [(offsets[rising], levels[rising], resolve[rising], to_q[rising]),
              (offsets[~rising], 1 - levels[~rising], resolve[~rising], to_q[~rising])]
    flips = [flip_point(offset, new) for offset, new, _, _ in sweeps]
    correction = float(np.mean(coarse - offsets))
    settled, clock_to_q = [], []
    for (offset, new, delay, to_output), flip in zip(sweeps, flips):
        far = np.abs(offset - flip) > COARSE_SPAN / 2
        pick = {value: far & (new == value) for value in (0, 1)}
        if not (np.any(pick[0]) and np.any(pick[1])):
            raise MeasurementError("the coarse sweep has no settled decision on one side of the flip")
        settled.append({value: float(np.median(delay[pick[value]])) for value in (0, 1)})
        known = far & np.isfinite(to_output)
        if not np.any(known):
            raise MeasurementError("the coarse sweep has no settled clock-to-q")
        clock_to_q.append(float(np.max([np.median(to_output[known & (new == value)]) for value in (0, 1)
                                        if np.any(known & (new == value))])))
    allowance = 0.1 * max(clock_to_q)

    # a fine sweep around each flip; the window edges are searched in both sweeps together
    fine = np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
    nominal = np.repeat(fine, 2) + np.tile(flips, fine.size) + correction
    values, offsets, levels, _, resolve = sweep(folder, "sampler_fine", nominal, first, skew)
    rising = np.arange(nominal.size) % 2 == 0
    fine_sweeps = [(offsets[rising], levels[rising], resolve[rising]),
                   (offsets[~rising], 1 - levels[~rising], resolve[~rising])]
    windows, flips = [], []
    for (offset, new, delay), (coarse_offset, coarse_new, coarse_delay, _), nominals in zip(fine_sweeps, sweeps,
                                                                                           settled):
        flips.append(flip_point(offset, new))
        outside = (coarse_offset < offset.min()) | (coarse_offset > offset.max())
        joined = np.concatenate([offset, coarse_offset[outside]])
        order = np.argsort(joined)
        windows.append(decision_window(joined[order], np.concatenate([new, coarse_new[outside]])[order],
                                       np.concatenate([delay, coarse_delay[outside]])[order],
                                       nominals[1], nominals[0], allowance))
    energy_cycle = vdd * -values["sampler_charge"] / nominal.size

    # offset from slow ramps of the input up and down across vref
    steps = np.linspace(-RAMP_MV, RAMP_MV, RAMP_STEPS + 1) * 1e-3
    ramp = np.concatenate([steps, steps[::-1]])
    points = [(0.0, vref + ramp[0])]
    for index, level in enumerate(ramp):
        change = first + (index - 0.5) * period
        points += [(change, points[-1][1]), (change + 0.2e-9, vref + level)]
    stop = first + (ramp.size + 1) * period
    _, times, waves = sampler_run(folder, "sampler_offset", points, first, period, stop)
    edges = clock_edges(times, waves, ramp.size, first)
    decisions = measure.sample(times, waves["v(q)"], edges + period / 2, vdd / 2)
    input_offset = offset_mv(steps, decisions[:steps.size], steps[::-1], decisions[steps.size:])

    return {"aperture_ps": float(np.mean(flips)) * 1e12,
            "aperture_rise_ps": flips[0] * 1e12,
            "aperture_fall_ps": flips[1] * 1e12,
            "setup_ps": window_of(windows)[0] * 1e12,
            "hold_ps": window_of(windows)[1] * 1e12,
            "clk_to_q_ps": max(clock_to_q) * 1e12,
            "offset_mv": float(input_offset),
            "sampler_energy_pj": energy_cycle * 1e12}


def deser_body(bits, period, stop, data):
    vdd, vref = spice.supply(), spice.vref()
    ui = period / 4
    first = START + period
    data_points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        edge = START + index * ui
        level = vdd * bit
        if level != data_points[-1][1]:
            data_points += [(edge - DRIVE_EDGE / 1.6, data_points[-1][1]), (edge + DRIVE_EDGE / 1.6, level)]
    # each sampler clock rises at the middle of its bit at the pad; s2d and the channel take about as long
    quarter = [(first + 0.5 * ui + phase * ui) for phase in (0, 1)]
    cards = []
    for name, start in zip(("s0", "s90"), quarter):
        cards += [f"v{name} {name}_source 0 {pwl(clock_points(start, period, stop, vdd))}",
                  f"r{name} {name}_source {name}_in {DRIVE_OHMS}",
                  f"x{name}_drive {name}_in {name}_mid vdd 0 sampler_bench_inverter",
                  f"x{name}_drive2 {name}_mid {name}_strobe vdd 0 sampler_bench_inverter",
                  f"x{name}_s2d {name}_strobe {name} {name}b vdd 0 s2d"]
    samplers = "\n".join(f"xsampler{index} pad vref {clock} q{index} qb{index} vdds 0 sampler"
                         for index, clock in enumerate(("s0", "s90", "s0b", "s90b")))
    captures = "\n".join(f"xcapture{index} rxclk r{index} 0 0 vdd vdd captured{index} sky130_fd_sc_hd__dfxtp_1"
                         for index in range(8))
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    probes = " ".join(["v(rxclk)", "v(pad)"] + [f"v(r{index})" for index in range(8)])
    return f"""
.include {library}
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vdata data_source 0 {pwl(data_points)}
rdata data_source pad_tx {DRIVE_OHMS}
{channel_cards('pad_tx', 'pad', 'data')}
{chr(10).join(cards)}
{samplers}
xdeser q0 q1 q2 q3 s0 s0b s90 s90b r0 r1 r2 r3 r4 r5 r6 r7 rxclk vddd 0 rx_deser
{captures}

.subckt sampler_bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends sampler_bench_inverter

.meas tran deser_charge integ i(vddd) from={first + DESER_START_PERIODS * period:.6e} to={stop:.6e}
.meas tran samplers_charge integ i(vdds) from={first + DESER_START_PERIODS * period:.6e} to={stop:.6e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {STEP} {stop:.6e}
wrdata {data} {probes}
.endc
"""


def word_slack(times, waves, start):
    """Received bits read at each rxclk rise after start, and the smallest setup and hold slack at those rises."""
    level = spice.supply() / 2
    clock = measure.crossings(times, waves["v(rxclk)"], level, +1)
    clock = clock[clock > start]
    if clock.size < 2:
        raise MeasurementError("fewer than two rxclk rises after start-up")
    changes = np.sort(np.concatenate([measure.crossings(times, waves[f"v(r{index})"], level) for index in range(8)]))
    setup, hold = np.inf, np.inf
    for edge in clock:
        before = changes[changes < edge]
        after = changes[changes >= edge]
        if before.size:
            setup = min(setup, edge - before[-1])
        if after.size:
            hold = min(hold, after[0] - edge)
    words = np.array([measure.sample(times, waves[f"v(r{index})"], clock, level) for index in range(8)])
    return words.T.ravel(), setup, hold


def deser_figures(folder):
    period = FULL_PERIOD
    bits = prbs7(4 * DESER_PERIODS)
    stop = START + period * (bits.size / 4)
    data = Path(folder) / "deser.txt"
    if data.exists():
        data.unlink()
    deck = spice.deck("deser", deser_body(bits, period, stop, data.name) + includes(), folder)
    values = spice.run(deck, folder, "deser", ["deser_charge", "samplers_charge"])
    names = ["v(rxclk)", "v(pad)"] + [f"v(r{index})" for index in range(8)]
    times, waves = read_table(data, names)
    start = START + period * (DESER_START_PERIODS + 1)
    received, setup, hold = word_slack(times, waves, start)
    errors, compared, _ = measure.align_bits(prbs7(127), received, 127)
    window = stop - (START + period + DESER_START_PERIODS * period)
    vdd = spice.supply()
    return {"deser_bit_errors": errors, "deser_bits": compared, "deser_setup_ps": setup * 1e12,
            "deser_hold_ps": hold * 1e12, "deser_power_w": vdd * -values["deser_charge"] / window,
            "samplers_power_w": vdd * -values["samplers_charge"] / window}


def energy_pj_per_bit(strobe_power, sampler_energy_pj, deser_power, bit_rate=BIT_RATE, period=FULL_PERIOD):
    """Two strobe paths (W each), four samplers (pJ a decision, one decision a period each) and rx_deser (W)."""
    for name, value in (("strobe power", strobe_power), ("sampler energy", sampler_energy_pj),
                        ("rx_deser power", deser_power)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"the {name} {value!r} is not a positive number")
    samplers = 4 * sampler_energy_pj * 1e-12 / period
    return (2 * strobe_power + samplers + deser_power) / bit_rate * 1e12


def characterise(folder) -> dict:
    """Receive-side figures at the corner, keyed for the model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = {}
    strobe_power = None
    for prefix, period in (("", FULL_PERIOD), ("half.", HALF_PERIOD)):
        rise, fall, power = strobe_sweep(folder, period)
        figures = line_figures(rise, fall)
        result[f"receive.{prefix}strobe_rise_ps"] = [float(value) * 1e12 for value in rise]
        result[f"receive.{prefix}strobe_fall_ps"] = [float(value) * 1e12 for value in fall]
        result[f"receive.{prefix}strobe_reach_ps"] = figures["reach_ps"]
        result[f"receive.{prefix}strobe_step_ps"] = figures["step_ps"]
        result[f"receive.{prefix}strobe_min_step_ps"] = figures["min_step_ps"]
        result[f"receive.{prefix}strobe_max_step_ps"] = figures["max_step_ps"]
        result[f"receive.{prefix}strobe_duty_error_ps"] = figures["duty_error_ps"]
        if not prefix:
            strobe_power = power

    sampler = sampler_figures(folder)
    for name in ("aperture_ps", "aperture_rise_ps", "aperture_fall_ps", "setup_ps", "hold_ps", "clk_to_q_ps",
                 "offset_mv"):
        result["receive." + name] = sampler[name]

    deser = deser_figures(folder)
    for name in ("deser_bit_errors", "deser_bits", "deser_setup_ps", "deser_hold_ps"):
        result["receive." + name] = deser[name]

    result["receive.energy_pj_per_bit"] = energy_pj_per_bit(strobe_power, sampler["sampler_energy_pj"],
                                                            deser["deser_power_w"])
    result["receive.vref_v"] = spice.vref()
    return result


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(arguments[0]) if arguments else Path(tempfile.gettempdir()) / "kutqa-receive" / spice.corner_name()
    result = characterise(folder)
    for name, value in result.items():
        if isinstance(value, list):
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
