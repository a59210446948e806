# ----------------------------------------------------------------------------
# test_pulse.py  Pulse cursors and the clock delay for the read instant
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lane import pulse
from lane.deck import UI
from lane.measure import MeasureError


def _response(peak_time, t):
    """A triangle of 200 mV peak with 40 mV one UI later."""
    response = np.interp(t, [peak_time - UI, peak_time, peak_time + UI, peak_time + 2 * UI],
                         [0.0, 0.2, 0.04, 0.0])
    return response


def test_pulse_response_is_half_the_difference():
    assert pulse.pulse_response(None, [0.3, 0.1], [0.1, 0.1]) == pytest.approx([0.1, 0.0])


def test_cursors_known_answer():
    t = np.linspace(0, 20 * UI, 20001)
    t_cursor, taps = pulse.cursors(t, _response(10 * UI, t), 9.5 * UI)
    assert t_cursor == pytest.approx(0.5 * UI, abs=1e-13)
    assert taps == pytest.approx([0.0, 0.2, 0.04, 0.0, 0.0], abs=1e-4)


def test_cursors_reject_a_negative_or_short_response():
    t = np.linspace(0, 20 * UI, 2001)
    with pytest.raises(MeasureError):
        pulse.cursors(t, -_response(10 * UI, t), 9.5 * UI)
    with pytest.raises(MeasureError):
        pulse.cursors(t, _response(19 * UI, t), 9.5 * UI)


def test_clock_delay_puts_the_read_instant_on_the_cursor():
    bit_start, t_cursor, t_clock, t_read = 52 * UI, 150e-12, 75e-12, 35e-12
    delay = pulse.clock_delay(bit_start, t_cursor, t_clock, t_read)
    assert delay == pytest.approx(110e-12, abs=1e-15)
    # the crossing lands t_read after the cursor, modulo one UI
    crossing = t_clock + delay
    cycles = (crossing - t_read - (bit_start + t_cursor)) / UI
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert pulse.clock_delay(bit_start, t_cursor, t_clock, 0.0) == pytest.approx(75e-12, abs=1e-15)


def test_clock_offset_takes_the_rising_crossing():
    t = np.linspace(0, 12e-9, 120001)
    clock = np.sin(2 * np.pi * 1.5e9 * (t - 100e-12))
    assert pulse.clock_offset(t, clock, 8e-9) == pytest.approx(100e-12, abs=1e-13)
    assert pulse.clock_offset(t, -clock, 8e-9) == pytest.approx(100e-12 + UI, abs=1e-13)
    with pytest.raises(MeasureError):
        pulse.clock_offset(t, clock, 13e-9)
