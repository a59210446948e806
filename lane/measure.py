# ----------------------------------------------------------------------------
# measure.py  Word capture, PRBS compare, eye, bounce, energy
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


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


# ---- Read instant ------------------------------------------------------------

def read_instant(path):
    """t_read of the read-instant include, in seconds."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"read instant file {path} can't be read: {error}") from None
    found = re.findall(r"^\s*\.param\s+t_read\s*=\s*([0-9.eE+-]+)\s*([fpnu]?)s?\s*$",
                       text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{path} must set .param t_read exactly once, found {len(found)}")
    number, suffix = found[0]
    try:
        value = float(number) * SUFFIXES.get(suffix.lower(), 1.0)
    except ValueError:
        raise MeasureError(f"{path}: t_read = '{number}' is not a number") from None
    if not 0 < value < 1e-9:
        raise MeasureError(f"{path}: t_read = {value:.3g} s is not a plausible read instant")
    return value


def read_instants(t, clock, t_read, rising=True):
    """Instants t_read before each differential clock crossing of one direction."""
    return crossings(t, clock, 0.0, rising=rising) - t_read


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


# ---- Residual ISI -------------------------------------------------------------

def residual_isi(values, bits, taps=3):
    """Least-squares ISI per previous bit left in the tracked samples.

    values[n] is fitted on a constant, the symbol of bit n and the symbols
    of bits n-1 .. n-taps (+1 for a 1, -1 for a 0). Returns the weights of
    the previous bits, in the unit of values.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape or values.ndim != 1:
        raise MeasureError("residual fit needs one sample per bit")
    if not np.all(np.isfinite(values)) or not set(np.unique(bits)) <= {0, 1}:
        raise MeasureError("residual fit input holds non-finite samples or non-binary bits")
    count = len(values) - taps
    if count < 4 * (taps + 2):
        raise MeasureError(f"residual fit needs at least {4 * (taps + 2) + taps} samples, "
                           f"got {len(values)}")

    symbols = 2.0 * bits - 1.0
    columns = [np.ones(count)]
    columns += [symbols[taps - delay:taps - delay + count] for delay in range(taps + 1)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("bit pattern too short or regular for the residual fit")
    weights, *_ = np.linalg.lstsq(matrix, values[taps:], rcond=None)
    return [float(weight) for weight in weights[2:]]


# ---- Error path --------------------------------------------------------------

def last_index_before(times, limit):
    """Index of the last time below limit, or -1."""
    return int(np.searchsorted(np.asarray(times), limit, side="left")) - 1


def even_pairs(read_times, instants, lag):
    """(word, bit k, instant index) of every even bit d[2k] at a latency of lag instants.

    Bit d[14] of a word read at T sits lag instants before the last even
    instant ahead of T, and d[0] seven instants earlier still.
    """
    pairs = []
    for word, read_time in enumerate(read_times):
        last = last_index_before(instants, read_time) - lag
        for bit in range(8):
            index = last - 7 + bit
            if 0 <= index < len(instants):
                pairs.append((word, bit, index))
    return pairs


def agreement(pairs, bits, values, guard):
    """(mismatches, compared) of bits against the sign of values outside the guard band.

    bits[word][k] is 1, 0 or -1 (unknown); an unknown bit is a mismatch.
    """
    mismatches = compared = 0
    for word, bit, index in pairs:
        value = values[index]
        if abs(value) <= guard:
            continue
        compared += 1
        if bits[word][bit] != (1 if value > 0 else 0):
            mismatches += 1
    return mismatches, compared


def even_latency(read_times, even_words, instants, values, guard, max_lag=40, min_compared=32):
    """Latency, in even instants, at which the even word bits follow the even summing node."""
    best = None
    for lag in range(max_lag + 1):
        mismatches, compared = agreement(even_pairs(read_times, instants, lag), even_words,
                                         values, guard)
        if compared < min_compared:
            continue
        score = mismatches / compared
        if best is None or score < best[0]:
            best = (score, lag)
    if best is None:
        raise MeasureError(f"fewer than {min_compared} even bits lie outside the guard band")
    if best[0] > 0.05:
        raise MeasureError(f"the even word bits follow the even summing node at no latency "
                           f"(best {100 * best[0]:.0f}% apart)")
    return best[1]


def error_path(read_times, words, errors, instants, even_values, error_values, guard):
    """(mismatches, compared) of e[k] against the sign of X's summing node.

    e[k] is X's decision on the bit of d[2k], so it is paired through the
    latency that the even bits of d show against E's own summing node.
    """
    if len(words) != len(read_times) or len(errors) != len(read_times):
        raise MeasureError("words, error words and read times differ in count")
    if len(even_values) != len(instants) or len(error_values) != len(instants):
        raise MeasureError("summing-node samples and instants differ in count")
    if any(len(word) != 16 for word in words) or any(len(word) != 8 for word in errors):
        raise MeasureError("words must hold 16 bits and error words 8")
    even_words = [word[0::2] for word in words]
    lag = even_latency(read_times, even_words, instants, even_values, guard)
    return agreement(even_pairs(read_times, instants, lag), errors, error_values, guard)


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
