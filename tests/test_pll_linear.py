import math

import pytest

from analysis.pll_linear import loop_figures

R = 10e3
C1 = 51e-12


def analytic(icp, kvco, n):
    # Type-2 second-order loop (no ripple capacitor)
    wn = math.sqrt(icp * kvco / (n * C1))
    zeta = R / 2 * math.sqrt(icp * kvco * C1 / n)
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    wc = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(wc * R * C1))
    return bandwidth, margin


@pytest.mark.parametrize("icp,kvco,n", [(28e-6, 250e6, 8), (8e-6, 900e6, 6), (50e-6, 100e6, 7)])
def test_second_order_known_answer(icp, kvco, n):
    bandwidth, margin = loop_figures(icp, kvco, n, R, C1, 0.0)
    expected_bandwidth, expected_margin = analytic(icp, kvco, n)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_budget_loop():
    # The plan's loop: 1.96 MHz and 65 degrees
    bandwidth, margin = loop_figures(28e-6, 250e6, 8, R, C1, 2.55e-12)
    assert bandwidth == pytest.approx(1.96e6, rel=0.01)
    assert margin == pytest.approx(65.3, abs=0.5)


def test_gain_moves_bandwidth_the_right_way():
    low, _ = loop_figures(14e-6, 250e6, 8, R, C1, 2.55e-12)
    high, _ = loop_figures(56e-6, 250e6, 8, R, C1, 2.55e-12)
    assert low < 1.96e6 < high


@pytest.mark.parametrize("bad", [0.0, -1e-6, float("nan")])
def test_bad_input_fails(bad):
    with pytest.raises(ValueError):
        loop_figures(bad, 250e6, 8, R, C1, 2.55e-12)
