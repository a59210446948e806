# ----------------------------------------------------------------------------
# test_characterise.py  Fits, tables and file of the characterisation
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from lane import characterise as char
from lane import insitu, model_bench
from lane.characterise import UI, CharacteriseError

FREQ = np.geomspace(1e6, 20e9, 400)


# ---- CTLE fit ----------------------------------------------------------------

def test_ctle_fit_returns_known_zero_and_poles():
    response = char.rational_response(FREQ, 0.7, [100e6], [300e6, 8e9])
    gain, zeros, poles, error_db, error_deg = char.fit_ctle(FREQ, response)
    assert gain == pytest.approx(0.7, rel=1e-3)
    assert zeros == pytest.approx([100e6], rel=1e-3)
    assert poles == pytest.approx([300e6, 8e9], rel=1e-3)
    assert error_db < 0.01 and error_deg < 0.1


def test_ctle_fit_tells_zero_from_pole():
    # the same corners with zero and pole swapped give a falling response
    response = char.rational_response(FREQ, 0.7, [300e6], [100e6, 8e9])
    _, zeros, poles, _, _ = char.fit_ctle(FREQ, response)
    assert zeros == pytest.approx([300e6], rel=1e-3)
    assert poles[0] == pytest.approx(100e6, rel=1e-3)


def test_ctle_fit_takes_a_third_pole_when_needed():
    response = char.rational_response(FREQ, 0.7, [100e6], [300e6, 5e9, 9e9])
    _, _, poles, error_db, _ = char.fit_ctle(FREQ, response)
    assert len(poles) == 3
    assert error_db < 0.05


def test_ctle_fit_of_a_lost_peaking_keeps_its_corners_in_band():
    # a CTLE whose degeneration capacitor went elsewhere: a plain low-pass
    response = char.rational_response(FREQ, 0.68, [], [110e6, 46e9])
    gain, zeros, poles, error_db, _ = char.fit_ctle(FREQ, response)
    assert gain == pytest.approx(0.68, rel=1e-2)
    assert poles[0] == pytest.approx(110e6, rel=2e-2)
    assert min(zeros + poles) > char.CTLE_BAND[0] / 3.01
    assert min(zeros) > 100e9
    assert error_db < 0.1


def test_ctle_fit_refuses_garbled_response():
    with pytest.raises(CharacteriseError):
        char.fit_ctle(FREQ[:5], np.ones(5))
    broken = char.rational_response(FREQ, 0.7, [100e6], [300e6, 8e9])
    broken[10] = np.nan
    with pytest.raises(CharacteriseError):
        char.fit_ctle(FREQ, broken)


# ---- Latch transfer ----------------------------------------------------------

def test_compression_fit_returns_gain_and_vsat():
    v_in = np.linspace(-0.5, 0.5, 101)
    v_out = 0.4 * np.tanh(1.2 * v_in / 0.4)
    gain, vsat, x0, y0 = char.fit_compression(v_in, v_out)
    assert gain == pytest.approx(1.2, rel=1e-3)
    assert vsat == pytest.approx(0.4, rel=1e-3)
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6


def test_compression_fit_reads_a_linear_slope():
    v_in = np.linspace(-0.05, 0.05, 41)
    gain, _, _, _ = char.fit_compression(v_in, 0.85 * v_in)
    assert gain == pytest.approx(0.85, rel=1e-2)


def test_compression_fit_refuses_inverted_or_missing_sweep():
    v_in = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(CharacteriseError, match="not positive"):
        char.fit_compression(v_in, -0.4 * np.tanh(1.2 * v_in / 0.4))
    with pytest.raises(CharacteriseError):
        char.fit_compression(v_in[:4], v_in[:4])


# ---- CTLE compression --------------------------------------------------------

def _symbol_pulse():
    t = np.arange(600) * char.PULSE_STEP
    return t, 0.22 * np.exp(-((t - 1e-9) / 150e-12) ** 2) - 0.02 * np.exp(-((t - 1.5e-9) / 400e-12) ** 2)


def test_ctle_output_of_one_pole_is_its_step_response():
    t = np.arange(400) * char.PULSE_STEP
    output = char.ctle_output(np.ones_like(t), char.PULSE_STEP, 0.7, [], [1e9])
    expected = 0.7 * (1 - np.exp(-2 * np.pi * 1e9 * t))
    assert output == pytest.approx(expected, abs=1e-4)


def test_ctle_output_refuses_garbled_pulse():
    with pytest.raises(CharacteriseError):
        char.ctle_output([0.1], char.PULSE_STEP, 0.7, [], [1e9])
    with pytest.raises(CharacteriseError):
        char.ctle_output([0.0, np.nan, 0.1], char.PULSE_STEP, 0.7, [], [1e9])


def test_ctle_compression_fit_returns_vsat():
    _, linear = _symbol_pulse()
    vsat, misfit = char.fit_ctle_compression(linear, 0.3 * np.tanh(linear / 0.3))
    assert vsat == pytest.approx(0.3, rel=1e-3)
    assert misfit < 1e-6
    vsat, _ = char.fit_ctle_compression(linear, 0.15 * np.tanh(linear / 0.15))
    assert vsat == pytest.approx(0.15, rel=1e-3)


def test_ctle_compression_fit_of_a_linear_ctle_is_the_cap():
    _, linear = _symbol_pulse()
    vsat, _ = char.fit_ctle_compression(linear, linear)
    assert vsat == char.CTLE_VSAT_MAX


def test_ctle_compression_fit_refuses_swapped_or_garbled_pulses():
    _, linear = _symbol_pulse()
    compressed = 0.3 * np.tanh(linear / 0.3)
    with pytest.raises(CharacteriseError, match="exceeds"):
        char.fit_ctle_compression(compressed, linear)
    with pytest.raises(CharacteriseError, match="mismatched"):
        char.fit_ctle_compression(linear, compressed[:-1])
    broken = compressed.copy()
    broken[5] = np.nan
    with pytest.raises(CharacteriseError, match="non-finite"):
        char.fit_ctle_compression(linear, broken)
    with pytest.raises(CharacteriseError, match="inverted"):
        char.fit_ctle_compression(linear, -compressed)


# ---- Lag ---------------------------------------------------------------------

def _edge(t, centre):
    return 0.5 * (1 + np.tanh((t - centre) / 15e-12))


def test_lag_fit_returns_known_delay_and_gain():
    t = np.linspace(0, 1e-9, 2001)
    lag, gain = char.fit_lag(t, _edge(t, 300e-12), 1.3 * _edge(t, 320e-12))
    assert lag == pytest.approx(20e-12, abs=0.5e-12)
    assert gain == pytest.approx(1.3, rel=1e-2)


def test_lag_fit_sees_swapped_waveforms():
    t = np.linspace(0, 1e-9, 2001)
    lag, _ = char.fit_lag(t, _edge(t, 320e-12), _edge(t, 300e-12))
    assert lag == pytest.approx(-20e-12, abs=0.5e-12)


def test_lag_fit_refuses_flat_input():
    t = np.linspace(0, 1e-9, 2001)
    with pytest.raises(CharacteriseError):
        char.fit_lag(t, np.zeros_like(t), _edge(t, 300e-12))


# ---- Tap-1 settling ----------------------------------------------------------

def _settling_reads(w_now, w_late, compression):
    previous = np.array([1, 1, -1, -1] * 4)
    earlier = np.roll(previous, 1)
    data = np.array([1, -1, -1, 1, -1, 1, 1, -1, 1, 1, -1, -1, -1, 1, -1, 1])
    delta = -(w_now * previous + w_late * earlier) + compression * data + 0.001
    return delta, previous, earlier, data


def test_tap1_split_returns_both_weights():
    reads = _settling_reads(0.12, 0.008, 0.012)
    w_now, w_late = char.split_tap1(*reads)
    assert w_now == pytest.approx(0.12, abs=1e-9)
    assert w_late == pytest.approx(0.008, abs=1e-9)


def test_tap1_split_keeps_the_sign_of_the_late_part():
    w_now, w_late = char.split_tap1(*_settling_reads(0.12, -0.004, 0.0))
    assert w_late == pytest.approx(-0.004, abs=1e-9)


def test_tap1_split_needs_flips_and_valid_symbols():
    delta, previous, _, data = _settling_reads(0.12, 0.008, 0.0)
    with pytest.raises(CharacteriseError, match="separate"):
        char.split_tap1(delta, previous, previous, data)
    with pytest.raises(CharacteriseError, match="symbols"):
        char.split_tap1(delta, previous * 0, previous, data)


# ---- DAC tables --------------------------------------------------------------

def _dac_log(step_mv=4.0, skip=None):
    lines = []
    for name, size in char.DAC_SIZES.items():
        for code in range(size):
            if (name, code) == skip:
                continue
            value = 0.001 + char.DAC_SIGNS[name] * step_mv * 1e-3 * code
            lines.append(f"dac {name} {code} {value:.6g}")
        if name in ("tap2", "tap3", "trim_e"):
            lines.append(f"dac {name} -{size - 1} {0.001 - char.DAC_SIGNS[name] * step_mv * 1e-3 * (size - 1):.6g}")
    return "\n".join(lines)


def test_dac_tables_follow_the_file_signs():
    tables = char.dac_tables(_dac_log())
    assert tables["tap1"][31] == pytest.approx(0.124)
    assert tables["lvl"][3] == pytest.approx(0.012)
    assert tables["trim_e"][31] == pytest.approx(0.124)
    assert tables["tap2_negated"] == pytest.approx(tables["tap2"][15])


def test_dac_tables_refuse_missing_or_repeated_codes():
    with pytest.raises(CharacteriseError, match="lacks"):
        char.dac_tables(_dac_log(skip=("tap3", 7)))
    with pytest.raises(CharacteriseError, match="twice"):
        char.dac_tables(_dac_log() + "\ndac tap1 4 0.5")


# ---- Tap drivers -------------------------------------------------------------

DRIVES = "drive d1e 0.39537\ndrive d1o 0.39537\ndrive re 0.394867\ndrive ro 0.394867\n"


def test_tap_drives_read_every_driver():
    drives = char.tap_drives("ctle_cm = 1.68\n" + DRIVES)
    assert drives == pytest.approx({"d1e": 0.39537, "d1o": 0.39537, "re": 0.394867, "ro": 0.394867})


@pytest.mark.parametrize("text, match", [
    (DRIVES.replace("drive ro 0.394867\n", ""), "ro drive 0 times"),
    (DRIVES + "drive d1e 0.4\n", "d1e drive 2 times"),
    (DRIVES.replace("drive ro 0.394867", "drive ro -0.389630"), "ro holds -389.6 mV"),
    (DRIVES.replace("drive re 0.394867", "drive re 0.0012"), "re holds 1.2 mV"),
    (DRIVES.replace("drive d1o 0.39537", "drive d1o nan"), "d1o holds nan mV"),
    (DRIVES.replace("drive d1e 0.39537", "drive d1e $&drive_d1e"), "d1e drive reads"),
])
def test_tap_drives_refuse_a_turned_missing_or_unread_driver(text, match):
    with pytest.raises(CharacteriseError, match=re.escape(match)):
        char.tap_drives(text)


# ---- Pulse and clock ---------------------------------------------------------

def test_pulse_table_removes_the_line_level():
    t = np.linspace(0, 20e-9, 20001)
    launch = char.PULSE_LAUNCH
    pulse = 0.02 + 0.1 * np.exp(-(((t - launch - 4e-9) / 100e-12) ** 2))
    table = char.pulse_table(t, pulse, launch)
    assert len(table) == round(char.PULSE_SPAN / char.PULSE_STEP)
    assert np.max(table) == pytest.approx(0.1, rel=1e-3)
    assert np.argmax(table) * char.PULSE_STEP == pytest.approx(4e-9, abs=char.PULSE_STEP)
    assert abs(table[0]) < 1e-6


def test_pulse_table_refuses_short_run():
    t = np.linspace(0, 5e-9, 501)
    with pytest.raises(CharacteriseError, match="span"):
        char.pulse_table(t, np.ones_like(t), char.PULSE_LAUNCH)


def test_insertion_tells_rising_from_falling():
    t = np.linspace(0, 2.5e-9, 25001)
    period = 2 * UI
    delay = char.CLOCK_DELAY
    phase = (t - delay - 60e-12) / period
    # the falling crossing comes 10 ps late
    clock = np.where((phase % 1) < 0.5 + 10e-12 / period, 1.0, -1.0)
    clock = np.convolve(clock, np.ones(21) / 21, mode="same")
    rising, falling = char.insertion(t, clock, delay)
    assert rising == pytest.approx(60e-12, abs=0.5e-12)
    assert falling == pytest.approx(70e-12, abs=0.5e-12)


# ---- Read instant ------------------------------------------------------------

def test_read_instant_parses_its_line(tmp_path):
    path = tmp_path / "read_instant.spice"
    path.write_text("* header\n.param t_read = 35p\n")
    assert char.read_instant(path) == pytest.approx(35e-12)


@pytest.mark.parametrize("text", ["* nothing\n", ".param t_read = 35p\n.param t_read = 40p\n",
                                  ".param t_read = fast\n"])
def test_read_instant_refuses_missing_or_garbled_line(tmp_path, text):
    path = tmp_path / "read_instant.spice"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        char.read_instant(path)


def test_read_instant_missing_file_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        char.read_instant(tmp_path / "none.spice")


# ---- Parameter file ----------------------------------------------------------

def _values():
    return {
        "corner": "tt", "source": "test run", "ui_ps": 333.333, "tx_taps": [0.834, -0.166],
        "pulse_step_ps": 5, "pulse_mv": [0, 1, 2], "pulse19_mv": [0, 1, 1.5],
        "ctle_dc_gain": 0.7, "ctle_zeros_hz": [1e8], "ctle_poles_hz": [3e8, 9e9], "ctle_vsat_mv": 310,
        "latch_gain": 1.2, "latch_vsat_mv": 600, "offset_mv": [0.1, -0.2, 0.3],
        "tap1_mv": np.arange(32) * 4.0, "tap1_late_mv": np.arange(32) * 0.1,
        "tap2_mv": np.arange(16) * 3.0, "tap3_mv": np.arange(16) * 2.0,
        "trim_mv": np.arange(32) * 2.5, "level_mv": np.arange(32) * 6.0,
        "noise_mv": 1.5, "jitter_ui": 0.015, "sampler_delay_ps": 10.0,
    }


def test_parameter_file_reads_back():
    text = char.format_parameters(_values(), ["generated by lane/characterise.py"])
    assert text.startswith("# generated by lane/characterise.py\n")
    values = char.parse_parameters(text)
    assert values["tap1_mv"][31] == pytest.approx(124.0)
    assert values["offset_mv"] == pytest.approx([0.1, -0.2, 0.3])
    assert values["source"] == "test run"


def test_parameter_writer_refuses_wrong_counts_and_keys():
    values = _values()
    values["tap2_mv"] = np.arange(15)
    with pytest.raises(CharacteriseError, match="tap2_mv"):
        char.format_parameters(values)
    values = _values()
    del values["noise_mv"]
    with pytest.raises(CharacteriseError, match="noise_mv"):
        char.format_parameters(values)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("noise_mv 1.5\n", ""), "missing"),
    (lambda text: text + "extra_key 1\n", "unknown"),
    (lambda text: text.replace("latch_gain 1.2", "latch_gain fast"), "non-numeric"),
    (lambda text: text.replace("offset_mv 0.1 -0.2 0.3", "offset_mv 0.1 -0.2"), "offset_mv"),
    (lambda text: text + "noise_mv 1.5\n", "twice"),
    (lambda text: text.replace("pulse19_mv 0 1 1.5", "pulse19_mv 0 1"), "length"),
])
def test_parameter_reader_refuses_garbled_file(change, message):
    text = change(char.format_parameters(_values()))
    with pytest.raises(CharacteriseError, match=message):
        char.parse_parameters(text)


def test_raised_channel_reaches_its_loss():
    text = char.raised_channel_text(19.0)
    assert ".subckt raised inp inn outp outn" in text
    assert "channel" not in "\n".join(line for line in text.splitlines() if not line.startswith("*"))


# ---- Netlist sources ---------------------------------------------------------

CELLS = """* The cells of bench model
* eqlatch_pair, extracted by the project
* eqlatch_pair
.subckt eqlatch_pair inp inn vdd vss
Cw0 inp inn 1f
.ends
* rx_term
.subckt rx_term padp padn vdd vss
.ends
* bias
.subckt bias_leg gate vdd
.ends
.subckt bias vdd vss
* Startup
.ends
"""


def test_netlist_sources_tell_extracted_from_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert char.netlist_sources(path) == (["eqlatch_pair"], ["rx_term", "bias"])
    path.write_text(CELLS.replace("* eqlatch_pair, extracted by the project\n", ""))
    assert char.netlist_sources(path) == ([], ["eqlatch_pair", "rx_term", "bias"])


def test_netlist_sources_refuse_unnamed_or_missing_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias vdd vss\n.ends\n")
    with pytest.raises(CharacteriseError):
        char.netlist_sources(path)
    with pytest.raises(OSError):
        char.netlist_sources(tmp_path / "absent.spice")


def test_parameter_file_names_its_netlists(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    path = tmp_path / "model_tt.params"
    char.write_parameters(path, _values(), cells)
    text = path.read_text()
    assert "# Extracted layout: eqlatch_pair.\n" in text
    assert "# Schematic: rx_term, bias.\n" in text
    assert "no extraction" not in text
    assert char.parse_parameters(text)["corner"] == "tt"


# ---- Deck runs ---------------------------------------------------------------

DECK = """{title}
V1 a 0 1
R1 a b 1k
{fault}
.control
run
write {name}.raw v(b)
.endc
.tran 1n 10n
.end
"""


def _decks(tmp_path, monkeypatch, **faults):
    decks = tmp_path / "decks"
    decks.mkdir()
    for name in ("front", "latch", "clock"):
        decks.joinpath(f"{name}.sp").write_text(DECK.format(
            title=f"{name} test deck", name=name, fault=faults.get(name, "R2 b 0 1k")))
    monkeypatch.setattr(char, "DECKS", decks)
    work = tmp_path / "work"
    work.mkdir()
    return work


def test_run_deck_reads_its_own_cpu_time(tmp_path, monkeypatch):
    work = _decks(tmp_path, monkeypatch)
    text, cpu = char.run_deck("front", work)
    assert "Circuit: front test deck" in text
    assert 0 <= cpu < 5
    assert (work / ".spiceinit").read_text() == char.SPICEINIT


def test_failed_deck_names_its_log(tmp_path, monkeypatch):
    work = _decks(tmp_path, monkeypatch, latch="R2 b 0 notanumber")
    with pytest.raises(CharacteriseError, match=r"deck latch .*latch\.log"):
        char.run_deck("latch", work)


def test_every_failed_run_is_reported(tmp_path, monkeypatch):
    work = _decks(tmp_path, monkeypatch, latch="R2 b 0 notanumber", clock="R2 b 0 bad")
    with char.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(char.run_deck, name, work) for name in ("front", "latch", "clock")}
    with pytest.raises(CharacteriseError) as caught:
        char._results(futures)
    message = str(caught.value)
    assert "latch.log" in message and "clock.log" in message and "front.log" not in message


@pytest.mark.parametrize("text, jobs", [(None, 3), ("1", 1), ("2", 2)])
def test_deck_jobs_read_from_environment(monkeypatch, text, jobs):
    if text is None:
        monkeypatch.delenv("ETALON_DECK_JOBS", raising=False)
    else:
        monkeypatch.setenv("ETALON_DECK_JOBS", text)
    assert char.deck_jobs() == jobs


@pytest.mark.parametrize("text", ["0", "4", "three", ""])
def test_deck_jobs_refuse_other_values(monkeypatch, text):
    monkeypatch.setenv("ETALON_DECK_JOBS", text)
    with pytest.raises(CharacteriseError):
        char.deck_jobs()


# ---- In-situ comparison ------------------------------------------------------

def test_insitu_right_tap_reads_small_error():
    assert insitu.error_pct(-0.0301, 0.0300, 1) == pytest.approx(0.333, abs=0.01)
    assert insitu.error_pct(0.0297, 0.0300, -1) == pytest.approx(1.0, abs=0.01)


def test_insitu_dead_tap_fails():
    assert insitu.error_pct(0.0, 0.030, 1) == pytest.approx(100.0)


def test_insitu_wrong_sign_fails():
    assert insitu.error_pct(0.030, 0.030, 1) == pytest.approx(200.0)
    assert insitu.error_pct(-0.030, 0.030, -1) == pytest.approx(200.0)


def test_insitu_swapped_tap_of_other_size_fails():
    # tap 2's code driving tap 3's smaller DAC
    assert insitu.error_pct(-0.0200, 0.0300, 1) > 10


def test_insitu_refuses_missing_input():
    with pytest.raises(CharacteriseError):
        insitu.error_pct(-0.03, 0.0, 1)
    with pytest.raises(CharacteriseError):
        insitu.error_pct(-0.03, 0.03, 0)
    with pytest.raises(CharacteriseError):
        insitu.error_pct(float("nan"), 0.03, 1)


def test_insitu_code_is_nearest_to_target():
    assert insitu.pick_code(np.arange(32) * 4.2e-3) == 7
    assert insitu.pick_code(np.arange(16) * 2.2e-3) == 14
    with pytest.raises(CharacteriseError):
        insitu.pick_code([0.0, 0.0])


# ---- Training output ---------------------------------------------------------

TRAINING = """# Written by etalon_tb +case=train
tap1 = 7
tap2 = -4
tap3 = -4
trim_e = 0
trim_o = 1
trim_x = -2
lvl = 31
phase_ps = 458.333
eye_mv = 347.242
heye_ui = 0.6491
log10_ber_19db = -40.000
updates = 1024
"""


def test_training_output_is_read():
    figures = model_bench.parse_training(TRAINING)
    assert figures["eye_mv"] == pytest.approx(347.242)
    assert figures["code_trim_x"] == -2
    assert figures["phase_ps"] == pytest.approx(458.333)


def test_training_output_missing_or_garbled_fails():
    with pytest.raises(model_bench.BenchError, match="eye_mv"):
        model_bench.parse_training(TRAINING.replace("eye_mv = 347.242\n", ""))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_training(TRAINING.replace("heye_ui = 0.6491", "heye_ui = wide"))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_training(TRAINING + "garbage\n")
