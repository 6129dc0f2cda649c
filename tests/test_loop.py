import numpy as np
import pytest

from analysis import loop
from analysis.loop import Bench, Free, Run, Samp, Tuning

VDD = 1.8
PERIOD = 1.25e-9  # ring at 800 MHz
ENABLE = 14.15e-9


def square(edges, stop, step=5e-12):
    """A 0 to VDD wave that rises 20 ps at each edge and falls half a ring period later."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + PERIOD / 2)] = VDD
    ramp = (t >= np.array(edges)[:, None] - 10e-12) & (t < np.array(edges)[:, None] + 10e-12)
    for row, edge in zip(ramp, edges):
        v[row] = VDD * (t[row] - edge + 10e-12) / 20e-12
    return t, v


def look(div_edges, lag=0.0, stop=ENABLE + 14.5e-9):
    t, div = square(div_edges, stop)
    run = Run("free_pll", {"time": t, "v(xtop.div)": div}, {}, 0.0)
    return Free(run, 0.8, 800e6, PERIOD, lag, ENABLE, np.inf, 141e-12)


def bench(n=8):
    return Bench(None, None, None, VDD, n)


# COUNTS

LOG = """Total iterations = 18904
Transient iterations = 18700
Transient timepoints = 4963
Accepted timepoints = 4950
"""


def test_counts_read_points_and_iterations():
    assert loop.counts(LOG) == (4963, 18904)


def test_counts_do_not_swap_accepted_for_all_points():
    assert loop.counts(LOG.replace("Transient timepoints = 4963", "Transient timepoints = 5100")) == (5100, 18904)


def test_counts_missing_fail():
    with pytest.raises(ValueError):
        loop.counts("Total iterations = 18904\n")
    with pytest.raises(ValueError):
        loop.counts("")


def test_counts_garbled_fail():
    with pytest.raises(ValueError):
        loop.counts(LOG.replace("4963", "many"))


# PLL RUN PLACEMENT

def test_gap_carries_last_divided_edge_on_by_whole_periods():
    # Divided edge 9 ns after the enable edge, the next one simulated would come at 19 ns, which
    # is the first late enough: loop edge at 19 + 0.265 - 0.141 - 10 ns
    free = look([ENABLE - 1e-9, ENABLE + 9e-9])
    gap, compared = loop.pll_gap(bench(), free, 0.0, 265e-12)
    assert compared == pytest.approx(ENABLE + 19e-9, abs=1e-12)
    assert gap == pytest.approx(9.124e-9, abs=1e-12)


def test_gap_same_from_simulated_and_carried_edge():
    long = look([ENABLE - 1e-9, ENABLE + 9e-9, ENABLE + 19e-9], stop=ENABLE + 27e-9)
    short = look([ENABLE - 1e-9, ENABLE + 9e-9])
    assert loop.pll_gap(bench(), short, 0.0, 265e-12)[0] == pytest.approx(
        loop.pll_gap(bench(), long, 0.0, 265e-12)[0], abs=1e-12)


def test_gap_follows_divide_ratio():
    # N = 6 divides by 7.5 ns: 9 + 7.5 = 16.5 ns is late enough
    _, compared = loop.pll_gap(bench(6), look([ENABLE + 9e-9]), 0.0, 265e-12)
    assert compared == pytest.approx(ENABLE + 16.5e-9, abs=1e-12)


def test_gap_moves_with_lag_and_epsilon():
    free = look([ENABLE + 9e-9], lag=10e-12)
    _, compared = loop.pll_gap(bench(), free, 1e-3, 265e-12)
    edge = ENABLE + 19e-9
    assert compared == pytest.approx(edge + 10e-12 - 1e-3 * edge, abs=1e-13)


def test_gap_needs_edge_after_samp_event():
    with pytest.raises(RuntimeError):
        loop.pll_gap(bench(), look([ENABLE - 1e-9, ENABLE + 2e-9], stop=ENABLE + 3.5e-9), 0.0, 265e-12)


# FIRST GUESS

RING = Tuning(1, 0.85, {1: 830e6}, np.array([0.75, 0.85, 0.95]), np.array([770e6, 830e6, 870e6]), 0.0)


def test_first_guess_from_offset_deck():
    samp = Samp(22, True, 0.7935, 647e6, 0.0)
    assert loop.first_guess(bench(), RING, samp) == (0.7935, 647e6)


def test_first_guess_from_ring_without_offset_deck():
    vctrl, slope = loop.first_guess(bench(), RING, None)
    assert 0.75 < vctrl < 0.85
    assert float(RING.curve()(vctrl)) == pytest.approx(800e6, rel=1e-3)
    assert 500e6 < slope < 700e6  # the lower segment rises 600 MHz/V


def test_tuning_value_carries_the_end_slopes_past_the_points():
    tuning = loop.Tuning(0, 0.8, {0: 750e6}, np.array([0.7, 0.8, 0.9]), np.array([700e6, 750e6, 790e6]), 0.0)
    assert tuning.value(0.8) == pytest.approx(750e6)
    assert tuning.value(0.95) == pytest.approx(790e6 + 0.05 * tuning.slope(0.9))
    assert tuning.value(0.65) == pytest.approx(700e6 - 0.05 * tuning.slope(0.7))
    assert tuning.value(0.95) > tuning.value(0.9)
    assert np.all(np.isfinite(tuning.value(np.linspace(0.5, 1.2, 15))))
