import math
import os
import sys
from pathlib import Path

from kutqa import spice

EDGE_10_90 = 60e-12
SOURCE_OHMS = 100
FRAME_PERIODS = 8
LEAD_PERIODS = 2
STEP = 20e-12
DUTY_ERRORS_PS = (-8.0, 8.0)
SKEW_ERRORS_PS = (-6.0, 6.0)
COMPARATOR_STEPS_MV = [round(-1.6 + 0.2 * k, 1) for k in range(17)]
COMPARATOR_COMMON_V = 1.3
COMPARATOR_PERIOD = 4e-9
END_LIMITS_V = (0.9, 1.4)


def zero_crossing(errors, differences):
    """Input error where outp - outn crosses zero, by a straight line through two points."""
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
    """outp - outn per unit of input error."""
    (x1, x2), (y1, y2) = errors, differences
    if x1 == x2 or not all(math.isfinite(v) for v in (x1, x2, y1, y2)):
        raise ValueError("points do not define a slope")
    return (y2 - y1) / (x2 - x1)


def decision_confirms(errors, decisions, offset, gain):
    """True when the comparator's decisions at two errors lie on either side of the offset with the expected sign.

    Decisions are logic levels (1 when outp > outn). With a negative gain, an error below the offset leaves outp
    higher and must give 1."""
    (x1, x2), (q1, q2) = errors, decisions
    if q1 not in (0, 1) or q2 not in (0, 1):
        raise ValueError(f"decisions must be 0 or 1, got {decisions}")
    if not min(x1, x2) < offset < max(x1, x2):
        return False
    low, high = (q1, q2) if x1 < x2 else (q2, q1)
    return (low, high) == ((1, 0) if gain < 0 else (0, 1))


def comparator_threshold(steps_mv, decisions):
    """Input difference in mV where the decisions change from 0 to 1, at the midpoint of the first change."""
    if len(steps_mv) != len(decisions) or len(steps_mv) < 2:
        raise ValueError("steps and decisions must pair up")
    if any(q not in (0, 1) for q in decisions):
        raise ValueError(f"decisions must be 0 or 1, got {decisions}")
    if list(steps_mv) != sorted(steps_mv):
        raise ValueError("steps must rise")
    for k in range(1, len(decisions)):
        if decisions[k - 1] == 0 and decisions[k] == 1:
            if any(q == 0 for q in decisions[k:]) or any(q == 1 for q in decisions[:k]):
                raise ValueError(f"decisions are not monotonic: {decisions}")
            return (steps_mv[k - 1] + steps_mv[k]) / 2
    raise ValueError(f"no change from 0 to 1 within {steps_mv[0]} to {steps_mv[-1]} mV")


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


def clock_source(name, node, edges, supply):
    """A bench clock through a source resistance, with linear edges of EDGE_10_90 between 10 and 90 %."""
    ramp = EDGE_10_90 / 0.8
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, supply), (fall - ramp / 2, supply), (fall + ramp / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {name}_source 0 pwl({text})\nr{name} {name}_source {node} {SOURCE_OHMS}\n"


def level_source(name, changes, supply):
    """A control level from the logic: (time, level) steps with 50 ps edges."""
    level = changes[0][1]
    points = [(0.0, level * supply)]
    for time, new in changes[1:]:
        if new != level:
            points += [(time, level * supply), (time + 50e-12, new * supply)]
            level = new
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {name} 0 pwl({text})\n"


def frame_plan(period, frames):
    """Times of every frame: reset, window request and comparator clock, in seconds."""
    plan = []
    for index, frame in enumerate(frames):
        start = (LEAD_PERIODS + index * FRAME_PERIODS) * period
        plan.append({**frame, "start": start, "reset_end": start + 1.4 * period,
                     "request": (start + 1.5 * period, start + 5.5 * period),
                     "clock": (start + 6.8 * period, start + 7.45 * period), "read": start + 7.4 * period})
    return plan


def chain_body(period, frames, half, supply):
    """Bench clocks into edge_comb, det_integ and det_comp, one decision a frame, plus a comparator staircase."""
    plan = frame_plan(period, frames)
    stop = plan[-1]["start"] + FRAME_PERIODS * period
    ck0, ck90 = [], []
    cycle = 0
    while cycle * period < stop:
        start = cycle * period
        frame = max((f for f in plan if f["start"] <= start), key=lambda f: f["start"], default=plan[0])
        high0 = period / 2 + frame.get("duty_ps", 0.0) * 1e-12
        skew = frame.get("skew_ps", 0.0) * 1e-12
        ck0.append((start + period, start + period + high0))
        ck90.append((start + period + period / 4 + skew, start + period + period / 4 + skew + period / 2))
        cycle += 1
    steps = [(0.0, 1)]
    for frame in plan:
        steps += [(frame["start"], 1), (frame["reset_end"], 0)]
    request = [(0.0, 0)] + [edge for f in plan for edge in ((f["request"][0], 1), (f["request"][1], 0))]
    clock = [(0.0, 0)] + [edge for f in plan for edge in ((f["clock"][0], 1), (f["clock"][1], 0))]
    divider_reset = [(0.0, 0)]
    for frame in plan:
        if "divider_release" in frame:
            divider_reset += [(frame["start"], 0), (frame["start"] + frame["divider_release"] * period, 1)]
    if divider_reset == [(0.0, 0)]:
        raise ValueError("no frame releases the dividers")
    controls = {name: [(0.0, plan[0][name])] + [(f["start"], f[name]) for f in plan]
                for name in ("sel0", "sel1", "inv", "mode", "swap")}
    body = [f"vdd vdd 0 {supply}", clock_source("ck0", "ck0", ck0, supply), clock_source("ck90", "ck90", ck90, supply)]
    body += [level_source("rstb", divider_reset, supply), level_source("rst", steps, supply),
             level_source("win", request, supply), level_source("half", [(0.0, half)], supply)]
    body += [level_source(name, changes, supply) for name, changes in controls.items()]
    body.append(clock_source("clk", "clk", [(c["clock"][0], c["clock"][1]) for c in plan], supply))
    body += ["xec ck0 ck90 sel0 sel1 inv rstb p n vdd 0 edge_comb",
             "xdi p n ck0 mode half swap win rst outp outn vdd 0 det_integ",
             "xdc outp outn clk q qb vdd 0 det_comp"]
    for index, frame in enumerate(plan):
        body += [f".meas tran va_{index} find v(outp) at={frame['clock'][0] - 20e-12:.6e}",
                 f".meas tran vb_{index} find v(outn) at={frame['clock'][0] - 20e-12:.6e}",
                 f".meas tran q_{index} find v(q) at={frame['read']:.6e}"]
    first = plan[0]["start"]
    body += [f".meas tran open when v(xdi.q1)={supply / 2} rise=1 td={first:.6e}",
             f".meas tran close when v(xdi.q2)={supply / 2} rise=1 td={first:.6e}"]
    body += comparator_staircase(stop, supply)
    body.append(f".tran {STEP:.3e} {stop:.6e}")
    return "\n".join(body), plan


def comparator_staircase(stop, supply):
    """A second det_comp on a staircase of input differences, one decision a step, for its threshold.

    Each step settles for 2.5 ns, because the large input pair kicks both inputs down by tens of mV."""
    count = len(COMPARATOR_STEPS_MV)
    if count * COMPARATOR_PERIOD > stop:
        raise ValueError("staircase longer than the run")
    points = []
    for k, step in enumerate(COMPARATOR_STEPS_MV):
        level = COMPARATOR_COMMON_V + step * 1e-3
        points += [(k * COMPARATOR_PERIOD + 50e-12, level), ((k + 1) * COMPARATOR_PERIOD, level)]
    text = " ".join(f"{t:.6e} {v:.7f}" for t, v in points)
    lines = [f"vsp sp_source 0 pwl({text})", "rsp sp_source sp 100", "csp sp 0 4p",
             f"vsn sn_source 0 {COMPARATOR_COMMON_V}", "rsn sn_source sn 100", "csn sn 0 4p",
             clock_source("sck", "sck", [(k * COMPARATOR_PERIOD + 2.5e-9, k * COMPARATOR_PERIOD + 3.5e-9)
                                         for k in range(count)], supply),
             "xsc sp sn sck sq sqb vdd 0 det_comp"]
    lines += [f".meas tran sq_{k} find v(sq) at={k * COMPARATOR_PERIOD + 3.4e-9:.6e}" for k in range(count)]
    return lines


def frames_for(rate_half):
    """Frames of one run: duty pair, skew pair, skew with the sides exchanged, and at full rate the phase check."""
    base = {"sel0": 0, "inv": 0, "swap": 0}
    frames = [{**base, "sel1": 0, "mode": 0, "duty_ps": e, "divider_release": 0.5} if k == 0 else
              {**base, "sel1": 0, "mode": 0, "duty_ps": e} for k, e in enumerate(DUTY_ERRORS_PS)]
    frames += [{**base, "sel1": 1, "mode": 1, "skew_ps": e} for e in SKEW_ERRORS_PS]
    frames.append({**base, "sel1": 1, "mode": 1, "swap": 1, "skew_ps": SKEW_ERRORS_PS[1]})
    if not rate_half:
        # release the dividers between the ck0 and ck90 rising edges, so that they toggle in opposite phase
        frames.append({**base, "sel1": 1, "mode": 0, "divider_release": 0.125})
        frames.append({**base, "sel1": 1, "mode": 0, "inv": 1})
    return frames


def run_rate(folder, half):
    supply = spice.supply()
    period = 4e-9 if half else 2e-9
    frames = frames_for(half)
    body, plan = chain_body(period, frames, half, supply)
    name = "detector_half" if half else "detector_full"
    expect = [f"{k}_{i}" for i in range(len(plan)) for k in ("va", "vb", "q")] + ["open", "close"]
    expect += [f"sq_{k}" for k in range(len(COMPARATOR_STEPS_MV))]
    values = spice.run(spice.deck(f"detector chain, {name}", body, folder), folder, name, expect=expect)
    return values, plan, supply, period


def figures(values, plan, supply, period):
    threshold_mv = comparator_threshold(COMPARATOR_STEPS_MV,
                                        [logic(values[f"sq_{k}"], supply) for k in range(len(COMPARATOR_STEPS_MV))])
    difference = [values[f"va_{i}"] - values[f"vb_{i}"] for i in range(len(plan))]
    decision = [logic(values[f"q_{i}"], supply) for i in range(len(plan))]
    out = {"comparator_threshold_mv": threshold_mv}
    for kind, indices, errors in (("duty", (0, 1), DUTY_ERRORS_PS), ("skew", (2, 3), SKEW_ERRORS_PS)):
        shifted = [difference[i] - threshold_mv * 1e-3 for i in indices]
        gain = slope(errors, shifted)
        offset = zero_crossing(errors, shifted)
        if not decision_confirms(errors, [decision[i] for i in indices], offset, gain):
            raise RuntimeError(f"{kind}: decisions {[decision[i] for i in indices]} at {errors} ps do not bracket "
                               f"the offset {offset:.2f} ps")
        out[f"{kind}_offset_ps"] = offset
        out[f"gain_mv_per_ps.{kind}"] = gain * 1e3
    exchanged = difference[4] - threshold_mv * 1e-3
    gain = out["gain_mv_per_ps.skew"] * 1e-3
    out["skew_offset_exchanged_ps"] = SKEW_ERRORS_PS[1] + exchanged / gain
    out["skew_offset_direct_ps"] = out["skew_offset_ps"]
    out["skew_offset_ps"] = (out["skew_offset_direct_ps"] + out["skew_offset_exchanged_ps"]) / 2
    low, high = end_range([values[f"{k}_{i}"] for i in range(5) for k in ("va", "vb")])
    out["end_v_min"], out["end_v_max"] = low, high
    out["window_error_ps"] = (values["close"] - values["open"] - 4 * period) * 1e12
    if len(plan) > 5:
        out["phase_check.q_inv0"] = decision[5]
        out["phase_check.q_inv1"] = decision[6]
    return out


def characterise(folder):
    """detector.* figures at the corner: offsets, gains, end voltages and window length, at 2 and 1 Gb/s."""
    folder = Path(folder)
    result = {}
    for half, prefix in ((False, "detector."), (True, "detector.half.")):
        values, plan, supply, period = run_rate(folder, half)
        for key, value in figures(values, plan, supply, period).items():
            result[prefix + key] = value
    low = min(result["detector.end_v_min"], result["detector.half.end_v_min"])
    high = max(result["detector.end_v_max"], result["detector.half.end_v_max"])
    result["detector.end_v_in_range"] = int(END_LIMITS_V[0] <= low and high <= END_LIMITS_V[1])
    return result


def main():
    corner = spice.corner_name()
    folder = Path(os.environ.get("KUTQA_RUN", f"/tmp/kutqa/run-detector/{corner}"))
    for key, value in characterise(folder).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
