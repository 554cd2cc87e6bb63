import numpy as np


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
    rising = crossings(times, wave, level, +1)
    falling = crossings(times, wave, level, -1)
    if start is not None:
        rising = rising[rising >= start]
    if stop is not None:
        rising = rising[rising <= stop]
    if rising.size < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    following = np.searchsorted(falling, rising[:-1])
    if np.any(following >= falling.size) or np.any(falling[np.minimum(following, falling.size - 1)] > rising[1:]):
        raise MeasurementError("a cycle has no falling edge")
    return rising, falling[following] - rising[:-1]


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
    """Duty error of each of ck0, ck90, ck180, ck270 and the 0-90 and 180-270 skews."""
    missing = [name for name in ("ck0", "ck90", "ck180", "ck270") if name not in phases]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    duty = {name: duty_error_pct(times, phases[name], level, period, start, stop) for name in ("ck0", "ck90", "ck180", "ck270")}
    skews = {"ck0_ck90": skew(times, phases["ck0"], phases["ck90"], level, period, start, stop),
             "ck180_ck270": skew(times, phases["ck180"], phases["ck270"], level, period, start, stop)}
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


def sampling_margin(times, wave, edges, level):
    """Smallest time from a sampler's clock edge to the nearest crossing of level by its input."""
    edges = np.asarray(edges, dtype=float).ravel()
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasurementError("no clock edges to measure the margin at")
    crossing = crossings(times, wave, level)
    if crossing.size == 0:
        raise MeasurementError("the input never crosses the level")
    place = np.searchsorted(crossing, edges)
    left = crossing[np.clip(place - 1, 0, crossing.size - 1)]
    right = crossing[np.clip(place, 0, crossing.size - 1)]
    nearest = np.minimum(np.abs(left - edges), np.abs(right - edges))
    return float(nearest.min())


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


def margin_error_pct(model_margin, transistor_margin):
    """Distance of the model's sampling margin from the transistors', as a share of the transistors' margin."""
    values = (model_margin, transistor_margin)
    if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in values):
        raise MeasurementError(f"margins {values} are not finite numbers")
    if transistor_margin <= 0:
        raise MeasurementError(f"the transistors' margin {transistor_margin} leaves no open eye to compare with")
    return float(100 * abs(model_margin - transistor_margin) / transistor_margin)
