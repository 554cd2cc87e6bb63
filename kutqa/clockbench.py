import json
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from kutqa import lane, measure, sources, spice
from kutqa.characterise import detector
from kutqa.session import Session

PERIODS = {2: 2e-9, 1: 4e-9}
NAMES = {2: "full", 1: "half"}
SOURCE_OHMS = 75
EDGE_10_90 = 100e-12
CONTROL_OHMS = 1000
PIN_FARADS = 120e-15
SUPPLY_RAMP = 0.2e-9
FIRST_RISE = 2e-9
# At 25 ps the integrators' difference at one held code wandered by up to 8 mV from decision to decision at ff.
MAX_STEP = 10e-12

# coarse characterisation: corrector code and line difference, each held for COARSE_PERIODS and read in the last
COARSE = ((8, -16), (16, 0), (24, 16))
COARSE_PERIODS = {2: 2, 1: 2}
CODE_CHANGE_PHASE = 0.75
CODE_CHANGE_LEAD = 0.35e-9

# Frame timing from the ck0 rise that opens the window, the first at least RESET_TIME after the frame starts; the
# window closes WINDOW_PERIODS later. The comparator is clocked once the last pulse has run out: ck90's high phase
# ends three quarters of a period after the ck0 rise that closes the window, and the p and n paths add up to about
# half a nanosecond at ss. The integrators then hold within 0.01 mV, so a later clock, as the logic's, decides the
# same. The precharge must also clear the integrator units' switch nodes through their small reset devices, whose
# time constant is about a nanosecond at ss: with 1.7 ns the skew decisions at a held code crept up by 3 mV, with
# 2.8 ns they held within 0.1 mV. The next window then opens four periods after the close at 2 Gb/s and three at
# 1 Gb/s.
RESET_TIME = 3.7e-9
RESET_END = -0.9e-9
REQUEST = (-0.7e-9, -0.7e-9)
WINDOW_PERIODS = 4
# comparator clock after the closing ck0 rise, in periods and seconds at each rate: at 2 Gb/s as soon as the last
# pulse has run out; at 1 Gb/s as late as the seven-period frame allows, because a clock 4 ns after the close read
# the ck90 duty decisions 0.7 mV from a clock a word later at ss, where the logic's clock lies
CLOCK_AFTER_CLOSE = {2: (0.75, 1.0e-9), 1: (1.75, 0.4e-9)}
COMPARATOR_READ = 0.85e-9
COMPARATOR_HIGH = 0.9e-9
INTEGRATOR_READ = -20e-12
SETTLE_PERIODS = 2
RESIDUAL = (1.5, 3.7)
EDGE_GUARD = 0.3

DUTY_CODES = (0, 31)
SKEW_CODES = (1, 63)
SELECTS = {"ck0": (0, 0), "ck90": (1, 0), "skew": (0, 1)}
CONTROLS = ("en", "search", "sel0", "sel1", "inv", "rstb", "mode", "half", "swap", "win", "rst", "clk")
BUSES = {"dcc0": "a", "dcc90": "b", "line0": "k", "line90": "m"}
PHASE_NODES = {"ck0": "ck0", "ck90": "ck90", "ck180": "ck180", "ck270": "ck270"}

# div2's two clock stages, as circuits/div2.sp draws them (tests/test_clockbench.py holds them equal)
DIVIDER_INPUT = """.subckt divider_input ck vdd vss
xmc1n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc1p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2n ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2p ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends divider_input"""


class WalkFailure(RuntimeError):
    """A loop that reached a rail with its decision still pointing outward, as the logic's FAIL."""


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stimulus:
    rate: int = 2
    ck0_high_error: float = -80e-12
    ck90_high_error: float = -40e-12
    ck90_late: float = 30e-12

    @property
    def period(self):
        return PERIODS[self.rate]


@dataclass(frozen=True)
class Solver:
    """How a case is simulated. The reference for the checks of doc/design_notes.rst is Solver(max_step=5e-12,
    bypass=False, whole_dividers=True, short_hold=False), with the comparator clocked a word clock after the
    window request as the five-step logic did."""
    max_step: float = MAX_STEP
    bypass: bool = True
    whole_dividers: bool = False
    short_hold: bool = True


NOMINAL = Stimulus()
FAR = {"ck0_high_error": 100e-12, "ck90_late": -60e-12}
# The inversion the phase check keeps after a divider release with each divider first: with ck90's divider first the
# xor is high from each ck90 rise to the next ck0 rise, three quarters of a period.
INVERSIONS = {"0": 0, "90": 1}


def line_codes(search):
    """Codes of line 0 and line 90 for the search code u, as the logic applies them (d = u - 32). Code 0 ends a
    search in FAIL and has no line codes."""
    if not 1 <= search <= 63:
        raise BenchError(f"search code {search} is outside 1..63")
    return 32 - ((search + 1) >> 1), search >> 1


def mean_code(first, second):
    """The code applied after both skew searches: their mean, rounded up."""
    return (first + second + 1) >> 1


def bracket(decide, start, low, high):
    """Walk one code at a time from start until the code raises and the code above it lowers.

    decide(code) is True where the loop would raise the code. The final code lies in low..high-1. A walk that
    needs a code below low or above high-1 has reached a rail with its decision outward and fails."""
    if not low < high:
        raise ValueError(f"no codes between {low} and {high}")
    code = min(max(start, low), high - 1)
    decided = {}

    def ask(value):
        if value not in decided:
            decided[value] = bool(decide(value))
        return decided[value]

    steps = 0
    while True:
        if not ask(code):
            if code == low:
                raise WalkFailure(f"code {low} still lowers")
            code -= 1
            steps += 1
            continue
        if not ask(code + 1):
            return code, steps, decided
        if code + 1 == high:
            raise WalkFailure(f"code {high} still raises")
        code += 1
        steps += 1


def check(raised, code, low, high, what):
    """The logic's bracket check after a search: code must raise and code + 1 lower. A decision against that moves
    the bracket one code its way, at most WALK_STEPS times, and never past low or high; returns the final code.
    raised(trial) decides one trial code."""
    steps, down, pair = 0, False, False
    while True:
        trial = code + 1 if pair else code
        up = bool(raised(trial))
        if not pair and up and not down:
            pair = True
            continue
        if up != pair:
            return code
        if (code + 1 == high if up else code == low) or steps == WALK_STEPS:
            raise WalkFailure(f"{what}: the bracket check at {trial} decided {int(up)} after {steps} moves")
        steps += 1
        down = not up
        code += 1 if up else -1


def start_code(codes, values, target, low, high):
    """The model's bracket: the largest code in low..high-1 whose value, read off a straight-line interpolation of
    the coarse points, lies below target. Values must rise with the code."""
    codes, values = list(codes), list(values)
    if len(codes) < 2 or len(codes) != len(values):
        raise BenchError("need at least two coarse points")
    if any(b <= a for a, b in zip(values, values[1:])) or any(b <= a for a, b in zip(codes, codes[1:])):
        raise BenchError(f"coarse values {values} do not rise with the codes {codes}")

    def value(code):
        k = min(max(np.searchsorted(codes, code) - 1, 0), len(codes) - 2)
        return values[k] + (values[k + 1] - values[k]) * (code - codes[k]) / (codes[k + 1] - codes[k])

    below = [code for code in range(low, high) if value(code) < target]
    return max(below) if below else low


def null_code(low, above, below):
    """Code at which the integrators balance, on a straight line through their differences at the bracket's lower
    code and the code above it. Where the differences keep one sign, the comparator's own offset of a millivolt or
    less has decided the bracket, and the balance is taken at its middle."""
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in (above, below)):
        raise BenchError(f"integrator differences {above} and {below} are not numbers")
    if not above * below < 0:
        return low + 0.5
    return low + above / (above - below)


def skew_offset(frames, drawn, exchanged, spacing_ps, step_ps):
    """The detector's skew null at the points of use, in ps, and its gain in mV/ps: the two searches' balance codes
    interpolated from their integrators, read against the ck0 to ck90 spacing at the applied code and the line's
    step per search code."""
    if not step_ps > 0:
        raise BenchError(f"a line step of {step_ps} ps")
    nulls, gains = [], []
    for loop, low in (("skew_a", drawn), ("skew_b", exchanged)):
        line90 = [line_codes(code)[1] for code in (low, low + 1)]
        line0 = [line_codes(code)[0] for code in (low, low + 1)]
        differences = []
        for code, zero, ninety in zip((low, low + 1), line0, line90):
            matched = [f for f in frames if f.get("loop") == loop and f["kind"] == "decision"
                       and f["line0"] == zero and f["line90"] == ninety]
            if not matched:
                raise BenchError(f"no decision of {loop} at search code {code}")
            differences.append((matched[-1]["outp"] - matched[-1]["outn"]) * 1e3)
        nulls.append(null_code(low, *differences))
        gains.append(abs(differences[0] - differences[1]) / step_ps)
    applied = mean_code(drawn, exchanged)
    return spacing_ps + (sum(nulls) / 2 - applied) * step_ps, sum(gains) / 2


def residual(times, waves, level, period, start, stop):
    """Largest duty error of the four phases in % of the period and largest error of the four spacings in s, read
    as the lane reads them."""
    duty, skews = measure.quadrature(times, waves, level, period, start, stop)
    return measure.worst(duty.values()), measure.worst(skews.values()), duty, skews


class Bench:
    """The clock paths and detector of one rate in one transient, driven frame by frame as the sequencer drives
    them, with each decision read from the transistor comparator."""

    def __init__(self, folder, stimulus, supply, name, solver=Solver()):
        self.stimulus, self.supply, self.solver = stimulus, supply, solver
        self.period = stimulus.period
        self.levels = {net: 0 for net in CONTROLS}
        self.levels.update({"en": 1, "rst": 1, "half": int(stimulus.rate == 1)})
        self.codes = {"dcc0": COARSE[0][0], "dcc90": COARSE[0][0]}
        self.codes["line0"], self.codes["line90"] = line_codes(COARSE[0][1] + 32)
        self.decisions = 0
        self.frames = []
        self.loop = "start"
        stop = FIRST_RISE + (1200 if stimulus.rate == 2 else 600) * self.period
        self.session = Session(spice.deck(f"clock bench, {name}", self.body(), folder), folder, name,
                               step=min(10e-12, solver.max_step), stop=stop, max_step=solver.max_step)

    def bits(self):
        nets = {}
        for bus, prefix in BUSES.items():
            nets.update({f"{prefix}{bit}": (self.codes[bus] >> bit) & 1 for bit in range(5)})
        return nets

    def body(self):
        s, period, supply = self.stimulus, self.period, self.supply
        ramp = f"pwl(0 0 {SUPPLY_RAMP:.6g} {supply:.6g})"
        lines = [f"vclock vdd_clock 0 {ramp}", f"vdetector vdd_detector 0 {ramp}", f"vlogic vdd_logic 0 {ramp}",
                 "vlow lo 0 0"]

        # bench clocks
        edge = EDGE_10_90 / 0.8
        ck0 = sources.clock_expression(period, period / 2 + s.ck0_high_error, FIRST_RISE, edge=edge)
        ck90 = sources.clock_expression(period, period / 2 + s.ck90_high_error, FIRST_RISE + period / 4 + s.ck90_late,
                                        edge=edge)
        lines += [f"bck0_source ck0_source 0 v={ck0}", f"rck0_source ck0_source pin0 {SOURCE_OHMS}",
                  f"bck90_source ck90_source 0 v={ck90}", f"rck90_source ck90_source pin90 {SOURCE_OHMS}"]

        # clock paths, loaded as in the lane
        bus = {name: " ".join(f"{prefix}{bit}" for bit in range(5)) for name, prefix in BUSES.items()}
        lines += ["xclkin0 pin0 buffered0 vdd_clock 0 clkin_buf", "xclkin90 pin90 buffered90 vdd_clock 0 clkin_buf",
                  "xdivide250 buffered0 vdd_detector clk250 clk250b vdd_detector 0 div2",
                  "xdivide_match buffered90 lo match_q match_qb vdd_detector 0 div2"]
        if self.solver.whole_dividers:
            lines += ["xdivide125 clk250 vdd_detector clk125 clk125b vdd_detector 0 div2",
                      "xword_clock_load clk125 0 0 vdd_logic vdd_logic word_clock_load sky130_fd_sc_hd__inv_1"]
        else:
            # no figure reads the word clock, so clk250 carries only the word-clock divider's clock stages
            lines += ["xdivide125 clk250 vdd_detector 0 divider_input", DIVIDER_INPUT]
        lines += [f"xpair buffered0 buffered90 en corrected0 corrected90 {bus['dcc0']} {bus['dcc90']} search "
                  "vdd_clock 0 dcc_pair",
                  f"xline0 corrected0 delayed0 {bus['line0']} vdd_clock 0 skew_dl",
                  f"xline90 corrected90 delayed90 {bus['line90']} vdd_clock 0 skew_dl",
                  "xsplit0 delayed0 ck0 ck180 vdd_clock 0 s2d", "xsplit90 delayed90 ck90 ck270 vdd_clock 0 s2d"]
        # the retimer and multiplexers at every phase, and the detector's taps matched on the complements
        for phase in PHASE_NODES.values():
            lines.append(f"cpins_{phase} {phase} 0 {PIN_FARADS:.3e}")
        for phase in ("ck180", "ck270"):
            lines += [f"xload_{phase}_n 0 {phase} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58",
                      f"xload_{phase}_p vdd_detector {phase} vdd_detector vdd_detector sky130_fd_pr__pfet_01v8 w=3 l=1 "
                      "ad=0.87 as=0.87 pd=6.58 ps=6.58"]

        # detector
        lines += ["xcombiner ck0 ck90 sel0 sel1 inv rstb p n vdd_detector 0 edge_comb",
                  "xintegrator p n ck0 mode half swap win rst outp outn vdd_detector 0 det_integ",
                  "xcomparator outp outn clk q qb vdd_detector 0 det_comp"]

        # controls from the logic through its drivers, altered between stops
        for net, level in {**self.levels, **self.bits()}.items():
            lines += [f"v{net} {net}_drive 0 dc {level * supply:.6g}", f"r{net} {net}_drive {net} {CONTROL_OHMS}"]

        if self.solver.whole_dividers:
            lines.append(lane.kit_cell("sky130_fd_sc_hd__inv_1"))
        if self.solver.bypass:
            lines.append(".option bypass=1")
        lines += [".option klu",
                  ".save v(q) v(outp) v(outn) " + " ".join(f"v({node})" for node in PHASE_NODES.values())]
        return "\n".join(lines)

    # driving the run

    def now(self):
        return self.session.time

    def run_to(self, moment):
        self.session.run_to(moment)

    def apply(self, codes=None, **levels):
        changes = {}
        for net, level in levels.items():
            if net not in CONTROLS:
                raise BenchError(f"no control {net}")
            if self.levels[net] != level:
                changes[f"v{net}"] = level * self.supply
                self.levels[net] = level
        if codes:
            before = self.bits()
            self.codes.update(codes)
            changes.update({f"v{net}": level * self.supply for net, level in self.bits().items() if before[net] != level})
        self.session.set(changes)

    def input_rise(self, number, path="0"):
        late = self.period / 4 + self.stimulus.ck90_late if path == "90" else 0.0
        return FIRST_RISE + number * self.period + late

    def crossing(self, name, node, edge, after):
        level = self.supply / 2
        return self.session.measure(name, f"when v({node})={level:.6g} {edge}=1 td={after:.9e}")

    def path_delays(self):
        """Delay from the bench clock to ck0 and to ck90 at the points of use, from the first rise of each after its
        bench clock's first rise (the supply ramp can raise a phase once before)."""
        period = self.period
        self.delays = {}
        for path, node in (("0", "ck0"), ("90", "ck90")):
            moment = self.crossing(f"first_{node}", node, "rise", self.input_rise(0, path))
            delay = moment - self.input_rise(0, path)
            if not 0 < delay < 2.5 * period:
                raise BenchError(f"{node} rises {delay * 1e12:.0f} ps after its bench clock")
            self.delays[path] = delay

    def use_rise(self, after, path="0"):
        """The first rise at the point of use of path's phase at or after moment, from the bench clock's grid."""
        delay = self.delays[path]
        number = int(np.ceil((after - self.input_rise(0, path) - delay) / self.period - 1e-9))
        return self.input_rise(number, path) + delay

    def coarse(self):
        """High times of ck0 and ck90 and their skew at the points of use at three settings, for the start codes.

        Each setting holds for COARSE_PERIODS and its last period is read. With two periods the codes change three
        quarters into the first, unread period; with one they change shortly before its input rise, when the skew
        line is quiet at 250 MHz."""
        period = self.period
        hold = COARSE_PERIODS[self.stimulus.rate]
        self.run_to(self.input_rise(1) + 0.5 * period)
        self.path_delays()
        for index, (code, difference) in enumerate(COARSE[1:], start=1):
            first = 1 + hold * index
            change = (self.input_rise(first) + CODE_CHANGE_PHASE * period if hold > 1
                      else self.input_rise(first) - CODE_CHANGE_LEAD)
            self.run_to(change)
            line0, line90 = line_codes(difference + 32)
            self.apply({"dcc0": code, "dcc90": code, "line0": line0, "line90": line90})
        last = hold * len(COARSE)
        self.run_to(self.input_rise(last, "90") + self.delays["90"] + 0.75 * period)

        points = []
        for index, (code, difference) in enumerate(COARSE):
            measured = hold * (index + 1)
            edges = {}
            for path, node in (("0", "ck0"), ("90", "ck90")):
                expected = self.input_rise(measured, path) + self.delays[path]
                edges[f"{node}_rise"] = self.crossing(f"coarse{index}_{node}_rise", node, "rise",
                                                      expected - EDGE_GUARD * period)
                edges[f"{node}_fall"] = self.crossing(f"coarse{index}_{node}_fall", node, "fall", edges[f"{node}_rise"])
            points.append({"code": code, "difference": difference,
                           "high0": edges["ck0_fall"] - edges["ck0_rise"],
                           "high90": edges["ck90_fall"] - edges["ck90_rise"],
                           "skew": edges["ck90_rise"] - edges["ck0_rise"] - period / 4})
        self.coarse_points = points
        target = period / 2
        codes = [p["code"] for p in points]
        start = {"dcc0": start_code(codes, [p["high0"] for p in points], target, *DUTY_CODES),
                 "dcc90": start_code(codes, [p["high90"] for p in points], target, *DUTY_CODES)}
        searches = [p["difference"] + 32 for p in points]
        start["skew"] = start_code(searches, [p["skew"] for p in points], 0.0, *SKEW_CODES)
        return start

    def frame(self, decide=True):
        """One decision frame from now: reset, window of four ck0 periods, comparator clock, read. Returns the
        comparator's decision as 0 or 1, or None for a settling frame."""
        period, start = self.period, self.now()
        if not decide:
            self.run_to(start + SETTLE_PERIODS * period)
            self.frames.append({"start": start, "kind": "settle", **self.codes, **self.levels})
            return None
        opening = self.use_rise(start + RESET_TIME)
        closing = opening + WINDOW_PERIODS * period
        self.run_to(opening + RESET_END)
        self.apply(rst=0)
        self.run_to(opening + REQUEST[0])
        self.apply(win=1)
        self.run_to(closing + REQUEST[1])
        self.apply(win=0)
        if not self.solver.short_hold:
            clocked = closing + REQUEST[1] + WORD_PERIODS * period
        else:
            share, extra = CLOCK_AFTER_CLOSE[self.stimulus.rate]
            clocked = closing + share * period + extra
        self.run_to(clocked)
        self.apply(clk=1)
        self.run_to(clocked + COMPARATOR_HIGH)
        self.decisions += 1
        value = self.session.measure(f"q{self.decisions}", f"find v(q) at={clocked + COMPARATOR_READ:.9e}")
        resolved = settled_level(value, self.supply)
        if resolved is None:
            # a comparator at the balance can take up to the logic's own time: det_q is taken a period after the clock
            self.run_to(clocked + period)
            value = self.session.measure(f"late{self.decisions}", f"find v(q) at={clocked + period - 20e-12:.9e}")
            resolved = settled_level(value, self.supply)
        decision = int(value > self.supply / 2) if resolved is None else resolved
        ends = [self.session.measure(f"{side}{self.decisions}", f"find v({side}) at={clocked + INTEGRATOR_READ:.9e}")
                for side in ("outp", "outn")]
        self.apply(clk=0, rst=1)
        self.frames.append({"start": start, "kind": "decision", "q": decision, "resolved": int(resolved is not None),
                            "outp": ends[0], "outn": ends[1], "loop": self.loop, "clocked": clocked, **self.codes,
                            **self.levels})
        return decision

    def release_dividers(self, first):
        """Reset the combiner's dividers now and release them where the ck0 divider (first "0") or the ck90
        divider (first "90") takes the first rising edge."""
        self.apply(rstb=0)
        earliest = self.now() + 0.2 * self.period
        if first == "0":
            late = self.use_rise(earliest, "90")
            moment = (late + self.use_rise(late, "0")) / 2
        else:
            early = self.use_rise(earliest, "0")
            moment = (early + self.use_rise(early, "90")) / 2
        self.run_to(moment)
        self.apply(rstb=1)

    def phase_check(self, first):
        """The sequencer's divider phase check after a divider release in one start phase: the xor weighed two
        units against two with both inversions. Returns the inversion the logic keeps."""
        self.loop = f"phase{first}"
        self.apply(sel0=SELECTS["skew"][0], sel1=SELECTS["skew"][1], mode=0, swap=0, inv=0)
        self.release_dividers(first)
        plain = self.frame()
        self.apply(inv=1)
        inverted = self.frame()
        if plain == inverted:
            raise WalkFailure(f"the phase check decided {plain} with both inversions after a release with the ck{first} "
                              "divider first")
        return 1 - plain

    def duty_loop(self, path, start):
        bus = "dcc0" if path == "0" else "dcc90"
        self.loop = f"duty{path}"
        self.apply({bus: start}, sel0=SELECTS[f"ck{path}"][0], sel1=SELECTS[f"ck{path}"][1], mode=0, swap=0)
        self.frame(decide=False)

        def decide(code):
            self.apply({bus: code})
            return self.frame() == 1

        try:
            return bracket(decide, start, *DUTY_CODES)
        except WalkFailure as failure:
            raise WalkFailure(f"duty of ck{path}: {failure}") from None

    def skew_loop(self, start, swap, settle):
        self.loop = "skew_b" if swap else "skew_a"
        line0, line90 = line_codes(start)
        self.apply({"line0": line0, "line90": line90}, sel0=SELECTS["skew"][0], sel1=SELECTS["skew"][1], mode=1,
                   swap=swap)
        if settle:
            self.frame(decide=False)

        def decide(search):
            line0, line90 = line_codes(search)
            self.apply({"line0": line0, "line90": line90})
            return self.frame() == (0 if swap else 1)

        try:
            return bracket(decide, start, *SKEW_CODES)
        except WalkFailure as failure:
            raise WalkFailure(f"skew search with sides {'exchanged' if swap else 'as drawn'}: {failure}") from None

    def residual(self, codes, folder):
        """Apply the final codes as the sequencer's apply state does and read duty and skew at the points of use."""
        start = self.now()
        self.apply(codes, sel0=SELECTS["skew"][0], sel1=SELECTS["skew"][1], mode=0, swap=0, search=0)
        self.run_to(start + RESIDUAL[1] * self.period + 0.2 * self.period)
        path = f"{self.session.name}_phases.txt"
        vectors = [f"v({node})" for node in PHASE_NODES.values()]
        self.session.write(path, vectors)
        data = np.loadtxt(Path(folder) / path, skiprows=1)
        waves = {phase: data[:, 1 + index] for index, phase in enumerate(PHASE_NODES)}
        return residual(data[:, 0], waves, self.supply / 2, self.period,
                        start + RESIDUAL[0] * self.period, start + RESIDUAL[1] * self.period)

    def close(self):
        self.session.close()


def logic_level(value, supply):
    """The comparator output as a decision; a level between the rails' tenths fails."""
    try:
        return detector.logic(value, supply)
    except ValueError as error:
        raise BenchError(f"the comparator output is not a decision: {error}") from None


def settled_level(value, supply):
    """The comparator output as a decision, or None while it lies between the rails' tenths; a value that is not a
    voltage within the supply fails."""
    if not (isinstance(value, (int, float)) and np.isfinite(value) and -0.2 * supply < value < 1.2 * supply):
        raise BenchError(f"the comparator output {value!r} is not a voltage at {supply} V")
    return 1 if value > 0.9 * supply else 0 if value < 0.1 * supply else None


def walk(folder, stimulus, supply, name, phases=("0", "90")):
    """The whole walk of one rate and stimulus: coarse characterisation, the divider phase check after a release
    in each start phase asked for (with none, the release with the ck90 divider first and the inversion that it
    gives), both duty loops and both skew searches bracketed on the transistor detector, and the residual at the
    final codes."""
    bench = Bench(folder, stimulus, supply, name)
    try:
        # the coarse points carry the search unit, as every duty decision does, so that they give the bracket
        bench.apply(search=1)
        start = bench.coarse()
        bench.apply({"dcc0": start["dcc0"], "dcc90": start["dcc90"],
                     **dict(zip(("line0", "line90"), line_codes(start["skew"])))})
        if phases:
            inversions = {first: bench.phase_check(first) for first in phases}
            wrong = {first: kept for first, kept in inversions.items() if kept != INVERSIONS[first]}
            if wrong:
                raise WalkFailure(f"the phase check kept inversions {wrong} after releases with those dividers first, "
                                  f"where the dividers' phase gives {INVERSIONS}")
            inversion = inversions[phases[-1]]
        else:
            bench.release_dividers("90")
            inversion = INVERSIONS["90"]
        bench.apply(inv=inversion, search=1)

        dcc0, steps0, _ = bench.duty_loop("0", start["dcc0"])
        dcc90, steps90, _ = bench.duty_loop("90", start["dcc90"])
        drawn, steps_a, _ = bench.skew_loop(start["skew"], swap=0, settle=True)
        exchanged, steps_b, _ = bench.skew_loop(start["skew"], swap=1, settle=False)
        line0, line90 = line_codes(mean_code(drawn, exchanged))
        codes = {"dcc0": dcc0 + 1, "dcc90": dcc90 + 1, "line0": line0, "line90": line90}
        duty, skew, duties, skews = bench.residual(codes, folder)
        points = bench.coarse_points
        step = (points[-1]["skew"] - points[0]["skew"]) / (points[-1]["difference"] - points[0]["difference"]) * 1e12
        offset, gain = skew_offset(bench.frames, drawn, exchanged, skews["ck0_ck90"] * 1e12, step)
        return {"duty_error_pct": duty, "skew_error_ps": skew * 1e12, "skew_offset_ps": offset,
                "skew_gain_mv_per_ps": gain,
                "codes": {**codes, "search_a": drawn, "search_b": exchanged, "inv": inversion},
                "start": start, "decisions": bench.decisions, "steps": steps0 + steps90 + steps_a + steps_b,
                "duties_pct": duties, "skews_ps": {key: value * 1e12 for key, value in skews.items()},
                "unresolved": sum(1 - frame["resolved"] for frame in bench.frames if frame["kind"] == "decision"),
                "coarse": bench.coarse_points, "frames": bench.frames, "simulated_ns": bench.now() * 1e9,
                "cpu_s": bench.session.cpu_seconds()}
    finally:
        bench.close()


# loops of the held-code check: the ck90 duty loop, whose last pulse ends latest after the window closes, and a
# skew search, each with the logic's select, integrator mode and side exchange
HELD_LOOPS = (("duty90", "ck90", 0, 0), ("skew_a", "skew", 1, 0))
HELD_DECISIONS = 5
# codes held in the check: near the balance at every corner, so that the integrators end near each other
HELD_CODES = {"dcc0": 23, "dcc90": 20, "line0": 19, "line90": 12}


def held(folder, stimulus, supply, name, solver, codes=HELD_CODES, decisions=HELD_DECISIONS):
    """Decisions at held codes: the divider release with the ck90 divider first and its phase check, then
    `decisions` frames of each loop in HELD_LOOPS after its settling; each frame's integrator difference and
    every edge of the four phases over the run."""
    bench = Bench(folder, stimulus, supply, name, solver)
    try:
        bench.run_to(bench.input_rise(1) + 0.5 * bench.period)
        bench.path_delays()
        bench.apply(codes, search=1)
        inversion = bench.phase_check("90")
        bench.apply(inv=inversion)
        differences = {}
        for loop, select, mode, swap in HELD_LOOPS:
            bench.loop = loop
            bench.apply(sel0=SELECTS[select][0], sel1=SELECTS[select][1], mode=mode, swap=swap)
            bench.frame(decide=False)
            differences[loop] = []
            for _ in range(decisions):
                bench.frame()
                last = bench.frames[-1]
                differences[loop].append((last["outp"] - last["outn"]) * 1e3)
        bench.run_to(bench.now() + bench.period)
        path = f"{name}_phases.txt"
        bench.session.write(path, [f"v({node})" for node in PHASE_NODES.values()])
        data = np.loadtxt(Path(folder) / path, skiprows=1)
        edges = {}
        for index, phase in enumerate(PHASE_NODES):
            for direction, word in ((1, "rise"), (-1, "fall")):
                found = measure.crossings(data[:, 0], data[:, 1 + index], supply / 2, direction)
                edges[f"{phase}_{word}"] = [float(t) for t in found if t > FIRST_RISE]
        return {"differences_mv": differences, "edges": edges, "inversion": inversion,
                "simulated_ns": bench.now() * 1e9, "cpu_s": bench.session.cpu_seconds()}
    finally:
        bench.close()


def edges_from_rises(edges, until):
    """Each phase edge before `until` as its time after the latest ck0 rise, which removes the bench clock's delay to
    the points of use, common to every phase and read by no figure."""
    rises = np.array([t for t in edges["ck0_rise"] if t < until])
    if rises.size < 2:
        raise BenchError(f"fewer than two ck0 rises before {until:.3g} s")
    found = {}
    for key, times in edges.items():
        times = np.array([t for t in times if rises[0] <= t < until])
        found[key] = times - rises[np.searchsorted(rises, times, side="right") - 1]
    return found


def held_comparison(reference, candidate, until):
    """Largest change of a decision's integrator difference in mV, over every loop and decision, and largest move
    of a phase edge against its period's ck0 rise in ps, over the edges both runs hold before `until` (s), with the
    largest move of the ck0 rises themselves."""
    loops = set(reference["differences_mv"])
    if not loops or loops != set(candidate["differences_mv"]):
        raise BenchError(f"the runs hold loops {sorted(loops)} and {sorted(candidate['differences_mv'])}")
    moved = []
    for loop in sorted(loops):
        first, second = reference["differences_mv"][loop], candidate["differences_mv"][loop]
        if not first or len(first) != len(second):
            raise BenchError(f"{loop}: {len(first)} and {len(second)} decisions")
        moved += [b - a for a, b in zip(first, second)]
    if set(reference["edges"]) != set(candidate["edges"]) or "ck0_rise" not in reference["edges"]:
        raise BenchError("the runs hold different phase edges")
    shifts = []
    relative = [edges_from_rises(run["edges"], until) for run in (reference, candidate)]
    for key in reference["edges"]:
        first, second = relative[0][key], relative[1][key]
        count = min(len(first), len(second))
        if count < 2 or abs(len(first) - len(second)) > 1:
            raise BenchError(f"{key}: {len(first)} and {len(second)} edges before {until:.3g} s")
        shifts += list((second[:count] - first[:count]) * 1e12)
    rises = [[t for t in run["edges"]["ck0_rise"] if t < until] for run in (reference, candidate)]
    count = min(len(rises[0]), len(rises[1]))
    delay = [(b - a) * 1e12 for a, b in zip(rises[0][:count], rises[1][:count])]
    return {"difference_mv": measure.worst(moved), "edge_ps": measure.worst(shifts), "delay_ps": measure.worst(delay)}


# the logic's decision steps, in word clocks of four periods: apply, reset, integrate and latch, with the comparator
# clocked three quarters into the latch word and released a quarter into the next
WORD_PERIODS = 4
LATCH_CLOCK = 0.75
CLOCK_LOW = 0.25
LOGIC_DELAY = 0.3e-9
SEQUENCE_SETTLE_WORDS = 2
# moves of a bracket check, as kutqa_sequencer's WALK_STEPS
WALK_STEPS = 2
PHASE_TRIES = 3
STARTUP_WORDS = 16
STARTUP_RELEASE = 8


class Sequence:
    """The whole correction sequence on one Bench, decision by decision as kutqa_sequencer makes them, with the
    logic's own step timing: controls change a fixed logic delay after the word clock's edges, the window request
    lasts the integrate word clock and the comparator is clocked three quarters into the latch word clock."""

    def __init__(self, bench):
        self.bench = bench
        self.word = WORD_PERIODS * bench.period
        self.trace = []
        self.words = 0
        self.pending = []

    def edge(self, number):
        return FIRST_RISE + number * self.word

    def run_to(self, moment):
        """Run to moment, applying each pending change at its own time on the way."""
        while self.pending and self.pending[0][0] <= moment:
            when, levels = self.pending.pop(0)
            if when > self.bench.now():
                self.bench.run_to(when)
            self.bench.apply(**levels)
        self.bench.run_to(moment)

    def at_word(self, number, share=0.0):
        """Run to the logic's output change after word clock edge number (and share of a word), counted from the
        first bench rise."""
        moment = self.edge(number + share) + LOGIC_DELAY
        self.run_to(moment)
        self.words = number
        return moment

    def decide(self, state, codes=None, **levels):
        """One decision of four word clocks: apply, reset, integrate and latch. The detector's controls change at
        the apply edge and the codes a word clock later, as the logic registers them once more; det_q is taken at
        the edge that ends the latch step, which is the next decision's apply edge."""
        bench = self.bench
        first = self.words + 1
        self.at_word(first)
        bench.apply(rst=1, **levels)
        self.at_word(first + 1)
        bench.apply(codes)
        self.at_word(first + 2)
        bench.apply(rst=0, win=1)
        self.at_word(first + 3)
        bench.apply(win=0)
        clocked = self.at_word(first + 3, LATCH_CLOCK)
        bench.apply(clk=1)
        self.pending.append((self.edge(first + 4 + CLOCK_LOW) + LOGIC_DELAY, {"clk": 0}))
        taken = self.edge(first + 4)
        self.run_to(taken)
        bench.decisions += 1
        value = bench.session.measure(f"q{bench.decisions}", f"find v(q) at={taken - 20e-12:.9e}")
        resolved = settled_level(value, bench.supply)
        # the logic's flip-flop takes an unresolved comparator either way; the side it leans to is taken here
        decision = int(value > bench.supply / 2) if resolved is None else resolved
        ends = [bench.session.measure(f"{side}{bench.decisions}", f"find v({side}) at={clocked - 20e-12:.9e}")
                for side in ("outp", "outn")]
        self.words = first + 3
        self.trace.append({"state": state, "q": decision, "resolved": int(resolved is not None), "outp": ends[0],
                           "outn": ends[1], **bench.codes, **bench.levels})
        return decision

    def select(self, name, **levels):
        bench = self.bench
        first = self.words + 1
        self.at_word(first)
        bench.apply(sel0=SELECTS[name][0], sel1=SELECTS[name][1], rst=1, **levels)
        if name != "skew":
            self.at_word(first + 1)
            bench.apply(search=1)
        self.words = first + SEQUENCE_SETTLE_WORDS - 1

    def duty(self, path):
        bus = "dcc0" if path == "0" else "dcc90"
        self.select(f"ck{path}", mode=0, swap=0)
        code, mask = 16, 16
        while mask:
            raised = self.decide(f"duty{path}", {bus: code}) == 1
            code = (code if raised else code & ~mask) | (mask >> 1)
            mask >>= 1
        if code == 31:
            raise WalkFailure(f"duty of ck{path}: the search ended on code 31")
        return check(lambda trial: self.decide(f"check{path}", {bus: trial}) == 1, code, 0, 31, f"duty of ck{path}")

    def skew(self, swap):
        name = "b" if swap else "a"
        if not swap:
            self.select("skew", mode=1, swap=0)
        code, mask = 32, 32
        while mask:
            line0, line90 = line_codes(code)
            raised = self.decide(f"skew_{name}", {"line0": line0, "line90": line90}, swap=swap) == (0 if swap else 1)
            code = (code if raised else code & ~mask) | (mask >> 1)
            mask >>= 1
        if code in (0, 63):
            raise WalkFailure(f"skew search {name}: the search ended on code {code}")

        def raised(trial):
            line0, line90 = line_codes(trial)
            return self.decide(f"check_{name}", {"line0": line0, "line90": line90}) == (0 if swap else 1)

        return check(raised, code, 1, 63, f"skew search {name}")

    def run(self, first):
        """Start-up with the divider release in the given start phase, the phase check, both duty loops, both skew
        searches and the mean; returns the applied codes."""
        bench = self.bench
        self.at_word(1)
        bench.apply({"dcc0": 16, "dcc90": 16, "line0": 16, "line90": 16}, sel0=SELECTS["skew"][0],
                    sel1=SELECTS["skew"][1], mode=0, swap=0, inv=0)
        self.at_word(STARTUP_RELEASE)
        bench.path_delays()
        bench.release_dividers(first)
        self.at_word(STARTUP_WORDS)
        for _ in range(PHASE_TRIES):
            plain = self.decide("phase", inv=0)
            inverted = self.decide("phase", inv=1)
            if plain != inverted:
                break
        else:
            raise WalkFailure("the phase check never decided two ways")
        bench.apply(inv=1 - plain)
        dcc0 = self.duty("0")
        dcc90 = self.duty("90")
        drawn = self.skew(0)
        exchanged = self.skew(1)
        line0, line90 = line_codes(mean_code(drawn, exchanged))
        self.at_word(self.words + 1)
        bench.apply({"dcc0": dcc0 + 1, "dcc90": dcc90 + 1, "line0": line0, "line90": line90}, search=0)
        return {"dcc0": dcc0 + 1, "dcc90": dcc90 + 1, "line0": line0, "line90": line90, "search_a": drawn,
                "search_b": exchanged, "inv": 1 - plain}


def sequence(folder, stimulus, supply, name, first="90"):
    """The whole correction sequence on the transistor detector; returns its codes, decisions and trace."""
    bench = Bench(folder, stimulus, supply, name)
    try:
        runner = Sequence(bench)
        codes = runner.run(first)
        return {"codes": codes, "decisions": bench.decisions, "trace": runner.trace,
                "word_clocks": round((bench.now() - FIRST_RISE) / runner.word)}
    finally:
        bench.close()


def cases(sample, corner):
    """(name, stimulus, divider start phases) of one bench run: at a corner both rates with the specification's
    clocks, both start phases at 2 Gb/s, and at ff, where the steps are smallest, the far case at 2 Gb/s; in a
    mismatch sample both rates, each with the inversion that its release gives."""
    if sample is not None:
        return [("full", Stimulus(rate=2), ()), ("half", Stimulus(rate=1), ())]
    chosen = [("full", Stimulus(rate=2), ("0", "90")), ("half", Stimulus(rate=1), ("90",))]
    if corner == "ff":
        chosen.append(("far", replace(Stimulus(rate=2), **FAR), ()))
    return chosen


def figures(results):
    """clock.* figures from the results of every case: the worst residues, and each case's codes and counts."""
    if not results:
        raise BenchError("no case ran")
    out = {"duty_error_pct": measure.worst(r["duty_error_pct"] for r in results.values()),
           "skew_error_ps": measure.worst(r["skew_error_ps"] for r in results.values())}
    for name, result in results.items():
        out[f"duty_error_pct_{name}"] = result["duty_error_pct"]
        out[f"skew_error_ps_{name}"] = result["skew_error_ps"]
        for code, value in result["codes"].items():
            out[f"code_{code}_{name}"] = value
        out[f"skew_offset_ps_{name}"] = result["skew_offset_ps"]
        out[f"skew_gain_mv_per_ps_{name}"] = result["skew_gain_mv_per_ps"]
        out[f"decisions_{name}"] = result["decisions"]
        out[f"steps_{name}"] = result["steps"]
        out[f"unresolved_{name}"] = result["unresolved"]
        out[f"simulated_ns_{name}"] = result["simulated_ns"]
        out[f"cpu_s_per_ns_{name}"] = result["cpu_s"] / result["simulated_ns"]
    return out


def bench(folder, sample=None):
    """Every case of the clock bench at the corner or sample, one transient each, side by side."""
    from concurrent.futures import ThreadPoolExecutor
    supply = spice.supply()
    from kutqa.bench import jobs
    chosen = cases(sample, spice.corner_name())
    with ThreadPoolExecutor(max_workers=min(len(chosen), jobs())) as pool:
        futures = {name: pool.submit(walk, Path(folder) / name, stimulus, supply, f"clock_{name}", phases)
                   for name, stimulus, phases in chosen}
        results, failures = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except WalkFailure as failure:
                failures.append(f"{name}: FAIL, {failure}")
    for name, result in results.items():
        frames = result.pop("frames")
        (Path(folder) / name / "frames.json").write_text(json.dumps(frames, indent=1))
    (Path(folder) / "clock.json").write_text(json.dumps(results, indent=1, default=str))
    if failures:
        raise WalkFailure("; ".join(failures))
    return figures(results)


def compare(corner, folder):
    """The whole sequence and the walk's full-rate case at one corner, side by side, as one record."""
    from concurrent.futures import ThreadPoolExecutor
    supply = spice.supply()
    stimulus = Stimulus(rate=2)
    with ThreadPoolExecutor(max_workers=2) as pool:
        walked = pool.submit(walk, Path(folder) / "walk", stimulus, supply, "walk", ("0", "90"))
        sequenced = pool.submit(sequence, Path(folder) / "sequence", stimulus, supply, "sequence", "90")
        record = {"corner": corner}
        for name, future in (("walk", walked), ("sequence", sequenced)):
            try:
                result = future.result()
                record[name] = {key: result[key] for key in ("codes", "decisions")}
                if name == "sequence":
                    record[name]["word_clocks"] = result["word_clocks"]
                    record[name]["trace"] = result["trace"]
                else:
                    record[name].update({key: result[key] for key in ("duty_error_pct", "skew_error_ps", "steps")})
            except WalkFailure as failure:
                record[name] = {"fail": str(failure)}
    keys = ("dcc0", "dcc90", "line0", "line90")
    codes = [record[name].get("codes") for name in ("walk", "sequence")]
    record["equal"] = int(all(codes) and all(codes[0][key] == codes[1][key] for key in keys))
    return record


def table(records):
    """reStructuredText table of sequence records, one row a corner."""
    rows = ["+--------+-------------------+-------------------+-----------+-----------+-------+",
            "| corner | walk codes        | sequence codes    | walk      | sequence  | equal |",
            "|        | dcc0 dcc90 l0 l90 | dcc0 dcc90 l0 l90 | decisions | decisions |       |",
            "+========+===================+===================+===========+===========+=======+"]
    for record in records:
        cells = []
        for name in ("walk", "sequence"):
            result = record[name]
            if "codes" in result:
                codes = result["codes"]
                cells.append(f"{codes['dcc0']} {codes['dcc90']} {codes['line0']} {codes['line90']}")
            else:
                cells.append("FAIL")
        decisions = [str(record[name].get("decisions", "")) for name in ("walk", "sequence")]
        rows.append(f"| {record['corner']:<6} | {cells[0]:<17} | {cells[1]:<17} | {decisions[0]:<9} | "
                    f"{decisions[1]:<9} | {'yes' if record['equal'] else 'no':<5} |")
        rows.append(rows[0])
    return "\n".join(rows) + "\n"


REFERENCE = Solver(max_step=5e-12, bypass=False, whole_dividers=True, short_hold=False)
LEVERS = {"reference": REFERENCE, "step": replace(REFERENCE, max_step=MAX_STEP),
          "bypass": replace(REFERENCE, max_step=MAX_STEP, bypass=True),
          "dividers": replace(REFERENCE, max_step=MAX_STEP, whole_dividers=False),
          "clock": replace(REFERENCE, max_step=MAX_STEP, short_hold=True), "all": Solver(),
          "step15": Solver(max_step=15e-12)}
# at most a tenth of the residual limits in high time, and the clock bench's own edge accuracy
CHECK_LIMITS = {"difference_mv": 1.0, "edge_ps": 0.2}


def held_record(folder, rate, name):
    """The held-code run of one named solver setting at the corner, with what it was run at."""
    if name not in LEVERS:
        raise BenchError(f"no setting {name}; the settings are {', '.join(LEVERS)}")
    result = held(Path(folder), Stimulus(rate=rate), spice.supply(), f"held_{name}", LEVERS[name])
    return {"corner": spice.corner_name(), "rate": rate, "setting": name, "reset_time": RESET_TIME, **result}


def compare_records(reference, candidates):
    """Each candidate's worst move from the reference, with whether it lies within CHECK_LIMITS."""
    rows = []
    for candidate in candidates:
        if (candidate["corner"], candidate["rate"]) != (reference["corner"], reference["rate"]):
            raise BenchError(f"{candidate['setting']} ran at {candidate['corner']} and {candidate['rate']} Gb/s, the "
                             f"reference at {reference['corner']} and {reference['rate']} Gb/s")
        until = min(reference["simulated_ns"], candidate["simulated_ns"]) * 1e-9 - PERIODS[reference["rate"]]
        row = {"setting": candidate["setting"], "simulated_ns": candidate["simulated_ns"],
               "cpu_s": candidate["cpu_s"], **held_comparison(reference, candidate, until)}
        row["within"] = int(all(row[key] <= limit for key, limit in CHECK_LIMITS.items()))
        rows.append(row)
    return rows


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m kutqa.clockbench")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sequence", help="the whole sequence and the walk at KUTQA_CORNER")
    run.add_argument("output", type=Path)
    record = commands.add_parser("record", help="a table of the corners' records")
    record.add_argument("records", type=Path, nargs="+")
    one = commands.add_parser("held", help="the held-code run of one solver setting at KUTQA_CORNER")
    one.add_argument("output", type=Path)
    one.add_argument("--rate", type=int, choices=(1, 2), default=2)
    one.add_argument("--setting", choices=tuple(LEVERS), default="all")
    against = commands.add_parser("compare", help="held-code runs against the reference run at a 5 ps step")
    against.add_argument("reference", type=Path)
    against.add_argument("candidates", type=Path, nargs="+")
    arguments = parser.parse_args(argv)
    if arguments.command == "sequence":
        corner = spice.corner_name()
        result = compare(corner, arguments.output.with_suffix(""))
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(json.dumps(result, indent=1))
        print(f"{corner}: walk {result['walk'].get('codes', 'FAIL')}, sequence {result['sequence'].get('codes', 'FAIL')}")
        return 0
    if arguments.command == "held":
        result = held_record(arguments.output.with_suffix(""), arguments.rate, arguments.setting)
        arguments.output.write_text(json.dumps(result, indent=1))
        print(f"{result['corner']} {arguments.rate} Gb/s {arguments.setting}: {result['simulated_ns']:.0f} ns in "
              f"{result['cpu_s']:.0f} s, {result['differences_mv']}")
        return 0
    if arguments.command == "compare":
        reference = json.loads(arguments.reference.read_text())
        rows = compare_records(reference, [json.loads(path.read_text()) for path in arguments.candidates])
        for row in rows:
            print(f"{reference['corner']} {reference['rate']} Gb/s {row['setting']}: {row['simulated_ns']:.0f} ns in "
                  f"{row['cpu_s']:.0f} s, difference {row['difference_mv']:.3f} mV, edges {row['edge_ps']:.3f} ps "
                  f"(delay {row['delay_ps']:.3f} ps), within {row['within']}")
        return 0 if all(row["within"] for row in rows) else 1
    records = [json.loads(path.read_text()) for path in arguments.records]
    print(table(records), end="")
    return 0 if all(record["equal"] for record in records) else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
