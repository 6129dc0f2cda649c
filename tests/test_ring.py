import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import ring  # noqa: E402

PS = 1e-12
NS = 1e-9
T_OUT = 1.25 * NS


def quadrature(cycles=10, start=1 * NS, skew=(0.0, 0.0, 0.0, 0.0), period=T_OUT):
    """Rising edges of four ideal phases, each moved by its skew in seconds."""
    base = start + np.arange(cycles) * period
    return [base + k * period / 4 + skew[k] for k in range(4)]


def degrees(seconds):
    return seconds / T_OUT * 360.0


# SPACING


def test_ideal_quadrature_is_zero():
    edges = quadrature()
    assert ring.quadrature_error_deg(edges, 0.0, T_OUT) == pytest.approx(0.0, abs=1e-9)
    np.testing.assert_allclose(ring.spacings_deg(edges, 0.0, T_OUT), 90.0, atol=1e-9)


def test_sequence_spans_eight_cycles_from_the_first_ph0_after_start():
    edges = quadrature(cycles=12)
    sequence = ring.phase_sequence(edges, 2.6 * NS)
    assert sequence.size == 33
    assert sequence[0] == pytest.approx(1 * NS + 2 * T_OUT)
    assert sequence[-1] - sequence[0] == pytest.approx(8 * T_OUT)


def test_late_phase_gives_its_skew():
    skew = 10 * PS
    edges = quadrature(skew=(0.0, skew, 0.0, 0.0))
    spacings = ring.spacings_deg(edges, 0.0, T_OUT)
    np.testing.assert_allclose(spacings[0::4], 90.0 + degrees(skew))
    np.testing.assert_allclose(spacings[1::4], 90.0 - degrees(skew))
    assert ring.quadrature_error_deg(edges, 0.0, T_OUT) == pytest.approx(degrees(skew))
    assert degrees(skew) == pytest.approx(2.88)


def test_figure_is_in_degrees_of_the_given_period():
    period = 1 / 700e6
    edges = quadrature(skew=(0.0, 0.0, 5 * PS, 0.0), period=period)
    assert ring.quadrature_error_deg(edges, 0.0, period) == pytest.approx(5 * PS / period * 360.0)
    assert ring.quadrature_error_deg(edges, 0.0, T_OUT) > 10.0


def test_one_disturbed_edge_is_caught_in_its_own_cycle():
    edges = quadrature()
    edges[0] = edges[0].copy()
    edges[0][4] -= 20 * PS
    assert ring.quadrature_error_deg(edges, 0.0, T_OUT) == pytest.approx(degrees(20 * PS))


@pytest.mark.parametrize("early, late", [(3 * PS, 7 * PS), (7 * PS, 3 * PS)])
def test_worst_taken_whatever_its_sign(early, late):
    # ph90 early and ph270 late by unequal amounts, in both orders
    edges = quadrature(skew=(0.0, -early, 0.0, late))
    assert ring.quadrature_error_deg(edges, 0.0, T_OUT) == pytest.approx(degrees(max(early, late)))


def test_quiet_figure_leaves_out_the_injected_cycle():
    edges = quadrature()
    edges[0] = edges[0].copy()
    edges[0][4] -= 20 * PS
    edges[2] = edges[2].copy()
    edges[2][7] += 4 * PS
    pulse = edges[0][4]
    assert ring.quadrature_error_deg(edges, 0.0, T_OUT) == pytest.approx(degrees(20 * PS))
    assert ring.quiet_error_deg(edges, 0.0, T_OUT, pulse, T_OUT) == pytest.approx(degrees(4 * PS))


def test_quiet_figure_needs_a_spacing_away_from_the_pulse():
    with pytest.raises(ValueError, match="near the pulse"):
        ring.quiet_error_deg(quadrature(), 0.0, T_OUT, 6 * NS, 20 * NS)


def test_swapped_phases_fail():
    edges = quadrature()
    with pytest.raises(ValueError, match="out of order"):
        ring.phase_sequence([edges[0], edges[3], edges[2], edges[1]], 0.0)


def test_inverted_phase_fails():
    # ph90 taken from the wrong node sits 180 degrees away, after ph180
    edges = quadrature()
    with pytest.raises(ValueError, match="out of order"):
        ring.phase_sequence([edges[0], edges[1] + T_OUT / 2, edges[2], edges[3]], 0.0)


def test_missing_phase_edge_fails():
    edges = quadrature()
    edges[2] = np.delete(edges[2], 3)
    with pytest.raises(ValueError, match="out of order"):
        ring.phase_sequence(edges, 0.0)


def test_too_few_cycles_fail():
    with pytest.raises(ValueError, match="too few edges"):
        ring.phase_sequence(quadrature(cycles=8), 0.0)


def test_garbled_input_fails():
    edges = quadrature()
    with pytest.raises(ValueError, match="4 phases"):
        ring.phase_sequence(edges[:3], 0.0)
    with pytest.raises(ValueError, match="no edges"):
        ring.phase_sequence([edges[0], [], edges[2], edges[3]], 0.0)
    with pytest.raises(ValueError, match="non-finite"):
        ring.phase_sequence([edges[0], np.full(10, np.nan), edges[2], edges[3]], 0.0)
    with pytest.raises(ValueError, match="not numeric"):
        ring.phase_sequence([edges[0], ["a"] * 10, edges[2], edges[3]], 0.0)
    with pytest.raises(ValueError, match="not strictly increasing"):
        ring.phase_sequence([edges[0], edges[1][::-1], edges[2], edges[3]], 0.0)
    with pytest.raises(ValueError, match="period"):
        ring.spacings_deg(edges, 0.0, 0.0)


# BUFFER SPREAD


def buffers(delays, cycles=10):
    inputs = quadrature(cycles)
    return inputs, [edge + delay for edge, delay in zip(inputs, delays)]


def test_equal_buffers_have_no_spread():
    inputs, outputs = buffers([150 * PS] * 4)
    np.testing.assert_allclose(ring.buffer_delays(inputs, outputs, 0.0, 20 * NS), 150 * PS)
    assert ring.delay_spread(inputs, outputs, 0.0, 20 * NS) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("delays", [(150, 156, 151, 153), (156, 150, 153, 151)])
def test_spread_is_largest_minus_smallest_in_either_order(delays):
    inputs, outputs = buffers([d * PS for d in delays])
    assert ring.delay_spread(inputs, outputs, 0.0, 20 * NS) == pytest.approx(6 * PS)


def test_one_slow_cycle_leaves_the_median():
    inputs, outputs = buffers([150 * PS, 152 * PS, 150 * PS, 150 * PS])
    outputs[0] = outputs[0].copy()
    outputs[0][4] += 90 * PS
    np.testing.assert_allclose(ring.buffer_delays(inputs, outputs, 0.0, 20 * NS),
                               [150 * PS, 152 * PS, 150 * PS, 150 * PS])


def test_window_limits_the_edges():
    inputs, outputs = buffers([150 * PS] * 4)
    outputs[1] = outputs[1].copy()
    outputs[1][8:] += 20 * PS
    late = ring.buffer_delays(inputs, outputs, 10 * NS, 20 * NS)
    assert late[1] == pytest.approx(170 * PS)
    assert ring.buffer_delays(inputs, outputs, 0.0, 9 * NS)[1] == pytest.approx(150 * PS)


def test_buffer_on_the_wrong_node_fails():
    inputs, outputs = buffers([150 * PS] * 4)
    with pytest.raises(ValueError, match="half a period"):
        ring.buffer_delays([inputs[0], inputs[1], inputs[0], inputs[3]], outputs, 0.0, 20 * NS)


def test_buffer_input_missing_or_garbled_fails():
    inputs, outputs = buffers([150 * PS] * 4)
    with pytest.raises(ValueError, match="no edges"):
        ring.buffer_delays([inputs[0], [], inputs[2], inputs[3]], outputs, 0.0, 20 * NS)
    with pytest.raises(ValueError, match="one list"):
        ring.buffer_delays(inputs[:3], outputs, 0.0, 20 * NS)
    with pytest.raises(ValueError, match="no edge in the window"):
        ring.buffer_delays(inputs, outputs, 30 * NS, 40 * NS)
    with pytest.raises(ValueError, match="ahead of every input"):
        ring.buffer_delays([edge + 1 * NS for edge in inputs], outputs, 0.0, 20 * NS)
    with pytest.raises(ValueError, match="non-finite"):
        ring.buffer_delays([np.full(10, np.inf)] + inputs[1:], outputs, 0.0, 20 * NS)


# FIGURES OF A RUN


def run_data(vdd=1.8, step=5 * PS, stop=40 * NS, skew=0.0):
    """Waveforms of a locked run as the deck saves them: reference, ring nodes, spine."""
    t = np.arange(0.0, stop, step)
    data = {"time": t}

    def square(delay, period, width=None):
        phase = ((t - delay) / period) % 1.0
        return vdd * (phase < (0.5 if width is None else width / period))

    def ramp(delay, period):
        # a triangle between 0 and vdd, rising through vdd/2 at delay
        phase = ((t - delay) / period + 0.25) % 1.0
        return vdd * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)

    data["v(ref_in)"] = square(0.8 * NS, 10 * NS, 5 * NS)
    data["v(xtop.pulse)"] = square(1.7 * NS, 10 * NS, 0.3 * NS)
    for k, node in enumerate(("p1", "p3", "n1", "n3")):
        data[f"v(xtop.{node})"] = ramp(1 * NS + k * T_OUT / 4, T_OUT)
    for k, phase in enumerate(ring.PHASES):
        data[f"v({phase})"] = ramp(1 * NS + k * T_OUT / 4 + 150 * PS + (skew if k == 2 else 0.0), T_OUT)
    return data


def test_figures_of_a_clean_run():
    figures = ring.figures(run_data(), 1.8, 4)
    assert figures["quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["ring_quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["buffer_spread_ps"] == pytest.approx(0.0, abs=0.2)
    assert figures["quiet_quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["lock_step_ps"] == pytest.approx(0.0, abs=0.2)


def test_figures_trace_a_slow_buffer():
    figures = ring.figures(run_data(skew=8 * PS), 1.8, 4)
    assert figures["quad_error_deg"] == pytest.approx(degrees(8 * PS), abs=0.05)
    assert figures["buffer_spread_ps"] == pytest.approx(8.0, abs=0.2)
    assert figures["ring_quad_error_deg"] == pytest.approx(0.0, abs=0.05)


def test_figures_need_one_pulse_in_the_final_period():
    data = run_data()
    data["v(xtop.pulse)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="0 injection pulses"):
        ring.figures(data, 1.8, 4)


def test_figures_need_every_vector():
    data = run_data()
    del data["v(ph90)"]
    with pytest.raises(ValueError, match="v\\(ph90\\)"):
        ring.figures(data, 1.8, 4)


def test_figures_need_reference_edges():
    data = run_data(stop=8 * NS)
    with pytest.raises(ValueError, match="reference edges"):
        ring.figures(data, 1.8, 4)


# NETLIST


def test_bench_top_keeps_the_deck_order():
    text = ring.bench_top(ring.TOP.read_text())
    header = text.splitlines()[0].split()
    assert header[1] == ring.BENCH_TOP
    assert header[2:] == ring.PORTS
    for instance in ring.REMOVED:
        assert f"\n{instance} " not in text


def test_bench_top_refuses_changed_wiring():
    text = ring.TOP.read_text().replace("Xout270 vdd_outbuf vss n3 ph270 outbuf", "Xout270 vdd_outbuf vss n3 ph271 outbuf")
    with pytest.raises(ValueError, match="ports"):
        ring.bench_top(text)


def test_band_search_starts_inside_the_bands_at_every_process():
    processes = {corner.process for corner in ring.spicerun.CORNERS.values()}
    assert set(ring.FIRST_BAND) == processes
    assert all(0 <= band <= 7 for band in ring.FIRST_BAND.values())
