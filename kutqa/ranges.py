import math
import os
import sys
from pathlib import Path

from kutqa import spice
from kutqa.characterise import clock

PERIOD = 2e-9
# the clock characterisation's basis codes, the mid code last
CODES = tuple(code for code in clock.BASIS_CODES if code != clock.MID_CODE) + (clock.MID_CODE,)
HOLD = 3
TAIL_PERIODS = 1
SAVED_NODES = ("source", "true")


class RangesError(ValueError):
    pass


def check_codes(codes):
    codes = list(codes)
    if any(not isinstance(code, int) or code not in clock.CODES for code in codes):
        raise RangesError(f"codes {codes!r} are not all whole numbers of 0 to 31")
    if len(set(codes)) != len(codes):
        raise RangesError(f"codes {codes!r} repeat")
    needed = set(clock.BASIS_CODES) | {0, clock.MID_CODE, 31}
    if needed - set(codes):
        raise RangesError(f"codes {codes!r} leave out {sorted(needed - set(codes))}")
    return codes


def plan(path, codes=CODES, period=PERIOD):
    """Bench timing of one path: three periods for every code after the first on its corrector half and skew line,
    the third measured, then one more period so that the last measured edges reach the phases before the run stops.
    The first code is set from the start and measured in the first period.

    At ss the second period after a jump from 16 to 31 read a high time about 9 ps short."""
    if path not in clock.PATHS:
        raise RangesError(f"no path {path!r}")
    blocks, start = [], clock.LEAD_PERIODS
    for index, code in enumerate(check_codes(codes)):
        periods = HOLD if index else 1
        blocks.append({"kind": "sweep", "code": code, "start": start, "measured": start + periods - 1})
        start += periods
    first = clock.first_rise(period, path)
    return {"period": period, "path": path, "first": first, "high": period / 2 - clock.PATHS[path]["short"],
            "blocks": blocks, "last": start, "enable": False, "change": clock.CODE_CHANGE_PHASE * period,
            "stop": first + (start + TAIL_PERIODS) * period}


def needed_intervals(bench):
    """(start, end) crossing pairs as in clock.needed_intervals: the high time and rise delay of every measured
    period, and the bench clock's own high time in the period before the first code."""
    wanted = [(("source", "r", clock.LEAD_PERIODS), ("source", "f", clock.LEAD_PERIODS))]
    for block in bench["blocks"]:
        n = block["measured"] + 1
        wanted += [(("true", "r", n), ("true", "f", n)), (("source", "r", n), ("true", "r", n))]
    return wanted


def measures(bench, supply):
    level = supply / 2
    settled = bench["first"] - bench["period"] / 2
    lines = []
    for start, end in needed_intervals(bench):
        text = f".meas tran {clock.interval_name(bench['path'], start, end)}"
        for word, (name, edge, number) in (("trig", start), ("targ", end)):
            direction = "rise" if edge == "r" else "fall"
            text += f" {word} v({clock.node(bench, name)}) val={level:.6g} td={settled:.6e} {direction}={number}"
        lines.append(text)
    lines.append(f".meas tran source_first{bench['path']} when v({clock.node(bench, 'source')})={level:.6g} "
                 f"td={settled:.6e} rise=1")
    return lines


def deck(supply, codes=CODES):
    """Body of the deck: both clock paths from their bench clocks through the source resistance to their phases at
    the pin loads, with the held dividers on the input buffers and the corrector pair enabled."""
    benches = {path: plan(path, codes) for path in clock.PATHS}
    stop = max(bench["stop"] for bench in benches.values())
    ramp = clock.pwl([(0.0, 0.0), (clock.SUPPLY_RAMP, supply)])
    lines = [f"vclock vdd 0 {ramp}", f"vaux aux 0 {ramp}", "vground vss 0 0"] + clock.instances()

    # stimulus
    for path, bench in benches.items():
        lines.append(clock.clock_source(f"source{path}", f"pin{path}", bench["first"], bench["high"], PERIOD,
                                        clock.pulse_count(bench)).rstrip())
        lines.append(clock.code_sources(bench).rstrip())
    lines.append(clock.level_source("en", [(0.0, 1)]).rstrip())
    lines.append(clock.level_source("search", [(0.0, 0)]).rstrip())

    # measures
    for bench in benches.values():
        lines += measures(bench, supply)
    lines.append(".save " + " ".join(f"v({clock.node(bench, name)})" for bench in benches.values()
                                     for name in SAVED_NODES))
    lines += ["* the step and breakpoint settings are the clock deck's, for the same edge times",
              ".option klu minbreak=1e-14",
              "* the operating point is skipped and the supplies ramped, because the kit's xhigh_po model has a",
              "* negative resistance at tens of volts that the operating-point search can settle in",
              f".tran {clock.MAX_STEP:.3e} {stop:.6e} 0 {clock.MAX_STEP:.3e} uic"]
    names = [clock.interval_name(b["path"], s, e) for b in benches.values() for s, e in needed_intervals(b)]
    names += [f"source_first{path}" for path in clock.PATHS]
    return {"body": "\n".join(lines), "benches": benches, "expect": names}


def path_figures(values, bench):
    """Per-code high time and rise delay of one path and its bench clock's high time and first rise, in seconds."""
    period, path = bench["period"], bench["path"]
    high, delay = {}, {}
    for block in bench["blocks"]:
        n, code = block["measured"] + 1, block["code"]
        high[code] = clock.high_time(0.0, clock.interval(values, path, ("true", "r", n), ("true", "f", n)), period,
                                     f"true phase of path {path} at code {code}")
        delay[code] = clock.interval(values, path, ("source", "r", n), ("true", "r", n))
    clock.steady_delays(list(delay.values()), period, f"true phase of path {path}")
    lead = clock.interval(values, path, ("source", "r", clock.LEAD_PERIODS), ("source", "f", clock.LEAD_PERIODS))
    return {"high": high, "delay": delay, "source_high": clock.high_time(0.0, lead, period, "bench clock"),
            "source_first": clock.number(values, f"source_first{path}")}


def rising(values, what):
    if any(not math.isfinite(value) for value in values):
        raise RangesError(f"{what}: values are not numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise RangesError(f"{what} does not rise with the code: {', '.join(f'{v * 1e12:.1f}' for v in values)} ps")


def figures(paths, period=PERIOD):
    """duty_range_ps, duty_step_ps, skew_range_ps and skew_step_ps as clock.figures defines them, from codes 0, 16
    and 31 of both paths: each reach the smaller either side, each step the mean over the code range, the duty's the
    smaller of the two correctors'. duty_step_smallest_share is the smallest code step of either corrector's table
    superposed from the basis codes, as a share of its mean step; a table that misses a measured code by more than
    the tolerance fails."""
    if set(paths) != set(clock.PATHS):
        raise RangesError(f"need the figures of paths {sorted(clock.PATHS)}, got {sorted(paths)}")
    ps = 1e12
    ends = (0, clock.MID_CODE, 31)
    for key, path in paths.items():
        if any(code not in path["high"] or code not in path["delay"] for code in ends):
            raise RangesError(f"path {key} lacks one of codes {ends}")
        rising([path["high"][code] for code in ends], f"high time of path {key}")
        rising([path["delay"][code] for code in ends], f"rise delay of path {key}")

    reaches = [clock.reach([path["high"][0], path["high"][31]], path["source_high"]) for path in paths.values()]
    steps = [(path["high"][31] - path["high"][0]) / 31 for path in paths.values()]

    zero, ninety = paths["0"], paths["90"]
    input_skew = ninety["source_first"] - zero["source_first"] - period / 4
    skews = []
    for difference in (-31, 0, 31):
        line0, line90 = clock.line_codes(difference)
        skews.append(input_skew + ninety["delay"][line90] - zero["delay"][line0])
    rising(skews, "skew")

    # A corrector table that falls between codes is judged by its smallest step, not stopped here.
    shares, misses = [], []
    for path in paths.values():
        table = clock.superposed(path["high"])
        misses.append(clock.check_share(table, path["high"]))
        shares.append(clock.smallest_step_share(list(table)))
    if max(misses) > clock.SUPERPOSITION_TOLERANCE:
        raise RangesError(f"a superposed corrector table misses a measured code by {max(misses):.2f} of a step, "
                          f"more than {clock.SUPERPOSITION_TOLERANCE}")
    return {"duty_range_ps": min(reaches) * ps, "duty_step_ps": min(steps) * ps,
            "skew_range_ps": clock.reach([skews[0], skews[-1]], input_skew) * ps,
            "skew_step_ps": (skews[-1] - skews[0]) / 62 * ps, "duty_step_smallest_share": min(shares),
            "duty_superposition_error_steps": max(misses)}


def measure_ranges(folder, codes=CODES):
    supply = spice.supply()
    built = deck(supply, codes)
    text = spice.deck("clock paths, corrector and skew line ranges", built["body"], folder)
    values = spice.run(text, folder, "ranges", expect=built["expect"])
    return figures({path: path_figures(values, bench) for path, bench in built["benches"].items()})


def run_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return Path(os.environ.get("KUTQA_RUN", spice.ROOT / "build" / "run" / spice.corner_name() / "ranges"))


def main():
    try:
        found = measure_ranges(run_folder())
    except Exception as error:
        print(f"ranges bench failed at {spice.corner_name()}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
