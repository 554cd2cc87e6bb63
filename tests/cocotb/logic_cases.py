import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from harness import OUTPUTS, Bench, BenchError, load_blocks, report, restepped, shifted_strobes, write_figures
from kutqa import cosim, model

# word clocks allowed for each wait; the specification's limits are checked separately
CORRECTION_LIMIT = 600
TRAINING_LIMIT = 5000
CORRECTION_SPEC = 256
WAKE_SPEC = 32
DUTY_SPEC_PCT = 1.5
SKEW_SPEC_PS = 10.0
IDLE_CLOCKS = 24
CHECKED_WORDS = 32
LOW_DUTY = 0.35
SHARP_STEP_PS = 35.0
# input high-time errors of the half-step case; ck90 takes the next one in the list
HALF_STEP_ERRORS_PS = (-80.0, -50.0, -40.0, 0.0, 37.0)
# the word clocks of a correction at 2 Gb/s whose bracket checks move no code
WALKLESS_WORD_CLOCKS = 160
# word clocks a decision: apply, reset, integrate and latch
DECISION_WORD_CLOCKS = 4
SEARCH_STATES = ("duty0", "check0", "duty90", "check90", "skew_a", "check_a", "skew_b", "check_b")
STROBE_NAMES = ("dqs0", "dqs90")
# Eye phases of the 1 Gb/s training on the nominal strobe tables, as a delay added to every strobe code, besides the
# nominal phase of round_trip_1g (a gap near code 38). The 1 Gb/s sweep's gaps lie near codes 29 and 19, then 14 and
# 60 (at the high end), then 4 (at the low end) and 49.
PHASE_SHIFTS_PS = (200.0, 400.0, 525.0, 750.0)
# 15.9 ps a code (1002 ps of reach) and 840 ps late: each 1 Gb/s sweep holds one window and no gap, from 830 to
# 850 ps in a search at 10 ps steps
NO_GAP_STEP_PS, NO_GAP_SHIFT_PS = 15.9, 840.0
# without a gap the code is the 2 Gb/s code, itself within a code of its centre, plus half a pitch in half codes
# (a quarter of a code) and the rounding to a whole code (half a code)
NO_GAP_CODES = 2.0
# a gap this close to a range end counts as one at that end
END_GAP_CODES = 6
# 24.5 ps a code and 325 ps late: three 2 Gb/s windows of 19, 19 and 20 codes
THREE_WINDOWS_STEP_PS, THREE_WINDOWS_SHIFT_PS = 24.5, 325.0


async def correct(bench, *, train, from_start=False):
    """Start correction (and training); the status, codes, and word clocks from the reset release to done (from the
    start write with from_start)."""
    taken = await bench.write(cosim.CONTROL, bench.control(start=True, train=train))
    await bench.clocks_pass(2)
    ended = await bench.wait_for(lambda sample: sample["done"] or sample["fail"], CORRECTION_LIMIT, "done or fail")
    result = {"correction_word_clocks": cosim.word_clocks(taken if from_start else bench.reset_clock, ended)}
    if train and bench.sample["done"]:
        await bench.wait_for(lambda sample: sample["trained"] or sample["fail"], TRAINING_LIMIT, "trained or fail")
        result["trained_clock"] = bench.clocks
    await bench.clocks_pass(2)
    if bench.unknown:
        raise BenchError(f"outputs went unknown during the run: {sorted(bench.unknown)}")
    result.update(await bench.status())
    result.update(await bench.codes())
    return result


async def words_clean(bench, after, count=CHECKED_WORDS):
    """Whether the next `count` received words after word clock `after` pass one interleaved PRBS7 check."""
    await bench.clocks_pass(count + 8)
    words = [word for _, word in bench.words_since(after)]
    if len(words) < count:
        raise BenchError(f"{len(words)} words received in {count + 8} word clocks")
    return all(cosim.clean_words(words))


async def full_then_half(bench):
    """Correction and training at 2 Gb/s, then at 1 Gb/s, whose training takes the window pitch of the first."""
    full = await correct(bench, train=True)
    await bench.change_rate(1)
    await bench.clocks_pass(4)
    half = await correct(bench, train=True, from_start=True)
    return full, half


def centre_errors(blocks, rate, codes):
    """Each strobe code's distance in codes from the model's earliest eye centre in range."""
    centres = model.eye_centres(blocks, rate)
    return {name: abs(codes[name] - centres[name][0]) for name in STROBE_NAMES}


def centring_codes(blocks, rate, code):
    """Codes from `code` to the nearest eye centre by the nominal timing (eye centres lie one unit interval apart
    from the model's centred code)."""
    strobe = model.read_link(blocks, rate).strobe_rise["dqs0"]
    step = float(strobe[-1] - strobe[0]) / 63
    spacing = model.period_ps(rate) / 4 / step
    offset = (code - model.centred_codes(blocks, rate)["dqs0"]) / spacing
    return abs(offset - round(offset)) * spacing


def residual_ok(bench, codes):
    state = bench.residual(codes)
    return state["duty_error_pct"] <= DUTY_SPEC_PCT and state["skew_error_ps"] <= SKEW_SPEC_PS, state


def summary(result, state=None):
    text = (f"done {result['done']} fail {result['fail']} cause {result['fail_cause']} trained {result['trained']} "
            f"codes {result['dcc0']} {result['dcc90']} {result['skew0']} {result['skew90']} inv {result['inv']} "
            f"dqs {result['dqs0']} {result['dqs90']} searches {result['search_a']} {result['search_b']} "
            f"word clocks {result.get('correction_word_clocks')}")
    if state is not None:
        text += f" duty error {state['duty_error_pct']:.2f} % skew error {state['skew_error_ps']:.1f} ps"
    return text


async def idle_and_wake(bench, trained_clock):
    """Idle the clocks, check that every code is kept, wake, and measure the word clocks to error-free words."""
    before = await bench.codes()
    training_before = (await bench.status())["training"]
    held_from = bench.clocks
    await bench.write(cosim.CONTROL, bench.control(idle=True))
    await bench.clocks_pass(3)
    if bench.sample["dcc_en"] != 0:
        raise BenchError("dcc_en is still high in idle")
    quiet = len(bench.received)
    await bench.clocks_pass(IDLE_CLOCKS)
    kept = await bench.codes()
    moved = len(bench.received) - quiet
    exit_clock = await bench.write(cosim.CONTROL, bench.control())
    await bench.clocks_pass(64)
    words = bench.words_since(trained_clock)
    clocks = [when for when, _ in words]
    clean = cosim.clean_words([word for _, word in words])
    wake = cosim.wake_word_clocks(exit_clock, clocks, clean)
    status = await bench.status()
    after = await bench.codes()
    held = set(range(held_from + 1, bench.clocks)) <= set(bench.trained_clocks)
    no_retraining = (status["training"] == training_before == "done" and held and before == kept == after)
    return wake, no_retraining, moved


async def setup(dut, rate=2, **options):
    bench = Bench(dut, load_blocks(), rate, **options)
    await bench.start()
    return bench


@cocotb.test()
async def reset_known(dut):
    """Every output is known in reset before any clock, in reset with clocks, and after reset."""
    unknown = set()

    def check(stage):
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)
                dut._log.info("output %s unknown %s", name, stage)

    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    dut.det_q.value = 0
    dut.rx_word.value = 0
    dut.rxclk.value = 0
    dut.clk125.value = 0
    dut.clk250.value = 0
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    check("in reset before any clock")

    Clock(dut.clk250, 4, unit="ns").start(start_high=True)
    await Timer(200, unit="ps")
    Clock(dut.clk125, 8, unit="ns").start(start_high=True)
    Clock(dut.rxclk, 4, unit="ns").start(start_high=False)
    for _ in range(8):
        await FallingEdge(dut.clk125)
        check("in reset with clocks")
    dut.rst_n.value = 1
    for _ in range(48):
        await FallingEdge(dut.clk125)
        check("after reset")

    write_figures(reset_unknowns=len(unknown))
    report(dut, "reset_known", not unknown, f"unknown outputs {sorted(unknown)}")
    assert not unknown, f"unknown outputs {sorted(unknown)}"


@cocotb.test()
async def correction_2g(dut):
    """The specification's input at 2 Gb/s: done within the limit, residuals within the limits, trained, and every
    received word in order."""
    bench = await setup(dut, 2)
    result = await correct(bench, train=True)
    passed, state = residual_ok(bench, result)
    clean = result["trained"] == 1 and await words_clean(bench, result["trained_clock"] + 8)
    centring = [centring_codes(bench.blocks, 2, result[name]) for name in ("dqs0", "dqs90")]
    passed = (passed and clean and result["done"] == 1 and result["fail"] == 0 and max(centring) <= 2
              and result["correction_word_clocks"] <= CORRECTION_SPEC)
    write_figures(correction_word_clocks_2g=result["correction_word_clocks"])
    report(dut, "correction_2g", passed, summary(result, state) + f" words clean {clean}, strobe codes from the eye "
                                                                  f"centres {centring[0]:.1f} {centring[1]:.1f}")
    assert passed


@cocotb.test()
async def correction_1g(dut):
    """1 Gb/s with its own code set: the 2 Gb/s set is kept through a correction at 1 Gb/s and is restored without a
    new correction when the rate returns."""
    bench = await setup(dut, 2)
    full, half = await full_then_half(bench)
    full_ok, _ = residual_ok(bench, full)
    half_ok, state = residual_ok(bench, half)
    clean = half["trained"] == 1 and await words_clean(bench, half["trained_clock"] + 8)
    stored_full = await bench.read(cosim.SETS[2])
    kept = stored_full == full["dcc0"] | full["dcc90"] << 5

    await bench.change_rate(2)
    await bench.write(cosim.CONTROL, bench.control())
    await bench.clocks_pass(4)
    restored = await bench.codes()
    back = (bench.sample["done"] == 1 and all(restored[name] == full[name] for name in ("dcc0", "dcc90", "skew0",
                                                                                         "skew90")))
    passed = (full_ok and half_ok and clean and kept and back and half["done"] == 1
              and half["correction_word_clocks"] <= CORRECTION_SPEC)
    write_figures(correction_word_clocks_1g=half["correction_word_clocks"])
    report(dut, "correction_1g", passed, summary(half, state) + f" 2 Gb/s set kept {kept} restored {back} "
                                                                f"words clean {clean}")
    assert passed


@cocotb.test()
async def far_input(dut):
    """ck0 high 100 ps long and 60 ps of skew of the other sign."""
    bench = await setup(dut, 2, inputs={"ck0_high_error_ps": 100.0, "ck90_high_error_ps": -40.0, "skew_ps": -60.0})
    result = await correct(bench, train=False)
    passed, state = residual_ok(bench, result)
    passed = passed and result["done"] == 1 and result["correction_word_clocks"] <= CORRECTION_SPEC
    report(dut, "far_input", passed, summary(result, state))
    assert passed


def duty_residues(bench, codes):
    """High time less half a period of ck0 and ck90 at the codes, with the search unit off."""
    state = bench.residual(codes)
    return {phase: state["high_ps"][phase] - bench.period_ps / 2 for phase in ("ck0", "ck90")}


def loop_without_search(bench, phase):
    """Final code of a duty loop that decides with the search unit off: the highest code whose decision raises."""
    half = int(bench.rate == 1)
    raising = [code for code in range(32)
               if bench.clock_plant.decide(dcc0=code, dcc90=code, skew0=16, skew90=16, sel=int(phase == "ck90"),
                                           inv=0, mode=0, swap=0, half=half, search=0)]
    if not raising:
        raise BenchError(f"no {phase} code raises with the search unit off")
    return max(raising)


@cocotb.test()
async def duty_half_step(dut):
    """Each duty loop decides with the search unit on and applies the upper code of its bracket with it off, so both
    duty residues lie within half a step plus the detector's offset on either side, where a loop that applied its
    final code left them up to a step short. dcc_search is high through every decision from the ck0 loop to the
    second skew search, low in the phase check and low at done."""
    outcomes, lines = [], []
    for index, error0 in enumerate(HALF_STEP_ERRORS_PS):
        error90 = HALF_STEP_ERRORS_PS[(index + 1) % len(HALF_STEP_ERRORS_PS)]
        bench = await setup(dut, 2, inputs={"ck0_high_error_ps": error0, "ck90_high_error_ps": error90})
        result = await correct(bench, train=False)
        residues = duty_residues(bench, result)
        old = {"dcc0": loop_without_search(bench, "ck0"), "dcc90": loop_without_search(bench, "ck90")}
        old_residues = duty_residues(bench, {**result, **old})
        table = bench.clock_plant.clock.high
        offset = abs(bench.clock_plant.duty_offset)
        within = {}
        for phase, name in (("ck0", "dcc0"), ("ck90", "dcc90")):
            code = result[name]
            if code < 1:
                raise BenchError(f"{name} was applied at code {code}, below any bracket's upper code")
            step = table[phase][code] - table[phase][code - 1]
            within[phase] = bool(abs(residues[phase]) <= step / 2 + offset)

        searched = [settings["dcc_search"] for _, settings, _, state in bench.decisions if state in SEARCH_STATES]
        phase_checks = [settings["dcc_search"] for _, settings, _, state in bench.decisions if state == "phase"]
        duty_decisions = sum(1 for _, settings, _, state in bench.decisions if state in SEARCH_STATES[:4])
        search_ok = (all(searched) and bool(phase_checks) and not any(phase_checks) and duty_decisions >= 14
                     and bench.sample["dcc_search"] == 0)
        outcomes.append(result["done"] == 1 and all(within.values()) and search_ok)
        lines.append(f"inputs {error0:+.0f} {error90:+.0f} ps: codes {result['dcc0']} {result['dcc90']} residues "
                     f"{residues['ck0']:+.1f} {residues['ck90']:+.1f} ps, without the search unit codes "
                     f"{old['dcc0']} {old['dcc90']} residues {old_residues['ck0']:+.1f} {old_residues['ck90']:+.1f} "
                     f"ps, within {within}, search high in {sum(searched)} of {len(searched)} loop decisions and "
                     f"{sum(phase_checks)} of {len(phase_checks)} phase checks, at done {bench.sample['dcc_search']}")
        dut._log.info(lines[-1])
        await bench.stop()
    passed = all(outcomes)
    write_figures(half_step=lines)
    report(dut, "duty_half_step", passed, f"{outcomes}")
    assert passed


@cocotb.test()
async def low_duty(dut):
    """A 35 % input duty on both clocks ends in the flagged failure of the ck0 loop, and done is never asserted."""
    error = (LOW_DUTY - 0.5) * model.period_ps(2)
    bench = await setup(dut, 2, inputs={"ck0_high_error_ps": error, "ck90_high_error_ps": error})
    result = await correct(bench, train=True)
    await bench.clocks_pass(64)
    passed = (result["fail"] == 1 and result["fail_cause"] == 2 and not bench.done_clocks
              and bench.sample["done"] == 0)
    report(dut, "low_duty", passed, summary(result) + f", {cosim.CAUSES[result['fail_cause']]}, "
                                                      f"done seen {len(bench.done_clocks)} times")
    assert passed


@cocotb.test()
async def stuck_detector(dut):
    """A detector stuck at 0 or at 1 ends in the time-out failure of the phase check, never in done."""
    outcomes = []
    for level in (0, 1):
        bench = await setup(dut, 2, stuck=level)
        result = await correct(bench, train=True)
        await bench.clocks_pass(16)
        outcomes.append(result["fail"] == 1 and result["fail_cause"] == 11 and result["failed_state"] == 2
                        and not bench.done_clocks)
        dut._log.info("stuck at %d: %s, %s, failed in state %d", level, summary(result),
                      cosim.CAUSES[result["fail_cause"]], result["failed_state"])
        await bench.stop()
    passed = all(outcomes)
    report(dut, "stuck_detector", passed, f"stuck at 0 and 1: {outcomes}")
    assert passed


@cocotb.test()
async def drifting_detector(dut):
    """A detector whose duty offset moves by 40 ps after the ck0 search fails its bracket check with its own cause."""
    bench = await setup(dut, 2, drift=(7, {"duty_offset_ps": 40.0}))
    result = await correct(bench, train=True)
    passed = result["fail"] == 1 and result["fail_cause"] == 7 and not bench.done_clocks
    report(dut, "drifting_detector", passed, summary(result) + f", {cosim.CAUSES[result['fail_cause']]}")
    assert passed


@cocotb.test()
async def check_walk(dut):
    """A detector whose duty offset moves by one and a half corrector steps at the ck0 bracket check: the check
    moves the bracket by a code or two, a decision of four word clocks each, and the calibration completes."""
    bench = await setup(dut, 2, drift=("check0", {"duty_offset_ps": 17.0}))
    result = await correct(bench, train=False)
    passed = (result["done"] == 1 and result["fail"] == 0
              and result["correction_word_clocks"] in (WALKLESS_WORD_CLOCKS + DECISION_WORD_CLOCKS,
                                                        WALKLESS_WORD_CLOCKS + 2 * DECISION_WORD_CLOCKS))
    report(dut, "check_walk", passed, summary(result))
    assert passed


@cocotb.test()
async def comparator_shift_1g(dut):
    """At 1 Gb/s a 3.2 ps comparator shift puts the two skew searches either side of the balance; each is checked
    at its own code, so the calibration completes and the mean is applied."""
    bench = await setup(dut, 1, offsets={"skew_offset_ps": 3.2})
    result = await correct(bench, train=False)
    passed, state = residual_ok(bench, result)
    passed = passed and result["done"] == 1 and result["search_a"] != result["search_b"]
    report(dut, "comparator_shift_1g", passed, summary(result, state))
    assert passed


@cocotb.test()
async def parked_dqs90(dut):
    """dqs90 parked in the closed part of the eye while dqs0 trains: samplers 0 and 2 still find dqs0's window."""
    blocks = load_blocks()
    strobe = model.read_link(blocks, 2).strobe_rise["dqs90"]
    step = float(strobe[-1] - strobe[0]) / 63
    centre = model.centred_codes(blocks, 2)["dqs90"]
    half_unit = round(model.period_ps(2) / 8 / step)
    parked = centre + half_unit if centre + half_unit <= 63 else centre - half_unit

    bench = await setup(dut, 2)
    await bench.write(cosim.SETS[2] + 2, parked << 6)
    result = await correct(bench, train=True)
    sweep = bench.words_in("sweep0")
    closed = cosim.sampler_errors(sweep, 1) / max(1, 4 * len(sweep))
    clean = result["trained"] == 1 and await words_clean(bench, result["trained_clock"] + 8)
    windows = await bench.read(cosim.WINDOWS)
    centring = centring_codes(bench.blocks, 2, result["dqs0"])
    passed = clean and closed > 0.1 and (windows & 127) >= 3 and centring <= 2
    report(dut, "parked_dqs90", passed, summary(result) + f" parked at {parked}, sampler 1 errors while parked "
                                                          f"{closed:.2f} of its bits, dqs0 window {windows & 127} "
                                                          f"codes, {centring:.1f} codes from its centre, words clean "
                                                          f"{clean}")
    assert passed


def sharpened(blocks, step_ps):
    """A copy of the blocks with every strobe table stepping step_ps a code from its code-0 delay, and no crosstalk."""
    copy = dict(blocks)
    for prefix in ("receive.", "receive.half."):
        for strobe in model.STROBES:
            for edge in ("rise", "fall"):
                key = f"{prefix}{strobe}.strobe_{edge}_ps"
                copy[key] = [copy[key][0] + step_ps * code for code in range(len(copy[key]))]
    for direction in ("rise", "fall"):
        key = f"transmit.edges.crosstalk_{direction}"
        copy[key] = [[0.0] * len(values) for values in copy[key]]
    return copy


@cocotb.test()
async def sharp_eyes(dut):
    """A strobe step wider than the spread of the pad's crossings, with no jitter, noise or crosstalk: every window
    that training keeps is one eye wide, and each strobe ends within one step of an eye centre."""
    blocks = sharpened(load_blocks(), SHARP_STEP_PS)
    bench = Bench(dut, blocks, 2, quiet=True)
    await bench.start()
    result = await correct(bench, train=True)
    windows = await bench.read(cosim.WINDOWS)
    widths = (windows & 127, (windows >> 7) & 127)
    eye_codes = model.period_ps(2) / 4 / SHARP_STEP_PS
    centring = [centring_codes(blocks, 2, result[name]) for name in ("dqs0", "dqs90")]
    passed = result["trained"] == 1 and max(widths) <= eye_codes + 1 and max(centring) <= 1
    report(dut, "sharp_eyes", passed, summary(result) + f" windows {widths[0]} and {widths[1]} codes against "
                                                        f"{eye_codes:.1f} codes an eye, strobe codes from the eye "
                                                        f"centres {centring[0]:.1f} {centring[1]:.1f}")
    assert passed


@cocotb.test()
async def two_eyes(dut):
    """A dqs90 path one unit interval late: training ends with codes that recover every bit in order, or fails;
    it never reports trained with bits out of order."""
    bench = await setup(dut, 2, dqs90_path_ps=model.period_ps(2) / 4)
    result = await correct(bench, train=True)
    if result["trained"] == 1:
        clean = await words_clean(bench, result["trained_clock"] + 8)
        passed = clean
        outcome = f"trained, words clean {clean}"
    else:
        passed = result["fail"] == 1 and result["fail_cause"] in (12, 13, 14)
        outcome = f"failed, {cosim.CAUSES[result['fail_cause']]}"
    report(dut, "two_eyes", passed, summary(result) + " " + outcome)
    assert passed


@cocotb.test()
async def idle_wake(dut):
    """Idle keeps every code and wakes to error-free words within the limit, without retraining."""
    bench = await setup(dut, 2)
    result = await correct(bench, train=True)
    if result["trained"] != 1:
        raise BenchError(f"not trained before idle: {summary(result)}")
    wake, no_retraining, moved = await idle_and_wake(bench, result["trained_clock"])
    passed = wake <= WAKE_SPEC and no_retraining and moved <= 4
    write_figures(wake_word_clocks=wake)
    report(dut, "idle_wake", passed, f"wake {wake} word clocks, codes kept without retraining {no_retraining}, "
                                     f"words in idle {moved}")
    assert passed


@cocotb.test()
async def calibration(dut):
    """The run behind cosim.calibrate: correction and training at one rate, then idle and wake, with both code sets
    read back before idle and after wake. The 1 Gb/s training takes the window pitch of the 2 Gb/s training, so a
    run at 1 Gb/s corrects and trains at 2 Gb/s first and reports the 1 Gb/s correction."""
    blocks = load_blocks()
    rate = int(cosim.environment_value("rate"))
    case = cosim.environment_value("case")
    inputs = {}
    if case == "low_duty":
        error = (LOW_DUTY - 0.5) * model.period_ps(rate)
        inputs = {"ck0_high_error_ps": error, "ck90_high_error_ps": error}
    if rate == 1 and case != "low_duty":
        bench = Bench(dut, blocks, 2, inputs=inputs)
        await bench.start()
        full = await correct(bench, train=True)
        if not (full["done"] and full["trained"]) or full["fail"]:
            raise BenchError(f"the 2 Gb/s run before the 1 Gb/s one did not finish: {summary(full)}")
        await bench.change_rate(1)
        await bench.clocks_pass(4)
        result = await correct(bench, train=True, from_start=True)
    else:
        bench = Bench(dut, blocks, rate, inputs=inputs)
        await bench.start()
        result = await correct(bench, train=True)
    done, trained = result["done"] == 1, result["trained"] == 1
    found = {name: result[name] if done else None for name in ("dcc0", "dcc90", "skew0", "skew90", "inv")}
    found.update({name: result[name] if trained else None for name in ("dqs0", "dqs90")})
    found.update({"done": result["done"], "fail": result["fail"], "fail_cause": result["fail_cause"],
                  "trained": result["trained"], "failed_state": result["failed_state"],
                  "failed_in_training": result["failed_in_training"],
                  "correction_word_clocks": result["correction_word_clocks"] if done else None,
                  "wake_word_clocks": None, "search_a": result["search_a"], "search_b": result["search_b"]})
    if case == "low_duty":
        await bench.clocks_pass(64)
        found["low_duty_flagged"] = int(result["fail"] == 1 and not bench.done_clocks and result["fail_cause"] != 0)
    elif trained:
        sets_before = {rate: await bench.set_words(rate) for rate in (2, 1)}
        found["wake_word_clocks"], _, _ = await idle_and_wake(bench, result["trained_clock"])
        sets_after = {rate: await bench.set_words(rate) for rate in (2, 1)}
        found["codes_kept"] = int(sets_before == sets_after)
    write_figures(**found)
    report(dut, "calibration", True, f"{case} at {rate} Gb/s: {summary(result)}")


async def rail_case(dut, name, inputs, cause):
    """A loop pushed past one of its rails ends in FAIL with that rail's cause and never in done."""
    bench = await setup(dut, 2, inputs=inputs)
    result = await correct(bench, train=True)
    await bench.clocks_pass(64)
    passed = (result["fail"] == 1 and result["fail_cause"] == cause and not bench.done_clocks
              and not bench.done_and_fail and bench.sample["done"] == 0 and bench.sample["trained"] == 0)
    report(dut, name, passed, summary(result) + f", {cosim.CAUSES[result['fail_cause']]} in "
                                                f"{cosim.SEQUENCER_STATES[result['failed_state']]}, "
                                                f"done seen {len(bench.done_clocks)} times")
    assert passed


@cocotb.test()
async def duty0_rail_low(dut):
    """ck0 high 200 ps long, beyond the corrector's shortening: the ck0 loop ends on code 0."""
    await rail_case(dut, "duty0_rail_low", {"ck0_high_error_ps": 200.0}, 1)


@cocotb.test()
async def duty0_rail_high(dut):
    """ck0 high 200 ps short, beyond the corrector's lengthening: the ck0 loop ends on code 31."""
    await rail_case(dut, "duty0_rail_high", {"ck0_high_error_ps": -200.0}, 2)


@cocotb.test()
async def duty90_rail_low(dut):
    await rail_case(dut, "duty90_rail_low", {"ck90_high_error_ps": 200.0}, 3)


@cocotb.test()
async def duty90_rail_high(dut):
    await rail_case(dut, "duty90_rail_high", {"ck90_high_error_ps": -200.0}, 4)


@cocotb.test()
async def skew_rail_low(dut):
    """150 ps of skew, beyond the skew lines' reach: the search ends at d = -31."""
    await rail_case(dut, "skew_rail_low", {"skew_ps": 150.0}, 5)


@cocotb.test()
async def skew_rail_high(dut):
    await rail_case(dut, "skew_rail_high", {"skew_ps": -150.0}, 6)


async def bracket_case(dut, name, state, offsets, cause):
    """The detector's offset moves once the sequencer reaches a bracket check, so the final code and its neighbour
    no longer disagree: FAIL with that check's cause, never done."""
    bench = await setup(dut, 2, drift=(state, offsets))
    result = await correct(bench, train=True)
    await bench.clocks_pass(16)
    passed = (result["fail"] == 1 and result["fail_cause"] == cause
              and cosim.SEQUENCER_STATES[result["failed_state"]] == state and not bench.done_clocks
              and not bench.done_and_fail)
    report(dut, name, passed, summary(result) + f", {cosim.CAUSES[result['fail_cause']]} in "
                                                f"{cosim.SEQUENCER_STATES[result['failed_state']]}")
    assert passed


@cocotb.test()
async def duty90_bracket(dut):
    await bracket_case(dut, "duty90_bracket", "check90", {"duty_offset_ps": 40.0}, 8)


@cocotb.test()
async def skew_bracket_drawn(dut):
    await bracket_case(dut, "skew_bracket_drawn", "check_a", {"skew_offset_ps": 12.0}, 9)


@cocotb.test()
async def skew_bracket_exchanged(dut):
    await bracket_case(dut, "skew_bracket_exchanged", "check_b", {"skew_offset_ps": 12.0}, 10)


@cocotb.test()
async def timeout_duty(dut):
    """A correction time-out of 20 word clocks, shorter than the ck0 loop's 22: FAIL with cause time-out in the
    ck0 duty loop, never done."""
    bench = await setup(dut, 2)
    await bench.write(cosim.TIMEOUT, 64 << 8 | 20)
    result = await correct(bench, train=True)
    await bench.clocks_pass(16)
    passed = (result["fail"] == 1 and result["fail_cause"] == 11 and result["failed_state"] == 3
              and result["failed_in_training"] == 0 and not bench.done_clocks and not bench.done_and_fail)
    report(dut, "timeout_duty", passed, summary(result) + f", {cosim.CAUSES[result['fail_cause']]} in "
                                                          f"{cosim.SEQUENCER_STATES[result['failed_state']]}")
    assert passed


@cocotb.test()
async def timeout_training(dut):
    """The strobes are lost once correction is done, so training counts no word: FAIL with cause time-out in the
    dqs0 sweep, never trained, and done falls with the failure."""
    bench = await setup(dut, 2)
    await bench.write(cosim.CONTROL, bench.control(start=True, train=True))
    await bench.wait_for(lambda sample: sample["done"] or sample["fail"], CORRECTION_LIMIT, "done or fail")
    corrected = bench.sample["done"] == 1
    bench.receiving = False
    await bench.wait_for(lambda sample: sample["trained"] or sample["fail"], TRAINING_LIMIT, "trained or fail")
    await bench.clocks_pass(4)
    status = await bench.status()
    flags = await bench.set_flags(2)
    passed = (corrected and status["fail"] == 1 and status["fail_cause"] == 11 and status["failed_in_training"] == 1
              and status["failed_state"] == 1 and status["done"] == 0 and not bench.trained_clocks
              and flags["corrected"] == 1 and flags["fail"] == 1 and not bench.done_and_fail)
    report(dut, "timeout_training", passed, f"corrected {int(corrected)}, fail {status['fail']} "
                                            f"{cosim.CAUSES[status['fail_cause']]} in training state "
                                            f"{cosim.TRAINING_STATES[status['failed_state']]}, done {status['done']}, "
                                            f"set flags {flags}")
    assert passed


async def retrain(bench):
    """Train again on the corrected set; the strobe codes and window widths found."""
    await bench.write(cosim.CONTROL, bench.control(train_only=True))
    await bench.clocks_pass(2)
    await bench.wait_for(lambda sample: sample["trained"] or sample["fail"], TRAINING_LIMIT, "trained or fail")
    await bench.clocks_pass(2)
    windows = await bench.read(cosim.WINDOWS)
    return {"trained": bench.sample["trained"], "fail": bench.sample["fail"], "dqs0": bench.sample["dqs0_delay"],
            "dqs90": bench.sample["dqs90_delay"], "width0": windows & 127, "width90": (windows >> 7) & 127}


@cocotb.test()
async def retraining(dut):
    """At 1 Gb/s, after the 2 Gb/s training: train, retrain with the dqs90 path one unit interval late so that no
    dqs90 candidate puts the first dqs0 candidate's bits in order and the pick moves past it, then retrain on the
    first paths: the eyes of the first training. The gap edges move by a code with the link's noise from one sweep
    to the next, so each code and window width must lie within a code of the first training's."""
    bench = await setup(dut, 2)
    _, result = await full_then_half(bench)
    windows = await bench.read(cosim.WINDOWS)
    first = {"trained": result["trained"], "fail": result["fail"], "dqs0": result["dqs0"], "dqs90": result["dqs90"],
             "width0": windows & 127, "width90": (windows >> 7) & 127}

    bench.set_paths(0.0, model.period_ps(1) / 4)
    moved = await retrain(bench)
    tried = bench.internal("trainer.tried0")

    bench.set_paths(0.0, 0.0)
    again = await retrain(bench)
    same = (again["trained"] == 1 and again["fail"] == 0
            and all(abs(again[name] - first[name]) <= 1 for name in ("dqs0", "dqs90", "width0", "width90")))
    passed = first["trained"] == 1 and tried != 0 and same and not bench.overlaps
    report(dut, "retraining", passed, f"first {first}, with dqs90 late {moved} (dqs0 windows passed over "
                                      f"{tried:#x}), again {again}")
    assert passed


@cocotb.test()
async def start_at_finish(dut):
    """A start that lands on the word clock that finishes a correction, or that fails one, and a train request on the
    clock that finishes a training, are dropped: correction and training never run together, done and fail are never
    set together, and a start on the word clock after a failure is taken."""
    outcomes = {}

    # start on the finishing clock of a correction that goes on to train, then a train request on the finishing
    # clock of that training
    bench = await setup(dut, 2)
    command = bench.control(start=True, train=True)
    await bench.write(cosim.CONTROL, command)
    landed = await bench.write_when(lambda: bench.internal("sequencer.finished_next"), cosim.CONTROL, command,
                                    CORRECTION_LIMIT, "the finishing clock")
    trained = await bench.write_when(
        lambda: bench.internal("trainer.state") == 4 and bench.internal("trainer.evaluate")
        and bench.internal("trainer.passing"), cosim.CONTROL, bench.control(train_only=True), TRAINING_LIMIT,
        "the clock that finishes the training")
    await bench.clocks_pass(16)
    outcomes["finished"] = (len(bench.starts) == 1 and len(bench.train_starts) == 1 and not bench.overlaps
                            and bench.internal("trainer.busy") == 0 and not bench.done_and_fail
                            and bench.sample["done"] == 1 and bench.sample["trained"] == 1
                            and bench.sample["fail"] == 0)
    dut._log.info("start on the correction's finishing clock %d and train request on the training's %d: starts "
                  "taken at %s, trainings at %s, overlaps %d, done %d trained %d fail %d", landed, trained,
                  bench.starts, bench.train_starts, len(bench.overlaps), bench.sample["done"],
                  bench.sample["trained"], bench.sample["fail"])
    await bench.stop()

    # start on the clock of a failure and on the clock after it
    error = (LOW_DUTY - 0.5) * model.period_ps(2)
    bench = await setup(dut, 2, inputs={"ck0_high_error_ps": error, "ck90_high_error_ps": error})
    command = bench.control(start=True, train=True)
    await bench.write(cosim.CONTROL, command)
    landed = await bench.write_when(lambda: bench.internal("sequencer.failed_next"), cosim.CONTROL, command,
                                    CORRECTION_LIMIT, "the failing clock", edges=2)
    await bench.wait_for(lambda sample: bench.internal("sequencer.busy"), 8, "the second start")
    await bench.wait_for(lambda sample: sample["fail"] and not bench.internal("sequencer.busy"), CORRECTION_LIMIT,
                         "the second failure")
    await bench.clocks_pass(16)
    outcomes["failed"] = (len(bench.starts) == 2 and bench.starts[1] == landed + 1 and not bench.done_clocks
                          and not bench.done_and_fail and bench.sample["fail_cause"] == 2)
    dut._log.info("start on the failing clock %d: starts taken at %s, fail %d cause %d, done seen %d times", landed,
                  bench.starts, bench.sample["fail"], bench.sample["fail_cause"], len(bench.done_clocks))
    await bench.stop()

    passed = all(outcomes.values())
    report(dut, "start_at_finish", passed, f"{outcomes}")
    assert passed


@cocotb.test()
async def round_trip_1g(dut):
    """Correction and training at 2 Gb/s, then at 1 Gb/s: the 1 Gb/s set is corrected and trained with strobe
    codes within one step of the model's earliest eye centre, and the 2 Gb/s set reads back untouched."""
    bench = await setup(dut, 2)
    full = await correct(bench, train=True)
    full_words = await bench.set_words(2)

    await bench.change_rate(1)
    await bench.clocks_pass(4)
    half = await correct(bench, train=True, from_start=True)
    half_ok, state = residual_ok(bench, half)
    flags = await bench.set_flags(1)
    strobe = await bench.read(cosim.SETS[1] + 2)
    codes = {"dqs0": strobe & 63, "dqs90": (strobe >> 6) & 63}
    centred = {name: round(values[0], 1) for name, values in model.eye_centres(bench.blocks, 1).items()}
    centring = max(centre_errors(bench.blocks, 1, codes).values())
    untouched = await bench.set_words(2) == full_words

    await bench.change_rate(2)
    await bench.write(cosim.CONTROL, bench.control())
    await bench.clocks_pass(4)
    back = bench.sample["done"] == 1 and bench.sample["trained"] == 1 and bench.sample["fail"] == 0
    passed = (full["trained"] == 1 and half_ok and half["done"] == 1 and half["trained"] == 1
              and flags["corrected"] == 1 and flags["trained"] == 1 and flags["fail"] == 0 and centring <= 1
              and untouched and back)
    report(dut, "round_trip_1g", passed, summary(half, state) + f" 1 Gb/s set {codes} against eye centres "
                                                                f"{centred}, flags {flags}, 2 Gb/s set untouched "
                                                                f"{untouched}, 2 Gb/s status back {back}")
    assert passed


@cocotb.test()
async def status_per_set(dut):
    """A failure at 1 Gb/s is kept in the 1 Gb/s set only: back at 2 Gb/s the status shows that set's done and
    trained and no failure, and at 1 Gb/s again the failure with its cause."""
    bench = await setup(dut, 2)
    full = await correct(bench, train=True)

    await bench.change_rate(1)
    bench.stuck = 0
    await bench.clocks_pass(4)
    half = await correct(bench, train=True, from_start=True)
    half_flags = await bench.set_flags(1)

    bench.stuck = None
    await bench.change_rate(2)
    await bench.write(cosim.CONTROL, bench.control())
    await bench.clocks_pass(4)
    full_status = await bench.status()
    full_flags = await bench.set_flags(2)

    await bench.change_rate(1)
    await bench.write(cosim.CONTROL, bench.control())
    await bench.clocks_pass(4)
    half_status = await bench.status()
    passed = (full["done"] == 1 and full["trained"] == 1 and half["fail"] == 1 and half["fail_cause"] == 11
              and half_flags["fail"] == 1 and half_flags["corrected"] == 0
              and full_status["done"] == 1 and full_status["trained"] == 1 and full_status["fail"] == 0
              and full_status["fail_cause"] == 0 and full_flags["fail"] == 0
              and half_status["fail"] == 1 and half_status["fail_cause"] == 11 and half_status["done"] == 0
              and not bench.done_and_fail)
    report(dut, "status_per_set", passed, f"1 Gb/s flags {half_flags}; at 2 Gb/s done {full_status['done']} "
                                          f"trained {full_status['trained']} fail {full_status['fail']}; at 1 Gb/s "
                                          f"again fail {half_status['fail']} cause {half_status['fail_cause']}")
    assert passed


async def error_counts(bench):
    counts = [await bench.read(cosim.ERRORS0 + sampler) for sampler in range(4)]
    return counts + [await bench.read(cosim.ERRORS_ALL), await bench.read(cosim.DROPS)]


@cocotb.test()
async def counting_held(dut):
    """Error counting is held through idle and a fixed pattern and for the words after each, so both leave every
    count at zero; a dqs0 code moved one eye away is then counted."""
    bench = await setup(dut, 2)
    result = await correct(bench, train=True)
    if result["trained"] != 1:
        raise BenchError(f"not trained: {summary(result)}")
    await bench.clocks_pass(16)
    await bench.write(cosim.CONTROL, bench.control(clear=True))
    await bench.clocks_pass(16)
    settled = await error_counts(bench)

    await bench.write(cosim.CONTROL, bench.control(idle=True))
    await bench.clocks_pass(IDLE_CLOCKS)
    await bench.write(cosim.CONTROL, bench.control())
    await bench.clocks_pass(64)
    woken = await error_counts(bench)

    await bench.write(cosim.CONTROL, bench.control(prbs=False))
    await bench.clocks_pass(32)
    await bench.write(cosim.CONTROL, bench.control())
    await bench.clocks_pass(64)
    patterned = await error_counts(bench)

    # an error a sampler cannot see: dqs0's samplers take the bits of the unit interval before their own
    strobe_table = model.read_link(bench.blocks, 2).strobe_rise["dqs0"]
    step = float(strobe_table[-1] - strobe_table[0]) / 63
    spacing = round(model.period_ps(2) / 4 / step)
    moved = result["dqs0"] - spacing if result["dqs0"] >= spacing else result["dqs0"] + spacing
    strobe = await bench.read(cosim.SETS[2] + 2)
    await bench.write(cosim.SETS[2] + 2, (strobe & ~63) | moved)
    await bench.clocks_pass(32)
    counted = await error_counts(bench)
    passed = (settled == [0] * 6 and woken == [0] * 6 and patterned == [0] * 6 and counted[4] > 0
              and bench.sample["trained"] == 1)
    report(dut, "counting_held", passed, f"counts (samplers, interleaved, drops) after clear {settled}, after idle "
                                         f"and wake {woken}, after a fixed pattern {patterned}, with dqs0 at "
                                         f"{moved} {counted}")
    assert passed


def packed(bench, path, count, width):
    """The fields of a packed array inside kutqa_logic, element 0 first."""
    value = bench.internal(path)
    return [(value >> (index * width)) & ((1 << width) - 1) for index in range(count)]


def half_rate_sweeps(bench):
    """The 1 Gb/s sweeps of both strobes from the last training, which must be whole."""
    sweeps = {name: bench.sweeps.get((1, f"sweep{name[3:]}")) for name in STROBE_NAMES}
    missing = [name for name, sweep in sweeps.items() if sweep is None or len(sweep) != 64]
    if missing:
        raise BenchError(f"no whole 1 Gb/s sweep of {', '.join(missing)} was recorded")
    return sweeps


@cocotb.test()
async def training_1g_phases(dut):
    """1 Gb/s training at eye phases across the range, each after a 2 Gb/s training that leaves the window pitch,
    with gaps in mid-range and at either end: each strobe ends within one code of the model's earliest eye centre
    in range."""
    outcomes, lines, gaps = [], [], []
    for shift in PHASE_SHIFTS_PS:
        blocks = shifted_strobes(load_blocks(), shift)
        bench = Bench(dut, blocks, 2)
        await bench.start()
        full, half = await full_then_half(bench)
        pitch = await bench.pitch()
        sweeps = half_rate_sweeps(bench)
        await bench.stop()
        found = {name: cosim.gap_centres(sweep) for name, sweep in sweeps.items()}
        gaps += found["dqs0"] + found["dqs90"]
        errors = centre_errors(blocks, 1, half) if half["trained"] == 1 else {"dqs0": None, "dqs90": None}
        outcomes.append(full["trained"] == 1 and pitch["valid"] == 1 and half["trained"] == 1
                        and max(errors.values()) <= 1)
        centres = {name: [round(value, 1) for value in values] for name, values in model.eye_centres(blocks, 1).items()}
        lines.append(f"{shift:.0f} ps: pitch {pitch}, 1 Gb/s sweeps {cosim.sweep_text(sweeps['dqs0'])} and "
                     f"{cosim.sweep_text(sweeps['dqs90'])} with gaps {found}, codes {half['dqs0']} {half['dqs90']} "
                     f"against eye centres {centres}, trained {half['trained']} cause {half['fail_cause']}")
        dut._log.info(lines[-1])
    ends = bool(gaps) and min(gaps) <= END_GAP_CODES and max(gaps) >= 63 - END_GAP_CODES
    passed = all(outcomes) and ends
    write_figures(phases_1g=lines)
    report(dut, "training_1g_phases", passed, f"phases {outcomes}, gaps at both ends {ends}")
    assert passed


async def no_gap_training(dut, blocks):
    """Correct and train at 2 Gb/s, restore the model's window pitch with the 2 Gb/s set, then correct and train at
    1 Gb/s; the 2 Gb/s and 1 Gb/s results, the pitch the 2 Gb/s sweeps gave, and the bench."""
    bench = Bench(dut, blocks, 2)
    await bench.start()
    full = await correct(bench, train=True)
    measured = await bench.pitch()
    centres = model.eye_centres(blocks, 2)
    pitch = [round(2 * (centres[name][1] - centres[name][0])) for name in STROBE_NAMES]
    await bench.write(cosim.PITCH, 1 << 14 | pitch[1] << 7 | pitch[0])
    await bench.change_rate(1)
    await bench.clocks_pass(4)
    half = await correct(bench, train=True, from_start=True)
    return full, half, measured, bench


@cocotb.test()
async def training_1g_no_gap(dut):
    """A strobe reach just over a unit interval at a phase where each 1 Gb/s sweep holds one window and no gap: the
    code lies half a pitch from the 2 Gb/s code plus whole pitches, farthest inside the window, within NO_GAP_CODES
    of the model's eye centre. The 1 Gb/s crossings are every other 2 Gb/s one, so a 2 Gb/s sweep of the same
    strobe tables holds one gap here, and the pitch is restored with the 2 Gb/s set as a host restores a set."""
    blocks = shifted_strobes(restepped(load_blocks(), NO_GAP_STEP_PS), NO_GAP_SHIFT_PS)
    full, half, measured, bench = await no_gap_training(dut, blocks)
    sweeps = half_rate_sweeps(bench)
    gaps = {name: cosim.gap_centres(sweep) for name, sweep in sweeps.items()}
    errors = centre_errors(blocks, 1, half) if half["trained"] == 1 else {"dqs0": None, "dqs90": None}
    passed = (full["trained"] == 1 and half["trained"] == 1 and not any(gaps.values())
              and max(errors.values()) <= NO_GAP_CODES)
    report(dut, "training_1g_no_gap", passed, f"2 Gb/s codes {full['dqs0']} {full['dqs90']}, pitch found {measured}, "
                                              f"1 Gb/s sweeps {cosim.sweep_text(sweeps['dqs0'])} and "
                                              f"{cosim.sweep_text(sweeps['dqs90'])}, codes {half['dqs0']} "
                                              f"{half['dqs90']}, from the eye centres {errors}, trained "
                                              f"{half['trained']} cause {half['fail_cause']}")
    assert passed


@cocotb.test()
async def earliest_of_three_2g(dut):
    """Three 2 Gb/s windows of which the latest is one code wider than the others: training takes the earliest,
    within one code of the model's earliest eye centre, since the strobe path's supply sensitivity grows with its
    delay."""
    blocks = shifted_strobes(restepped(load_blocks(), THREE_WINDOWS_STEP_PS), THREE_WINDOWS_SHIFT_PS)
    bench = Bench(dut, blocks, 2)
    await bench.start()
    result = await correct(bench, train=True)
    valid = packed(bench, "trainer.valid0", 4, 1)
    windows = sorted((code, width) for code, width, kept in zip(packed(bench, "trainer.codes0", 4, 6),
                                                                packed(bench, "trainer.widths0", 4, 7), valid) if kept)
    widths = [width for _, width in windows]
    shaped = len(windows) == 3 and widths[0] == widths[1] == widths[2] - 1
    errors = centre_errors(blocks, 2, result)
    passed = (shaped and result["trained"] == 1 and result["dqs0"] == windows[0][0]
              and max(errors.values()) <= 1)
    report(dut, "earliest_of_three_2g", passed, f"dqs0 windows (centre, width) {windows}, codes {result['dqs0']} "
                                                f"{result['dqs90']}, from the earliest eye centres {errors}")
    assert passed


@cocotb.test()
async def training_1g_without_pitch(dut):
    """A 1 Gb/s training with no 2 Gb/s training before it has no window pitch: it fails with that cause, and the
    corrected 1 Gb/s set is never trained."""
    bench = await setup(dut, 1)
    result = await correct(bench, train=True)
    await bench.clocks_pass(8)
    flags = await bench.set_flags(1)
    pitch = await bench.pitch()
    passed = (result["fail"] == 1 and result["fail_cause"] == 15 and result["failed_in_training"] == 1
              and result["trained"] == 0 and flags["corrected"] == 1 and pitch["valid"] == 0
              and not bench.trained_clocks and not bench.done_and_fail)
    report(dut, "training_1g_without_pitch", passed, summary(result) + f", {cosim.CAUSES[result['fail_cause']]}, "
                                                                       f"set flags {flags}, pitch {pitch}")
    assert passed
