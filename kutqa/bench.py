import argparse
import json
import multiprocessing
import os
import resource
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from kutqa import lane, model, spice
from kutqa.characterise import clock, detector, receive, transmit

MODEL_BITS = 32767


class StepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    """One deck or other piece of a bench's work: function(**arguments, **needed), where needed maps each keyword
    of needs to the result of the step it names."""
    name: str
    function: Callable
    arguments: dict = field(default_factory=dict)
    needs: dict = field(default_factory=dict)


def run_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return spice.ROOT / "build" / "run" / spice.corner_name()


def sample_number():
    """The mismatch sample that signoff runs (its seed), or outside signoff KUTQA_SAMPLE, or None at a corner."""
    for name in ("SIGNOFF_SEED", "KUTQA_SAMPLE"):
        text = os.environ.get(name, "").strip()
        if text:
            return int(text)
    return None


def seed():
    sample = sample_number()
    return 1 if sample is None else sample


def report(name, value):
    if isinstance(value, bool):
        value = int(value)
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    print(text.replace(" = ", " is "), file=sys.stderr, flush=True)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def jobs():
    """Steps run at once: KUTQA_JOBS where set, else one under signoff, which runs a bench a core (it sets
    OMP_NUM_THREADS to 1 for each), else the machine's cores. Side by side under signoff the decks only shared the
    cores and cost more CPU each."""
    text = os.environ.get("KUTQA_JOBS", "").strip()
    if not text:
        if "SIGNOFF_DIR" in os.environ:
            return 1
        return os.cpu_count() or 1
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"KUTQA_JOBS={text!r} is not a whole number") from None
    if count < 1:
        raise ValueError(f"KUTQA_JOBS={text!r} is less than 1")
    return count


def timed(function, arguments):
    """function(**arguments) and the CPU seconds it took, its simulators included. A worker runs one step at a
    time, so the difference of its own counts is the step's."""
    started = cpu_seconds()
    result = function(**arguments)
    return result, cpu_seconds() - started


def check_steps(steps):
    names = [step.name for step in steps]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StepError(f"steps named twice: {', '.join(repeated)}")
    unknown = sorted({needed for step in steps for needed in step.needs.values() if needed not in names})
    if unknown:
        raise StepError(f"steps need steps that are not given: {', '.join(unknown)}")


def run_steps(steps, count=None):
    """Run every step as soon as the steps it needs have ended, at most count at once (jobs() by default), each in a
    worker process of its own with one simulator thread; {name: result}.

    A line goes to stderr as each step ends, with its CPU seconds. A step that fails stops the steps not yet
    started, and once those running have ended the run fails with that step's error."""
    steps = list(steps)
    check_steps(steps)
    count = jobs() if count is None else count
    results, pending = {}, list(steps)

    def ready():
        return [step for step in pending if all(name in results for name in step.needs.values())]

    def arguments(step):
        return {**step.arguments, **{keyword: results[name] for keyword, name in step.needs.items()}}

    if count == 1:
        while pending:
            chosen = ready()
            if not chosen:
                raise StepError(f"steps wait on each other: {', '.join(step.name for step in pending)}")
            step = chosen[0]
            pending.remove(step)
            try:
                result, spent = timed(step.function, arguments(step))
            except Exception as error:
                raise StepError(f"{step.name}: {type(error).__name__}: {error}") from error
            results[step.name] = result
            note(f"{step.name}: {spent:.0f} s of CPU")
        return results

    failure = None
    with ProcessPoolExecutor(max_workers=count, mp_context=multiprocessing.get_context("fork")) as pool:
        running = {}
        while pending or running:
            if failure is None:
                for step in ready():
                    pending.remove(step)
                    running[pool.submit(timed, step.function, arguments(step))] = step
            if not running:
                if failure is None:
                    raise StepError(f"steps wait on each other: {', '.join(step.name for step in pending)}")
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                step = running.pop(future)
                try:
                    result, spent = future.result()
                except Exception as error:
                    note(f"{step.name} failed: {type(error).__name__}: {error}")
                    failure = failure or (step, error)
                    continue
                results[step.name] = result
                note(f"{step.name}: {spent:.0f} s of CPU")
    if failure:
        step, error = failure
        raise StepError(f"{step.name}: {type(error).__name__}: {error}") from error
    return results


def characterisation_steps(folder, rates, extras, enable):
    """Every deck of the blocks at the corner as steps. Receive needs the transmit driver's equivalent source, so
    its decks wait for transmit's impedance, edge and trial crosstalk decks; every other deck can start at once."""
    supply = spice.supply()
    folder = Path(folder)
    return (clock.steps(folder / "clock", rates, supply, enable)
            + detector.steps(folder / "detector", rates, supply)
            + transmit.steps(folder / "transmit", extras)
            + receive.steps(folder / "receive", rates, extras, equivalent=transmit.EQUIVALENT_STEP))


def combine(results, rates, extras):
    """The characterisation dict of every block from the results of characterisation_steps."""
    supply = spice.supply()
    blocks = {}
    for found in (clock.combine(results, rates, supply), detector.combine(results, rates, supply),
                  transmit.combine(results, extras), receive.combine(results, rates, extras)):
        clash = set(found) & set(blocks)
        if clash:
            raise KeyError(f"characterisation keys given twice: {', '.join(sorted(clash))}")
        blocks.update(found)
    blocks.setdefault("receive.vref_v", spice.vref())
    return blocks


def characterise(folder, rates=(2, 1), extras=True, enable=True):
    """Every block at the corner, merged into one characterisation dict, every deck run side by side.

    With rates=(2,) only the 2 Gb/s figures are measured; without extras the checks that the model does not read
    (retimer margins, rx_deser hand-off, receive energy) are left out, and without enable the clock paths' enable
    and wake test."""
    results = run_steps(characterisation_steps(folder, rates, extras, enable))
    blocks = combine(results, rates, extras)
    (Path(folder) / "blocks.json").write_text(json.dumps(blocks, indent=1))
    return blocks


def build_logic(folder):
    from kutqa import cosim
    return cosim.build(folder)


def calibrated(blocks, rate, folder, case="nominal", built=None):
    """The logic closed on the model at one rate, which must end done and trained with every code kept over idle."""
    from kutqa import cosim
    result = cosim.calibrate(blocks, rate, folder, case=case, built=built)
    if case != "nominal":
        return result
    if not (result["done"] and result["trained"]) or result["fail"]:
        raise RuntimeError(f"the logic did not finish at {rate} Gb/s: done {result['done']}, trained "
                           f"{result['trained']}, fail {result['fail']} with cause {result['fail_cause']}")
    if result.get("codes_kept") != 1:
        raise RuntimeError(f"the codes at {rate} Gb/s were not all kept over idle and wake "
                           f"(codes_kept {result.get('codes_kept')!r})")
    return result


def codes_of(result):
    return {name: int(result[name]) for name in ("dcc0", "dcc90", "skew0", "skew90", "inv", "dqs0", "dqs90")}


def model_run(blocks, calibration, rate):
    """The model's long PRBS7 with the codes the logic found."""
    return model.prbs_run(blocks, codes_of(calibration), rate, MODEL_BITS, seed())


def logic_steps(blocks, folder, rates, low_duty):
    """The logic closed on the model at each rate, the low-duty case where asked, and the model's long PRBS7 with
    each rate's codes, as steps after one build of the logic."""
    folder = Path(folder)
    found = [Step("logic build", build_logic, {"folder": folder / "logic_build"})]
    for rate in rates:
        name = {2: "full", 1: "half"}[rate]
        found += [Step(f"logic {rate} Gb/s", calibrated, {"blocks": blocks, "rate": rate, "folder": folder / f"logic_{name}"},
                       {"built": "logic build"}),
                  Step(f"model {rate} Gb/s", model_run, {"blocks": blocks, "rate": rate}, {"calibration": f"logic {rate} Gb/s"})]
    if low_duty:
        found.append(Step("logic low duty", calibrated, {"blocks": blocks, "rate": 2, "folder": folder / "logic_low_duty",
                                                         "case": "low_duty"}, {"built": "logic build"}))
    return found


def mismatch_figures(blocks):
    """Figures that show each sample's own draw: path differences, offsets, apertures and strobe rise-fall."""
    figures = {"skew_path_difference_ps": blocks["clock.path_difference_ps"],
               "strobe_path_difference_ps": blocks["receive.strobe_path_difference_ps"],
               "detector_duty_offset_ps": blocks["detector.duty_offset_ps"],
               "detector_skew_offset_ps": blocks["detector.skew_offset_ps"]}
    for strobe in ("dqs0", "dqs90"):
        figures[f"{strobe}_rise_fall_ps"] = blocks[f"receive.{strobe}.rise_fall_ps"]
    for sampler in range(4):
        figures[f"sampler{sampler}_offset_mv"] = blocks[f"receive.sampler{sampler}.offset_mv"]
        for direction in ("rise", "fall"):
            figures[f"sampler{sampler}_aperture_{direction}_ps"] = blocks[f"receive.sampler{sampler}.aperture_{direction}_ps"]
    return figures


def blocks_bench(folder):
    """At a corner, every block at both rates, both loops and the low-duty case; in a mismatch sample, what the
    2 Gb/s model's long PRBS and the sample's own figures need."""
    sample = sample_number()
    rates = (2, 1) if sample is None else (2,)
    blocks = characterise(folder, rates, extras=sample is None, enable=sample is None)
    results = run_steps(logic_steps(blocks, folder, rates, low_duty=sample is None))
    full, long_full = results["logic 2 Gb/s"], results["model 2 Gb/s"]
    full_codes = codes_of(full)
    figures = {"model_bit_errors": long_full["bit_errors"], "model_bits_full_rate": long_full["bits"],
               "model_margin_ps": long_full["margin_ps"]}
    figures.update(mismatch_figures(blocks))
    figures["strobe_rise_fall_pct"] = blocks["receive.strobe_rise_fall_pct"]
    figures.update({f"code_{name}": value for name, value in full_codes.items() if name != "inv"})
    if sample is not None:
        return figures

    half, long_half, low = results["logic 1 Gb/s"], results["model 1 Gb/s"], results["logic low duty"]
    half_codes = codes_of(half)
    (folder / "codes.json").write_text(json.dumps({"full": full_codes, "half": half_codes}, indent=1))
    figures.update({
        "duty_range_ps": min(blocks["clock.duty_range_ps"], blocks["clock.half.duty_range_ps"]),
        "skew_range_ps": min(blocks["clock.skew_range_ps"], blocks["clock.half.skew_range_ps"]),
        "correction_word_clocks": max(full["correction_word_clocks"], half["correction_word_clocks"]),
        "wake_word_clocks": max(full["wake_word_clocks"], half["wake_word_clocks"]),
        "low_duty_flagged": int(bool(low["low_duty_flagged"])),
        "model_bits": min(long_full["bits"], long_half["bits"]),
        "half_rate_bit_errors": long_half["bit_errors"],
        "model_half_rate_margin_ps": long_half["margin_ps"],
        "duty_step_ps": blocks["clock.step_dcc_ps"],
        "duty_step_smallest_share": min(blocks["clock.step_dcc_smallest_share"],
                                        blocks["clock.half.step_dcc_smallest_share"]),
        "skew_step_ps": blocks["clock.step_skew_ps"],
        "detector_half_duty_offset_ps": blocks["detector.half.duty_offset_ps"],
        "detector_half_skew_offset_ps": blocks["detector.half.skew_offset_ps"],
        "retimer_setup_margin_ps": blocks["transmit.retimer_setup_margin_ps"],
        "retimer_hold_margin_ps": blocks["transmit.retimer_hold_margin_ps"],
    })
    figures.update({f"half_code_{name}": value for name, value in half_codes.items() if name != "inv"})
    return figures


def lane_bench(folder):
    """What the lane's codes need of the blocks at 2 Gb/s, the logic closed on that model, then the transistor lane
    with those codes and the model on the same bits."""
    blocks = characterise(folder, rates=(2,), extras=False, enable=False)
    built = build_logic(folder / "logic_build")
    codes = codes_of(calibrated(blocks, 2, folder / "logic_full", built=built))
    (folder / "codes.json").write_text(json.dumps({"full": codes}, indent=1))
    started = cpu_seconds()
    result, _ = lane.run(lane.Lane(lane.Codes(**codes)), folder / "lane", blocks)
    spent = cpu_seconds() - started
    note(f"lane transient in {spent:.0f} s of CPU")
    result["cpu_s_per_bit"] = spent / (lane.Stimulus().stop / lane.Stimulus().unit_interval)
    return result


def clock_bench(folder):
    """The clock paths and detector in transistors, each loop bracketed by the deck's own comparator."""
    from kutqa import clockbench
    return clockbench.bench(folder, sample_number())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutqa.bench")
    parser.add_argument("bench", choices=("blocks", "lane", "clock"))
    arguments = parser.parse_args(argv)
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        benches = {"blocks": blocks_bench, "lane": lane_bench, "clock": clock_bench}
        figures = benches[arguments.bench](folder)
        for name, value in figures.items():
            report(name, value)
        note(f"{arguments.bench} bench took {cpu_seconds():.0f} s of CPU at {spice.corner_name()}")
        return 0
    except Exception as error:
        note(f"{arguments.bench} bench failed at {spice.corner_name()}: {type(error).__name__}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
