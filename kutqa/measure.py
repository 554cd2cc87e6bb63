import numpy as np

PHASES = ("ck0", "ck90", "ck180", "ck270")
SPACINGS = (("ck0", "ck90"), ("ck90", "ck180"), ("ck180", "ck270"), ("ck270", "ck0"))
COMPLEMENTS = (("ck0", "ck180"), ("ck90", "ck270"))
STROBE_SAMPLERS = {"dqs0": (0, 2), "dqs90": (1, 3)}


class MeasurementError(ValueError):
    pass


def _trace(times, wave):
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or times.size < 2:
        raise MeasurementError("a waveform needs equal one-dimensional time and value arrays of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(wave))):
        raise MeasurementError("the waveform holds a value that is not a number")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("the time axis runs backwards")
    return times, wave


def crossings(times, wave, level, direction=0):
    """Times where the wave crosses level, by linear interpolation: direction +1 rising, -1 falling, 0 both."""
    times, wave = _trace(times, wave)
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_times(times, wave, level, start=None, stop=None):
    """(rising edges, high times) of each whole cycle between start and stop."""
    times, wave = _trace(times, wave)
    rising = crossings(times, wave, level, +1)
    falling = crossings(times, wave, level, -1)
    inside = np.ones(rising.size, dtype=bool)
    if start is not None:
        inside &= rising >= start
    if stop is not None:
        inside &= rising <= stop
    kept = np.nonzero(inside)[0]
    if kept.size < 2:
        raise MeasurementError("fewer than two rising edges in the window")

    # Each rise is paired with the next fall in the trace's order, not by time: a wave that touches the level at
    # one sample puts a fall and the next rise at the same instant, or a rounding apart in either order.
    first_fall = int(wave[0] > level)
    return rising[kept], falling[kept[:-1] + first_fall] - rising[kept[:-1]]


def duty_error_pct(times, wave, level, period, start=None, stop=None):
    """Mean high time less half a period, as a share of the period."""
    if not period > 0:
        raise MeasurementError("the period must be positive")
    rising, high = high_times(times, wave, level, start, stop)
    measured = np.mean(np.diff(rising))
    if abs(measured - period) > 0.02 * period:
        raise MeasurementError(f"the clock runs at a period of {measured:.4g} s, not {period:.4g} s")
    return 100.0 * (np.mean(high) - period / 2) / period


def skew(times, early, late, level, period, start=None, stop=None):
    """Mean delay from each rise of early to the next rise of late, less a quarter period."""
    first = crossings(times, early, level, +1)
    second = crossings(times, late, level, +1)
    if start is not None:
        first = first[first >= start]
        second = second[second >= start]
    if stop is not None:
        first = first[first <= stop]
        second = second[second <= stop]
    if first.size < 2 or second.size < 1:
        raise MeasurementError("too few rising edges to measure skew")
    following = np.searchsorted(second, first)
    keep = following < second.size
    if not np.any(keep):
        raise MeasurementError("no rising edge of the late clock follows the early one")
    delay = second[following[keep]] - first[keep]
    return float(np.mean(delay) - period / 4)


def quadrature(times, phases, level, period, start=None, stop=None):
    """Duty errors and skews of the four phases, in % of the period and in s.

    Duty is read from each phase's high time and from the rise of each phase to the rise of its complement, less
    half a period. Skew is read at each of the four spacings from a phase's rise to the next phase's rise, less a
    quarter period.
    """
    missing = [name for name in PHASES if name not in phases]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    duty = {name: duty_error_pct(times, phases[name], level, period, start, stop) for name in PHASES}
    for early, late in COMPLEMENTS:
        spacing = skew(times, phases[early], phases[late], level, period, start, stop) - period / 4
        duty[f"{early}_{late}"] = 100.0 * spacing / period
    skews = {f"{early}_{late}": skew(times, phases[early], phases[late], level, period, start, stop)
             for early, late in SPACINGS}
    return duty, skews


def worst(values):
    """The value of largest magnitude, returned as a magnitude."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite values to take the worst of")
    return max(abs(value) for value in values)


def sample(times, wave, instants, level):
    """The logic level of the wave at each instant."""
    times, wave = _trace(times, wave)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < times[0] or instants.max() > times[-1]):
        raise MeasurementError("an instant lies outside the waveform")
    return (np.interp(instants, times, wave) > level).astype(int)


def align_bits(sent, received, pattern_length=None):
    """Best alignment of the received bits within the periodic sent pattern: (errors, compared, lag)."""
    sent = np.asarray(sent, dtype=int).ravel()
    received = np.asarray(received, dtype=int).ravel()
    if sent.size == 0 or received.size == 0:
        raise MeasurementError("no bits to compare")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise MeasurementError("bits must be 0 or 1")
    period = pattern_length or sent.size
    if period > sent.size:
        raise MeasurementError("the pattern is longer than the bits sent")
    pattern = sent[:period]
    best = None
    for lag in range(period):
        expected = pattern[(lag + np.arange(received.size)) % period]
        errors = int(np.count_nonzero(expected != received))
        if best is None or errors < best[0]:
            best = (errors, received.size, lag)
    return best


def eye(times, wave, unit_interval, level, start=None, stop=None):
    """Eye at a pad: (width in UI, height in V).

    The width is the widest gap, in phase modulo one UI, between crossings of level. The height is the smallest
    sample above level less the largest below it, at the middle of that gap, over every UI in the window.
    """
    times, wave = _trace(times, wave)
    if not unit_interval > 0:
        raise MeasurementError("the unit interval must be positive")
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    inside = (times >= start) & (times <= stop)
    if stop - start < 8 * unit_interval:
        raise MeasurementError("the window holds fewer than eight unit intervals")
    crossing = crossings(times[inside], wave[inside], level)
    if crossing.size < 2:
        raise MeasurementError("the wave crosses the level fewer than twice")
    phase = np.sort(np.mod(crossing - start, unit_interval))
    gaps = np.diff(np.concatenate([phase, [phase[0] + unit_interval]]))
    widest = int(np.argmax(gaps))
    width = gaps[widest] / unit_interval
    centre = phase[widest] + gaps[widest] / 2
    instants = start + centre + unit_interval * np.arange(int((stop - start - centre) // unit_interval) + 1)
    instants = instants[instants <= stop]
    values = np.interp(instants, times, wave)
    high, low = values[values > level], values[values <= level]
    if high.size == 0 or low.size == 0:
        raise MeasurementError("the eye's centre holds only one level")
    return float(width), float(high.min() - low.max())


def bit_margins(times, wave, level, bits, boundaries, own, edges, apertures):
    """Signed sampling margin of each compared bit to the two crossings that bound it: (leading, trailing, isolated).

    bits[s] is the bit launched in slot s and boundaries[s] the nominal time at which its leading crossing reaches
    the pad. Compared bit i is slot own[i], decided by a sampler whose clock rises at edges[i] and whose apertures
    for rising and falling data are apertures[i]; its decision instant for a crossing is the edge plus the aperture
    of that crossing's direction. A bit whose neighbour is equal is bounded by the crossing that ends the run of
    equal bits, and each bounding crossing is the one of its direction nearest to its nominal time, within half a
    slot. A margin is negative when the instant lies outside the bit; isolated marks bits that cross at both ends.
    """
    times, wave = _trace(times, wave)
    bits = np.asarray(bits)
    boundaries = np.asarray(boundaries, dtype=float)
    own = np.asarray(own)
    edges = np.asarray(edges, dtype=float)
    apertures = np.asarray(apertures, dtype=float)
    if bits.ndim != 1 or bits.size < 3 or not np.isin(bits, (0, 1)).all():
        raise MeasurementError("the bits sent must be three or more values of 0 or 1")
    if boundaries.shape != bits.shape or not np.all(np.isfinite(boundaries)) or np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("the bit boundaries must be one rising time for every bit sent")
    if own.ndim != 1 or own.size == 0 or not np.issubdtype(own.dtype, np.integer):
        raise MeasurementError("no compared bits, or a compared bit that is not a slot number")
    if edges.shape != own.shape or apertures.shape != (own.size, 2):
        raise MeasurementError("each compared bit needs one clock edge and two apertures")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(apertures))):
        raise MeasurementError("a clock edge or an aperture is not a number")
    if own.min() < 0 or own.max() >= bits.size:
        raise MeasurementError("a compared bit lies outside the bits sent")

    # runs of equal bits
    slots = np.arange(bits.size)
    change = np.concatenate([[True], bits[1:] != bits[:-1]])
    run_start = np.maximum.accumulate(np.where(change, slots, 0))
    next_change = np.minimum.accumulate(np.where(change, slots, bits.size)[::-1])[::-1]
    run_end = np.concatenate([next_change[1:], [bits.size]])
    leading, trailing = run_start[own], run_end[own]
    if np.any(leading == 0) or np.any(trailing == bits.size):
        raise MeasurementError("a compared bit's run of equal bits reaches beyond the bits sent")

    # bounding crossings
    high = bits[own] == 1
    tolerance = float(np.median(np.diff(boundaries))) / 2
    upward = crossings(times, wave, level, +1)
    downward = crossings(times, wave, level, -1)

    def nearest(nominal, rising):
        found = np.empty(nominal.size)
        for chosen, candidates in ((rising, upward), (~rising, downward)):
            if not np.any(chosen):
                continue
            if candidates.size == 0:
                raise MeasurementError("the pad never crosses the level in one of the two directions")
            place = np.searchsorted(candidates, nominal[chosen])
            before = candidates[np.clip(place - 1, 0, candidates.size - 1)]
            after = candidates[np.clip(place, 0, candidates.size - 1)]
            found[chosen] = np.where(np.abs(before - nominal[chosen]) <= np.abs(after - nominal[chosen]), before, after)
        missed = np.abs(found - nominal) > tolerance
        if np.any(missed):
            worst = int(np.argmax(np.abs(found - nominal)))
            raise MeasurementError(f"no crossing within half a slot of the boundary at {nominal[worst]:.6g}")
        return found

    enter = nearest(boundaries[leading], high)
    leave = nearest(boundaries[trailing], ~high)

    # decision instants for each crossing's direction
    rising_aperture, falling_aperture = apertures[:, 0], apertures[:, 1]
    enter_instant = edges + np.where(high, rising_aperture, falling_aperture)
    leave_instant = edges + np.where(high, falling_aperture, rising_aperture)
    isolated = (leading == own) & (trailing == own + 1)
    return enter_instant - enter, leave - leave_instant, isolated


def sampling_margin(leading, trailing):
    """The smallest of the signed margins of bit_margins over every compared bit."""
    leading = np.asarray(leading, dtype=float)
    trailing = np.asarray(trailing, dtype=float)
    if leading.size == 0 or leading.shape != trailing.shape:
        raise MeasurementError("no margins, or unequal lists of leading and trailing margins")
    if not (np.all(np.isfinite(leading)) and np.all(np.isfinite(trailing))):
        raise MeasurementError("a margin is not a number")
    return float(np.minimum(leading, trailing).min())


def strobe_centre_errors(leading, trailing, samplers):
    """Each strobe's distance of its decision instants from the middle of its worst margins, positive when the
    instants lie late: half the smallest leading margin of its two samplers' bits less their smallest trailing
    margin. These worst margins bound the windows in which the trainer finds both samplers passing.
    """
    leading = np.asarray(leading, dtype=float)
    trailing = np.asarray(trailing, dtype=float)
    samplers = np.asarray(samplers)
    if not (leading.shape == trailing.shape == samplers.shape) or leading.ndim != 1 or leading.size == 0:
        raise MeasurementError("margins and samplers must be equal lists")
    if not (np.all(np.isfinite(leading)) and np.all(np.isfinite(trailing))):
        raise MeasurementError("a margin is not a number")
    if not np.isin(samplers, (0, 1, 2, 3)).all():
        raise MeasurementError("a sampler is not 0 to 3")
    errors = {}
    for strobe, pair in STROBE_SAMPLERS.items():
        chosen = np.isin(samplers, pair)
        if not np.any(chosen):
            raise MeasurementError(f"no bit of {strobe}'s samplers is compared")
        errors[strobe] = float((leading[chosen].min() - trailing[chosen].min()) / 2)
    return errors


def energy_per_bit(times, current, supply, bits, start=None, stop=None):
    """Energy drawn from a supply between start and stop, per bit. current is positive out of the supply."""
    times, current = _trace(times, current)
    if bits <= 0:
        raise MeasurementError("no bits to share the energy over")
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasurementError("the window lies outside the waveform")
    grid = np.concatenate([[start], times[(times > start) & (times < stop)], [stop]])
    values = np.interp(grid, times, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    return float(supply * charge / bits)


def supply_energies(times, currents, supply, bits, start=None, stop=None):
    """energy_per_bit of each named supply current; a supply that delivers no energy fails."""
    if not currents:
        raise MeasurementError("no supply currents")
    energies = {name: energy_per_bit(times, current, supply, bits, start, stop) for name, current in currents.items()}
    drawn_back = [name for name, energy in energies.items() if not energy > 0]
    if drawn_back:
        raise MeasurementError(f"supplies {', '.join(drawn_back)} deliver no energy over the window: a current of "
                               "the wrong sign or a supply that does not feed its blocks")
    return energies


def margin_error_pct(model_margin, transistor_margin):
    """Distance of the model's sampling margin from the transistors', as a share of the transistors' margin."""
    values = (model_margin, transistor_margin)
    if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in values):
        raise MeasurementError(f"margins {values} are not finite numbers")
    if transistor_margin <= 0:
        raise MeasurementError(f"the transistors' margin {transistor_margin} leaves no open eye to compare with")
    return float(100 * abs(model_margin - transistor_margin) / transistor_margin)
