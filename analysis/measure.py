from typing import NamedTuple

import numpy as np

# INPUT CHECKS


def _vector(name: str, values) -> np.ndarray:
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scalar(name: str, value) -> float:
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _positive(name: str, value) -> float:
    number = _scalar(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive")
    return number


def _count(name: str, value, minimum: int) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}")
    return int(value)


def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    # Repeated time points are accepted, since a simulator may write one at a
    # breakpoint. Time running backwards is not.
    t = _vector("t", t)
    v = _vector("v", v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points, v has {v.size}")
    if t.size < 2:
        raise ValueError("waveform needs at least two points")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("t is not monotonic")
    return t, v


def _edges(name: str, edges, minimum: int = 1) -> np.ndarray:
    edges = _vector(name, edges)
    if edges.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges, has {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def _window(t: np.ndarray, t_start, t_stop) -> tuple[float, float]:
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError("t_stop must be after t_start")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is outside the waveform")
    return t_start, t_stop


def _wrap(delta, period: float):
    return (np.asarray(delta) + period / 2) % period - period / 2


# EDGES AND FREQUENCY


def crossings(t, v, level: float, direction: str) -> np.ndarray:
    """Times at which v crosses level in the given direction ('rise' or 'fall'), interpolated linearly."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    above = v >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


class PeriodStats(NamedTuple):
    mean: float  # s
    std: float  # s
    minimum: float  # s
    maximum: float  # s
    count: int  # periods


def period_stats(t, v, level: float) -> PeriodStats:
    """Statistics of the periods between successive rising crossings of level."""
    rising = crossings(t, v, level, "rise")
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising crossings of {level:g}, need two for a period")
    periods = np.diff(rising)
    return PeriodStats(float(periods.mean()), float(periods.std()), float(periods.min()),
                       float(periods.max()), int(periods.size))


def frequency(t, v, level: float) -> float:
    """Mean frequency in Hz from the first to the last rising crossing of level."""
    return 1.0 / period_stats(t, v, level).mean


def frequency_between(edges, t_start: float, t_stop: float) -> float:
    """Mean frequency in Hz between the first edges at or after t_start and t_stop.

    With t_stop one or more reference periods after t_start and both in quiet parts of the
    reference cycle, disturbances that repeat every reference period average out.
    """
    edges = _edges("edges", edges, 2)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError("t_stop must be after t_start")
    first, last = np.searchsorted(edges, [t_start, t_stop], side="left")
    if last >= edges.size:
        raise ValueError(f"no edge after {t_stop:g} s")
    if last == first:
        raise ValueError("no whole cycle between t_start and t_stop")
    return float((last - first) / (edges[last] - edges[first]))


def fitted_period(edges, t_start: float, t_stop: float) -> float:
    """Period of the edges between t_start and t_stop, from a straight line through their times
    against their count, which weighs every edge and not only the first and last."""
    edges = _edges("edges", edges, 2)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError("t_stop must be after t_start")
    inside = edges[(edges >= t_start) & (edges < t_stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} edges between {t_start:g} and {t_stop:g} s, need three")
    period = float(np.polyfit(np.arange(inside.size), inside, 1)[0])
    if inside[0] - t_start > 1.5 * period or t_stop - inside[-1] > 1.5 * period:
        raise ValueError(f"the edges between {t_start:g} and {t_stop:g} s leave a gap at an end")
    return period


def period_drift(edges, start: float, first: float, last: float, width: float) -> float:
    """Largest relative change of the period after start, signed, between the window of the given
    width at first and each later window up to last. Windows lie side by side; a positive value
    means the period grew, so the ring slowed."""
    start = _scalar("start", start)
    first = _positive("first", first)
    last = _scalar("last", last)
    width = _positive("width", width)
    count = int(np.floor((last - first) / width + 1e-9))
    if count < 2:
        raise ValueError("the span from first to last holds fewer than two windows")
    periods = np.array([fitted_period(edges, start + first + k * width, start + first + (k + 1) * width)
                        for k in range(count)])
    changes = periods[1:] / periods[0] - 1
    return float(changes[np.argmax(np.abs(changes))])


def delays_to_next(ref_edges, edges) -> np.ndarray:
    """For each reference edge, the time to the first edge at or after it."""
    ref_edges = _edges("ref_edges", ref_edges)
    edges = _edges("edges", edges)
    index = np.searchsorted(edges, ref_edges, side="left")
    if index[-1] >= edges.size:
        raise ValueError("a reference edge has no following edge")
    return edges[index] - ref_edges


def circular_mean(values, period: float) -> float:
    """Mean of values taken as phases of period, in [-period/2, period/2), so that values on
    both sides of the wrap average to the wrap rather than to half a period away."""
    values = _vector("values", values)
    period = _positive("period", period)
    vector = np.exp(2j * np.pi * values / period).mean()
    if abs(vector) < 1e-6:
        raise ValueError("the values spread evenly over the period, no mean phase")
    return float(np.angle(vector) / (2 * np.pi) * period)


# LOCK FIGURES


def lock_drift_ps(ref_edges, ph0_rising, last: int = 10) -> float:
    """Peak-to-peak spread in ps of the delay from each of the last reference edges to the next rising ph0."""
    last = _count("last", last, 2)
    ref_edges = _edges("ref_edges", ref_edges)
    ph0_rising = _edges("ph0_rising", ph0_rising, 2)

    # Reference edges after the last ph0 edge have no delay yet and are dropped.
    usable = ref_edges[ref_edges <= ph0_rising[-1]]
    if usable.size < last:
        raise ValueError(f"{usable.size} reference edges with a following ph0 edge, need {last}")
    usable = usable[-last:]
    delays = delays_to_next(usable, ph0_rising)

    # The delay wraps at one ring period when ph0 sits close to the reference
    # edge, so the spread is the shortest arc of the ring period that holds
    # every delay. Away from the wrap this is the plain peak-to-peak value.
    window = ph0_rising[(ph0_rising >= usable[0]) & (ph0_rising <= usable[-1] + delays[-1])]
    if window.size < 2:
        raise ValueError("fewer than two ph0 edges over the last reference cycles")
    period = float(np.median(np.diff(window)))
    phases = np.sort(delays % period)
    gaps = np.append(np.diff(phases), phases[0] + period - phases[-1])
    return float((period - gaps.max()) * 1e12)


def phase_errors(inj_times, crossing_times, period: float) -> np.ndarray:
    """Signed error in s of the nearest stage-0 crossing to each injection instant, wrapped to +-period/2."""
    inj_times = _vector("inj_times", inj_times)
    crossing_times = _edges("crossing_times", crossing_times)
    period = _positive("period", period)

    # Positive means the ring is late, its crossing comes after the instant.
    index = np.searchsorted(crossing_times, inj_times)
    before = crossing_times[np.clip(index - 1, 0, crossing_times.size - 1)] - inj_times
    after = crossing_times[np.clip(index, 0, crossing_times.size - 1)] - inj_times
    nearest = np.where(np.abs(before) < np.abs(after), before, after)
    if np.any(np.abs(nearest) > period):
        raise ValueError("an injection instant has no crossing within one period")
    return _wrap(nearest, period)


def start_error_ps(inj_time: float, crossing_times, count: int = 8) -> tuple[float, float]:
    """Phase error in ps at the first injection instant as (magnitude, signed).

    The free-running crossings before the instant set the period and phase,
    which are extrapolated to the instant and wrapped to half that period.
    Positive means the ring is late.
    """
    inj_time = _scalar("inj_time", inj_time)
    crossing_times = _edges("crossing_times", crossing_times)
    count = _count("count", count, 2)

    free_running = crossing_times[crossing_times < inj_time][-count:]
    if free_running.size < 2:
        raise ValueError("fewer than two crossings before the injection instant")
    period = (free_running[-1] - free_running[0]) / (free_running.size - 1)
    signed = float(_wrap(free_running[-1] - inj_time, period)) * 1e12
    return abs(signed), signed


def pre_pulse_errors(lock_times, pulse_starts, crossing_times, count: int = 4) -> np.ndarray:
    """Signed error in s of the ring just before each injection pulse, wrapped to half its period.

    The crossings after the previous pulse and before this one set the ring's period and phase,
    which are extrapolated to the lock time. Positive means the ring is late.
    """
    lock_times = _vector("lock_times", lock_times)
    pulse_starts = _edges("pulse_starts", pulse_starts)
    crossing_times = _edges("crossing_times", crossing_times)
    count = _count("count", count, 2)
    if lock_times.size != pulse_starts.size:
        raise ValueError(f"{lock_times.size} lock times for {pulse_starts.size} pulses")

    errors = np.empty(lock_times.size)
    for k, (lock, start) in enumerate(zip(lock_times, pulse_starts)):
        after = pulse_starts[k - 1] if k else -np.inf
        free_running = crossing_times[(crossing_times > after) & (crossing_times < start)][-count:]
        if free_running.size < 2:
            raise ValueError(f"fewer than two crossings before pulse {k}")
        period = (free_running[-1] - free_running[0]) / (free_running.size - 1)
        errors[k] = _wrap(free_running[-1] - lock, period)
    return errors


class InjectionFit(NamedTuple):
    beta: float  # share of the error that one pulse removes
    steady: float  # fixed point of the errors, s


def injection_fit(errors, count: int = 20) -> InjectionFit:
    """Beta and fixed point of a run's errors before the pulse, by least squares over its first
    count edges.

    Each pulse is taken to leave 1 - beta of the distance to the fixed point, so every error is a
    line in the one before it. All steps count, the large first one too, so beta is the share that
    describes the whole approach rather than its last few ps.
    """
    errors = _vector("errors", errors)
    count = _count("count", count, 3)
    if errors.size < 3:
        raise ValueError(f"{errors.size} errors, need 3")
    used = errors[:count]
    before, after = used[:-1], used[1:]
    if np.ptp(before) <= 1e-3 * np.max(np.abs(before)):
        raise ValueError("the errors do not move, no beta to judge")
    slope, offset = np.polyfit(before, after, 1)
    beta = 1 - slope
    if not 0 < beta < 2:
        raise ValueError(f"errors grow from pulse to pulse (beta {beta:.3f})")
    return InjectionFit(float(beta), float(offset / beta))


def count_error(ref_edges, ring_rising, n: int, last: int = 10) -> int:
    """Largest |rising ring edges in [ref_k, ref_k+1) minus n| over the last complete reference periods."""
    n = _count("n", n, 1)
    last = _count("last", last, 1)
    ref_edges = _edges("ref_edges", ref_edges, last + 1)
    ring_rising = _edges("ring_rising", ring_rising)

    bounds = ref_edges[-(last + 1):]
    counts = np.diff(np.searchsorted(ring_rising, bounds, side="left"))
    return int(np.max(np.abs(counts - n)))


def correction_sign(errors, first: int = 5, track=None, balance: float | None = None,
                    overshoot: float = 0.2) -> int:
    """1 when the first corrections oppose the starting phase error, else -1.

    errors[0] is the signed error at the first reference edge. The phase rule
    holds when each of errors[1..first], taken in the starting sign and as a
    fraction of the starting magnitude, lies in (-overshoot, 1): every one is
    smaller than the start on its side, and none has crossed zero by more than
    the overshoot fraction. With track (vc1 at each reference edge, the first
    loop edge first) and balance (vc1 where the free-running ring runs at N
    times the reference), every step of vc1 from edge number first on must
    also move towards the balance.
    """
    first = _count("first", first, 1)
    errors = _vector("errors", errors)
    overshoot = _scalar("overshoot", overshoot)
    if not 0 <= overshoot < 1:
        raise ValueError("overshoot must be in [0, 1)")
    if errors.size < first + 1:
        raise ValueError(f"{errors.size} errors, need {first + 1}")
    if errors[0] == 0:
        raise ValueError("starting error is zero, no correction to judge")

    relative = errors[1:first + 1] * np.sign(errors[0]) / abs(errors[0])
    holds = bool(np.all((relative < 1) & (relative > -overshoot)))

    if (track is None) != (balance is None):
        raise ValueError("track and balance go together")
    if track is not None:
        track = _vector("track", track)
        balance = _scalar("balance", balance)
        if track.size < first + 1:
            raise ValueError(f"track has {track.size} samples, needs {first + 1}")
        later = track[first - 1:]
        towards = np.sign(balance - later[:-1]) * np.diff(later)
        holds = holds and bool(np.all(towards > 0))

    return 1 if holds else -1


def step_agreement_pct(model_errors, errors, steady: float, model_beta: float, beta: float,
                       model_change: float, change: float) -> float:
    """Worst disagreement in % of a model with the transistors on the injection run's step.

    The error before the pulse at each edge is judged against the larger of the transistors'
    error there and their steady error, beta against the transistors' beta, and the change of
    vc1 over the run against the transistors' change.
    """
    model_errors = _vector("model_errors", model_errors)
    errors = _vector("errors", errors)
    if model_errors.size != errors.size:
        raise ValueError(f"{model_errors.size} model errors for {errors.size} transistor errors")
    steady = _positive("steady", abs(_scalar("steady", steady)))
    beta = _positive("beta", beta)
    model_beta = _scalar("model_beta", model_beta)
    change = _scalar("change", change)
    model_change = _scalar("model_change", model_change)
    if change == 0:
        raise ValueError("vc1 did not move in the transistor run, no change to judge")

    scale = np.maximum(np.abs(errors), steady)
    parts = [np.max(np.abs(model_errors - errors) / scale), abs(model_beta - beta) / beta,
             abs(model_change - change) / abs(change)]
    return float(100 * max(parts))


# POWER AND SPUR


def mean_power_mw(t, v, i, t_start: float, t_stop: float) -> float:
    """Mean of v*i in mW over the window, trapezoidal on the simulator's own time grid."""
    t, v = _waveform(t, v)
    i = _vector("i", i)
    if i.size != t.size:
        raise ValueError(f"t has {t.size} points, i has {i.size}")
    t_start, t_stop = _window(t, t_start, t_stop)

    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    voltage = np.interp(grid, t, v)
    current = np.interp(grid, t, i)
    return float(np.trapezoid(voltage * current, grid) / (t_stop - t_start) * 1e3)


def power_mw(t, v, i, t_start: float, t_stop: float) -> float:
    """Mean supply power in mW over the window, which must be positive."""
    power = mean_power_mw(t, v, i, t_start, t_stop)
    if power <= 0:
        raise ValueError(f"mean power {power:g} mW is not positive, check the current sign")
    return power


def spur_dbc(t, v, f_carrier: float, f_offset: float, t_start: float, t_stop: float,
             oversample: int = 128) -> float:
    """Larger of the sidebands at f_carrier +- f_offset relative to the carrier, in dBc.

    The window must hold whole periods of both the carrier and the offset, so
    that every tone sits on an exact bin of a rectangular-window FFT.
    """
    t, v = _waveform(t, v)
    f_carrier = _positive("f_carrier", f_carrier)
    f_offset = _positive("f_offset", f_offset)
    oversample = _count("oversample", oversample, 4)
    t_start, t_stop = _window(t, t_start, t_stop)
    duration = t_stop - t_start

    # BINS
    tolerance = 1e-3  # cycles over the window
    carrier_cycles = f_carrier * duration
    offset_cycles = f_offset * duration
    carrier_bin = int(round(carrier_cycles))
    offset_bin = int(round(offset_cycles))
    if offset_bin < 1 or abs(offset_cycles - offset_bin) > tolerance:
        raise ValueError(f"window holds {offset_cycles:.4f} offset periods, not a whole number")
    if abs(carrier_cycles - carrier_bin) > tolerance:
        raise ValueError(f"window holds {carrier_cycles:.4f} carrier periods, not a whole number")
    if offset_bin >= carrier_bin:
        raise ValueError("offset must be below the carrier")

    # SPECTRUM
    # The sample rate is set well above the carrier because the harmonics of a
    # square clock fold back onto exact bins and would pose as sidebands.
    points = carrier_bin * oversample
    grid = t_start + np.arange(points) * (duration / points)
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / points

    carrier = amplitude[carrier_bin]
    if carrier == 0 or carrier < amplitude[1:].max() * (1 - 1e-9):
        raise ValueError(f"carrier bin at {f_carrier:g} Hz is empty or not the strongest tone")
    sideband = max(amplitude[carrier_bin - offset_bin], amplitude[carrier_bin + offset_bin])
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(sideband / carrier))


# WORST CASE


def worst(values, sense: str) -> float:
    """The worst of values: the largest for sense 'max' (an upper limit), the smallest for 'min'."""
    values = _vector("values", values)
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
