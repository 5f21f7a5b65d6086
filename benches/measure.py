"""Waveform figures for the Badstep benches: edges, frequency, plate overlap, output and current."""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise MeasureError("waveform has fewer than three points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time axis is not finite and increasing")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a non-finite value")
        out.append(signal)
    return time, out


def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal passes level, upwards or downwards."""
    time, (signal,) = _check(time, signal)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class Clock:
    f_hz: float        # frequency, or its upper bound when bounded
    duty: float        # share of the period above the level
    periods: int       # whole periods seen
    bounded: bool      # fewer than two periods: f_hz is an upper bound


def clock(time, signal, level, skip=1):
    """Frequency and duty from rising edges, after skipping the first `skip` periods of start-up.

    With fewer than two whole periods the frequency is not measured; it is bounded above
    by two periods over the window, so a slow code still orders below a faster one.
    """
    time, (signal,) = _check(time, signal)
    rises = crossings(time, signal, level, True)
    falls = crossings(time, signal, level, False)
    rises = rises[skip:] if rises.size > skip + 2 else rises
    periods = rises.size - 1
    if periods < 2:
        span = time[-1] - (rises[0] if rises.size else time[0])
        return Clock(f_hz=2.0 / max(span, time[-1] - time[0]), duty=float("nan"), periods=max(periods, 0), bounded=True)
    period = (rises[-1] - rises[0]) / periods
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasureError("clock has no single falling edge in a period")
        high += fall[0] - start
    return Clock(f_hz=1.0 / period, duty=high / (rises[-1] - rises[0]), periods=periods, bounded=False)


def high_intervals(time, signal, level):
    """Start and stop instants of every stretch above level, from interpolated crossings."""
    time, (signal,) = _check(time, signal)
    rises = list(crossings(time, signal, level, True))
    falls = list(crossings(time, signal, level, False))
    if signal[0] > level:
        rises.insert(0, time[0])
    if signal[-1] > level:
        falls.append(time[-1])
    if len(rises) != len(falls):
        raise MeasureError("edges of a plate do not pair up")
    return np.array(rises), np.array(falls)


def high_time(time, signal, level):
    """Mean length of the stretches above level that start and end inside the waveform."""
    rises, falls = high_intervals(time, signal, level)
    time = np.asarray(time, dtype=float)
    whole = (rises > time[0]) & (falls < time[-1])
    if not np.any(whole):
        raise MeasureError("no whole high stretch inside the window")
    return float(np.mean(falls[whole] - rises[whole]))


def _intersect(first, second):
    out = []
    for a0, a1 in zip(*first):
        for b0, b1 in zip(*second):
            start, stop = max(a0, b0), min(a1, b1)
            if stop > start:
                out.append((start, stop))
    return out


@dataclass
class Phases:
    overlap_s: float   # longest time both plates sit above mid-swing
    dead_s: float      # longest both-low time between phases
    dead_min_s: float  # shortest both-low time between phases
    dead_mean_s: float # mean both-low time between phases
    events: int        # both-low intervals seen


def phases(time, first, second, level):
    """Overlap above level and both-low dead time of two plate waveforms."""
    a = high_intervals(time, first, level)
    b = high_intervals(time, second, level)
    both_high = _intersect(a, b)
    overlap = max((stop - start for start, stop in both_high), default=0.0)
    # both low: the gaps of the union of the two plates' high stretches, inside the window
    stretches = sorted(list(zip(*a)) + list(zip(*b)))
    gaps = []
    reach = stretches[0][1] if stretches else None
    for start, stop in stretches[1:]:
        if start > reach:
            gaps.append(start - reach)
        reach = max(reach, stop)
    if not gaps:
        raise MeasureError("no both-low interval inside the window")
    return Phases(overlap_s=float(overlap), dead_s=float(max(gaps)), dead_min_s=float(min(gaps)),
                  dead_mean_s=float(np.mean(gaps)), events=len(gaps))


def lag(causes, effects):
    """Longest time from each cause instant to the first effect instant after it."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.sort(np.asarray(effects, dtype=float))
    delays = []
    for moment in causes:
        after = effects[effects > moment]
        if after.size:
            delays.append(after[0] - moment)
    if not delays:
        raise MeasureError("no edge of the effect follows an edge of the cause")
    return float(max(delays))


def nearest_lag(causes, effects):
    """Largest signed time from each cause to its nearest effect; negative when every effect leads."""
    causes = np.asarray(causes, dtype=float)
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0:
        raise MeasureError("no edges to pair")
    lags = [effects[np.argmin(np.abs(effects - moment))] - moment for moment in causes]
    return float(max(lags))


def delay(time, cause, effect, level_cause, level_effect, rising_cause=True, rising_effect=True):
    """Longest delay from each edge of cause to the next edge of effect."""
    return lag(crossings(time, cause, level_cause, rising_cause), crossings(time, effect, level_effect, rising_effect))


def window_mean(time, signal, start, stop):
    """Time average of a signal between two instants (trapezoidal)."""
    time, (signal,) = _check(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the waveform")
    grid_in = (time > start) & (time < stop)
    t = np.concatenate(([start], time[grid_in], [stop]))
    v = np.interp(t, time, signal)
    return float(np.trapezoid(v, t) / (stop - start))


def efficiency(time, vin, iin, vout, iload, start, stop):
    """Output power into a current load over the power drawn at the input, both averaged over a window."""
    if iload <= 0:
        raise MeasureError("load current must be positive")
    power_in = window_mean(time, np.asarray(vin) * np.asarray(iin), start, stop)
    if power_in <= 0:
        raise MeasureError("no power drawn at the input")
    return window_mean(time, vout, start, stop) * iload / power_in


def whole_periods(edges, start, count=None):
    """First and last of the rising edges after start that bound whole periods."""
    edges = np.asarray(edges)
    edges = edges[edges >= start]
    if count is not None:
        edges = edges[-(count + 1):]
    if edges.size < 2:
        raise MeasureError("fewer than one whole period in the window")
    return float(edges[0]), float(edges[-1])


@dataclass
class Output:
    least: float       # least value in the last period
    ripple: float      # peak to peak in the last period
    drift: float       # mean of the last period less the mean one drift window earlier


def output(time, signal, period, drift_window):
    """Settled output figures over the last clock period, and its drift over drift_window."""
    time, (signal,) = _check(time, signal)
    end = time[-1]
    if period <= 0 or drift_window <= period or end - time[0] < drift_window + period:
        raise MeasureError("run too short for the period and drift window")
    last = (time >= end - period)
    values = signal[last]
    late = window_mean(time, signal, end - period, end)
    early = window_mean(time, signal, end - drift_window - period, end - drift_window)
    return Output(least=float(values.min()), ripple=float(values.max() - values.min()), drift=late - early)


def first_crossing(time, signal, level):
    """First time the signal rises through level, or None when it never does."""
    times = crossings(time, signal, level, True)
    return float(times[0]) if times.size else None
