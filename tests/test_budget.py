# ----------------------------------------------------------------------------
# test_budget.py  Pulse cursors, tap codes and budget parsing
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lane import budget, pulse
from lane.budget import BudgetError
from lane.deck import UI
from lane.measure import MeasureError


def _response(h, t_peak, t):
    """Triangles of one UI half-width at each cursor."""
    out = np.zeros_like(t)
    for k, height in enumerate(h):
        out += height * np.clip(1 - np.abs(t - t_peak - (k - 1) * UI) / UI, 0, None)
    return out


def test_cursors_known_answer():
    t = np.linspace(0, 10e-9, 20001)
    response = _response([0.01, 0.2, 0.08, 0.03, 0.01], 4e-9, t)
    t_cursor, taps = pulse.cursors(t, response, bit_start=3e-9)
    assert t_cursor == pytest.approx(1e-9, abs=1e-12)
    assert taps == pytest.approx([0.01, 0.2, 0.08, 0.03, 0.01], abs=1e-4)


def test_cursors_reject_negative_and_short_responses():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pulse.cursors(t, -np.ones_like(t), 0.0)
    with pytest.raises(MeasureError):
        pulse.cursors(t, _response([0, 0.2, 0, 0, 0], 9.5e-9, t), 0.0)
    with pytest.raises(MeasureError):
        pulse.cursors(t, np.ones(10), 0.0)


def test_pulse_response_sign_and_scale():
    assert pulse.pulse_response(None, [0.3, 0.1], [-0.1, -0.1]) == pytest.approx([0.2, 0.1])


def test_clock_offset_modulo_two_ui():
    t = np.linspace(0, 12e-9, 120001)
    clock = np.sin(2 * np.pi * 1.5e9 * (t - 100e-12))
    assert pulse.clock_offset(t, clock, 8e-9) == pytest.approx(100e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        pulse.clock_offset(t, np.ones_like(t), 0)


def test_tap_codes_round_and_clip():
    codes = budget.tap_codes(50.0, -8.0, 4.0, 4.2)
    assert codes == {"tap1": 12, "tap2": -2, "tap3": 2}
    codes = budget.tap_codes(500.0, 100.0, -100.0, 4.2)
    assert codes == {"tap1": 31, "tap2": 15, "tap3": -15}
    assert budget.tap_codes(-10.0, 0.0, 0.0, 4.2)["tap1"] == 0
    with pytest.raises(BudgetError):
        budget.tap_codes(10.0, 0.0, 0.0, 0.0)


def test_h1_ratio_limits_in_both_directions():
    assert budget.h1_ratio_ok(100.0, 30.0) == (True, 0.3)
    assert budget.h1_ratio_ok(100.0, 10.0)[0] is False
    assert budget.h1_ratio_ok(100.0, 70.0)[0] is False
    with pytest.raises(BudgetError):
        budget.h1_ratio_ok(0.0, 10.0)


def test_parse_figures_reads_signoff_line():
    text = "pulse tt: h0_mv=120.5, ts3=1e-9..2e-9, h1_mv=40\nrow x ...\n"
    assert budget.parse_figures(text, "pulse", "tt", ["h1_mv", "h0_mv"]) == {"h0_mv": 120.5,
                                                                           "h1_mv": 40.0}


def test_parse_figures_fails_on_missing_or_garbled_output():
    with pytest.raises(BudgetError):
        budget.parse_figures("nothing here", "pulse", "tt", ["h0_mv"])
    with pytest.raises(BudgetError):
        budget.parse_figures("pulse tt: h0_mv=none", "pulse", "tt", ["h0_mv"])
    with pytest.raises(BudgetError):
        budget.parse_figures("pulse tt: h1_mv=2", "pulse", "tt", ["h0_mv"])
    with pytest.raises(BudgetError):
        budget.parse_figures("pulse tt: the command of bench pulse exited with 1", "pulse", "tt",
                             ["h0_mv"])
    with pytest.raises(BudgetError):
        budget.parse_figures("pulse ss: h0_mv=1", "pulse", "tt", ["h0_mv"])
