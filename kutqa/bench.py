import argparse
import json
import os
import resource
import sys
from pathlib import Path

from kutqa import lane, model, spice
from kutqa.characterise import clock, receive, transmit

# the clock paths and the detector share one deck a rate, so that a mismatch sample draws them together
GROUPS = {"clock and detector": clock.characterise_with_detector, "transmit": transmit.characterise,
          "receive": receive.characterise}
MODEL_BITS = 32767


def run_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return spice.ROOT / "build" / "run" / spice.corner_name()


def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def sample_number():
    """The mismatch sample that signoff runs (its seed), or None at a corner."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(text) if text else None


def report(name, value):
    if isinstance(value, bool):
        value = int(value)
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    print(text.replace(" = ", " is "), file=sys.stderr, flush=True)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(folder, rates=(2, 1), extras=True):
    """Every block at the corner, merged into one characterisation dict.

    With rates=(2,) only the 2 Gb/s figures are measured, and without extras the checks that the model does not read
    (retimer margins, rx_deser hand-off, receive energy) are left out.
    """
    blocks = {}
    for name, measure_group in GROUPS.items():
        started = cpu_seconds()
        options = {"rates": rates}
        if name in ("transmit", "receive"):
            options["extras"] = extras
        if name == "receive":
            options["drive"] = receive.driver_equivalent(blocks)
        found = measure_group(folder / name.split()[0], **options)
        clash = set(found) & set(blocks)
        if clash:
            raise KeyError(f"characterisation keys given twice: {', '.join(sorted(clash))}")
        blocks.update(found)
        note(f"{name} characterised in {cpu_seconds() - started:.0f} s of CPU")
    blocks.setdefault("receive.vref_v", spice.vref())
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
    return blocks


def calibrated(blocks, rate, folder, case="nominal"):
    """The logic closed on the model at one rate, which must end done and trained with every code kept over idle."""
    from kutqa import cosim
    result = cosim.calibrate(blocks, rate, folder, case=case)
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
    blocks = characterise(folder, rates, extras=sample is None)
    full = calibrated(blocks, 2, folder / "logic_full")
    full_codes = codes_of(full)
    long_full = model.prbs_run(blocks, full_codes, 2, MODEL_BITS, seed())
    figures = {"model_bit_errors": long_full["bit_errors"], "model_bits_full_rate": long_full["bits"],
               "model_margin_ps": long_full["margin_ps"]}
    figures.update(mismatch_figures(blocks))
    figures.update({f"code_{name}": value for name, value in full_codes.items() if name != "inv"})
    if sample is not None:
        return figures

    half = calibrated(blocks, 1, folder / "logic_half")
    low = calibrated(blocks, 2, folder / "logic_low_duty", case="low_duty")
    half_codes = codes_of(half)
    (folder / "codes.json").write_text(json.dumps({"full": full_codes, "half": half_codes}, indent=1))
    long_half = model.prbs_run(blocks, half_codes, 1, MODEL_BITS, seed())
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
    blocks = characterise(folder, rates=(2,), extras=False)
    codes = codes_of(calibrated(blocks, 2, folder / "logic_full"))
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
