# ----------------------------------------------------------------------------
# test_lane.py  Lane runner failures and the lane's measurement chain
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lane import deck, run
from lane.deck import UI, DeckError

T_READ = 35e-12
SLOPE = 2e9                 # summing-node ramp through each sampling edge, V/s
CURSOR = 0.2                # tracked level at the crossing
RESIDUALS = (0.010, -0.005, 0.002)
LEVEL = 0.125


# ---- Runner ------------------------------------------------------------------

def test_environment_missing_is_an_error(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(DeckError, match="SIGNOFF_CORNER"):
        deck.environment()
    assert run.main(["--bits", "16"]) == 1


def test_unknown_corner_fails_the_lane(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_CORNER", "xx"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert run.main(["--bits", "16"]) == 1


def test_failed_ngspice_run_raises(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text("broken\nX1 a b nosuchsubckt\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(DeckError):
        deck.run(path, tmp_path, "broken")


def test_missing_deck_raises(tmp_path):
    with pytest.raises(DeckError, match="missing"):
        deck.run(tmp_path / "none.sp", tmp_path, "none")


def test_good_ngspice_run_returns_plot(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text("rc\nv1 in 0 pwl(0 0 1n 0 1.001n 1)\nr1 in out 1k\nc1 out 0 1p\n"
                    ".control\nset filetype=binary\ntran 10p 3n\nwrite rc.raw v(out)\n.endc\n.end\n")
    plot, cpu = deck.run(path, tmp_path, "rc")
    assert np.interp(2.001e-9, plot["time"], plot["v(out)"]) == pytest.approx(0.632, abs=0.01)
    assert cpu >= 0


# ---- Run-folder pieces -------------------------------------------------------

def test_code_levels_follow_port_order_and_sign():
    codes = {"tap1": 5, "tap2": -3, "tap3": 0, "trim_e": -1, "trim_o": 31, "trim_x": 0, "lvl": 16}
    levels = dict(deck.code_levels(codes))
    assert [levels[f"tap1_{bit}"] for bit in range(4, -1, -1)] == [0, 0, 1, 0, 1]
    assert [levels[f"tap2_{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 1, 1]
    assert [levels[f"trim_e_{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 0, 0, 1]
    assert levels["lvl_4"] == 1 and levels["lvl_3"] == 0
    assert len(levels) == 38


def test_code_piece_ties_each_pin_and_its_wire(tmp_path):
    codes = {"tap1": 16, "tap2": 0, "tap3": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "lvl": 1}
    lines = deck.write_codes(tmp_path, codes, "test").read_text().splitlines()
    assert lines.count("Rtap1_4   tap1_4    vdd  100") == 1
    assert lines.count("Rtap1_3   tap1_3    vss  100") == 1
    assert lines.count("Ctap1_4   tap1_4    vss  20f") == 1
    assert sum(line.startswith("R") for line in lines) == 38
    assert sum(line.startswith("C") for line in lines) == 38


def test_code_pieces_refuse_bad_codes(tmp_path):
    codes = {"tap1": 5, "tap2": 0, "tap3": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0}
    with pytest.raises(DeckError, match="lvl"):
        deck.write_codes(tmp_path, codes, "test")
    with pytest.raises(ValueError):
        deck.write_codes(tmp_path, dict(codes, lvl=32), "test")


def test_timing_piece(tmp_path):
    text = deck.write_timing(tmp_path, 120.5, 150e-9, "test").read_text()
    assert ".param clock_delay = 120.500p" in text
    assert ".param tstop       = 150001p" in text
    text = deck.write_timing(tmp_path, 120.5, 326 / 3e9, "test").read_text()
    assert ".param tstop       = 108668p" in text
    with pytest.raises(DeckError):
        deck.write_timing(tmp_path, 700.0, 150e-9, "test")


def test_netlist_without_the_pair_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt eqlatch inp inn\n.ends eqlatch\n")
    with pytest.raises(deck.DeckError, match="no eqlatch_pair"):
        deck.require_pair(netlist)
    netlist.write_text(".subckt eqlatch inp inn\n.ends eqlatch\n.SUBCKT eqlatch_pair inp inn\n.ends\n")
    deck.require_pair(netlist)


def test_models_piece_takes_the_pair_from_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    netlist.write_text(".subckt eqlatch_pair a b\n.ends\n")
    lines = deck.write_models(tmp_path, env, "test").read_text().splitlines()
    assert not any("slice/eqlatch_pair.spice" in line for line in lines)
    netlist.write_text("* leaf cells\n")
    with pytest.raises(deck.DeckError):
        deck.write_models(tmp_path, env, "test")


# ---- Synthetic lane ----------------------------------------------------------

def _summing(bits, t, level=0.0):
    """Tracked summing node: a ramp through each edge plus known residual ISI."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    index = np.clip(np.round(t / UI).astype(int), 0, len(bits) - 1)
    ramp = CURSOR + SLOPE * (t - index * UI)
    value = ramp * symbols[index] - level
    for delay, weight in enumerate(RESIDUALS, start=1):
        value += weight * symbols[np.clip(index - delay, 0, None)]
    return value


def _error_bits(bits, level, threshold=0.0):
    """X's decision on every bit, from its tracked value at the read instant."""
    instants = np.arange(len(bits)) * UI - T_READ
    return (_summing(bits, instants, level) + threshold > 0).astype(int)


def _error_node(bits, t, threshold):
    """X tracks while ckp is low and holds 300 mV of its decision while ckp is high."""
    node = _summing(bits, t, LEVEL)
    decided = _error_bits(bits, LEVEL, threshold)
    slot = np.floor(t / UI).astype(int)
    regenerating = (slot % 2 == 0) & (slot < len(bits))
    node[regenerating] = np.where(decided[slot[regenerating]] == 1, 0.3, -0.3)
    return node, decided


def _lane_plot(bits, flip=None, errors="good", delay_words=0, threshold=0.0):
    """A clean synthetic lane: words on wck, summing nodes tracking each bit."""
    vdd = 1.8
    t = np.arange(0, (len(bits) - 2) * UI, UI / 20)
    plot = {"time": t}
    period = 16 * UI
    plot["v(wck)"] = np.where((t % period) < period / 2, vdd, 0.0)
    error, decided = _error_node(bits, t, threshold)
    word_bits = np.zeros((16, len(t)))
    error_bits = np.zeros((8, len(t)))
    for index, edge in enumerate(np.arange(period, t[-1], period)):
        word = bits[index * 16:(index + 1) * 16]
        if len(word) < 16:
            break
        hold = (t >= edge + 0.2e-9) & (t < edge + period + 0.2e-9)
        for bit in range(16):
            value = word[bit] if flip != index * 16 + bit else 1 - word[bit]
            word_bits[bit, hold] = vdd * value
        source = index - delay_words
        if errors == "good" and source >= 0:
            for bit in range(8):
                error_bits[bit, hold] = vdd * decided[source * 16 + 2 * bit]
    for bit in range(16):
        plot[f"v(d_{bit})"] = word_bits[bit]
    for bit in range(8):
        plot[f"v(e_{bit})"] = error_bits[bit]

    # symbol k is read at k*UI - T_READ, even k before rising and odd k before falling crossings
    clock = np.sin(np.pi * t / UI)
    plot["v(xslice.ckp)"] = 1.6 + 0.2 * clock
    plot["v(xslice.ckn)"] = 1.6 - 0.2 * clock
    summing = _summing(bits, t)
    for name, wave in (("se", summing), ("so", summing), ("sx", error)):
        plot[f"v(xslice.{name}_p)"] = 1.6 + wave / 2
        plot[f"v(xslice.{name}_n)"] = 1.6 - wave / 2
    plot["v(vdd)"] = vdd + 0.03 * np.sin(2 * np.pi * 0.1875e9 * t)
    plot["v(vss)"] = 0.02 * np.sin(2 * np.pi * 0.1875e9 * t)
    plot["i(vmeas)"] = np.full_like(t, 20e-3)
    return plot


def _prbs(count=800):
    return list(np.resize(run.tx.prbs7(127, run.SEED), count))


def test_measure_lane_known_answers():
    result = run.measure_lane(_lane_plot(_prbs()), 1.8, 700, T_READ)
    assert result["errors"] == 0
    assert result["bits"] >= 256
    # read 35 ps early the ramp gives 130 mV, less 17 mV of residual ISI
    assert result["eye_mv"] == pytest.approx(2 * (130 - 17), rel=0.01)
    assert result["isi1_mv"] == pytest.approx(10, abs=0.1)
    assert result["isi2_mv"] == pytest.approx(-5, abs=0.1)
    assert result["isi3_mv"] == pytest.approx(2, abs=0.1)
    assert result["error_mismatches"] == 0
    assert result["error_compared"] >= run.ERROR_MIN_COMPARED
    assert result["error_capture_mismatches"] == 0
    assert result["error_capture_compared"] > result["error_compared"]
    assert result["bounce_vdd_mvpp"] == pytest.approx(60, rel=0.02)
    assert result["bounce_vss_mvpp"] == pytest.approx(40, rel=0.02)
    assert result["bounce_mvpp"] == pytest.approx(40, rel=0.02)
    assert result["pj_per_bit"] == pytest.approx(1.8 * 20e-3 / 3e9 * 1e12, rel=0.02)
    assert "failure" not in result


def test_measure_lane_eye_at_the_crossing_differs():
    result = run.measure_lane(_lane_plot(_prbs()), 1.8, 700, 0.0)
    assert result["eye_mv"] == pytest.approx(2 * (200 - 17), rel=0.01)


def test_guard_band_leaves_out_samples_near_the_level():
    result = run.measure_lane(_lane_plot(_prbs()), 1.8, 700, T_READ)
    ones = result["error_compared"]
    everything = run.measure.error_path(*_error_inputs(_lane_plot(_prbs())), 0.0)
    assert everything[1] > ones


def _error_inputs(plot):
    read_times, words, errors = run.capture(plot, 1.8)
    even, even_values, error_values, _ = run.summing_samples(plot, T_READ)
    return read_times, words, errors, even, even_values, error_values


def test_measure_lane_counts_a_flipped_bit():
    result = run.measure_lane(_lane_plot(_prbs(), flip=16 * 30 + 5), 1.8, 700, T_READ)
    assert result["errors"] == 1


def test_error_bits_stuck_at_zero_fail():
    result = run.measure_lane(_lane_plot(_prbs(), errors="stuck"), 1.8, 700, T_READ)
    assert result["error_mismatches"] > 10
    assert result["error_capture_mismatches"] > 10


def test_error_latch_threshold_is_told_from_the_capture_chain():
    # X decides 15 mV low: e follows X but not its tracked node
    result = run.measure_lane(_lane_plot(_prbs(), threshold=0.015), 1.8, 700, T_READ)
    assert result["error_mismatches"] > 0
    assert result["error_capture_mismatches"] == 0


def test_error_bits_one_word_late_fail():
    result = run.measure_lane(_lane_plot(_prbs(), delay_words=1), 1.8, 700, T_READ)
    assert result["error_mismatches"] > 10


def test_measure_lane_missing_vector_fails():
    plot = _lane_plot(_prbs())
    del plot["v(xslice.sx_p)"]
    with pytest.raises(run.LaneError):
        run.measure_lane(plot, 1.8, 700, T_READ)


def test_eye_error_in_both_orders():
    assert run.eye_error_pct(120, 100) == pytest.approx(20)
    assert run.eye_error_pct(100, 120) == pytest.approx(100 * 20 / 120)
    with pytest.raises(run.LaneError):
        run.eye_error_pct(100, -5)


# ---- Trained codes -----------------------------------------------------------

def _training(**changes):
    training = {"code_tap1": 9.0, "code_tap2": -3.0, "code_tap3": 2.0, "code_trim_e": -4.0,
                "code_trim_o": 7.0, "code_trim_x": 0.0, "code_lvl": 20.0, "phase_ps": 700.0,
                "eye_mv": 180.5}
    training.update(changes)
    return training


def test_codes_and_phase_from_training():
    codes, phase = run.codes_and_phase(_training())
    assert codes == {"tap1": 9, "tap2": -3, "tap3": 2, "trim_e": -4, "trim_o": 7, "trim_x": 0,
                     "lvl": 20}
    # the clock source wraps once a period
    assert phase == pytest.approx(700.0 - 2e12 * UI)
    assert run.model_eye(_training()) == pytest.approx(180.5)


def test_bad_training_output_fails():
    for changes in ({"code_tap1": 32.0}, {"code_tap2": -16.0}, {"code_lvl": 2.5},
                    {"code_trim_x": None}, {"phase_ps": float("nan")}):
        with pytest.raises(run.LaneError):
            run.codes_and_phase(_training(**changes))
    with pytest.raises(run.LaneError):
        run.model_eye(_training(eye_mv=None))


# ---- Given codes -------------------------------------------------------------

GIVEN = {"CODE_TAP1": "6", "CODE_TAP2": "-3", "CODE_TAP3": "-4", "CODE_TRIM_E": "2",
         "CODE_TRIM_O": "-1", "CODE_TRIM_X": "0", "CODE_LVL": "17", "GIVEN_PHASE_PS": "458.333"}


def set_given(monkeypatch, values):
    for name in list(GIVEN):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_given_codes_absent(monkeypatch):
    set_given(monkeypatch, {})
    assert run.given_codes() is None


def test_given_codes_known_answer(monkeypatch):
    set_given(monkeypatch, GIVEN)
    codes, phase = run.given_codes()
    assert codes == {"tap1": 6, "tap2": -3, "tap3": -4, "trim_e": 2, "trim_o": -1,
                     "trim_x": 0, "lvl": 17}
    assert phase == pytest.approx(458.333)


def test_given_codes_partial_fails(monkeypatch):
    set_given(monkeypatch, {name: value for name, value in GIVEN.items() if name != "CODE_TAP3"})
    with pytest.raises(run.LaneError, match="code_tap3"):
        run.given_codes()


def test_given_codes_garbled_fails(monkeypatch):
    set_given(monkeypatch, dict(GIVEN, CODE_LVL="seventeen"))
    with pytest.raises(run.LaneError, match="code_lvl"):
        run.given_codes()


def test_given_codes_out_of_range_fails(monkeypatch):
    set_given(monkeypatch, dict(GIVEN, CODE_TAP2="16"))
    with pytest.raises(run.LaneError, match="tap2"):
        run.given_codes()


def test_exit_status_voids_nothing_that_was_measured():
    measured = {"errors": 272, "bits": 0, "eye_mv": 219.6}
    assert run.exit_status([measured]) == 0
    assert run.exit_status([measured, "transient stopped early at 84.40 ns"]) == 1
    assert run.exit_status(["ngspice failed", measured]) == 1
    assert run.exit_status([]) == 0
