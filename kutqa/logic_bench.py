import argparse
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kutqa import cosim, plant
from kutqa.bench import cpu_seconds

# Cases that end within a few hundred word clocks share one simulation, because starting the simulator's Python
# costs more than such a case. reset_known opens that run, since it must see the outputs before the first reset.
SHORT = ("reset_known", "far_input", "duty_half_step", "low_duty", "stuck_detector", "drifting_detector",
         "check_walk", "comparator_shift_1g", "duty0_rail_low", "duty0_rail_high", "duty90_rail_low",
         "duty90_rail_high", "skew_rail_low", "skew_rail_high", "duty90_bracket", "skew_bracket_drawn",
         "skew_bracket_exchanged", "timeout_duty", "timeout_training", "training_1g_without_pitch")
LONG = ("training_1g_phases", "retraining", "start_at_finish", "round_trip_1g", "two_eyes", "correction_1g",
        "idle_wake", "counting_held", "correction_2g", "parked_dqs90", "status_per_set", "sharp_eyes",
        "training_1g_no_gap", "earliest_of_three_2g")
RUNS = ((LONG[0],), SHORT) + tuple((case,) for case in LONG[1:])
CASES = tuple(case for run in RUNS for case in run)


def run_cases(folder, cases, built):
    return cosim.run_cases(Path(folder) / cases[0], cases, plant.nominal_blocks(), built)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the logic's cocotb cases on the nominal plants")
    parser.add_argument("--folder", help="where the runs go (a new temporary folder if not given)")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1), help="cases run side by side")
    options = parser.parse_args(arguments)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="kutqa-logic-")).resolve()
    print(f"runs in {folder}")

    # one build for every case of this run
    built = cosim.build(folder / "build")

    # a case that fails is counted and listed; a run that leaves no result for a case stops the bench
    passed, figures = {}, {}
    with ProcessPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        runs = {cases: pool.submit(run_cases, folder, cases, built) for cases in RUNS}
        for cases, run in runs.items():
            results, written = run.result()
            if set(results) != set(cases):
                raise RuntimeError(f"the run of {', '.join(cases)} left results for {sorted(results)}")
            figures.update(written)
            for case in cases:
                passed[case] = results[case]
                print(f"case {case}: {'pass' if passed[case] else 'fail'}")
    if "reset_unknowns" not in figures:
        raise RuntimeError("the reset case wrote no count of unknown outputs")

    misses = [case for case, result in passed.items() if not result]
    for case in misses:
        print(f"listed miss: {case}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(passed)}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    print(f"logic bench took {cpu_seconds():.0f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"logic bench stopped: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
