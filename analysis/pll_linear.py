"""Linear model of the PLL mode: closed-loop -3 dB bandwidth and phase margin."""

import numpy as np
import control


def open_loop(icp, kvco, n, r, c1, c2):
    """Open-loop gain of a charge-pump PLL with the second-order passive filter.

    icp in A, kvco in Hz/V, n the divide ratio, r in ohm, c1 and c2 in F. The pump's gain
    icp/(2 pi) and the oscillator's 2 pi kvco cancel their 2 pi.
    """
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("r", r), ("c1", c1)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, got {value}")
    if not np.isfinite(c2) or c2 < 0:
        raise ValueError(f"c2 must be non-negative and finite, got {c2}")
    s = control.tf("s")
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return icp * kvco / n * impedance / s


def bandwidth_hz(loop, points=4000):
    """Frequency at which the closed loop's response falls 3 dB below its value at DC."""
    closed = control.feedback(loop, 1)
    crossover = control.margin(loop)[3]
    omega = np.logspace(np.log10(crossover) - 3, np.log10(crossover) + 3, points)
    magnitude = np.abs(control.frequency_response(closed, omega).complex).ravel()
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point in the search range")
    k = below[0]
    # Interpolate in log frequency between the last point above and the first below
    level = magnitude[0] / np.sqrt(2)
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    omega_3db = np.exp(np.log(omega[k - 1]) + fraction * (np.log(omega[k]) - np.log(omega[k - 1])))
    return omega_3db / (2 * np.pi)


def loop_figures(icp, kvco, n, r, c1, c2):
    """Closed-loop -3 dB bandwidth in Hz and phase margin in degrees."""
    loop = open_loop(icp, kvco, n, r, c1, c2)
    margin = control.margin(loop)[1]
    if not np.isfinite(margin):
        raise ValueError("the loop has no unity-gain crossover")
    return bandwidth_hz(loop), float(margin)
