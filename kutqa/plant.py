import numpy as np

from kutqa import measure, model

# nominal characterisation values, stated; nominal_blocks() is an equation model of them and not a simulation
VDD = 1.8
VREF = 0.9
DCC_STEP_PS = 9.0
# the search unit is half a corrector's unit, so it lengthens the high time by half a step
SEARCH_SHIFT_PS = DCC_STEP_PS / 2
SKEW_STEP_PS = 2.6
STROBE_STEP_PS = 22.0
STROBE_ZERO_CODE_PS = 150.0
APERTURE_PS = 10.0
CLOCK_PATH_PS = 1350.0
DETECTOR_GAIN_MV_PER_PS = {"duty": 1.1, "skew": 1.3}
DRIVER_OHMS = 100.0
DRIVER_DELAY_PS = 100.0
DRIVER_RAMP_PS = 75.0
LINE_OHMS = 20.0
LINE_FARADS = 0.8e-12
NEIGHBOUR_FARADS = 0.1e-12
PAD_FARADS = 150e-15
LINE_SEGMENTS = 16
EDGE_LENGTH_PS = 3000.0


# nominal characterisation

def line_responses(segments=LINE_SEGMENTS):
    """Far-pad voltage of the middle of three coupled RC lines, for a ramp at the driver of the middle line and of
    an outer line, and the middle line's near-pad voltage for its own ramp, sampled every model.SAMPLE_PS from the
    phase's rising edge.

    Each line: a driver of DRIVER_OHMS whose open-circuit voltage ramps 0 to VDD in DRIVER_RAMP_PS after
    DRIVER_DELAY_PS, a pad, a ladder of equal segments holding LINE_OHMS and LINE_FARADS (NEIGHBOUR_FARADS of it to
    each neighbour), and a pad at the far end.
    """
    nodes = segments + 1
    size = 3 * nodes
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def connect(matrix, first, second, value):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    for line in range(3):
        base = line * nodes
        conductance[base, base] += 1 / DRIVER_OHMS
        capacitance[base, base] += PAD_FARADS
        capacitance[base + segments, base + segments] += PAD_FARADS
        for node in range(1, nodes):
            connect(conductance, base + node - 1, base + node, segments / LINE_OHMS)
            capacitance[base + node, base + node] += (LINE_FARADS - 2 * NEIGHBOUR_FARADS) / segments
    for outer in (0, 2):
        for node in range(1, nodes):
            connect(capacitance, outer * nodes + node, nodes + node, NEIGHBOUR_FARADS / segments)

    # modal solution of C dv/dt + G v = u(t) / R at the driven node, for a ramp in u
    # scipy is imported only here, because every simulator run of the logic imports this module and would pay
    # about a second for it
    from scipy.linalg import eigh
    rates, modes = eigh(conductance, capacitance)
    times = np.arange(round(EDGE_LENGTH_PS / model.SAMPLE_PS) + 1) * model.SAMPLE_PS
    since = np.maximum(times - DRIVER_DELAY_PS, 0.0)[:, None] * 1e-12
    ramp = DRIVER_RAMP_PS * 1e-12
    held = np.minimum(since, ramp)
    with np.errstate(over="ignore"):
        integral = held - (np.exp(-rates * (since - held)) - np.exp(-rates * since)) / rates
    responses = []
    for seen, driven in ((nodes + segments, nodes), (nodes + segments, 0), (nodes, nodes)):
        weights = modes[seen] * modes[driven] / DRIVER_OHMS / rates
        responses.append(VDD * (integral / ramp) @ weights)
    return responses


def nominal_blocks():
    """Characterisation dict of every key the model reads, from the plan's equations and stated values.

    This is an equation model of the nominal design for tests and for the logic's benches, not a simulation.
    """
    blocks = {}
    for prefix, period in (("clock.", 2000.0), ("clock.half.", 4000.0)):
        codes = np.arange(32)
        ck0 = period / 2 + model.BENCH_CK0_HIGH_ERROR_PS + (codes - 16) * DCC_STEP_PS
        ck90 = period / 2 + model.BENCH_CK90_HIGH_ERROR_PS + (codes - 16) * DCC_STEP_PS
        blocks[prefix + "high_ps.ck0"] = ck0.tolist()
        blocks[prefix + "high_ps.ck90"] = ck90.tolist()
        blocks[prefix + "high_ps.ck180"] = (period - ck0).tolist()
        blocks[prefix + "high_ps.ck270"] = (period - ck90).tolist()
        blocks[prefix + "skew_ps"] = (model.BENCH_SKEW_PS + np.arange(-31, 32) * SKEW_STEP_PS).tolist()
        blocks[prefix + "step_dcc_ps"] = DCC_STEP_PS
        blocks[prefix + "search_shift_ps"] = [SEARCH_SHIFT_PS, SEARCH_SHIFT_PS]
        blocks[prefix + "step_skew_ps"] = SKEW_STEP_PS
        blocks[prefix + "duty_range_ps"] = min(31 - 16, 16) * DCC_STEP_PS
        blocks[prefix + "skew_range_ps"] = 31 * SKEW_STEP_PS
        delay = (CLOCK_PATH_PS + codes * SKEW_STEP_PS).tolist()
        blocks[prefix + "rise_delay_ps.ck0"] = delay
        blocks[prefix + "rise_delay_ps.ck90"] = list(delay)

    blocks.update({"detector.duty_offset_ps": 0.0, "detector.skew_offset_ps": 0.0,
                   "detector.half.duty_offset_ps": 0.0, "detector.half.skew_offset_ps": 0.0,
                   "detector.window_error_ps": 0.0,
                   "detector.gain_mv_per_ps.duty": DETECTOR_GAIN_MV_PER_PS["duty"],
                   "detector.gain_mv_per_ps.skew": DETECTOR_GAIN_MV_PER_PS["skew"]})

    # a linear channel: falling edges mirror rising ones, and a neighbour's fall mirrors its rise
    rise, crosstalk, near = line_responses()
    blocks["transmit.edges.rise"] = rise.tolist()
    blocks["transmit.edges.fall"] = (VDD - rise).tolist()
    blocks["transmit.edges.crosstalk_rise"] = [crosstalk.tolist(), crosstalk.tolist()]
    blocks["transmit.edges.crosstalk_fall"] = [(-crosstalk).tolist(), (-crosstalk).tolist()]

    # the nominal driver is itself a Thevenin source, so the neighbours' source is the driver
    launch = model.crossing_time(near - near[0], near[0], VDD / 2)
    blocks.update({"transmit.launch_rise_ps": launch, "transmit.launch_fall_ps": launch,
                   "transmit.xtalk_source_ohm": DRIVER_OHMS, "transmit.xtalk_source_ramp_ps": DRIVER_RAMP_PS,
                   "transmit.xtalk_source_delay_rise_ps": launch - DRIVER_DELAY_PS - DRIVER_RAMP_PS / 2,
                   "transmit.xtalk_source_delay_fall_ps": launch - DRIVER_DELAY_PS - DRIVER_RAMP_PS / 2})

    strobe = STROBE_ZERO_CODE_PS + np.arange(64) * STROBE_STEP_PS
    for prefix in ("receive.", "receive.half."):
        for name in model.STROBES:
            blocks[f"{prefix}{name}.strobe_rise_ps"] = strobe.tolist()
            blocks[f"{prefix}{name}.strobe_fall_ps"] = strobe.tolist()
    for sampler in range(4):
        blocks.update({f"receive.sampler{sampler}.aperture_rise_ps": APERTURE_PS,
                       f"receive.sampler{sampler}.aperture_fall_ps": APERTURE_PS,
                       f"receive.sampler{sampler}.offset_mv": 0.0})
    blocks["receive.vref_v"] = VREF
    return blocks


# plants

def bit(value, name, top=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
        raise ValueError(f"{name} = {value!r} is not 0 to {top}")
    return int(value)


class ClockPlant:
    """Clock path and detector at one corner, from the characterisation dict."""

    def __init__(self, blocks: dict, rate: int = 2, ck0_high_error_ps=-80.0, ck90_high_error_ps=-40.0,
                 skew_ps=30.0, seed: int = 1, offsets=None):
        model.check_blocks(blocks, (rate,))
        self.rate = rate
        self.clock = model.read_clock(blocks, rate)
        detector = model.read_detector(blocks, rate)
        sample = model.read_offsets(offsets)
        self.duty_offset = float(sample.get("duty_offset_ps", detector.duty_offset))
        self.skew_offset = float(sample.get("skew_offset_ps", detector.skew_offset))
        self.errors = {"ck0_high_error_ps": float(ck0_high_error_ps), "ck90_high_error_ps": float(ck90_high_error_ps),
                       "skew_ps": float(skew_ps)}
        self.random = np.random.default_rng(seed)
        self.reset_dividers()

    def reset_dividers(self) -> None:
        """Release of ec_rstb: the two dividers start in phase (0) or in opposite phase (1), drawn from the seed."""
        self.divider_phase = int(self.random.integers(2))

    def residual(self, dcc0, dcc90, skew0, skew90) -> dict:
        """Duty error of each phase in % of period (duty_pct) and the 0-90 skews in ps, with the worst of each."""
        return model.clock_state(self.clock, dcc0, dcc90, skew0, skew90, **self.errors)

    def decide(self, *, dcc0, dcc90, skew0, skew90, sel, inv, mode, swap, half, search) -> int:
        """det_q after dc_clk rises, for the codes and controls held through the integration.

        With search high each corrector's high time is longer by its search shift; the skew decisions see rising
        edges only, which the search unit does not move.
        """
        sel, inv, mode, swap, half, search = (bit(sel, "sel", 3), bit(inv, "inv"), bit(mode, "mode"),
                                              bit(swap, "swap"), bit(half, "half"), bit(search, "search"))
        if half != (self.rate == 1):
            raise ValueError(f"half = {half} at {self.rate} Gb/s leaves the integrators outside the comparator's range")
        state = self.residual(dcc0, dcc90, skew0, skew90)
        period = self.clock.period
        if sel == 0:
            high = state["high_ps"]["ck0"] + search * self.clock.search_shift["ck0"]
        elif sel == 1:
            high = state["high_ps"]["ck90"] + search * self.clock.search_shift["ck90"]
        else:
            high = model.xor_high(period, state["skew_0_90_ps"], self.divider_phase)
            if inv:
                high = period - high
        offset = self.duty_offset if mode == 0 else self.skew_offset
        return model.detector_q(model.balance_error(period, high, mode), offset, swap)


# strobe periods whose crossings are found in one superposition, and launch slots drawn at once
CROSSING_PERIODS = 64
LAUNCH_SLOTS = 4096


def step_at(step, since):
    """An edge list at `since` sample steps after its edge, linear between samples, zero before the edge and held at
    its last value after its end, as model.superpose places it on its grid."""
    places = np.arange(-1, step.size)
    return np.interp(since, places, np.concatenate([[0.0], step]), left=0.0)


class PlantLane(model.Lane):
    """model.Lane that a plant asks for one word at a time. Launch times are drawn LAUNCH_SLOTS at a time and
    strobe crossings found CROSSING_PERIODS periods at a time, and both are kept; the pad is summed only at the
    model's grid points beside each decision instant, which gives Lane.pad's values there without superposing a
    whole window."""

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.crossing_blocks = {}
        self.launch_blocks = {}

    def launch(self, slots, stream):
        slots = np.asarray(slots, dtype=np.int64)
        if slots.size and slots.min() < 0:
            raise ValueError("a launch slot is negative")
        times = np.empty(slots.shape)
        blocks = slots // LAUNCH_SLOTS
        for block in np.unique(blocks):
            key = (stream, int(block))
            if key not in self.launch_blocks:
                first = int(block) * LAUNCH_SLOTS
                self.launch_blocks[key] = super().launch(np.arange(first, first + LAUNCH_SLOTS), stream)
            chosen = blocks == block
            times[chosen] = self.launch_blocks[key][slots[chosen] % LAUNCH_SLOTS]
        return times

    def strobe_crossings(self, strobe, periods):
        periods = np.asarray(periods, dtype=np.int64)
        first, last = int(periods.min()), int(periods.max())
        if first < 0 or not np.array_equal(periods, np.arange(first, last + 1)):
            raise ValueError("strobe periods must run one after another from period 0 on")
        rises, falls = [], []
        for block in range(first // CROSSING_PERIODS, last // CROSSING_PERIODS + 1):
            key = (strobe, block)
            if key not in self.crossing_blocks:
                start = block * CROSSING_PERIODS
                self.crossing_blocks[key] = super().strobe_crossings(strobe,
                                                                     np.arange(start, start + CROSSING_PERIODS))
            rise, fall = self.crossing_blocks[key]
            low = max(first, block * CROSSING_PERIODS) - block * CROSSING_PERIODS
            high = min(last, (block + 1) * CROSSING_PERIODS - 1) - block * CROSSING_PERIODS
            rises.append(rise[low:high + 1])
            falls.append(fall[low:high + 1])
        return np.concatenate(rises), np.concatenate(falls)

    def grid_around(self, times):
        """The model's grid points on either side of each time."""
        below = np.floor(np.asarray(times, dtype=float).ravel() / model.SAMPLE_PS)
        return np.unique(np.concatenate([below, below + 1])) * model.SAMPLE_PS

    def pad_at(self, bits, grid):
        """Receiver-pad voltage at grid points, with the neighbours' crosstalk; the bits and edges that Lane.pad
        takes for a window over the same points."""
        link = self.link
        bits = np.asarray(bits, dtype=np.int64)
        start, stop = float(grid.min()), float(grid.max())
        first = min(len(bits), max(0, int((start - self.memory) // self.unit) - 4))
        last = min(len(bits), max(first, int((stop + model.SAMPLE_PS) // self.unit) + 4))
        before = int(bits[first - 1]) if first > 0 else 0
        lines = [(bits[first:last], before, "data", link.rise_step, link.fall_step,
                  link.high if before else link.low)]
        places = np.arange(first, last)
        for neighbour in range(len(link.crosstalk_rise)):
            pattern = self.neighbour_patterns[neighbour]
            before = int(pattern[(first - 1) % 127]) if first > 0 else 0
            lines.append((pattern[places % 127], before, f"neighbour{neighbour}", link.crosstalk_rise[neighbour],
                          link.crosstalk_fall[neighbour], 0.0))
        wave = np.zeros(grid.size)
        for line, before, stream, rise_step, fall_step, base in lines:
            index, directions = model.line_edges(line, before)
            times = self.launch(index + first, stream)
            wave += base
            for step, chosen in ((rise_step, directions), (fall_step, ~directions)):
                since = (grid[:, None] - times[chosen][None, :]) / model.SAMPLE_PS
                wave += step_at(step, since).sum(axis=1)
        return wave


class LinkPlant:
    """Transmit, channel, strobes and samplers at one corner, with the stated jitter and noise."""

    def __init__(self, blocks: dict, rate: int = 2, clock: dict | None = None, seed: int = 1, *,
                 launch_jitter_ps=model.LAUNCH_JITTER_PS, strobe_jitter_ps=model.STROBE_JITTER_PS,
                 noise_mv=model.SAMPLER_NOISE_MV):
        model.check_blocks(blocks, (rate,))
        self.lane = PlantLane(model.read_link(blocks, rate), rate, clock, seed, launch_jitter_ps, strobe_jitter_ps,
                              noise_mv)

    def _bits(self, tx_bits):
        bits = np.asarray(tx_bits, dtype=np.int64).ravel()
        if bits.size == 0 or bits.min() < 0 or bits.max() > 1:
            raise ValueError("tx_bits must be a non-empty sequence of 0 and 1")
        return bits

    def _codes(self, dqs0, dqs90):
        return bit(dqs0, "dqs0", 63), bit(dqs90, "dqs90", 63)

    def _edges(self, index, dqs0, dqs90):
        index = bit(index, "index", 2 ** 62)
        periods = np.arange(2 * index, 2 * index + 2)
        return periods, self.lane.clock_edges(self._codes(dqs0, dqs90), periods)

    def _needed(self, edges):
        latest = max(float(instants.max()) for instants in self.lane.instants(edges))
        count = max(0, int(latest // self.lane.unit) - 2)
        while self.lane.launch([count], "data")[0] <= latest:
            count += 1
        return count

    def bits_needed(self, index: int, dqs0: int, dqs90: int) -> int:
        """Fewest bits sent before word `index` is settled: every later bit launches after its last decision instant."""
        return self._needed(self._edges(index, dqs0, dqs90)[1])

    def word(self, tx_bits, index: int, dqs0: int, dqs90: int) -> list[int]:
        """r0..r7 of rx word `index`: samplers 0..3 of strobe period 2 * index, then of the period after.

        The pad is found only at the model's grid points beside the word's decision instants.
        """
        bits = self._bits(tx_bits)
        periods, edges = self._edges(index, dqs0, dqs90)
        needed = self._needed(edges)
        if bits.size < needed:
            raise ValueError(f"word {index} needs {needed} bits sent, not {bits.size}")
        grid = self.lane.grid_around(np.concatenate([times.ravel() for times in self.lane.instants(edges)]))
        wave = self.lane.pad_at(bits, grid)
        return [int(value) for value in self.lane.decide(grid, wave, edges, periods).ravel()]

    def margin_ps(self, tx_bits, dqs0: int, dqs90: int) -> float:
        """measure's signed sampling margin over the bits sent that cross at the pad on both sides of their run."""
        bits = self._bits(tx_bits)
        changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
        if changes.size < 2:
            raise ValueError("a margin needs a bit with a crossing on both sides of its run")
        found = model.compare(self.lane, self._codes(dqs0, dqs90), bits, int(changes[0]),
                              int(changes[-1] - changes[0]))
        return measure.sampling_margin(found["leading_ps"], found["trailing_ps"])
