# ----------------------------------------------------------------------------
# test_measure.py  Lane measurements on signals with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from board.tx import prbs7
from lane import measure
from lane.measure import MeasureError


# ---- Edges -------------------------------------------------------------------

def test_crossings_rising_and_falling():
    t = np.linspace(0, 3.9e-9, 3901)
    v = np.sin(2 * np.pi * 1e9 * t)
    rising = measure.crossings(t, v, 0.0, rising=True)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-13)


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.5)


# ---- Word capture ------------------------------------------------------------

def _clock_and_bits(words, period=1e-9, vdd=1.8):
    t = np.arange(0, period * (len(words) + 1), period / 100)
    clock = np.where((t % period) >= period / 2, vdd, 0.0)
    waves = []
    for bit in range(len(words[0])):
        wave = np.zeros_like(t)
        for index, word in enumerate(words):
            inside = (t >= index * period + 0.1 * period) & (t < (index + 1) * period + 0.1 * period)
            wave[inside] = vdd * word[bit]
        waves.append(wave)
    return t, clock, waves


def test_capture_words_reads_bit_zero_first():
    words = [[1, 0, 0], [0, 1, 1], [1, 1, 0]]
    t, clock, waves = _clock_and_bits(words)
    edges, read = measure.capture_words(t, waves, clock, 1.8, delay=0.3e-9)
    assert read[:3] == words
    assert measure.words_to_bits(read[:2]) == [1, 0, 0, 0, 1, 1]


def test_capture_words_marks_mid_rail_unknown():
    words = [[1], [0]]
    t, clock, waves = _clock_and_bits(words)
    waves[0][:] = 0.9
    _, read = measure.capture_words(t, waves, clock, 1.8, delay=0.3e-9)
    assert read[0] == [-1]


def test_capture_words_missing_input_fails():
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(MeasureError):
        measure.capture_words(t, [], np.zeros(10), 1.8, 0)
    with pytest.raises(MeasureError):
        measure.capture_words(t, [np.zeros(9)], np.zeros(10), 1.8, 0)


# ---- PRBS compare ------------------------------------------------------------

def test_compare_clean_stream_locks_after_garbage():
    reference = prbs7(127)
    received = [0] * 20 + [1, 1, 1 - reference[39]] + reference[40:] + reference * 2
    errors, compared, position, phase = measure.align_and_compare(received, reference)
    assert errors == 0
    assert position == 23
    assert phase == 40
    assert compared == len(received) - 23


def test_compare_counts_each_error_once():
    reference = prbs7(127)
    received = list(reference * 3)
    received[100] ^= 1
    received[200] ^= 1
    received[201] = -1
    errors, compared, position, _ = measure.align_and_compare(received, reference)
    assert position == 0
    assert errors == 3
    assert compared == 381


def test_compare_never_locks_on_zeros():
    reference = prbs7(127)
    errors, compared, position, _ = measure.align_and_compare([0] * 300, reference)
    assert compared == 0 and position is None and errors is None


def test_compare_inverted_stream_does_not_lock():
    reference = prbs7(127)
    inverted = [1 - bit for bit in reference * 2]
    _, compared, _, _ = measure.align_and_compare(inverted, reference)
    assert compared == 0


def test_compare_rejects_garbled_reference():
    with pytest.raises(MeasureError):
        measure.align_and_compare([0, 1], [])
    with pytest.raises(MeasureError):
        measure.align_and_compare([0, 1], [0, 2, 1])


# ---- Eye ---------------------------------------------------------------------

def test_eye_height_is_inner_opening():
    values = [0.05, -0.04, 0.03, -0.06, 0.08]
    bits = [1, 0, 1, 0, 1]
    assert measure.eye_height(values, bits) == pytest.approx(0.03 - (-0.04))


def test_eye_height_closed_is_negative():
    assert measure.eye_height([0.01, 0.02], [1, 0]) == pytest.approx(-0.01)
    assert measure.eye_height([0.02, 0.01], [0, 1]) == pytest.approx(-0.01)


def test_eye_height_needs_both_levels():
    with pytest.raises(MeasureError):
        measure.eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(MeasureError):
        measure.eye_height([0.1], [1, 0])


# ---- Supply ------------------------------------------------------------------

def test_peak_to_peak_window():
    t = np.linspace(0, 100e-9, 10001)
    v = 1.8 + 0.03 * np.sin(2 * np.pi * 0.2e9 * t)
    v[t < 10e-9] += 0.5
    assert measure.peak_to_peak(t, v, 20e-9, 100e-9) == pytest.approx(0.06, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(t, v, 200e-9, 300e-9)


def test_weaker_rail_in_both_orders():
    assert measure.weaker_rail(0.060, 0.055) == 0.055
    assert measure.weaker_rail(0.055, 0.060) == 0.055


def test_energy_per_bit_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    voltage = np.full_like(t, 1.8)
    current = np.full_like(t, 10e-3)
    energy = measure.energy_per_bit(t, voltage, current, 0, 100e-9, 1 / 3e9)
    assert energy == pytest.approx(1.8 * 10e-3 / 3e9, rel=1e-6)


def test_energy_per_bit_rejects_empty_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, t, t, 1e-9, 1e-9, 1e-10)


# ---- Eye plot folding --------------------------------------------------------

def test_fold_aligns_traces_on_instants():
    from lane import plot_eye
    from lane.deck import UI
    t = np.linspace(0, 20 * UI, 20001)
    values = np.where((t % (2 * UI)) < UI, 1.0, -1.0)
    axis, traces = plot_eye.fold(t, values, [3.5 * UI, 5.5 * UI, 100 * UI])
    assert traces.shape == (2, len(axis))
    centre = np.argmin(np.abs(axis))
    assert traces[:, centre] == pytest.approx([-1.0, -1.0])
    with pytest.raises(MeasureError):
        plot_eye.fold(t, values, [100 * UI])
