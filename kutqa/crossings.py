import json
import os
import subprocess
import sys
import traceback
from pathlib import Path

from kutqa import spice

# crossings of the specification's ranges that the locked corners leave out: process, supply, temperature and the
# passives' corner
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -20, "res": "high", "cap": "high"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low"},
    "sf": {"process": "sf", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
    "fs": {"process": "fs", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
    "ss_passives_low": {"process": "ss", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low"},
    "ff_passives_high": {"process": "ff", "vdd": 1.89, "temp": -20, "res": "high", "cap": "high"},
}

# the figures each block group's shortest bench gives, with the limit that applies where there is one
FIGURES = {
    "clock": [("clock.duty_range_ps", "duty range, smaller side (ps)", 100, None),
              ("clock.skew_range_ps", "skew range (ps)", 60, None),
              ("clock.step_dcc_ps", "corrector step (ps)", 7.4, None),
              ("clock.step_skew_ps", "skew line step (ps)", 2.05, None),
              ("clock.skew_line_rise_fall_ps", "skew line rise less fall (ps)", None, 1.0),
              ("clock.enable_runt_ps", "enable runt (ps)", None, None),
              ("detector.duty_offset_ps", "detector duty offset (ps)", None, None),
              ("detector.skew_offset_ps", "detector skew offset (ps)", None, None),
              ("detector.end_v_min", "integrator end, lowest (V)", 0.9, None),
              ("detector.end_v_max", "integrator end, highest (V)", None, 1.4)],
    "transmit": [("transmit.far_rise_ps", "far-end rise (ps)", None, None),
                 ("transmit.far_fall_ps", "far-end fall (ps)", None, None),
                 ("transmit.retimer_setup_margin_ps", "retimer setup margin (ps)", 0, None),
                 ("transmit.retimer_hold_margin_ps", "retimer hold margin (ps)", 0, None)],
    "receive": [("receive.dqs0.rise_fall_ps", "strobe rise less fall, dqs0 (ps)", None, None),
                ("receive.dqs0.strobe_reach_ps", "strobe reach (ps)", 1000, None),
                ("receive.sampler0.aperture_rise_ps", "sampler aperture, rising data (ps)", None, None),
                ("receive.sampler0.aperture_fall_ps", "sampler aperture, falling data (ps)", None, None)],
}


def environment(name):
    crossing = CROSSINGS[name]
    return {"KUTQA_CORNER": crossing["process"] if crossing["process"] in spice.PROCESS else "tt",
            "KUTQA_PROCESS": crossing["process"], "KUTQA_VDD": str(crossing["vdd"]),
            "KUTQA_TEMP": str(crossing["temp"]), "KUTQA_RES": crossing["res"], "KUTQA_CAP": crossing["cap"]}


def measure_group(group, folder):
    from kutqa.characterise import clock, receive, transmit
    if group == "clock":
        return clock.characterise_with_detector(folder, rates=(2,))
    if group == "transmit":
        return transmit.characterise(folder, rates=(2,), extras=True)
    found = transmit.characterise(Path(folder) / "drive", rates=(2,), extras=False)
    return receive.characterise(folder, rates=(2,), extras=True, drive=receive.driver_equivalent(found))


def one(name, output):
    """Every block group's bench at one crossing, each failure kept with its message."""
    # resolved, because the benches write include paths that ngspice reads from its own run folder
    folder = Path(output).with_suffix("").resolve()
    record = {"crossing": name, **CROSSINGS[name], "groups": {}}
    for group in FIGURES:
        try:
            found = measure_group(group, folder / group)
            record["groups"][group] = {key: found[key] for key, _, _, _ in FIGURES[group] if key in found}
            missing = [key for key, _, _, _ in FIGURES[group] if key not in found]
            if missing:
                record["groups"][group]["missing"] = missing
        except Exception as error:
            record["groups"][group] = {"fail": f"{type(error).__name__}: {error}"}
            traceback.print_exc()
    Path(output).write_text(json.dumps(record, indent=1))


def verdict(value, low, high):
    if low is not None and value < low:
        return "below"
    if high is not None and abs(value) > high:
        return "above"
    return ""


def table(records):
    """One reStructuredText list table: a row a figure, a column a crossing."""
    names = [record["crossing"] for record in records]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure"]
    lines += [f"     - {name}" for name in names]
    for group, figures in FIGURES.items():
        for key, label, low, high in figures:
            lines.append(f"   * - {label}")
            for record in records:
                found = record["groups"].get(group, {})
                if "fail" in found:
                    lines.append(f"     - FAIL: {found['fail'][:80]}")
                elif key not in found:
                    lines.append("     - not measured")
                else:
                    mark = verdict(found[key], low, high)
                    lines.append(f"     - {found[key]:.3g}{' (' + mark + ' limit)' if mark else ''}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] in CROSSINGS:
        os.environ.update(environment(argv[0]))
        one(argv[0], argv[1])
        return 0
    if argv and argv[0] == "record":
        records = [json.loads(Path(path).read_text()) for path in argv[1:]]
        print(table(records), end="")
        failed = any("fail" in group for record in records for group in record["groups"].values())
        return 1 if failed else 0
    print("usage: python3 -m kutqa.crossings NAME OUTPUT.json | record RECORD.json ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
