import math
import time
from dataclasses import dataclass

import numpy as np

from kutqa import measure
from kutqa.prbs import prbs7, reciprocal_prbs7

# Jitter and noise the model assumes. Every figure from the model, a bit error rate above all, is an estimate under
# these values, and ngspice's transient devices are silent, so the transistor lane carries none of them.
# Launch jitter is taken per edge and per line, uncorrelated: about 1.5 ps rms of supply-induced jitter through the
# buffers, corrector, skew line, s2d and mux4 of the clock path, and about 1 ps rms from the driver, in quadrature.
LAUNCH_JITTER_PS = 2.0
# Strobe jitter is taken per sampler clock edge: supply-induced jitter of strobe_rx, up to 1.4 ns of strobe_dl and
# the s2d.
STROBE_JITTER_PS = 2.0
# Sampler noise is input-referred per decision: thermal noise of a StrongARM input pair of a few um in sky130 is about
# 1 mV rms, doubled for supply and substrate noise at the receiver.
SAMPLER_NOISE_MV = 2.0

SAMPLE_PS = 5.0
BENCH_CK0_HIGH_ERROR_PS = -80.0
BENCH_CK90_HIGH_ERROR_PS = -40.0
BENCH_SKEW_PS = 30.0
PHASES = ("ck0", "ck90", "ck180", "ck270")
STROBES = ("dqs0", "dqs90")
# sampler k fires on the rising edge of its strobe path's true (rise) or complement (fall) output
SAMPLER_STROBES = ("dqs0", "dqs90", "dqs0", "dqs90")
SAMPLER_EDGES = ("rise", "rise", "fall", "fall")
NEIGHBOUR_SEEDS = (0x15, 0x6A)
DATA_SEED = 0x7F

# edge lists must settle within this of the other edge's levels, because each is scaled to one common swing
SETTLE_V = 0.01
CROSSTALK_SETTLE_V = 0.002
RANDOM_BLOCK = 1024


class CharacterisationError(ValueError):
    pass


# characterisation dict

def lookup(blocks, key):
    """blocks[key] with the dotted key taken flat, nested, or any mix of the two."""
    if not isinstance(blocks, dict):
        raise CharacterisationError(f"the characterisation is a {type(blocks).__name__}, not a dict")
    found = []

    def walk(node, parts):
        for split in range(len(parts), 0, -1):
            name = ".".join(parts[:split])
            if isinstance(node, dict) and name in node:
                if split == len(parts):
                    found.append(node[name])
                else:
                    walk(node[name], parts[split:])

    walk(blocks, key.split("."))
    if not found:
        raise CharacterisationError(f"characterisation key {key} is missing")
    if len(found) > 1:
        raise CharacterisationError(f"characterisation key {key} is given more than once")
    return found[0]


def number(blocks, key):
    value = lookup(blocks, key)
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise CharacterisationError(f"characterisation key {key} holds {value!r}, not a number")
    if not math.isfinite(float(value)):
        raise CharacterisationError(f"characterisation key {key} is not finite")
    return float(value)


def numbers(value, key, length=None):
    if isinstance(value, (str, bytes, dict)) or not hasattr(value, "__len__"):
        raise CharacterisationError(f"characterisation key {key} holds {type(value).__name__}, not a list")
    if any(isinstance(item, bool) or not isinstance(item, (int, float, np.integer, np.floating)) for item in value):
        raise CharacterisationError(f"characterisation key {key} holds an entry that is not a number")
    values = np.asarray(value, dtype=float)
    if values.ndim != 1 or (length is not None and values.size != length) or values.size < 2:
        expected = length or "two or more"
        raise CharacterisationError(f"characterisation key {key} holds {values.size} values, not {expected}")
    if not np.all(np.isfinite(values)):
        raise CharacterisationError(f"characterisation key {key} holds a value that is not finite")
    return values


def table(blocks, key, length=None):
    return numbers(lookup(blocks, key), key, length)


def rising(values, key):
    if not values[-1] > values[0]:
        raise CharacterisationError(f"characterisation key {key} runs from {values[0]:.4g} to {values[-1]:.4g}, "
                                    "not upwards")
    return values


def falling(values, key):
    if not values[-1] < values[0]:
        raise CharacterisationError(f"characterisation key {key} runs from {values[0]:.4g} to {values[-1]:.4g}, "
                                    "not downwards")
    return values


def period_ps(rate):
    if isinstance(rate, bool) or rate not in (1, 2):
        raise ValueError(f"rate {rate!r} is not 1 or 2 (Gb/s)")
    return 4000.0 / rate


@dataclass(frozen=True)
class Clock:
    period: float
    high: dict
    skew: np.ndarray
    search_shift: dict


@dataclass(frozen=True)
class Detector:
    duty_offset: float
    skew_offset: float


@dataclass(frozen=True)
class Link:
    low: float
    high: float
    rise_step: np.ndarray
    fall_step: np.ndarray
    crosstalk_rise: tuple
    crosstalk_fall: tuple
    strobe_rise: dict
    strobe_fall: dict
    apertures: np.ndarray
    offsets_mv: np.ndarray
    vref: float


def read_clock(blocks, rate):
    prefix = "clock." if rate == 2 else "clock.half."
    period = period_ps(rate)
    high = {}
    for phase in PHASES:
        key = f"{prefix}high_ps.{phase}"
        values = table(blocks, key, 32)
        if np.any(values <= 0) or np.any(values >= period):
            raise CharacterisationError(f"characterisation key {key} holds a high time outside 0 to {period:g} ps")
        high[phase] = rising(values, key) if phase in ("ck0", "ck90") else falling(values, key)
    skew = rising(table(blocks, f"{prefix}skew_ps", 63), f"{prefix}skew_ps")
    for name in ("step_dcc_ps", "step_skew_ps", "duty_range_ps", "skew_range_ps"):
        if not number(blocks, prefix + name) > 0:
            raise CharacterisationError(f"characterisation key {prefix}{name} is not positive")

    # search unit shift, ck0 first
    key = f"{prefix}search_shift_ps"
    shift = table(blocks, key, 2)
    if np.any(shift <= 0):
        raise CharacterisationError(f"characterisation key {key} holds a shift that is not positive")
    return Clock(period, high, skew, {"ck0": float(shift[0]), "ck90": float(shift[1])})


def read_detector(blocks, rate):
    prefix = "detector." if rate == 2 else "detector.half."
    number(blocks, "detector.window_error_ps")
    for kind in ("duty", "skew"):
        if not number(blocks, f"detector.gain_mv_per_ps.{kind}") > 0:
            raise CharacterisationError(f"characterisation key detector.gain_mv_per_ps.{kind} is not positive")
    return Detector(number(blocks, prefix + "duty_offset_ps"), number(blocks, prefix + "skew_offset_ps"))


def read_edges(blocks):
    """Far-pad edges of the data line scaled to one swing, and the neighbours' crosstalk: (low, high, rise, fall,
    crosstalk_rise, crosstalk_fall)."""
    rise = rising(table(blocks, "transmit.edges.rise"), "transmit.edges.rise")
    fall = falling(table(blocks, "transmit.edges.fall"), "transmit.edges.fall")
    if abs(rise[0] - fall[-1]) > SETTLE_V or abs(rise[-1] - fall[0]) > SETTLE_V:
        raise CharacterisationError(f"transmit.edges.rise ({rise[0]:.4f} to {rise[-1]:.4f} V) and transmit.edges.fall "
                                    f"({fall[0]:.4f} to {fall[-1]:.4f} V) do not settle to the same levels")
    low, high = (rise[0] + fall[-1]) / 2, (rise[-1] + fall[0]) / 2

    # scale both edges to one swing, so that a long run of alternating edges cannot drift
    rise_step = (rise - rise[0]) * (high - low) / (rise[-1] - rise[0])
    fall_step = (fall - fall[0]) * (high - low) / (fall[0] - fall[-1])

    crosstalk = {}
    for direction in ("rise", "fall"):
        key = f"transmit.edges.crosstalk_{direction}"
        lists = lookup(blocks, key)
        if isinstance(lists, (str, bytes, dict)) or not hasattr(lists, "__len__") \
                or len(lists) != len(NEIGHBOUR_SEEDS):
            raise CharacterisationError(f"characterisation key {key} is not a list of {len(NEIGHBOUR_SEEDS)} lists, "
                                        "one a neighbour")
        steps = []
        for index in range(len(lists)):
            values = numbers(lists[index], f"{key}[{index}]")
            if abs(values[0]) > CROSSTALK_SETTLE_V or abs(values[-1]) > CROSSTALK_SETTLE_V:
                raise CharacterisationError(f"characterisation key {key}[{index}] does not start and end at 0 V")
            # remove the residual end value, so that a long run cannot drift
            steps.append(values - values[-1] * np.arange(values.size) / (values.size - 1))
        crosstalk[direction] = tuple(steps)
    return low, high, rise_step, fall_step, crosstalk["rise"], crosstalk["fall"]


def read_link(blocks, rate):
    """Transmit edges, the rate's strobe tables, and each sampler's apertures and offset."""
    low, high, rise_step, fall_step, crosstalk_rise, crosstalk_fall = read_edges(blocks)
    period_ps(rate)
    prefix = "receive." if rate == 2 else "receive.half."
    strobe_rise, strobe_fall = {}, {}
    for strobe in STROBES:
        for tables, edge in ((strobe_rise, "rise"), (strobe_fall, "fall")):
            key = f"{prefix}{strobe}.strobe_{edge}_ps"
            values = rising(table(blocks, key, 64), key)
            if np.any(values <= 0):
                raise CharacterisationError(f"characterisation key {key} holds a delay that is not positive")
            tables[strobe] = values
    apertures = np.array([[number(blocks, f"receive.sampler{sampler}.aperture_{edge}_ps") for edge in ("rise", "fall")]
                          for sampler in range(4)])
    offsets = np.array([number(blocks, f"receive.sampler{sampler}.offset_mv") for sampler in range(4)])
    vref = number(blocks, "receive.vref_v")
    if not low < vref < high:
        raise CharacterisationError(f"receive.vref_v {vref:.4g} V lies outside the pad's levels {low:.4g} to "
                                    f"{high:.4g} V")
    return Link(low, high, rise_step, fall_step, crosstalk_rise, crosstalk_fall, strobe_rise, strobe_fall, apertures,
                offsets, vref)


def check_rates(rates):
    if isinstance(rates, (str, bytes)) or not hasattr(rates, "__iter__"):
        raise ValueError(f"rates {rates!r} is not a list of rates")
    rates = tuple(rates)
    if not rates or any(isinstance(rate, bool) or rate not in (1, 2) for rate in rates):
        raise ValueError(f"rates {rates!r} is not one or both of 2 and 1 (Gb/s)")
    return rates


def check_blocks(blocks, rates=(2, 1)):
    """Read every key the model reads at the rates given, so that a missing or garbled key fails at once."""
    for rate in check_rates(rates):
        read_clock(blocks, rate)
        read_detector(blocks, rate)
        read_link(blocks, rate)


# clock path

def at_code(values, code, name, low=0):
    """Table value at a code, interpolated between whole codes."""
    if isinstance(code, bool) or not isinstance(code, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} = {code!r} is not a code")
    if not low <= code <= low + values.size - 1:
        raise ValueError(f"{name} = {code} lies outside {low} to {low + values.size - 1}")
    return float(np.interp(code - low, np.arange(values.size), values))


def phase_rises(period, high, skew):
    """Rising edges of the four phases, ps after ck0's.

    ck180 and ck270 are the complements of ck0 and ck90 from the s2d, with each high time centred on the low time of
    its partner, so a difference of the two high times moves both edges of the complement equally.
    """
    ck90 = period / 4 + skew
    return {"ck0": 0.0, "ck90": ck90, "ck180": (period + high["ck0"] - high["ck180"]) / 2,
            "ck270": ck90 + (period + high["ck90"] - high["ck270"]) / 2}


def clock_state(clock, dcc0, dcc90, skew0, skew90, ck0_high_error_ps=BENCH_CK0_HIGH_ERROR_PS,
                ck90_high_error_ps=BENCH_CK90_HIGH_ERROR_PS, skew_ps=BENCH_SKEW_PS):
    """High times, rising edges, duty errors and skews of the four phases at the given codes.

    The tables hold the bench's input distortion, and an input high time or skew that differs moves the outputs one
    for one.
    """
    period = clock.period
    shift0 = ck0_high_error_ps - BENCH_CK0_HIGH_ERROR_PS
    shift90 = ck90_high_error_ps - BENCH_CK90_HIGH_ERROR_PS
    high = {"ck0": at_code(clock.high["ck0"], dcc0, "dcc0") + shift0,
            "ck180": at_code(clock.high["ck180"], dcc0, "dcc0") - shift0,
            "ck90": at_code(clock.high["ck90"], dcc90, "dcc90") + shift90,
            "ck270": at_code(clock.high["ck270"], dcc90, "dcc90") - shift90}
    at_code(np.zeros(32), skew0, "skew0")
    at_code(np.zeros(32), skew90, "skew90")
    skew = at_code(clock.skew, skew90 - skew0, "skew90 - skew0", low=-31) + skew_ps - BENCH_SKEW_PS
    return quadrature_state(period, high, phase_rises(period, high, skew))


def quadrature_state(period, high, rises):
    """Duty errors and skews of the four phases from their high times and rising edges.

    Duty is read from each phase's high time and from each phase's rise to its complement's rise, less half a
    period (pair_duty_pct). Skew is read at all four spacings between one phase's rise and the next one's.
    """
    duty = {phase: 100.0 * (high[phase] - period / 2) / period for phase in PHASES}
    pair_duty = {f"{true}_{complement}": 100.0 * (rises[complement] - rises[true] - period / 2) / period
                 for true, complement in (("ck0", "ck180"), ("ck90", "ck270"))}
    skews = {}
    for index, early in enumerate(PHASES):
        late = PHASES[(index + 1) % 4]
        wrap = period if late == "ck0" else 0.0
        skews[f"{early}_{late}"] = rises[late] + wrap - rises[early] - period / 4
    worst_skew = max(skews.values(), key=abs)
    return {"period_ps": period, "high_ps": high, "rise_ps": rises, "duty_pct": duty, "pair_duty_pct": pair_duty,
            "skews_ps": skews, "skew_0_90_ps": skews["ck0_ck90"], "skew_ps": worst_skew,
            "duty_error_pct": max(abs(value) for value in [*duty.values(), *pair_duty.values()]),
            "skew_error_ps": abs(worst_skew)}


def launch_offsets(clock, period):
    """Each phase's rising edge less its ideal place, from a clock dict of clock_state or ClockPlant.residual."""
    if clock is None:
        return np.zeros(4)
    if not isinstance(clock, dict):
        raise ValueError("the clock must be a dict from ClockPlant.residual")
    for key in ("period_ps", "rise_ps"):
        if key not in clock:
            raise ValueError(f"the clock dict has no {key}")
    if abs(float(clock["period_ps"]) - period) > 1e-6:
        raise ValueError(f"the clock dict is for a {clock['period_ps']} ps period, not {period:g} ps")
    missing = [phase for phase in PHASES if phase not in clock["rise_ps"]]
    if missing:
        raise ValueError(f"the clock dict has no rising edge for {', '.join(missing)}")
    rises = np.array([float(clock["rise_ps"][phase]) for phase in PHASES])
    if not np.all(np.isfinite(rises)):
        raise ValueError("the clock dict holds a value that is not finite")
    return rises - np.arange(4) * period / 4


# detector

def xor_high(period, skew, divider_phase):
    """High time a period of the XOR of the two dividers: T/4 + s with the dividers in phase, its complement if not."""
    return period / 4 + skew if divider_phase == 0 else 3 * period / 4 - skew


def balance_error(period, high, mode):
    """Integrator imbalance in ps: duty weighs the high time 2 units against 2, skew 3 units against 1."""
    units_p, units_n = (2, 2) if mode == 0 else (3, 1)
    return (units_p * high - units_n * (period - high)) / (units_p + units_n)


def detector_q(error, offset, swap):
    """det_q: with swap 0, q = 1 below the offset; swap exchanges the integrators, so q = 1 above minus the offset."""
    return int(error < offset) if not swap else int(error > -offset)


# transmit and receive

def crossing_time(step, start, level):
    """First time, ps after t = 0 of an edge list, that start + step crosses level."""
    wave = start + step
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise CharacterisationError(f"an edge never crosses {level:.4g} V")
    first = index[0]
    return SAMPLE_PS * (first + (level - wave[first]) / (wave[first + 1] - wave[first]))


class Normal:
    """Gaussian numbers by index, the same whichever window asks for them."""

    def __init__(self, seed, stream):
        self.seed, self.stream, self.cache = seed, stream, {}

    def __call__(self, index):
        index = np.asarray(index, dtype=np.int64)
        if index.size and index.min() < 0:
            raise ValueError("a random index is negative")
        values = np.empty(index.shape)
        blocks = index // RANDOM_BLOCK
        for block in np.unique(blocks):
            if block not in self.cache:
                generator = np.random.default_rng([self.seed, self.stream, int(block)])
                self.cache[block] = generator.standard_normal(RANDOM_BLOCK)
            chosen = blocks == block
            values[chosen] = self.cache[block][index[chosen] % RANDOM_BLOCK]
        return values


def superpose(times, directions, start, count, rise_step, fall_step, base):
    """Waveform at start + k * SAMPLE_PS from edges launched at times (ps), each a step list shifted to its time.

    A step list is the deviation from the level before the edge, zero at its start and held at its last value after
    its end. Shifts between samples interpolate the step linearly.
    """
    memory = max(rise_step.size, fall_step.size) + 2
    grid_start = start - memory * SAMPLE_PS
    settled = times < grid_start
    level = (base + rise_step[-1] * np.count_nonzero(settled & directions)
             + fall_step[-1] * np.count_nonzero(settled & ~directions))
    length = count + memory
    active = ~settled & (times < start + count * SAMPLE_PS)
    slopes = np.zeros(length + memory)
    for step, chosen in ((rise_step, active & directions), (fall_step, active & ~directions)):
        slope = np.diff(step, prepend=0.0)
        offsets = np.arange(slope.size + 1)
        for part in np.array_split(np.nonzero(chosen)[0], max(1, np.count_nonzero(chosen) // 2048)):
            if part.size == 0:
                continue
            position = (times[part] - grid_start) / SAMPLE_PS
            whole = np.floor(position).astype(np.int64)
            fraction = (position - whole)[:, None]
            weights = (1 - fraction) * np.append(slope, 0.0) + fraction * np.insert(slope, 0, 0.0)
            slopes += np.bincount((whole[:, None] + offsets).ravel(), weights.ravel(), slopes.size)
    return (level + np.cumsum(slopes[:length]))[memory:]


def line_edges(bits, before=0):
    """Edge indices and directions of a line whose level before bits[0] is `before`."""
    bits = np.asarray(bits, dtype=np.int64)
    previous = np.concatenate([[before], bits[:-1]])
    index = np.nonzero(bits != previous)[0]
    return index, bits[index] == 1


class Lane:
    """Transmit, channel, strobes and samplers of one lane at one rate, with the stated jitter and noise."""

    def __init__(self, link, rate, clock=None, seed=1, launch_jitter_ps=LAUNCH_JITTER_PS,
                 strobe_jitter_ps=STROBE_JITTER_PS, noise_mv=SAMPLER_NOISE_MV):
        self.link, self.period = link, period_ps(rate)
        self.unit = self.period / 4
        self.offsets = launch_offsets(clock, self.period)
        for name, value in (("launch_jitter_ps", launch_jitter_ps), ("strobe_jitter_ps", strobe_jitter_ps),
                            ("noise_mv", noise_mv)):
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} = {value} is not a non-negative number")
        self.launch_jitter, self.strobe_jitter, self.noise = launch_jitter_ps, strobe_jitter_ps, noise_mv / 1000
        self.thresholds = link.vref + link.offsets_mv / 1000
        self.random = {name: Normal(seed, stream) for stream, name in
                       enumerate(("data", "neighbour0", "neighbour1", "dqs0", "dqs90", "strobe", "noise"))}
        self.neighbour_patterns = [reciprocal_prbs7(127, state) for state in NEIGHBOUR_SEEDS]
        self.rise_cross = crossing_time(link.rise_step, link.low, link.vref)
        self.fall_cross = crossing_time(link.fall_step, link.high, link.vref)
        self.memory = max(link.rise_step.size, link.fall_step.size,
                          *(step.size for step in link.crosstalk_rise + link.crosstalk_fall)) * SAMPLE_PS

        # The apertures hold each sampler's own offset at the pad's edge rate, so the instants at which the pad is
        # held against the offset threshold move by the offset over the pad's slope at vref.
        rise_slope = slope_at(link.rise_step, self.rise_cross)
        fall_slope = -slope_at(link.fall_step, self.fall_cross)
        offsets = link.offsets_mv / 1000
        self.instant_shift = np.stack([offsets / rise_slope, -offsets / fall_slope], axis=1)

    def launch(self, slots, stream):
        """Launch times of slots (bit places: slot i at phase i mod 4 of period i // 4) on one line."""
        slots = np.asarray(slots, dtype=np.int64)
        return ((slots // 4) * self.period + (slots % 4) * self.unit + self.offsets[slots % 4]
                + self.launch_jitter * self.random[stream](slots))

    def boundaries(self, slots):
        """Nominal times at which each slot's leading crossing reaches the pad, the mean of a rise and a fall."""
        slots = np.asarray(slots, dtype=np.int64)
        return slots * self.unit + self.offsets[slots % 4] + (self.rise_cross + self.fall_cross) / 2

    def pad(self, bits, start, count):
        """Receiver-pad voltage of the data line at start + k * SAMPLE_PS, with the neighbours' crosstalk.

        Only bits launched within the memory of the edge lists before the window are superposed; earlier ones are
        settled and set the starting level.
        """
        link = self.link
        bits = np.asarray(bits, dtype=np.int64)
        first = min(len(bits), max(0, int((start - self.memory) // self.unit) - 4))
        last = min(len(bits), max(first, int((start + count * SAMPLE_PS) // self.unit) + 4))
        before = int(bits[first - 1]) if first > 0 else 0
        index, directions = line_edges(bits[first:last], before)
        wave = superpose(self.launch(index + first, "data"), directions, start, count, link.rise_step, link.fall_step,
                         link.high if before else link.low)
        places = np.arange(first, last)
        for neighbour in range(len(link.crosstalk_rise)):
            pattern = self.neighbour_patterns[neighbour]
            before = int(pattern[(first - 1) % 127]) if first > 0 else 0
            index, directions = line_edges(pattern[places % 127], before)
            wave += superpose(self.launch(index + first, f"neighbour{neighbour}"), directions, start, count,
                              link.crosstalk_rise[neighbour], link.crosstalk_fall[neighbour], 0.0)
        return wave

    def strobe_crossings(self, strobe, periods):
        """Times the dqs pad crosses vref, rising and falling, in each strobe period (dqs0 1100, dqs90 0110)."""
        link = self.link
        periods = np.asarray(periods, dtype=np.int64)
        first, last = int(periods.min()), int(periods.max())
        if not np.array_equal(periods, np.arange(first, last + 1)):
            raise ValueError("strobe periods must run one after another")

        # start early enough that the edges before the first period have settled
        earliest = max(0, first - int(self.memory // self.period) - 1)
        edges = np.arange(2 * earliest, 2 * last + 2)
        slots = 4 * (edges // 2) + 2 * (edges % 2) + (1 if strobe == "dqs90" else 0)
        times = self.launch(slots, strobe)
        directions = edges % 2 == 0
        start = float(times.min()) - SAMPLE_PS
        count = int((float(times.max()) + self.period / 2 - start) / SAMPLE_PS) + 2
        wave = superpose(times, directions, start, count, link.rise_step, link.fall_step, link.low)
        grid = start + SAMPLE_PS * np.arange(count)
        upward = measure.crossings(grid, wave, link.vref, +1)
        downward = measure.crossings(grid, wave, link.vref, -1)
        every = np.sort(np.concatenate([upward, downward]))
        found = np.empty(times.size)
        for chosen, crossings in ((directions, upward), (~directions, downward)):
            place = np.searchsorted(crossings, times[chosen])
            if np.any(place >= crossings.size):
                raise CharacterisationError(f"{strobe} does not cross vref after an edge")
            found[chosen] = crossings[place]
        if np.any(found >= times + self.period / 2):
            raise CharacterisationError(f"{strobe} does not cross vref within half a period of an edge")
        following = np.searchsorted(every, found, side="right")
        limit = np.concatenate([times[1:], [np.inf]])
        if np.any((following < every.size) & (every[np.minimum(following, every.size - 1)] < limit)):
            raise CharacterisationError(f"{strobe} crosses vref more than once between two of its edges")
        found = found[2 * (first - earliest):]
        return found[0::2], found[1::2]

    def clock_edges(self, codes, periods):
        """Sampler clock rising edges [period, sampler] for strobe codes (dqs0, dqs90)."""
        link = self.link
        code = dict(zip(STROBES, codes))
        crossings = {strobe: self.strobe_crossings(strobe, periods) for strobe in STROBES}
        columns = []
        for strobe, edge in zip(SAMPLER_STROBES, SAMPLER_EDGES):
            rise, fall = crossings[strobe]
            if edge == "rise":
                columns.append(rise + at_code(link.strobe_rise[strobe], code[strobe], strobe))
            else:
                columns.append(fall + at_code(link.strobe_fall[strobe], code[strobe], strobe))
        slots = 4 * np.asarray(periods, dtype=np.int64)[:, None] + np.arange(4)
        return np.stack(columns, axis=1) + self.strobe_jitter * self.random["strobe"](slots)

    def instants(self, clock_edges):
        """Instants [period, sampler] at which the pad is held against each sampler's threshold, for rising and for
        falling data."""
        apertures = self.link.apertures + self.instant_shift
        return clock_edges + apertures[:, 0], clock_edges + apertures[:, 1]

    def window(self, bits, clock_edges):
        """Pad waveform (grid, volts) over the span of the sampler edges, with room for the runs that bound them."""
        reach = float(np.abs(self.link.apertures + self.instant_shift).max())
        start = math.floor((float(clock_edges.min()) - reach - 3 * self.period) / SAMPLE_PS) * SAMPLE_PS
        stop = float(clock_edges.max()) + reach + 3 * self.period
        count = int((stop - start) / SAMPLE_PS) + 2
        wave = self.pad(bits, start, count)
        grid = start + SAMPLE_PS * np.arange(count)
        return grid, wave

    def decide(self, grid, wave, clock_edges, periods):
        slots = 4 * np.asarray(periods, dtype=np.int64)[:, None] + np.arange(4)
        threshold = self.thresholds + self.noise * self.random["noise"](slots)
        rising, falling = self.instants(clock_edges)
        high_rising = np.interp(rising, grid, wave) > threshold
        high_falling = np.interp(falling, grid, wave) > threshold

        # With the rising instant the later, the pad can differ at the two instants only through a rise before the
        # rising instant or a fall after the falling one, and either decides a one; otherwise both must be high.
        return np.where(rising >= falling, high_rising | high_falling, high_rising & high_falling).astype(int)

    def lags(self, codes):
        """Per sampler, the lag from slot 4n + k to the slot whose unit interval at the pad holds its decision
        instant, the median over 64 periods."""
        periods = np.arange(8, 72)
        middle = self.clock_edges(codes, periods) + self.link.apertures.mean(axis=1)
        slots = 4 * periods[:, None] + np.arange(4)
        return np.floor(np.median((middle - self.boundaries(slots)) / self.unit, axis=0)).astype(int)


def slope_at(step, time):
    """Slope of an edge list, V/ps, at a time after its start."""
    return float(np.interp(time, SAMPLE_PS * np.arange(step.size), np.gradient(step, SAMPLE_PS)))


def compare(lane, codes, data, first, count):
    """The samplers that take slots first to first + count - 1 of data (slot s launches data[s]) at strobe codes
    (dqs0, dqs90): their decisions, the bits expected, and the signed margin of each bit at the pad."""
    data = np.asarray(data, dtype=np.int64)
    if data.ndim != 1 or not np.isin(data, (0, 1)).all():
        raise ValueError("data must be a list of 0 and 1")
    if not (isinstance(first, (int, np.integer)) and isinstance(count, (int, np.integer))) or first < 1 or count < 1 \
            or first + count >= data.size:
        raise ValueError(f"slots {first} to {first + count - 1} do not lie inside the {data.size} bits of data")
    lags = lane.lags(codes)
    places = sorted((sampler + lag) % 4 for sampler, lag in enumerate(lags))
    if places != [0, 1, 2, 3]:
        raise ValueError(f"the samplers take bits {places} of each four: the strobe codes are not trained")

    # strobe periods whose samplers take the slots compared
    periods = np.arange(max(0, (first - int(lags.max())) // 4 - 1), (first + count - int(lags.min())) // 4 + 2)
    own = 4 * periods[:, None] + np.arange(4) + lags
    keep = (own >= first) & (own < first + count)
    periods, own, keep = periods[keep.any(axis=1)], own[keep.any(axis=1)], keep[keep.any(axis=1)]
    if np.count_nonzero(keep) != count:
        raise ValueError(f"{np.count_nonzero(keep)} of {count} slots are taken by a sampler")

    edges = lane.clock_edges(codes, periods)
    grid, wave = lane.window(data, edges)
    decisions = lane.decide(grid, wave, edges, periods)[keep]
    slots = own[keep]
    samplers = np.nonzero(keep)[1]
    leading, trailing, isolated = measure.bit_margins(grid, wave, lane.link.vref, data,
                                                      lane.boundaries(np.arange(data.size)), slots, edges[keep],
                                                      lane.link.apertures[samplers])
    return {"decisions": decisions, "expected": data[slots], "slots": slots, "samplers": samplers,
            "periods": periods, "lags": [int(lag) for lag in lags], "leading_ps": leading, "trailing_ps": trailing,
            "isolated": isolated}


# runs

CODE_NAMES = ("dcc0", "dcc90", "skew0", "skew90", "dqs0", "dqs90")
# the divider inversion bit travels with the logic's code set, and only the detector uses it
DETECTOR_CODE_NAMES = ("inv",)


def check_codes(codes):
    if not isinstance(codes, dict):
        raise ValueError("codes must be a dict")
    missing = [name for name in CODE_NAMES if name not in codes]
    unknown = [name for name in codes if name not in CODE_NAMES + DETECTOR_CODE_NAMES]
    if missing or unknown:
        raise ValueError(f"codes: missing {missing}, unknown {unknown}")


def read_offsets(offsets):
    """Detector offsets in ps that stand in for the characterised ones, as a test case injects them."""
    allowed = {"duty_offset_ps", "skew_offset_ps"}
    if offsets is None:
        return {}
    if not isinstance(offsets, dict):
        raise ValueError("offsets must be a dict")
    unknown = set(offsets) - allowed
    if unknown:
        raise ValueError(f"unknown offsets {sorted(unknown)}; known are {sorted(allowed)}")
    for name, value in offsets.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise ValueError(f"offset {name} = {value!r} is not a finite number")
    return dict(offsets)


def clock_inputs(options):
    """Take the input distortion keywords of clock_state out of a run's keywords."""
    names = ("ck0_high_error_ps", "ck90_high_error_ps", "skew_ps")
    return {name: options.pop(name) for name in names if name in options}


def build_lane(blocks, codes, rate, seed, options):
    """The clock state at the codes and the lane that it launches, from a run's keywords."""
    check_codes(codes)
    clock_options = clock_inputs(options)
    check_blocks(blocks, (rate,))
    clock = clock_state(read_clock(blocks, rate), codes["dcc0"], codes["dcc90"], codes["skew0"], codes["skew90"],
                        **clock_options)
    return clock, Lane(read_link(blocks, rate), rate, clock, seed, **options)


def sampler_lags(blocks, codes, rate):
    """Lags of the four samplers at the codes, by the model's timing without jitter (Lane.lags)."""
    _, lane = build_lane(blocks, codes, rate, 1, {"launch_jitter_ps": 0.0, "strobe_jitter_ps": 0.0, "noise_mv": 0.0})
    return [int(lag) for lag in lane.lags((codes["dqs0"], codes["dqs90"]))]


def run_bits(blocks, codes, rate, data, first, count, seed=1, **options):
    """The model with data[s] launched in slot s, compared over slots first to first + count - 1.

    The clock path sits at the codes with the bench's input distortion (ck0_high_error_ps, ck90_high_error_ps and
    skew_ps may be given), and the lane carries the stated jitter and noise (launch_jitter_ps, strobe_jitter_ps and
    noise_mv may be given). Each sampler is compared with the slot that its lag gives. The margin is measure's signed
    sampling margin over the bits compared, and the strobe centre errors are those of measure.strobe_centre_errors.
    """
    started = time.process_time()
    clock, lane = build_lane(blocks, codes, rate, seed, options)
    found = compare(lane, (codes["dqs0"], codes["dqs90"]), data, first, count)
    wrong = found["decisions"] != found["expected"]
    errors = [int(np.count_nonzero(wrong[found["samplers"] == sampler])) for sampler in range(4)]
    centre = measure.strobe_centre_errors(found["leading_ps"], found["trailing_ps"], found["samplers"])
    return {"bit_errors": int(sum(errors)), "bits": int(found["slots"].size),
            "margin_ps": measure.sampling_margin(found["leading_ps"], found["trailing_ps"]),
            "strobe_centre_errors_ps": centre, "strobe_centre_error_ps": measure.worst(centre.values()),
            "errors_by_sampler": errors, "lags": found["lags"], "clock": clock,
            "cpu_s": time.process_time() - started}


def prbs_run(blocks, codes, rate, bits=32767, seed=1, **options):
    """Long PRBS7 on the model with the trained codes (run_bits): bit_errors, bits, margin_ps and the run's details.

    Mismatch acts through the blocks of the sample, and detector offsets only through the codes that the logic
    found with them.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 127:
        raise ValueError("a run compares at least 127 bits")
    check_blocks(blocks, (rate,))
    link = read_link(blocks, rate)

    # a lead-in, the bits compared, and a tail that covers the longest strobe delay and the runs that bound the last
    lead = 16
    reach = (max(max(table.max() for table in link.strobe_rise.values()),
                 max(table.max() for table in link.strobe_fall.values()))
             + 2 * SAMPLE_PS * max(link.rise_step.size, link.fall_step.size) + float(np.abs(link.apertures).max()))
    tail = 4 * (int(reach / period_ps(rate)) + 3) + 8
    return run_bits(blocks, codes, rate, prbs7(lead + bits + tail, DATA_SEED), lead, bits, seed, **options)


def centred_codes(blocks, rate):
    """Strobe codes that put both of each strobe's samplers within half a code step of the middle of an eye, by the
    nominal timing, taking of those the code nearest mid-range."""
    link = read_link(blocks, rate)
    lane = Lane(link, rate, launch_jitter_ps=0.0, strobe_jitter_ps=0.0, noise_mv=0.0)
    data = (lane.rise_cross + lane.fall_cross) / 2
    codes = {}
    for strobe in STROBES:
        error = np.zeros(64)
        for sampler in range(4):
            if SAMPLER_STROBES[sampler] != strobe:
                continue
            if SAMPLER_EDGES[sampler] == "rise":
                delay = lane.rise_cross + link.strobe_rise[strobe]
            else:
                delay = lane.fall_cross + link.strobe_fall[strobe]
            place = (delay + link.apertures[sampler].mean() - data) / lane.unit
            error = np.maximum(error, np.abs(place % 1.0 - 0.5))
        rise = link.strobe_rise[strobe]
        step = np.concatenate([np.diff(rise), [rise[-1] - rise[-2]]]) / lane.unit
        near = np.nonzero(error <= np.maximum(step / 2, error.min()))[0]
        codes[strobe] = int(near[np.argmin(np.abs(near - 32))])
    return codes


def eye_centres(blocks, rate):
    """Each strobe's eye centres in range, as codes interpolated between whole codes, earliest first: the codes at
    which the mean place of the strobe's two samplers lies in the middle of a unit interval by the nominal timing
    (the timing of centred_codes)."""
    link = read_link(blocks, rate)
    lane = Lane(link, rate, launch_jitter_ps=0.0, strobe_jitter_ps=0.0, noise_mv=0.0)
    data = (lane.rise_cross + lane.fall_cross) / 2
    centres = {}
    for strobe in STROBES:
        places = []
        for sampler in range(4):
            if SAMPLER_STROBES[sampler] != strobe:
                continue
            if SAMPLER_EDGES[sampler] == "rise":
                delay = lane.rise_cross + link.strobe_rise[strobe]
            else:
                delay = lane.fall_cross + link.strobe_fall[strobe]
            places.append((delay + link.apertures[sampler].mean() - data) / lane.unit)
        place = np.mean(places, axis=0)
        if np.any(np.diff(place) <= 0):
            raise CharacterisationError(f"{strobe}'s sampling place does not rise with its code")
        middles = np.arange(math.ceil(place[0] - 0.5), math.floor(place[-1] - 0.5) + 1) + 0.5
        centres[strobe] = [float(value) for value in np.interp(middles, place, np.arange(place.size))]
    return centres


def pad_eye(blocks, codes, rate, bits=4096, seed=1, **options):
    """Print and return the eye at the receiver pad (width in UI, height in V) over the bits simulated."""
    _, lane = build_lane(blocks, codes, rate, seed, options)
    lead = 16
    sent = prbs7(lead + bits, DATA_SEED)
    start, end = lane.boundaries([lead, lead + bits - 1])
    count = int((end - start) / SAMPLE_PS)
    wave = lane.pad(sent, start, count)
    grid = start + SAMPLE_PS * np.arange(count)
    width, height = measure.eye(grid * 1e-12, wave, lane.unit * 1e-12, lane.link.vref, start * 1e-12)
    print(f"model eye at the receiver pad, {rate} Gb/s, {bits} bits: width {width:.3f} UI, height {height:.3f} V")
    return width, height
