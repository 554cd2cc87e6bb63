import math
import os
import sys
from pathlib import Path

from kutqa import sources, spice

EDGE_10_90 = 60e-12
LEVEL_EDGE = 50e-12
SOURCE_OHMS = 100
LEAD_PERIODS = 2
FRAME_PERIODS = 8
RESET_END = 1.4
REQUEST = (1.5, 5.5)
COMPARATOR_CLOCK = (7.2, 7.8)
COMPARATOR_READ = 7.75
SAMPLE_BEFORE_CLOCK = 20e-12
DUTY_ERRORS_PS = (-12.0, 12.0)
SKEW_ERRORS_PS = (-12.0, 12.0)
END_LIMITS_V = (0.9, 1.4)
COMPARATOR_STEPS_MV = [round(-4.0 + 0.4 * k, 1) for k in range(21)]
COMPARATOR_COMMON_V = 1.2
STAIRCASE_STEP = 3.2e-9
STAIRCASE_HOLD = 0.5e-9
STAIRCASE_CLOCK = (0.6e-9, 1.8e-9)
STAIRCASE_SAMPLE = 0.58e-9
STAIRCASE_READ = 1.75e-9
SUPPLY = "vdd_detector"
INSTANCES = (f"xcombiner det_ck0 det_ck90 sel0 sel1 inv rstb p n {SUPPLY} 0 edge_comb",
             f"xintegrator p n det_ck0 mode half swap win rst outp outn {SUPPLY} 0 det_integ",
             f"xcomparator outp outn clk q qb {SUPPLY} 0 det_comp",
             "sforcep outp forcep close 0 benchswitch",
             "sforcen outn forcen close 0 benchswitch")
SAVED = ("v(outp)", "v(outn)", "v(q)", "v(xintegrator.wbar)")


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


def frames():
    """Frames of one run: the duty pair, the skew pair, and the skew pair with the sides exchanged."""
    duty = {"sel0": 0, "sel1": 0, "inv": 0, "mode": 0, "swap": 0}
    skew = {"sel0": 0, "sel1": 1, "inv": 0, "mode": 1, "swap": 0}
    found = [{**duty, "kind": "duty", "error_ps": e} for e in DUTY_ERRORS_PS]
    found += [{**skew, "kind": "skew", "error_ps": e} for e in SKEW_ERRORS_PS]
    found += [{**skew, "swap": 1, "kind": "exchanged", "error_ps": e} for e in SKEW_ERRORS_PS]
    return found


def frame_plan(period, frames):
    """Times of every frame in seconds: reset, window request, comparator clock and the two readings."""
    plan = []
    for index, frame in enumerate(frames):
        start = (LEAD_PERIODS + index * FRAME_PERIODS) * period
        clock = (start + COMPARATOR_CLOCK[0] * period, start + COMPARATOR_CLOCK[1] * period)
        plan.append({**frame, "start": start, "reset_end": start + RESET_END * period,
                     "request": (start + REQUEST[0] * period, start + REQUEST[1] * period), "clock": clock,
                     "sample": clock[0] - SAMPLE_BEFORE_CLOCK, "read": start + COMPARATOR_READ * period})
    return plan


def staircase_plan(start):
    """Comparator staircase after the last frame: each step forces the integrators to a small difference through
    bench switches, opens them and clocks the comparator in the chain.

    The switches close 1.4 ns after the comparator clock falls, because its kickback into the open integrators takes
    about a nanosecond to die away; closed 1.1 ns after, they kept the previous decision in the forced levels."""
    return [{"start": start + k * STAIRCASE_STEP, "difference_mv": step} for k, step in enumerate(COMPARATOR_STEPS_MV)]


def clocks(period, plan, stop):
    """ck0 and ck90 rising edges at every period until stop, with each frame's duty or skew error."""
    ck0, ck90 = [], []
    k = 1
    while k * period < stop:
        edge = k * period
        frame = max((f for f in plan if f["start"] <= edge), key=lambda f: f["start"], default=plan[0])
        high = period / 2 + (frame["error_ps"] * 1e-12 if frame["kind"] == "duty" else 0.0)
        late = frame["error_ps"] * 1e-12 if frame["kind"] in ("skew", "exchanged") else 0.0
        ck0.append((edge, edge + high))
        ck90.append((edge + period / 4 + late, edge + period / 4 + late + period / 2))
        k += 1
    return ck0, ck90


def chain(period, half, supply, staircase):
    """Sources and measures of the detector chain fed from bench clocks, one decision a frame, and with staircase
    the comparator staircase after the last frame. The instances are INSTANCES, the same at every rate; without
    the staircase the bench switches stay open."""
    plan = frame_plan(period, frames())
    frames_end = plan[-1]["start"] + FRAME_PERIODS * period
    # one idle step first: the comparator must forget the last frame's decision before the staircase
    steps = staircase_plan(frames_end + STAIRCASE_STEP) if staircase else []
    stop = steps[-1]["start"] + STAIRCASE_STEP if steps else frames_end
    ck0, ck90 = clocks(period, plan, frames_end)

    # controls: the dividers are released half a period after the start, so that they toggle in phase
    divider_reset = [(0.0, 0), (0.5 * period, 1)]
    reset = [(0.0, 1)]
    for frame in plan:
        reset += [(frame["start"], 1), (frame["reset_end"], 0)]
    request = [(0.0, 0)] + [edge for f in plan for edge in ((f["request"][0], 1), (f["request"][1], 0))]
    controls = {name: [(0.0, plan[0][name])] + [(f["start"], f[name]) for f in plan]
                for name in ("sel0", "sel1", "inv", "mode", "swap")}
    comparator = [f["clock"] for f in plan] + [(s["start"] + STAIRCASE_CLOCK[0], s["start"] + STAIRCASE_CLOCK[1])
                                               for s in steps]

    lines = [clock_source("det_ck0", "det_ck0", ck0), clock_source("det_ck90", "det_ck90", ck90),
             level_source("rstb", divider_reset), level_source("rst", reset), level_source("win", request),
             level_source("half", [(0.0, int(half))])]
    lines += [level_source(name, changes) for name, changes in controls.items()]
    lines.append(clock_source("clk", "clk", comparator))

    # staircase: bench switches force the integrators to the common level plus and minus half of each difference
    forced_p = [(0.0, COMPARATOR_COMMON_V)]
    forced_n = [(0.0, COMPARATOR_COMMON_V)]
    closed = [(0.0, 0.0)]
    for step in steps:
        half_difference = step["difference_mv"] * 1e-3 / 2
        t = step["start"]
        forced_p += [(t, forced_p[-1][1]), (t + 10e-12, COMPARATOR_COMMON_V + half_difference)]
        forced_n += [(t, forced_n[-1][1]), (t + 10e-12, COMPARATOR_COMMON_V - half_difference)]
        closed += [(t, 0.0), (t + 10e-12, 1.0), (t + STAIRCASE_HOLD, 1.0), (t + STAIRCASE_HOLD + 10e-12, 0.0)]
    lines += [f"vforcep forcep 0 pwl({pwl(forced_p)})", f"vforcen forcen 0 pwl({pwl(forced_n)})",
              f"vclose close 0 pwl({pwl(closed)})", ".model benchswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13"]

    measures = []
    for index, frame in enumerate(plan):
        measures += [f".meas tran va_{index} find v(outp) at={frame['sample']:.6e}",
                     f".meas tran vb_{index} find v(outn) at={frame['sample']:.6e}",
                     f".meas tran q_{index} find v(q) at={frame['read']:.6e}"]
    first = plan[0]
    measures += [f".meas tran window_open when v(xintegrator.wbar)={supply / 2} fall=1 td={first['start']:.6e}",
                 f".meas tran window_close when v(xintegrator.wbar)={supply / 2} rise=1 "
                 f"td={first['start'] + 3 * period:.6e}"]
    for k, step in enumerate(steps):
        measures += [f".meas tran sp_{k} find v(outp) at={step['start'] + STAIRCASE_SAMPLE:.6e}",
                     f".meas tran sn_{k} find v(outn) at={step['start'] + STAIRCASE_SAMPLE:.6e}",
                     f".meas tran sq_{k} find v(q) at={step['start'] + STAIRCASE_READ:.6e}"]
    return {"sources": lines, "measures": measures, "plan": plan, "steps": steps, "stop": stop}


def expected_names(chain):
    names = [f"{k}_{i}" for i in range(len(chain["plan"])) for k in ("va", "vb", "q")] + ["window_open", "window_close"]
    return names + [f"{k}_{i}" for i in range(len(chain["steps"])) for k in ("sp", "sn", "sq")]


def threshold_figure(values, steps, supply):
    """Comparator threshold in mV from the staircase's printed values."""
    if not steps:
        raise DetectorError("no staircase in this run")
    count = range(len(steps))
    return comparator_threshold([(values[f"sp_{k}"] - values[f"sn_{k}"]) * 1e3 for k in count],
                                [logic(values[f"sq_{k}"], supply) for k in count])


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
    out = {"comparator_threshold_mv": threshold_mv}
    crossing = {}
    for kind, sign in (("duty", -1), ("skew", -1), ("exchanged", 1)):
        indices = pair(plan, kind)
        errors = [plan[i]["error_ps"] for i in indices]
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


def characterise(folder, rates=(2, 1)):
    """detector.* figures at the corner. The detector shares its deck with both clock paths, so this runs that
    deck and keeps the detector's keys; clock.characterise_with_detector gives both groups from one run."""
    from kutqa.characterise import clock
    found = clock.characterise_with_detector(folder, rates)
    return {key: value for key, value in found.items() if key.startswith("detector.")}


def main():
    corner = spice.corner_name()
    folder = Path(os.environ.get("KUTQA_RUN", f"/tmp/kutqa/run-detector/{corner}"))
    for key, value in characterise(folder).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
