# ----------------------------------------------------------------------------
# test_channel.py  Bench channel loss and pulse response checks
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "board"))

import channel_gen  # noqa: E402

NETLIST   = ROOT / "board" / "channel.spice"
UI        = 333.333e-12
EDGE      = 30e-12
PULSE_AT  = 200e-12
STEP_F    = 25e6
STOP_F    = 25e9
STOP_T    = 12e-9


# ---- ngspice runs ------------------------------------------------------------

def run_ngspice(folder, name, analysis):
    """Run one deck of the channel between 50 ohm terminations and load its data."""
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    deck.write_text(f"""channel {name} check
.include {NETLIST}
Rsp   srcp  inp   50
Rsn   srcn  inn   50
Xch   inp   inn   outp  outn  channel
Rlp   outp  0     50
Rln   outn  0     50
{analysis}
.control
set num_threads=1
set wr_singlescale
set noaskquit
run
let vd = v(outp) - v(outn)
let re = real(vd)
let im = imag(vd)
wrdata {data} re im
quit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, f"ngspice failed on {name}:\n{result.stdout}\n{result.stderr}"
    assert "error" not in result.stdout.lower(), result.stdout
    assert data.exists(), f"ngspice wrote no data for {name}"
    table = np.loadtxt(data)
    assert table.ndim == 2 and len(table) > 10, f"ngspice data for {name} is short"
    return table


@pytest.fixture(scope="module")
def sdd21(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_ac")
    points = int(round(STOP_F / STEP_F))
    sources = ("Vp    srcp  0     DC 0 AC 1\n"
               "Vn    srcn  0     DC 0 AC 1 180\n"
               f".ac lin {points} {STEP_F:g} {STOP_F:g}")
    table = run_ngspice(folder, "ac", sources)
    freq = table[:, 0]
    # v(outp,outn) over the 2 V differential source, doubled into S21
    response = table[:, 1] + 1j * table[:, 2]
    return freq, response


@pytest.fixture(scope="module")
def pulse(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_tran")
    rise = (PULSE_AT - EDGE / 2, PULSE_AT + EDGE / 2)
    fall = (PULSE_AT + UI - EDGE / 2, PULSE_AT + UI + EDGE / 2)
    corners = f"0 0 {rise[0]:.6g} 0 {rise[1]:.6g} 0.5 {fall[0]:.6g} 0.5 {fall[1]:.6g} 0"
    sources = (f"Vp    srcp  0     PWL({corners})\n"
               f"Vn    srcn  0     PWL({corners.replace(' 0.5', ' -0.5')})\n"
               f".tran 1p {STOP_T:g} 0 2p")
    table = run_ngspice(folder, "tran", sources)
    return table[:, 0], table[:, 1]


# ---- Pulse response from S21 -------------------------------------------------

def pulse_from_s21(freq, response, delay):
    """Channel output to the 1 V differential pulse, with the bulk delay taken out."""
    assert np.allclose(np.diff(freq), STEP_F, rtol=1e-6), "AC grid is not uniform"
    grid = np.concatenate(([0.0], freq))
    dc = response[0].real
    spectrum = np.concatenate(([dc], response)) * np.exp(2j * np.pi * grid * delay)

    centre = PULSE_AT + UI / 2
    source = UI * np.sinc(grid * UI) * np.sinc(grid * EDGE) * np.exp(-2j * np.pi * grid * centre)
    output = np.fft.irfft(spectrum * source / 2, n=2 * (len(grid) - 1))
    step = 1 / (2 * grid[-1])
    output = output / step
    return np.arange(len(output)) * step, output


def peak(times, values):
    index = int(np.argmax(values))
    return times[index], values[index]


# ---- Tests -------------------------------------------------------------------

def test_netlist_matches_generator():
    assert NETLIST.read_text() == channel_gen.netlist(channel_gen.design())


def test_loss_at_nyquist_from_ac(sdd21):
    freq, response = sdd21
    index = int(np.argmin(np.abs(freq - 1.5e9)))
    assert abs(freq[index] - 1.5e9) < 1.0
    loss = -20 * np.log10(abs(response[index]))
    assert 16.0 <= loss <= 16.5


def test_loss_rises_with_frequency(sdd21):
    freq, response = sdd21
    loss = -20 * np.log10(np.abs(response))
    picks = [int(np.argmin(np.abs(freq - f))) for f in (0.375e9, 0.75e9, 1.5e9, 3e9)]
    assert np.all(np.diff(loss[picks]) > 2.0)


def test_generator_agrees_with_ngspice(sdd21):
    freq, response = sdd21
    values = channel_gen.design()
    picks = [int(np.argmin(np.abs(freq - f))) for f in (0.1e9, 0.75e9, 1.5e9, 3e9)]
    model = channel_gen.s21(values, freq[picks])
    assert np.allclose(np.abs(model), np.abs(response[picks]), rtol=0.01)


def test_pulse_matches_s21(sdd21, pulse):
    freq, response = sdd21
    delay = channel_gen.BULK_DELAY
    fft_times, fft_values = pulse_from_s21(freq, response, delay)
    tran_times, tran_values = pulse

    fft_time, fft_height = peak(fft_times + delay, fft_values)
    tran_time, tran_height = peak(tran_times, tran_values)
    assert fft_height > 0.05
    assert abs(tran_height - fft_height) <= 0.05 * fft_height
    assert abs(tran_time - fft_time) <= UI / 10


def test_pulse_check_sees_a_wrong_delay(sdd21, pulse):
    freq, response = sdd21
    delay = channel_gen.BULK_DELAY
    fft_times, fft_values = pulse_from_s21(freq, response, delay)
    tran_time, _ = peak(*pulse)
    fft_time, _ = peak(fft_times + delay / 2, fft_values)
    assert abs(tran_time - fft_time) > UI / 10


def test_pulse_check_sees_half_height(sdd21, pulse):
    freq, response = sdd21
    fft_times, fft_values = pulse_from_s21(freq, response / 2, channel_gen.BULK_DELAY)
    _, fft_height = peak(fft_times, fft_values)
    _, tran_height = peak(*pulse)
    assert abs(tran_height - fft_height) > 0.05 * fft_height


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_ngspice(tmp_path, "broken", ".tran 1p 1n\nVp srcp 0 nosuchsource(1)")
