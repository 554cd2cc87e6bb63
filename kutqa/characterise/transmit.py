"""Transmit side at the corner: driver edges into the channel, launch delay, crosstalk, retimer margins, impedance and energy."""
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from kutqa import measure, spice
from kutqa.measure import MeasurementError

PERIOD = 2e-9
UNIT_INTERVAL = PERIOD / 4
PHASES = ("ck0", "ck90", "ck180", "ck270")

# edge tables for the model: far-pad samples from the launching phase's rising edge
SAMPLE_STEP = 5e-12
SAMPLE_COUNT = 601
SAMPLE_START = 0.0

# bench sources: phases and clk250 with real edges through a resistance, data with slower edges
SOURCE_OHMS = 100
CLOCK_EDGE = 40e-12
DATA_OHMS = 1000
DATA_EDGE = 100e-12

# edges bench: rising step, falling step, then the strobe pattern 1100 (activity 0.5) for the energy
FIRST_EDGE = 1e-9
RISE_LAUNCH = FIRST_EDGE + 2 * PERIOD
FALL_LAUNCH = RISE_LAUNCH + 2 * PERIOD
ENERGY_LAUNCH = FALL_LAUNCH + 2 * PERIOD
ENERGY_FROM = ENERGY_LAUNCH + PERIOD
ENERGY_PERIODS = 3
EDGES_STOP = ENERGY_FROM + ENERGY_PERIODS * PERIOD + 0.2e-9

# crosstalk bench: neighbour a rises, then c, then a falls, then c
CROSSTALK_FIRST = 2e-9
CROSSTALK_SPACING = 4e-9

# retimer bench: clk250 leads the ck0 edge that follows it by the insertion delay
RETIMER_FIRST = 2e-9
WORD = 2 * PERIOD
RETIMER_WORDS = 4
RETIMER_STOP = RETIMER_FIRST + (RETIMER_WORDS + 0.5) * WORD + 0.5e-9
MARGINS_FROM = RETIMER_FIRST + WORD

# The shortest insertion delay leaves the clk250-timed captures the least setup and the longest the least hold.
INSERTION_SETUP = 0.3e-9
INSERTION_HOLD = 1.5e-9

# capture boundary search on the retimer's latch and flip-flop
BOUNDARY_SPAN = 300e-12
BOUNDARY_STEPS = 11
BOUNDARY_CLOSE = 1.24e-9

KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
GEARBOX_CELL = "sky130_fd_sc_hd__dfxtp_1"


# waveform tables

def read_table(path, names, scale="time"):
    """Columns of a wrdata file written with a single scale and vector names, keyed by name, after the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasurementError(f"{path} does not start with a header line naming {scale}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} has no column for {', '.join(missing)}")
    return data[:, 0], {name: columns[name.lower()] for name in names}


# waveform figures

def trace(times, wave):
    """Times and values as arrays, checked: equal lengths of two or more, finite, time never running backwards."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or times.size < 2:
        raise MeasurementError("a waveform needs equal one-dimensional time and value arrays of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(wave))):
        raise MeasurementError("the waveform holds a value that is not a number")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("the time axis runs backwards")
    return times, wave


def samples(times, wave, start, step=SAMPLE_STEP, count=SAMPLE_COUNT):
    """The wave at start, start + step, ... by linear interpolation; the whole span must lie inside the waveform."""
    times, wave = trace(times, wave)
    if not (step > 0 and count > 0):
        raise MeasurementError("the sample step and count must be positive")
    instants = start + step * np.arange(count)
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise MeasurementError(f"samples from {instants[0] * 1e9:.4f} to {instants[-1] * 1e9:.4f} ns lie outside the "
                               f"waveform's {times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns")
    return np.interp(instants, times, wave)


def first_crossing(times, wave, level, direction, after, before=None):
    """The first crossing of level in the given direction after a time, and before another if given."""
    found = measure.crossings(times, wave, level, direction)
    found = found[found > after]
    if before is not None:
        found = found[found < before]
    if found.size == 0:
        raise MeasurementError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} V after "
                               f"{after * 1e9:.4f} ns")
    return float(found[0])


def transition_time(times, wave, low, high, after):
    """10 to 90 % time of the first full transition after a time, rising when the wave starts below the middle."""
    times, wave = trace(times, wave)
    if not high > low:
        raise MeasurementError("the high level must lie above the low level")
    start = np.interp(after, times, wave)
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    if start < (low + high) / 2:
        return first_crossing(times, wave, ninety, +1, after) - first_crossing(times, wave, ten, +1, after)
    return first_crossing(times, wave, ten, -1, after) - first_crossing(times, wave, ninety, -1, after)


def charge(times, current, start, stop):
    """Integral of a current from start to stop, with the ends interpolated."""
    times, current = trace(times, current)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"the span {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside the waveform")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    values = np.interp(grid, times, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def energy_pj_per_bit(supply_charge, vdd, bits):
    """Energy per bit in pJ from the charge a supply delivered over a number of bits."""
    if not (vdd > 0 and bits > 0):
        raise MeasurementError("the supply and the bit count must be positive")
    if not np.isfinite(supply_charge) or supply_charge < 0:
        raise MeasurementError(f"the supply delivered {supply_charge:.4g} C, not a positive charge")
    return supply_charge * vdd / bits * 1e12


def pin_capacitance(times, source_current, pin, vdd, after, window=450e-12):
    """Mean charge drawn from a clock source over each rising edge of its pin after a time, over vdd, in fF.

    ngspice gives a source's current into its positive terminal, so the charge into the pin is the negative integral.
    """
    edges = measure.crossings(times, pin, vdd / 2, +1)
    edges = edges[(edges > after) & (edges + window < times[-1])]
    if edges.size == 0:
        raise MeasurementError("no rising edge of the pin to measure its charge")
    drawn = [-charge(times, source_current, edge - 50e-12, edge + window) for edge in edges]
    return float(np.mean(drawn)) / vdd * 1e15


def interval_margins(opens, closes, changes, rising, setup_need=(0.0, 0.0), hold_need=(0.0, 0.0)):
    """Smallest setup and hold margins of data that must stay still from each open time to its close time.

    changes are the data's crossing times and rising whether each is a rising crossing; the needs are indexed by that
    direction (falling, rising). The setup margin of an interval is its open time less the last change at or before its
    close, less the setup need of that change; the hold margin is the first change after the open time less the close,
    less the hold need of that change. A change inside the interval makes both negative. A capture edge is an interval
    whose open and close times are equal. An interval with no change before (after) it adds no setup (hold) margin, and
    a set of intervals with none of either raises.
    """
    opens = np.asarray(opens, dtype=float)
    closes = np.asarray(closes, dtype=float)
    changes = np.asarray(changes, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    if opens.shape != closes.shape or opens.ndim != 1 or opens.size == 0:
        raise MeasurementError("open and close times need equal non-empty lists")
    if changes.shape != rising.shape or changes.ndim != 1:
        raise MeasurementError("change times and directions need equal lists")
    if np.any(closes < opens):
        raise MeasurementError("an interval closes before it opens")
    if not (np.all(np.isfinite(opens)) and np.all(np.isfinite(closes)) and np.all(np.isfinite(changes))):
        raise MeasurementError("a time is not a number")
    order = np.argsort(changes)
    changes, rising = changes[order], rising[order]
    setups, holds = [], []
    for start, stop in zip(opens, closes):
        before = np.nonzero(changes <= stop)[0]
        if before.size:
            last = before[-1]
            setups.append(start - changes[last] - setup_need[int(rising[last])])
        after = np.nonzero(changes > start)[0]
        if after.size:
            first = after[0]
            holds.append(changes[first] - stop - hold_need[int(rising[first])])
    if not setups or not holds:
        raise MeasurementError("the data never change before or never after the intervals")
    return float(min(setups)), float(min(holds))


def data_changes(times, wave, level):
    """Crossing times of the data and whether each rises."""
    up = measure.crossings(times, wave, level, +1)
    down = measure.crossings(times, wave, level, -1)
    return np.concatenate([up, down]), np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])


# deck pieces

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def phase_cards(first, prefix=""):
    """The four phases, ck0 rising through vdd/2 at first, each from its source through the source resistance."""
    ramp = CLOCK_EDGE / 0.8
    cards = []
    for index, phase in enumerate(PHASES):
        delay = first + index * UNIT_INTERVAL - ramp / 2
        node = prefix + phase
        cards.append(f"v{node} s{node} 0 pulse(0 {{vdd}} {delay:.6e} {ramp:.6e} {ramp:.6e} {PERIOD / 2 - ramp:.6e} "
                     f"{PERIOD:.6e})")
        cards.append(f"r{node} s{node} {node} {SOURCE_OHMS}")
    return cards


def level_points(changes, vdd, initial=0, edge=DATA_EDGE):
    """Points of a logic source: changes are (start time, new bit) in time order."""
    level = vdd * initial
    points = [(0.0, level)]
    for time, bit in changes:
        if time <= points[-1][0]:
            raise MeasurementError("logic changes must follow one another in time")
        points += [(time, level), (time + edge, vdd * bit)]
        level = vdd * bit
    return points


def data_cards(name, changes, vdd, initial=0):
    return [f"v{name} s{name} 0 {pwl(level_points(changes, vdd, initial))}", f"r{name} s{name} {name} {DATA_OHMS}"]


def channel_file(channel=None):
    path = Path(channel) if channel else spice.ROOT / "channel" / "interposer.sp"
    if not path.is_file():
        raise MeasurementError(f"no channel model at {path}")
    return path


def kit_cell(name, folder):
    """One cell of the kit's standard-cell netlist, written to the folder so that the bench parses only that cell."""
    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not library.is_file():
        raise MeasurementError(f"no standard-cell netlist at {library}")
    text = library.read_text()
    start = text.find(f".subckt {name} ")
    stop = text.find(".ends", start)
    if start < 0 or stop < 0:
        raise MeasurementError(f"the standard-cell netlist has no {name}")
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[start:stop] + ".ends\n")
    return path


def line_cards(channel_near, far, neighbours):
    """The coupled channel with pads at both ends; the data line is b."""
    near_a, near_c = neighbours
    return [f"xline {near_a} {channel_near} {near_c} far_a {far} far_c 0 interposer3",
            f"xpad_near {channel_near} 0 interposer_pad", f"xpad_near_a {near_a} 0 interposer_pad",
            f"xpad_near_c {near_c} 0 interposer_pad", f"xpad_far {far} 0 interposer_pad",
            "xpad_far_a far_a 0 interposer_pad", "xpad_far_c far_c 0 interposer_pad"]


# impedance

def mid_resistance(volts, currents, vdd):
    """Half the supply over the current at a pad voltage of vdd/2."""
    volts, currents = trace(volts, currents)
    if not volts[0] <= vdd / 2 <= volts[-1]:
        raise MeasurementError("the sweep does not reach half the supply")
    current = float(np.interp(vdd / 2, volts, currents))
    if not current > 0:
        raise MeasurementError(f"the driver gives {current:.4g} A at half the supply, not a positive current")
    return vdd / 2 / current


def edge_resistance(volts, currents, vdd):
    """The resistor that charges a capacitor from 10 to 90 % of vdd in the same time as the driver's dc current.

    currents are the driver's current at each pad voltage, positive toward the rail it drives. The time is C times the
    integral of dV / I over the middle 80 % of the swing, and a resistor to either rail takes ln(9) R C.
    """
    volts, currents = trace(volts, currents)
    inside = (volts >= 0.1 * vdd) & (volts <= 0.9 * vdd)
    if volts[0] > 0.1 * vdd or volts[-1] < 0.9 * vdd or np.count_nonzero(inside) < 3:
        raise MeasurementError("the sweep does not cover 10 to 90 % of the supply")
    grid = np.linspace(0.1 * vdd, 0.9 * vdd, 161)
    current = np.interp(grid, volts, currents)
    if np.any(current <= 0):
        raise MeasurementError("the driver's current is not positive over the swing")
    inverse = 1 / current
    return float(np.sum(np.diff(grid) * (inverse[1:] + inverse[:-1]) / 2) / np.log(9))


def impedance(folder):
    """The driver's pull-up and pull-down resistance from a dc sweep of the pad: at mid-swing and edge-equivalent."""
    vdd = spice.supply()
    data = Path(folder) / "transmit_impedance.dat"
    data.unlink(missing_ok=True)
    body = f"""
vdd vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
xup low pad_up vdd 0 driver
xdown high pad_down vdd 0 driver
vpad pad 0 0
vsense_up pad_up pad 0
vsense_down pad pad_down 0
.control
dc vpad 0 {vdd:.6g} {vdd / 180:.6g}
set wr_singlescale
set wr_vecnames
wrdata {data.name} i(vsense_up) i(vsense_down)
let pulled = i(vsense_up)[0]
print pulled
.endc
"""
    spice.run(spice.deck("transmit impedance", body, folder), folder, "transmit_impedance", ["pulled"])
    volts, waves = read_table(data, ["i(vsense_up)", "i(vsense_down)"], scale="v-sweep")
    up, down = waves["i(vsense_up)"], waves["i(vsense_down)"]
    return {"up": mid_resistance(volts, up, vdd), "down": mid_resistance(volts, down, vdd),
            "edge_up": edge_resistance(volts, up, vdd), "edge_down": edge_resistance(volts, down, vdd)}


# driver edges, launch and energy

def edges_body(source_ohms, channel, data):
    vdd = spice.supply()
    changes = {index: [] for index in range(4)}
    for launch, pattern, previous in ((RISE_LAUNCH, (1, 1, 1, 1), (0, 0, 0, 0)),
                                      (FALL_LAUNCH, (0, 0, 0, 0), (1, 1, 1, 1)),
                                      (ENERGY_LAUNCH, (1, 1, 0, 0), (0, 0, 0, 0))):
        for index in range(4):
            if pattern[index] != previous[index]:
                changes[index].append((launch + index * UNIT_INTERVAL - PERIOD / 2, pattern[index]))
    cards = [f".include {channel}", "vdd_mux vdd_mux 0 {vdd}", "vdd_driver vdd_driver 0 {vdd}"]
    cards += phase_cards(FIRST_EDGE)
    for index in range(4):
        cards += data_cards(f"d{index}", changes[index], vdd)
    cards += ["xmux d0 d1 d2 d3 ck0 ck90 ck180 ck270 in vdd_mux 0 mux4", "xdriver in near vdd_driver 0 driver",
              f"rquiet_a near_a 0 {source_ohms:.6g}", f"rquiet_c near_c 0 {source_ohms:.6g}"]
    cards += line_cards("near", "far", ("near_a", "near_c"))
    cards += [f".tran 1p {EDGES_STOP:.6e} 0 5p", ".control", "run",
              f"meas tran driver_charge integ i(vdd_driver) from={ENERGY_FROM:.6e} "
              f"to={ENERGY_FROM + ENERGY_PERIODS * PERIOD:.6e}",
              f"meas tran mux_charge integ i(vdd_mux) from={ENERGY_FROM:.6e} to={ENERGY_FROM + ENERGY_PERIODS * PERIOD:.6e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} v(ck0) v(ck90) v(ck180) v(ck270) v(near) v(far) v(xdriver.gp) v(xdriver.gn) "
              "i(vck0) i(vck90) i(vck180) i(vck270)", ".endc"]
    return "\n".join(cards) + "\n"


def driver_edges(folder, source_ohms, channel):
    """Far-pad step responses, launch delays, pad edges, output-stage gate edges, energy and mux4 clock pin load."""
    vdd = spice.supply()
    data = Path(folder) / "transmit_edges.dat"
    data.unlink(missing_ok=True)
    deck = spice.deck("transmit edges", edges_body(source_ohms, channel_file(channel), data.name), folder)
    values = spice.run(deck, folder, "transmit_edges", ["driver_charge", "mux_charge"])
    names = ["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(near)", "v(far)", "v(xdriver.gp)", "v(xdriver.gn)",
             "i(vck0)", "i(vck90)", "i(vck180)", "i(vck270)"]
    times, waves = read_table(data, names)
    half = vdd / 2

    rise_edge = first_crossing(times, waves["v(ck0)"], half, +1, RISE_LAUNCH - UNIT_INTERVAL / 2)
    fall_edge = first_crossing(times, waves["v(ck0)"], half, +1, FALL_LAUNCH - UNIT_INTERVAL / 2)
    figures = {
        "rise": samples(times, waves["v(far)"], rise_edge + SAMPLE_START),
        "fall": samples(times, waves["v(far)"], fall_edge + SAMPLE_START),
        "launch_rise": first_crossing(times, waves["v(near)"], half, +1, rise_edge, rise_edge + PERIOD) - rise_edge,
        "launch_fall": first_crossing(times, waves["v(near)"], half, -1, fall_edge, fall_edge + PERIOD) - fall_edge,
        "near_rise": transition_time(times, waves["v(near)"], 0, vdd, rise_edge),
        "near_fall": transition_time(times, waves["v(near)"], 0, vdd, fall_edge),
        "far_rise": transition_time(times, waves["v(far)"], 0, vdd, rise_edge),
        "far_fall": transition_time(times, waves["v(far)"], 0, vdd, fall_edge),
        "gate_rise": transition_time(times, waves["v(xdriver.gp)"], 0, vdd, rise_edge),
        "gate_fall": transition_time(times, waves["v(xdriver.gn)"], 0, vdd, fall_edge),
        "driver_energy": energy_pj_per_bit(-values["driver_charge"], vdd, 4 * ENERGY_PERIODS),
        "mux_energy": energy_pj_per_bit(-values["mux_charge"], vdd, 4 * ENERGY_PERIODS),
        "clock_pin_ff": {phase: pin_capacitance(times, waves[f"i(v{phase})"], waves[f"v({phase})"], vdd, RISE_LAUNCH)
                         for phase in PHASES},
    }
    return figures


# crosstalk

def crosstalk_body(source_ohms, ramp, channel, data):
    vdd = spice.supply()
    events = [CROSSTALK_FIRST + index * CROSSTALK_SPACING for index in range(4)]
    neighbour_a = level_points([(events[0], 1), (events[2], 0)], vdd, edge=ramp)
    neighbour_c = level_points([(events[1], 1), (events[3], 0)], vdd, edge=ramp)
    cards = [f".include {channel}", "vdd vdd 0 {vdd}", "vlow low 0 0"]
    cards += phase_cards(FIRST_EDGE)
    cards += ["xmux low low low low ck0 ck90 ck180 ck270 in vdd 0 mux4", "xdriver in near vdd 0 driver",
              f"vneighbour_a source_a 0 {pwl(neighbour_a)}", f"rneighbour_a source_a near_a {source_ohms:.6g}",
              f"vneighbour_c source_c 0 {pwl(neighbour_c)}", f"rneighbour_c source_c near_c {source_ohms:.6g}"]
    cards += line_cards("near", "far", ("near_a", "near_c"))
    cards += [f".tran 1p {events[3] + CROSSTALK_SPACING:.6e} 0 5p", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} v(far) v(near_a) v(near_c)",
              f"meas tran quiet find v(far) at={CROSSTALK_FIRST - 0.1e-9:.6e}", ".endc"]
    return "\n".join(cards) + "\n", events


def crosstalk(folder, source_ohms, ramp, launch_rise, launch_fall, channel):
    """Far-pad disturbance of the data line, held low by its driver, from each neighbour's rising and falling edge.

    Each neighbour is a Thevenin source; its response is placed as if a driver had launched its edge, so that the
    neighbour's near-pad crossing falls the driver's launch delay of that direction after the launching phase edge.
    """
    vdd = spice.supply()
    data = Path(folder) / "transmit_crosstalk.dat"
    data.unlink(missing_ok=True)
    body, events = crosstalk_body(source_ohms, ramp, channel_file(channel), data.name)
    spice.run(spice.deck("transmit crosstalk", body, folder), folder, "transmit_crosstalk", ["quiet"])
    times, waves = read_table(data, ["v(far)", "v(near_a)", "v(near_c)"])
    half = vdd / 2
    found = {}
    for event, node, direction, key in ((events[0], "v(near_a)", +1, "rise_a"), (events[1], "v(near_c)", +1, "rise_c"),
                                        (events[2], "v(near_a)", -1, "fall_a"), (events[3], "v(near_c)", -1, "fall_c")):
        quiet = float(np.interp(event, times, waves["v(far)"]))
        launch = launch_rise if direction > 0 else launch_fall
        near = first_crossing(times, waves[node], half, direction, event, event + CROSSTALK_SPACING)
        found[key] = samples(times, waves["v(far)"], near - launch + SAMPLE_START) - quiet
        found["near_" + key] = transition_time(times, waves[node], 0, vdd, event)
        found["delay_" + key] = source_delay(near, event, ramp)
    return found


def source_delay(crossing, start, ramp):
    """Time from the middle of a Thevenin source's ramp, which starts at start and lasts ramp, to its pad crossing."""
    if not ramp > 0:
        raise MeasurementError("the source's ramp must last a positive time")
    if not crossing > start:
        raise MeasurementError("the pad crosses before its source starts to move")
    return crossing - (start + ramp / 2)


def matched_ramp(ramp, source_edge, driver_edge):
    """Thevenin ramp (0 to 100 %) that gives the driver's 10-90 % pad edge, from one trial with a known ramp.

    The pad edge is taken as the root sum of squares of the ramp's 10-90 % time and the edge a step would give.
    """
    if not (ramp > 0 and source_edge > 0 and driver_edge > 0):
        raise MeasurementError("the ramp and both edges must be positive")
    step_edge = source_edge ** 2 - (0.8 * ramp) ** 2
    if step_edge <= 0:
        raise MeasurementError("the trial edge is shorter than its own ramp")
    if driver_edge ** 2 <= step_edge:
        raise MeasurementError(f"the source resistance alone gives a {np.sqrt(step_edge) * 1e12:.0f} ps edge, slower than "
                               f"the driver's {driver_edge * 1e12:.0f} ps")
    return float(np.sqrt(driver_edge ** 2 - step_edge) / 0.8)


# retimer

def boundary_body(vdd):
    """Capture boundary search: four bisections at once, on the latch and the flip-flop, each data direction."""
    ramp = CLOCK_EDGE / 0.8
    close = BOUNDARY_CLOSE
    cases = (("latch_rise", 0, 1), ("latch_fall", 1, 0), ("flop_rise", 0, 1), ("flop_fall", 1, 0))
    cards = ["vdd vdd 0 {vdd}", f"vgate sgate 0 pulse(0 {{vdd}} {0.2e-9 - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
             f"{close - 0.2e-9 - ramp:.6e} 4e-9)", f"rgate sgate gate {SOURCE_OHMS}",
             "xbuffer gate g gb vdd 0 retimer_clkbuf",
             f"vclock sclock 0 pulse(0 {{vdd}} {close - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} 1e-9 4e-9)",
             f"rclock sclock clock {SOURCE_OHMS}"]
    for name, before, after in cases:
        cards += [f".param t_{name}=1e-9",
                  f"v{name} s{name} 0 pwl(0 {vdd * before:.6g} {{t_{name}}} {vdd * before:.6g} "
                  f"{{t_{name} + {DATA_EDGE:.6e}}} {vdd * after:.6g})",
                  f"r{name} s{name} d_{name} {DATA_OHMS}"]
        if name.startswith("latch"):
            cards.append(f"x{name} d_{name} g gb y_{name} vdd 0 retimer_latch")
        else:
            cards.append(f"x{name} d_{name} clock y_{name} vdd 0 retimer_flop")
        cards.append(f"c{name} y_{name} 0 5f")
    control = [".control"]
    for name, _, _ in cases:
        control += [f"let low_{name} = {-BOUNDARY_SPAN:.6e}", f"let high_{name} = {BOUNDARY_SPAN:.6e}"]
    control += ["let step = 0", f"while step < {BOUNDARY_STEPS}"]
    for name, _, _ in cases:
        control += [f"let middle_{name} = (low_{name} + high_{name}) / 2",
                    f"let start_{name} = {close - DATA_EDGE / 2:.6e} - middle_{name}",
                    f"alterparam t_{name} = $&start_{name}"]
    control += ["reset", "tran 2p 2.6e-9 0 10p"]
    for name, before, after in cases:
        # the latch inverts and the flip-flop does not
        captured = after if name.startswith("flop") else before
        test = "gt" if captured else "lt"
        control += [f"meas tran end_{name} find v(y_{name}) at=2.5e-9",
                    f"if end_{name} {test} {vdd / 2:.6g}", f"let high_{name} = middle_{name}", "else",
                    f"let low_{name} = middle_{name}", "end"]
    control += ["let step = step + 1", "end"]
    for name, _, _ in cases:
        control += [f"let start_{name} = {close - DATA_EDGE / 2:.6e} - high_{name}", f"alterparam t_{name} = $&start_{name}"]
    control += ["reset", "tran 2p 2.6e-9 0 10p"]
    for name, before, after in cases:
        data = "rise" if after else "fall"
        reference = "v(g) val={h} fall=1".format(h=f"{vdd / 2:.6g}") if name.startswith("latch") else \
            "v(clock) val={h} rise=1".format(h=f"{vdd / 2:.6g}")
        control.append(f"meas tran boundary_{name} trig v(d_{name}) val={vdd / 2:.6g} {data}=1 targ {reference}")
    control += [".endc"]
    return "\n".join(cards + control) + "\n"


def capture_boundaries(folder):
    """Data-to-clock offset at which the retimer's latch (to g falling) and flip-flop (to ck rising) stop capturing.

    A positive offset means the data must cross before the clock edge. The search is a bisection to about 0.3 ps.
    """
    vdd = spice.supply()
    names = ["latch_rise", "latch_fall", "flop_rise", "flop_fall"]
    values = spice.run(spice.deck("transmit capture boundaries", boundary_body(vdd), folder), folder,
                       "transmit_boundaries", [f"boundary_{name}" for name in names])
    found = {name: values[f"boundary_{name}"] for name in names}
    for name, value in found.items():
        if not abs(value) < BOUNDARY_SPAN:
            raise MeasurementError(f"the {name.replace('_', ' ')} boundary {value * 1e12:.1f} ps lies at the search's end")
    return found


def retimer_bits(word):
    """Bit k of the margin bench's word w: every bit changes every word, and the two nibbles differ."""
    return [(word + index + index // 4) % 2 for index in range(8)]


RETIMER_PROBES = (["v(clk250)"] + [f"v({phase})" for phase in PHASES] + [f"v(m{phase})" for phase in PHASES]
                  + [f"v(d{index})" for index in range(8)] + [f"v(q{index})" for index in range(4)]
                  + ["v(xretimer.s)", "v(xretimer.sb)", "v(xretimer.gh)", "v(xretimer.gu)", "v(xretimer.gs2)"]
                  + [f"v(xretimer.gq{index})" for index in range(4)] + [f"v(xretimer.h{index})" for index in range(8)]
                  + [f"v(xretimer.m{index})" for index in range(4)]
                  + [f"i(v{phase})" for phase in PHASES] + ["i(vclk250)"])


def retimer_body(insertion, channel, gearbox, data):
    vdd = spice.supply()
    ramp = CLOCK_EDGE / 0.8
    clk250 = (f"pulse(0 {{vdd}} {RETIMER_FIRST - insertion - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
              f"{WORD / 2 - ramp:.6e} {WORD:.6e})")
    cards = [f".include {channel}", f".include {gearbox}", "vdd_retimer vdd_retimer 0 {vdd}", "vdd vdd 0 {vdd}"]
    cards += phase_cards(RETIMER_FIRST) + phase_cards(RETIMER_FIRST, prefix="m")
    cards += [f"vclk250 sclk250 0 {clk250}", f"rclk250 sclk250 clk250 {SOURCE_OHMS}",
              f"vgearbox_clock sgearbox_clock 0 {clk250}", f"rgearbox_clock sgearbox_clock gearbox_clock {SOURCE_OHMS}"]
    for index in range(8):
        bits = [retimer_bits(word)[index] for word in range(RETIMER_WORDS)]
        changes = [(RETIMER_FIRST - insertion + word * WORD - WORD / 2, bits[word])
                   for word in range(1, RETIMER_WORDS) if bits[word] != bits[word - 1]]
        cards += data_cards(f"g{index}", changes, vdd, bits[0])
        cards += [f"xgearbox{index} gearbox_clock g{index} 0 0 vdd vdd d{index} {GEARBOX_CELL}",
                  f"cgearbox{index} d{index} 0 10f"]
    cards += ["xretimer d0 d1 d2 d3 d4 d5 d6 d7 clk250 ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd_retimer 0 retimer",
              "xmux q0 q1 q2 q3 mck0 mck90 mck180 mck270 in vdd 0 mux4", "xdriver in near vdd 0 driver",
              "xpad_near near 0 interposer_pad", "xline near far 0 interposer1", "xpad_far far 0 interposer_pad",
              f".tran 2p {RETIMER_STOP:.6e} 0 20p", ".control", "run",
              f"meas tran quiet find v(q0) at={MARGINS_FROM:.6e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(RETIMER_PROBES)}", ".endc"]
    return "\n".join(cards) + "\n"


def retimer_events(times, waves, vdd, boundaries, start):
    """Smallest setup and hold margins over every timing check of the retimer after start, in s.

    Latches are checked against g falling and the period-select flip-flop against ck0 rising, with the capture
    boundaries as needs. The gated clocks' enables must not move while their phase is high, and each mux4 input
    must not move from its window's opening to its closing.
    """
    half = vdd / 2

    def edges(node, direction):
        found = measure.crossings(times, waves[node], half, direction)
        return found[found > start]

    def changes(node):
        return data_changes(times, waves[node], half)

    latch = ((boundaries["latch_fall"], boundaries["latch_rise"]), (-boundaries["latch_fall"], -boundaries["latch_rise"]))
    flop = ((boundaries["flop_fall"], boundaries["flop_rise"]), (-boundaries["flop_fall"], -boundaries["flop_rise"]))
    checks = []
    clock = edges("v(ck0)", +1)
    checks.append(("select flip-flop", clock, clock, changes("v(clk250)"), flop))
    hold_close = edges("v(xretimer.gh)", -1)
    for index in range(8):
        checks.append((f"word latch {index}", hold_close, hold_close, changes(f"v(d{index})"), latch))
    upper_close = edges("v(xretimer.gu)", -1)
    for index in range(4):
        checks.append((f"upper latch {index}", upper_close, upper_close, changes(f"v(xretimer.h{index + 4})"), latch))
    select_close = edges("v(xretimer.gs2)", -1)
    checks.append(("select latch", select_close, select_close, changes("v(xretimer.s)"), latch))
    for index in range(4):
        close = edges(f"v(xretimer.gq{index})", -1)
        checks.append((f"output latch {index}", close, close, changes(f"v(xretimer.m{index})"), latch))
    for phase, enable in (("ck90", "v(xretimer.s)"), ("ck180", "v(xretimer.sb)")):
        rise = edges(f"v({phase})", +1)
        fall = measure.crossings(times, waves[f"v({phase})"], half, -1)
        fall = np.array([fall[fall > edge][0] for edge in rise if np.any(fall > edge)])
        checks.append((f"{phase} gate enable", rise[:fall.size], fall, changes(enable), ((0.0, 0.0), (0.0, 0.0))))
    for index in range(4):
        opens = edges(f"v(m{PHASES[index]})", +1)
        following = measure.crossings(times, waves[f"v(m{PHASES[(index + 1) % 4]})"], half, +1)
        closes = np.array([following[following > edge][0] for edge in opens if np.any(following > edge)])
        checks.append((f"mux4 window {index}", opens[:closes.size], closes, changes(f"v(q{index})"),
                       ((0.0, 0.0), (0.0, 0.0))))
    setup, hold = [], []
    for name, opens, closes, (moves, rising), (setup_need, hold_need) in checks:
        if opens.size == 0:
            raise MeasurementError(f"the retimer bench has no edge for the {name} check")
        worst_setup, worst_hold = interval_margins(opens, closes, moves, rising, setup_need, hold_need)
        setup.append((worst_setup, name))
        hold.append((worst_hold, name))
    return min(setup), min(hold)


def retimer_outputs_match(times, waves, vdd, first_window=RETIMER_FIRST + PERIOD):
    """Raise unless each q_k holds bit k of its word in the middle of every window k the bench fills."""
    for word in range(RETIMER_WORDS):
        bits = retimer_bits(word)
        for nibble in range(2):
            start = first_window + word * WORD + nibble * PERIOD
            for index in range(4):
                instant = start + (index + 0.5) * UNIT_INTERVAL
                got = measure.sample(times, waves[f"v(q{index})"], [instant], vdd / 2)[0]
                if got != bits[4 * nibble + index]:
                    raise MeasurementError(f"q{index} holds {got} in its window at {instant * 1e9:.3f} ns, "
                                           f"not bit {4 * nibble + index} ({bits[4 * nibble + index]}) of word {word}")


def retimer_run(folder, insertion, boundaries, channel):
    vdd = spice.supply()
    tag = f"{insertion * 1e12:.0f}"
    data = Path(folder) / f"transmit_retimer_{tag}.dat"
    data.unlink(missing_ok=True)
    gearbox = kit_cell(GEARBOX_CELL, folder)
    deck = spice.deck(f"transmit retimer, insertion {tag} ps", retimer_body(insertion, channel_file(channel), gearbox,
                                                                            data.name), folder)
    spice.run(deck, folder, f"transmit_retimer_{tag}", ["quiet"])
    times, waves = read_table(data, [probe.lower() for probe in RETIMER_PROBES])
    retimer_outputs_match(times, waves, vdd)
    setup, hold = retimer_events(times, waves, vdd, boundaries, MARGINS_FROM)
    pins = {phase: pin_capacitance(times, waves[f"i(v{phase})"], waves[f"v({phase})"], vdd, MARGINS_FROM)
            for phase in PHASES}
    pins["clk250"] = pin_capacitance(times, waves["i(vclk250)"], waves["v(clk250)"], vdd, MARGINS_FROM)
    return setup, hold, pins


# the group

EQUIVALENT_STEP = "transmit crosstalk trial"


def drive_trial(folder, resistance, edges, channel=None):
    """The Thevenin source that stands in for a driver: one trial crosstalk run with a guessed ramp, and the ramp
    that matches the driver's near-pad edge. Keyed as the characterisation keys the source, which the receive
    benches take as their pad driver."""
    source_ohms = (resistance["edge_up"] + resistance["edge_down"]) / 2
    guess = (edges["gate_rise"] + edges["gate_fall"]) / 2 / 0.8
    trial = crosstalk(folder, source_ohms, guess, edges["launch_rise"], edges["launch_fall"], channel)
    ramp = matched_ramp(guess, (trial["near_rise_a"] + trial["near_fall_a"]) / 2,
                        (edges["near_rise"] + edges["near_fall"]) / 2)
    return {"transmit.xtalk_source_ohm": source_ohms, "transmit.xtalk_source_ramp_ps": ramp * 1e12}


def final_crosstalk(folder, edges, trial, channel=None):
    """Crosstalk from neighbours driven by the matched Thevenin source."""
    return crosstalk(folder, trial["transmit.xtalk_source_ohm"], trial["transmit.xtalk_source_ramp_ps"] * 1e-12,
                     edges["launch_rise"], edges["launch_fall"], channel)


def edges_step(folder, resistance, channel=None):
    return driver_edges(folder, (resistance["edge_up"] + resistance["edge_down"]) / 2, channel)


def retimer_step(folder, insertion, boundaries, channel=None):
    return retimer_run(folder, insertion, boundaries, channel)


def steps(folder, extras=True, channel=None):
    """The transmit decks as steps: impedance, edges and a trial crosstalk run one after the other, since each sets
    the next one's source, then the crosstalk; with extras the capture boundaries and the retimer at each
    insertion delay. Steps that can run at once have folders of their own."""
    from kutqa.bench import Step
    folder = Path(folder)
    drive = folder / "drive"
    found = [Step("transmit impedance", impedance, {"folder": drive}),
             Step("transmit edges", edges_step, {"folder": drive, "channel": channel}, {"resistance": "transmit impedance"}),
             Step(EQUIVALENT_STEP, drive_trial, {"folder": drive, "channel": channel},
                  {"resistance": "transmit impedance", "edges": "transmit edges"}),
             Step("transmit crosstalk", final_crosstalk, {"folder": folder / "crosstalk", "channel": channel},
                  {"edges": "transmit edges", "trial": EQUIVALENT_STEP})]
    if extras:
        found += [Step("transmit capture boundaries", capture_boundaries, {"folder": folder / "boundaries"}),
                  Step("transmit retimer setup", retimer_step, {"folder": folder / "retimer_setup",
                                                                "insertion": INSERTION_SETUP, "channel": channel},
                       {"boundaries": "transmit capture boundaries"}),
                  Step("transmit retimer hold", retimer_step, {"folder": folder / "retimer_hold",
                                                               "insertion": INSERTION_HOLD, "channel": channel},
                       {"boundaries": "transmit capture boundaries"})]
    return found


def combine(results, extras=True):
    """transmit.* figures from the results of steps()."""
    resistance, edges = results["transmit impedance"], results["transmit edges"]
    trial, talk = results[EQUIVALENT_STEP], results["transmit crosstalk"]
    launch = (edges["launch_rise"] + edges["launch_fall"]) / 2
    result = {
        "transmit.edges.rise": [float(value) for value in edges["rise"]],
        "transmit.edges.fall": [float(value) for value in edges["fall"]],
        "transmit.edges.start_ps": SAMPLE_START * 1e12,
        "transmit.edges.step_ps": SAMPLE_STEP * 1e12,
        "transmit.edges.xtalk_a": [float(value) for value in talk["rise_a"]],
        "transmit.edges.xtalk_c": [float(value) for value in talk["rise_c"]],
        "transmit.edges.crosstalk_rise": [[float(value) for value in talk["rise_a"]],
                                          [float(value) for value in talk["rise_c"]]],
        "transmit.edges.crosstalk_fall": [[float(value) for value in talk["fall_a"]],
                                          [float(value) for value in talk["fall_c"]]],
        "transmit.launch_rise_ps": edges["launch_rise"] * 1e12,
        "transmit.launch_fall_ps": edges["launch_fall"] * 1e12,
        "transmit.launch_ps": launch * 1e12,
        "transmit.near_rise_ps": edges["near_rise"] * 1e12,
        "transmit.near_fall_ps": edges["near_fall"] * 1e12,
        "transmit.far_rise_ps": edges["far_rise"] * 1e12,
        "transmit.far_fall_ps": edges["far_fall"] * 1e12,
        "transmit.xtalk_source_ohm": trial["transmit.xtalk_source_ohm"],
        "transmit.xtalk_source_ramp_ps": trial["transmit.xtalk_source_ramp_ps"],
        "transmit.xtalk_source_near_rise_ps": talk["near_rise_a"] * 1e12,
        "transmit.xtalk_source_near_fall_ps": talk["near_fall_a"] * 1e12,
        "transmit.xtalk_source_delay_rise_ps": talk["delay_rise_a"] * 1e12,
        "transmit.xtalk_source_delay_fall_ps": talk["delay_fall_a"] * 1e12,
        "transmit.driver_impedance_ohm.up": resistance["up"],
        "transmit.driver_impedance_ohm.down": resistance["down"],
        "transmit.driver_edge_ohm.up": resistance["edge_up"],
        "transmit.driver_edge_ohm.down": resistance["edge_down"],
        "transmit.energy_pj_per_bit": edges["driver_energy"],
        "transmit.mux_energy_pj_per_bit": edges["mux_energy"],
    }
    for phase in PHASES:
        result[f"transmit.mux4_clock_ff.{phase}"] = edges["clock_pin_ff"][phase]
    if not extras:
        return result

    # retimer capture margins at the shortest and longest insertion delay
    boundaries = results["transmit capture boundaries"]
    setup, _, retimer_pins = results["transmit retimer setup"]
    _, hold, _ = results["transmit retimer hold"]
    result.update({"transmit.retimer_setup_margin_ps": setup[0] * 1e12,
                   "transmit.retimer_hold_margin_ps": hold[0] * 1e12,
                   "transmit.retimer_setup_insertion_ps": INSERTION_SETUP * 1e12,
                   "transmit.retimer_hold_insertion_ps": INSERTION_HOLD * 1e12})
    for name, value in boundaries.items():
        result[f"transmit.retimer_boundary_ps.{name}"] = value * 1e12
    for pin, value in retimer_pins.items():
        result[f"transmit.retimer_clock_ff.{pin}"] = value
    return result


def characterise(folder, channel=None, rates=(2, 1), extras=True):
    """Transmit characterisation at the corner; channel names a channel model other than the project's.

    The transmit side runs from the same phases at both rates, so rates changes nothing here. Without extras the
    retimer's capture margins are not simulated, because the model reads none of them.
    """
    from kutqa import bench
    if not set(rates) <= {1, 2} or not rates:
        raise ValueError(f"rates {rates!r} are not a choice of 2 and 1 Gb/s")
    return combine(bench.run_steps(steps(folder, extras, channel)), extras)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(arguments[0]) if arguments else Path(tempfile.gettempdir()) / "kutqa-transmit" / spice.corner_name()
    result = characterise(folder)
    for name, value in result.items():
        if isinstance(value, list):
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
