import math
import os
import sys
from pathlib import Path

from kutqa import sources, spice
from kutqa.characterise import detector
from kutqa.characterise.receive import SUPERPOSITION_TOLERANCE, superposed_table, superposition_error
from kutqa.measure import MeasurementError

SOURCE_OHMS = 75
EDGE_10_90 = 100e-12
CK0_SHORT = 80e-12
CK90_SHORT = 40e-12
CK90_LATE = 30e-12
LEAD_PERIODS = 1
MID_PERIODS = 2
SEARCH_PERIODS = 2
# periods after the last without the enable test, so that its falling edge has passed the path when the run ends
TAIL_PERIODS = 1
PARK_PERIODS = 3
WAKE_PERIODS = 2
ENABLE_PHASE = 0.36
CODE_CHANGE_PHASE = 0.75
CODE_CHANGE_LEAD = 0.35e-9
MAX_STEP = 10e-12
# Device bypass is left off: against a 5 ps step without it, it moved a high time by 0.83 ps at ff, where the 10 ps
# step alone moved it by 0.10 ps, over the 0.2 ps allowed.
BYPASS = False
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
# Each path's high times and rise delays are tables linear in the code's bits, fitted by least squares to eight
# basis codes: both ends, the mid code 16 measured in the mid block, and five more. Every code of both tables
# measured at ss, each settled, lay within 0.36 of a step of the tables, against 0.46 without code 16, where the
# skew line's major carry bends at ss; any six codes missed by half a step or more at tt. The check code 15 lies
# beside the major carry. The codes rise, because at ss and 250 MHz a code measured in its first period read up to
# 0.5 ps off after a fall of 17 codes, and at most 0.37 ps after a rise.
SWEEP_CODES = (0, 9, 14, 15, 19, 21, 24, 31)
CHECK_CODES = (15,)
BASIS_CODES = tuple(sorted(set(SWEEP_CODES) - set(CHECK_CODES) | {MID_CODE}))
RATES = {2: {"prefix": "clock.", "period": 2e-9, "hold": 3, "name": "full"},
         1: {"prefix": "clock.half.", "period": 4e-9, "hold": 1, "name": "half"}}
PATHS = {"0": {"short": CK0_SHORT, "delay": 0.0, "bus": "a", "phase": "ck0", "complement": "ck180"},
         "90": {"short": CK90_SHORT, "delay": CK90_LATE, "bus": "b", "phase": "ck90", "complement": "ck270"}}
NODES = ("source", "pin", "buffered", "corrected", "delayed", "true", "complement")
TABLES = ("high", "complement_high", "rise_delay", "line_rise_fall")
CHECKED = ("high", "complement_high", "rise_delay")


class ClockError(ValueError):
    pass


def line_codes(difference):
    """Codes of line 0 and line 90 for d = line90 - line0, as the logic applies them."""
    if not -31 <= difference <= 31:
        raise ClockError(f"difference {difference} is outside -31..31")
    line90 = (32 + difference) // 2
    return line90 - difference, line90


def first_rise(period, path):
    """Bench time of the first mid-level rise of the path's input clock."""
    return SETTLE + period / 2 + (period / 4 + PATHS[path]["delay"] if path == "90" else 0.0)


def plan(period, path, enable=True, hold=3, codes=SWEEP_CODES):
    """Bench timing of one path: hold periods for every code of codes after the first (corrector and skew line on
    the same code), the last measured, then the mid code as long (two periods where hold is 1), two periods with the
    correctors' search unit on, then the enable test if asked for. The first code is measured in the first period.

    With three periods a code, codes change three quarters into the first period, which is not used: at 500 MHz
    some node of the path is always moving, and at ss the falling edge of the period measured before reaches the
    skew line's output only a quarter period into the next one. At ss the second period after a change of 10 or
    more units read a high time up to 5 ps short of the third, which held within 0.07 ps of the fourth. With one
    period a code, codes change shortly before the rising edge that starts their period: at 250 MHz the skew line
    is quiet then and the coded corrector node has finished its falling event, and its reset charges the new
    units.

    Both paths share the corrector pair's enable, timed from the ck0 clock; it must change in the high phase of
    both inputs, so that each half latches it at its next falling edge."""
    if not period > 0:
        raise ClockError("the period must be positive")
    if path not in PATHS:
        raise ClockError(f"no path {path!r}")
    if hold not in (1, 3):
        raise ClockError(f"{hold} periods a code is neither 1 nor 3")
    codes = list(codes)
    if not codes or any(code not in CODES for code in codes) or len(set(codes)) != len(codes):
        raise ClockError(f"codes {codes!r} are not distinct codes of 0 to 31")
    first = first_rise(period, path)
    blocks = []
    start = LEAD_PERIODS
    order = [("sweep", code, hold) for code in codes] + [("mid", MID_CODE, max(hold, MID_PERIODS)),
                                                          ("search", MID_CODE, SEARCH_PERIODS)]
    for index, (kind, code, periods) in enumerate(order):
        # the first code is set from the start and has settled by the first period
        if index == 0:
            periods = 1
        measured = start + periods - 1
        following = order[index + 1][1] if index + 1 < len(order) else None
        # At 250 MHz and ss the measured falling edge is still in the skew line when the next code arrives; keep
        # the code a period longer before a jump of more than one code, whose delay change would cut that edge.
        if hold == 1 and following is not None and abs(following - code) > 1:
            periods += 1
        blocks.append({"kind": kind, "code": code, "start": start, "measured": measured})
        start += periods
    last = start
    change = CODE_CHANGE_PHASE * period if hold == 3 else -CODE_CHANGE_LEAD
    high = period / 2 - PATHS[path]["short"]
    bench = {"period": period, "path": path, "first": first, "high": high, "blocks": blocks, "last": last,
             "enable": enable, "change": change, "stop": first + (last + TAIL_PERIODS) * period}
    if enable:
        wake = last + PARK_PERIODS + 1
        reference = first_rise(period, "0")
        bench.update({"wake": wake, "enable_off": reference + (last + ENABLE_PHASE) * period,
                      "enable_on": reference + (last + PARK_PERIODS + ENABLE_PHASE) * period,
                      "stop": first + (wake + WAKE_PERIODS) * period})
        for name in ("enable_off", "enable_on"):
            phase = (bench[name] - first) % period
            if not 0 < phase < high - EDGE_10_90:
                raise ClockError(f"the enable changes {phase * 1e12:.0f} ps into a period of path {path}, "
                                 f"outside its high phase")
    return bench


def rise_time(bench, number):
    """Nominal bench time of the mid-level rise of the path's input clock in period number."""
    return bench["first"] + number * bench["period"]


def node(bench, name):
    """The deck's name of one of the path's nodes."""
    if name not in NODES:
        raise ClockError(f"no node {name!r}")
    return f"{name}{bench['path']}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock_source(name, node_name, rise, high, period, count):
    """A bench clock through the source resistance: count pulses with 50 % crossings at rise and rise + high."""
    wave = sources.clock_expression(period, high, rise, edge=EDGE_10_90 / 0.8, count=count)
    return f"b{name} {name} 0 v={wave}\nr{name} {name} {node_name} {SOURCE_OHMS}\n"


def pulse_count(bench):
    """Pulses of the path's bench clock: every period up to its stop. The clock then rests, so that the path is
    quiet when the run ends."""
    return round((bench["stop"] - bench["first"]) / bench["period"]) + 1


def level_source(name, steps):
    """A logic level through a driver resistance: (time, 0 or 1) steps, the first at time zero, each edge starting
    at its time."""
    moves = [(time + CODE_EDGE / 2, level) for time, level in steps[1:]]
    wave = sources.steps_expression(steps[0][1], moves, CODE_EDGE)
    return f"b{name} {name}_source 0 v={{vdd}}*{wave}\nr{name} {name}_source {name} {CODE_OHMS}\n"


def bus(path):
    """Node names of the path's five code bits: the corrector half's and the skew line's code."""
    return [f"{PATHS[path]['bus']}{bit}" for bit in range(5)]


def code_sources(bench):
    text = ""
    for bit, name in enumerate(bus(bench["path"])):
        steps = [(0.0, (bench["blocks"][0]["code"] >> bit) & 1)]
        for block in bench["blocks"][1:]:
            change = rise_time(bench, block["start"]) + bench["change"]
            steps.append((change, (block["code"] >> bit) & 1))
        text += level_source(name, steps)
    return text


def interval_name(path, start, end):
    return "t{}_{}{}{}_{}{}{}".format(path, *start, *end)


def needed_intervals(bench):
    """(start, end) crossing pairs of every interval the figures use, each crossing as (node, edge, number) with
    rises and falls counted from 1 after the supply has settled."""
    wanted = []
    for block in bench["blocks"]:
        n = block["measured"] + 1
        wanted += [(("true", "r", n), ("true", "f", n)), (("source", "r", n), ("true", "r", n)),
                   (("corrected", "r", n), ("delayed", "r", n)), (("corrected", "f", n), ("delayed", "f", n)),
                   (("true", "r", n), ("complement", "f", n)), (("true", "f", n), ("complement", "r", n))]
    for name in ("source", "pin", "buffered"):
        wanted.append(((name, "r", LEAD_PERIODS), (name, "f", LEAD_PERIODS)))
    if bench["enable"]:
        for count, period_number in ((bench["last"] + 1, bench["last"]), (bench["last"] + 2, bench["wake"])):
            wanted += [(("true", "r", count), ("true", "f", count)),
                       (("source", "r", period_number + 1), ("true", "r", count))]
    return sorted(set(wanted))


def path_measures(bench, supply):
    """Measures of one path: its intervals, its first source crossing and its parked levels."""
    path = bench["path"]
    level = supply / 2
    settled = bench["first"] - bench["period"] / 2
    lines = []
    for start, end in needed_intervals(bench):
        text = f".meas tran {interval_name(path, start, end)}"
        for word, (name, edge, number) in (("trig", start), ("targ", end)):
            direction = "rise" if edge == "r" else "fall"
            text += f" {word} v({node(bench, name)}) val={level:.6g} td={settled:.6e} {direction}={number}"
        lines.append(text)
    lines.append(f".meas tran source_first{path} when v({node(bench, 'source')})={level:.6g} td={settled:.6e} rise=1")
    if bench["enable"]:
        park_from, park_to = rise_time(bench, bench["last"] + 2), rise_time(bench, bench["wake"])
        lines += [f".meas tran park_true{path} max v({node(bench, 'true')}) from={park_from:.6e} to={park_to:.6e}",
                  f".meas tran park_complement{path} min v({node(bench, 'complement')}) from={park_from:.6e} "
                  f"to={park_to:.6e}"]
    return lines


def supply_windows(benches):
    """Averaging windows of the clock supply: one period at the mid code starting at the ck90 path's measured rise,
    which holds one whole period of each path and no code change, and a quiet stretch before the first edge."""
    zero, ninety = benches["0"], benches["90"]
    period = zero["period"]
    mid = next(b for b in ninety["blocks"] if b["kind"] == "mid")
    start = rise_time(ninety, mid["measured"])
    quiet_from, quiet_to = (zero["first"] - period / 2 - lead for lead in QUIET_WINDOW)
    return {"running": (start, start + period), "quiet": (quiet_from, quiet_to)}


def instances():
    """Every instance of the deck, in one order for both rates, so that a mismatch sample draws the same devices
    at both rates."""
    lines = []
    for path in PATHS:
        lines.append(f"xbuffer{path} pin{path} buffered{path} vdd vss clkin_buf")
    # a divider held in reset loads each input buffer as the always-on branch does
    for path in PATHS:
        lines.append(f"xdivider{path} buffered{path} vss divider{path} dividerb{path} aux vss div2")
    lines.append(f"xpair buffered0 buffered90 en corrected0 corrected90 {' '.join(bus('0'))} {' '.join(bus('90'))} "
                 "search vdd vss dcc_pair")
    for path in PATHS:
        lines.append(f"xline{path} corrected{path} delayed{path} {' '.join(bus(path))} vdd vss skew_dl")
    for path in PATHS:
        lines += [f"xsplit{path} delayed{path} true{path} complement{path} vdd vss s2d",
                  f"cpins_true{path} true{path} vss {CLOCK_PIN_FARADS:.3e}",
                  f"cpins_complement{path} complement{path} vss {CLOCK_PIN_FARADS:.3e}"]
    return lines


def search_changes(bench):
    """Times at which the correctors' search unit goes on and off, shared by both paths: three quarters into
    path 0's first period of the search block and of the block after it, where both inputs are low or falling."""
    searched = next(block for block in bench["blocks"] if block["kind"] == "search")
    change = bench["period"] * CODE_CHANGE_PHASE
    return (rise_time(bench, searched["start"]) + change,
            rise_time(bench, searched["start"] + SEARCH_PERIODS) + change)


def rate_deck(rate, supply, enable=True, bypass=BYPASS, max_step=MAX_STEP):
    """Body of the clock paths' deck of one rate: both paths from their bench clocks to their phases at their
    loads, with the enable test at 2 Gb/s where enable is set. Both paths share one deck, because their difference
    must come from one mismatch draw; the detector has decks of its own."""
    setting = RATES[rate]
    enable = enable and rate == 2
    period = setting["period"]
    benches = {path: plan(period, path, enable, setting["hold"]) for path in PATHS}
    stop = max(bench["stop"] for bench in benches.values())

    ramp = pwl([(0.0, 0.0), (SUPPLY_RAMP, supply)])
    lines = [f"vclock vdd 0 {ramp}", f"vaux aux 0 {ramp}", "vground vss 0 0"]
    lines += instances()

    # stimulus
    for path, bench in benches.items():
        lines.append(clock_source(f"source{path}", f"pin{path}", bench["first"], bench["high"], period,
                                  pulse_count(bench)).rstrip())
        lines.append(code_sources(bench).rstrip())
    zero = benches["0"]
    on, off = search_changes(zero)
    lines.append(level_source("search", [(0.0, 0), (on, 1), (off, 0)]).rstrip())
    if enable:
        lines.append(level_source("en", [(0.0, 1), (zero["enable_off"], 0), (zero["enable_on"], 1)]).rstrip())
    else:
        lines.append(level_source("en", [(0.0, 1)]).rstrip())

    # measures
    for bench in benches.values():
        lines += path_measures(bench, supply)
    windows = supply_windows(benches)
    for name, (start, end) in windows.items():
        lines.append(f".meas tran supply_{name} avg i(vclock) from={start:.6e} to={end:.6e}")

    saved = [f"v({node(bench, name)})" for bench in benches.values() for name in NODES] + ["i(vclock)"]
    lines.append(".save " + " ".join(saved))
    if bypass:
        lines.append(".option bypass=1")
    lines += ["* a longer time step moves the edges by several ps here, so the step is held at 10 ps",
              "* source corners closer than 10 fs are merged, because a corner that fell on the 10 ps grid cut the",
              "* step to 1e-23 s and stopped the run with 'Timestep too small'",
              ".option klu minbreak=1e-14",
              "* the operating point is skipped and the supplies ramped, because the kit's xhigh_po model has a",
              "* negative resistance at tens of volts that the operating-point search can settle in",
              f".tran {min(max_step, 10e-12):.3e} {stop:.6e} 0 {max_step:.3e} uic"]
    names = [interval_name(b["path"], s, e) for b in benches.values() for s, e in needed_intervals(b)]
    names += [f"source_first{path}" for path in PATHS] + ["supply_running", "supply_quiet"]
    if enable:
        names += [f"park_{side}{path}" for path in PATHS for side in ("true", "complement")]
    return {"body": "\n".join(lines), "benches": benches, "expect": names}


def interval(values, path, start, end):
    """Time from the start crossing to the end crossing, each (node, edge, number)."""
    name = interval_name(path, start, end)
    if name not in values:
        raise ClockError(f"no interval {name} in the simulation results")
    value = values[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ClockError(f"interval {name} is not a number: {value!r}")
    return float(value)


def number(values, name):
    value = values.get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ClockError(f"no {name} in the simulation results")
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


def smallest_step_share(values):
    """Smallest code step as a share of the mean step from the first code to the last, negative where the values
    fall; the values must rise from end to end."""
    if len(values) < 2:
        raise ClockError("need at least two codes")
    if any(not math.isfinite(v) for v in values):
        raise ClockError("values must be numbers")
    mean = (values[-1] - values[0]) / (len(values) - 1)
    if not mean > 0:
        raise ClockError("values do not rise from the first code to the last")
    return min(b - a for a, b in zip(values, values[1:])) / mean


def largest_step(values):
    if len(values) < 2:
        raise ClockError("need at least two codes")
    return max(b - a for a, b in zip(values, values[1:]))


def superposed(measured, basis=BASIS_CODES):
    """The 32-code table linear in the bits, fitted to the basis codes of {code: value}."""
    missing = [code for code in basis if code not in measured]
    if missing:
        raise ClockError(f"no value for the basis codes {missing}")
    try:
        return superposed_table(basis, [measured[code] for code in basis], count=len(CODES))
    except MeasurementError as error:
        raise ClockError(str(error)) from None


def check_share(table, checks):
    """Largest miss of a superposed table against directly measured codes ({code: value}), as a share of the
    table's mean step."""
    step = abs(table[-1] - table[0]) / (len(table) - 1)
    if not step > 0:
        raise ClockError("the superposed table does not move with the code")
    try:
        return superposition_error(table, checks) / step
    except MeasurementError as error:
        raise ClockError(str(error)) from None


def path_figures(values, bench):
    """Per-code figures of one path, in seconds, as {code: value} of every measured code, the mid code's among them:
    high times of both phases, rise delay from the bench clock, the line's rise-minus-fall delay and the complement's
    crossing errors; the mid code's figures again, the search unit's high time, and the enable and input-buffer
    figures."""
    period, path = bench["period"], bench["path"]
    sweep = [b for b in bench["blocks"] if b["kind"] == "sweep"]
    mid = next(b for b in bench["blocks"] if b["kind"] == "mid")
    searched = next(b for b in bench["blocks"] if b["kind"] == "search")
    result = {name: {} for name in TABLES}
    result["crossing"] = []
    result["search_high"] = high_time(0.0, interval(values, path, ("true", "r", searched["measured"] + 1),
                                                    ("true", "f", searched["measured"] + 1)), period, "search unit on")
    for block in sweep + [mid]:
        n = block["measured"] + 1
        high = high_time(0.0, interval(values, path, ("true", "r", n), ("true", "f", n)), period, "true phase")
        delay = interval(values, path, ("source", "r", n), ("true", "r", n))
        line = (interval(values, path, ("corrected", "r", n), ("delayed", "r", n))
                - interval(values, path, ("corrected", "f", n), ("delayed", "f", n)))
        errors = [interval(values, path, ("true", "r", n), ("complement", "f", n)),
                  interval(values, path, ("true", "f", n), ("complement", "r", n))]
        complement_high = high_time(0.0, period - high + errors[0] - errors[1], period, "complement phase")
        found = {"high": high, "complement_high": complement_high, "rise_delay": delay, "line_rise_fall": line}
        result["crossing"] += errors
        if block is mid:
            result["mid"] = found
        for name, value in found.items():
            result[name][block["code"]] = value
    steady_delays(list(result["rise_delay"].values()), period, f"true phase of path {path}")

    highs = {}
    for name in ("source", "pin", "buffered"):
        lead = interval(values, path, (name, "r", LEAD_PERIODS), (name, "f", LEAD_PERIODS))
        highs[name] = high_time(0.0, lead, period, name)
    result["source_high"] = highs["source"]
    result["buffer_distortion"] = highs["buffered"] - highs["pin"]
    result["source_first"] = number(values, f"source_first{path}")

    if bench["enable"]:
        runt = []
        for count, period_number in ((bench["last"] + 1, bench["last"]), (bench["last"] + 2, bench["wake"])):
            high = high_time(0.0, interval(values, path, ("true", "r", count), ("true", "f", count)), period,
                             "true phase at the enable")
            late = (interval(values, path, ("source", "r", period_number + 1), ("true", "r", count))
                    - result["mid"]["rise_delay"])
            runt += [abs(high - result["mid"]["high"]), abs(late)]
        result["runt"] = max(runt)
        result["park_true"] = number(values, f"park_true{path}")
        result["park_complement"] = number(values, f"park_complement{path}")
    return result


def tables(path):
    """Superposed 32-code tables of one path's per-code figures, and their worst miss of every measured code, the
    check codes and the basis codes' own residuals, as a share of each table's mean step."""
    found = {name: superposed(path[name]) for name in TABLES}
    misses = [check_share(found[name], path[name]) for name in CHECKED]
    return found, max(misses)


def supply_figures(values):
    """Clock supply currents of both paths together, in amperes drawn."""
    running, quiet = -number(values, "supply_running"), -number(values, "supply_quiet")
    if running <= 0:
        raise ClockError("the running clock paths draw no current from their supply")
    return {"running": running, "quiet": quiet}


def figures(paths, supplies, period, supply):
    """clock.* figures (without the rate prefix) from the per-path figures of the ck0 and ck90 paths and the
    supply currents of both, in ps. A table that misses a check code by more than the tolerance fails."""
    if set(paths) != set(PATHS):
        raise ClockError(f"need the figures of paths {sorted(PATHS)}, got {sorted(paths)}")
    ps = 1e12
    zero, ninety = paths["0"], paths["90"]
    built, misses = {}, []
    for key, path in paths.items():
        built[key], miss = tables(path)
        misses.append(miss)
    out = {"superposition_error_steps": max(misses)}
    if max(misses) > SUPERPOSITION_TOLERANCE:
        raise ClockError(f"a superposed clock table misses a measured code by {max(misses):.2f} of a step, "
                         f"more than {SUPERPOSITION_TOLERANCE}")
    for key, path in PATHS.items():
        out[f"high_ps.{path['phase']}"] = [float(h) * ps for h in built[key]["high"]]
        out[f"high_ps.{path['complement']}"] = [float(h) * ps for h in built[key]["complement_high"]]
        out[f"rise_delay_ps.{path['phase']}"] = [float(d) * ps for d in built[key]["rise_delay"]]
    out["path_difference_ps"] = (ninety["mid"]["rise_delay"] - zero["mid"]["rise_delay"]) * ps

    # Reaches and mean steps come from the end codes as measured, which are basis codes; a corrector table that
    # falls between codes is judged by its smallest step, not stopped here.
    ends = (CODES[0], CODES[-1])
    steps, shares, largest, reaches, offsets = [], [], [], [], []
    for phase, path in (("ck0", zero), ("ck90", ninety)):
        high = out[f"high_ps.{phase}"]
        measured = [path["high"][code] * ps for code in ends]
        shares.append(smallest_step_share(high))
        steps.append((measured[1] - measured[0]) / (len(CODES) - 1))
        largest.append(largest_step(high))
        reaches.append(reach(measured, path["source_high"] * ps))
        offsets.append(abs(path["mid"]["high"] - path["source_high"]) * ps)
    out["search_shift_ps"] = [(path["search_high"] - path["mid"]["high"]) * ps for path in (zero, ninety)]
    if not all(0 < shift < min(steps) for shift in out["search_shift_ps"]):
        raise ClockError(f"the search unit moves the high times by {out['search_shift_ps']} ps, not a part of a step")
    out["step_dcc_ps"] = min(steps)
    out["step_dcc_smallest_share"] = min(shares)
    out["step_dcc_max_ps"] = max(largest)
    out["duty_range_ps"] = min(reaches)
    out["code16_duty_error_ps"] = max(offsets)

    input_skew = ninety["source_first"] - zero["source_first"] - period / 4
    skews = []
    for difference in DIFFERENCES:
        line0, line90 = line_codes(difference)
        skews.append(input_skew * ps + out["rise_delay_ps.ck90"][line90] - out["rise_delay_ps.ck0"][line0])
    out["skew_ps"] = skews
    mean_step(skews)
    out["step_skew_max_ps"] = largest_step(skews)
    extremes = [input_skew * ps + (ninety["rise_delay"][line90] - zero["rise_delay"][line0]) * ps
                for line0, line90 in (line_codes(DIFFERENCES[0]), line_codes(DIFFERENCES[-1]))]
    out["step_skew_ps"] = (extremes[1] - extremes[0]) / (len(DIFFERENCES) - 1)
    out["skew_range_ps"] = reach(extremes, input_skew * ps)

    line = [float(v) for key in PATHS for v in built[key]["line_rise_fall"]]
    line += [v for path in (zero, ninety) for v in path["line_rise_fall"].values()]
    out["skew_line_rise_fall_ps"] = max(abs(v) for v in line) * ps
    change = [abs(float(v) - path["mid"]["line_rise_fall"]) for key, path in paths.items()
              for v in [*built[key]["line_rise_fall"], *path["line_rise_fall"].values()]]
    out["skew_line_duty_change_ps"] = max(change) * ps
    out["s2d_crossing_ps"] = max(abs(e) for e in zero["crossing"] + ninety["crossing"]) * ps
    out["input_buffer_distortion_ps"] = max(abs(zero["buffer_distortion"]), abs(ninety["buffer_distortion"])) * ps

    out["supply_dynamic_ma"] = supplies["running"] * 1e3
    out["supply_quiescent_ua"] = supplies["quiet"] * 1e6
    out["energy_pj_per_bit"] = supply * supplies["running"] * period / BITS_PER_PERIOD * 1e12
    if "runt" in zero and "runt" in ninety:
        out["park_low_max_v"] = max(zero["park_true"], ninety["park_true"])
        out["park_high_min_v"] = min(zero["park_complement"], ninety["park_complement"])
        out["enable_runt_ps"] = max(zero["runt"], ninety["runt"]) * ps
    return out


def check_rates(rates):
    chosen = list(rates)
    if not chosen or any(rate not in RATES for rate in chosen) or len(set(chosen)) != len(chosen):
        raise ClockError(f"rates {rates!r} are not a selection of {sorted(RATES)}")
    if 2 not in chosen:
        raise ClockError("the 2 Gb/s figures come with every selection of rates")
    return sorted(chosen, reverse=True)


def run_paths(folder, rate, supply, enable=True):
    """The printed values of one rate's clock paths deck and its bench timing; the enable test runs at 2 Gb/s
    only, and only where enable is set."""
    setting = RATES[rate]
    deck = rate_deck(rate, supply, enable)
    title = f"clock paths, {1e-6 / setting['period']:.0f} MHz input clocks"
    values = spice.run(spice.deck(title, deck["body"], folder), folder, f"clock_{setting['name']}",
                       expect=deck["expect"])
    return {"values": values, "benches": deck["benches"]}


def steps(folder, rates, supply, enable=True):
    """The clock paths' decks as steps that can run side by side, one a rate."""
    from kutqa.bench import Step
    folder = Path(folder)
    return [Step(f"clock paths {rate} Gb/s", run_paths, {"folder": folder / RATES[rate]["name"], "rate": rate,
                                                           "supply": supply, "enable": enable})
            for rate in check_rates(rates)]


def combine(results, rates, supply):
    """clock.* figures of every rate from the results of steps(); the 1 Gb/s keys carry the clock.half. prefix."""
    out = {}
    for rate in check_rates(rates):
        setting = RATES[rate]
        run = results[f"clock paths {rate} Gb/s"]
        paths = {path: path_figures(run["values"], bench) for path, bench in run["benches"].items()}
        for key, value in figures(paths, supply_figures(run["values"]), setting["period"], supply).items():
            out[setting["prefix"] + key] = value
    return out


def characterise_with_detector(folder, rates=(2, 1)):
    """clock.* and detector.* figures at the corner, each deck run side by side."""
    from kutqa import bench
    folder = Path(folder)
    supply = spice.supply()
    results = bench.run_steps(steps(folder, rates, supply) + detector.steps(folder / "detector", rates, supply))
    return {**combine(results, rates, supply), **detector.combine(results, rates, supply)}


def characterise(folder, rates=(2, 1)):
    """clock.* figures at the corner."""
    from kutqa import bench
    supply = spice.supply()
    return combine(bench.run_steps(steps(folder, rates, supply)), rates, supply)


def main():
    corner = spice.corner_name()
    folder = Path(os.environ.get("KUTQA_RUN", f"/tmp/kutqa/run-clock/{corner}"))
    for key, value in characterise_with_detector(folder).items():
        if isinstance(value, list):
            print(f"{key} = [{', '.join(f'{v:.2f}' for v in value)}]")
        else:
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
