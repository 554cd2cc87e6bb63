"""Receive side at the corner: both strobe paths per code, the four samplers' timing and offsets, word hand-off and
energy."""
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kutqa import measure, spice
from kutqa.lane import kit_cell
from kutqa.measure import MeasurementError
from kutqa.prbs import prbs7

CODES = 64
FULL_PERIOD = 2e-9
HALF_PERIOD = 4e-9
BIT_RATE = 2e9
RATES = {2: ("", FULL_PERIOD), 1: ("half.", HALF_PERIOD)}



@dataclass(frozen=True)
class Drive:
    """Thevenin source at a pad line's near end standing in for the transmit driver: ohms and 10-90 % edge in s."""
    ohms: float
    edge: float


def driver_equivalent(blocks):
    """The transmit characterisation's Thevenin equivalent of the driver: its resistance, and a 10-90 % edge of 0.8
    of its linear ramp."""
    ohms, ramp = blocks.get("transmit.xtalk_source_ohm"), blocks.get("transmit.xtalk_source_ramp_ps")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (ohms, ramp)):
        raise MeasurementError(f"no positive driver equivalent in the transmit figures ({ohms!r} ohm, {ramp!r} ps)")
    return Drive(float(ohms), 0.8e-12 * ramp)


# Bench driver for a receive characterisation run alone. The benches take the transmit characterisation's
# equivalent of the driver instead: this weaker source made every strobe delay 20 ps longer at tt than in the lane.
BENCH_DRIVE = Drive(100, 75e-12)
CODE_EDGE = 80e-12
CODE_OHMS = 200
START = 0.3e-9

# Strobe runs use a 20 ps step. A 10 ps step shortens the strobe delays by about 1 % and takes half as long again.
STEP = "20p"
STEP_SAMPLER = "10p"
# Ramp decks use a 20 ps step. Against 10 ps it moved the offsets of two mismatch samples by 0.05 mV at most, well
# below their 1 mV resolution, for two thirds of the CPU.
STEP_RAMP = "20p"

# strobe paths as in the lane: name, lag behind dqs0 in periods, the clocks of its s2d and the samplers on them.
# The strobe decks drive both paths in phase, which saves a fifth of their time points; the two paths do not couple.
PATHS = (("dqs0", 0.0, ("s0", "s0b"), (0, 2)), ("dqs90", 0.25, ("s90", "s90b"), (1, 3)))
SAMPLER_CLOCKS = ("s0", "s90", "s0b", "s90b")
# the strobe-path samplers load s2d with their inputs held just above vref
LOAD_OFFSET = 0.05

# A code changes this long before the source edge that starts its measurement, and the next code this long after
# both measured edges have passed the sampler clocks. Changes closer to the measured edges, timed on strobe_dl's
# output with 50 ps of lead and 100 ps of guard, moved delays by up to 4.4 ps against runs held at one code.
CHANGE_LEAD = 150e-12
EXIT_GUARD = 250e-12

# Each path's table is linear in the bits, fitted by least squares to seven basis codes. These give the smallest
# worst-case variance of a table entry over the 64 codes, 1.6 times that of one measured code, where code 0 and the
# single-bit codes give 31 times at code 63.
BASIS_CODES = (2, 4, 8, 15, 17, 33, 62)
# one check code for each path, measured directly in the same slot
CHECK_CODES = {"dqs0": 63, "dqs90": 42}
# A check code may miss its path's table by this share of the table's mean step, 9 ps at tt and 12 ps at ss. The 20 ps
# step leaves about 1.2 ps rms on each code's delay, so that a linear table misses a full sweep of the same deck by up
# to 0.22 of a step at tt and 0.11 at ss, and code 42 missed by up to 0.26 in eight mismatch samples at tt. A wrong
# bit weight or a misread code misses by a whole step.
SUPERPOSITION_TOLERANCE = 0.4
# a code's delay is searched this far either side of the probe's delays interpolated by code
DELAY_WINDOW = 300e-12
# The short strobe check measures both ends of the range, both sides of its middle and four codes that with them fix
# every bit's weight, then each path's code of the largest rise-fall share in tables superposed from all eight,
# because the bits' own rise-fall differences change sign between corners. The four give a worst-case variance of a
# table entry of 3.2 times that of one measured code, the least that any four give, and are short codes, which keeps
# the deck short.
RISE_FALL_CODES = (0, 5, 6, 12, 20, 31, 32, 63)

# Sampler sweeps, in offsets of the data's pad crossing from the sampler's own clock edge. A coarse sweep over the unit
# interval finds each flip within 40 ps, three points split that step, then 2 ps steps cover the smaller bracket
# with 3 ps to spare each side. The aperture comes from the last sweep alone, because the same offset can decide
# differently in another deck by about the 0.5 ps that the 10 ps step leaves on a measured offset. Below -90 ps
# the coarse sweep only needs settled decisions, so it has two points there.
COARSE_OFFSETS = np.array([-250, -170, -90, -50, -10, 30, 70, 110, 150, 190]) * 1e-12
SPLITS = 4
FINE_STEP = 2e-12
FINE_POINTS = 9
FINE_MOVES = 2
# the clock path's delay less the channel's at tt, so that nominal offsets land near the measured ones
CLOCK_SKEW = 150e-12
# a decision counts as settled when no pad crossing lies within this of its decision instant
SETTLED = 150e-12
# periods of full-swing data, one edge a period midway between sampler 3's clock and sampler 0's, for clock-to-q
CLOCK_TO_Q_PERIODS = 4

# Offset ramps in mV from vref: a coarse upward pass, closer near vref where most flips lie, then for every sampler at
# once 1 mV steps up across its bracket with the margin each side. Downward ramps flipped within 0.01 mV of upward
# ones in two mismatch samples, so none is run.
COARSE_RAMP_MV = (-60, -36, -22, -14, -9, -5, -2, 0, 2, 5, 9, 14, 22, 36, 60)
RAMP_MARGIN_MV = 2
# A ramp level changes this long after the clock edge of the sampler before the one it is for, clear of that one's
# hold, so that each sampler can take its own level; 2 % of the step before it is left at the next clock edge.
LEVEL_CHANGE = 150e-12
# a sampler's input is read this long before its clock edge, ahead of the clock's own coupling onto the pad
PRE_CLOCK = 20e-12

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


def superposed_table(codes, delays, count=CODES):
    """Delay of every code from a table linear in the bits, fitted by least squares to the delays of the given codes."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(codes),) or not np.all(np.isfinite(delays)):
        raise MeasurementError("every basis code needs one finite delay")
    if not all(0 <= code < count for code in codes):
        raise MeasurementError(f"the basis codes {tuple(codes)} do not all lie in 0 to {count - 1}")
    bits = count.bit_length() - 1

    def rows(values):
        return np.array([[1] + [(int(code) >> bit) & 1 for bit in range(bits)] for code in values], dtype=float)

    if np.linalg.matrix_rank(rows(codes)) < bits + 1:
        raise MeasurementError(f"the basis codes {tuple(codes)} do not fix every bit's weight")
    weights, *_ = np.linalg.lstsq(rows(codes), delays, rcond=None)
    return rows(range(count)) @ weights


def superposition_error(table, measured):
    """Largest miss, as a magnitude, of the superposed table against the codes measured directly ({code: delay})."""
    table = np.asarray(table, dtype=float)
    if not measured:
        raise MeasurementError("no directly measured code to check the superposition against")
    misses = []
    for code, delay in measured.items():
        if not 0 <= code < table.size:
            raise MeasurementError(f"code {code} lies outside the table")
        misses.append(table[code] - delay)
    return measure.worst(misses)


def line_figures(rise, fall):
    """Reach, mean step, smallest and largest step of either edge, and the largest rise-fall difference, all in ps."""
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
            "rise_fall_ps": measure.worst(rise - fall) * 1e12}


def schedule(expected, period):
    """Code change times, the source edge (in half periods from START) that starts each code's measurement, and the
    stop time.

    Edges leave the source every half period from START, rising first, and expected holds each code's delay. A code is
    measured on the two source edges after its change, and the next code may change once both have passed, with the
    guard added. The first code is measured on the first two edges from rest, whose delays came within 0.1 ps of
    those a period later.
    """
    if len(expected) == 0 or not all(value > 0 for value in expected):
        raise MeasurementError("the expected delays must be positive")
    half = period / 2
    edge = 0
    changes, edges = [], []
    for delay in expected:
        changes.append(START + edge * half - CHANGE_LEAD)
        edges.append(edge)
        leave = START + (edge + 1) * half + delay + EXIT_GUARD
        edge = max(edge + 2, math.ceil((leave + CHANGE_LEAD - START) / half))
    return changes, edges, leave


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
    """(setup, hold) in s over every window: the earliest clean offset before a flip, negated, and the latest clean
    offset after one."""
    if len(windows) == 0:
        raise MeasurementError("no decision windows")
    for low, high in windows:
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise MeasurementError(f"the window {low:.4g} to {high:.4g} s is not a finite interval")
    return -min(low for low, _ in windows), max(high for _, high in windows)


def settled_delays(values, delays, settled):
    """Median delay of the settled decisions of each value, {0: s, 1: s}."""
    values = np.asarray(values, dtype=int)
    delays = np.asarray(delays, dtype=float)
    settled = np.asarray(settled, dtype=bool)
    if not (values.shape == delays.shape == settled.shape):
        raise MeasurementError("values, delays and the settled marks need equal lists")
    result = {}
    for value in (0, 1):
        pick = settled & (values == value) & np.isfinite(delays)
        if not np.any(pick):
            raise MeasurementError(f"no settled decision of {value}")
        result[value] = float(np.median(delays[pick]))
    return result


def threshold_mv(levels, decisions):
    """Input offset from an upward ramp of in - vref (V) and the decisions taken on it: the level midway between the
    last 0 and the first 1, in mV."""
    return flip_point(levels, 1 - np.asarray(decisions, dtype=int)) * 1e3


# sampler stimulus

def dense_slots(offsets):
    """Slots of a sweep with a data edge at every sampler clock: (period, sampler, nominal offset, level after).

    offsets[k][d] lists sampler k's nominal offsets for rising (d 0) and falling (d 1) data, all of one length. In the
    first half samplers 0 and 2 get rising edges and 1 and 3 falling ones; sampler 0's clock between the halves gets
    no edge, which turns every direction over for the second half.
    """
    if len(offsets) != len(SAMPLER_CLOCKS) or any(len(pair) != 2 for pair in offsets):
        raise MeasurementError("dense slots need two offset lists for each of four samplers")
    count = len(offsets[0][0])
    if count == 0 or any(len(values) != count for pair in offsets for values in pair):
        raise MeasurementError("every offset list of a dense sweep needs the same length of one or more")
    slots = []
    for index in range(count):
        for sampler in range(len(SAMPLER_CLOCKS)):
            first, second = sampler % 2, 1 - sampler % 2
            slots.append((index, sampler, float(offsets[sampler][first][index]), 1 - first))
            slots.append((count + index + (sampler == 0), sampler, float(offsets[sampler][second][index]),
                          1 - second))
    return sorted(slots, key=lambda slot: (slot[0], slot[1]))


def clock_slots(periods, offset):
    """Full-swing slots for clock-to-q: one edge a period, on sampler 0's slot, rising first."""
    return [(period, 0, offset, 1 - period % 2) for period in range(periods)]


def shift_slots(slots, periods):
    return [(period + periods, sampler, offset, level) for period, sampler, offset, level in slots]


def slot_points(slots, period, vdd, first=START, edge_time=BENCH_DRIVE.edge):
    """Data source: one edge for each slot, at its nominal offset from its sampler's clock source edge."""
    level = 0
    points = [(0.0, 0.0)]
    for index, sampler, offset, after in slots:
        if after not in (0, 1) or after == level:
            raise MeasurementError(f"the slot of sampler {sampler} in period {index} holds no edge")
        edge = first + index * period + sampler * period / 4 + offset + CLOCK_SKEW
        if edge - edge_time / 1.6 <= points[-1][0]:
            raise MeasurementError(f"the data edge of sampler {sampler} in period {index} overlaps the one before")
        points += [(edge - edge_time / 1.6, vdd * level), (edge + edge_time / 1.6, vdd * after)]
        level = after
    return points


def slot_offsets(pad_rising, pad_falling, clocks, slots):
    """Each slot's pad crossing less its sampler's clock edge in its period; pad crossings follow the slots in order."""
    pad = np.concatenate([np.asarray(pad_rising, dtype=float), np.asarray(pad_falling, dtype=float)])
    direction = np.concatenate([np.ones(len(pad_rising), dtype=int), np.zeros(len(pad_falling), dtype=int)])
    order = np.argsort(pad)
    pad, direction = pad[order], direction[order]
    if pad.size != len(slots):
        raise MeasurementError(f"the pad crosses vref {pad.size} times for {len(slots)} data edges")
    offsets = []
    for crossing, rising, (index, sampler, _, after) in zip(pad, direction, slots):
        if rising != after:
            raise MeasurementError(f"the pad crossing at {crossing * 1e9:.4f} ns goes the wrong way")
        if index >= len(clocks[sampler]):
            raise MeasurementError(f"sampler {sampler} has no clock edge in period {index}")
        offsets.append(crossing - clocks[sampler][index])
    return np.array(offsets)


def ramp_points(levels, period, vref, first=START, edge_time=BENCH_DRIVE.edge):
    """Pad source at vref plus levels[p][k] (V) while sampler k decides in period p; each level is set in the unit
    interval before that sampler's clock."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != len(SAMPLER_CLOCKS) or levels.shape[0] == 0:
        raise MeasurementError("ramp levels need one row of four a period")
    flat = levels.ravel()
    points = [(0.0, vref + flat[0])]
    for index in range(1, flat.size):
        if flat[index] == flat[index - 1]:
            continue
        change = first + (index - 1) * period / 4 + LEVEL_CHANGE + CLOCK_SKEW
        points += [(change - edge_time / 1.6, vref + flat[index - 1]),
                   (change + edge_time / 1.6, vref + flat[index])]
    return points


def ramp_window(levels_mv, decisions, margin_mv=RAMP_MARGIN_MV):
    """Whole mV levels spanning the one 0-to-1 change of an upward ramp, with the margin each side."""
    low, high = bracket(levels_mv, 1 - np.asarray(decisions, dtype=int))
    return list(range(math.floor(low) - margin_mv, math.ceil(high) + margin_mv + 1))


def sampler_ramps(windows):
    """Levels (mV, one row of four a period) taking every sampler up across its own window; shorter windows are
    widened to the longest, alternately above and below."""
    if len(windows) != len(SAMPLER_CLOCKS) or any(len(window) < 2 for window in windows):
        raise MeasurementError("sampler ramps need a window of two or more levels for each of four samplers")
    width = max(len(window) for window in windows)
    columns = []
    for window in windows:
        low, high = min(window), max(window)
        while high - low + 1 < width:
            if (high - low) % 2:
                low -= 1
            else:
                high += 1
        columns.append(list(range(low, high + 1)))
    return np.array(columns).T


def bracket(offsets, new):
    """(last offset taken as new, first taken as old) around the one flip; offsets rise."""
    flip_point(offsets, new)
    change = int(np.nonzero(np.diff(np.asarray(new, dtype=int)))[0][0])
    return float(offsets[change]), float(offsets[change + 1])


# benches

def channel_cards(near, far, tag):
    """One uncoupled interposer line with its pads."""
    return [f"xpad_near_{tag} {near} 0 interposer_pad", f"xline_{tag} {near} {far} 0 interposer1",
            f"xpad_far_{tag} {far} 0 interposer_pad"]


def includes():
    model = spice.ROOT / "channel" / "interposer.sp"
    if not model.is_file():
        raise MeasurementError(f"no channel model at {model}")
    return f".include {model}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def clock_points(first, period, stop, vdd, edge=BENCH_DRIVE.edge):
    points = [(0.0, 0.0)]
    time = first
    while time < stop:
        points += [(time - edge / 1.6, 0.0), (time + edge / 1.6, vdd), (time + period / 2 - edge / 1.6, vdd),
                   (time + period / 2 + edge / 1.6, 0.0)]
        time += period
    return points


def code_sources(name, codes, changes, vdd):
    cards = []
    for bit in range(6):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for code, change in zip(codes[1:], changes[1:]):
            level = vdd * ((code >> bit) & 1)
            if level != points[-1][1]:
                points += [(change - CODE_EDGE, points[-1][1]), (change, level)]
        cards += [f"v{name}_code{bit} {name}_code_source{bit} 0 {pwl(points)}",
                  f"r{name}_code{bit} {name}_code_source{bit} {name}_t{bit} {CODE_OHMS}"]
    return cards


def control(step, stop, data, probes, currents=(), until=None):
    """Transient and waveform dump, optionally ended once a node rises past a level. Only the probes and the currents
    of the measures are saved, and KLU solves these decks: both save CPU and leave the results as they were."""
    halt = f"stop when v({until[0]}) > {until[1]:.6g}\n" if until else ""
    saved = " ".join(list(probes) + [f"{source}#branch" for source in currents])
    return f"""
.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {saved}
{halt}tran {step} {stop:.6e}
wrdata {data} {' '.join(probes)}
.endc
"""


def run_deck(folder, name, body, probes, expect=()):
    data = Path(folder) / f"{name}.txt"
    if data.exists():
        data.unlink()
    deck = spice.deck(name, body.replace("WAVEFORMS", data.name) + includes(), folder)
    values = spice.run(deck, folder, name, expect)
    times, waves = read_table(data, probes)
    return values, times, waves


def strobe_body(codes, changes, period, stop, probes, drive, windows=(), cycles=None, until=None):
    """Both strobe pads through their own lines into strobe_rx, strobe_dl with its own code pins, and s2d loaded by two
    samplers and rx_deser's clock inputs; each path's receive blocks on their own supply, whose charge is integrated
    over each window."""
    vdd, vref = spice.supply(), spice.vref()
    last = START + cycles * period if cycles else stop
    cards = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vref}", f"vload load 0 {vref + LOAD_OFFSET}"]
    for name, _, (rise, fall), samplers in PATHS:
        cards += [f"vddr_{name} vddr_{name} 0 {vdd}",
                  f"v{name} {name}_source 0 {pwl(clock_points(START, period, last, vdd, drive.edge))}",
                  f"r{name} {name}_source {name}_tx {drive.ohms:.6g}"]
        cards += channel_cards(f"{name}_tx", f"{name}_pad", name)
        cards += code_sources(name, codes[name], changes, vdd)
        cards += [f"xrx_{name} {name}_pad vref {name}_s {name}_sb vddr_{name} 0 strobe_rx",
                  f"xdl_{name} {name}_s {name}_delayed {' '.join(f'{name}_t{bit}' for bit in range(6))} "
                  f"vddr_{name} 0 strobe_dl",
                  f"xs2d_{name} {name}_delayed {rise} {fall} vddr_{name} 0 s2d"]
        for sampler, clock in zip(samplers, (rise, fall)):
            cards += [f"xload{sampler} load vref {clock} load_q{sampler} load_qb{sampler} vdd 0 sampler",
                      f"xdeser{sampler} {clock} load_ck{sampler} load_ckb{sampler} vdd 0 rx_deser_clock"]
        cards += [f".meas tran charge_{name}_{index} integ i(vddr_{name}) from={low:.6e} to={high:.6e}"
                  for index, (low, high) in enumerate(windows)]
    currents = [f"vddr_{name}" for name, *_ in PATHS] if windows else []
    return "\n".join(cards) + "\n" + control(STEP, stop, "WAVEFORMS", probes, currents, until)


def probe(folder, drive):
    """Delays of the first edge from rest through the dqs0 path at code 0 and the dqs90 path at code 63, at 2 Gb/s."""
    period = FULL_PERIOD
    probes = [f"v({node})" for name, _, (rise, _), _ in PATHS for node in (f"{name}_pad", rise)]
    slow = PATHS[1][2][0]
    body = strobe_body({"dqs0": [0], "dqs90": [CODES - 1]}, [0.0], period, START + 3 * period, probes, drive,
                       cycles=1, until=(slow, 0.8 * spice.supply()))
    _, times, waves = run_deck(folder, "strobe_probe", body, probes)
    delays = []
    for name, _, (rise, _), _ in PATHS:
        cause = measure.crossings(times, waves[f"v({name}_pad)"], spice.vref(), +1)
        effect = measure.crossings(times, waves[f"v({rise})"], spice.supply() / 2, +1)
        if cause.size == 0 or effect.size == 0 or effect[-1] <= cause[0]:
            raise MeasurementError(f"the {name} path passes no edge in the probe")
        delays.append(float(effect[effect > cause[0]][0] - cause[0]))
    if not 0 < delays[0] < delays[1]:
        raise MeasurementError(f"the probe's delays {delays[0] * 1e12:.0f} ps at code 0 and "
                               f"{delays[1] * 1e12:.0f} ps at code 63 do not grow with the code")
    return delays


def strobe_sweep(folder, period, delays, drive, codes=None, deck=None):
    """Both paths stepped through their codes together, each code measured on the first rising and falling pad edges
    after its change: {path: {code: (rise, fall)}}, and {path: {code: supply power}}.

    codes maps each path to its codes, one a slot; by default the basis codes and then the path's check code. deck
    names the deck.
    """
    codes = codes or {name: BASIS_CODES + (CHECK_CODES[name],) for name, *_ in PATHS}
    slots = len(codes[PATHS[0][0]])
    if any(len(values) != slots for values in codes.values()):
        raise MeasurementError("both paths need the same number of codes")
    first, last = delays

    def expected(code):
        return first + (last - first) * code / (CODES - 1)

    changes, _, stop = schedule([max(expected(values[slot]) for values in codes.values()) for slot in range(slots)],
                                period)
    windows = list(zip(changes, changes[1:] + [stop]))
    probes = [f"v({node})" for name, _, clocks, _ in PATHS for node in (f"{name}_pad",) + clocks]
    body = strobe_body(codes, changes, period, stop, probes, drive, windows)
    expect = [f"charge_{name}_{index}" for name, *_ in PATHS for index in range(slots)]
    values, times, waves = run_deck(folder, deck or f"strobe_{int(round(period * 1e12))}", body, probes, expect)
    vdd, vref = spice.supply(), spice.vref()
    result, powers = {}, {}
    for name, _, (rise, fall), _ in PATHS:
        pad = {+1: measure.crossings(times, waves[f"v({name}_pad)"], vref, +1),
               -1: measure.crossings(times, waves[f"v({name}_pad)"], vref, -1)}
        clocks = {+1: measure.crossings(times, waves[f"v({rise})"], vdd / 2, +1),
                  -1: measure.crossings(times, waves[f"v({fall})"], vdd / 2, +1)}
        measured, power = {}, {}
        for index, (code, change, (low, high)) in enumerate(zip(codes[name], changes, windows)):
            edges = []
            for direction in (+1, -1):
                following = pad[direction][pad[direction] > change + CHANGE_LEAD / 2]
                if following.size == 0:
                    raise MeasurementError(f"no {name} pad edge follows the change to code {code}")
                edges.append(matched_edge(clocks[direction], following[0], expected(code) - DELAY_WINDOW,
                                          expected(code) + DELAY_WINDOW) - following[0])
            measured[code] = tuple(edges)
            power[code] = vdd * -values[f"charge_{name}_{index}"] / (high - low)
        result[name], powers[name] = measured, power
    return result, powers


def strobe_figures(measured, checks, basis=BASIS_CODES):
    """Superposed rise and fall tables of one path from its basis codes, and their largest miss of its check codes as
    a share of the table's mean step."""
    tables, misses = [], []
    for edge in (0, 1):
        table = superposed_table(basis, [measured[code][edge] for code in basis])
        step = (table[-1] - table[0]) / (table.size - 1)
        if not step > 0:
            raise MeasurementError("the superposed strobe table does not grow with the code")
        tables.append(table)
        misses.append(superposition_error(table, {code: measured[code][edge] for code in checks}) / step)
    return tables[0], tables[1], max(misses)


def rise_fall_shares(codes):
    """{code: (rise - fall) as a share of the mean of the two delays, in %} of one path from {code: (rise, fall)}."""
    if not codes:
        raise MeasurementError("no measured code")
    shares = {}
    for code, edges in codes.items():
        if not (isinstance(edges, (tuple, list)) and len(edges) == 2
                and all(isinstance(edge, (int, float)) and math.isfinite(edge) and edge > 0 for edge in edges)):
            raise MeasurementError(f"code {code} has no positive rise and fall delay")
        rise, fall = edges
        shares[code] = 200 * (rise - fall) / (rise + fall)
    return shares


def rise_fall_pct(measured):
    """Largest |rise - fall| over every path and code of {path: {code: (rise, fall)}} as a share of the mean of the
    two delays, in %."""
    if not measured:
        raise MeasurementError("no strobe path measured")
    shares = []
    for name, codes in measured.items():
        try:
            shares += list(rise_fall_shares(codes).values())
        except MeasurementError as error:
            raise MeasurementError(f"the {name} path: {error}") from None
    return measure.worst(shares)


def worst_share_code(codes, basis=RISE_FALL_CODES):
    """The code of the largest rise-fall share in rise and fall tables superposed from the given codes of
    {code: (rise, fall)}."""
    missing = [code for code in basis if code not in codes]
    if missing:
        raise MeasurementError(f"no delays for the basis codes {missing}")
    rise, fall = (superposed_table(basis, [codes[code][edge] for code in basis]) for edge in (0, 1))
    if not (np.all(rise > 0) and np.all(fall > 0)):
        raise MeasurementError("a superposed strobe table holds a delay that is not positive")
    return int(np.argmax(np.abs((rise - fall) / (rise + fall))))


def strobe_check(folder, drive=BENCH_DRIVE, codes=RISE_FALL_CODES):
    """Both strobe paths at 2 Gb/s, in one deck at the given codes and in a second at each path's code of the
    largest superposed rise-fall share unless already measured: {path: {code: (rise, fall)}}."""
    delays = probe(folder, drive)
    measured, _ = strobe_sweep(folder, FULL_PERIOD, delays, drive, {name: tuple(codes) for name, *_ in PATHS},
                               "strobe_check")
    worst = {name: worst_share_code(found) for name, found in measured.items()}
    if any(code not in measured[name] for name, code in worst.items()):
        more, _ = strobe_sweep(folder, FULL_PERIOD, delays, drive, {name: (code,) for name, code in worst.items()},
                               "strobe_check_worst")
        for name, found in more.items():
            for code, edges in found.items():
                measured[name].setdefault(code, edges)
    return measured


def sampler_body(data_points, stop, probes, drive, step=STEP_SAMPLER):
    """Four samplers on one pad through the channel, clocked as in the lane from two s2d driven by bench strobes, each
    s2d output loaded by rx_deser's clock input and each decision by rx_deser's first flop."""
    vdd, period = spice.supply(), FULL_PERIOD
    cards = [f"vdd vdd 0 {vdd}", f"vdds vdds 0 {vdd}", f"vref vref 0 {spice.vref()}"]
    for name, lag, (rise, fall), _ in PATHS:
        cards += [f"v{name} {name}_source 0 {pwl(clock_points(START + lag * period, period, stop, vdd))}",
                  f"r{name} {name}_source {name}_in {BENCH_DRIVE.ohms:.6g}",
                  f"x{name}_buffer {name}_in {name}_mid vdd 0 sampler_bench_inverter",
                  f"x{name}_driver {name}_mid {name} vdd 0 sampler_bench_inverter",
                  f"xs2d_{name} {name} {rise} {fall} vdd 0 s2d"]
    cards += [f"vdata data_source 0 {pwl(data_points)}", f"rdata data_source pad_tx {drive.ohms:.6g}"]
    cards += channel_cards("pad_tx", "pad", "data")
    cards += [f"xsampler{sampler} pad vref {clock} q{sampler} qb{sampler} vdds 0 sampler"
              for sampler, clock in enumerate(SAMPLER_CLOCKS)]
    cards += [f"xdeser{sampler} {clock} ck{sampler} ckb{sampler} vdd 0 rx_deser_clock"
              for sampler, clock in enumerate(SAMPLER_CLOCKS)]

    # rx_deser's first stage takes each decision on the clock half a period later
    for sampler in range(len(SAMPLER_CLOCKS)):
        later = (sampler + 2) % len(SAMPLER_CLOCKS)
        cards.append(f"xcapture{sampler} q{sampler} ck{later} ckb{later} captured{sampler} vdd 0 rx_deser_flop")

    cards += [".subckt sampler_bench_inverter in out vdd vss",
              "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
              "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78",
              ".ends sampler_bench_inverter",
              f".meas tran sampler_charge integ i(vdds) from={START:.6e} to={stop:.6e}"]
    return "\n".join(cards) + "\n" + control(step, stop, "WAVEFORMS", probes, ["vdds"])


def sampler_probes():
    probes = ["v(pad)"] + [f"v({clock})" for clock in SAMPLER_CLOCKS] + [f"v(q{sampler})" for sampler in range(4)]
    return probes + [f"v(xsampler{sampler}.{node})" for sampler in range(4) for node in ("o1", "o2")]


def sampler_run(folder, name, points, periods, drive, step=STEP_SAMPLER):
    """Each sampler's clock edges by period, its decision half a period later, and the times from each clock edge to
    its q changing and to either latch node falling; the pad waveform; and the energy of one decision."""
    vdd, period = spice.supply(), FULL_PERIOD
    stop = START + (periods + 0.5) * period
    probes = sampler_probes()
    body = sampler_body(points, stop, probes, drive, step)
    values, times, waves = run_deck(folder, name, body, probes, ["sampler_charge"])
    runs = []
    for sampler, clock in enumerate(SAMPLER_CLOCKS):
        edges = measure.crossings(times, waves[f"v({clock})"], vdd / 2, +1)
        edges = edges[edges > START + (sampler - 0.5) * period / 4]
        if edges.size < periods:
            raise MeasurementError(f"{clock} rises {edges.size} times, not {periods}")
        edges = edges[:periods]
        decisions = measure.sample(times, waves[f"v(q{sampler})"], edges + period / 2, vdd / 2)
        changes = measure.crossings(times, waves[f"v(q{sampler})"], vdd / 2)
        latch = np.sort(np.concatenate([measure.crossings(times, waves[f"v(xsampler{sampler}.{node})"], vdd / 2, -1)
                                        for node in ("o1", "o2")]))
        to_q, resolve = [], []
        for edge in edges:
            following = changes[(changes > edge) & (changes < edge + period / 2)]
            to_q.append(following[0] - edge if following.size else np.nan)
            falls = latch[(latch > edge) & (latch < edge + period / 2)]
            if falls.size == 0:
                raise MeasurementError(f"sampler {sampler} does not decide after its clock edge at {edge * 1e9:.4f} ns")
            resolve.append(falls[0] - edge)
        runs.append({"edges": edges, "decisions": decisions, "to_q": np.array(to_q), "resolve": np.array(resolve)})
    energy = vdd * -values["sampler_charge"] / (len(SAMPLER_CLOCKS) * (stop - START) / period)
    return runs, times, waves["v(pad)"], energy


def timing_run(folder, name, slots, drive):
    """Per slot: measured offset, whether the sampler took the value after the edge, the value it took, its latch
    delay and its clock edge; every sampler's run of clock edges; all pad crossings; and the energy of one decision."""
    periods = max(slot[0] for slot in slots) + 1
    points = slot_points(slots, FULL_PERIOD, spice.supply(), edge_time=drive.edge)
    runs, times, pad, energy = sampler_run(folder, name, points, periods, drive)
    rising = measure.crossings(times, pad, spice.vref(), +1)
    falling = measure.crossings(times, pad, spice.vref(), -1)
    offsets = slot_offsets(rising, falling, [run["edges"] for run in runs], slots)
    table = {"offset": offsets, "sampler": np.array([slot[1] for slot in slots]),
             "nominal": np.array([slot[2] for slot in slots]), "rising": np.array([slot[3] for slot in slots])}
    for key, source in (("value", "decisions"), ("resolve", "resolve"), ("clock", "edges")):
        table[key] = np.array([runs[sampler][source][index] for index, sampler, _, _ in slots])
    table["new"] = (table["value"] == table["rising"]).astype(int)
    return table, runs, np.sort(np.concatenate([rising, falling])), energy


def nearest_distance(instants, crossings):
    """Distance from each instant to the nearest crossing."""
    crossings = np.sort(np.asarray(crossings, dtype=float))
    instants = np.asarray(instants, dtype=float)
    if crossings.size == 0:
        raise MeasurementError("no pad crossings")
    after = np.clip(np.searchsorted(crossings, instants), 0, crossings.size - 1)
    before = np.clip(after - 1, 0, crossings.size - 1)
    return np.minimum(np.abs(crossings[after] - instants), np.abs(instants - crossings[before]))


def clock_to_q(to_q, values):
    """The slower of the median clock-to-q of each decided value."""
    to_q = np.asarray(to_q, dtype=float)
    values = np.asarray(values, dtype=int)
    medians = []
    for value in (0, 1):
        known = (values == value) & np.isfinite(to_q)
        if not np.any(known):
            raise MeasurementError(f"no q change to {value} to time")
        medians.append(float(np.median(to_q[known])))
    return max(medians)


def ramp_run(folder, name, levels_mv, drive):
    """Each sampler's decisions on a ramp (mV from vref, one row of four a period), and the pad's level less vref (V)
    just before each of its clock edges."""
    levels = np.asarray(levels_mv, dtype=float) * 1e-3
    points = ramp_points(levels, FULL_PERIOD, spice.vref(), edge_time=drive.edge)
    runs, times, pad, _ = sampler_run(folder, name, points, len(levels), drive, STEP_RAMP)
    seen = [np.interp(run["edges"] - PRE_CLOCK, times, pad) - spice.vref() for run in runs]
    return [run["decisions"] for run in runs], seen


def joined(tables, pick):
    """The rows of several sweep tables that pick selects, in order of measured offset; the rows of every later table
    replace those of earlier ones within its span."""
    parts = []
    for index, table in enumerate(tables):
        chosen = pick(table)
        for later in tables[index + 1:]:
            span = later["offset"][pick(later)]
            chosen = chosen & ((table["offset"] < span.min()) | (table["offset"] > span.max()))
        parts.append({key: values[chosen] for key, values in table.items()})
    rows = {key: np.concatenate([part[key] for part in parts]) for key in tables[0]}
    order = np.argsort(rows["offset"])
    return {key: values[order] for key, values in rows.items()}


def fine_moves(tables):
    """{(sampler, rising): shift in s} for each fine sweep over the joined tables that holds no flip: one sweep's
    width later where every decision took the new value, earlier where none did."""
    shifts = {}
    for sampler in range(len(SAMPLER_CLOCKS)):
        for rising in (1, 0):
            new = joined(tables, lambda table: (table["sampler"] == sampler) & (table["rising"] == rising))["new"]
            if new.size == 0:
                raise MeasurementError(f"the fine sweep holds no decision of sampler {sampler}")
            if new.all() or not new.any():
                shifts[sampler, rising] = FINE_POINTS * FINE_STEP * (1 if new.all() else -1)
    return shifts


def rows_of(sampler, rising):
    return lambda table: (table["sampler"] == sampler) & (table["rising"] == rising)


def sampler_coarse(folder, drive):
    """Full-swing edges for clock-to-q, then a coarse sweep of every sampler in both directions: the sweep table,
    each sampler's clock-to-q, each direction's correction from nominal to measured offset, and each sampler's
    settled latch delays."""
    period = FULL_PERIOD
    samplers = range(len(SAMPLER_CLOCKS))
    slots = clock_slots(CLOCK_TO_Q_PERIODS, -period / 8)
    slots += shift_slots(dense_slots([[COARSE_OFFSETS, COARSE_OFFSETS]] * len(SAMPLER_CLOCKS)), CLOCK_TO_Q_PERIODS)
    table, runs, crossings, _ = timing_run(folder, "sampler_coarse", slots, drive)
    to_q = {sampler: clock_to_q(runs[sampler]["to_q"][:CLOCK_TO_Q_PERIODS],
                                runs[sampler]["decisions"][:CLOCK_TO_Q_PERIODS]) for sampler in samplers}
    tables = [{key: values[CLOCK_TO_Q_PERIODS:] for key, values in table.items()}]

    # the settled latch delays, from decisions clear of every pad crossing
    correction, settled = {}, {}
    for sampler in samplers:
        own = tables[0]["sampler"] == sampler
        # Place later points from each data direction's own mean, since rising and falling pad crossings lie
        # differently behind their source edges; one mean for both left a flip outside the fine sweep in a sample.
        for rising in (1, 0):
            side = rows_of(sampler, rising)(tables[0])
            correction[sampler, rising] = float(np.mean(tables[0]["nominal"][side] - tables[0]["offset"][side]))
        clear = np.zeros(own.sum(), dtype=bool)
        for rising in (1, 0):
            side = rows_of(sampler, rising)(tables[0])
            sweep = joined(tables, rows_of(sampler, rising))
            instants = tables[0]["clock"][side] + np.mean(bracket(sweep["offset"], sweep["new"]))
            clear[tables[0]["rising"][own] == rising] = nearest_distance(instants, crossings) >= SETTLED
        settled[sampler] = settled_delays(tables[0]["value"][own], tables[0]["resolve"][own], clear)
    return {"tables": tables, "to_q": to_q, "correction": correction, "settled": settled}


def split_offsets(low, high):
    return low + (high - low) * np.arange(1, SPLITS) / SPLITS


def fine_offsets(low, high):
    return (low + high) / 2 + FINE_STEP * (np.arange(FINE_POINTS) - (FINE_POINTS - 1) / 2)


def placed_offsets(state, placed):
    """Nominal offsets of every sampler and direction from the bracket of all sweeps so far."""
    offsets = []
    for sampler in range(len(SAMPLER_CLOCKS)):
        pair = []
        for rising in (1, 0):
            sweep = joined(state["tables"], rows_of(sampler, rising))
            pair.append(placed(*bracket(sweep["offset"], sweep["new"])) + state["correction"][sampler, rising])
        offsets.append(pair)
    return offsets


def sampler_split(folder, drive, state):
    """Points splitting each coarse bracket."""
    table, _, _, _ = timing_run(folder, "sampler_split", dense_slots(placed_offsets(state, split_offsets)), drive)
    return {**state, "tables": state["tables"] + [table]}


def sampler_fine(folder, drive, state):
    """2 ps steps around each flip, and each fine sweep with no flip moved by its span."""
    offsets = placed_offsets(state, fine_offsets)
    table, _, _, energy = timing_run(folder, "sampler_fine", dense_slots(offsets), drive)
    tables, fine = state["tables"] + [table], [table]
    # The data edges of the other samplers sit elsewhere in each run, so a flip can move a few ps between runs.
    for move in range(1, FINE_MOVES + 1):
        shifts = fine_moves(fine)
        if not shifts:
            break
        for sampler in range(len(SAMPLER_CLOCKS)):
            for index, rising in enumerate((1, 0)):
                offsets[sampler][index] = offsets[sampler][index] + shifts.get((sampler, rising), 0.0)
        table, _, _, _ = timing_run(folder, f"sampler_fine_moved{move}", dense_slots(offsets), drive)
        fine.append(table)
        tables.append(table)
    return {**state, "tables": tables, "fine": fine, "energy": energy}


def sampler_timing(state):
    """Apertures from the fine sweeps, and setup, hold, clock-to-q and the energy of one decision from every
    sweep."""
    figures, windows = {}, []
    for sampler in range(len(SAMPLER_CLOCKS)):
        for rising in (1, 0):
            sweep = joined(state["fine"], rows_of(sampler, rising))
            aperture = flip_point(sweep["offset"], sweep["new"])
            figures[f"sampler{sampler}.aperture_{'rise' if rising else 'fall'}_ps"] = aperture * 1e12
            sweep = joined(state["tables"], rows_of(sampler, rising))
            settled = state["settled"][sampler]
            windows.append(decision_window(sweep["offset"], sweep["new"], sweep["resolve"], settled[rising],
                                           settled[1 - rising], 0.1 * state["to_q"][sampler]))
    setup, hold = window_of(windows)
    figures.update({"setup_ps": setup * 1e12, "hold_ps": hold * 1e12,
                    "clk_to_q_ps": max(state["to_q"].values()) * 1e12, "sampler_energy_pj": state["energy"] * 1e12})
    return figures


def offsets_coarse(folder, drive):
    """A coarse upward ramp of every sampler at once: each sampler's whole mV levels about its flip."""
    levels = np.repeat(np.array(COARSE_RAMP_MV)[:, None], len(SAMPLER_CLOCKS), axis=1)
    decisions, _ = ramp_run(folder, "sampler_ramp_coarse", levels, drive)
    return [ramp_window(COARSE_RAMP_MV, decisions[sampler]) for sampler in range(len(SAMPLER_CLOCKS))]


def offsets_fine(folder, drive, windows):
    """Every sampler up across its own window at the same time: each sampler's offset in mV."""
    decisions, seen = ramp_run(folder, "sampler_ramp_fine", sampler_ramps(windows), drive)
    return {f"sampler{sampler}.offset_mv": threshold_mv(seen[sampler], decisions[sampler])
            for sampler in range(len(SAMPLER_CLOCKS))}


def sampler_figures(folder, drive):
    """Per sampler: aperture of each data direction and offset; over the four: setup, hold and clock-to-q; and the
    energy of one decision, with every deck run one after the other."""
    state = sampler_fine(folder, drive, sampler_split(folder, drive, sampler_coarse(folder, drive)))
    return {**sampler_timing(state), **offsets_fine(folder, drive, offsets_coarse(folder, drive))}


# word hand-off

def deser_body(bits, period, stop, probes, drive):
    vdd, vref = spice.supply(), spice.vref()
    ui = period / 4
    first = START + period
    data_points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        edge = START + index * ui
        level = vdd * bit
        if level != data_points[-1][1]:
            data_points += [(edge - drive.edge / 1.6, data_points[-1][1]), (edge + drive.edge / 1.6, level)]

    # each sampler clock rises at the middle of its bit at the pad; s2d and the channel take about as long
    cards = []
    for (name, lag, (rise, fall), _) in PATHS:
        start = first + 0.5 * ui + lag * period
        cards += [f"v{name} {name}_source 0 {pwl(clock_points(start, period, stop, vdd))}",
                  f"r{name} {name}_source {name}_in {BENCH_DRIVE.ohms:.6g}",
                  f"x{name}_buffer {name}_in {name}_mid vdd 0 sampler_bench_inverter",
                  f"x{name}_driver {name}_mid {name} vdd 0 sampler_bench_inverter",
                  f"xs2d_{name} {name} {rise} {fall} vdd 0 s2d"]
    samplers = [f"xsampler{index} pad vref {clock} q{index} qb{index} vdds 0 sampler"
                for index, clock in enumerate(SAMPLER_CLOCKS)]
    # input loads of the logic's receive flip-flops, as in the lane
    loads = [f"xload_{net} {net} 0 0 vdd vdd load_{net} sky130_fd_sc_hd__inv_1"
             for net in [f"r{index}" for index in range(8)] + ["rxclk"]]
    window = f"from={first + DESER_START_PERIODS * period:.6e} to={stop:.6e}"
    lines = [kit_cell("sky130_fd_sc_hd__inv_1"), f"vdd vdd 0 {vdd}", f"vdds vdds 0 {vdd}", f"vddd vddd 0 {vdd}",
             f"vref vref 0 {vref}",
             f"vdata data_source 0 {pwl(data_points)}", f"rdata data_source pad_tx {drive.ohms:.6g}"]
    lines += channel_cards("pad_tx", "pad", "data") + cards + samplers
    lines += ["xdeser q0 q1 q2 q3 s0 s0b s90 s90b r0 r1 r2 r3 r4 r5 r6 r7 rxclk vddd 0 rx_deser"] + loads
    lines += [".subckt sampler_bench_inverter in out vdd vss",
              "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
              "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78",
              ".ends sampler_bench_inverter",
              f".meas tran deser_charge integ i(vddd) {window}", f".meas tran samplers_charge integ i(vdds) {window}"]
    return "\n".join(lines) + "\n" + control(STEP, stop, "WAVEFORMS", probes, ["vddd", "vdds"])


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


def deser_figures(folder, drive):
    period = FULL_PERIOD
    bits = prbs7(4 * DESER_PERIODS)
    stop = START + period * (bits.size / 4)
    probes = ["v(rxclk)", "v(pad)"] + [f"v(r{index})" for index in range(8)]
    values, times, waves = run_deck(folder, "deser", deser_body(bits, period, stop, probes, drive), probes,
                                    ["deser_charge", "samplers_charge"])
    start = START + period * (DESER_START_PERIODS + 1)
    received, setup, hold = word_slack(times, waves, start)
    errors, compared, _ = measure.align_bits(prbs7(127), received, 127)
    window = stop - (START + period + DESER_START_PERIODS * period)
    vdd = spice.supply()
    return {"deser_bit_errors": errors, "deser_bits": compared, "deser_setup_ps": setup * 1e12,
            "deser_hold_ps": hold * 1e12, "deser_power_w": vdd * -values["deser_charge"] / window}


def energy_pj_per_bit(strobe_power, sampler_energy_pj, deser_power, bit_rate=BIT_RATE, period=FULL_PERIOD):
    """Two strobe paths (W each), four samplers (pJ a decision, one decision a period each) and rx_deser (W)."""
    for name, value in (("strobe power", strobe_power), ("sampler energy", sampler_energy_pj),
                        ("rx_deser power", deser_power)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"the {name} {value!r} is not a positive number")
    samplers = 4 * sampler_energy_pj * 1e-12 / period
    return (2 * strobe_power + samplers + deser_power) / bit_rate * 1e12


def chosen_drive(drive, equivalent):
    """The pad driver: the transmit characterisation's equivalent where given, else drive."""
    if equivalent is not None:
        return driver_equivalent(equivalent)
    if not isinstance(drive, Drive):
        raise MeasurementError(f"no pad driver: {drive!r}")
    return drive


def probe_step(folder, drive=None, equivalent=None):
    return probe(folder, chosen_drive(drive, equivalent))


def strobe_step(folder, period, delays, drive=None, equivalent=None):
    return strobe_sweep(folder, period, delays, chosen_drive(drive, equivalent))


def coarse_step(folder, drive=None, equivalent=None):
    return sampler_coarse(folder, chosen_drive(drive, equivalent))


def split_step(folder, state, drive=None, equivalent=None):
    return sampler_split(folder, chosen_drive(drive, equivalent), state)


def fine_step(folder, state, drive=None, equivalent=None):
    return sampler_fine(folder, chosen_drive(drive, equivalent), state)


def ramp_coarse_step(folder, drive=None, equivalent=None):
    return offsets_coarse(folder, chosen_drive(drive, equivalent))


def ramp_fine_step(folder, windows, drive=None, equivalent=None):
    return offsets_fine(folder, chosen_drive(drive, equivalent), windows)


def deser_step(folder, drive=None, equivalent=None):
    return deser_figures(folder, chosen_drive(drive, equivalent))


def check_rates(rates):
    if 2 not in rates or not set(rates) <= set(RATES):
        raise ValueError(f"rates {rates!r} must hold 2 and may hold 1 (Gb/s)")
    return sorted(set(rates), reverse=True)


def steps(folder, rates=(2, 1), extras=True, drive=BENCH_DRIVE, equivalent=None):
    """The receive decks as steps: the probe and each rate's strobe sweep, the sampler sweeps one after another,
    the offset ramps, and with extras the word hand-off. equivalent names the step whose result holds the
    transmit driver's equivalent source, which every deck then takes as its pad driver in place of drive. Steps
    that can run at once have folders of their own."""
    from kutqa.bench import Step
    folder = Path(folder)

    def step(name, function, subfolder, arguments=(), needs=()):
        given = {"folder": folder / subfolder, **dict(arguments)}
        needed = dict(needs)
        if equivalent is None:
            given["drive"] = drive
        else:
            needed["equivalent"] = equivalent
        return Step(name, function, given, needed)

    found = [step("receive probe", probe_step, "probe")]
    for rate in check_rates(rates):
        prefix, period = RATES[rate]
        found.append(step(f"receive strobe {rate} Gb/s", strobe_step, f"strobe_{rate}", {"period": period},
                          {"delays": "receive probe"}))
    found += [step("receive sampler coarse", coarse_step, "sampler"),
              step("receive sampler split", split_step, "sampler", needs={"state": "receive sampler coarse"}),
              step("receive sampler fine", fine_step, "sampler", needs={"state": "receive sampler split"}),
              step("receive ramp coarse", ramp_coarse_step, "ramp"),
              step("receive ramp fine", ramp_fine_step, "ramp", needs={"windows": "receive ramp coarse"})]
    if extras:
        found.append(step("receive word hand-off", deser_step, "deser"))
    return found


def combine(results, rates=(2, 1), extras=True) -> dict:
    """Receive-side figures keyed for the model from the results of steps(). A superposed strobe table that misses
    its check code by more than the tolerance fails."""
    result = {}
    for rate in check_rates(rates):
        prefix, period = RATES[rate]
        measured, powers = results[f"receive strobe {rate} Gb/s"]
        if rate == 2:
            strobe_power = float(np.mean([np.mean(superposed_table(BASIS_CODES, [power[code] for code in BASIS_CODES]))
                                          for power in powers.values()]))
            result["receive.strobe_rise_fall_pct"] = rise_fall_pct(measured)
        misses = []
        for name, codes in measured.items():
            rise, fall, miss = strobe_figures(codes, (CHECK_CODES[name],))
            figures = line_figures(rise, fall)
            key = f"receive.{prefix}{name}."
            result[key + "strobe_rise_ps"] = [float(value) * 1e12 for value in rise]
            result[key + "strobe_fall_ps"] = [float(value) * 1e12 for value in fall]
            for figure in ("reach", "step", "min_step", "max_step"):
                result[key + f"strobe_{figure}_ps"] = figures[f"{figure}_ps"]
            result[key + "rise_fall_ps"] = figures["rise_fall_ps"]
            result[key + "superposition_error_steps"] = miss
            misses.append(miss)
        if max(misses) > SUPERPOSITION_TOLERANCE:
            raise MeasurementError(f"a superposed strobe table at {rate} Gb/s misses its check code by "
                                   f"{max(misses):.2f} of a step, more than {SUPERPOSITION_TOLERANCE}")
    middle = CODES // 2
    result["receive.strobe_path_difference_ps"] = (result["receive.dqs90.strobe_rise_ps"][middle]
                                                   - result["receive.dqs0.strobe_rise_ps"][middle])

    sampler = {**sampler_timing(results["receive sampler fine"]), **results["receive ramp fine"]}
    for name, value in sampler.items():
        if name != "sampler_energy_pj":
            result["receive." + name] = value

    if extras:
        deser = results["receive word hand-off"]
        for name in ("deser_bit_errors", "deser_bits", "deser_setup_ps", "deser_hold_ps"):
            result["receive." + name] = deser[name]
        result["receive.energy_pj_per_bit"] = energy_pj_per_bit(strobe_power, sampler["sampler_energy_pj"],
                                                                deser["deser_power_w"])
    result["receive.vref_v"] = spice.vref()
    return result


def characterise(folder, rates=(2, 1), extras=True, drive=BENCH_DRIVE) -> dict:
    """Receive-side figures at the corner, keyed for the model; rates in Gb/s, 2 among them. extras adds the word
    hand-off and energy, which the model does not read. drive is the source at each pad line's near end."""
    from kutqa import bench
    check_rates(rates)
    return combine(bench.run_steps(steps(folder, rates, extras, drive)), rates, extras)


def strobe_main(folder):
    """Print each path's rise-fall difference at every code measured, its delays at its worst code, and the worst
    rise-fall share of the two; 1 on any failure."""
    try:
        measured = strobe_check(folder)
        share = rise_fall_pct(measured)
        lines = []
        for name, codes in measured.items():
            shares = rise_fall_shares(codes)
            worst = max(shares, key=lambda code: abs(shares[code]))
            lines += [f"{name}_code{code}_rise_fall_ps = {(rise - fall) * 1e12:.2f}"
                      for code, (rise, fall) in sorted(codes.items())]
            lines += [f"{name}_worst_code = {worst}", f"{name}_worst_rise_ps = {codes[worst][0] * 1e12:.2f}",
                      f"{name}_worst_fall_ps = {codes[worst][1] * 1e12:.2f}"]
    except Exception as error:
        print(f"strobe check failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"strobe_rise_fall_pct = {share:.4g}")
    return 0


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments and arguments[0] == "strobe":
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            folder = Path(tempfile.gettempdir()) / "kutqa-receive" / f"{spice.corner_name()}-strobe"
        return strobe_main(folder)
    folder = Path(arguments[0]) if arguments else Path(tempfile.gettempdir()) / "kutqa-receive" / spice.corner_name()
    result = characterise(folder)
    for name, value in result.items():
        if isinstance(value, list):
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
