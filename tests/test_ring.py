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


# SHIFT AGAINST THE BALANCE


@pytest.mark.parametrize("shift", [1.5 * PS, -4 * PS])
def test_shift_against_the_balance_crossings(shift):
    balance = 20 * NS + np.arange(2) * T_OUT
    times = 10 * NS + np.arange(40) * T_OUT
    times[(times > 29 * NS) & (times < 33 * NS)] += shift
    assert ring.shift_against(times, balance, 10 * NS) == pytest.approx(shift, abs=1e-16)


def test_shift_against_the_balance_averages_its_pairs():
    balance = 20 * NS + np.arange(2) * T_OUT
    times = 10 * NS + np.arange(40) * T_OUT
    times[16] += 1 * PS
    times[17] += 3 * PS
    assert ring.shift_against(times, balance, 10 * NS - 10 * PS) == pytest.approx(12 * PS, abs=1e-16)


def test_shift_against_the_balance_needs_partners():
    balance = 20 * NS + np.arange(2) * T_OUT
    times = 10 * NS + np.arange(40) * T_OUT
    with pytest.raises(ValueError, match="no partner"):
        ring.shift_against(times, balance, 10 * NS + T_OUT / 2)
    with pytest.raises(ValueError, match="no edges"):
        ring.shift_against([], balance, 0.0)
    with pytest.raises(ValueError, match="not strictly increasing"):
        ring.shift_against(times, balance[::-1], 0.0)


# FIGURES OF A RUN


def run_data(vdd=1.8, errors=None, beta=0.8, skew=0.0, point=0.9 * NS, step=5 * PS, edges=11, bb=True):
    """Waveforms of an injected run as the deck saves them.

    The ring runs at exactly N times the reference. errors maps a reference edge (from 1) to the
    error before its pulse, the sampled crossing of stage 3 after samp, and the pulse then moves
    the whole ring by -beta times that error. ph90 comes skew late.
    """
    errors = errors or {}
    base = 1 * NS
    crossing = base + T_OUT / 4 + 2 * T_OUT
    refs, samps, jumps, steps = [], [], [], []
    for k in range(1, edges + 1):
        error = errors.get(k, 0.0)
        refs.append(crossing - point - error)
        samps.append(crossing - error)
        jumps.append(crossing + T_OUT / 16)
        steps.append(-beta * error)
        crossing += ring.T_REF + steps[-1]
    t = np.arange(0.0, refs[-1] + 5.6 * NS, step)
    data = {"time": t}
    phase = np.zeros_like(t)
    for jump, moved in zip(jumps, steps):
        phase += np.where(t > jump, moved, 0.0)

    def windows(starts, width, edge=100 * PS):
        # each window crosses vdd/2 at its start, on edges of 100 ps
        level = np.zeros_like(t)
        for begin in starts:
            level += np.clip((t - begin) / edge + 0.5, 0, 1) - np.clip((t - begin - width) / edge + 0.5, 0, 1)
        return vdd * level

    def ramp(delay):
        # a triangle between 0 and vdd, rising through vdd/2 at delay and every T_OUT after
        cycle = ((t - delay - phase) / T_OUT + 0.25) % 1.0
        return vdd * np.where(cycle < 0.5, 2 * cycle, 2 - 2 * cycle)

    data["v(ref_in)"] = windows(refs, 5 * NS)
    data["v(xtop.samp)"] = windows(samps, 1 * NS)
    data["v(xtop.pulse)"] = windows([jump - 0.15 * NS for jump in jumps], 0.3 * NS)
    if bb:
        data["v(bb)"] = windows([samp + 0.5 * NS for samp, k in zip(samps, range(1, edges + 1))
                                 if errors.get(k, 0.0) > 0], 9 * NS)
    data["v(xtop.p0)"] = ramp(base - T_OUT / 8)
    data["v(xtop.n0)"] = ramp(base + 3 * T_OUT / 8)
    for k, node in enumerate(("p1", "p3", "n1", "n3")):
        data[f"v(xtop.{node})"] = ramp(base + k * T_OUT / 4)
    for k, name in enumerate(ring.PHASES):
        data[f"v({name})"] = ramp(base + k * T_OUT / 4 + 150 * PS + (skew if k == 1 else 0.0))
    return data


ERRORS = {8: -0.5 * PS, 10: 5 * PS, 11: -5 * PS}


def test_figures_of_a_run_with_errors_before_the_pulse():
    figures = ring.figures(run_data(errors=ERRORS), 1.8)
    assert figures["delta_ps_pos"] == pytest.approx(5.0, abs=0.01)
    assert figures["delta_ps_neg"] == pytest.approx(-5.0, abs=0.01)
    assert figures["stage0_ps_pos"] == pytest.approx(1.0, abs=0.01)
    assert figures["stage0_ps_neg"] == pytest.approx(-1.0, abs=0.01)
    assert figures["step_ps_pos"] == pytest.approx(-4.0, abs=0.01)
    assert figures["step_ps_neg"] == pytest.approx(4.0, abs=0.01)
    assert figures["quad_balance_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["quad_pos_deg"] == pytest.approx(degrees(4 * PS), abs=0.01)
    assert figures["quad_neg_deg"] == pytest.approx(degrees(4 * PS), abs=0.01)
    assert figures["quad_error_deg"] == pytest.approx(degrees(4 * PS), abs=0.01)
    assert figures["injected_pos_deg"] == pytest.approx(degrees(4 * PS), abs=0.01)
    assert figures["quiet_quad_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["ring_quad_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["buffer_spread_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["lock_step_ps"] == pytest.approx(0.5, abs=0.02)
    assert (figures["bb_balance"], figures["bb_pos"], figures["bb_neg"]) == (0, 1, 0)


def test_error_is_taken_against_the_balance_period():
    errors = {9: 2 * PS, 10: 7 * PS, 11: -3 * PS}
    figures = ring.figures(run_data(errors=errors, beta=0.6), 1.8)
    assert figures["delta_ps_pos"] == pytest.approx(5.0, abs=0.01)
    assert figures["delta_ps_neg"] == pytest.approx(-5.0, abs=0.01)
    assert figures["step_ps_pos"] == pytest.approx(-3.0, abs=0.01)
    assert figures["quad_balance_deg"] == pytest.approx(degrees(1.2 * PS), abs=0.01)
    assert figures["quad_pos_deg"] == pytest.approx(degrees(4.2 * PS), abs=0.01)


@pytest.mark.parametrize("skew, worse", [(1 * PS, "neg"), (-1 * PS, "pos")])
def test_the_worse_sign_is_taken(skew, worse):
    # A late ph90 adds to the step of one sign on the spacing that the pulse lands on
    figures = ring.figures(run_data(errors=ERRORS, skew=skew), 1.8)
    better = {"pos": "neg", "neg": "pos"}[worse]
    assert figures[f"quad_{worse}_deg"] == pytest.approx(degrees(5 * PS), abs=0.01)
    assert figures[f"quad_{better}_deg"] == pytest.approx(degrees(3 * PS), abs=0.01)
    assert figures["quad_error_deg"] == figures[f"quad_{worse}_deg"]
    assert figures["quiet_quad_error_deg"] == pytest.approx(degrees(1 * PS), abs=0.01)
    assert figures["buffer_spread_ps"] == pytest.approx(1.0, abs=0.1)


def test_figures_need_one_pulse_in_each_period():
    data = run_data(errors=ERRORS)
    data["v(xtop.pulse)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="0 injection pulses"):
        ring.figures(data, 1.8)


@pytest.mark.parametrize("name", ["v(ph90)", "v(bb)", "v(xtop.p0)", "v(xtop.samp)"])
def test_figures_need_every_vector(name):
    data = run_data(errors=ERRORS)
    del data[name]
    with pytest.raises(ValueError, match=name.replace("(", "\\(").replace(")", "\\)")):
        ring.figures(data, 1.8)


def test_figures_need_reference_edges():
    with pytest.raises(ValueError, match="reference edges"):
        ring.figures(run_data(errors=ERRORS, edges=10), 1.8)


def test_check_fails_an_error_off_delta_or_a_moving_lock():
    figures = ring.figures(run_data(errors=ERRORS), 1.8)
    ring.check(figures, 5 * PS)
    with pytest.raises(RuntimeError, match="reached 5.00 ps, not 4.00 ps"):
        ring.check(figures, 4 * PS)
    swapped = ring.figures(run_data(errors={10: -5 * PS, 11: 5 * PS}), 1.8)
    with pytest.raises(RuntimeError, match="reached -5.00 ps, not 5.00 ps"):
        ring.check(swapped, 5 * PS)
    with pytest.raises(RuntimeError, match="lock still moved"):
        ring.check({**figures, "lock_step_ps": 12.0}, 5 * PS)


# BUDGET LINES


def test_pulse_effect_compares_the_injected_cycle_with_the_pulse_off():
    on = ring.period_view(run_data(errors={9: 2 * PS}), 1.8, 9)
    off = ring.period_view(run_data(), 1.8, 9)
    off["sequence"] = off["sequence"].copy()
    off["sequence"][22:] += 1 * PS  # in the injected cycle
    off["sequence"][5:] += 3 * PS  # far from the pulse
    lines = ring.pulse_effect(on, off)
    assert lines["injected_on_deg"] == pytest.approx(degrees(1.6 * PS), abs=0.01)
    assert lines["injected_off_deg"] == pytest.approx(degrees(1 * PS), abs=0.01)
    assert lines["pulse_effect_deg"] == pytest.approx(degrees(1.6 * PS), abs=0.01)
    off["sequence"] = off["sequence"] + T_OUT / 2
    with pytest.raises(ValueError, match="line up"):
        ring.pulse_effect(on, off)


def test_kickback_is_the_shift_between_the_two_decisions():
    high = ring.period_view(run_data(errors={9: 1 * PS}), 1.8, 9)
    low = ring.period_view(run_data(errors={9: -1 * PS}), 1.8, 9)
    assert (high["decision"], low["decision"]) == (1, 0)
    lines = ring.kickback(high, low, high)
    # Against its reference edge, the sampled crossing comes 2 ps later in the first run and
    # the pulse before the ph90 edge takes back 1.6 ps of it.
    assert lines["kick_ph90_ps"] == pytest.approx(0.4, abs=0.02)
    assert lines["offset_ph90_ps"] == pytest.approx(0.0, abs=0.02)
    assert lines["kick_spacing_deg"] == pytest.approx(degrees(1.6 * PS), abs=0.01)
    with pytest.raises(ValueError, match="did not hold"):
        ring.kickback(high, high, high)
    with pytest.raises(ValueError, match="twice the offset"):
        ring.kickback(high, low, low)


def test_kickback_takes_out_the_offset_own_shift():
    # The offset alone moves ph90 by 0.3 ps for each f, the decision by 0.4 ps more
    high = ring.period_view(run_data(errors={9: 1 * PS}), 1.8, 9)
    low = ring.period_view(run_data(errors={9: -1 * PS}), 1.8, 9)
    higher = ring.period_view(run_data(errors={9: 1 * PS}), 1.8, 9)
    for view, moved in ((high, 0.3 * PS), (low, -0.3 * PS), (higher, 0.6 * PS)):
        view["spine"] = [edges + (moved if k == 1 else 0.0) for k, edges in enumerate(view["spine"])]
    lines = ring.kickback(high, low, higher)
    assert lines["kick_ph90_ps"] == pytest.approx(0.4, abs=0.02)
    assert lines["offset_ph90_ps"] == pytest.approx(0.3, abs=0.02)
    assert lines["kick_ph270_ps"] == pytest.approx(0.4, abs=0.02)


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


def test_forced_sampler_puts_a_source_on_each_input():
    text = ring.forced_sampler(ring.bench_top(ring.TOP.read_text()))
    assert "Xbb vdd_bbpd vss bb_inp bb_inn samp bb bbpd\n" in text
    assert "Vbb_inp bb_inp p3 {bb_offset/2}\n" in text
    assert "Vbb_inn bb_inn n3 {-bb_offset/2}\n" in text
    assert "Xbbpol vdd_bbpd vss n1 p1 samp bbpol bbpd" in text
    with pytest.raises(ValueError, match="no line"):
        ring.forced_sampler(text)


def test_band_search_starts_inside_the_bands_at_every_process():
    processes = {corner.process for corner in ring.spicerun.CORNERS.values()}
    assert set(ring.FIRST_BAND) == processes
    assert all(0 <= band <= 7 for band in ring.FIRST_BAND.values())
