import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from harness import OUTPUTS, Bench, BenchError, load_blocks, report, write_figures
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
    full = await correct(bench, train=False)
    full_ok, _ = residual_ok(bench, full)

    await bench.change_rate(1)
    await bench.clocks_pass(4)
    half = await correct(bench, train=True, from_start=True)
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
    """The run behind cosim.calibrate: correction and training at one rate, then idle and wake."""
    blocks = load_blocks()
    rate = int(cosim.environment_value("rate"))
    case = cosim.environment_value("case")
    inputs = {}
    if case == "low_duty":
        error = (LOW_DUTY - 0.5) * model.period_ps(rate)
        inputs = {"ck0_high_error_ps": error, "ck90_high_error_ps": error}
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
        found["wake_word_clocks"], _, _ = await idle_and_wake(bench, result["trained_clock"])
    write_figures(**found)
    report(dut, "calibration", True, f"{case} at {rate} Gb/s: {summary(result)}")
