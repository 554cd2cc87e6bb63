import math
import os
import sys
from pathlib import Path

from kutqa import sources, spice

EDGE_10_90 = 60e-12
LEVEL_EDGE = 50e-12
SOURCE_OHMS = 100
SUPPLY_RAMP = 0.2e-9
MAX_STEP = 10e-12
# Device bypass is left off in the frames: against a 5 ps step without it, it moved the skew offsets by up to 1.6 ps
# at ss and 1 Gb/s, over the 0.3 ps allowed. In the staircase it gave the thresholds of the 5 ps runs.
FRAMES_BYPASS = False
STAIRCASE_BYPASS = True
WINDOW_PERIODS = 4
# a rate's frame in periods and the first window's opening rise
FRAME_PERIODS = {2: 8, 1: 7}
FIRST_OPENING = 4
# Frame timing from the ck0 rise that opens the window. The comparator is clocked once the last pulse has run out: a
# pulse under way when the window closes runs out for up to three quarters of a period, plus the p and n paths'
# delay. At 1 Gb/s and tt the integrators then held within 0.01 mV for the 0.5 ns before the comparator's clock.
RESET_END = 0.9e-9
REQUEST_LEAD = 0.7e-9
CLOCK_AFTER_CLOSE = (0.75, 0.7e-9)
COMPARATOR_HIGH = 0.95e-9
COMPARATOR_READ = 0.9e-9
# The precharge runs from the comparator's release to the reset's end. After 1.95 ns at 2 Gb/s the integrators still
# sat 40 mV (tt) to 190 mV (ss) below the supply, up to 5 mV apart from the frame before, which moved the skew
# offsets by up to 2 ps at ss. 3.95 ns at 2 Gb/s and 6.45 ns at 1 Gb/s (twice the capacitance) left the sides at
# most 0.09 mV apart at ss, and offsets within 0.26 ps of those after 5.95 and 10.45 ns.
PRECHARGE = {2: 3.9e-9, 1: 6.4e-9}
SAMPLE_BEFORE_CLOCK = 20e-12
# the window's periods whose tap timing is read, from its opening, each read from a rise a little before its own
TAP_PERIODS = (0, 3)
TAP_LEAD = 0.3
DUTY_ERRORS_PS = (-12.0, 12.0)
# Skew frames span the direct side's offset in a mismatch sample: the comparator's offset over the skew gain, with the
# taps' own skew. ±12 ps at 2 Gb/s missed sample 8 (9.6 ps), whose 1 Gb/s offset is 14.3 ps at half the gain.
SKEW_ERRORS_PS = {2: (-16.0, 16.0), 1: (-32.0, 32.0)}
END_LIMITS_V = (0.9, 1.4)
# The staircase finds the comparator's threshold on a grid of 0.4 mV from -4 to 4 mV: a coarse pass every fourth
# level, then the three levels inside the coarse bracket.
COARSE_STEPS_MV = (-4.0, -2.4, -0.8, 0.8, 2.4, 4.0)
FINE_SPLITS = 4
COMPARATOR_COMMON_V = 1.2
STAIRCASE_FIRST = 3.2e-9
STAIRCASE_STEP = 3.2e-9
STAIRCASE_HOLD = 0.5e-9
STAIRCASE_CLOCK = (0.6e-9, 1.8e-9)
STAIRCASE_SAMPLE = 0.58e-9
STAIRCASE_READ = 1.75e-9
# With no clock running the staircase takes a coarser step. At 50 ps a mismatch sample's comparator flipped 0.2 mV
# above where a 5 ps run flipped; at 20 ps it flipped where the 5 ps run did.
STAIRCASE_MAX_STEP = 20e-12
# the staircase holds the controls of the last frame, the exchanged skew frame at 2 Gb/s, with the dividers held
STAIRCASE_CONTROLS = {"sel0": 0, "sel1": 1, "inv": 0, "mode": 1, "swap": 1, "half": 0, "win": 0, "rstb": 0}
SUPPLY = "vdd_detector"
PIN_FARADS = 120e-15
TAP_LOAD = "w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58"
# The taps are the s2d outputs, as at the points of use, loaded by the pins of the retimer and the multiplexers, and
# the complements by a copy of the detector's tap, so that the offsets carry the real phases' edge shape: with 60 ps
# bench edges on the taps the duty offset read -1.4 ps at tt, where the transistor detector balanced the real
# phases about 4 ps longer.
INSTANCES = (f"xphase0 src0 det_ck0 det_ck180 {SUPPLY} 0 s2d", f"xphase90 src90 det_ck90 det_ck270 {SUPPLY} 0 s2d",
             *(f"cpins_{tap} {tap} 0 {PIN_FARADS:.3e}" for tap in ("det_ck0", "det_ck90", "det_ck180", "det_ck270")),
             *(f"xload_{tap}_{kind} {rail} {tap} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 {TAP_LOAD}"
               for tap in ("det_ck180", "det_ck270") for kind, rail in (("n", "0"), ("p", SUPPLY))),
             f"xcombiner det_ck0 det_ck90 sel0 sel1 inv rstb p n {SUPPLY} 0 edge_comb",
             f"xintegrator p n det_ck0 mode half swap win rst outp outn {SUPPLY} 0 det_integ",
             f"xcomparator outp outn clk q qb {SUPPLY} 0 det_comp",
             "sforcep outp forcep close 0 benchswitch",
             "sforcen outn forcen close 0 benchswitch")
SAVED = ("v(outp)", "v(outn)", "v(q)", "v(xintegrator.wbar)")
CONTROLS = ("sel0", "sel1", "inv", "mode", "swap")
BENCH_SWITCH = ".model benchswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13"
NAMES = {2: "full", 1: "half"}
PREFIXES = {2: "detector.", 1: "detector.half."}


class DetectorError(ValueError):
    pass


def zero_crossing(errors, differences):
    """Input error where a straight line through two (error, difference) points crosses zero."""
    if len(errors) != 2 or len(differences) != 2:
        raise ValueError("need exactly two points")
    (x1, x2), (y1, y2) = errors, differences
    values = (x1, x2, y1, y2)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"non-finite point in {values}")
    if x1 == x2 or y1 == y2:
        raise ValueError("points do not define a slope")
    return x1 - y1 * (x2 - x1) / (y2 - y1)


def slope(errors, differences):
    """Difference per unit of input error, through two points."""
    (x1, x2), (y1, y2) = errors, differences
    if x1 == x2 or not all(math.isfinite(v) for v in (x1, x2, y1, y2)):
        raise ValueError("points do not define a slope")
    return (y2 - y1) / (x2 - x1)


def decision_confirms(errors, decisions, offset, gain):
    """True when the decisions at two errors lie on either side of the offset with the expected sign.

    Decisions are logic levels (1 when outp > outn). With a negative gain an error below the offset leaves outp
    higher and must give 1; with a positive gain it must give 0."""
    (x1, x2), (q1, q2) = errors, decisions
    if q1 not in (0, 1) or q2 not in (0, 1):
        raise ValueError(f"decisions must be 0 or 1, got {decisions}")
    if not min(x1, x2) < offset < max(x1, x2):
        return False
    low, high = (q1, q2) if x1 < x2 else (q2, q1)
    return (low, high) == ((1, 0) if gain < 0 else (0, 1))


def comparator_threshold(differences_mv, decisions):
    """Input difference in mV where the decisions change from 0 to 1: the midpoint of the two differences that
    bracket the change. The differences must rise and the decisions must change once."""
    if len(differences_mv) != len(decisions) or len(differences_mv) < 2:
        raise ValueError("differences and decisions must pair up")
    if any(q not in (0, 1) for q in decisions):
        raise ValueError(f"decisions must be 0 or 1, got {decisions}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in differences_mv):
        raise ValueError(f"non-finite difference in {differences_mv}")
    if any(b <= a for a, b in zip(differences_mv, differences_mv[1:])):
        raise ValueError("differences must rise")
    for k in range(1, len(decisions)):
        if decisions[k - 1] == 0 and decisions[k] == 1:
            if any(q == 0 for q in decisions[k:]) or any(q == 1 for q in decisions[:k]):
                raise ValueError(f"decisions are not monotonic: {decisions}")
            return (differences_mv[k - 1] + differences_mv[k]) / 2
    raise ValueError(f"no change from 0 to 1 within {differences_mv[0]:.3f} to {differences_mv[-1]:.3f} mV")


def end_range(voltages):
    """Lowest and highest integrator end voltage."""
    values = list(voltages)
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"bad end voltages {values}")
    return min(values), max(values)


def logic(value, supply):
    """A node voltage read as a logic level; anything between the rails' tenth parts is an error."""
    if value > 0.9 * supply:
        return 1
    if value < 0.1 * supply:
        return 0
    raise ValueError(f"{value} V is not a logic level at {supply} V")


def pwl(points):
    return " ".join(f"{t:.6e} {v:.7g}" for t, v in points)


def clock_source(name, node, edges):
    """A bench clock through a source resistance, with edges of EDGE_10_90 between 10 and 90 % about each (rise,
    fall) pair's times."""
    moves = [move for rise, fall in edges for move in ((rise, 1), (fall, 0))]
    wave = sources.steps_expression(0, moves, EDGE_10_90 / 0.8)
    return f"b{name} {name}_source 0 v={{vdd}}*{wave}\nr{name} {name}_source {node} {SOURCE_OHMS}"


def level_source(name, changes):
    """A control level from the logic through a source resistance: (time, level) steps, the first at time zero,
    each edge starting at its time."""
    moves = [(time + LEVEL_EDGE / 2, level) for time, level in changes[1:]]
    wave = sources.steps_expression(changes[0][1], moves, LEVEL_EDGE)
    return f"b{name} {name}_source 0 v={{vdd}}*{wave}\nr{name} {name}_source {name} {SOURCE_OHMS}"


def frames(rate=2):
    """Frames of one run: the duty pair, the skew pair, and the skew pair with the sides exchanged."""
    duty = {"sel0": 0, "sel1": 0, "inv": 0, "mode": 0, "swap": 0}
    skew = {"sel0": 0, "sel1": 1, "inv": 0, "mode": 1, "swap": 0}
    found = [{**duty, "kind": "duty", "error_ps": e} for e in DUTY_ERRORS_PS]
    found += [{**skew, "kind": "skew", "error_ps": e} for e in SKEW_ERRORS_PS[rate]]
    found += [{**skew, "swap": 1, "kind": "exchanged", "error_ps": e} for e in SKEW_ERRORS_PS[rate]]
    return found


def frame_plan(period, frames, rate=2):
    """Times of every frame in seconds from the ck0 rise that opens its window: the first clock edge that carries
    its error, the change of its controls, reset, window request, comparator clock and the two readings.

    A frame's controls change as the comparator of the frame before is released, and its clock error begins three
    periods before the window opens at 2 Gb/s and two at 1 Gb/s, once the last pulse of the window before has run
    out."""
    if rate not in FRAME_PERIODS:
        raise DetectorError(f"no frame length for {rate!r} Gb/s")
    length = FRAME_PERIODS[rate]
    plan = []
    released = 0.0
    for index, frame in enumerate(frames):
        opening = (FIRST_OPENING + index * length) * period
        closing = opening + WINDOW_PERIODS * period
        clocked = closing + CLOCK_AFTER_CLOSE[0] * period + CLOCK_AFTER_CLOSE[1]
        reset_end = opening - RESET_END
        if reset_end - released < PRECHARGE[rate] - 1e-15:
            raise DetectorError(f"frame {index} precharges the integrators for {(reset_end - released) * 1e9:.2f} ns, "
                                f"less than {PRECHARGE[rate] * 1e9:.1f} ns")
        plan.append({**frame, "start": opening - (length - WINDOW_PERIODS - 1) * period, "controls": released,
                     "opening": opening, "closing": closing, "reset_end": reset_end,
                     "request": (opening - REQUEST_LEAD, closing - REQUEST_LEAD),
                     "clock": (clocked, clocked + COMPARATOR_HIGH), "sample": clocked - SAMPLE_BEFORE_CLOCK,
                     "read": clocked + COMPARATOR_READ})
        released = clocked + COMPARATOR_HIGH
    return plan


def clocks(period, plan, stop):
    """ck0 and ck90 rising edges at every period until stop, with each frame's duty or skew error."""
    ck0, ck90 = [], []
    k = 1
    while k * period < stop:
        edge = k * period
        frame = max((f for f in plan if f["start"] <= edge + 1e-15), key=lambda f: f["start"], default=plan[0])
        high = period / 2 + (frame["error_ps"] * 1e-12 if frame["kind"] == "duty" else 0.0)
        late = frame["error_ps"] * 1e-12 if frame["kind"] in ("skew", "exchanged") else 0.0
        ck0.append((edge, edge + high))
        ck90.append((edge + period / 4 + late, edge + period / 4 + late + period / 2))
        k += 1
    return ck0, ck90


def chain(period, rate, supply):
    """Sources and measures of the detector chain fed from bench clocks, one decision a frame; the bench switches
    that force the integrators for the staircase stay open."""
    plan = frame_plan(period, frames(rate), rate)
    stop = plan[-1]["clock"][1]
    ck0, ck90 = clocks(period, plan, stop)

    # controls: the dividers are released half a period after the start, so that they toggle in phase
    divider_reset = [(0.0, 0), (0.5 * period, 1)]
    reset = [(0.0, 1)]
    for frame in plan:
        reset += [(frame["reset_end"], 0), (frame["clock"][1], 1)]
    request = [(0.0, 0)] + [edge for f in plan for edge in ((f["request"][0], 1), (f["request"][1], 0))]
    controls = {name: [(0.0, plan[0][name])] + [(f["controls"], f[name]) for f in plan[1:]] for name in CONTROLS}

    lines = [clock_source("src0", "src0", ck0), clock_source("src90", "src90", ck90),
             level_source("rstb", divider_reset), level_source("rst", reset), level_source("win", request),
             level_source("half", [(0.0, int(rate == 1))])]
    lines += [level_source(name, changes) for name, changes in controls.items()]
    lines.append(clock_source("clk", "clk", [f["clock"] for f in plan]))
    lines += ["vforcep forcep 0 0", "vforcen forcen 0 0", "vclose close 0 0", BENCH_SWITCH]

    measures = []
    level = supply / 2
    for index, frame in enumerate(plan):
        measures += [f".meas tran va_{index} find v(outp) at={frame['sample']:.6e}",
                     f".meas tran vb_{index} find v(outn) at={frame['sample']:.6e}",
                     f".meas tran q_{index} find v(q) at={frame['read']:.6e}"]
        # the taps' own timing in the window's first and last periods, from ck0's rise
        end = "fall" if frame["kind"] == "duty" else "rise"
        late = "det_ck0" if frame["kind"] == "duty" else "det_ck90"
        for place in TAP_PERIODS:
            after = frame["opening"] + (place - TAP_LEAD) * period
            measures.append(f".meas tran tap_{index}_{place} trig v(det_ck0) val={level:.6g} rise=1 td={after:.6e} "
                            f"targ v({late}) val={level:.6g} {end}=1 td={after:.6e}")
    first = plan[0]
    measures += [f".meas tran window_open when v(xintegrator.wbar)={supply / 2} fall=1 "
                 f"td={first['opening'] - period / 2:.6e}",
                 f".meas tran window_close when v(xintegrator.wbar)={supply / 2} rise=1 "
                 f"td={first['opening'] + (WINDOW_PERIODS - 1) * period:.6e}"]
    return {"sources": lines, "measures": measures, "plan": plan, "stop": stop, "period": period}


def supply_ramp(supply):
    return f"v{SUPPLY} {SUPPLY} 0 pwl(0 0 {SUPPLY_RAMP:.6g} {supply:.6g})"


def frames_deck(rate, supply, bypass=FRAMES_BYPASS, max_step=MAX_STEP):
    """Body of the frames deck of one rate: the detector chain alone, from its bench clocks.

    The frames have a deck of their own, apart from the clock paths: no figure needs the detector and the clock
    paths in one mismatch draw, and each deck runs through fewer devices. The comparator staircase is a deck of its
    own too, with the same instances in the same order, so that it draws the same comparator."""
    period = 4e-9 / rate
    built = chain(period, rate, supply)
    lines = [supply_ramp(supply), "vground vss 0 0", *INSTANCES, *built["sources"], *built["measures"],
             ".save " + " ".join(SAVED)]
    if bypass:
        lines.append(".option bypass=1")
    lines += [".option klu",
              "* the operating point is skipped and the supply ramped, as in the clock paths' decks",
              f".tran {min(max_step, 10e-12):.3e} {built['stop']:.6e} 0 {max_step:.3e} uic"]
    return {"body": "\n".join(lines), "chain": built, "expect": expected_names(built)}


def expected_names(chain):
    names = [f"{k}_{i}" for i in range(len(chain["plan"])) for k in ("va", "vb", "q")] + ["window_open", "window_close"]
    return names + [f"tap_{i}_{place}" for i in range(len(chain["plan"])) for place in TAP_PERIODS]


def tap_errors(values, plan, period):
    """Each frame's error at the taps in ps, the mean of the window's first and last periods: ck0's high time less
    half a period in duty frames, ck90's rise after ck0's less a quarter period in skew frames."""
    nominal = {"duty": period / 2, "skew": period / 4, "exchanged": period / 4}
    errors = []
    for index, frame in enumerate(plan):
        readings = []
        for place in TAP_PERIODS:
            value = values.get(f"tap_{index}_{place}")
            if not (isinstance(value, (int, float)) and math.isfinite(value) and 0 < value < period):
                raise DetectorError(f"frame {index}: the taps' timing {value!r} in period {place} is not a time "
                                    f"within a period")
            readings.append(value)
        errors.append((sum(readings) / len(readings) - nominal[frame["kind"]]) * 1e12)
    return errors


def staircase_plan(levels_mv, start=STAIRCASE_FIRST):
    """Comparator staircase: each step forces the integrators to a small difference through bench switches, opens
    them and clocks the comparator.

    The switches close 1.4 ns after the comparator clock falls, because its kickback into the open integrators takes
    about a nanosecond to die away; closed 1.1 ns after, they kept the previous decision in the forced levels."""
    levels = [float(level) for level in levels_mv]
    if not levels or not all(math.isfinite(level) for level in levels):
        raise DetectorError(f"staircase levels {levels_mv!r} are not numbers")
    return [{"start": start + k * STAIRCASE_STEP, "difference_mv": level} for k, level in enumerate(levels)]


def fine_levels(coarse_mv, decisions):
    """Levels splitting the coarse step in which the decisions change from 0 to 1 into FINE_SPLITS."""
    threshold = comparator_threshold(coarse_mv, decisions)
    low = max(level for level in coarse_mv if level < threshold)
    high = min(level for level in coarse_mv if level > threshold)
    return [round(low + (high - low) * k / FINE_SPLITS, 6) for k in range(1, FINE_SPLITS)]


def staircase_deck(levels_mv, supply, bypass=STAIRCASE_BYPASS, max_step=STAIRCASE_MAX_STEP):
    """Body of a staircase deck: the detector's instances in the frames deck's order with no clock running, the
    integrators forced to each level in turn and the comparator clocked once a level.

    With no clock running only the comparator moves, so the deck runs at a coarser step than the frames."""
    steps = staircase_plan(levels_mv)
    forced_p = [(0.0, COMPARATOR_COMMON_V)]
    forced_n = [(0.0, COMPARATOR_COMMON_V)]
    closed = [(0.0, 0.0)]
    for step in steps:
        half_difference = step["difference_mv"] * 1e-3 / 2
        t = step["start"]
        forced_p += [(t, forced_p[-1][1]), (t + 10e-12, COMPARATOR_COMMON_V + half_difference)]
        forced_n += [(t, forced_n[-1][1]), (t + 10e-12, COMPARATOR_COMMON_V - half_difference)]
        closed += [(t, 0.0), (t + 10e-12, 1.0), (t + STAIRCASE_HOLD, 1.0), (t + STAIRCASE_HOLD + 10e-12, 0.0)]
    stop = steps[-1]["start"] + STAIRCASE_STEP
    lines = [supply_ramp(supply), "vground vss 0 0", *INSTANCES, "vsrc0 src0 0 0", "vsrc90 src90 0 0"]
    lines += [level_source(name, [(0.0, level)]) for name, level in STAIRCASE_CONTROLS.items()]
    # the integrators are cleared once and then left to hold the forced levels
    lines.append(level_source("rst", [(0.0, 1), (STAIRCASE_FIRST / 2, 0)]))
    lines.append(clock_source("clk", "clk", [(s["start"] + STAIRCASE_CLOCK[0], s["start"] + STAIRCASE_CLOCK[1])
                                             for s in steps]))
    lines += [f"vforcep forcep 0 pwl({pwl(forced_p)})", f"vforcen forcen 0 pwl({pwl(forced_n)})",
              f"vclose close 0 pwl({pwl(closed)})", BENCH_SWITCH]
    for k, step in enumerate(steps):
        lines += [f".meas tran sp_{k} find v(outp) at={step['start'] + STAIRCASE_SAMPLE:.6e}",
                  f".meas tran sn_{k} find v(outn) at={step['start'] + STAIRCASE_SAMPLE:.6e}",
                  f".meas tran sq_{k} find v(q) at={step['start'] + STAIRCASE_READ:.6e}"]
    lines.append(".save v(outp) v(outn) v(q)")
    if bypass:
        lines.append(".option bypass=1")
    lines += [".option klu", f".tran {min(max_step, 10e-12):.3e} {stop:.6e} 0 {max_step:.3e} uic"]
    expect = [f"{k}_{i}" for i in range(len(steps)) for k in ("sp", "sn", "sq")]
    return {"body": "\n".join(lines), "steps": steps, "expect": expect}


def staircase_decisions(values, steps, supply):
    """(forced difference in mV, decision) of every step of a staircase run from its printed values."""
    if not steps:
        raise DetectorError("no staircase in this run")
    differences, decisions = [], []
    for k in range(len(steps)):
        try:
            differences.append((values[f"sp_{k}"] - values[f"sn_{k}"]) * 1e3)
            decisions.append(logic(values[f"sq_{k}"], supply))
        except KeyError as missing:
            raise DetectorError(f"the staircase printed no {missing.args[0]}") from None
    return differences, decisions


def threshold_figure(passes, supply):
    """Comparator threshold in mV from the printed values of every staircase pass, [(values, steps), ...]: the
    midpoint of the two forced differences, over all passes, that bracket the change from 0 to 1."""
    rows = []
    for values, steps in passes:
        rows += zip(*staircase_decisions(values, steps, supply))
    if not rows:
        raise DetectorError("no staircase in this run")
    rows.sort()
    return comparator_threshold([difference for difference, _ in rows], [decision for _, decision in rows])


def run_staircase(folder, supply, bypass=STAIRCASE_BYPASS, max_step=STAIRCASE_MAX_STEP):
    """The comparator threshold in mV from a coarse and a fine staircase deck."""
    passes = []
    coarse = staircase_deck(COARSE_STEPS_MV, supply, bypass, max_step)
    values = spice.run(spice.deck("comparator staircase, coarse", coarse["body"], folder), folder,
                       "staircase_coarse", expect=coarse["expect"])
    passes.append((values, coarse["steps"]))
    differences, decisions = staircase_decisions(values, coarse["steps"], supply)
    try:
        levels = fine_levels([step["difference_mv"] for step in coarse["steps"]], decisions)
    except ValueError as error:
        raise DetectorError(f"coarse staircase: {error}") from None
    fine = staircase_deck(levels, supply, bypass, max_step)
    values = spice.run(spice.deck("comparator staircase, fine", fine["body"], folder), folder, "staircase_fine",
                       expect=fine["expect"])
    passes.append((values, fine["steps"]))
    return {"threshold_mv": threshold_figure(passes, supply), "passes": passes}


def run_frames(folder, rate, supply, bypass=FRAMES_BYPASS):
    """The printed values of one rate's frames deck."""
    built = frames_deck(rate, supply, bypass)
    values = spice.run(spice.deck(f"detector frames, {500 * rate} MHz clocks", built["body"], folder), folder,
                       f"detector_{NAMES[rate]}", expect=built["expect"])
    return {"values": values, "chain": built["chain"]}


def pair(plan, kind):
    """Indices of a kind's two frames, in the order of their errors."""
    indices = [i for i, f in enumerate(plan) if f["kind"] == kind]
    if len(indices) != 2:
        raise ValueError(f"need two {kind} frames, got {len(indices)}")
    return indices


def figures(values, plan, supply, period, threshold_mv):
    """Offsets, gains, end voltages and window of one run from its printed values, against the comparator
    threshold in mV."""
    if not (isinstance(threshold_mv, (int, float)) and math.isfinite(threshold_mv)):
        raise DetectorError(f"comparator threshold {threshold_mv!r} is not a number")
    difference = [values[f"va_{i}"] - values[f"vb_{i}"] for i in range(len(plan))]
    decision = [logic(values[f"q_{i}"], supply) for i in range(len(plan))]
    measured = tap_errors(values, plan, period)
    out = {"comparator_threshold_mv": threshold_mv}
    crossing = {}
    for kind, sign in (("duty", -1), ("skew", -1), ("exchanged", 1)):
        indices = pair(plan, kind)
        errors = [measured[i] for i in indices]
        shifted = [difference[i] - threshold_mv * 1e-3 for i in indices]
        gain = slope(errors, shifted)
        if gain * sign <= 0:
            raise RuntimeError(f"{kind}: outp - outn moves {gain * 1e3:+.3f} mV/ps with the error, the wrong way")
        offset = zero_crossing(errors, shifted)
        if not decision_confirms(errors, [decision[i] for i in indices], offset, gain):
            raise RuntimeError(f"{kind}: decisions {[decision[i] for i in indices]} at {errors} ps do not bracket "
                               f"the offset {offset:.2f} ps")
        crossing[kind] = (offset, abs(gain) * 1e3)
    out["duty_offset_ps"] = crossing["duty"][0]
    out["gain_mv_per_ps.duty"] = crossing["duty"][1]
    out["skew_offset_direct_ps"] = crossing["skew"][0]
    out["skew_offset_exchanged_ps"] = crossing["exchanged"][0]
    out["skew_offset_ps"] = (crossing["skew"][0] + crossing["exchanged"][0]) / 2
    out["gain_mv_per_ps.skew"] = (crossing["skew"][1] + crossing["exchanged"][1]) / 2

    low, high = end_range([values[f"{k}_{i}"] for i in range(len(plan)) for k in ("va", "vb")])
    if not (END_LIMITS_V[0] <= low and high <= END_LIMITS_V[1]):
        raise RuntimeError(f"integrator end voltages {low:.3f} to {high:.3f} V leave {END_LIMITS_V[0]} to "
                           f"{END_LIMITS_V[1]} V")
    out["end_v_min"], out["end_v_max"] = low, high
    out["window_error_ps"] = (values["window_close"] - values["window_open"] - 4 * period) * 1e12
    return out


def end_in_range(result):
    """1 when the end voltages of every rate in result lie within END_LIMITS_V."""
    lows = [value for key, value in result.items() if key.endswith("end_v_min")]
    highs = [value for key, value in result.items() if key.endswith("end_v_max")]
    if not lows or len(lows) != len(highs):
        raise DetectorError("no end voltages to check")
    return int(END_LIMITS_V[0] <= min(lows) and max(highs) <= END_LIMITS_V[1])


def steps(folder, rates, supply):
    """The detector's decks as steps that can run side by side: the frames of each rate and the staircase."""
    from kutqa.bench import Step
    folder = Path(folder)
    found = [Step(f"detector frames {rate} Gb/s", run_frames, {"folder": folder / NAMES[rate], "rate": rate,
                                                                  "supply": supply})
             for rate in rates]
    found.append(Step("comparator staircase", run_staircase, {"folder": folder / "staircase", "supply": supply}))
    return found


def combine(results, rates, supply):
    """detector.* figures of every rate from the results of steps(), against the staircase's threshold."""
    threshold = results["comparator staircase"]["threshold_mv"]
    out = {}
    for rate in rates:
        run = results[f"detector frames {rate} Gb/s"]
        chain = run["chain"]
        for key, value in figures(run["values"], chain["plan"], supply, chain["period"], threshold).items():
            out[PREFIXES[rate] + key] = value
    out["detector.end_v_in_range"] = end_in_range(out)
    return out


def characterise(folder, rates=(2, 1)):
    """detector.* figures at the corner, the decks run side by side."""
    from kutqa import bench
    supply = spice.supply()
    return combine(bench.run_steps(steps(folder, rates, supply)), rates, supply)


def main():
    corner = spice.corner_name()
    folder = Path(os.environ.get("KUTQA_RUN", f"/tmp/kutqa/run-detector/{corner}"))
    for key, value in characterise(folder).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
