import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import measure  # noqa: E402

PS = 1e-12
NS = 1e-9
T_REF = 10 * NS
T_OUT = 1.25 * NS


def trapezoid_clock(period, high, edge, cycles, start=0.0, swing=1.8):
    """Clock rising at start + k*period, edges of the given 0-100 % time."""
    points = []
    for k in range(cycles):
        rise = start + k * period
        points += [(rise, 0.0), (rise + edge, swing), (rise + high, swing), (rise + high + edge, 0.0)]
    points.append((start + cycles * period, 0.0))
    t, v = np.array(points).T
    return t, v


def jittered_grid(t_stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * t_stop / step))
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    return grid[grid <= t_stop]


# CROSSINGS AND FREQUENCY


def test_crossings_rise_and_fall():
    t, v = trapezoid_clock(T_OUT, high=0.4 * NS, edge=100 * PS, cycles=4, start=1 * NS)
    rise = measure.crossings(t, v, 0.45, "rise")
    fall = measure.crossings(t, v, 0.45, "fall")
    starts = 1 * NS + np.arange(4) * T_OUT
    np.testing.assert_allclose(rise, starts + 25 * PS, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(fall, starts + 0.4 * NS + 75 * PS, rtol=0, atol=1e-6 * PS)


def test_crossings_sample_on_level_counted_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.9, 0.9, 1.8, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.9, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.9, "fall"), [3.5])


def test_crossings_none_is_empty():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.9, "rise").size == 0


def test_frequency_and_period_stats():
    t, v = trapezoid_clock(T_OUT, high=0.3 * NS, edge=60 * PS, cycles=9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(800e6, rel=1e-9)
    stats = measure.period_stats(t, v, 0.9)
    assert stats.count == 8
    assert stats.mean == pytest.approx(T_OUT, rel=1e-9)
    assert stats.std == pytest.approx(0.0, abs=1e-9 * PS)


def test_period_stats_spread():
    edges = np.array([0.0, 1.0, 3.0, 4.5]) * NS
    t = np.sort(np.concatenate((edges - 10 * PS, edges + 10 * PS)))
    v = np.tile([0.0, 1.8], edges.size)
    stats = measure.period_stats(t, v, 0.9)
    assert stats.minimum == pytest.approx(1.0 * NS)
    assert stats.maximum == pytest.approx(2.0 * NS)
    assert stats.mean == pytest.approx(1.5 * NS)


def test_frequency_needs_two_edges():
    t, v = trapezoid_clock(T_OUT, high=0.5 * NS, edge=60 * PS, cycles=1)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9)


def loaded_ring(periods=6, slow=20 * PS, start=1 * NS):
    """Ring edges at 800 MHz on average, 20 ps slower in the two cycles after each reference edge."""
    edges = [start]
    for cycle in range(periods * 8):
        extra = slow / 2 if cycle % 8 in (0, 1) else -slow / 6
        edges.append(edges[-1] + T_OUT + extra)
    return np.array(edges)


def test_frequency_between_whole_reference_periods():
    edges = loaded_ring()
    quiet = edges[5] - 10 * PS
    assert measure.frequency_between(edges, quiet, quiet + T_REF) == pytest.approx(800e6, rel=1e-9)
    assert measure.frequency_between(edges, quiet, quiet + 3 * T_REF) == pytest.approx(800e6, rel=1e-9)
    assert measure.frequency_between(edges, quiet, quiet + 0.2 * T_REF) > 801e6


def test_frequency_between_bad_window():
    edges = loaded_ring(periods=2)
    with pytest.raises(ValueError):
        measure.frequency_between(edges, 5 * NS, 4 * NS)
    with pytest.raises(ValueError):
        measure.frequency_between(edges, 5 * NS, 5.1 * NS)
    with pytest.raises(ValueError):
        measure.frequency_between(edges, 5 * NS, 50 * NS)


def stepped_ring(changes, start=5 * NS, stop=170 * NS, period=T_OUT):
    """Ring edges from start whose period changes by the relative amount at each (time, change)
    pair, times counted from start."""
    edges = [start]
    while edges[-1] < stop:
        now = edges[-1] - start
        scale = 1 + sum(change for when, change in changes if now >= when)
        edges.append(edges[-1] + period * scale)
    return np.array(edges)


def test_fitted_period_exact_and_robust_to_one_edge():
    edges = stepped_ring([])
    assert measure.fitted_period(edges, 20 * NS, 30 * NS) == pytest.approx(T_OUT, rel=1e-12)
    # One edge 1 ps late moves the line far less than it moves the first-to-last period. The edge
    # is the last one before 30 ns, because the one after 29 ns lies at 30 ns plus rounding,
    # outside the window.
    edges[np.searchsorted(edges, 30 * NS) - 1] += 1 * PS
    fitted = measure.fitted_period(edges, 20 * NS, 30 * NS)
    assert 0 < fitted / T_OUT - 1 < 1 * PS / (9 * T_OUT)


@pytest.mark.parametrize("change", [200e-6, -200e-6])
def test_period_drift_sign_and_size(change):
    edges = stepped_ring([(60 * NS, change)])
    drift = measure.period_drift(edges, 5 * NS, 20 * NS, 150 * NS, 10 * NS)
    assert drift == pytest.approx(change, rel=1e-6)


def test_period_drift_flat_ring_is_zero():
    drift = measure.period_drift(stepped_ring([]), 5 * NS, 20 * NS, 150 * NS, 10 * NS)
    assert abs(drift) < 1e-12


@pytest.mark.parametrize("early, late, expected", [(100e-6, -400e-6, -300e-6), (-100e-6, 400e-6, 300e-6),
                                                   (300e-6, -200e-6, 300e-6), (-300e-6, 200e-6, -300e-6)])
def test_period_drift_takes_the_largest_either_order(early, late, expected):
    edges = stepped_ring([(50 * NS, early), (110 * NS, late)])
    drift = measure.period_drift(edges, 5 * NS, 20 * NS, 150 * NS, 10 * NS)
    assert drift == pytest.approx(expected, rel=1e-6)


def test_period_drift_before_the_window_is_ignored():
    edges = stepped_ring([(10 * NS, 5000e-6)])
    assert abs(measure.period_drift(edges, 5 * NS, 20 * NS, 150 * NS, 10 * NS)) < 1e-12


def test_period_drift_bad_input():
    edges = stepped_ring([])
    with pytest.raises(ValueError):
        measure.period_drift(edges, 5 * NS, 20 * NS, 200 * NS, 10 * NS)  # edges end too early
    with pytest.raises(ValueError):
        measure.period_drift(edges, 5 * NS, 20 * NS, 25 * NS, 10 * NS)  # fewer than two windows
    with pytest.raises(ValueError):
        measure.period_drift(edges[::-1], 5 * NS, 20 * NS, 150 * NS, 10 * NS)
    with pytest.raises(ValueError):
        measure.period_drift([], 5 * NS, 20 * NS, 150 * NS, 10 * NS)
    with pytest.raises(ValueError):
        measure.fitted_period(edges, 20 * NS, 21 * NS)  # under three edges
    with pytest.raises(ValueError):
        measure.fitted_period(edges[edges < 26 * NS], 20 * NS, 30 * NS)  # cut short
    with pytest.raises(ValueError):
        measure.fitted_period(edges[edges > 24 * NS], 20 * NS, 30 * NS)  # starts late


def test_delays_to_next():
    delays = measure.delays_to_next([0.0, 10.0, 20.0], [3.0, 10.0, 25.0, 27.0])
    np.testing.assert_allclose(delays, [3.0, 0.0, 5.0])
    with pytest.raises(ValueError):
        measure.delays_to_next([0.0, 30.0], [3.0, 10.0])


# PHASE MEAN


@pytest.mark.parametrize("values", [[1240.0, 1245.0, 5.0, 10.0], [10.0, 5.0, 1245.0, 1240.0]])
def test_circular_mean_across_the_wrap(values):
    assert measure.circular_mean(np.array(values) * PS, 1250 * PS) == pytest.approx(0.0, abs=1e-3 * PS)


def test_circular_mean_away_from_the_wrap():
    assert measure.circular_mean([300 * PS, 320 * PS], 1250 * PS) == pytest.approx(310 * PS, rel=1e-3)
    assert measure.circular_mean([900 * PS, 1000 * PS], 1250 * PS) == pytest.approx(-300 * PS, rel=1e-3)


def test_circular_mean_bad_input():
    with pytest.raises(ValueError):
        measure.circular_mean([0.0, 625 * PS], 1250 * PS)
    with pytest.raises(ValueError):
        measure.circular_mean([], 1250 * PS)
    with pytest.raises(ValueError):
        measure.circular_mean([1.0], 0.0)


# LOCK DRIFT


def ring_edges(ref_edges, offsets, per_cycle=8):
    return np.concatenate([ref + offset + np.arange(per_cycle) * T_OUT
                           for ref, offset in zip(ref_edges, offsets)])


def test_lock_drift_last_cycles():
    ref = np.arange(21) * T_REF
    early = [0, 80, -40, 60, 0, 90, -70, 20, 0, 50]  # ps, outside the window
    late = [0, 2, 5, -3, 1, 0, 4, -1, 2, 3]  # ps, spread 8
    offsets = 300 * PS + np.array(early + late + [0]) * PS
    ph0 = ring_edges(ref, offsets)
    assert measure.lock_drift_ps(ref[:-1], ph0) == pytest.approx(8.0, abs=1e-6)
    assert measure.lock_drift_ps(ref[:-1], ph0, last=3) == pytest.approx(4.0, abs=1e-6)


def test_lock_drift_drops_unfinished_reference_edge():
    ref = np.arange(12) * T_REF
    offsets = 300 * PS + np.array([0, 0, 0, 2, 5, -3, 1, 0, 4, -1, 2]) * PS
    ph0 = ring_edges(ref[:-1], offsets)
    assert measure.lock_drift_ps(ref, ph0) == pytest.approx(8.0, abs=1e-6)


def test_lock_drift_across_the_wrap():
    ref = np.arange(11) * T_REF
    offsets = np.array([1, -2, 3, 0, -1, 2, 1, -2, 0, 3, 0]) * PS  # spread 5
    ph0 = ring_edges(ref, offsets + 2 * T_OUT)
    ph0 = np.concatenate((ph0, [ph0[-1] + T_OUT]))
    assert measure.lock_drift_ps(ref[:-1], ph0) == pytest.approx(5.0, abs=1e-6)


def test_lock_drift_too_few_cycles():
    ref = np.arange(6) * T_REF
    ph0 = ring_edges(ref, np.full(6, 300 * PS))
    with pytest.raises(ValueError):
        measure.lock_drift_ps(ref, ph0, last=10)


# PHASE ERRORS


def test_phase_errors_sign():
    crossings = np.array([8.6, 9.9, 11.15, 19.65, 20.1, 21.35]) * NS
    errors = measure.phase_errors([10 * NS, 20 * NS], crossings, T_OUT)
    np.testing.assert_allclose(errors, [-100 * PS, 100 * PS], atol=1e-6 * PS)


def test_phase_errors_wrap():
    crossings = np.array([10.0 - 1.25, 10.0 + 0.8 * 1.25]) * NS
    errors = measure.phase_errors([10 * NS], crossings, T_OUT)
    np.testing.assert_allclose(errors, [-0.2 * T_OUT], atol=1e-6 * PS)


def test_phase_errors_no_crossing_near():
    with pytest.raises(ValueError):
        measure.phase_errors([10 * NS], [5 * NS, 15 * NS], T_OUT)


def test_start_error_extrapolates_free_running_period():
    free = (1.0 + np.arange(7) * 1.3) * NS  # last at 8.8 ns, next due 10.1 ns
    disturbed = np.array([10.05, 11.2]) * NS
    crossings = np.concatenate((free, disturbed))
    assert measure.start_error_ps(10.0 * NS, crossings) == pytest.approx((100.0, 100.0), abs=1e-6)
    assert measure.start_error_ps(12.6 * NS, free) == pytest.approx((100.0, 100.0), abs=1e-6)
    assert measure.start_error_ps(9.0 * NS, free) == pytest.approx((200.0, -200.0), abs=1e-6)
    assert measure.start_error_ps(10.7 * NS, free) == pytest.approx((600.0, -600.0), abs=1e-6)


def test_start_error_uses_recent_crossings():
    settling = np.arange(6) * 1.5 * NS
    free = settling[-1] + (1 + np.arange(9)) * 1.3 * NS
    crossings = np.concatenate((settling, free))
    signed = measure.start_error_ps(free[-1] + 1.2 * NS, crossings)[1]
    assert signed == pytest.approx(100.0, abs=1e-6)


def test_start_error_needs_free_running_crossings():
    with pytest.raises(ValueError):
        measure.start_error_ps(1.5 * NS, np.array([1.0, 2.3]) * NS)


# ERRORS BEFORE THE PULSE


def injected_ring(errors, period=T_OUT, lock_after=0.8 * NS):
    """Crossings that reach each lock point with the given error, and the pulses' start times."""
    locks = np.arange(len(errors)) * T_REF + 20 * NS + lock_after
    starts = locks - 150 * PS
    crossings = []
    for lock, error in zip(locks, errors):
        crossings += [lock + error - j * period for j in range(6, -1, -1)]
    crossings = np.array(crossings)
    return locks, starts, crossings


@pytest.mark.parametrize("errors", [[-300 * PS, -40 * PS, -15 * PS], [50 * PS, 12 * PS, -8 * PS]])
def test_pre_pulse_errors_known(errors):
    locks, starts, crossings = injected_ring(errors)
    np.testing.assert_allclose(measure.pre_pulse_errors(locks, starts, crossings), errors, atol=1e-6 * PS)


def test_pre_pulse_errors_follow_the_ring_period():
    locks, starts, crossings = injected_ring([-200 * PS, 30 * PS], period=1.3 * NS)
    np.testing.assert_allclose(measure.pre_pulse_errors(locks, starts, crossings), [-200 * PS, 30 * PS],
                               atol=1e-6 * PS)


def test_pre_pulse_errors_wrap_at_half_period():
    locks, starts, crossings = injected_ring([-700 * PS])
    np.testing.assert_allclose(measure.pre_pulse_errors(locks, starts, crossings), [T_OUT - 700 * PS],
                               atol=1e-6 * PS)


def test_pre_pulse_errors_bad_input():
    locks, starts, crossings = injected_ring([-300 * PS, -40 * PS])
    with pytest.raises(ValueError):
        measure.pre_pulse_errors(locks[:1], starts, crossings)
    with pytest.raises(ValueError):
        measure.pre_pulse_errors(locks, starts, crossings[crossings > starts[0]])
    with pytest.raises(ValueError):
        measure.pre_pulse_errors(locks, starts[::-1], crossings)


@pytest.mark.parametrize("beta, steady", [(0.9, -11 * PS), (0.6, 9 * PS), (1.05, -13 * PS)])
def test_injection_fit_known(beta, steady):
    errors = steady + (1 - beta) ** np.arange(20) * (-250 * PS)
    fit = measure.injection_fit(errors)
    assert fit.beta == pytest.approx(beta, rel=1e-6)
    assert fit.steady == pytest.approx(steady, rel=1e-6)


def test_injection_fit_first_count_edges():
    # Beta 0.9 over the first 20 edges, then a fixed point that moves away
    errors = np.concatenate([-10 * PS + 0.1 ** np.arange(20) * (-250 * PS), np.full(30, -40 * PS)])
    assert measure.injection_fit(errors).beta == pytest.approx(0.9, rel=1e-6)
    assert measure.injection_fit(errors, count=50).beta < 0.85


def test_injection_fit_bad_input():
    with pytest.raises(ValueError):
        measure.injection_fit(np.full(20, 5 * PS))
    with pytest.raises(ValueError):
        measure.injection_fit([-300 * PS, -30 * PS])
    with pytest.raises(ValueError):
        measure.injection_fit(-1.5 ** np.arange(10) * PS)
    with pytest.raises(ValueError):
        measure.injection_fit([-300 * PS, float("nan"), -10 * PS])


# MODEL AGREEMENT


AGREE = dict(steady=10 * PS, model_beta=0.9, beta=0.9, model_change=-500e-6, change=-500e-6)


def test_agreement_identical_is_zero():
    errors = np.array([250.0, 30.0, 12.0, 10.0]) * PS
    assert measure.step_agreement_pct(errors, errors, **AGREE) == 0.0


def test_agreement_errors_against_larger_scale():
    errors = np.array([250.0, 30.0, 5.0, 10.0]) * PS
    model = np.array([240.0, 33.0, 8.0, 10.0]) * PS
    # 10/250, 3/30 and 3/max(5, 10)
    assert measure.step_agreement_pct(model, errors, **AGREE) == pytest.approx(30.0)


@pytest.mark.parametrize("beta_off, change_off", [(0.3, 0.1), (0.1, 0.3)])
def test_agreement_takes_the_worst_part(beta_off, change_off):
    errors = np.array([250.0, 30.0]) * PS
    model = np.array([250.0, 36.0]) * PS
    parts = dict(AGREE, model_beta=0.9 * (1 - beta_off), model_change=-500e-6 * (1 + change_off))
    assert measure.step_agreement_pct(model, errors, **parts) == pytest.approx(30.0)
    assert measure.step_agreement_pct(model, errors, **AGREE) == pytest.approx(20.0)


def test_agreement_bad_input():
    errors = np.array([250.0, 30.0]) * PS
    with pytest.raises(ValueError):
        measure.step_agreement_pct(errors[:1], errors, **AGREE)
    with pytest.raises(ValueError):
        measure.step_agreement_pct(errors, errors, **dict(AGREE, change=0.0))
    with pytest.raises(ValueError):
        measure.step_agreement_pct(errors, errors, **dict(AGREE, beta=None))
    with pytest.raises(ValueError):
        measure.step_agreement_pct([250e-12, float("nan")], errors, **AGREE)


# COUNT ERROR


def count_case(extra_in, missing_in=None, periods=12):
    ref = np.arange(periods + 1) * T_REF
    ring = list(ring_edges(ref[:-1], np.full(periods, 300 * PS)))
    if extra_in is not None:
        for cycle, extra in extra_in:
            ring += [ref[cycle] + 0.9 * T_REF + 10 * PS * k for k in range(extra)]
    if missing_in is not None:
        for cycle, missing in missing_in:
            for _ in range(missing):
                ring.remove(max(edge for edge in ring if ref[cycle] <= edge < ref[cycle + 1]))
    return ref, np.sort(ring)


def test_count_error_clean():
    ref, ring = count_case(None)
    assert measure.count_error(ref, ring, 8) == 0
    assert measure.count_error(ref, ring, 7) == 1


def test_count_error_one_period_with_extra_edge():
    ref, ring = count_case([(7, 1)])
    assert measure.count_error(ref, ring, 8) == 1


def test_count_error_ignores_early_periods():
    ref, ring = count_case([(1, 3)])
    assert measure.count_error(ref, ring, 8, last=10) == 0
    assert measure.count_error(ref, ring, 8, last=11) == 3


@pytest.mark.parametrize("extra, missing, expected", [
    ((4, 1), (9, 2), 2),
    ((4, 2), (9, 1), 2),
    ((9, 1), (4, 2), 2),
    ((9, 2), (4, 1), 2),
])
def test_count_error_worst_in_both_orders(extra, missing, expected):
    ref, ring = count_case([extra], [missing])
    assert measure.count_error(ref, ring, 8) == expected


def test_count_error_too_few_periods():
    ref, ring = count_case(None, periods=5)
    with pytest.raises(ValueError):
        measure.count_error(ref, ring, 8, last=10)


# CORRECTION SIGN


SHRINKING = np.array([200.0, 120.0, 60.0, 20.0, 5.0, 1.0])


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_opposes_start(sign):
    assert measure.correction_sign(sign * SHRINKING) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_growing_error(sign):
    assert measure.correction_sign(sign * np.array([200.0, 260.0, 320.0, 380.0, 440.0, 500.0])) == -1


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_flips_past_zero(sign):
    assert measure.correction_sign(sign * np.array([200.0, -100.0, 50.0, -20.0, 5.0, 0.0])) == -1
    assert measure.correction_sign(sign * np.array([200.0, -30.0, 10.0, -5.0, 2.0, 0.0])) == 1


def test_correction_late_growth_caught():
    assert measure.correction_sign([200.0, 120.0, 60.0, 150.0, 210.0, 240.0]) == -1
    assert measure.correction_sign([200.0, 120.0, 60.0, 150.0, 210.0, 240.0], first=3) == 1


@pytest.mark.parametrize("track, balance, expected", [
    ([0.95, 0.96, 0.94, 0.97, 0.930, 0.925, 0.920], 0.80, 1),
    ([0.65, 0.63, 0.66, 0.62, 0.670, 0.675, 0.680], 0.80, 1),
    ([0.95, 0.94, 0.93, 0.92, 0.910, 0.915, 0.905], 0.80, -1),
    ([0.65, 0.66, 0.67, 0.68, 0.690, 0.690, 0.695], 0.80, -1),
    ([0.95, 0.94, 0.93, 0.92, 0.910, 0.905, 0.906], 0.80, -1),
])
def test_correction_with_tracking(track, balance, expected):
    assert measure.correction_sign(SHRINKING, track=track, balance=balance) == expected


def test_correction_tracking_from_fifth_edge():
    track = [0.95, 0.96, 0.97, 0.98, 0.97, 0.96, 0.95]
    assert measure.correction_sign(SHRINKING, track=track, balance=0.8) == 1
    assert measure.correction_sign(SHRINKING, track=track, balance=0.8, first=3) == -1


def test_correction_tracking_past_the_balance():
    assert measure.correction_sign(SHRINKING, track=[0.9, 0.9, 0.9, 0.9, 0.81, 0.79, 0.80], balance=0.8) == 1
    assert measure.correction_sign(SHRINKING, track=[0.9, 0.9, 0.9, 0.9, 0.81, 0.79, 0.78], balance=0.8) == -1


def test_correction_tracking_cannot_rescue_phase():
    errors = [200.0, 260.0, 320.0, 380.0, 440.0, 500.0]
    assert measure.correction_sign(errors, track=[0.9, 0.89, 0.88, 0.87, 0.86, 0.85], balance=0.8) == -1


def test_correction_bad_input():
    with pytest.raises(ValueError):
        measure.correction_sign(SHRINKING[:4], first=5)
    with pytest.raises(ValueError):
        measure.correction_sign([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    with pytest.raises(ValueError):
        measure.correction_sign(SHRINKING, track=[0.9, 0.85])
    with pytest.raises(ValueError):
        measure.correction_sign(SHRINKING, track=[0.9, 0.85, 0.84, 0.83, 0.82], balance=0.8)


# POWER


def test_power_constant():
    t = jittered_grid(20 * NS, 7 * PS)
    power = measure.power_mw(t, np.full(t.size, 1.8), np.full(t.size, 2e-3), 5 * NS, 15 * NS)
    assert power == pytest.approx(3.6, rel=1e-12)


def test_power_ramp_on_uneven_grid():
    t = np.concatenate((np.linspace(0, 1, 3), np.linspace(1.01, 2, 200))) * NS
    current = 1e-3 + 1e-3 * t / (2 * NS)
    assert measure.power_mw(t, np.full(t.size, 1.8), current, 0.5 * NS, 1.5 * NS) == pytest.approx(2.7, rel=1e-9)
    assert measure.power_mw(t, np.full(t.size, 1.8), current, 0.0, 2.0 * NS) == pytest.approx(2.7, rel=1e-9)
    assert measure.power_mw(t, np.full(t.size, 1.8), current, 0.0, 1.0 * NS) == pytest.approx(2.25, rel=1e-9)


def test_mean_power_keeps_sign():
    t = np.linspace(0, 10, 11) * NS
    assert measure.mean_power_mw(t, np.full(11, 1.8), np.full(11, -2e-3), 0.0, 10 * NS) == pytest.approx(-3.6)
    assert measure.mean_power_mw(t, np.full(11, 1.8), np.zeros(11), 0.0, 10 * NS) == 0.0


def test_power_wrong_sign_or_window():
    t = np.linspace(0, 10, 11) * NS
    with pytest.raises(ValueError):
        measure.power_mw(t, np.full(11, 1.8), np.full(11, -2e-3), 0.0, 10 * NS)
    with pytest.raises(ValueError):
        measure.power_mw(t, np.full(11, 1.8), np.full(11, 2e-3), 0.0, 11 * NS)
    with pytest.raises(ValueError):
        measure.power_mw(t, np.full(11, 1.8), np.full(10, 2e-3), 0.0, 10 * NS)


# SPUR


def tone_with_sidebands(lower_dbc, upper_dbc, t_stop=230 * NS):
    t = jittered_grid(t_stop, 2 * PS)
    carrier = 0.9
    v = (0.9 + carrier * np.sin(2 * np.pi * 800e6 * t)
         + carrier * 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * 700e6 * t + 0.3)
         + carrier * 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * 900e6 * t + 1.1))
    return t, v


@pytest.mark.parametrize("lower, upper", [(-40.0, -34.0), (-34.0, -40.0)])
def test_spur_larger_sideband(lower, upper):
    t, v = tone_with_sidebands(lower, upper)
    spur = measure.spur_dbc(t, v, 800e6, 100e6, 20 * NS, 220 * NS)
    assert spur == pytest.approx(-34.0, abs=0.02)


def test_spur_square_clock_has_no_false_sideband():
    t, v = trapezoid_clock(T_OUT, high=0.5 * T_OUT, edge=50 * PS, cycles=200)
    assert measure.spur_dbc(t, v, 800e6, 100e6, 20 * NS, 220 * NS) < -100


def test_spur_window_not_whole_offset_periods():
    t, v = tone_with_sidebands(-40.0, -34.0)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, 800e6, 100e6, 20 * NS, 225 * NS)


def test_spur_empty_carrier_bin():
    t, v = tone_with_sidebands(-40.0, -34.0)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, 750e6, 100e6, 20 * NS, 220 * NS)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, np.full(t.size, 0.9), 800e6, 100e6, 20 * NS, 220 * NS)


def test_spur_window_outside_waveform():
    t, v = tone_with_sidebands(-40.0, -34.0)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, 800e6, 100e6, 100 * NS, 300 * NS)


# WORST


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_worst_both_senses(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


def test_worst_bad_input():
    with pytest.raises(ValueError):
        measure.worst([], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0, np.nan], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0, 2.0], "largest")


# GARBLED INPUT


GOOD_T = np.linspace(0, 4, 9) * NS
GOOD_V = np.array([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
BAD_ARRAYS = [None, [], [np.nan, 1.0], [1.0, np.inf], "text", [[1.0, 2.0]]]


@pytest.mark.parametrize("bad", BAD_ARRAYS)
def test_waveform_functions_reject(bad):
    calls = [
        lambda: measure.crossings(bad, GOOD_V, 0.9, "rise"),
        lambda: measure.crossings(GOOD_T, bad, 0.9, "rise"),
        lambda: measure.frequency(bad, GOOD_V, 0.9),
        lambda: measure.period_stats(GOOD_T, bad, 0.9),
        lambda: measure.power_mw(GOOD_T, GOOD_V, bad, 0.0, 4 * NS),
        lambda: measure.power_mw(bad, GOOD_V, GOOD_V, 0.0, 4 * NS),
        lambda: measure.spur_dbc(GOOD_T, bad, 800e6, 100e6, 0.0, 4 * NS),
    ]
    for call in calls:
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("bad", BAD_ARRAYS)
def test_edge_functions_reject(bad):
    edges = np.arange(12) * T_REF
    ring = ring_edges(edges, np.full(12, 300 * PS))
    calls = [
        lambda: measure.delays_to_next(bad, ring),
        lambda: measure.delays_to_next(edges, bad),
        lambda: measure.lock_drift_ps(bad, ring),
        lambda: measure.lock_drift_ps(edges, bad),
        lambda: measure.phase_errors(bad, ring, T_OUT),
        lambda: measure.phase_errors(edges, bad, T_OUT),
        lambda: measure.start_error_ps(5 * NS, bad),
        lambda: measure.count_error(bad, ring, 8),
        lambda: measure.count_error(edges, bad, 8),
        lambda: measure.correction_sign(bad),
        lambda: measure.correction_sign(SHRINKING, track=bad, balance=0.8),
    ]
    for call in calls:
        with pytest.raises(ValueError):
            call()


def test_non_monotonic_time():
    t = GOOD_T.copy()
    t[4], t[5] = t[5], t[4]
    with pytest.raises(ValueError):
        measure.crossings(t, GOOD_V, 0.9, "rise")
    with pytest.raises(ValueError):
        measure.power_mw(t, GOOD_V, GOOD_V + 1, 0.0, 4 * NS)
    with pytest.raises(ValueError):
        measure.delays_to_next([0.0, 2.0, 1.0], [3.0])
    with pytest.raises(ValueError):
        measure.count_error(np.arange(12) * T_REF, np.array([3.0, 2.0, 4.0]) * NS, 8)


@pytest.mark.parametrize("bad", [None, np.nan, np.inf, "low"])
def test_bad_scalars(bad):
    with pytest.raises(ValueError):
        measure.crossings(GOOD_T, GOOD_V, bad, "rise")
    with pytest.raises(ValueError):
        measure.phase_errors([1 * NS], GOOD_T, bad)
    with pytest.raises(ValueError):
        measure.spur_dbc(GOOD_T, GOOD_V, bad, 100e6, 0.0, 4 * NS)
    with pytest.raises(ValueError):
        measure.power_mw(GOOD_T, GOOD_V, GOOD_V + 1, bad, 4 * NS)


def test_bad_direction_and_counts():
    with pytest.raises(ValueError):
        measure.crossings(GOOD_T, GOOD_V, 0.9, "rising")
    with pytest.raises(ValueError):
        measure.count_error(np.arange(12) * T_REF, GOOD_T, 0)
    with pytest.raises(ValueError):
        measure.count_error(np.arange(12) * T_REF, GOOD_T, 8.0)
    with pytest.raises(ValueError):
        measure.lock_drift_ps(np.arange(12) * T_REF, GOOD_T, last=1)
