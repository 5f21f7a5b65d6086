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


# a clock counts as settled when its last SETTLE_PERIODS whole periods lie within SETTLE_TOLERANCE
# of their mean; four periods catch a pattern that repeats every two or three
SETTLE_PERIODS = 4
SETTLE_TOLERANCE = 0.01


class Unsettled(MeasureError):
    """Enough periods to judge, but the last ones still move."""


@dataclass
class Clock:
    f_hz: float        # frequency of the settled periods, or the edge rate over the window when bounded
    duty: float        # share of a settled period above the level
    periods: int       # settled whole periods the figure is read from
    bounded: bool      # too few periods to judge: f_hz is only the edge rate over the window
    start: float = float("nan")   # first rising edge of the settled periods


def spread(periods):
    """Largest less least over the mean."""
    periods = np.asarray(periods, dtype=float)
    return float((periods.max() - periods.min()) / periods.mean())


def clock(time, signal, level, count=SETTLE_PERIODS, tolerance=SETTLE_TOLERANCE):
    """Frequency and duty of the settled periods at the end of the waveform.

    The first whole period is taken as a start-up period and never counts. The settled run is the
    longest tail of the other whole periods within tolerance of its own mean, at least count long.
    With fewer than count of them the clock is bounded and not measured. With enough periods that
    do not settle, Unsettled is raised.
    """
    if count < 2 or not 0 < tolerance < 1:
        raise MeasureError("settling needs two or more periods and a tolerance between 0 and 1")
    time, (signal,) = _check(time, signal)
    every_rise = crossings(time, signal, level, True)
    rises = every_rise[1:]
    falls = crossings(time, signal, level, False)
    whole = max(rises.size - 1, 0)
    if whole < count:
        rate = max(every_rise.size, 2) / (time[-1] - time[0])
        return Clock(f_hz=rate, duty=float("nan"), periods=whole, bounded=True)

    lengths = np.diff(rises)
    last = spread(lengths[-count:])
    if last > tolerance:
        raise Unsettled(f"last {count} periods spread {100 * last:.2f}% (at most {100 * tolerance:g}%)")
    first = lengths.size - count
    while first > 0 and spread(lengths[first - 1:]) <= tolerance:
        first -= 1

    edges = rises[first:]
    high = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasureError("clock has no single falling edge in a period")
        high += fall[0] - start
    span = edges[-1] - edges[0]
    return Clock(f_hz=(edges.size - 1) / span, duty=high / span, periods=edges.size - 1, bounded=False,
                 start=float(edges[0]))


def range_margin(fastest, slowest, target):
    """Least margin of a trim range about target, as a fraction of it.

    The fastest code must run above target and the slowest below it. A bounded clock counts as
    below the target, so it fails at the fast end and passes at the slow end.
    """
    for end in (fastest, slowest):
        if not (np.isfinite(end.f_hz) and end.f_hz > 0):
            raise MeasureError(f"end of the range has no frequency ({end.f_hz})")
    if not target > 0:
        raise MeasureError("target must be positive")
    fast = -1.0 if fastest.bounded else fastest.f_hz / target - 1
    slow = 1.0 if slowest.bounded else 1 - slowest.f_hz / target
    return min(fast, slow)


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


def value_at(time, signal, moment):
    """Signal interpolated at one instant inside the waveform."""
    time, (signal,) = _check(time, signal)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"instant {moment:g} s outside the waveform")
    return float(np.interp(moment, time, signal))


def discharge_current(time, voltage, capacitance, start, stop):
    """Mean current out of a capacitor between two instants, positive while it discharges.

    The mean of -C dV/dt over a window is -C times the change across it, so the waveform is not
    differentiated point by point, which would turn each step's rounding into current.
    """
    try:
        capacitance = float(capacitance)
    except (TypeError, ValueError):
        raise MeasureError(f"capacitance {capacitance!r} is not a number") from None
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise MeasureError("capacitance must be positive")
    if not stop > start:
        raise MeasureError("window must end after it starts")
    change = value_at(time, voltage, stop) - value_at(time, voltage, start)
    return -capacitance * change / (stop - start)
