import math

CLOCK_EDGE = 100e-12
# the bench sources' edges are rounded this far either side of each corner, which leaves 20 to 80 % of a clock
# edge and 25 to 75 % of a logic edge exactly linear
EDGE_CORNER = 20e-12


def rounded_edge(variable, centre, edge, corner):
    """Text of a 0 to 1 edge in variable, linear over edge about centre, each corner a parabola over twice corner.

    The wave is the linear edge smoothed by a box of twice corner, so it follows the linear edge exactly between
    corner / edge and 1 - corner / edge of the swing.
    """
    terms = "".join(f"{'+' if sign > 0 else '-'}pow(uramp({variable}{offset - centre:+.12g}),2)"
                    for offset, sign in ((edge / 2 + corner, 1), (edge / 2 - corner, -1), (corner - edge / 2, -1),
                                         (-edge / 2 - corner, 1)))
    return f"({terms})/{4 * edge * corner:.12g}"


def check_edge(edge, corner, spacing):
    if not (edge > 0 and 0 < corner <= edge / 2):
        raise ValueError(f"an edge of {edge} cannot have corners of {corner}")
    if spacing < edge + 2 * corner:
        raise ValueError(f"edges of {edge} with corners of {corner} overlap {spacing} apart")


def clock_expression(period, high, delay, edge=CLOCK_EDGE, corner=EDGE_CORNER, count=None):
    """A B-source expression of time: a 0 to {vdd} clock rising at delay and every period after, high for high.

    With a count the clock rests low after that many pulses.
    """
    check_edge(edge, corner, min(high, period - high))
    if count is not None and not (isinstance(count, int) and count >= 1):
        raise ValueError(f"a clock of {count!r} pulses")

    # the phase starts in the middle of the low time, where the wave is flat
    since = f"(time{(period - high) / 2 - delay:+.12g})"
    phase = f"({since}-floor({since}/{period:.12g})*{period:.12g})"
    rise = (period - high) / 2
    text = (f"{{vdd}}*({rounded_edge(phase, rise, edge, corner)}-{rounded_edge(phase, rise + high, edge, corner)})"
            f"*u{since}")
    if count is None:
        return text
    rest = delay + (count - 1) * period + high + (period - high) / 2
    return f"{text}*u({rest:.12g}-time)"


def choose(times, branch):
    """Text that picks, by a tree of comparisons on time, branch(k) of the change nearest to times[k]."""
    def pick(low, high):
        if low == high:
            return branch(low)
        middle = (low + high + 1) // 2
        split = (times[middle - 1] + times[middle]) / 2
        return f"(time<{split:.12g}?{pick(low, middle - 1)}:{pick(middle, high)})"

    return pick(0, len(times) - 1)


def bits_expression(bits, first_change, interval, edge, corner=EDGE_CORNER):
    """A B-source expression of time: 0 and {vdd} levels, bits[0] until first_change, then a bit every interval.

    Its edges are rounded as a clock's. A tree of comparisons on time picks the one edge that can be moving, so
    ngspice evaluates a single edge at each step and the source sets no breakpoints.
    """
    if len(bits) == 0 or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty run of 0 and 1")
    check_edge(edge, corner, interval)
    changes = [(first_change + (index - 1) * interval, bits[index - 1], bits[index])
               for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if not changes:
        return f"{{vdd}}*{bits[0]}"

    def one(index):
        time, before, after = changes[index]
        return f"({before}{'+' if after > before else '-'}{rounded_edge('time', time, edge, corner)})"

    return f"{{vdd}}*{choose([time for time, _, _ in changes], one)}"


def steps_expression(first, changes, edge, corner=EDGE_CORNER):
    """A B-source expression of time: level first, then each (time, level) of changes, in the levels' own units.

    Each change is an edge linear over edge about its time, rounded as a clock's, and sets no breakpoint. A change
    to the level already held is left out.
    """
    levels = [first] + [level for _, level in changes]
    if not all(isinstance(level, (int, float)) and math.isfinite(level) for level in levels):
        raise ValueError(f"levels must be numbers, got {levels}")
    if not all(isinstance(time, (int, float)) and math.isfinite(time) for time, _ in changes):
        raise ValueError("change times must be numbers")
    moves, level = [], first
    for time, new in changes:
        if new != level:
            moves.append((time, level, new))
            level = new
    check_edge(edge, corner, math.inf)
    if moves and moves[0][0] < edge / 2 + corner:
        raise ValueError(f"a change at {moves[0][0]} starts before time zero")
    for (earlier, _, _), (later, _, _) in zip(moves, moves[1:]):
        check_edge(edge, corner, later - earlier)
    if not moves:
        return f"{first:.7g}"

    def one(index):
        time, before, after = moves[index]
        return f"({before:.7g}{after - before:+.7g}*{rounded_edge('time', time, edge, corner)})"

    return choose([time for time, _, _ in moves], one)
