import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PROCESS = {"tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
           "ss": ("ss", "high", "high", "high", "high", 1.71, 105),
           "ff": ("ff", "low", "low", "low", "low", 1.89, -20)}

INIT_LINES = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|failed!|^Too (few|many) parameters for subcircuit", re.I)


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", os.environ.get("KUTQA_CORNER", "tt"))


def supply():
    return float(os.environ.get("SIGNOFF_VDD", PROCESS[corner_name()][5]))


def vref():
    return float(os.environ.get("SIGNOFF_VREF", supply() / 2))


def development_header(corner, folder, sample=None):
    """Models for trial decks outside signoff, written in the same form as signoff's header.

    A sample number (1 or more, or KUTQA_SAMPLE in the environment) switches the kit's mismatch on and draws with
    that seed, as signoff does for a mismatch sample.
    """
    process, res, cap, rescap_r, rescap_c, vdd, temp = PROCESS[corner]
    if sample is None and os.environ.get("KUTQA_SAMPLE", "").strip():
        sample = int(os.environ["KUTQA_SAMPLE"])
    if sample is not None and not (isinstance(sample, int) and sample >= 1):
        raise ValueError(f"mismatch sample {sample!r} is not a whole number of 1 or more")
    combined = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    lines = [f"* {corner} development header", f".param MC_MM_SWITCH={1 if sample else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in
              (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global", "models_fet",
               "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {combined}/corners/{process}.spice", f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{rescap_r}__cap_{rescap_c}.spice",
              f".include {combined}/rescap/res_{rescap_r}__cap_{rescap_c}__lin.spice",
              f".option seed={sample or 1}", f".temp {temp}", f".param vdd={vdd}", f".param vref={vdd / 2}"]
    path = Path(folder) / f"header_{corner}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def header(folder):
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    return development_header(corner_name(), folder)


def netlist(folder):
    """The blocks' subcircuits: signoff's cells file, or every file under circuits/ for trial runs."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(file.read_text() + "\n" for file in sorted((ROOT / "circuits").glob("*.sp"))))
    return path


def environment(folder):
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        # resolved, because ngspice runs in the run folder and would miss a relative start-up folder silently
        init = Path(folder).resolve() / "spiceinit"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
        env["SPICE_USERINIT_DIR"] = str(init)
    env["OPENBLAS_NUM_THREADS"] = "1"
    return env


def parse(text):
    """{name: last value} of every 'name = number' line."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def deck_key(deck, folder, env):
    """A digest of all that decides a deck's results: its text with each included file's text in place of its
    path, the run folder's path and comment lines taken out, the start-up file and the simulator's build."""
    folder = Path(folder)
    text = deck
    for line in deck.split("\n"):
        if line.lower().startswith(".include "):
            included = Path(line.split(None, 1)[1].strip().strip('"'))
            if not included.is_absolute():
                included = folder / included
            text = text.replace(line, included.read_text() if included.is_file() else line)
    for place in {str(folder.resolve()), str(folder)}:
        text = text.replace(place, "FOLDER")
    # comment lines are left out, because signoff's cells file names the bench that asked for it in one
    text = "\n".join(line for line in text.split("\n") if not line.lstrip().startswith("*"))
    init = Path(env.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    text += "\n" + (init.read_text() if init.is_file() else "")
    simulator = shutil.which("ngspice", path=env.get("PATH"))
    if simulator:
        stamp = Path(simulator).resolve().stat()
        text += f"\n{simulator} {stamp.st_size} {stamp.st_mtime_ns}"
    return hashlib.sha256(text.encode()).hexdigest()


def files_of(folder):
    return {path.name: path.stat().st_mtime_ns for path in Path(folder).iterdir() if path.is_file()}


def run(deck, folder, name, expect=(), timeout=3600, share=True):
    """Run one deck in batch mode and return its printed values. Any error or missing value raises.

    With KUTQA_DECKS naming a folder, a deck already run there with the same key is not run again: its log and
    the files it wrote are copied into the run folder. The blocks and lane benches at one corner share their
    characterisation decks this way, each waiting on a lock while the other runs a deck. share=False runs a deck
    that no other bench repeats without keeping it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    store = os.environ.get("KUTQA_DECKS", "").strip()
    if not store or not share:
        return run_here(deck, folder, name, expect, timeout)
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck, folder, environment(folder))
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (kept / "done").is_file():
            before = files_of(folder)
            values = run_here(deck, folder, name, expect, timeout)
            written = [file for file, stamp in files_of(folder).items()
                       if before.get(file) != stamp and file not in (f"{name}.sp", f"{name}.log")]
            if kept.exists():
                shutil.rmtree(kept)
            (kept / "files").mkdir(parents=True)
            for file in written:
                shutil.copy2(folder / file, kept / "files" / file)
            shutil.copy2(folder / f"{name}.log", kept / "log")
            (kept / "done").write_text(name + "\n")
            return values
    (folder / f"{name}.sp").write_text(deck)
    for file in (kept / "files").iterdir():
        shutil.copy2(file, folder / file.name)
    shutil.copy2(kept / "log", folder / f"{name}.log")
    return checked(name, (kept / "log").read_text(errors="replace"), 0, folder / f"{name}.log", expect)


def run_here(deck, folder, name, expect, timeout):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder), stdout=output,
                                  stderr=subprocess.STDOUT, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice timed out after {timeout} s; see {log}") from None
    return checked(name, log.read_text(errors="replace"), done.returncode, log, expect)


def checked(name, text, returncode, log, expect):
    """The printed values of a finished run, which fails on a non-zero exit, an error line or a missing value."""
    bad = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {returncode}): {'; '.join(bad[:3])}; see {log}")
    values = parse(text)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: no value printed for {', '.join(missing)}; see {log}")
    return values


def deck(title, body, folder):
    """A deck with the corner's models and the blocks' subcircuits."""
    return f"{title}\n.include {header(folder)}\n.include {netlist(folder)}\n{body}\n.end\n"
