# ----------------------------------------------------------------------------
# test_ami_eye.py  AMI eye under pyibis-ami and the lane result it is held to
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import ami_eye  # noqa: E402
from lane.ami_eye import AmiEyeError  # noqa: E402

FLAT_OBJECT = ROOT / "build" / "ami" / "flat" / "etalon_rx.so"
FLAT_PARAMS = ROOT / "tests" / "cases" / "ami_flat.params"
SHIPPED_AMI = ROOT / "ami" / "etalon_rx.ami"

# Smallest IBIS file that names the object, for these tests only
IBIS_TEXT = """[IBIS Ver]   7.0
[File Name]  etalon_rx.ibs
[File Rev]   0.1

[Component]    etalon_rx
[Manufacturer] test

[Package]
R_pkg     0.10     0.10     0.10
L_pkg     1.00n    1.00n    1.00n
C_pkg     0.20p    0.20p    0.20p

[Pin]  signal_name        model_name            R_pin  L_pin  C_pin
1p     rxp                etalon_rx
1n     rxn                etalon_rx

[Diff_Pin] inv_pin vdiff tdelay_typ tdelay_min tdelay_max
1p     1n     0.1V    NA    NA    NA

[Model]   etalon_rx
Model_type   Input
C_comp     0.20p    0.20p    0.20p
Vinl = 0.8
Vinh = 1.0

[Algorithmic Model]
Executable Linux_gcc_64  etalon_rx.so  etalon_rx.ami
[End Algorithmic Model]

[Voltage Range]  1.80  1.71  1.89

[GND Clamp]
-1.80    -1.0e-2    -1.0e-2    -1.0e-2
 0.00     0.0        0.0        0.0
 1.80     0.0        0.0        0.0

[End]
"""


@pytest.fixture(scope="module")
def flat_view(tmp_path_factory):
    result = subprocess.run(["make", "--no-print-directory", "ami-objects"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = tmp_path_factory.mktemp("flat_view")
    shutil.copy(FLAT_OBJECT, folder / "etalon_rx.so")
    text = SHIPPED_AMI.read_text()
    assert '(List "tt" "ss" "ff") (Default "tt")' in text
    (folder / "etalon_rx.ami").write_text(
        text.replace('(List "tt" "ss" "ff") (Default "tt")', '(List "flat") (Default "flat")'))
    (folder / "etalon_rx.ibs").write_text(IBIS_TEXT)
    return folder


def channel(tmp_path, *post):
    """The flat corner's file with a pulse of 200 mV for a UI and the post-cursors after it."""
    pulse = np.zeros(16 + 64 * (len(post) + 9))
    for k, fraction in enumerate((1.0,) + post):
        pulse[16 + 64 * k:16 + 64 * (k + 1)] = 200 * fraction
    lines = []
    for line in FLAT_PARAMS.read_text().splitlines():
        if line.startswith(("pulse_mv", "pulse19_mv")):
            line = line.split()[0] + " " + " ".join(f"{value:g}" for value in pulse)
        lines.append(line)
    path = tmp_path / "channel.params"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- Channel and stimulus ----------------------------------------------------

def test_half_the_impulse_over_a_ui_gives_back_the_pulse():
    pulse, ui = ami_eye.channel_pulse(FLAT_PARAMS, 32)
    assert ui == pytest.approx(333.333e-12)
    sample = ui / 32
    impulse = ami_eye.impulse_response(pulse, 32, sample, taps=(1.0, 0.0))
    step = np.cumsum(impulse) * sample
    back = 0.5 * (step[32:] - step[:-32])
    assert np.allclose(back[:len(pulse) - 32], pulse[32:], atol=1e-9)
    assert pulse.max() == pytest.approx(0.2)


def test_transmitter_taps_enter_the_impulse_with_their_sign():
    pulse, ui = ami_eye.channel_pulse(FLAT_PARAMS, 32)
    impulse = ami_eye.impulse_response(pulse, 32, ui / 32, taps=(0.834, -0.166))
    step = np.cumsum(impulse) * ui / 32
    symbol = 0.5 * (step[32:] - step[:-32])
    assert symbol.max() == pytest.approx(0.2 * 0.834, rel=1e-3)
    assert symbol.min() == pytest.approx(-0.2 * 0.166, rel=1e-3)


def test_line_wave_holds_the_de_emphasised_levels():
    pulse, _ = ami_eye.channel_pulse(FLAT_PARAMS, 32)
    wave = ami_eye.line_wave(pulse, [1, 1, 0, 0], 32, taps=(0.834, -0.166))
    middle = [wave[24 + 32 * k] for k in range(4)]
    assert middle == pytest.approx([0.2 * 0.834, 0.2 * 0.668, -0.2, -0.2 * 0.668], abs=1e-6)


# ---- Eye ---------------------------------------------------------------------

# Sign-sign LMS without noise settles a code or two off, which costs the
# flat channel's eye up to 25 mV but never adds to it

def test_flat_channel_eye_is_twice_the_cursor(flat_view):
    result = ami_eye.ami_eye(flat_view / "etalon_rx.ibs", FLAT_PARAMS, "flat", taps=(1.0, 0.0))
    assert 375.0 <= result["eye_mv"] <= 401.0
    assert result["errors"] == 0
    assert result["bits"] >= 400
    assert result["tap1_mv"] == pytest.approx(0.0, abs=5.0)


def test_post_cursor_is_taken_out_by_tap1(tmp_path, flat_view):
    result = ami_eye.ami_eye(flat_view / "etalon_rx.ibs", channel(tmp_path, 0.25), "flat",
                             taps=(1.0, 0.0))
    assert result["tap1_mv"] == pytest.approx(50.0, abs=5.0)
    assert 375.0 <= result["eye_mv"] <= 401.0


def test_de_emphasis_leaves_a_negative_cursor_that_tap1_cannot_cancel(flat_view):
    result = ami_eye.ami_eye(flat_view / "etalon_rx.ibs", FLAT_PARAMS, "flat")
    assert 2 * 200 * (0.834 - 0.166) - 25.0 <= result["eye_mv"] <= 2 * 200 * (0.834 - 0.166) + 1.0
    assert result["tap1_mv"] <= 10.0


def test_missing_object_fails(tmp_path, flat_view):
    folder = tmp_path / "view"
    shutil.copytree(flat_view, folder)
    (folder / "etalon_rx.so").unlink()
    with pytest.raises(AmiEyeError, match="etalon_rx.so, named in etalon_rx.ibs, is missing"):
        ami_eye.ami_eye(folder / "etalon_rx.ibs", FLAT_PARAMS, "flat")


def test_garbled_object_fails(tmp_path, flat_view):
    folder = tmp_path / "view"
    shutil.copytree(flat_view, folder)
    (folder / "etalon_rx.so").write_bytes(b"not a shared object\n" * 64)
    with pytest.raises(AmiEyeError, match="does not load as an AMI object"):
        ami_eye.ami_eye(folder / "etalon_rx.ibs", FLAT_PARAMS, "flat")


def test_missing_ibis_file_fails(tmp_path):
    with pytest.raises(AmiEyeError, match="is missing; make ami copies it"):
        ami_eye.ami_eye(tmp_path / "etalon_rx.ibs", FLAT_PARAMS, "flat")


def test_corner_the_object_lacks_fails(flat_view):
    with pytest.raises(AmiEyeError, match="etalon_rx.ami"):
        ami_eye.ami_eye(flat_view / "etalon_rx.ibs", FLAT_PARAMS, "tt")


def test_garbled_channel_file_fails(tmp_path, flat_view):
    path = tmp_path / "garbled.params"
    path.write_text(FLAT_PARAMS.read_text().replace("pulse_mv          0 0", "pulse_mv          0 x"))
    with pytest.raises(AmiEyeError, match="non-numeric"):
        ami_eye.ami_eye(flat_view / "etalon_rx.ibs", path, "flat")


def test_object_error_message_fails_the_run(tmp_path, flat_view):
    path = tmp_path / "slow.params"
    path.write_text(FLAT_PARAMS.read_text().replace("ui_ps             333.333",
                                                    "ui_ps             400"))
    with pytest.raises(AmiEyeError, match="AMI_Init failed: etalon_rx: error: bit_time 400 ps"):
        ami_eye.ami_eye(flat_view / "etalon_rx.ibs", path, "flat")


def test_outputs_are_read_in_mv_with_their_sign():
    found = ami_eye.read_outputs("(etalon_rx (tap1 0.031)(tap2 -0.004)(tap3 0.002)(level 0.12))")
    assert found == pytest.approx({"tap1": 31.0, "tap2": -4.0, "tap3": 2.0, "level": 120.0})
    with pytest.raises(AmiEyeError, match="lacks level"):
        ami_eye.read_outputs("(etalon_rx (tap1 0.031)(tap2 -0.004)(tap3 0.002))")


def test_clock_ticks_end_at_the_mark():
    assert list(ami_eye.clock_ticks([1.0, 2.0, -1.0, 0.0, 0.0])) == [1.0, 2.0]
    assert list(ami_eye.clock_ticks([1.0, 2.0])) == [1.0, 2.0]


# ---- Lane result -------------------------------------------------------------

def lane_log(build, name, text, age):
    path = build / name / "spec" / "lane" / "tt" / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    stamp = 1_700_000_000 - age
    os.utime(path, (stamp, stamp))
    return path


@pytest.mark.parametrize("older, newer", [(250.0, 300.0), (300.0, 250.0)])
def test_newest_lane_run_is_read(tmp_path, older, newer):
    lane_log(tmp_path, "first", f"bits = 272\neye_mv = {older}\n", age=100)
    newest = lane_log(tmp_path, "second", f"bits = 272\neye_mv = {newer}\n", age=10)
    assert ami_eye.newest_lane_eye("tt", tmp_path) == (newer, newest)


def test_no_lane_run_fails(tmp_path):
    with pytest.raises(AmiEyeError, match="no lane result at tt"):
        ami_eye.newest_lane_eye("tt", tmp_path)


def test_newest_lane_run_without_an_eye_fails(tmp_path):
    lane_log(tmp_path, "first", "eye_mv = 250\n", age=100)
    lane_log(tmp_path, "second", "lane: transient stopped early\n", age=10)
    with pytest.raises(AmiEyeError, match="printed no eye_mv"):
        ami_eye.newest_lane_eye("tt", tmp_path)


def test_garbled_lane_eye_fails(tmp_path):
    lane_log(tmp_path, "first", "eye_mv = nan\n", age=10)
    with pytest.raises(AmiEyeError, match="not finite"):
        ami_eye.newest_lane_eye("tt", tmp_path)


def test_error_is_against_the_lane_eye():
    assert ami_eye.error_pct(300.0, 250.0) == pytest.approx(20.0)
    assert ami_eye.error_pct(200.0, 250.0) == pytest.approx(20.0)
    assert ami_eye.error_pct(250.0, 300.0) == pytest.approx(100 * 50 / 300)
    with pytest.raises(AmiEyeError, match="closed"):
        ami_eye.error_pct(300.0, -5.0)


# ---- Lane bench --------------------------------------------------------------

def test_lane_reports_a_missing_channel_as_its_ami_failure(tmp_path):
    from lane import run

    eye, failure = run.shipped_ami_eye(tmp_path, "tt")
    assert eye is None
    assert failure.startswith("AMI eye: channel pulse from")
    assert "model_tt.params" in failure


def test_lane_takes_no_ami_eye_at_a_corner_the_view_lacks(tmp_path):
    from lane import run

    assert run.shipped_ami_eye(tmp_path, "ff_hot") == (None, None)
    assert run.shipped_ami_eye(tmp_path, "ss_rclow") == (None, None)


# ---- Corners of the view -----------------------------------------------------

def test_shipped_view_carries_three_corners():
    assert ami_eye.carried_corners(SHIPPED_AMI) == ["tt", "ss", "ff"]


def test_corner_list_is_read_as_written(tmp_path):
    ami = tmp_path / "other.ami"
    ami.write_text(SHIPPED_AMI.read_text().replace('(List "tt" "ss" "ff")', '(List "ss" "tt")'))
    assert ami_eye.carried_corners(ami) == ["ss", "tt"]


def test_missing_or_garbled_corner_list_fails(tmp_path):
    with pytest.raises(AmiEyeError, match="missing.ami"):
        ami_eye.carried_corners(tmp_path / "missing.ami")
    ami = tmp_path / "garbled.ami"
    ami.write_text(SHIPPED_AMI.read_text().replace('(List "tt" "ss" "ff")', '(Value "tt")'))
    with pytest.raises(AmiEyeError, match="lists no corners"):
        ami_eye.carried_corners(ami)
