import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kutqa import measure, model, sources, spice
from kutqa.prbs import prbs7, reciprocal_prbs7

BLOCKS = ("clkin_buf", "dcc_pair", "skew_dl", "s2d", "div2", "edge_comb", "det_integ", "det_comp",
          "retimer", "mux4", "driver", "strobe_rx", "strobe_dl", "sampler", "rx_deser")

SUPPLIES = {
    "clock": "input buffers, correctors, skew lines and clock s2d",
    "divider_detector": "always-on dividers and the parked detector",
    "transmit": "retimer, data mux4 and data driver",
    "strobe_transmit": "strobe mux4 and strobe drivers",
    "receive": "strobe receivers, strobe delays, strobe s2d, samplers and rx_deser",
}

# Sources measured beside the lane's supplies and left out of its energy. The logic supply feeds the gearbox
# flip-flops and the logic's input loads, which belong to the logic. Tie-high only holds gates and vref is the
# bench's reference, so neither draws a net current over whole periods.
OTHER_SOURCES = {"logic": "vdd_logic", "tie_high": "vhi", "vref": "vvref"}
SOURCES = {**{name: f"vdd_{name}" for name in SUPPLIES}, **OTHER_SOURCES}

PROBES = ["pad_rx_dq", "ck0", "ck90", "ck180", "ck270", "s0", "s90", "s0b", "s90b", "rxclk"] + \
    [f"rx_r{index}" for index in range(8)]
SAMPLER_CLOCKS = ("s0", "s90", "s0b", "s90b")
QUIET = {"launch_jitter_ps": 0.0, "strobe_jitter_ps": 0.0, "noise_mv": 0.0}

# rx_deser takes each period's four decisions through three flip-flop stages on s0 and s0b and loads them into its
# word banks, so the word that rxclk raises at an s0 rise holds the periods four and three before it
WORD_PERIODS_BEFORE = 4

SOURCE_OHMS = 50
LOGIC_EDGE = 80e-12
CLOCK_START = 0.5e-9
RESET_RELEASE = 1.7e-9
COMPARE_FROM = 20e-9
SUPPLY_RAMP = 0.2e-9


@dataclass
class Stimulus:
    period: float = 2e-9
    ck0_high_error: float = -80e-12
    ck90_high_error: float = -40e-12
    skew: float = 30e-12
    stop: float = 96e-9

    @property
    def unit_interval(self):
        return self.period / 4


@dataclass
class Codes:
    dcc0: int
    dcc90: int
    skew0: int
    skew90: int
    inv: int
    dqs0: int
    dqs90: int

    def __post_init__(self):
        for name, bits in (("dcc0", 5), ("dcc90", 5), ("skew0", 5), ("skew90", 5), ("inv", 1), ("dqs0", 6), ("dqs90", 6)):
            value = getattr(self, name)
            if not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** bits:
                raise ValueError(f"code {name} = {value!r} is not a {bits}-bit value")


@dataclass
class Lane:
    codes: Codes
    stimulus: Stimulus = field(default_factory=Stimulus)
    standins: frozenset = frozenset()

    def cell(self, block):
        if block not in BLOCKS:
            raise ValueError(f"no block named {block}")
        return f"standin_{block}" if block in self.standins else block

    def code_parameters(self, block, **codes):
        if block not in self.standins:
            return ""
        return " " + " ".join(f"{name}={value}" for name, value in codes.items())


def bits_of(value, count, high="hi", low="lo"):
    return " ".join(high if (value >> index) & 1 else low for index in range(count))


def kit_cell(name):
    """A kit standard cell's subcircuit, read from the kit at run time."""
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.S | re.M)
    if not match:
        raise FileNotFoundError(f"the kit has no cell {name}")
    return match[0]


def sent_bits(stimulus):
    words = int(stimulus.stop / (2 * stimulus.period)) + 3
    return prbs7(8 * words)


def model_codes(codes):
    return {name: getattr(codes, name) for name in model.CODE_NAMES + model.DETECTOR_CODE_NAMES}


def clock_residual(lane, blocks):
    """The model's clock state at the lane's codes, with the stimulus' input distortion."""
    stimulus, codes = lane.stimulus, lane.codes
    return model.clock_state(model.read_clock(blocks, 2), codes.dcc0, codes.dcc90, codes.skew0, codes.skew90,
                             ck0_high_error_ps=stimulus.ck0_high_error * 1e12,
                             ck90_high_error_ps=stimulus.ck90_high_error * 1e12, skew_ps=stimulus.skew * 1e12)


def model_origin(lane, blocks):
    """Time of the ck0 rise that the model calls period 0: the bench source's first rise plus the ck0 path's
    delay at the lane's skew code."""
    delays = model.rising(model.table(blocks, "clock.rise_delay_ps.ck0", 32), "clock.rise_delay_ps.ck0")
    return CLOCK_START + 1e-12 * model.at_code(delays, lane.codes.skew0, "skew0")


def neighbour_points(lane, blocks, seed):
    """Levels of a neighbour's Thevenin source, each edge placed so that its near-pad crossing falls where the
    data's would in the same slot: the ck0 path's rise, the phase's place on the model's grid and the launch delay
    of the edge's direction, less the source's own delay from the middle of its ramp to the near pad."""
    stimulus = lane.stimulus
    unit = stimulus.unit_interval
    offsets = 1e-12 * model.launch_offsets(clock_residual(lane, blocks), stimulus.period * 1e12)
    launch = {direction: 1e-12 * model.number(blocks, f"transmit.launch_{direction}_ps") for direction in ("rise", "fall")}
    source = {direction: 1e-12 * model.number(blocks, f"transmit.xtalk_source_delay_{direction}_ps")
              for direction in ("rise", "fall")}
    ramp = 1e-12 * model.number(blocks, "transmit.xtalk_source_ramp_ps")
    if not ramp > 0:
        raise model.CharacterisationError("transmit.xtalk_source_ramp_ps is not positive")
    origin = model_origin(lane, blocks)

    count = int((stimulus.stop - origin) / unit) + 1
    pattern = reciprocal_prbs7(count, seed)
    points, level = [(0.0, 0)], 0
    for slot in range(count):
        if pattern[slot] == level:
            continue
        direction = "rise" if pattern[slot] else "fall"
        middle = origin + slot * unit + offsets[slot % 4] + launch[direction] - source[direction]
        if middle - ramp / 2 <= points[-1][0]:
            raise ValueError(f"neighbour edges of slot {slot} overlap: the source's ramp or delays are too long")
        points += [(middle - ramp / 2, level), (middle + ramp / 2, int(pattern[slot]))]
        level = int(pattern[slot])
    return points


def neighbour_expression(lane, blocks, seed):
    """neighbour_points as a source expression of time with the same linear edges, which sets no breakpoints."""
    points = neighbour_points(lane, blocks, seed)
    starts, ends = points[1::2], points[2::2]
    if not starts:
        return "0"
    ramp = ends[0][0] - starts[0][0]
    changes = [((start + end) / 2, level) for (start, _), (end, level) in zip(starts, ends)]
    return "{vdd}*" + sources.steps_expression(0, changes, ramp)


def deck(lane, folder, blocks):
    stimulus, codes = lane.stimulus, lane.codes
    period, ui = stimulus.period, stimulus.unit_interval
    cell = lane.cell
    lines = []

    # supplies, ramped because the operating point is skipped
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})"
    for name in SUPPLIES:
        lines.append(f"vdd_{name} vdd_{name} 0 {ramp}")
    lines += [f"vdd_logic vdd_logic 0 {ramp}", f"vhi hi 0 {ramp}", "vlo lo 0 0",
              f"vvref vref 0 pwl(0 0 {SUPPLY_RAMP:.6g} {{vref}})"]

    # bench clocks and reset
    # A PWL clock puts four breakpoints in every period, and ngspice restarts its step at each, so the clocks are
    # smooth expressions of time with none.
    ck0 = sources.clock_expression(period, period / 2 + stimulus.ck0_high_error, CLOCK_START)
    ck90 = sources.clock_expression(period, period / 2 + stimulus.ck90_high_error, CLOCK_START + period / 4 + stimulus.skew)
    lines += [f"bck0_source ck0_source 0 v={ck0}", f"rck0_source ck0_source ck0_pin {SOURCE_OHMS}",
              f"bck90_source ck90_source 0 v={ck90}", f"rck90_source ck90_source ck90_pin {SOURCE_OHMS}",
              f"vrstb_source rstb_source 0 pwl(0 0 {RESET_RELEASE - LOGIC_EDGE / 2:.6g} 0 {RESET_RELEASE + LOGIC_EDGE / 2:.6g} {{vdd}})",
              f"rrstb_source rstb_source rstb {SOURCE_OHMS}"]

    # clock path
    lines += [f"xclkin0 ck0_pin ck0_buf vdd_clock 0 {cell('clkin_buf')}",
              f"xclkin90 ck90_pin ck90_buf vdd_clock 0 {cell('clkin_buf')}",
              f"xdcc ck0_buf ck90_buf hi ck0_dcc ck90_dcc {bits_of(codes.dcc0, 5)} {bits_of(codes.dcc90, 5)} lo vdd_clock 0 "
              f"{cell('dcc_pair')}{lane.code_parameters('dcc_pair', code_a=codes.dcc0, code_b=codes.dcc90)}",
              f"xline0 ck0_dcc ck0_line {bits_of(codes.skew0, 5)} vdd_clock 0 {cell('skew_dl')}"
              f"{lane.code_parameters('skew_dl', code=codes.skew0)}",
              f"xline90 ck90_dcc ck90_line {bits_of(codes.skew90, 5)} vdd_clock 0 {cell('skew_dl')}"
              f"{lane.code_parameters('skew_dl', code=codes.skew90)}",
              f"xs2d0 ck0_line ck0 ck180 vdd_clock 0 {cell('s2d')}",
              f"xs2d90 ck90_line ck90 ck270 vdd_clock 0 {cell('s2d')}"]

    # always-on dividers
    # a divider held in reset gives ck90's input buffer the same load as ck0's, so the two paths stay matched
    lines += [f"xdivide250 ck0_buf rstb clk250 clk250b vdd_divider_detector 0 {cell('div2')}",
              f"xdivide_match ck90_buf lo match_q match_qb vdd_divider_detector 0 {cell('div2')}",
              f"xdivide125 clk250 rstb clk125 clk125b vdd_divider_detector 0 {cell('div2')}",
              "xword_clock_load clk125 0 0 vdd_logic vdd_logic word_clock_load sky130_fd_sc_hd__inv_1"]

    # detector, parked after correction
    lines += [f"xcombiner ck0 ck90 lo lo {'hi' if codes.inv else 'lo'} lo comb_p comb_n vdd_divider_detector 0 {cell('edge_comb')}",
              f"xintegrator comb_p comb_n ck0 lo lo lo lo hi integ_p integ_n vdd_divider_detector 0 {cell('det_integ')}",
              f"xcomparator integ_p integ_n lo det_q det_qb vdd_divider_detector 0 {cell('det_comp')}"]

    # The detector's taps load ck0 and ck90 only, which made ck180 and ck270 rise about 8 ps early against their
    # partners' falls, so each complement carries gate loads that draw the charge of a combiner input (33 fF).
    for phase in ("ck180", "ck270"):
        lines += [f"xload_{phase}_n 0 {phase} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58",
                  f"xload_{phase}_p vdd_divider_detector {phase} vdd_divider_detector vdd_divider_detector "
                  "sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58"]

    # gearbox flops of the logic
    bits = sent_bits(stimulus)
    first_change = CLOCK_START + 2 * period
    for index in range(8):
        level = sources.bits_expression(bits[index::8], first_change, 2 * period, LOGIC_EDGE)
        lines += [f"bgear{index} gear_source{index} 0 v={level}", f"rgear{index} gear_source{index} gear_d{index} {SOURCE_OHMS}",
                  f"xgear{index} clk250 gear_d{index} 0 0 vdd_logic vdd_logic tx_d{index} sky130_fd_sc_hd__dfxtp_1"]

    # transmit
    phases = "ck0 ck90 ck180 ck270"
    lines += [f"xretimer {' '.join(f'tx_d{index}' for index in range(8))} clk250 {phases} tx_q0 tx_q1 tx_q2 tx_q3 vdd_transmit 0 {cell('retimer')}",
              f"xmux_dq tx_q0 tx_q1 tx_q2 tx_q3 {phases} mux_dq vdd_transmit 0 {cell('mux4')}",
              f"xdriver_dq mux_dq pad_tx_dq vdd_transmit 0 {cell('driver')}",
              f"xmux_s0 hi hi lo lo {phases} mux_s0 vdd_strobe_transmit 0 {cell('mux4')}",
              f"xdriver_s0 mux_s0 pad_tx_s0 vdd_strobe_transmit 0 {cell('driver')}",
              f"xmux_s90 lo hi hi lo {phases} mux_s90 vdd_strobe_transmit 0 {cell('mux4')}",
              f"xdriver_s90 mux_s90 pad_tx_s90 vdd_strobe_transmit 0 {cell('driver')}"]

    # neighbours from Thevenin sources on the data's grid, with the model's patterns
    ohms = model.number(blocks, "transmit.xtalk_source_ohm")
    for side, seed in zip("ac", model.NEIGHBOUR_SEEDS):
        lines += [f"bneighbour_{side} neighbour_source_{side} 0 v={neighbour_expression(lane, blocks, seed)}",
                  f"rneighbour_{side} neighbour_source_{side} pad_tx_{side} {ohms:.4g}"]

    # channel and pads
    for pad in ("pad_tx_a", "pad_tx_dq", "pad_tx_c", "pad_rx_a", "pad_rx_dq", "pad_rx_c",
                "pad_tx_s0", "pad_rx_s0", "pad_tx_s90", "pad_rx_s90"):
        lines.append(f"x{pad} {pad} 0 interposer_pad")
    lines += ["xchannel pad_tx_a pad_tx_dq pad_tx_c pad_rx_a pad_rx_dq pad_rx_c 0 interposer3",
              "xchannel_s0 pad_tx_s0 pad_rx_s0 0 interposer1",
              "xchannel_s90 pad_tx_s90 pad_rx_s90 0 interposer1"]

    # strobes
    for name, code in (("s0", codes.dqs0), ("s90", codes.dqs90)):
        lines += [f"xstrobe_rx_{name} pad_rx_{name} vref {name}_rx {name}_rxb vdd_receive 0 {cell('strobe_rx')}",
                  f"xstrobe_dl_{name} {name}_rx {name}_dl {bits_of(code, 6)} vdd_receive 0 {cell('strobe_dl')}"
                  f"{lane.code_parameters('strobe_dl', code=code)}",
                  f"xstrobe_s2d_{name} {name}_dl {name} {name}b vdd_receive 0 {cell('s2d')}"]

    # samplers and deserialiser
    for index, clock in enumerate(("s0", "s90", "s0b", "s90b")):
        lines.append(f"xsampler{index} pad_rx_dq vref {clock} rx_q{index} rx_qb{index} vdd_receive 0 {cell('sampler')}")
    lines.append(f"xdeser rx_q0 rx_q1 rx_q2 rx_q3 s0 s0b s90 s90b {' '.join(f'rx_r{index}' for index in range(8))} rxclk "
                 f"vdd_receive 0 {cell('rx_deser')}")

    # input loads of the logic's receive flip-flops
    for net in [f"rx_r{index}" for index in range(8)] + ["rxclk"]:
        lines.append(f"xload_{net} {net} 0 0 vdd_logic vdd_logic load_{net} sky130_fd_sc_hd__inv_1")

    probes = PROBES
    currents = [f"{source}#branch" for source in SOURCES.values()]
    body = "\n".join(lines)
    standins = "".join(f".include {spice.ROOT / 'benches/standin' / (block + '.sp')}\n" for block in sorted(lane.standins))
    if lane.standins:
        standins = f".include {spice.ROOT / 'benches/standin/common.sp'}\n" + standins
    # The operating point is skipped, because the kit's xhigh_po model turns to a negative resistance at tens of
    # volts and the search can settle there with the clock path dead.
    control = (".option klu bypass=1\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"save {' '.join(f'v({probe})' for probe in probes)} {' '.join(currents)}\n"
               f"tran 1p {stimulus.stop:.6g} 0 25p uic\n"
               f"wrdata lane.txt {' '.join(f'v({probe})' for probe in probes)} {' '.join(currents)}\n"
               "echo lane_done = 1\n.endc")
    text = (f".include {spice.ROOT / 'channel/interposer.sp'}\n{kit_cell('sky130_fd_sc_hd__dfxtp_1')}\n"
            f"{kit_cell('sky130_fd_sc_hd__inv_1')}\n{standins}"
            f"{body}\n{control}")
    return spice.deck(f"KUTQA lane at {spice.corner_name()}", text, folder), probes, list(SOURCES)


def read_waveforms(path, probes, supplies):
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"no waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    expected = 1 + len(probes) + len(supplies)
    if data.ndim != 2 or data.shape[1] != expected or len(names) != expected:
        raise measure.MeasurementError(f"{path} holds {data.shape} values under {len(names)} names, not {expected} columns")
    times = data[:, 0]
    waves = {probe: data[:, 1 + index] for index, probe in enumerate(probes)}
    currents = {name: -data[:, 1 + len(probes) + index] for index, name in enumerate(supplies)}
    return times, waves, currents


def received_bits(times, waves, vdd, start, stop):
    """Words r0..r7 as the logic's flip-flops take them at each rise of rxclk between start and stop, r0 first,
    as an array [word, place], with the rxclk rises."""
    edges = measure.crossings(times, waves["rxclk"], vdd / 2, +1)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 2:
        raise measure.MeasurementError("fewer than two rxclk edges in the comparison window")
    words = np.array([measure.sample(times, waves[f"rx_r{index}"], edges, vdd / 2) for index in range(8)])
    return words.T, edges


def clock_origin(times, wave, vdd, period, guess, start, stop):
    """The lane's own time of the ck0 rise that the model calls period 0, from the ck0 rises between start and stop;
    guess is that time as the deck placed the neighbours."""
    rises = measure.crossings(times, wave, vdd / 2, +1)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size < 2:
        raise measure.MeasurementError("fewer than two ck0 rises in the comparison window")
    since = rises - period * np.round((rises - guess) / period)
    if np.ptp(since) > period / 8:
        raise measure.MeasurementError("ck0's rises do not keep one period apart")
    return float(np.median(since))


def strobe_periods(times, wave, vdd, origin, expected, period, start, stop):
    """Each rise of a sampler clock between start and stop with the model's strobe period that it belongs to:
    expected is the model's edge of period 0 for that sampler, in s after the origin."""
    rises = measure.crossings(times, wave, vdd / 2, +1)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size == 0:
        raise measure.MeasurementError("a sampler clock never rises in the comparison window")
    periods = np.round((rises - origin - expected) / period).astype(int)
    distance = rises - origin - expected - periods * period
    if np.any(np.abs(distance) > period / 4):
        worst = float(distance[np.argmax(np.abs(distance))])
        raise measure.MeasurementError(f"a sampler clock rises {worst * 1e12:.0f} ps from the model's edge")
    return rises, periods


def compare_bits(lane, blocks, times, waves, vdd, vref):
    """The lane's bits at the model's lags: each rx word's strobe periods from the s0 rise that raised rxclk, each
    sampler's slot from the model's lag at the same codes, and each slot's bit from the bits read at the pad."""
    stimulus, codes = lane.stimulus, model_codes(lane.codes)
    start, stop = COMPARE_FROM, stimulus.stop - 1e-9
    period, unit = stimulus.period, stimulus.unit_interval
    _, model_lane = model.build_lane(blocks, codes, 2, 1, dict(QUIET))
    guess = model_origin(lane, blocks)
    origin = clock_origin(times, waves["ck0"], vdd, period, guess, start, stop)

    # the bit sent in each slot, read at the middle of the slot at the pad, where no sampler takes part
    first_slot = int(np.ceil((start - origin) / unit))
    slots = np.arange(first_slot, int((stop - origin) / unit) - 1)
    middles = origin + 1e-12 * (model_lane.boundaries(slots) + model_lane.unit / 2)
    sent = sent_bits(stimulus)
    pad_errors, pad_bits, pad_lag = measure.align_bits(sent, measure.sample(times, waves["pad_rx_dq"], middles, vref),
                                                       127)
    if pad_errors:
        raise measure.MeasurementError(f"the receiver pad differs from the data in {pad_errors} of {pad_bits} slots at "
                                       "its best lag: the line does not carry the bits sent")
    shift = pad_lag - first_slot

    # strobe periods of each word, from the model's sampler edges of a period whose strobe has settled
    strobe_codes = (codes["dqs0"], codes["dqs90"])
    reference = 16
    expected = 1e-12 * model_lane.clock_edges(strobe_codes, [reference])[0] - reference * period
    settled = start - (WORD_PERIODS_BEFORE + 2) * period
    s0_rises, s0_periods = strobe_periods(times, waves["s0"], vdd, origin, expected[0], period, settled, stop)
    words, rx_edges = received_bits(times, waves, vdd, start, stop)
    before = np.searchsorted(s0_rises, rx_edges) - 1
    if np.any(before < 0):
        raise measure.MeasurementError("an rxclk rise comes before every s0 rise")
    raised = s0_periods[before]
    word_periods = np.stack([raised - WORD_PERIODS_BEFORE, raised - WORD_PERIODS_BEFORE + 1], axis=1)
    periods = np.repeat(word_periods, 4, axis=1).ravel()
    samplers = np.tile(np.arange(4), 2 * len(words))
    received = words.ravel()

    # each sampler's slot at the model's lag, and its own clock rise
    lags = np.array(model.sampler_lags(blocks, codes, 2))
    own = 4 * periods + samplers + lags[samplers]
    if not np.array_equal(np.sort(own), np.arange(own.min(), own.min() + own.size)):
        raise measure.MeasurementError("the words received do not cover one run of slots")
    edges = np.empty(own.size)
    for sampler, clock in enumerate(SAMPLER_CLOCKS):
        rises, clock_periods = strobe_periods(times, waves[clock], vdd, origin, expected[sampler], period, settled,
                                              stop)
        chosen = samplers == sampler
        place = np.searchsorted(clock_periods, periods[chosen])
        if np.any(place >= clock_periods.size) or np.any(clock_periods[np.minimum(place, clock_periods.size - 1)]
                                                           != periods[chosen]):
            raise measure.MeasurementError(f"{clock} has no rise in a compared strobe period")
        edges[chosen] = rises[place]

    data = sent[(np.arange(own.max() + 64) + shift) % 127]
    return {"origin": origin, "guess": guess, "data": data, "own": own, "samplers": samplers, "edges": edges,
            "received": received, "expected": data[own], "lags": lags, "shift": shift, "model_lane": model_lane,
            "rx_edges": rx_edges}


def figures(lane, blocks, times, waves, currents, vdd, vref):
    """The lane's figures from its waveforms, with the model's margin on the same bits."""
    missing = [name for name in PROBES if name not in waves] + [name for name in SOURCES if name not in currents]
    if missing:
        raise measure.MeasurementError(f"no waveform for {', '.join(missing)}")
    stimulus, codes = lane.stimulus, model_codes(lane.codes)
    start, stop = COMPARE_FROM, stimulus.stop - 1e-9
    compared = compare_bits(lane, blocks, times, waves, vdd, vref)
    own, samplers, data = compared["own"], compared["samplers"], compared["data"]
    errors = int(np.count_nonzero(compared["received"] != compared["expected"]))

    # sampling margin and strobe centring at the pad, and the model's margin on the same bits
    boundaries = compared["origin"] + 1e-12 * compared["model_lane"].boundaries(np.arange(data.size))
    apertures = 1e-12 * model.read_link(blocks, 2).apertures[samplers]
    leading, trailing, _ = measure.bit_margins(times, waves["pad_rx_dq"], vref, data, boundaries, own,
                                                      compared["edges"], apertures)
    margin = measure.sampling_margin(leading, trailing)
    centre = measure.strobe_centre_errors(leading, trailing, samplers)
    same = model.run_bits(blocks, codes, 2, data, int(own.min()), int(own.size), **QUIET)
    model_margin = same["margin_ps"] * 1e-12

    width, height = measure.eye(times, waves["pad_rx_dq"], stimulus.unit_interval, vref, start, stop)
    duty, skews = measure.quadrature(times, waves, vdd / 2, stimulus.period, start, stop)

    # energy over the whole words compared
    rx_edges = compared["rx_edges"]
    window_bits = (rx_edges[-1] - rx_edges[0]) / stimulus.unit_interval
    energy = measure.supply_energies(times, {name: currents[name] for name in [*SUPPLIES, "logic"]}, vdd, window_bits,
                                     rx_edges[0], rx_edges[-1])
    outside = {"tie_high": measure.energy_per_bit(times, currents["tie_high"], vdd, window_bits, rx_edges[0],
                                                  rx_edges[-1]),
               "vref": measure.energy_per_bit(times, currents["vref"], vref, window_bits, rx_edges[0], rx_edges[-1])}

    result = {"bit_errors": errors, "bits_compared": int(own.size),
              "alignment_lag": int((own.min() + compared["shift"]) % 127),
              "eye_width_ui": width, "eye_height_v": height,
              "duty_error_pct": measure.worst(duty.values()), "skew_error_ps": 1e12 * measure.worst(skews.values()),
              "margin_ps": 1e12 * margin, "model_margin_ps": 1e12 * model_margin,
              "margin_error_pct": measure.margin_error_pct(model_margin, margin),
              "model_bit_errors": same["bit_errors"],
              "strobe_centre_error_ps": 1e12 * measure.worst(centre.values()),
              "neighbour_timing_error_ps": 1e12 * (compared["guess"] - compared["origin"]),
              "energy_pj_per_bit": 1e12 * sum(energy[name] for name in SUPPLIES),
              "energy_logic_pj_per_bit": 1e12 * energy["logic"]}
    result.update({f"model_lag_sampler{sampler}": int(lag) for sampler, lag in enumerate(compared["lags"])})
    result.update({f"strobe_centre_{strobe}_ps": 1e12 * value for strobe, value in centre.items()})
    result.update({f"duty_{name}_pct": value for name, value in duty.items()})
    result.update({f"skew_{name}_ps": 1e12 * value for name, value in skews.items()})
    result.update({f"energy_{name}_pj_per_bit": 1e12 * energy[name] for name in SUPPLIES})
    result.update({f"energy_{name}_pj_per_bit": 1e12 * value for name, value in outside.items()})
    return result


def run(lane, folder, blocks, timeout=5400):
    folder = Path(folder)
    text, probes, sources = deck(lane, folder, blocks)
    spice.run(text, folder, "lane", expect=["lane_done"], timeout=timeout)
    times, waves, currents = read_waveforms(folder / "lane.txt", probes, sources)
    return figures(lane, blocks, times, waves, currents, spice.supply(), spice.vref()), (times, waves)
