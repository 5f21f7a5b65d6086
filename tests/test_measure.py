import numpy as np
import pytest

import measure


def square(frequency, duty, periods, delay=0.0, edge=1e-6, points=40):
    """Trapezoidal clock with known frequency and duty, rising edges at delay + k/frequency."""
    period = 1.0 / frequency
    t = np.linspace(0, periods * period, int(periods * points) + 1)
    phase = ((t - delay) % period) / period
    high = duty
    v = np.clip(np.minimum(phase * period / edge, (high - phase) * period / edge + 1), 0, 1)
    return t, 0.4 * v


def test_clock_frequency_and_duty():
    t, v = square(5e3, 0.3, 12, points=2000)
    result = measure.clock(t, v, 0.2)
    assert result.f_hz == pytest.approx(5e3, rel=0.01)
    assert result.duty == pytest.approx(0.3, abs=0.01)
    assert not result.bounded


def test_clock_catches_factor_two_and_swapped_edge():
    t, v = square(2.5e3, 0.7, 12, points=2000)
    result = measure.clock(t, v, 0.2)
    assert abs(result.f_hz / 5e3 - 1) > 0.4
    assert result.duty == pytest.approx(0.7, abs=0.01)


def test_clock_with_too_few_periods_is_bounded():
    t, v = square(5e3, 0.5, 1.5, points=2000)
    result = measure.clock(t, v, 0.2)
    assert result.bounded
    assert result.f_hz <= 2.0 / (t[-1] - t[0]) + 1e-9


def test_clock_rejects_garbled_input():
    t, v = square(5e3, 0.5, 4)
    with pytest.raises(measure.MeasureError):
        measure.clock(t, v[:-1], 0.2)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.clock(t, bad, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.clock(t[::-1], v, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.clock([], [], 0.2)


def plates(dead, frequency=5e3, periods=4):
    """Two plates, each high for half a period less the dead time, so both are low for `dead` twice a period."""
    period = 1 / frequency
    t = np.linspace(0, periods * period, 200001)
    phase = t % period
    first = np.where((phase > dead) & (phase < period / 2), 0.4, 0.0)
    second = np.where(phase > period / 2 + dead, 0.4, 0.0)
    return t, first, second


def test_phases_dead_time_both_orders():
    t, a, b = plates(dead=1e-6)
    one = measure.phases(t, a, b, 0.2)
    two = measure.phases(t, b, a, 0.2)
    assert one.overlap_s == 0
    assert one.dead_s == pytest.approx(1e-6, rel=0.02)
    assert two.dead_s == pytest.approx(one.dead_s)


def test_phases_sees_overlap():
    period = 200e-6
    t = np.linspace(0, 4 * period, 200001)
    phase = t % period
    first = np.where(phase < 103e-6, 0.4, 0.0)            # high 0 to 103 us
    second = np.where((phase >= 100e-6) & (phase < 198e-6), 0.4, 0.0)   # high 100 to 198 us
    result = measure.phases(t, first, second, 0.2)
    assert result.overlap_s == pytest.approx(3e-6, rel=0.02)
    assert result.dead_s == pytest.approx(2e-6, rel=0.02)
    swapped = measure.phases(t, second, first, 0.2)
    assert swapped.overlap_s == pytest.approx(result.overlap_s)


def test_delay_is_the_longest_and_has_its_sign():
    t = np.linspace(0, 1e-3, 100001)
    cause = np.where((t % 2e-4) < 1e-4, 0.4, 0.0)
    effect = np.where(((t - 3e-6) % 2e-4) < 1e-4, 0.4, 0.0)
    assert measure.delay(t, cause, effect, 0.2, 0.2) == pytest.approx(3e-6, abs=2e-8)
    # backwards the next effect edge comes almost a whole period later
    assert measure.delay(t, effect, cause, 0.2, 0.2) == pytest.approx(197e-6, abs=2e-8)


def test_output_least_ripple_drift():
    t = np.linspace(0, 8e-3, 80001)
    period = 200e-6
    v = 0.7 + 1e-3 * t / 1e-3 + 2e-3 * np.sin(2 * np.pi * t / period)
    result = measure.output(t, v, period, 2e-3)
    # a sine of 2 mV amplitude on a 1 mV/ms ramp: 4 mV less half a period of ramp
    assert result.ripple == pytest.approx(3.9e-3, rel=0.02)
    assert result.least == pytest.approx(0.7 + 8e-3 - 2e-3 - 0.2e-3, abs=3e-4)
    assert result.drift == pytest.approx(2e-3, rel=0.02)
    falling = measure.output(t, 0.7 - 1e-3 * t / 1e-3, period, 2e-3)
    assert falling.drift == pytest.approx(-2e-3, rel=0.02)


def test_output_rejects_short_run():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.output(t, np.ones_like(t), 200e-6, 2e-3)


def test_window_mean_of_known_current():
    t = np.linspace(0, 1e-3, 1001)
    i = 20e-9 + 10e-9 * np.sign(np.sin(2 * np.pi * t / 1e-4))
    assert measure.window_mean(t, i, 1e-4, 9e-4) == pytest.approx(20e-9, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, i, 0.5e-3, 2e-3)


def test_first_crossing():
    t = np.linspace(0, 1, 1001)
    assert measure.first_crossing(t, t, 0.6) == pytest.approx(0.6, abs=1e-6)
    assert measure.first_crossing(t, 0.5 * t, 0.6) is None


def test_phases_resolves_a_short_dead_time_on_sparse_points():
    # 56 ns both-low with 20 ns edges, as at ff_70, sampled only around the edges
    period, dead, edge = 200e-6, 56e-9, 20e-9
    t, a, b = [], [], []
    for k in range(4):
        base = k * period
        for moment, first, second in (
            (base, 0.0, 0.4), (base + edge, 0.0, 0.0),                     # second plate falls
            (base + edge + dead, 0.0, 0.0), (base + 2 * edge + dead, 0.4, 0.0),   # first rises
            (base + period / 2, 0.4, 0.0), (base + period / 2 + edge, 0.0, 0.0),
            (base + period / 2 + edge + dead, 0.0, 0.0), (base + period / 2 + 2 * edge + dead, 0.0, 0.4),
        ):
            t.append(moment)
            a.append(first)
            b.append(second)
    result = measure.phases(np.array(t), np.array(a), np.array(b), 0.2)
    # mid-swing to mid-swing: the dead time plus one edge
    assert result.dead_min_s == pytest.approx(dead + edge, rel=0.01)
    assert result.overlap_s == 0


def test_nearest_lag_keeps_its_sign():
    causes = np.array([10e-6, 110e-6])
    assert measure.nearest_lag(causes, np.array([11e-6, 111.5e-6])) == pytest.approx(1.5e-6)
    # the plate leads the clock edge by 0.4 us: a negative delay, not most of a period
    assert measure.nearest_lag(causes, np.array([9.6e-6, 109.6e-6])) == pytest.approx(-0.4e-6)
    with pytest.raises(measure.MeasureError):
        measure.nearest_lag(causes, np.array([]))


def test_high_time_of_unequal_plates_in_both_orders():
    t, first, second = plates(dead=2e-6)
    # first is high from dead to half a period, second from half a period plus dead to the end
    assert measure.high_time(t, first, 0.2) == pytest.approx(100e-6 - 2e-6, rel=0.01)
    t, v = square(5e3, 0.3, 6, points=2000)
    short = measure.high_time(t, v, 0.2)
    t, w = square(5e3, 0.7, 6, points=2000)
    long = measure.high_time(t, w, 0.2)
    assert short == pytest.approx(0.3 / 5e3, rel=0.02)
    assert long == pytest.approx(0.7 / 5e3, rel=0.02)
    assert long / short == pytest.approx(7 / 3, rel=0.03)


def test_high_time_needs_a_whole_stretch():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.high_time(t, np.where(t > 0.5e-3, 0.4, 0.0), 0.2)
    with pytest.raises(measure.MeasureError):
        measure.high_time(t[:-1], np.zeros_like(t), 0.2)


def test_efficiency_of_a_known_converter():
    # 0.40 V at 40 nA in, 0.76 V at 10 nA out: 7.6 nW over 16 nW
    t = np.linspace(0, 1e-3, 1001)
    vin = np.full_like(t, 0.40)
    iin = 40e-9 + 20e-9 * np.sign(np.sin(2 * np.pi * t / 1e-4))
    vout = np.full_like(t, 0.76)
    assert measure.efficiency(t, vin, iin, vout, 10e-9, 1e-4, 9e-4) == pytest.approx(0.475, rel=0.01)
    assert measure.efficiency(t, vin, 2 * iin, vout, 10e-9, 1e-4, 9e-4) == pytest.approx(0.2375, rel=0.01)


def test_efficiency_rejects_reversed_current_and_missing_load():
    t = np.linspace(0, 1e-3, 1001)
    vin = np.full_like(t, 0.40)
    vout = np.full_like(t, 0.76)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(t, vin, np.full_like(t, -40e-9), vout, 10e-9, 1e-4, 9e-4)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(t, vin, np.full_like(t, 40e-9), vout, 0.0, 1e-4, 9e-4)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(t, vin, np.full_like(t, 40e-9), vout[:10], 10e-9, 1e-4, 9e-4)


def test_phases_mean_dead_time_of_unequal_edges_in_both_orders():
    # 1 us before each rise of the first plate, 3 us before each rise of the second, over 4 periods:
    # the gaps inside the window are 3, 1, 3, 1, 3, 1, 3 us
    period = 200e-6
    t = np.linspace(0, 4 * period, 400001)
    phase = t % period
    first = np.where((phase > 1e-6) & (phase < period / 2), 0.4, 0.0)
    second = np.where(phase > period / 2 + 3e-6, 0.4, 0.0)
    for a, b in ((first, second), (second, first)):
        result = measure.phases(t, a, b, 0.2)
        assert result.dead_s == pytest.approx(3e-6, rel=0.01)
        assert result.dead_min_s == pytest.approx(1e-6, rel=0.02)
        assert result.dead_mean_s == pytest.approx((4 * 3e-6 + 3 * 1e-6) / 7, rel=0.01)


def edges_to_clock(rises, duty=0.5, points=400):
    """Clock with rising edges at the given instants, high for duty of each period."""
    rises = np.asarray(rises, dtype=float)
    t = []
    v = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = start + duty * (stop - start)
        grid = np.linspace(start, stop, points, endpoint=False)
        t.append(grid)
        v.append(np.where(grid < fall, 0.4, 0.0))
    t.append([rises[-1] + 1e-9])
    v.append([0.4])
    t = np.concatenate(([rises[0] - 1e-6], *t))
    v = np.concatenate(([0.0], *v))
    return t, v


def test_clock_reads_the_settled_period_after_short_first_periods():
    # the ss case of the ring: short periods from rest, then 283 us
    periods = np.array([21, 26, 171, 277, 288, 284, 283, 283, 283, 283]) * 1e-6
    t, v = edges_to_clock(np.concatenate(([0], np.cumsum(periods))), duty=0.3)
    result = measure.clock(t, v, 0.2)
    assert not result.bounded
    assert 1 / result.f_hz == pytest.approx((284 + 4 * 283) / 5 * 1e-6, rel=1e-3)
    assert result.periods == 5
    assert result.duty == pytest.approx(0.3, abs=0.01)
    # the mean of every period after the first, as the probes read it before, is 20% fast
    assert abs(result.f_hz * np.mean(periods[1:]) - 1) > 0.1


def test_clock_that_never_settles_fails():
    pattern = np.tile([404, 489, 489], 4) * 1e-6
    t, v = edges_to_clock(np.concatenate(([0], np.cumsum(pattern))))
    with pytest.raises(measure.Unsettled):
        measure.clock(t, v, 0.2)
    # a slow drift of 2% a period
    drift = 200e-6 * 1.02 ** np.arange(10)
    t, v = edges_to_clock(np.concatenate(([0], np.cumsum(drift))))
    with pytest.raises(measure.Unsettled):
        measure.clock(t, v, 0.2)


def test_clock_with_fewer_than_the_settling_periods_is_bounded():
    # the first whole period is a start-up period, so four edges leave two that count
    t, v = edges_to_clock(np.arange(4) * 200e-6)
    result = measure.clock(t, v, 0.2)
    assert result.bounded and result.periods == 2
    with pytest.raises(measure.MeasureError):
        measure.clock(t, v, 0.2, count=1)
    with pytest.raises(measure.MeasureError):
        measure.clock(t, v, 0.2, tolerance=0)


def test_range_margin_picks_the_nearer_end_in_both_orders():
    clock = measure.Clock
    fast_binds = measure.range_margin(clock(5.3e3, 0.5, 4, False), clock(3.0e3, 0.5, 4, False), 5e3)
    slow_binds = measure.range_margin(clock(8.0e3, 0.5, 4, False), clock(4.8e3, 0.5, 4, False), 5e3)
    assert fast_binds == pytest.approx(0.06)
    assert slow_binds == pytest.approx(0.04)
    # a swapped range is negative at both ends
    assert measure.range_margin(clock(3.0e3, 0.5, 4, False), clock(5.3e3, 0.5, 4, False), 5e3) == pytest.approx(-0.4)


def test_range_margin_counts_a_bounded_end_as_below():
    clock = measure.Clock
    assert measure.range_margin(clock(9e3, 0.5, 1, True), clock(3e3, 0.5, 4, False), 5e3) == -1.0
    assert measure.range_margin(clock(6e3, 0.5, 4, False), clock(9e3, 0.5, 1, True), 5e3) == pytest.approx(0.2)


def test_range_margin_rejects_a_missing_frequency():
    clock = measure.Clock
    with pytest.raises(measure.MeasureError):
        measure.range_margin(clock(float("nan"), 0.5, 4, False), clock(3e3, 0.5, 4, False), 5e3)
    with pytest.raises(measure.MeasureError):
        measure.range_margin(clock(6e3, 0.5, 4, False), clock(-3e3, 0.5, 4, False), 5e3)


def decay_time(stop=20e-3, points=20001):
    """Uneven time points, as a simulator writes them."""
    t = np.sort(np.random.default_rng(3).uniform(0, stop, points))
    return np.concatenate(([0.0], t, [stop]))


def test_linear_decay_gives_a_constant_current():
    t = decay_time()
    slope = 20e-9 / 470e-12
    v = 0.79 - slope * t
    for start, stop in ((0, 0.5e-3), (4.5e-3, 5.5e-3), (1e-6, 19.9e-3)):
        assert measure.discharge_current(t, v, 470e-12, start, stop) == pytest.approx(20e-9, rel=1e-9)
    # a charging capacitor gives a negative current
    assert measure.discharge_current(t, 0.2 + slope * t, 470e-12, 1e-3, 2e-3) == pytest.approx(-20e-9, rel=1e-9)


def test_exponential_decay_gives_its_current_at_known_times():
    t = decay_time()
    start_v, tau = 0.79, 2e-3
    v = start_v * np.exp(-t / tau)
    for moment in (0.25e-3, 1e-3, 5e-3, 12e-3):
        current = measure.discharge_current(t, v, 470e-12, moment - 10e-6, moment + 10e-6)
        assert current == pytest.approx(470e-12 * start_v / tau * np.exp(-moment / tau), rel=1e-3)
    # whole windows: the charge that left, over the window's length
    exact = 470e-12 * start_v * (np.exp(-4.5e-3 / tau) - np.exp(-5.5e-3 / tau)) / 1e-3
    assert measure.discharge_current(t, v, 470e-12, 4.5e-3, 5.5e-3) == pytest.approx(exact, rel=1e-4)
    assert measure.value_at(t, v, 5e-3) == pytest.approx(start_v * np.exp(-2.5), rel=1e-4)


def test_discharge_current_rejects_garbled_input():
    t = decay_time(points=101)
    v = 0.79 - 40 * t
    bad = v.copy()
    bad[50] = np.nan
    for args in ((t, bad, 470e-12, 1e-3, 2e-3), (t, v[:-1], 470e-12, 1e-3, 2e-3), (t[::-1], v, 470e-12, 1e-3, 2e-3),
                 (t, v, 470e-12, 1e-3, 25e-3), (t, v, 470e-12, -1e-3, 2e-3), (t, v, 470e-12, 2e-3, 1e-3),
                 (t, v, 470e-12, 1e-3, float("nan")), (t, v, 0.0, 1e-3, 2e-3), (t, v, None, 1e-3, 2e-3),
                 ([], [], 470e-12, 1e-3, 2e-3)):
        with pytest.raises(measure.MeasureError):
            measure.discharge_current(*args)
    with pytest.raises(measure.MeasureError):
        measure.value_at(t, v, 21e-3)


def test_start_up_period_never_counts_as_settled():
    # a short first period from rest and four settled ones: measured from the settled four
    rises = np.cumsum([0.0, 511e-6, 649e-6, 649e-6, 649e-6, 649e-6])
    t, v = edges_to_clock(rises)
    result = measure.clock(t, v, 0.2)
    assert not result.bounded and result.periods == 4
    assert result.f_hz == pytest.approx(1 / 649e-6, rel=1e-3)
    # the same start with only three settled periods is bounded, not unsettled
    t, v = edges_to_clock(rises[:-1])
    assert measure.clock(t, v, 0.2).bounded
    # a late period that moves still fails
    t, v = edges_to_clock(np.cumsum([0.0, 511e-6, 649e-6, 649e-6, 649e-6, 700e-6]))
    with pytest.raises(measure.Unsettled):
        measure.clock(t, v, 0.2)
