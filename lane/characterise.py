# ----------------------------------------------------------------------------
# characterise.py  Block figures of one corner for the C++ model
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lsim, lti

from lane import codes as code_file
from lane import deck, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "lane" / "decks"
READ_INSTANT = ROOT / "benches" / "read_instant.spice"

sys.path.insert(0, str(ROOT))
from board import channel_gen, tx  # noqa: E402

UI = deck.UI
SPICEINIT = deck.SPICEINIT

# ---- Stated settings ---------------------------------------------------------

TX_TAPS          = tx.TAPS
NOISE_MV         = 1.5
JITTER_UI        = 0.015
RAISED_DB        = 19.0

# ---- Pulse tables ------------------------------------------------------------

PULSE_STEP       = 5e-12
PULSE_SPAN       = 15e-9
PULSE_LAUNCH     = 1e-9

# The front deck steps up to 7 ps, above the table step, which moves no
# sample of pulse_mv or pulse19_mv by more than 0.07 mV against 5 ps steps.
FRONT_MAX_STEP   = 7e-12

# ---- Latch deck schedule -----------------------------------------------------

CLOCK_EDGE       = 80e-12
READ_WINDOW      = 0.2e-9
IDLE_HOLD        = 2e-9
LAG_STEP_V       = 0.1
LAG_HOLD         = 1.2e-9
SWEEP_V          = 1.2
SWEEP_TIME       = 20e-9
SWEEP_ENTRY      = 4e-9

# ---- Fits --------------------------------------------------------------------

CTLE_BAND        = (10e6, 10e9)
CTLE_ORDERS      = ((1, 2), (1, 3), (2, 3))
CTLE_ORDER_GAIN  = 0.7
CTLE_FIT_FLOOR   = 0.02
CTLE_HIGHEST     = 1e12
CTLE_POLE_RATIO  = 1.1
CTLE_VSAT_MAX    = 100.0
CTLE_EXPANSION   = 1.02

# name: number of values, None for one or more
PARAMETER_KEYS = {
    "corner": 1, "source": None, "ui_ps": 1, "tx_taps": 2, "pulse_step_ps": 1,
    "pulse_mv": None, "pulse19_mv": None, "ctle_dc_gain": 1, "ctle_zeros_hz": None,
    "ctle_poles_hz": None, "ctle_vsat_mv": 1, "latch_gain": 1, "latch_vsat_mv": 1, "offset_mv": 3,
    "tap1_mv": 32, "tap1_late_mv": 32, "tap2_mv": 16, "tap3_mv": 16, "trim_mv": 32,
    "level_mv": 32, "noise_mv": 1, "jitter_ui": 1, "sampler_delay_ps": 1,
}


class CharacteriseError(RuntimeError):
    pass


# ---- Read instant ------------------------------------------------------------

def read_instant(path=READ_INSTANT):
    """t_read in seconds from the one line that states it."""
    try:
        return measure.read_instant(path)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None


# ---- Fits --------------------------------------------------------------------

def rational_response(freq, gain, zeros, poles):
    """K * prod(1 + jf/fz) / prod(1 + jf/fp) for real zeros and poles in Hz."""
    s = 1j * np.asarray(freq, dtype=float)
    response = np.full(s.shape, complex(gain))
    for zero in zeros:
        response = response * (1 + s / zero)
    for pole in poles:
        response = response / (1 + s / pole)
    return response


def _fit_order(freq, response, zero_count, pole_count, zeros, poles):
    def residual(x):
        model = rational_response(freq, np.exp(x[0]), np.exp(x[1:1 + zero_count]),
                                  np.exp(x[1 + zero_count:]))
        ratio = model / response
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    start = np.log([float(np.abs(response[0]))] + list(zeros) + list(poles))
    lower = [np.log(1e-3)] + [np.log(freq[0] / 3)] * (zero_count + pole_count)
    upper = [np.log(1e3)] + [np.log(CTLE_HIGHEST)] * (zero_count + pole_count)
    start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
    result = least_squares(residual, start, bounds=(lower, upper), max_nfev=4000)
    gain = float(np.exp(result.x[0]))
    zeros = sorted(float(z) for z in np.exp(result.x[1:1 + zero_count]))
    poles = sorted(float(p) for p in np.exp(result.x[1 + zero_count:]))
    return gain, zeros, poles


def _apart(zeros, poles):
    """No two poles, and no zero and pole, closer than CTLE_POLE_RATIO."""
    logs = np.log(poles)
    if np.any(np.diff(np.sort(logs)) <= np.log(CTLE_POLE_RATIO)):
        return False
    return all(np.all(np.abs(logs - np.log(zero)) > np.log(CTLE_POLE_RATIO)) for zero in zeros)


def _starts(freq, response, zero_count, pole_count):
    """Starting corners: zeros below the peak as in a peaking CTLE, and zeros
    far above the band, which a CTLE that lost its peaking needs."""
    peak = float(freq[int(np.argmax(np.abs(response)))])
    poles = list(np.geomspace(peak / 3, peak * 3, pole_count))
    yield list(np.geomspace(peak / 30, peak / 3, zero_count)), poles
    yield list(np.geomspace(CTLE_HIGHEST / 10, CTLE_HIGHEST / 3, zero_count)), poles
    yield (list(np.geomspace(CTLE_HIGHEST / 10, CTLE_HIGHEST / 3, zero_count)),
           list(np.geomspace(freq[0] * 10, freq[-1], pole_count)))


def fit_error(freq, response, gain, zeros, poles):
    """Worst magnitude error in dB and worst phase error in degrees."""
    ratio = rational_response(freq, gain, zeros, poles) / response
    return (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
            float(np.max(np.abs(np.degrees(np.angle(ratio))))))


def fit_ctle(freq, response, band=CTLE_BAND, orders=CTLE_ORDERS):
    """Real zeros and poles fitted to a complex response, magnitude and phase.

    Returns (dc_gain, zeros_hz, poles_hz, error_db, error_deg). A higher order
    is tried only while the worst magnitude error exceeds CTLE_FIT_FLOOR dB,
    and kept only if it cuts that error by CTLE_ORDER_GAIN. Corners stay
    between a third of the band's lowest frequency and CTLE_HIGHEST, because
    a pair below the band is not backed by the response and gives the model
    a microsecond tail. Fits with two poles, or a zero and a pole, closer than
    CTLE_POLE_RATIO are dropped, because such a pair only pads the order and
    its partial fractions cancel badly in the model.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 10:
        raise CharacteriseError("CTLE response missing or mismatched")
    if not (np.all(np.isfinite(response)) and np.all(np.abs(response) > 0)):
        raise CharacteriseError("CTLE response holds zero or non-finite points")
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 10:
        raise CharacteriseError("CTLE response does not cover the fit band")
    freq, response = freq[inside], response[inside]

    best = None
    for zero_count, pole_count in orders:
        fits = []
        for zeros, poles in _starts(freq, response, zero_count, pole_count):
            gain, zeros, poles = _fit_order(freq, response, zero_count, pole_count, zeros, poles)
            fits.append((gain, zeros, poles) + fit_error(freq, response, gain, zeros, poles))
        fits = [fit for fit in fits if _apart(fit[1], fit[2])]
        if not fits:
            continue
        fit = min(fits, key=lambda entry: entry[3])
        if best is None or (best[3] > CTLE_FIT_FLOOR and fit[3] < CTLE_ORDER_GAIN * best[3]):
            best = fit
    if best is None:
        raise CharacteriseError("no CTLE fit kept its zeros and poles apart")
    return best


def fit_compression(v_in, v_out):
    """Gain, vsat and offsets of v_out = vsat*tanh(gain*(v_in - x0)/vsat) + y0."""
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.shape != v_out.shape or len(v_in) < 8:
        raise CharacteriseError("transfer sweep missing or mismatched")
    if not (np.all(np.isfinite(v_in)) and np.all(np.isfinite(v_out))):
        raise CharacteriseError("transfer sweep holds non-finite points")
    centre = np.abs(v_in) < 0.25 * np.max(np.abs(v_in))
    if centre.sum() < 3:
        raise CharacteriseError("transfer sweep has too few points near zero")
    slope = np.polyfit(v_in[centre], v_out[centre], 1)[0]
    if slope <= 0:
        raise CharacteriseError(f"transfer slope {slope:.3g} is not positive")
    vsat0 = 1.2 * np.max(np.abs(v_out))

    def residual(x):
        gain, vsat, x0, y0 = x
        return vsat * np.tanh(gain * (v_in - x0) / vsat) + y0 - v_out

    result = least_squares(residual, [slope, vsat0, 0.0, 0.0], method="lm")
    gain, vsat, x0, y0 = (float(value) for value in result.x)
    if gain <= 0 or vsat <= 0:
        raise CharacteriseError("compression fit gave a non-positive gain or vsat")
    return gain, vsat, x0, y0


def ctle_output(pulse, step, gain, zeros, poles):
    """The fitted CTLE driven by a pulse table, linear between its samples."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or len(pulse) < 2 or not np.all(np.isfinite(pulse)) or step <= 0:
        raise CharacteriseError("pulse table for the CTLE missing or garbled")
    numerator = np.poly1d([1.0])
    denominator = np.poly1d([1.0])
    for zero in zeros:
        numerator = numerator * np.poly1d([1 / (2 * np.pi * zero), 1.0])
    for pole in poles:
        denominator = denominator * np.poly1d([1 / (2 * np.pi * pole), 1.0])
    system = lti(gain * numerator.coeffs, denominator.coeffs)
    _, output, _ = lsim(system, pulse, step * np.arange(len(pulse)), interp=True)
    return output


def fit_ctle_compression(linear, measured):
    """vsat for which vsat*tanh(linear/vsat) best matches the transistor CTLE output.

    Both are the same symbol's pulse at the CTLE output, one from the pad
    pulse through the fitted AC response and one from the transient. A CTLE
    that stays linear returns CTLE_VSAT_MAX. An output well above its linear
    response means the two were swapped or come from different runs.
    """
    linear = np.asarray(linear, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if linear.shape != measured.shape or linear.ndim != 1 or len(linear) < 10:
        raise CharacteriseError("CTLE pulses missing or mismatched")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(measured))):
        raise CharacteriseError("CTLE pulses hold non-finite points")
    peak = float(np.max(np.abs(linear)))
    if peak <= 0 or np.dot(linear, measured) <= 0:
        raise CharacteriseError("CTLE output is zero or inverted against its linear response")
    if np.max(np.abs(measured)) > CTLE_EXPANSION * peak:
        raise CharacteriseError("the transistor CTLE output exceeds its linear response")

    def residual(x):
        vsat = np.exp(x[0])
        return vsat * np.tanh(linear / vsat) - measured

    def misfit(x):
        return float(np.sqrt(np.mean(residual(x) ** 2)))

    start = np.log(min(2 * peak, CTLE_VSAT_MAX))
    cap = np.log(CTLE_VSAT_MAX)
    result = least_squares(residual, [start], bounds=([np.log(0.2 * peak)], [cap]))
    if misfit([cap]) <= misfit(result.x) + 1e-12:
        return CTLE_VSAT_MAX, misfit([cap])
    return float(np.exp(result.x[0])), misfit(result.x)


def fit_lag(t, x, y, longest=150e-12):
    """Delay d and gain g for which g*x(t - d) best matches y(t)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != x.shape or t.shape != y.shape or len(t) < 20:
        raise CharacteriseError("lag waveforms missing or mismatched")
    if np.ptp(x) <= 0 or np.ptp(y) <= 0:
        raise CharacteriseError("lag waveforms carry no step")
    grid = np.linspace(t[0] + longest, t[-1], 2000)
    target = np.interp(grid, t, y)

    def error(delay):
        shifted = np.interp(grid - delay, t, x)
        gain = np.dot(shifted, target) / np.dot(shifted, shifted)
        return float(np.sum((gain * shifted - target) ** 2)), gain

    delays = np.linspace(-longest / 3, longest, 301)
    errors = [error(delay)[0] for delay in delays]
    best = int(np.argmin(errors))
    if best in (0, len(delays) - 1):
        raise CharacteriseError("lag fit ends on the edge of its search range")
    low, mid, high = errors[best - 1:best + 2]
    step = delays[1] - delays[0]
    denominator = low - 2 * mid + high
    delay = delays[best] + (0.5 * step * (low - high) / denominator if denominator > 0 else 0.0)
    return float(delay), float(error(delay)[1])


def split_tap1(delta, previous, earlier, data):
    """Weights on bit n-1 and n-3 from summing-node changes at each read.

    delta is the change that tap 1 makes (code on less code off), previous
    and earlier the +-1 symbols of bits n-1 and n-3, and data the +-1 symbol
    of the latch's own input. Returns (w_now, w_late) from
    delta = -(w_now*previous + w_late*earlier) + u*data + c.
    The data term takes up the compression, which lets a tap that pushes the
    summing node outwards act less than one that pulls it in.
    """
    columns = [np.asarray(value, dtype=float) for value in (delta, previous, earlier, data)]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1 or len(columns[0]) < 6:
        raise CharacteriseError("tap-1 settling reads missing or mismatched")
    delta, previous, earlier, data = columns
    if not all(np.all(np.abs(column) == 1) for column in (previous, earlier, data)):
        raise CharacteriseError("tap-1 settling symbols must be +1 or -1")
    matrix = np.column_stack([-previous, -earlier, data, np.ones_like(delta)])
    if np.linalg.matrix_rank(matrix) < 4:
        raise CharacteriseError("tap-1 settling pattern does not separate bits n-1, n-3 and data")
    solution, *_ = np.linalg.lstsq(matrix, delta, rcond=None)
    return float(solution[0]), float(solution[1])


def window_mean(t, v, stop, width=READ_WINDOW):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= stop - width) & (t <= stop)
    if inside.sum() < 2:
        if t[0] <= stop - width and stop <= t[-1]:
            return float(np.interp(stop - width / 2, t, v))
        raise CharacteriseError(f"no samples before {stop * 1e9:.3f} ns")
    return float(np.mean(v[inside]))


def pulse_table(t, v, launch, step=PULSE_STEP, span=PULSE_SPAN):
    """Pulse resampled from its launch, less the line's level before launch."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < 10:
        raise CharacteriseError("pulse waveform missing or mismatched")
    if t[-1] < launch + span - step or t[0] > 0.5 * launch:
        raise CharacteriseError("pulse waveform does not cover its span")
    before = t < 0.9 * launch
    baseline = float(np.mean(v[before])) if before.any() else 0.0
    grid = launch + step * np.arange(int(round(span / step)))
    table = np.interp(grid, t, v) - baseline
    if np.max(table) <= 0:
        raise CharacteriseError("pulse has no positive cursor")
    return table


# ---- Parameter file ----------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def format_parameters(values, comments=()):
    """Text of a model parameter file, every key of the format once."""
    missing = [key for key in PARAMETER_KEYS if key not in values]
    unknown = [key for key in values if key not in PARAMETER_KEYS]
    if missing or unknown:
        raise CharacteriseError(f"parameter set is wrong: missing {missing}, unknown {unknown}")
    lines = [f"# {line}" for line in comments]
    for key, count in PARAMETER_KEYS.items():
        value = values[key]
        if key in ("corner", "source"):
            text = str(value).strip()
            if not text or "\n" in text or (key == "corner" and " " in text):
                raise CharacteriseError(f"{key} must be one line{'' if key == 'source' else ', one word'}")
            lines.append(f"{key} {text}")
            continue
        numbers = np.atleast_1d(np.asarray(value, dtype=float))
        if count is not None and len(numbers) != count:
            raise CharacteriseError(f"{key} needs {count} values, got {len(numbers)}")
        if len(numbers) == 0 or not np.all(np.isfinite(numbers)):
            raise CharacteriseError(f"{key} is empty or not finite")
        lines.append(f"{key} " + " ".join(_number(number) for number in numbers))
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    """Read a model parameter file back, with the checks the model makes."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, _, rest = stripped.partition(" ")
        if key not in PARAMETER_KEYS:
            raise CharacteriseError(f"line {number}: unknown key '{key}'")
        if key in values:
            raise CharacteriseError(f"line {number}: key '{key}' given twice")
        if key in ("corner", "source"):
            if not rest.strip():
                raise CharacteriseError(f"line {number}: {key} has no value")
            if key == "corner" and len(rest.split()) != 1:
                raise CharacteriseError(f"line {number}: corner must be one word")
            values[key] = rest.strip()
            continue
        try:
            numbers = [float(word) for word in rest.split()]
        except ValueError:
            raise CharacteriseError(f"line {number}: {key} holds a non-numeric value") from None
        count = PARAMETER_KEYS[key]
        if (count is not None and len(numbers) != count) or not numbers:
            raise CharacteriseError(f"line {number}: {key} needs {count or 'one or more'} values,"
                                    f" got {len(numbers)}")
        values[key] = numbers
    missing = [key for key in PARAMETER_KEYS if key not in values]
    if missing:
        raise CharacteriseError(f"missing keys: {', '.join(missing)}")
    if len(values["pulse_mv"]) != len(values["pulse19_mv"]):
        raise CharacteriseError("pulse_mv and pulse19_mv differ in length")
    if len(values["ctle_poles_hz"]) <= len(values["ctle_zeros_hz"]):
        raise CharacteriseError("the CTLE needs more poles than zeros")
    return values


# ---- Runs --------------------------------------------------------------------

def environment():
    try:
        values = deck.environment()
    except deck.DeckError as error:
        raise CharacteriseError(str(error)) from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise CharacteriseError(f"{name} names no file: {values[name]}")
    return values


def write_setup(env, workdir):
    deck.require_pair(env["SIGNOFF_NETLIST"])
    lines = [
        "* ----------------------------------------------------------------------------",
        "* setup.spice  Generated by lane/characterise.py, do not edit",
        "* ----------------------------------------------------------------------------",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/slice/rx_slice.spice",
        f".include {ROOT}/board/clock.spice",
        f".include {READ_INSTANT}",
        f".include {ROOT}/board/channel.spice",
        f".include {DECKS}/held.spice",
        "",
    ]
    (Path(workdir) / "setup.spice").write_text("\n".join(lines))


# at most this many ngspice runs of one bench at a time, each on one thread
DECK_JOBS        = 3
_SLOTS           = None
_SLOTS_LOCK      = threading.Lock()


def deck_jobs():
    """Concurrent ngspice runs allowed, from ETALON_DECK_JOBS (1 to DECK_JOBS)."""
    text = os.environ.get("ETALON_DECK_JOBS", str(DECK_JOBS))
    try:
        jobs = int(text)
    except ValueError:
        raise CharacteriseError(f"ETALON_DECK_JOBS={text!r} is not a whole number") from None
    if not 1 <= jobs <= DECK_JOBS:
        raise CharacteriseError(f"ETALON_DECK_JOBS={jobs} lies outside 1..{DECK_JOBS}")
    return jobs


def _slots():
    global _SLOTS
    with _SLOTS_LOCK:
        if _SLOTS is None:
            _SLOTS = threading.BoundedSemaphore(deck_jobs())
        return _SLOTS


def write_spiceinit(workdir):
    # Written to a scratch file and renamed, because a deck starting at the
    # same time could otherwise read it half written.
    path = Path(workdir) / ".spiceinit"
    with _SLOTS_LOCK:
        if path.is_file() and path.read_text() == SPICEINIT:
            return
        scratch = path.with_name(".spiceinit.new")
        scratch.write_text(SPICEINIT)
        os.replace(scratch, path)


def run_deck(name, workdir):
    """Run lane/decks/NAME.sp in workdir; return the log text and CPU seconds.

    Safe to call from several threads. The CPU time is that of this deck's own
    ngspice process, read when it is reaped.
    """
    workdir = Path(workdir)
    log = workdir / f"{name}.log"
    if log.exists():
        log.unlink()
    write_spiceinit(workdir)

    with _slots(), tempfile.TemporaryFile(mode="w+") as errors:
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(DECKS / f"{name}.sp")],
                                   cwd=workdir, stdout=subprocess.DEVNULL, stderr=errors, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        errors.seek(0)
        stderr = errors.read()

    text = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if process.returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-25:])
        raise CharacteriseError(f"ngspice failed on deck {name} (exit {process.returncode}), log {log}:\n"
                                f"{tail}\n{stderr}")
    return text, usage.ru_utime + usage.ru_stime


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path.name} was not written")
    return rawfile.read(path)[0]


def echoed(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise CharacteriseError(f"the log states {name} {len(found)} times, not once")
    return float(found[0])


def pwl(points, name, plus, minus, extra=""):
    body = " ".join(f"{time * 1e12:.4f}p {value:.6g}" for time, value in points)
    return f"{name} {plus} {minus} {extra}PWL({body})"


def stepped(levels, times, edge):
    """PWL corners of a level held from each time to the next, with linear edges."""
    points = [(0.0, levels[0])]
    for time, previous, level in zip(times[1:], levels, levels[1:]):
        if level != previous:
            points += [(time, previous), (time + edge, level)]
    return points


# ---- Latch deck --------------------------------------------------------------

def latch_schedule():
    """Segments of the latch deck's transient and the pad source's corners.

    Each segment is (label, start, stop, odd), where odd holds the clock so
    that O tracks.
    """
    segments = []
    source = [(0.0, 0.0)]
    now = 0.0

    def hold(label, length, odd=False):
        nonlocal now
        segments.append((label, now, now + length, odd))
        now += length

    hold("idle", IDLE_HOLD)
    hold("odd", IDLE_HOLD, odd=True)
    hold("even", IDLE_HOLD)

    step = now + 0.2e-9
    source += [(step, 0.0), (step + 60e-12, LAG_STEP_V)]
    hold("step", LAG_HOLD)

    sweep = (now + SWEEP_ENTRY, now + SWEEP_ENTRY + SWEEP_TIME)
    source += [(now, LAG_STEP_V), (sweep[0], -SWEEP_V), (sweep[1], SWEEP_V)]
    hold("sweep", SWEEP_ENTRY + SWEEP_TIME)
    return segments, source, step, sweep


def write_latch_stimulus(workdir, segments, source):
    starts = [segment[1] for segment in segments]
    odd = [segment[3] for segment in segments]
    lines = [
        "* ----------------------------------------------------------------------------",
        "* latch_stimulus.spice  Generated by lane/characterise.py, do not edit",
        "* ----------------------------------------------------------------------------",
        f".param stop = {segments[-1][2] * 1e12:.1f}p",
        ".param max_step = 10p",
        "",
        pwl(source, "Vd", "srcp", "srcn", "dc 0 ac 1 "),
        pwl(stepped([1.8 if flag else 1.2 for flag in odd], starts, CLOCK_EDGE), "Vckp", "ckp_s", "0"),
        pwl(stepped([1.2 if flag else 1.8 for flag in odd], starts, CLOCK_EDGE), "Vckn", "ckn_s", "0"),
    ]
    (Path(workdir) / "latch_stimulus.spice").write_text("\n".join(lines) + "\n")


# every tap driver holds a 1 at no less than this, in volts
TAP_DRIVERS      = ("d1e", "d1o", "re", "ro")
TAP_DRIVE_MIN    = 0.2


def tap_drives(text):
    """Differential output of each tap driver at the deck's first operating point.

    Each must hold a clear 1, because a latch that came out turned against its
    input or stuck between its states would give the tap tables the wrong sign
    or no weight at all.
    """
    drives = {}
    for name in TAP_DRIVERS:
        found = re.findall(rf"^drive\s+{name}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CharacteriseError(f"the log states the {name} drive {len(found)} times, not once")
        try:
            drives[name] = float(found[0])
        except ValueError:
            raise CharacteriseError(f"the {name} drive reads {found[0]!r}") from None
        if not drives[name] >= TAP_DRIVE_MIN:
            raise CharacteriseError(f"tap driver {name} holds {1e3 * drives[name]:.1f} mV, not a 1 of at least"
                                    f" {1e3 * TAP_DRIVE_MIN:.0f} mV")
    return drives


DAC_SIGNS = {"tap1": -1.0, "tap2": -1.0, "tap3": -1.0, "trim_e": 1.0, "lvl": -1.0}
DAC_SIZES = {"tap1": 32, "tap2": 16, "tap3": 16, "trim_e": 32, "lvl": 32}


def dac_tables(text):
    """Per-code weights in volts from the deck's 'dac NAME CODE VALUE' lines.

    Signs follow the parameter file: a tap or level weight is positive when it
    lowers the summing node with its input at 1, and a trim weight is the
    change itself. A signed DAC also gets its full negative code, as
    NAME_negated, in the sign of its positive table.
    """
    reads = {}
    for name, code, value in re.findall(r"^dac\s+(\w+)\s+(-?\d+)\s+(\S+)\s*$", text, re.MULTILINE):
        key = (name, int(code))
        if key in reads:
            raise CharacteriseError(f"DAC read {name} {code} given twice")
        reads[key] = float(value)
    tables = {}
    for name, size in DAC_SIZES.items():
        missing = [code for code in range(size) if (name, code) not in reads]
        if missing:
            raise CharacteriseError(f"DAC {name} lacks codes {missing}")
        base = reads[(name, 0)]
        tables[name] = [DAC_SIGNS[name] * (reads[(name, code)] - base) for code in range(size)]
        if name in ("tap2", "tap3", "trim_e"):
            if (name, -(size - 1)) not in reads:
                raise CharacteriseError(f"DAC {name} lacks its negative full code")
            tables[f"{name}_negated"] = -DAC_SIGNS[name] * (reads[(name, -(size - 1))] - base)
    return tables


def characterise_latch(workdir):
    segments, source, step, sweep = latch_schedule()
    write_latch_stimulus(workdir, segments, source)
    text, cpu = run_deck("latch", workdir)
    result = {"cpu": cpu, "ctle_cm": echoed(text, "ctle_cm"), "drives": tap_drives(text)}

    ac = read_raw(Path(workdir) / "latch_ac.raw")
    freq = np.real(ac["frequency"])
    response = (ac["v(cp)"] - ac["v(cn)"]) / (ac["v(padp)"] - ac["v(padn)"])
    result["ctle_fit"] = fit_ctle(freq, response)

    plot = read_raw(Path(workdir) / "latch_tran.raw")
    t = plot["time"]
    ctle = plot["v(cp)"] - plot["v(cn)"]
    even = plot["v(se_p)"] - plot["v(se_n)"]
    ends = {segment[0]: segment[2] for segment in segments}
    result["offsets"] = (window_mean(t, even, ends["idle"]),
                         window_mean(t, plot["v(so_p)"] - plot["v(so_n)"], ends["odd"]),
                         window_mean(t, plot["v(sx_p)"] - plot["v(sx_n)"], ends["idle"]))

    window = (t >= step - 0.1e-9) & (t <= step + LAG_HOLD - 0.3e-9)
    base_in = window_mean(t, ctle, step)
    base_out = window_mean(t, even, step)
    result["lag"], result["lag_gain"] = fit_lag(t[window], ctle[window] - base_in,
                                                even[window] - base_out)

    inside = (t >= sweep[0]) & (t <= sweep[1])
    shifted = np.interp(t[inside] - result["lag"], t, ctle)
    result["compression"] = fit_compression(shifted, even[inside])
    result["dac"] = dac_tables(text)
    return result


# ---- Front deck --------------------------------------------------------------

def raised_channel_text(target_db=RAISED_DB):
    """The bench channel's netlist with its loss raised, as subckt 'raised'."""
    original = channel_gen.TARGET_DB
    try:
        channel_gen.TARGET_DB = target_db
        values = channel_gen.design()
        text = channel_gen.netlist(values)
        loss = channel_gen.loss_db(values)
    finally:
        channel_gen.TARGET_DB = original
    if abs(loss - target_db) > 0.05:
        raise CharacteriseError(f"raised channel reaches {loss:.2f} dB, not {target_db} dB")
    body = [line for line in text.splitlines() if not line.startswith("*")]
    renamed = re.sub(r"\bchannel(\w*)", r"raised\1", "\n".join(body))
    header = [
        "* ----------------------------------------------------------------------------",
        "* raised_channel.spice  Generated by lane/characterise.py, do not edit",
        "* ----------------------------------------------------------------------------",
        f"* board/channel_gen.py design at {loss:.2f} dB at {channel_gen.F_NYQUIST / 1e9:g} GHz",
    ]
    return "\n".join(header) + "\n" + renamed + "\n"


def characterise_front(workdir):
    workdir = Path(workdir)
    tx.write_bits(workdir / "tx_symbol.spice", [1], taps=(1.0, 0.0), delay=PULSE_LAUNCH)
    (workdir / "raised_channel.spice").write_text(raised_channel_text())
    stop = PULSE_LAUNCH + PULSE_SPAN + 0.1e-9
    (workdir / "front_stimulus.spice").write_text("\n".join([
        "* ----------------------------------------------------------------------------",
        "* front_stimulus.spice  Generated by lane/characterise.py, do not edit",
        "* ----------------------------------------------------------------------------",
        f".include {workdir / 'tx_symbol.spice'}",
        f".param stop = {stop * 1e12:.1f}p",
        f".param max_step = {FRONT_MAX_STEP * 1e12:g}p",
        "",
    ]))
    text, cpu = run_deck("front", workdir)
    plot = read_raw(workdir / "front.raw")
    t = plot["time"]
    return {
        "cpu": cpu,
        "pulse": pulse_table(t, plot["v(padp)"] - plot["v(padn)"], PULSE_LAUNCH),
        "pulse19": pulse_table(t, plot["v(padp19)"] - plot["v(padn19)"], PULSE_LAUNCH),
        "ctle": pulse_table(t, plot["v(cp)"] - plot["v(cn)"], PULSE_LAUNCH),
    }


def ctle_compression(front, latch):
    """vsat and rms misfit of the CTLE's own compression on the bench pulse."""
    gain, zeros, poles, _, _ = latch["ctle_fit"]
    linear = ctle_output(front["pulse"], PULSE_STEP, gain, zeros, poles)
    return fit_ctle_compression(linear, front["ctle"])


# ---- Settle deck -------------------------------------------------------------

SETTLE_CLOCK     = 200e-12
SETTLE_INSERTION = 70e-12
SETTLE_E_MV      = 160.0
SETTLE_O_MV      = 5.0
SETTLE_WARMUP    = 2
# O's decisions flip every second odd bit; E's own pattern is unrelated to them
SETTLE_O_BITS    = [1, 1, 0, 0] * 4
SETTLE_E_BITS    = [1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1]
DATA_EDGE        = 60e-12


def data_pwl(bits, first, common, swing, sign):
    """PWL of one side of a differential pattern whose bits change every 2 UI."""
    points = [(0.0, common + sign * swing / 2 * (1 if bits[0] else -1))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = first + (index - 1) * 2 * UI
            for when, bit in ((time, bits[index - 1]), (time + DATA_EDGE, bits[index])):
                points.append((when, common + sign * swing / 2 * (1 if bit else -1)))
    return points


def characterise_settle(workdir, common):
    workdir = Path(workdir)
    # E's data changes at the falling edges, O's at the rising edges
    e_first = SETTLE_CLOCK + SETTLE_INSERTION + UI
    o_first = SETTLE_CLOCK + SETTLE_INSERTION + 2 * UI
    stop = SETTLE_CLOCK + 2 * UI * len(SETTLE_E_BITS)
    lines = [
        "* ----------------------------------------------------------------------------",
        "* settle_stimulus.spice  Generated by lane/characterise.py, do not edit",
        "* ----------------------------------------------------------------------------",
        f".param clock_delay = {SETTLE_CLOCK * 1e12:g}p",
        f".param stop = {stop * 1e12:.1f}p",
        # 10 ps steps move tap1_late_pct by under 0.02 points against 5 ps steps
        ".param max_step = 10p",
        "",
    ]
    for name, bits, first, swing in (("e", SETTLE_E_BITS, e_first, SETTLE_E_MV),
                                     ("o", SETTLE_O_BITS, o_first, SETTLE_O_MV)):
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(pwl(data_pwl(bits, first, common, swing * 1e-3, sign),
                             f"V{name}{side}", f"{name}{side}_s", "0"))
    (workdir / "settle_stimulus.spice").write_text("\n".join(lines) + "\n")

    text, cpu = run_deck("settle", workdir)
    plot = read_raw(workdir / "settle.raw")
    t = plot["time"]
    t_read = read_instant()
    edges = measure.crossings(t, plot["v(ckp)"] - plot["v(ckn)"], 0.0, rising=True)
    reads = edges[SETTLE_WARMUP:] - t_read
    reads = reads[reads > 0]
    delta = np.interp(reads, t, (plot["v(se_p)"] - plot["v(se_n)"]) - (plot["v(sf_p)"] - plot["v(sf_n)"]))
    d1o = np.sign(np.interp(reads, t, plot["v(d1o_p)"] - plot["v(d1o_n)"]))
    data = np.sign(np.interp(reads, t, plot["v(sf_p)"] - plot["v(sf_n)"]))
    if np.any(d1o == 0) or np.any(data == 0) or len(reads) < 8:
        raise CharacteriseError("settle deck: D1O or E undecided, or too few reads")
    w_now, w_late = split_tap1(delta[1:], d1o[1:], d1o[:-1], data[1:])
    return {"cpu": cpu, "w_now": w_now, "w_late": w_late, "reads": len(reads) - 1}


# ---- Clock deck --------------------------------------------------------------

CLOCK_DELAY      = 200e-12
CLOCK_PERIODS    = 3


def insertion(t, clock, source_delay, periods=CLOCK_PERIODS):
    """Delay from the source's last rising crossing to the latch clock's, and
    from its last falling crossing less half a period."""
    period = 2 * UI
    rising = measure.crossings(t, clock, 0.0, rising=True)
    falling = measure.crossings(t, clock, 0.0, rising=False)
    start = source_delay + (periods - 1) * period
    rising = rising[rising > start]
    falling = falling[falling > start + period / 2]
    if len(rising) == 0 or len(falling) == 0:
        raise CharacteriseError("the latch clock has no crossing after the source's last edge")
    return float(rising[0] - start), float(falling[0] - start - period / 2)


def characterise_clock(workdir):
    workdir = Path(workdir)
    # one period past the source's last edge, since the insertion runs over
    # half a period at ss (about 365 ps)
    stop = CLOCK_DELAY + (CLOCK_PERIODS + 1) * 2 * UI
    (workdir / "clock_stimulus.spice").write_text("\n".join([
        "* ----------------------------------------------------------------------------",
        "* clock_stimulus.spice  Generated by lane/characterise.py, do not edit",
        "* ----------------------------------------------------------------------------",
        f".param clock_delay = {CLOCK_DELAY * 1e12:g}p",
        f".param stop = {stop * 1e12:.1f}p",
        ".param max_step = 5p",
        "",
    ]))
    text, cpu = run_deck("clock", workdir)
    plot = read_raw(workdir / "clock.raw")
    rising, falling = insertion(plot["time"], plot["v(xslice.ckp)"] - plot["v(xslice.ckn)"],
                                CLOCK_DELAY)
    return {"cpu": cpu, "rising": rising, "falling": falling}


# ---- Parameter set -----------------------------------------------------------

def parameters(corner, source, front, latch, settle, clock, t_read):
    gain, zeros, poles, _, _ = latch["ctle_fit"]
    ctle_vsat, _ = ctle_compression(front, latch)
    latch_gain, vsat, _, _ = latch["compression"]
    dac = latch["dac"]
    late = settle["w_late"] / (settle["w_now"] + settle["w_late"])
    tap1 = np.asarray(dac["tap1"])
    sampler = 0.5 * (clock["rising"] + clock["falling"]) - t_read - latch["lag"]
    return {
        "corner": corner,
        "source": source,
        "ui_ps": UI * 1e12,
        "tx_taps": TX_TAPS,
        "pulse_step_ps": PULSE_STEP * 1e12,
        "pulse_mv": np.round(1e3 * front["pulse"], 4) + 0.0,
        "pulse19_mv": np.round(1e3 * front["pulse19"], 4) + 0.0,
        "ctle_dc_gain": gain,
        "ctle_zeros_hz": zeros,
        "ctle_poles_hz": poles,
        "ctle_vsat_mv": 1e3 * ctle_vsat,
        "latch_gain": latch_gain,
        "latch_vsat_mv": 1e3 * vsat,
        "offset_mv": [1e3 * value for value in latch["offsets"]],
        "tap1_mv": 1e3 * tap1 * (1 - late),
        "tap1_late_mv": 1e3 * tap1 * late,
        "tap2_mv": [1e3 * value for value in dac["tap2"]],
        "tap3_mv": [1e3 * value for value in dac["tap3"]],
        "trim_mv": [1e3 * value for value in dac["trim_e"]],
        "level_mv": [1e3 * value for value in dac["lvl"]],
        "noise_mv": NOISE_MV,
        "jitter_ui": JITTER_UI,
        "sampler_delay_ps": sampler * 1e12,
    }


def figures(front, latch, settle, clock, t_read, cpu):
    gain, zeros, poles, error_db, error_deg = latch["ctle_fit"]
    latch_gain, vsat, _, _ = latch["compression"]
    dac = latch["dac"]
    h0 = float(np.max(front["pulse"]))
    ctle_vsat, ctle_misfit = ctle_compression(front, latch)
    result = {
        "char_cpu_s": cpu,
        "front_cpu_s": front["cpu"],
        "latch_cpu_s": latch["cpu"],
        "settle_cpu_s": settle["cpu"],
        "clock_cpu_s": clock["cpu"],
        "pulse_peak_mv": 1e3 * h0,
        "pulse19_peak_mv": 1e3 * float(np.max(front["pulse19"])),
        "ctle_dc_gain": gain,
        "ctle_fit_err_db": error_db,
        "ctle_fit_err_deg": error_deg,
        "ctle_order": len(poles),
        "ctle_vsat_mv": 1e3 * ctle_vsat,
        "ctle_vsat_fit_mv": 1e3 * ctle_misfit,
        "latch_gain": latch_gain,
        "latch_gain_step": latch["lag_gain"],
        "latch_vsat_mv": 1e3 * vsat,
        "summing_lag_ps": 1e12 * latch["lag"],
        "clock_rise_ps": 1e12 * clock["rising"],
        "clock_fall_ps": 1e12 * clock["falling"],
        "t_read_ps": 1e12 * t_read,
        "tap1_full_mv": 1e3 * dac["tap1"][31],
        "tap1_settle_mv": 1e3 * settle["w_now"],
        "tap1_late_pct": 100 * settle["w_late"] / (settle["w_now"] + settle["w_late"]),
        "tap2_full_mv": 1e3 * dac["tap2"][15],
        "tap2_sign_err_pct": 100 * (dac["tap2_negated"] / dac["tap2"][15] - 1),
        "tap3_full_mv": 1e3 * dac["tap3"][15],
        "tap3_sign_err_pct": 100 * (dac["tap3_negated"] / dac["tap3"][15] - 1),
        "trim_full_mv": 1e3 * dac["trim_e"][31],
        "trim_sign_err_pct": 100 * (dac["trim_e_negated"] / dac["trim_e"][31] - 1),
        "level_full_mv": 1e3 * dac["lvl"][31],
    }
    return result


def _results(futures):
    """Results of finished runs by name, or one error naming every run that failed."""
    results = {}
    failures = []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (CharacteriseError, rawfile.RawError, code_file.CodeError, ValueError, OSError) as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise CharacteriseError("\n".join(failures))
    return results


def characterise_corner(env, source, follow=None):
    """Run every deck of the corner; return the parameter set, figures, DAC tables
    and, with follow, the future of follow(tables).

    Front, latch and clock start together, and settle starts once the latch
    has given the CTLE output common mode. follow, such as the in-situ tap
    check, starts beside settle once the DAC tables are known, and its
    failure is left to the caller. No more than deck_jobs() ngspice runs are
    live at once.
    """
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    t_read = read_instant()
    write_setup(env, workdir)
    write_spiceinit(workdir)

    with ThreadPoolExecutor(max_workers=4) as pool:
        # the longest chain first, so it never waits for a slot
        first = {
            "latch": pool.submit(characterise_latch, workdir),
            "front": pool.submit(characterise_front, workdir),
            "clock": pool.submit(characterise_clock, workdir),
        }
        try:
            latch = first["latch"].result()
        except (CharacteriseError, rawfile.RawError, code_file.CodeError, ValueError, OSError):
            latch = None
        later = {}
        followed = None
        if latch is not None:
            if follow is not None:
                followed = pool.submit(follow, latch["dac"])
            later["settle"] = pool.submit(characterise_settle, workdir, latch["ctle_cm"])
        results = _results({**first, **later})

    front, settle, clock = results["front"], results["settle"], results["clock"]
    cpu = sum(part["cpu"] for part in (front, latch, settle, clock))
    values = parameters(env["SIGNOFF_CORNER"], source, front, latch, settle, clock, t_read)
    return values, figures(front, latch, settle, clock, t_read, cpu), latch["dac"], followed


def netlist_sources(netlist):
    """Cells of the netlist that signoff hands a bench, as (extracted, schematic).

    signoff writes a line '* NAME' above each cell it copies and
    '* NAME, extracted by ...' above each extracted one.
    """
    text = Path(netlist).read_text(errors="replace")
    defined = set(re.findall(r"^\s*\.subckt\s+(\w+)", text, re.IGNORECASE | re.MULTILINE))
    extracted = [cell for cell in re.findall(r"^\*\s+(\w+),\s+extracted\b", text, re.MULTILINE)
                 if cell in defined]
    named = re.findall(r"^\*\s+(\w+)\s*$", text, re.MULTILINE)
    schematic = [cell for cell in dict.fromkeys(named) if cell in defined and cell not in extracted]
    if not extracted and not schematic:
        raise CharacteriseError(f"{netlist} names none of its cells")
    return list(dict.fromkeys(extracted)), schematic


def write_parameters(path, values, netlist):
    extracted, schematic = netlist_sources(netlist)
    comments = [
        "-" * 76,
        f"model_{values['corner']}.params  Generated by lane/characterise.py, do not edit",
        "-" * 76,
        f"Run: {values['source']}.",
    ]
    if extracted:
        comments.append(f"Extracted layout: {', '.join(extracted)}.")
    if schematic:
        comments.append(f"Schematic: {', '.join(schematic)}.")
    comments.append("The pulses come from one transient of a single symbol sent from a zero line.")
    text = format_parameters(values, comments)
    parse_parameters(text)
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks of one corner for the model.")
    parser.add_argument("--output", help="parameter file (default model_CORNER.params in SIGNOFF_DIR)")
    parser.add_argument("--source", help="the run named in the file's source line")
    args = parser.parse_args(argv)
    try:
        env = environment()
        source = args.source or (f"signoff sim signoff/etalon.toml model --corner {env['SIGNOFF_CORNER']},"
                                 " lane/characterise.py")
        values, results, _, _ = characterise_corner(env, source)
        output = Path(args.output or Path(env["SIGNOFF_DIR"]) / f"model_{env['SIGNOFF_CORNER']}.params")
        write_parameters(output, values, env["SIGNOFF_NETLIST"])
    except (CharacteriseError, rawfile.RawError, code_file.CodeError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"sampler_delay_ps = {values['sampler_delay_ps']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
