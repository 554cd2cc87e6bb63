import argparse
import json
import os
import resource
import sys
from pathlib import Path

from kutqa import lane, measure, model, spice
from kutqa.characterise import clock, detector, receive, transmit

GROUPS = {"clock": clock, "detector": detector, "transmit": transmit, "receive": receive}
MODEL_BITS = 32767


def run_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return spice.ROOT / "build" / "run" / spice.corner_name()


def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def report(name, value):
    if isinstance(value, bool):
        value = int(value)
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    print(text.replace(" = ", " is "), file=sys.stderr, flush=True)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(folder):
    """Every block at the corner, merged into one characterisation dict."""
    blocks = {}
    for name, group in GROUPS.items():
        started = cpu_seconds()
        found = group.characterise(folder / name)
        clash = set(found) & set(blocks)
        if clash:
            raise KeyError(f"characterisation keys given twice: {', '.join(sorted(clash))}")
        blocks.update(found)
        note(f"{name} characterised in {cpu_seconds() - started:.0f} s of CPU")
    blocks.setdefault("receive.vref_v", spice.vref())
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
    return blocks


def close_loops(blocks, folder):
    """The logic closed on the model at both rates, and the low-duty case."""
    from kutqa import cosim
    full = cosim.calibrate(blocks, 2, folder / "logic_full")
    half = cosim.calibrate(blocks, 1, folder / "logic_half")
    low = cosim.calibrate(blocks, 2, folder / "logic_low_duty", case="low_duty")
    for name, result in (("2 Gb/s", full), ("1 Gb/s", half)):
        if not (result["done"] and result["trained"]) or result["fail"]:
            raise RuntimeError(f"the logic did not finish at {name}: done {result['done']}, trained {result['trained']}, "
                               f"fail {result['fail']} with cause {result['fail_cause']}")
    return full, half, low


def codes_of(result):
    return {name: int(result[name]) for name in ("dcc0", "dcc90", "skew0", "skew90", "inv", "dqs0", "dqs90")}


def blocks_bench(folder):
    blocks = characterise(folder)
    full, half, low = close_loops(blocks, folder)
    full_codes, half_codes = codes_of(full), codes_of(half)
    (folder / "codes.json").write_text(json.dumps({"full": full_codes, "half": half_codes}, indent=1))
    long_full = model.prbs_run(blocks, full_codes, 2, MODEL_BITS, seed())
    long_half = model.prbs_run(blocks, half_codes, 1, MODEL_BITS, seed())

    figures = {
        "duty_range_ps": min(blocks["clock.duty_range_ps"], blocks["clock.half.duty_range_ps"]),
        "skew_range_ps": min(blocks["clock.skew_range_ps"], blocks["clock.half.skew_range_ps"]),
        "correction_word_clocks": max(full["correction_word_clocks"], half["correction_word_clocks"]),
        "wake_word_clocks": max(full["wake_word_clocks"], half["wake_word_clocks"]),
        "low_duty_flagged": int(bool(low["low_duty_flagged"])),
        "model_bit_errors": long_full["bit_errors"],
        "model_bits": min(long_full["bits"], long_half["bits"]),
        "half_rate_bit_errors": long_half["bit_errors"],
        "model_margin_ps": long_full["margin_ps"],
        "model_half_rate_margin_ps": long_half["margin_ps"],
        "duty_step_ps": blocks["clock.step_dcc_ps"],
        "skew_step_ps": blocks["clock.step_skew_ps"],
        "detector_duty_offset_ps": blocks["detector.duty_offset_ps"],
        "detector_skew_offset_ps": blocks["detector.skew_offset_ps"],
        "detector_half_duty_offset_ps": blocks["detector.half.duty_offset_ps"],
        "detector_half_skew_offset_ps": blocks["detector.half.skew_offset_ps"],
        "sampler_offset_mv": blocks["receive.offset_mv"],
    }
    for name, value in (("dcc0", full_codes["dcc0"]), ("dcc90", full_codes["dcc90"]), ("skew0", full_codes["skew0"]),
                        ("skew90", full_codes["skew90"]), ("dqs0", full_codes["dqs0"]), ("dqs90", full_codes["dqs90"])):
        figures[f"code_{name}"] = value
    return blocks, full_codes, long_full, figures


def lane_bench(folder, blocks, codes):
    stimulus = lane.Stimulus(neighbour_ohms=blocks["transmit.xtalk_source_ohm"],
                             neighbour_edge=blocks["transmit.xtalk_source_ramp_ps"] * 1e-12)
    result, _ = lane.run(lane.Lane(lane.Codes(**codes), stimulus), folder / "lane")

    # the transistor lane has no noise or jitter, so the model runs without its own for this comparison
    quiet = {"launch_jitter_ps": 0.0, "strobe_jitter_ps": 0.0, "noise_mv": 0.0}
    margin_model = model.prbs_run(blocks, codes, 2, int(result["bits_compared"]), seed(), **quiet)["margin_ps"]
    result["model_margin_ps"] = margin_model
    result["margin_error_pct"] = measure.margin_error_pct(margin_model, result["margin_ps"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutqa.bench")
    parser.add_argument("bench", choices=("blocks", "lane"))
    arguments = parser.parse_args(argv)
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        blocks, codes, _, figures = blocks_bench(folder)
        if arguments.bench == "blocks":
            for name, value in figures.items():
                report(name, value)
            return 0
        for name, value in lane_bench(folder, blocks, codes).items():
            report(name, value)
        return 0
    except Exception as error:
        note(f"{arguments.bench} bench failed at {spice.corner_name()}: {type(error).__name__}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
