import hashlib
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "cocotb"
TOP = "kutqa_logic"
CASES_MODULE = "logic_cases"

# register map of kutqa_logic
CONTROL, TIMEOUT, TRAINING, PATTERN, STATUS, STATE, RESULT, CLOCKS = range(8)
ERRORS0, ERRORS_ALL, WINDOWS, DROPS = 0x08, 0x0C, 0x0D, 0x0E
SETS = {2: 0x10, 1: 0x14}
# window pitch of each strobe in half codes, kept with the 2 Gb/s set
PITCH = 0x18
START, FULL_RATE, IDLE, TRAIN_ENABLE, PRBS_ENABLE, CLEAR, TRAIN = (1 << bit for bit in range(7))

CAUSES = {0: "none", 1: "duty ck0 at code 0", 2: "duty ck0 at code 31", 3: "duty ck90 at code 0",
          4: "duty ck90 at code 31", 5: "skew at d = -31", 6: "skew at d = 31", 7: "duty ck0 bracket",
          8: "duty ck90 bracket", 9: "skew bracket, sides as drawn", 10: "skew bracket, sides exchanged",
          11: "time-out", 12: "no dqs0 window", 13: "no dqs90 window", 14: "no strobe pair in order",
          15: "no 2 Gb/s window pitch"}
SEQUENCER_STATES = ("halt", "startup", "phase", "duty0", "check0", "duty90", "check90", "skew_a", "check_a",
                    "skew_b", "check_b", "apply", "done", "fail")
TRAINING_STATES = ("halt", "sweep0", "sweep90", "pick", "verify", "done", "fail", "place")

CODE_NAMES = ("dcc0", "dcc90", "skew0", "skew90", "inv", "dqs0", "dqs90")
CALIBRATION_KEYS = CODE_NAMES + ("done", "fail", "fail_cause", "trained", "correction_word_clocks",
                                 "wake_word_clocks", "codes_kept")
CASE_NAMES = ("nominal", "low_duty")

# inputs of the calibration case, read by the cocotb test
ENVIRONMENT = {"blocks": "KUTQA_COSIM_BLOCKS", "rate": "KUTQA_COSIM_RATE", "case": "KUTQA_COSIM_CASE",
               "result": "KUTQA_COSIM_RESULT"}


# checks of received words

def binary(values, name):
    values = list(values)
    if any(isinstance(value, bool) or value not in (0, 1) for value in values):
        raise ValueError(f"{name} holds a value that is not 0 or 1")
    return [int(value) for value in values]


def prbs7_flags(bits):
    """Error flag of every bit from the eighth on: 1 where a bit differs from the XOR of the bits six and seven before
    it, or ends a run of seven zeros, which PRBS7 never holds."""
    bits = binary(bits, "bits")
    if len(bits) < 8:
        raise ValueError(f"{len(bits)} bits cannot be checked; PRBS7 needs eight or more")
    return [int(bool(bits[n] ^ bits[n - 6] ^ bits[n - 7]) or not any(bits[n - 6:n + 1])) for n in range(7, len(bits))]


def word_bits(words, width):
    words = list(words)
    if any(isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << width for word in words):
        raise ValueError(f"a word is not a {width}-bit number")
    return [(word >> place) & 1 for word in words for place in range(width)]


def clean_words(words, width=16):
    """Whether each word (bit 0 first on the line) passes the PRBS7 check; the first seven bits are not judged."""
    flags = [0] * 7 + prbs7_flags(word_bits(words, width))
    return [not any(flags[index * width:(index + 1) * width]) for index in range(len(flags) // width)]


def sampler_errors(words, sampler, width=16):
    """PRBS7 errors of one sampler's own bits (every fourth bit from bit `sampler` of each word)."""
    if sampler not in (0, 1, 2, 3):
        raise ValueError(f"sampler {sampler!r} is not 0 to 3")
    bits = word_bits(words, width)
    return sum(prbs7_flags(bits[sampler::4]))


def gap_centres(passing, minimum_width=3):
    """Centres, in codes, of the gaps of a strobe sweep of 64 codes as the trainer finds them: the failing codes
    between two passing sides, each a run of minimum_width codes or more or a run at a range end. A narrower run
    between failing codes counts with the gap."""
    passing = binary(passing, "the sweep")
    if len(passing) != 64:
        raise ValueError(f"a sweep holds 64 codes, not {len(passing)}")
    if isinstance(minimum_width, bool) or not isinstance(minimum_width, int) or minimum_width < 1:
        raise ValueError(f"minimum width {minimum_width!r} is not a whole number of codes")
    runs, start = [], None
    for code, passed in enumerate(passing + [0]):
        if passed and start is None:
            start = code
        elif not passed and start is not None:
            runs.append((start, code - 1))
            start = None
    sides = [(first, last) for first, last in runs if last - first + 1 >= minimum_width or first == 0 or last == 63]
    return [(before[1] + after[0]) / 2 for before, after in zip(sides, sides[1:])]


def sweep_text(passing):
    """A sweep as one character a code: . passing, x failing."""
    return "".join("." if passed else "x" for passed in binary(passing, "the sweep"))


def word_clocks(start, end):
    """Word clocks from the edge that took `start` to the edge that showed `end`."""
    for value, name in ((start, "start"), (end, "end")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{name} edge {value!r} is not a word-clock count")
    if end <= start:
        raise ValueError(f"end edge {end} does not follow start edge {start}")
    return end - start


def wake_word_clocks(exit_clock, clocks, clean, hold=16):
    """Word clocks from the idle exit to the first received word from which every word is error-free, judged over
    at least `hold` words after it."""
    clocks, clean = list(clocks), list(clean)
    if len(clocks) != len(clean):
        raise ValueError(f"{len(clocks)} word clocks for {len(clean)} words")
    if any(later <= earlier for earlier, later in zip(clocks, clocks[1:])):
        raise ValueError("word clocks do not increase")
    after = [index for index, clock in enumerate(clocks) if clock > exit_clock]
    if not after:
        raise ValueError("no word was received after the idle exit")
    wrong = [index for index in after if not clean[index]]
    first = wrong[-1] + 1 if wrong else after[0]
    if len(clocks) - first < hold:
        raise ValueError(f"only {len(clocks) - first} error-free words after the idle exit, {hold} are needed")
    return word_clocks(exit_clock, clocks[first])


# simulation

@contextmanager
def importable(*folders):
    """Folders on sys.path for the duration, because the runner hands sys.path to the simulator's Python."""
    added = [str(folder) for folder in folders if str(folder) not in sys.path]
    sys.path[:0] = added
    try:
        yield
    finally:
        for folder in added:
            sys.path.remove(folder)


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    package = RTL / "kutqa_pkg.sv"
    if package not in sources:
        raise FileNotFoundError(f"{package} is missing")
    return [package] + [source for source in sources if source != package]


def case_results(path):
    """Pass (True) or fail (False) of every case in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"the simulation left no results file {path}")
    results = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"{path} holds a case without a name")
        results[name] = case.find("failure") is None and case.find("error") is None
    return results


def source_digest():
    digest = hashlib.sha256()
    for source in rtl_sources():
        digest.update(source.name.encode() + b"\0" + source.read_bytes())
    return digest.hexdigest()


def build(folder):
    """Compile kutqa_logic in Icarus into `folder`; the folder, which every case of this run then simulates."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.vvp").unlink(missing_ok=True)
    log = folder / "build.log"
    try:
        get_runner("icarus").build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=folder, always=True,
                                   timescale=("1ns", "1ps"), log_file=log)
    except (SystemExit, RuntimeError) as stop:
        raise RuntimeError(f"the build stopped ({stop}); see {log}") from None
    if not (folder / "sim.vvp").is_file():
        raise RuntimeError(f"the build left no {folder / 'sim.vvp'}; see {log}")
    return folder


# builds made by this process, by digest of the RTL; they live in the run's own folders and are never looked up by
# another process
process_builds = {}


def process_build(folder):
    """This process's build of the RTL, compiled into `folder` on first use and reused while the RTL is unchanged."""
    digest = source_digest()
    built = process_builds.get(digest)
    if built is None or not (built / "sim.vvp").is_file():
        built = process_builds[digest] = build(folder)
    return built


def simulate(folder, cases, environment, built):
    """Run the named cocotb cases on the build in `built`; the results file's path."""
    from cocotb_tools.runner import get_runner

    folder, built = Path(folder).resolve(), Path(built).resolve()
    if not (built / "sim.vvp").is_file():
        raise RuntimeError(f"{built} holds no built simulation")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "simulation.log"
    with importable(BENCHES, ROOT):
        try:
            results = get_runner("icarus").test(test_module=CASES_MODULE, hdl_toplevel=TOP,
                                                hdl_toplevel_lang="verilog", build_dir=built, test_dir=folder,
                                                testcase=list(cases), seed=1, extra_env=dict(environment),
                                                results_xml=str(folder / "results.xml"), log_file=log)
        except (SystemExit, RuntimeError) as stop:
            raise RuntimeError(f"the simulation stopped ({stop}); see {log}") from None
    return Path(results)


def plain(value):
    """JSON form of the numpy arrays and numbers that a characterisation dict may hold."""
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} cannot be written to the blocks file")


def calibrate(blocks: dict, rate: int, folder, case="nominal", built=None) -> dict:
    """Run the logic closed on ClockPlant and LinkPlant built from `blocks` at `rate` Gb/s; the codes found and the
    run's figures. The RTL is compiled once per process, into the first calibration's folder, unless `built` names
    a build of this run."""
    if not isinstance(blocks, dict):
        raise ValueError("blocks must be a characterisation dict")
    if isinstance(rate, bool) or rate not in (1, 2):
        raise ValueError(f"rate {rate!r} is not 1 or 2 (Gb/s)")
    if case not in CASE_NAMES:
        raise ValueError(f"case {case!r} is not one of {CASE_NAMES}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_file, result_file = folder / "blocks.json", folder / "calibration.json"
    blocks_file.write_text(json.dumps(blocks, default=plain))
    result_file.unlink(missing_ok=True)

    environment = {ENVIRONMENT["blocks"]: str(blocks_file), ENVIRONMENT["rate"]: str(rate),
                   ENVIRONMENT["case"]: case, ENVIRONMENT["result"]: str(result_file)}
    built = process_build(folder / "build") if built is None else built
    results = case_results(simulate(folder, ["calibration"], environment, built))
    if results != {"calibration": True}:
        raise RuntimeError(f"the calibration case did not pass: {results}; see {folder / 'simulation.log'}")
    if not result_file.is_file():
        raise RuntimeError(f"the calibration case wrote no {result_file}")
    found = json.loads(result_file.read_text())

    # the low-duty run must end in a failure, so only its flags are needed
    needed = ("done", "fail", "fail_cause", "trained", "low_duty_flagged") if case == "low_duty" else CALIBRATION_KEYS
    missing = [key for key in needed if found.get(key) is None]
    if missing:
        cause = CAUSES.get(found.get("fail_cause"), found.get("fail_cause"))
        raise RuntimeError(f"the calibration left {', '.join(missing)} without a value (done {found.get('done')}, "
                           f"trained {found.get('trained')}, fail {found.get('fail')}: {cause})")
    return found


def run_cases(folder, cases, blocks, built):
    """Run cocotb cases on `blocks` with the build in `built`; (pass of each case, figures the cases wrote)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_file, figures_file = folder / "blocks.json", folder / "figures.json"
    blocks_file.write_text(json.dumps(blocks, default=plain))
    figures_file.unlink(missing_ok=True)
    environment = {ENVIRONMENT["blocks"]: str(blocks_file), ENVIRONMENT["result"]: str(figures_file)}
    results = case_results(simulate(folder, cases, environment, built))
    figures = json.loads(figures_file.read_text()) if figures_file.is_file() else {}
    return results, figures


def environment_value(name):
    value = os.environ.get(ENVIRONMENT[name])
    if not value:
        raise RuntimeError(f"{ENVIRONMENT[name]} is not set")
    return value
