import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PROCESS = {"tt": ("tt", "nom", "nom", 1.8, 27), "ss": ("ss", "high", "high", 1.71, 105),
           "ff": ("ff", "low", "low", 1.89, -20)}

INIT_LINES = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|failed!|^Too (few|many) parameters for subcircuit", re.I)


class SimulationError(RuntimeError):
    pass


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = {"low": "low", "nom": "typical", "high": "high"}
KIT_RESISTORS = "continuous/models_resistors.spice"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
BODY_LINE = "rbody t1 t2 resbody r = {rbody*"
FACTOR = "xhigh_temperature_factor"
BODY_MODEL = re.compile(r"^\s*\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^{}]*\}|\S+)\s+tc2\s*=\s*(\{[^{}]*\}|\S+)"
                        r"\s+tnom\s*=\s*(\S+)\s*$", re.I)
TEMP_LINE = re.compile(r"^\s*\.temp\b\s*(.*)$", re.I)


class HeaderError(ValueError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", os.environ.get("KUTQA_CORNER", "tt"))


def number_from(name, low=-math.inf, high=math.inf):
    """A number from the environment variable name, or None where it is unset or empty."""
    text = os.environ.get(name, "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name}={text!r} is not a number") from None
    if not (math.isfinite(value) and low <= value <= high):
        raise ValueError(f"{name}={text!r} is outside {low} to {high}")
    return value


def choice_from(name, allowed):
    text = os.environ.get(name, "").strip()
    if text and text not in allowed:
        raise ValueError(f"{name}={text!r} is none of {', '.join(allowed)}")
    return text or None


def supply():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    vdd = number_from("KUTQA_VDD", 0.5, 2.5)
    return PROCESS[corner_name()][3] if vdd is None else vdd


def vref():
    return float(os.environ.get("SIGNOFF_VREF", supply() / 2))


def crossing(corner):
    """Process, resistor and capacitor corners, supply and temperature of the development header: the corner's,
    each overridden by KUTQA_PROCESS, KUTQA_RES, KUTQA_CAP, KUTQA_VDD or KUTQA_TEMP where set."""
    if corner not in PROCESS:
        raise ValueError(f"no corner {corner!r}")
    process, res, cap, vdd, temp = PROCESS[corner]
    found = {"process": choice_from("KUTQA_PROCESS", PROCESSES) or process,
             "res": choice_from("KUTQA_RES", tuple(LEVELS)) or res,
             "cap": choice_from("KUTQA_CAP", tuple(LEVELS)) or cap}
    vdd_set, temp_set = number_from("KUTQA_VDD", 0.5, 2.5), number_from("KUTQA_TEMP", -60, 200)
    found["vdd"] = vdd if vdd_set is None else vdd_set
    found["temp"] = temp if temp_set is None else temp_set
    # the kit pairs a nominal resistor corner only with a nominal capacitor corner
    if (found["res"] == "nom") != (found["cap"] == "nom"):
        raise ValueError(f"the kit has no models for resistors {found['res']} with capacitors {found['cap']}")
    return found


def development_header(corner, folder, sample=None):
    """Models for trial decks outside signoff, written in the same form as signoff's header.

    A sample number (1 or more, or KUTQA_SAMPLE in the environment) switches the kit's mismatch on and draws with
    that seed, as signoff does for a mismatch sample. The corner's values can be crossed through the environment
    (see crossing).
    """
    chosen = crossing(corner)
    process, res, cap, vdd, temp = (chosen[key] for key in ("process", "res", "cap", "vdd", "temp"))
    rescap = f"res_{LEVELS[res]}__cap_{LEVELS[cap]}"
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
              f".include {combined}/rescap/{rescap}.spice", f".include {combined}/rescap/{rescap}__lin.spice",
              f".option seed={sample or 1}", f".temp {temp:g}", f".param vdd={vdd:g}", f".param vref={vdd / 2:g}"]
    path = Path(folder) / f"header_{corner}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def header_temperature(text):
    """The temperature of a header's single .temp line."""
    found = [match[1].strip() for match in map(TEMP_LINE.match, text.split("\n")) if match]
    if len(found) != 1:
        raise HeaderError(f"the header holds {len(found)} .temp lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise HeaderError(f"the header's temperature {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise HeaderError(f"the header's temperature {found[0]!r} is not a number")
    return value


def resistor_models(text):
    """The kit's resistor models with the xhigh_po body scaled by the temperature factor, and the factor's
    coefficients (tc1, tc2, tnom) as the kit's own expressions."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{XHIGH_PO}\s", line, re.I)]
    if len(starts) != 1:
        raise HeaderError(f"the resistor models hold {len(starts)} {XHIGH_PO} subcircuits, not one")
    ends = [i for i, line in enumerate(lines) if i > starts[0] and re.match(r"\s*\.ends\b", line, re.I)]
    if not ends:
        raise HeaderError(f"the {XHIGH_PO} subcircuit has no .ends")
    inside = range(starts[0], ends[0])
    bodies = [i for i in inside if lines[i].strip().startswith(BODY_LINE)]
    if len(bodies) != 1 or sum(line.count(BODY_LINE) for line in lines) != 1:
        raise HeaderError(f"the {XHIGH_PO} subcircuit holds {len(bodies)} lines starting {BODY_LINE!r}, not one")
    models = [BODY_MODEL.match(lines[i]) for i in inside]
    models = [match for match in models if match]
    if len(models) != 1:
        raise HeaderError(f"the {XHIGH_PO} subcircuit holds {len(models)} .model resbody lines with tc1, tc2 and "
                          "tnom, not one")
    tc1, tc2, tnom = (value.strip("{}") for value in models[0].groups())
    lines[bodies[0]] = lines[bodies[0]].replace(BODY_LINE, BODY_LINE + FACTOR + "*")
    return "\n".join(lines), (tc1, tc2, tnom)


def derived_header(source, folder):
    """A copy of the header source in folder with the kit's resistor models written in place of their include,
    the xhigh_po body scaled by the kit's temperature coefficients at the header's temperature, which ngspice
    leaves out because that body is a behavioural resistor.

    The text depends only on the source header and the kit, so every bench at one corner writes the same."""
    source = Path(source)
    text = source.read_text()
    lines = text.rstrip("\n").split("\n")
    places = [i for i, line in enumerate(lines) if line.lower().startswith(".include ")
              and line.split(None, 1)[1].strip().strip("\"'").endswith(KIT_RESISTORS)]
    if len(places) != 1:
        raise HeaderError(f"{source} includes {KIT_RESISTORS} {len(places)} times, not once")
    kit = Path(lines[places[0]].split(None, 1)[1].strip().strip("\"'"))
    if not kit.is_absolute():
        kit = source.parent / kit
    if not kit.is_file():
        raise HeaderError(f"{source} includes {kit}, which is not a file")
    models, (tc1, tc2, tnom) = resistor_models(kit.read_text())
    rise = f"({header_temperature(text):g}-({tnom}))"
    lines[places[0]] = models
    lines.append(f".param {FACTOR}={{1+({tc1})*{rise}+({tc2})*{rise}*{rise}}}")
    path = Path(folder) / f"{source.stem}_derived.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f"{path.name}.{os.getpid()}")
    part.write_text("\n".join(lines) + "\n")
    part.replace(path)
    return path


def header(folder):
    """The corner's header (signoff's, or the development header) with the xhigh_po temperature factor applied."""
    folder = Path(folder).resolve()
    if "SIGNOFF_HEADER" in os.environ:
        source = Path(os.environ["SIGNOFF_HEADER"])
    else:
        source = development_header(corner_name(), folder)
    return derived_header(source, folder)


def netlist(folder):
    """The blocks' subcircuits: signoff's cells file, or every file under circuits/ for trial runs."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    # resolved, because ngspice runs in the run folder and would miss a path relative to the caller's
    path = Path(folder).resolve() / "cells.spice"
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


def run(deck, folder, name, expect=(), timeout=3600):
    """Run one deck in batch mode in its run folder and return its printed values. Any error or missing value
    raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return run_here(deck, folder, name, expect, timeout)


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
