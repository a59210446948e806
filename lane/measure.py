# ----------------------------------------------------------------------------
# measure.py  Word capture, PRBS compare, eye, bounce, energy
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, *waves):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("time vector missing or too short")
    if not np.all(np.diff(t) >= 0):
        raise MeasureError("time vector is not monotonic")
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape:
            raise MeasureError("waveform and time vector differ in length")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("waveform holds NaN or infinity")
    return t


# ---- Edges -------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    t = _check(t, v)
    v = np.asarray(v, dtype=float) - level
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


# ---- Word capture ------------------------------------------------------------

def capture_words(t, bit_waves, clock, vdd, delay):
    """Read a parallel word `delay` after every rising clock crossing.

    bit_waves[0] is bit 0. Each bit reads 1 above 70% of vdd, 0 below 30%,
    and -1 (unknown) in between.
    """
    if not bit_waves:
        raise MeasureError("no bit waveforms")
    t = _check(t, clock, *bit_waves)
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    edges = crossings(t, clock, vdd / 2, rising=True) + delay
    edges = edges[edges <= t[-1]]
    words = []
    for edge in edges:
        word = []
        for wave in bit_waves:
            level = np.interp(edge, t, wave) / vdd
            word.append(1 if level > 0.7 else 0 if level < 0.3 else -1)
        words.append(word)
    return edges, words


def words_to_bits(words):
    """Serialise words, bit 0 of each word first."""
    return [bit for word in words for bit in word]


# ---- PRBS compare ------------------------------------------------------------

def align_and_compare(received, reference, lock_bits=32, start=0):
    """Lock on the periodic reference and count errors from the lock on.

    The checker locks at the first position from `start` where `lock_bits`
    received bits, holding at least one 1, equal the reference at some
    phase. From there it runs free, so an error is counted once. Returns
    (errors, compared, lock_position, phase); compared is 0 without lock.
    """
    received = np.asarray(received, dtype=int)
    reference = np.asarray(reference, dtype=int)
    period = len(reference)
    if period == 0 or not set(np.unique(reference)) <= {0, 1}:
        raise MeasureError("reference sequence missing or not binary")
    if lock_bits < 7:
        raise MeasureError("lock window shorter than the PRBS7 state")
    extended = np.concatenate([reference] * (lock_bits // period + 2))

    for position in range(start, len(received) - lock_bits + 1):
        window = received[position:position + lock_bits]
        if not window.any() or (window < 0).any():
            continue
        for phase in range(period):
            if np.array_equal(window, extended[phase:phase + lock_bits]):
                count = len(received) - position
                index = (phase + np.arange(count)) % period
                errors = int(np.count_nonzero(received[position:] != reference[index]))
                return errors, count, position, phase
    return None, 0, None, None


# ---- Eye ---------------------------------------------------------------------

def eye_height(values, bits):
    """Inner eye: the lowest 1 less the highest 0."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if values.shape != bits.shape or len(values) == 0:
        raise MeasureError("eye samples and bits differ or are empty")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError("eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


# ---- Supply ------------------------------------------------------------------

def peak_to_peak(t, v, start, stop):
    t = _check(t, v)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("window holds fewer than two points")
    return float(v[inside].max() - v[inside].min())


def weaker_rail(vdd_pp, vss_pp):
    """The rail with the smaller bounce."""
    return min(vdd_pp, vss_pp)


def energy_per_bit(t, voltage, current, start, stop, bit_time):
    """Supply energy over [start, stop] divided by the bits in it, in J."""
    t = _check(t, voltage, current)
    if stop <= start or bit_time <= 0:
        raise MeasureError("empty window or bit time")
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, t, voltage) * np.interp(grid, t, current)
    energy = np.trapezoid(power, grid)
    return float(energy / ((stop - start) / bit_time))
