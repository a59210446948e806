# ----------------------------------------------------------------------------
# test_lane.py  Lane runner failures and the lane's measurement chain
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lane import deck, run
from lane.deck import UI, DeckError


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
    with pytest.raises(DeckError):
        deck.run("broken\nX1 a b nosuchsubckt\n.control\ntran 1p 1n\n.endc\n.end\n", tmp_path, "broken")


def test_good_ngspice_run_returns_plot(tmp_path):
    text = ("rc\nv1 in 0 pwl(0 0 1n 0 1.001n 1)\nr1 in out 1k\nc1 out 0 1p\n"
            ".control\nset filetype=binary\ntran 10p 3n\n"
            f"write {tmp_path}/rc.raw v(out)\n.endc\n.end\n")
    plot, cpu = deck.run(text, tmp_path, "rc")
    assert np.interp(2.001e-9, plot["time"], plot["v(out)"]) == pytest.approx(0.632, abs=0.01)
    assert cpu >= 0


def _lane_plot(bits, flip=None):
    """A clean synthetic lane: words on wck, summing nodes at the clock edges."""
    vdd = 1.8
    t = np.arange(0, (len(bits) - 2) * UI, UI / 20)
    plot = {"time": t}
    period = 16 * UI
    wck = np.where((t % period) < period / 2, vdd, 0.0)
    plot["v(wck)"] = wck
    word_bits = np.zeros((16, len(t)))
    edges = np.arange(period, t[-1], period)
    for index, edge in enumerate(edges):
        word = bits[index * 16:(index + 1) * 16]
        if len(word) < 16:
            break
        hold = (t >= edge + 0.2e-9) & (t < edge + period + 0.2e-9)
        for bit in range(16):
            value = word[bit] if flip != index * 16 + bit else 1 - word[bit]
            word_bits[bit, hold] = vdd * value
    for bit in range(16):
        plot[f"v(d_{bit})"] = word_bits[bit]
    for bit in range(8):
        plot[f"v(e_{bit})"] = np.zeros_like(t)
    clock = np.sin(np.pi * t / UI)
    plot["v(xslice.ckp)"] = 1.6 + 0.2 * clock
    plot["v(xslice.ckn)"] = 1.6 - 0.2 * clock
    # symbol k sampled at k*UI: even k on rising, odd k on falling crossings
    index = np.clip(np.round(t / UI).astype(int), 0, len(bits) - 1)
    symbols = np.where(np.asarray(bits)[index] == 1, 0.2, -0.2)
    plot["v(xslice.se_p)"] = 1.6 + symbols / 2
    plot["v(xslice.se_n)"] = 1.6 - symbols / 2
    plot["v(xslice.so_p)"] = 1.6 + symbols / 2
    plot["v(xslice.so_n)"] = 1.6 - symbols / 2
    plot["v(vdd)"] = vdd + 0.03 * np.sin(2 * np.pi * 0.1875e9 * t)
    plot["v(vss)"] = 0.02 * np.sin(2 * np.pi * 0.1875e9 * t)
    plot["i(vmeas)"] = np.full_like(t, 20e-3)
    return plot


def test_measure_lane_known_answers():
    bits = list(np.resize(run.tx.prbs7(127, run.SEED), 800))
    result = run.measure_lane(_lane_plot(bits), 1.8, 700)
    assert result["errors"] == 0
    assert result["bits"] >= 256
    assert result["eye_mv"] == pytest.approx(400, rel=0.02)
    assert result["bounce_vdd_mvpp"] == pytest.approx(60, rel=0.02)
    assert result["bounce_vss_mvpp"] == pytest.approx(40, rel=0.02)
    assert result["bounce_mvpp"] == pytest.approx(40, rel=0.02)
    assert result["pj_per_bit"] == pytest.approx(1.8 * 20e-3 / 3e9 * 1e12, rel=0.02)


def test_measure_lane_counts_a_flipped_bit():
    bits = list(np.resize(run.tx.prbs7(127, run.SEED), 800))
    result = run.measure_lane(_lane_plot(bits, flip=16 * 30 + 5), 1.8, 700)
    assert result["errors"] == 1


def test_measure_lane_missing_vector_fails():
    bits = list(np.resize(run.tx.prbs7(127, run.SEED), 800))
    plot = _lane_plot(bits)
    del plot["v(xslice.so_p)"]
    with pytest.raises(run.LaneError):
        run.measure_lane(plot, 1.8, 700)
