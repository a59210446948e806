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


# ---- Read instant ------------------------------------------------------------

def test_read_instant_parses_the_include(tmp_path):
    path = tmp_path / "read_instant.spice"
    path.write_text("* header\n.param t_read = 35p\n")
    assert measure.read_instant(path) == pytest.approx(35e-12)
    path.write_text(".PARAM t_read=0.04n\n")
    assert measure.read_instant(path) == pytest.approx(40e-12)


def test_read_instant_of_the_project_is_set():
    from lane.run import READ_INSTANT
    assert 0 < measure.read_instant(READ_INSTANT) < 100e-12


def test_read_instant_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "read_instant.spice"
    with pytest.raises(MeasureError):
        measure.read_instant(path)
    path.write_text("* t_read = 35p, but no param\n")
    with pytest.raises(MeasureError):
        measure.read_instant(path)
    path.write_text(".param t_read = 35p\n.param t_read = 30p\n")
    with pytest.raises(MeasureError):
        measure.read_instant(path)
    path.write_text(".param t_read = 35\n")
    with pytest.raises(MeasureError):
        measure.read_instant(path)


def test_read_instants_precede_the_crossing_of_one_edge():
    t = np.linspace(0, 3.5e-9, 35001)
    clock = np.sin(2 * np.pi * 0.5e9 * t)
    ramp = t * 1e9
    rising = measure.read_instants(t, clock, 35e-12, rising=True)
    falling = measure.read_instants(t, clock, 35e-12, rising=False)
    assert rising == pytest.approx([2e-9 - 35e-12], abs=1e-14)
    assert falling == pytest.approx([1e-9 - 35e-12, 3e-9 - 35e-12], abs=1e-14)
    assert np.interp(rising, t, ramp) == pytest.approx([1.965], abs=1e-4)
    assert np.interp(falling[0], t, ramp) == pytest.approx(0.965, abs=1e-4)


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


# ---- Residual ISI -------------------------------------------------------------

def _isi_samples(weights, count=400, offset=0.003, cursor=0.15):
    bits = np.resize(prbs7(127), count)
    symbols = 2.0 * bits - 1
    values = offset + cursor * symbols
    for delay, weight in enumerate(weights, start=1):
        values[delay:] += weight * symbols[:-delay]
    return values, bits


def test_residual_isi_known_answer():
    values, bits = _isi_samples((0.012, -0.004, 0.0025))
    assert measure.residual_isi(values, bits) == pytest.approx([0.012, -0.004, 0.0025], abs=1e-4)


def test_residual_isi_sign_follows_the_previous_bit():
    values, bits = _isi_samples((-0.012, 0.0, 0.0))
    residual = measure.residual_isi(values, bits)
    assert residual[0] == pytest.approx(-0.012, abs=1e-4)
    assert residual[1] == pytest.approx(0.0, abs=1e-4)


def test_residual_isi_rejects_bad_input():
    values, bits = _isi_samples((0.01, 0.0, 0.0))
    with pytest.raises(MeasureError):
        measure.residual_isi(values[:10], bits[:10])
    with pytest.raises(MeasureError):
        measure.residual_isi(values, bits[:-1])
    garbled = values.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        measure.residual_isi(garbled, bits)
    with pytest.raises(MeasureError):
        measure.residual_isi(values, np.zeros_like(bits))


# ---- Error path --------------------------------------------------------------

def _error_case(latency=3, count=60, level=0.0):
    """Words read every 8 even instants, d[14] `latency` instants before the last one."""
    step = 2 / 3e9
    instants = np.arange(8 * count + 40) * step
    bits = np.resize(prbs7(127), len(instants))
    even_values = np.where(bits == 1, 0.1, -0.1) + 0.01 * np.sin(np.arange(len(instants)))
    error_values = even_values - level
    read_times, words, errors = [], [], []
    for word in range(4, count):
        last = 8 * word + 7
        read_times.append(instants[last] + 0.5 * step)
        first = last - latency - 7
        even = bits[first:first + 8]
        words.append([int(even[k // 2]) if k % 2 == 0 else 0 for k in range(16)])
        errors.append([int(value > 0) for value in error_values[first:first + 8]])
    return read_times, words, errors, instants, even_values, error_values


def test_error_path_clean_case():
    case = _error_case()
    mismatches, compared = measure.error_path(*case, guard=0.01)
    assert mismatches == 0
    assert compared == 8 * (60 - 4)


def test_error_path_finds_the_latency():
    for latency in (0, 5, 17):
        read_times, words, _, instants, even_values, _ = _error_case(latency)
        even_words = [word[0::2] for word in words]
        assert measure.even_latency(read_times, even_words, instants, even_values, 0.01) == latency


def test_error_path_guard_band_in_both_directions():
    read_times, words, errors, instants, even_values, _ = _error_case(level=0.1)
    error_values = even_values - 0.1
    _, narrow = measure.error_path(read_times, words, errors, instants, even_values,
                                   error_values, guard=0.001)
    _, wide = measure.error_path(read_times, words, errors, instants, even_values,
                                 error_values, guard=0.02)
    assert wide < narrow


def test_error_path_stuck_or_inverted_bits_mismatch():
    read_times, words, errors, instants, even_values, error_values = _error_case()
    stuck = [[0] * 8 for _ in errors]
    mismatches, compared = measure.error_path(read_times, words, stuck, instants, even_values,
                                              error_values, 0.01)
    assert mismatches > compared // 4
    inverted = [[1 - bit for bit in word] for word in errors]
    mismatches, compared = measure.error_path(read_times, words, inverted, instants, even_values,
                                              error_values, 0.01)
    assert mismatches == compared


def test_error_path_rejects_garbled_input():
    read_times, words, errors, instants, even_values, error_values = _error_case()
    with pytest.raises(MeasureError):
        measure.error_path(read_times, words[:-1], errors, instants, even_values, error_values, 0.01)
    with pytest.raises(MeasureError):
        measure.error_path(read_times, words, [word[:7] for word in errors], instants, even_values,
                           error_values, 0.01)
    with pytest.raises(MeasureError):
        measure.error_path(read_times, words, errors, instants, even_values[:-1], error_values, 0.01)
    generator = np.random.default_rng(7)
    noise = [list(generator.integers(0, 2, 16)) for _ in words]
    with pytest.raises(MeasureError):
        measure.error_path(read_times, noise, errors, instants, even_values, error_values, 0.01)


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
