import math
import os
import sys
from pathlib import Path

from kutqa import spice

SOURCE_OHMS = 75
EDGE_10_90 = 100e-12
CK0_SHORT = 80e-12
CK90_SHORT = 40e-12
CK90_LATE = 30e-12
LEAD_PERIODS = 1
MID_PERIODS = 2
PARK_PERIODS = 3
WAKE_PERIODS = 2
ENABLE_PHASE = 0.36
CODE_CHANGE_PHASE = 0.75
CODE_CHANGE_LEAD = 0.35e-9
MAX_STEP = 10e-12
SUPPLY_RAMP = 0.2e-9
SETTLE = 4e-9
QUIET_WINDOW = (1.0e-9, 0.1e-9)
CODE_OHMS = 1000
CODE_EDGE = 100e-12
CLOCK_PIN_FARADS = 120e-15
MID_CODE = 16
CODES = range(32)
DIFFERENCES = range(-31, 32)
BITS_PER_PERIOD = 4
RATES = ({"prefix": "clock.", "period": 2e-9, "hold": 2, "enable": True},
         {"prefix": "clock.half.", "period": 4e-9, "hold": 1, "enable": False})
PATHS = {"0": {"short": CK0_SHORT, "delay": 0.0}, "90": {"short": CK90_SHORT, "delay": CK90_LATE}}


class ClockError(ValueError):
    pass


def line_codes(difference):
    """Codes of line 0 and line 90 for d = line90 - line0, as the logic applies them."""
    if not -31 <= difference <= 31:
        raise ClockError(f"difference {difference} is outside -31..31")
    line90 = (32 + difference) // 2
    return line90 - difference, line90


def plan(period, path, enable=True, hold=2):
    """Bench timing of one path: hold periods for every code (corrector and skew line on the same code), the last
    measured, two periods at the mid code, then the enable test if asked for.

    With two periods a code, codes change three quarters into the first period, which is not used: at 500 MHz some
    node of the path is always moving, and at ss the falling edge of the period measured before reaches the skew
    line's output only a quarter period into the next one. With one period a code, codes change shortly before the
    rising edge that starts their period: at 250 MHz the skew line is quiet then and the coded corrector node has
    finished its falling event, and its reset charges the new units."""
    if not period > 0:
        raise ClockError("the period must be positive")
    if path not in PATHS:
        raise ClockError(f"no path {path!r}")
    if hold not in (1, 2):
        raise ClockError(f"{hold} periods a code is neither 1 nor 2")
    first = SETTLE + period / 2 + (period / 4 + PATHS[path]["delay"] if path == "90" else 0.0)
    blocks = []
    start = LEAD_PERIODS
    for kind, code, periods in [("sweep", code, hold) for code in CODES] + [("mid", MID_CODE, MID_PERIODS)]:
        blocks.append({"kind": kind, "code": code, "start": start, "measured": start + periods - 1})
        start += periods
    last = start
    change = CODE_CHANGE_PHASE * period if hold == 2 else -CODE_CHANGE_LEAD
    bench = {"period": period, "path": path, "first": first, "high": period / 2 - PATHS[path]["short"],
             "blocks": blocks, "last": last, "enable": enable, "change": change, "stop": first + last * period}
    if enable:
        wake = last + PARK_PERIODS + 1
        bench.update({"wake": wake, "enable_off": first + (last + ENABLE_PHASE) * period,
                      "enable_on": first + (last + PARK_PERIODS + ENABLE_PHASE) * period,
                      "stop": first + (wake + WAKE_PERIODS) * period})
    return bench


def rise_time(bench, number):
    """Nominal bench time of the mid-level rise of the path's input clock in period number."""
    return bench["first"] + number * bench["period"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock_source(name, node, rise, high, period, supply):
    """A bench clock through the source resistance, 50 % crossings at rise and rise + high."""
    ramp = EDGE_10_90 / 0.8
    return (f"v{name} {name} 0 pulse(0 {supply:.6g} {rise - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
            f"{high - ramp:.6e} {period:.6e})\nr{name} {name} {node} {SOURCE_OHMS}\n")


def level_source(name, steps, supply):
    """A logic level through a driver resistance: (time, 0 or 1) steps, the first at time zero."""
    level = steps[0][1]
    points = [(0.0, level * supply)]
    for time, new in steps[1:]:
        if new != level:
            points += [(time, level * supply), (time + CODE_EDGE, new * supply)]
            level = new
    return f"v{name} {name}_source 0 {pwl(points)}\nr{name} {name}_source {name} {CODE_OHMS}\n"


def code_sources(bench, supply):
    text = ""
    for bit in range(5):
        steps = [(0.0, (bench["blocks"][0]["code"] >> bit) & 1)]
        for block in bench["blocks"][1:]:
            change = rise_time(bench, block["start"]) + bench["change"]
            steps.append((change, (block["code"] >> bit) & 1))
        text += level_source(f"c{bit}", steps, supply)
    return text


def interval_name(start, end):
    return "t_{}_{}{}_{}_{}{}".format(*start, *end)


def needed_intervals(bench):
    """(start, end) crossing pairs of every interval the figures use, each crossing as (node, edge, number) with
    rises and falls counted from 1 after the supply has settled."""
    wanted = []
    for block in bench["blocks"]:
        n = block["measured"] + 1
        wanted += [(("true", "r", n), ("true", "f", n)), (("source", "r", n), ("true", "r", n)),
                   (("corrected", "r", n), ("delayed", "r", n)), (("corrected", "f", n), ("delayed", "f", n)),
                   (("true", "r", n), ("complement", "f", n)), (("true", "f", n), ("complement", "r", n))]
    for node in ("source", "pin", "buffered"):
        wanted.append(((node, "r", LEAD_PERIODS), (node, "f", LEAD_PERIODS)))
    if bench["enable"]:
        for count, period_number in ((bench["last"] + 1, bench["last"]), (bench["last"] + 2, bench["wake"])):
            wanted += [(("true", "r", count), ("true", "f", count)),
                       (("source", "r", period_number + 1), ("true", "r", count))]
    return sorted(set(wanted))


def bench_body(bench, supply):
    """One clock path from its bench clock to its two phases at their loads, with code and enable sources."""
    period = bench["period"]
    ramp = pwl([(0.0, 0.0), (SUPPLY_RAMP, supply)])
    text = f"vpath vdd 0 {ramp}\nvaux aux 0 {ramp}\nvground vss 0 0\n"
    text += clock_source("source", "pin", bench["first"], bench["high"], period, supply)
    text += "xbuffer pin buffered vdd vss clkin_buf\n"
    text += "xdivider buffered vss divider dividerb aux vss div2\n"
    text += ("xcorrector buffered en corrected c0 c1 c2 c3 c4 vdd vss dcc_pair_corrector\n"
             "xline corrected delayed c0 c1 c2 c3 c4 vdd vss skew_dl\n"
             "xsplit delayed true complement vdd vss s2d\n"
             f"cpins_true true vss {CLOCK_PIN_FARADS:.3e}\ncpins_complement complement vss {CLOCK_PIN_FARADS:.3e}\n")
    text += code_sources(bench, supply)
    if bench["enable"]:
        text += level_source("en", [(0.0, 1), (bench["enable_off"], 0), (bench["enable_on"], 1)], supply)
    else:
        text += level_source("en", [(0.0, 1)], supply)

    level = supply / 2
    settled = bench["first"] - period / 2
    for start, end in needed_intervals(bench):
        text += f".meas tran {interval_name(start, end)}"
        for word, (node, edge, number) in (("trig", start), ("targ", end)):
            direction = "rise" if edge == "r" else "fall"
            text += f" {word} v({node}) val={level:.6g} td={settled:.6e} {direction}={number}"
        text += "\n"
    text += f".meas tran source_first when v(source)={level:.6g} td={settled:.6e} rise=1\n"
    mid = next(b for b in bench["blocks"] if b["kind"] == "mid")
    start = rise_time(bench, mid["measured"])
    text += f".meas tran supply_running avg i(vpath) from={start:.6e} to={start + period:.6e}\n"
    quiet_from, quiet_to = (bench["first"] - period / 2 - lead for lead in QUIET_WINDOW)
    text += f".meas tran supply_quiet avg i(vpath) from={quiet_from:.6e} to={quiet_to:.6e}\n"
    if bench["enable"]:
        park_from, park_to = rise_time(bench, bench["last"] + 2), rise_time(bench, bench["wake"])
        text += f".meas tran park_true max v(true) from={park_from:.6e} to={park_to:.6e}\n"
        text += f".meas tran park_complement min v(complement) from={park_from:.6e} to={park_to:.6e}\n"
    text += "* a longer time step moves the edges by several ps here, so the step is held at 10 ps\n"
    text += "* the operating point is skipped and the supply ramped, because the kit's xhigh_po model has a negative\n"
    text += "* resistance at tens of volts that the operating-point search can settle in\n"
    text += f".tran {MAX_STEP:.3e} {bench['stop']:.6e} uic\n"
    return text


def expected_names(bench):
    names = [interval_name(start, end) for start, end in needed_intervals(bench)]
    names += ["source_first", "supply_running", "supply_quiet"]
    return names + (["park_true", "park_complement"] if bench["enable"] else [])


def interval(values, start, end):
    """Time from the start crossing to the end crossing, each (node, edge, number)."""
    name = interval_name(start, end)
    if name not in values:
        raise ClockError(f"no interval {name} in the simulation results")
    value = values[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ClockError(f"interval {name} is not a number: {value!r}")
    return float(value)


def steady_delays(delays, period, what):
    """Raise when the delays from the bench edges spread over more than half a period: an edge was lost or added."""
    if max(delays) - min(delays) >= period / 2 or min(delays) <= 0:
        raise ClockError(f"{what}: delays from {min(delays) * 1e12:.0f} to {max(delays) * 1e12:.0f} ps, "
                         "so an edge was lost or added")


def high_time(rise, fall, period, what):
    high = fall - rise
    if not 0 < high < period:
        raise ClockError(f"{what}: high time of {high * 1e12:.1f} ps in a {period * 1e12:.0f} ps period")
    return high


def reach(values, reference):
    """Smaller reach either side of the reference: values[-1] above it and values[0] below it."""
    if len(values) < 2:
        raise ClockError("need the values of at least two codes")
    if any(not math.isfinite(v) for v in values) or not math.isfinite(reference):
        raise ClockError("values must be numbers")
    return min(values[-1] - reference, reference - values[0])


def mean_step(values):
    """Mean step per code from the first to the last value; raises unless the values rise with the code."""
    if len(values) < 2:
        raise ClockError("need at least two codes")
    if any(not math.isfinite(v) for v in values):
        raise ClockError("values must be numbers")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ClockError("values do not rise with the code")
    return (values[-1] - values[0]) / (len(values) - 1)


def largest_step(values):
    if len(values) < 2:
        raise ClockError("need at least two codes")
    return max(b - a for a, b in zip(values, values[1:]))


def path_figures(values, bench):
    """Per-code figures of one path, in seconds: high times of both phases, rise delay from the bench clock, the
    line's rise-minus-fall delay, the complement's crossing errors, and the enable and input-buffer figures."""
    period = bench["period"]
    sweep = [b for b in bench["blocks"] if b["kind"] == "sweep"]
    mid = next(b for b in bench["blocks"] if b["kind"] == "mid")
    result = {"high": [], "complement_high": [], "rise_delay": [], "line_rise_fall": [], "crossing": []}
    for block in sweep + [mid]:
        n = block["measured"] + 1
        high = high_time(0.0, interval(values, ("true", "r", n), ("true", "f", n)), period, "true phase")
        delay = interval(values, ("source", "r", n), ("true", "r", n))
        line = (interval(values, ("corrected", "r", n), ("delayed", "r", n))
                - interval(values, ("corrected", "f", n), ("delayed", "f", n)))
        errors = [interval(values, ("true", "r", n), ("complement", "f", n)),
                  interval(values, ("true", "f", n), ("complement", "r", n))]
        complement_high = high_time(0.0, period - high + errors[0] - errors[1], period, "complement phase")
        if block is mid:
            result["mid_high"], result["mid_delay"] = high, delay
            continue
        result["high"].append(high)
        result["complement_high"].append(complement_high)
        result["rise_delay"].append(delay)
        result["line_rise_fall"].append(line)
        result["crossing"] += errors
    steady_delays(result["rise_delay"], period, "true phase")

    highs = {}
    for node in ("source", "pin", "buffered"):
        lead = interval(values, (node, "r", LEAD_PERIODS), (node, "f", LEAD_PERIODS))
        highs[node] = high_time(0.0, lead, period, node)
    result["source_high"] = highs["source"]
    result["buffer_distortion"] = highs["buffered"] - highs["pin"]

    names = ["source_first", "supply_running", "supply_quiet"]
    if bench["enable"]:
        runt = []
        for count, period_number in ((bench["last"] + 1, bench["last"]), (bench["last"] + 2, bench["wake"])):
            high = high_time(0.0, interval(values, ("true", "r", count), ("true", "f", count)), period,
                             "true phase at the enable")
            late = interval(values, ("source", "r", period_number + 1), ("true", "r", count)) - result["mid_delay"]
            runt += [abs(high - result["mid_high"]), abs(late)]
        result["runt"] = max(runt)
        names += ["park_true", "park_complement"]
    for name in names:
        value = values.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ClockError(f"no {name} in the simulation results")
        result[name] = float(value)
    if result["supply_running"] >= 0:
        raise ClockError("the running clock path draws no current from its supply")
    return result


def figures(paths, period, supply):
    """clock.* figures (without the rate prefix) from the per-path figures of the ck0 and ck90 paths, in ps."""
    if set(paths) != set(PATHS):
        raise ClockError(f"need the figures of paths {sorted(PATHS)}, got {sorted(paths)}")
    ps = 1e12
    zero, ninety = paths["0"], paths["90"]
    for path in (zero, ninety):
        if len(path["high"]) != len(CODES) or len(path["rise_delay"]) != len(CODES):
            raise ClockError(f"a path holds {len(path['high'])} codes, not {len(CODES)}")
    out = {"high_ps.ck0": [h * ps for h in zero["high"]], "high_ps.ck90": [h * ps for h in ninety["high"]],
           "high_ps.ck180": [h * ps for h in zero["complement_high"]],
           "high_ps.ck270": [h * ps for h in ninety["complement_high"]]}

    steps, largest, reaches, offsets = [], [], [], []
    for phase, path in (("ck0", zero), ("ck90", ninety)):
        steps.append(mean_step(out[f"high_ps.{phase}"]))
        largest.append(largest_step(out[f"high_ps.{phase}"]))
        reaches.append(reach(out[f"high_ps.{phase}"], path["source_high"] * ps))
        offsets.append(abs(out[f"high_ps.{phase}"][MID_CODE] - path["source_high"] * ps))
    out["step_dcc_ps"] = min(steps)
    out["step_dcc_max_ps"] = max(largest)
    out["duty_range_ps"] = min(reaches)
    out["code16_duty_error_ps"] = max(offsets)

    input_skew = ninety["source_first"] - zero["source_first"] - period / 4
    skews = []
    for difference in DIFFERENCES:
        line0, line90 = line_codes(difference)
        skews.append((input_skew + ninety["rise_delay"][line90] - zero["rise_delay"][line0]) * ps)
    out["skew_ps"] = skews
    out["step_skew_ps"] = mean_step(skews)
    out["step_skew_max_ps"] = largest_step(skews)
    out["skew_range_ps"] = reach(skews, input_skew * ps)

    line = zero["line_rise_fall"] + ninety["line_rise_fall"]
    out["skew_line_rise_fall_ps"] = max(abs(v) for v in line) * ps
    change = [abs(v - path["line_rise_fall"][MID_CODE]) for path in (zero, ninety) for v in path["line_rise_fall"]]
    out["skew_line_duty_change_ps"] = max(change) * ps
    out["s2d_crossing_ps"] = max(abs(e) for e in zero["crossing"] + ninety["crossing"]) * ps
    out["input_buffer_distortion_ps"] = max(abs(zero["buffer_distortion"]), abs(ninety["buffer_distortion"])) * ps

    running = -(zero["supply_running"] + ninety["supply_running"])
    out["supply_dynamic_ma"] = running * 1e3
    out["supply_quiescent_ua"] = -(zero["supply_quiet"] + ninety["supply_quiet"]) * 1e6
    out["energy_pj_per_bit"] = supply * running * period / BITS_PER_PERIOD * 1e12
    if "runt" in zero and "runt" in ninety:
        out["park_low_max_v"] = max(zero["park_true"], ninety["park_true"])
        out["park_high_min_v"] = min(zero["park_complement"], ninety["park_complement"])
        out["enable_runt_ps"] = max(zero["runt"], ninety["runt"]) * ps
    return out


def run_path(folder, rate, path, name):
    bench = plan(rate["period"], path, rate["enable"], rate["hold"])
    body = bench_body(bench, spice.supply())
    deck = spice.deck(f"clock path {path}, {1e-6 / rate['period']:.0f} MHz input clock", body, folder)
    values = spice.run(deck, folder, name, expect=expected_names(bench))
    return path_figures(values, bench)


def characterise(folder):
    """clock.* figures at the corner, at 2 Gb/s (500 MHz clocks) and, with the clock.half. prefix, at 1 Gb/s."""
    folder = Path(folder)
    result = {}
    for rate in RATES:
        tag = "half" if "half" in rate["prefix"] else "full"
        paths = {path: run_path(folder, rate, path, f"clock_{tag}_{path}") for path in PATHS}
        for key, value in figures(paths, rate["period"], spice.supply()).items():
            result[rate["prefix"] + key] = value
    return result


def main():
    corner = spice.corner_name()
    folder = Path(os.environ.get("KUTQA_RUN", f"/tmp/kutqa/run-clock/{corner}"))
    for key, value in characterise(folder).items():
        if isinstance(value, list):
            print(f"{key} = [{', '.join(f'{v:.2f}' for v in value)}]")
        else:
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
