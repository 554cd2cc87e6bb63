import argparse
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kutqa import cosim, plant

CASES = ("reset_known", "correction_2g", "correction_1g", "far_input", "low_duty", "stuck_detector",
         "drifting_detector", "comparator_shift_1g", "parked_dqs90", "two_eyes", "idle_wake")


def run_case(folder, case):
    return cosim.run_cases(Path(folder) / case, [case], plant.nominal_blocks())


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the logic's cocotb cases on the nominal plants")
    parser.add_argument("--folder", help="where the runs go (a new temporary folder if not given)")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1), help="cases run side by side")
    options = parser.parse_args(arguments)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="kutqa-logic-")).resolve()
    print(f"runs in {folder}")

    # a case that fails is counted; a run that leaves no result stops the bench
    passed, figures = {}, {}
    with ProcessPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        runs = {case: pool.submit(run_case, folder, case) for case in CASES}
        for case, run in runs.items():
            results, written = run.result()
            if set(results) != {case}:
                raise RuntimeError(f"case {case} left results for {sorted(results)}")
            passed[case] = results[case]
            figures.update(written)
            print(f"case {case}: {'pass' if passed[case] else 'fail'}")
    if "reset_unknowns" not in figures:
        raise RuntimeError("the reset case wrote no count of unknown outputs")

    print(f"failures = {sum(not result for result in passed.values())}")
    print(f"cases = {len(passed)}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"logic bench stopped: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
