# ----------------------------------------------------------------------------
# test_ami.py  AMI object through ctypes: messages and known answers
# ----------------------------------------------------------------------------

import ctypes
import math
import subprocess
import sys
from ctypes import POINTER, byref, c_char_p, c_double, c_long, c_void_p
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import ami_eye  # noqa: E402
from lane.characterise import parse_parameters  # noqa: E402

SHIPPED = ROOT / "build" / "ami" / "etalon_rx.so"
FLAT = ROOT / "build" / "ami" / "flat" / "etalon_rx.so"

UI = 333.333e-12
PER_UI = 32
SAMPLE = UI / PER_UI
ROW = 40 * PER_UI
MAIN = 5 * PER_UI

# tt CTLE DC gain times the latch gain, read from the file so a new characterisation keeps it
TT_PARAMS = parse_parameters((ROOT / "tests" / "cases" / "model_tt.params").read_text())
TT_DC_GAIN = TT_PARAMS["ctle_dc_gain"][0] * TT_PARAMS["latch_gain"][0]


@pytest.fixture(scope="module")
def objects():
    result = subprocess.run(["make", "--no-print-directory", "ami-objects"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


class Object:
    def __init__(self, path):
        library = ctypes.CDLL(str(path))
        self.init_call = library.AMI_Init
        self.init_call.argtypes = [POINTER(c_double), c_long, c_long, c_double, c_double, c_char_p,
                                   POINTER(c_char_p), POINTER(c_void_p), POINTER(c_char_p)]
        self.init_call.restype = c_long
        self.wave_call = library.AMI_GetWave
        self.wave_call.argtypes = [POINTER(c_double), c_long, POINTER(c_double), POINTER(c_char_p),
                                   c_void_p]
        self.wave_call.restype = c_long
        self.close_call = library.AMI_Close
        self.close_call.argtypes = [c_void_p]
        self.close_call.restype = c_long
        self.handle = c_void_p()
        self.message = c_char_p()

    def init(self, impulse, parameters, sample=SAMPLE, bit_time=UI, row=None, aggressors=0):
        self.impulse = (c_double * len(impulse))(*impulse)
        out = c_char_p()
        status = self.init_call(self.impulse, len(impulse) if row is None else row, aggressors,
                                sample, bit_time, parameters.encode(), byref(out),
                                byref(self.handle), byref(self.message))
        return status, out.value.decode() if out.value else ""

    def get_wave(self, wave):
        samples = (c_double * len(wave))(*wave)
        clocks = (c_double * (len(wave) // PER_UI + 8))()
        out = c_char_p()
        status = self.wave_call(samples, len(wave), clocks, byref(out), self.handle)
        return status, np.array(samples[:]), np.array(clocks[:]), out.value.decode() if out.value else ""

    def text(self):
        return self.message.value.decode() if self.message.value else ""

    def close(self):
        if self.handle:
            assert self.close_call(self.handle) == 1
            self.handle = c_void_p()


def cursors(amplitude_v, *post):
    """Impulse row for the +-0.5 stimulus whose symbol has the given cursors."""
    row = np.zeros(ROW)
    for k, fraction in enumerate((1.0,) + post):
        row[MAIN + k * PER_UI] = 2 * amplitude_v * fraction / SAMPLE
    return row


def outputs(text):
    return ami_eye.read_outputs(text)


TT = '(etalon_rx (corner "tt"))'
FLAT_CORNER = '(etalon_rx (corner "flat"))'


# ---- Bad input ---------------------------------------------------------------

BAD_PARAMETERS = [
    ('(etalon_rx (corner "tt")(speed 5))', "unknown parameter 'speed'"),
    ("(etalon_rx)", "parameter corner is missing"),
    ('(etalon_rx (corner "xx"))', "corner 'xx' is not one of tt, ss, ff"),
    ('(etalon_rx (corner "tt")', "never closed"),
    ('(etalon_rx (corner "tt")) extra', "text follows"),
    ('(other (corner "tt"))', "root is 'other'"),
    ('(etalon_rx (corner "tt")(corner "ss"))', "corner is given twice"),
    ('(etalon_rx (corner "tt" "ss"))', "corner needs exactly one value"),
    ('(etalon_rx (corner "tt))', "closing quote"),
]


@pytest.mark.parametrize("parameters, mention", BAD_PARAMETERS)
def test_bad_parameters_fail_with_their_reason(objects, parameters, mention):
    model = Object(SHIPPED)
    status, _ = model.init(cursors(0.2), parameters)
    assert status == 0
    assert model.text().startswith("etalon_rx: error:")
    assert mention in model.text()
    assert model.get_wave(np.zeros(4 * PER_UI))[0] == 0
    model.close()


BAD_TIMING = [
    ({"sample": UI / 32.5}, "does not divide the bit time"),
    ({"sample": UI / 4, "row": ROW // 8}, "4 samples a UI"),
    ({"sample": -SAMPLE}, "must be positive"),
    ({"sample": float("nan")}, "must be positive"),
    ({"bit_time": 400e-12, "sample": 400e-12 / 32}, "differs from the 333.333 ps UI"),
    ({"row": 3 * PER_UI}, "holds less than 4 UI"),
    ({"aggressors": -1}, "aggressors -1 is negative"),
]


@pytest.mark.parametrize("change, mention", BAD_TIMING)
def test_bad_timing_fails_with_its_reason(objects, change, mention):
    model = Object(SHIPPED)
    impulse = cursors(0.2)
    status, _ = model.init(impulse, TT, **change)
    assert status == 0
    assert mention in model.text()
    model.close()


def test_non_finite_impulse_fails(objects):
    impulse = cursors(0.2)
    impulse[7] = math.inf
    model = Object(SHIPPED)
    assert model.init(impulse, TT)[0] == 0
    assert "row 0 holds a value that is not finite" in model.text()
    model.close()


def test_non_finite_wave_fails_and_stays_failed(objects):
    model = Object(SHIPPED)
    assert model.init(cursors(0.2), TT)[0] == 1
    wave = np.zeros(8 * PER_UI)
    wave[40] = math.nan
    assert model.get_wave(wave)[0] == 0
    assert "wave sample 40 is not finite" in model.text()
    assert model.get_wave(np.zeros(8 * PER_UI))[0] == 0
    model.close()


def test_null_handle_and_pointers_fail_without_a_crash(objects):
    model = Object(SHIPPED)
    assert model.wave_call(None, 0, None, None, None) == 0
    message = c_char_p()
    status = model.init_call(None, ROW, 0, SAMPLE, UI, TT.encode(), None, byref(model.handle),
                             byref(message))
    assert status == 0
    assert b"null output pointer" in message.value


# ---- Init --------------------------------------------------------------------

def test_init_applies_the_ctle_and_latch_gain(objects):
    model = Object(SHIPPED)
    impulse = cursors(0.2)
    assert model.init(impulse, TT)[0] == 1
    returned = np.array(model.impulse[:])
    assert sum(returned) / sum(impulse) == pytest.approx(TT_DC_GAIN, rel=5e-3)
    assert not np.allclose(returned, impulse * TT_DC_GAIN, atol=1e-3 * max(abs(impulse)))
    model.close()


def test_init_filters_every_aggressor_row(objects):
    model = Object(SHIPPED)
    victim = cursors(0.2)
    aggressor = 0.5 * cursors(0.2)
    assert model.init(np.concatenate([victim, aggressor]), TT, row=ROW, aggressors=1)[0] == 1
    returned = np.array(model.impulse[:])
    assert sum(returned[ROW:]) / sum(aggressor) == pytest.approx(TT_DC_GAIN, rel=5e-3)
    model.close()


def test_ideal_channel_gives_zero_taps(objects):
    model = Object(FLAT)
    status, out = model.init(cursors(0.2), FLAT_CORNER)
    assert status == 1, model.text()
    found = outputs(out)
    assert found["tap1"] == pytest.approx(0.0, abs=1e-9)
    assert found["tap2"] == pytest.approx(0.0, abs=1e-9)
    assert found["tap3"] == pytest.approx(0.0, abs=1e-9)
    assert found["level"] == pytest.approx(200.0, abs=5.0)
    model.close()


def test_known_post_cursors_set_the_taps(objects):
    model = Object(FLAT)
    status, out = model.init(cursors(0.2, 0.25, -0.1, 0.06), FLAT_CORNER)
    assert status == 1, model.text()
    found = outputs(out)
    assert found["tap1"] == pytest.approx(50.0, abs=2.5)
    assert found["tap2"] == pytest.approx(-21.0, abs=1.5)
    assert found["tap3"] == pytest.approx(12.0, abs=1.0)
    model.close()


# ---- GetWave -----------------------------------------------------------------

def flat_pulse(*post):
    """Pulse on the object's grid, 200 mV for a UI and the post-cursors after it."""
    pulse = np.zeros(12 * PER_UI)
    for k, fraction in enumerate((1.0,) + post):
        pulse[MAIN + k * PER_UI:MAIN + (k + 1) * PER_UI] = 0.2 * fraction
    return pulse


def test_lms_finds_a_post_cursor_that_init_did_not_see(objects):
    model = Object(FLAT)
    assert model.init(cursors(0.2), FLAT_CORNER)[0] == 1
    bits = ami_eye.tx.prbs7(40000, 90)
    wave = ami_eye.line_wave(flat_pulse(0.25, -0.1), bits, PER_UI, taps=(1.0, 0.0))
    status, _, clocks, out = model.get_wave(wave)
    assert status == 1, model.text()
    found = outputs(out)
    assert found["tap1"] == pytest.approx(50.0, abs=5.0)
    assert found["tap2"] == pytest.approx(-21.0, abs=3.0)
    assert found["tap3"] == pytest.approx(0.0, abs=2.0)
    assert found["level"] == pytest.approx(200.0, abs=10.0)

    # clock ticks a UI apart, the first data instant on the pulse's flat top
    ticks = ami_eye.clock_ticks(clocks)
    assert len(bits) - 1 <= len(ticks) <= len(bits) + 1
    assert np.median(np.diff(ticks)) == pytest.approx(UI, rel=1e-3)
    model.close()


def test_get_wave_returns_the_summing_node(objects):
    model = Object(FLAT)
    assert model.init(cursors(0.2), FLAT_CORNER)[0] == 1
    bits = ami_eye.tx.prbs7(254, 90)
    wave = ami_eye.line_wave(flat_pulse(), bits, PER_UI, taps=(1.0, 0.0))
    status, output, clocks, _ = model.get_wave(wave)
    assert status == 1, model.text()
    instants = ami_eye.clock_ticks(clocks)[20:-2] + UI / 2
    values = np.interp(instants, SAMPLE * np.arange(len(output)), output)
    assert np.min(np.abs(values)) == pytest.approx(0.2, abs=0.005)
    assert np.max(np.abs(values)) == pytest.approx(0.2, abs=0.005)
    model.close()


def test_get_wave_in_pieces_equals_one_call(objects):
    bits = ami_eye.tx.prbs7(600, 90)
    pulse, _ = ami_eye.channel_pulse(ROOT / "tests" / "cases" / "model_tt.params", PER_UI)
    wave = ami_eye.line_wave(pulse, bits, PER_UI)
    impulse = ami_eye.impulse_response(pulse, PER_UI, SAMPLE)

    whole = Object(SHIPPED)
    assert whole.init(impulse, TT)[0] == 1
    _, single, _, single_out = whole.get_wave(wave)
    whole.close()

    pieces = Object(SHIPPED)
    assert pieces.init(impulse, TT)[0] == 1
    parts = []
    for start, stop in ((0, 1000), (1000, 1001), (1001, 9000), (9000, len(wave))):
        status, part, _, out = pieces.get_wave(wave[start:stop])
        assert status == 1, pieces.text()
        parts.append(part)
    pieces.close()
    assert np.array_equal(np.concatenate(parts), single)
    assert out == single_out
