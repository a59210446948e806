# ----------------------------------------------------------------------------
# test_sweep.py  Sweep options, results files and bathtub reader
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from lane import deck, run
from lane.deck import UI, DeckError
from lane.run import LaneError
from sweep import bathtub, collect, pvt
from sweep.bathtub import CurveError
from sweep.collect import CollectError

RC_DECK = ("rc\nv1 in 0 pwl(0 0 1n 0 1.001n 1)\nr1 in out {r}\nc1 out 0 1p\n"
           ".control\nset filetype=binary\ntran 10p 3n\nwrite rc.raw v(out)\n.endc\n.end\n")


# ---- Lane options ------------------------------------------------------------

def test_defaults_give_one_plain_variant():
    chosen = run.variants(run.parse_offsets("0"), run.parse_taps("0"))
    assert len(chosen) == 1
    assert chosen[0].nominal
    assert chosen[0].name("eye_mv") == "eye_mv"
    assert run.parse_channel(None) == "bench"


def test_phase_variants_are_labelled_in_order():
    chosen = run.variants(run.parse_offsets("1.0"), run.parse_taps("0"))
    assert [variant.offset for variant in chosen] == [-1, 0, 1]
    assert [variant.name("eye_mv") for variant in chosen] == [
        "eye_mv_phase_m1", "eye_mv_phase_0", "eye_mv_phase_p1"]
    assert [variant.nominal for variant in chosen] == [False, True, False]


def test_tap_variants_zero_only_the_taps():
    chosen = run.variants([0], run.parse_taps("1"))
    assert [variant.label for variant in chosen] == ["dfe_on", "dfe_off"]
    codes = {"tap1": 12, "tap2": -3, "tap3": 2, "trim_e": -5, "trim_o": 7, "trim_x": 1, "lvl": 20}
    zeroed = run.variant_codes(codes, chosen[1].taps)
    assert zeroed == dict(codes, tap1=0, tap2=0, tap3=0)
    assert run.variant_codes(codes, chosen[0].taps) == codes


def test_phase_shift_is_one_sixteenth_and_wraps():
    step_ps = UI / 16 * 1e12
    assert run.shifted_phase(100.0, 1) == pytest.approx(100.0 + step_ps)
    assert run.shifted_phase(100.0, -1) == pytest.approx(100.0 - step_ps)
    assert run.shifted_phase(5.0, -1) == pytest.approx(2e12 * UI + 5.0 - step_ps)


@pytest.mark.parametrize("text", ["0.5", "-1", "9", "x", ""])
def test_bad_phase_option_fails(text):
    with pytest.raises(LaneError):
        run.parse_offsets(text)


@pytest.mark.parametrize("text", ["2", "0.5", "yes"])
def test_bad_tap_option_fails(text):
    with pytest.raises(LaneError):
        run.parse_taps(text)


def test_channel_option_takes_only_the_raised_loss():
    assert run.parse_channel("19.0") == "raised"
    for text in ("16.25", "20", "raised"):
        with pytest.raises(LaneError):
            run.parse_channel(text)


def test_option_reads_signoff_at_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PHASE_SIXTEENTHS", "1.0")
    assert run.option(None, "phase_sixteenths", "0") == "1.0"
    assert run.option("0", "phase_sixteenths", "0") == "0"
    monkeypatch.delenv("SIGNOFF_PHASE_SIXTEENTHS")
    assert run.option(None, "phase_sixteenths", "0") == "0"


# ---- Channel piece and decks side by side ------------------------------------

def test_bench_channel_piece_includes_the_board_channel(tmp_path):
    text = deck.write_channel(tmp_path, "test").read_text()
    assert str(deck.BOARD_CHANNEL) in text
    assert "Xch  txp  txn  chp  chn  channel" in text


def test_raised_channel_piece_instantiates_raised(tmp_path):
    netlist = ".subckt raised a b c d\nR1 a c 1\nR2 b d 1\n.ends raised\n"
    text = deck.write_channel(tmp_path, "test", netlist).read_text()
    assert ".subckt raised" in text
    assert "Xch  txp  txn  chp  chn  raised" in text
    assert str(deck.BOARD_CHANNEL) not in text


def test_raised_channel_piece_needs_the_subckt(tmp_path):
    with pytest.raises(DeckError, match="raised"):
        deck.write_channel(tmp_path, "test", ".subckt channel a b c d\n.ends\n")


def test_decks_side_by_side_keep_their_own_results(tmp_path):
    jobs = []
    for name, resistance in (("fast", "1k"), ("slow", "2k")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "rc.sp").write_text(RC_DECK.format(r=resistance))
        jobs.append((folder / "rc.sp", folder, "rc"))
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "rc.sp").write_text("broken\nX1 a b nosuchsubckt\n.control\ntran 1p 1n\n.endc\n.end\n")
    jobs.insert(1, (broken / "rc.sp", broken, "rc"))

    fast, failed, slow = deck.run_many(jobs)
    assert isinstance(failed, DeckError)
    at = 2.001e-9
    assert np.interp(at, fast[0]["time"], fast[0]["v(out)"]) == pytest.approx(0.632, abs=0.01)
    assert np.interp(at, slow[0]["time"], slow[0]["v(out)"]) == pytest.approx(0.393, abs=0.01)
    assert fast[1] >= 0 and slow[1] >= 0


# ---- Results files -----------------------------------------------------------

SIGNOFF_OK = """lane tt phase_sixteenths=1.0: errors_phase_m1=0, eye_mv_phase_m1=120.5 and 40 more
row lane_errors, not measured: 1 of 1 runs gave no value
Not a sign-off. Schematic of rx_term, ctle and 8 more; runs in build/x/spec
"""
SIGNOFF_FAILED = """lane tt phase_sixteenths=1.0: the command of bench lane exited with 1: lane: phase_p1: transient stopped early; see x
Not a sign-off. Schematic of rx_term; runs in build/x/spec
"""
COMMAND_LOG = """lane: start at tt, 320 bits
eye_mv_phase_m1 = 101.5
eye_mv_phase_0 = 130
eye_mv_phase_p1 = 119.25
errors_phase_0 = 0
lane: done in 900 s
"""


def test_figures_keep_numbers_and_the_last_repeat():
    found = collect.figures("a = 1\nb = -2.5e-3\nnote = none\nlane: c = 3 ps\na = 4\n")
    assert found == {"a": 4.0, "b": -2.5e-3}


def test_status_reads_figures_or_failure():
    assert collect.run_status(SIGNOFF_OK, "lane") == "ok"
    status = collect.run_status(SIGNOFF_FAILED, "lane")
    assert status.startswith("failed: ") and "exited with 1" in status


def test_status_reads_sample_ranges():
    text = ("offset tt temp=-40.0 mismatch: t_rise=1.1784e-10..5.3463e-08(sigma 1.74e-08), "
            "trim_e=3..35(sigma 15.7), read_temp=105, residual_mv=5.8277..11.362(sigma 2.62)\n")
    assert collect.run_status(text, "offset") == "ok"
    broken = "offset tt temp=-40.0 mismatch: 1 of 4 runs failed: ngspice stopped; see x\n"
    assert collect.run_status(broken, "offset").startswith("failed")


def test_status_without_summary_fails():
    with pytest.raises(CollectError):
        collect.run_status("garbled\n", "lane")


def test_phase_peak_known_answers_in_both_orders():
    # parabola 130 - 10 (x - 0.25)^2 sampled at -1, 0 and +1
    assert collect.phase_peak(114.375, 129.375, 124.375) == pytest.approx(0.25)
    assert collect.phase_peak(124.375, 129.375, 114.375) == pytest.approx(-0.25)
    assert collect.phase_peak(100.0, 118.0, 125.0) == pytest.approx(25 / 22)
    assert collect.phase_peak(120.0, 100.0, 120.0) is None
    assert collect.phase_peak(100.0, 110.0, 120.0) is None


def write_run(tmp_path, signoff_text, command_text):
    folder = tmp_path / "spec" / "lane" / "tt_phase_sixteenths_1.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(command_text)
    (folder / "cells.spice").write_text("* The cells of bench lane\n* eqlatch_pair, extracted by the project\n"
                                        "* eqlatch_pair\n.subckt eqlatch_pair a b\n* rx_term\n")
    log = tmp_path / "signoff.log"
    log.write_text(signoff_text)
    return log, tmp_path / "spec" / "lane"


def test_collect_writes_figures_and_peak(tmp_path):
    log, runs = write_run(tmp_path, SIGNOFF_OK, COMMAND_LOG)
    header, found = collect.collect(log, runs, "lane", {"corner": "tt"})
    assert header["status"] == "ok"
    assert header["netlists"].startswith("Not a sign-off.")
    assert header["extracted"] == "eqlatch_pair"
    header = collect.add_phase_peak(header, found)
    assert float(header["peak_sixteenths"]) == pytest.approx(17.75 / 78.5, abs=1e-3)
    assert header["peak_within_one_sixteenth"] == "yes"
    text = collect.results_text(header, found)
    assert "eye_mv_phase_p1 = 119.25" in text
    assert re.search(r"^status\s+= ok$", text, re.MULTILINE)


def test_collect_keeps_figures_of_a_failed_run(tmp_path):
    log, runs = write_run(tmp_path, SIGNOFF_FAILED, COMMAND_LOG.replace("eye_mv_phase_p1 = 119.25\n", ""))
    header, found = collect.collect(log, runs, "lane", {"corner": "tt"})
    assert header["status"].startswith("failed")
    assert collect.add_phase_peak(header, found)["peak_within_one_sixteenth"] == "not measured"
    assert found[0][1]["eye_mv_phase_0"] == 130


def test_collect_without_logs_fails(tmp_path):
    with pytest.raises(CollectError):
        collect.collect(tmp_path / "none.log", tmp_path, "lane", {})
    (tmp_path / "signoff.log").write_text(SIGNOFF_OK)
    with pytest.raises(CollectError):
        collect.collect(tmp_path / "signoff.log", tmp_path, "lane", {})


def test_main_writes_a_failed_file_and_exits_nonzero(tmp_path):
    out = tmp_path / "result.txt"
    status = collect.main(["--log", str(tmp_path / "none.log"), "--runs", str(tmp_path),
                           "--bench", "lane", "--command", "x", "--corner", "tt",
                           "--source", "model", "--out", str(out)])
    assert status == 1
    assert "status = failed" in out.read_text()


# ---- Bathtub -----------------------------------------------------------------

HEADER = ("# Written by build/model/bathtub from x.params\nui_ps = 333.3333\nnoise_mv = 1.5\n"
          "jitter_ui = 0.015\ntarget = 1e-12\nheye_ui = {heye}\nlog10_best = -30.000\n"
          "# offset from the trained instant (UI), log10 error rate\n")


def curve_file(tmp_path, points, heye=0.5, name="curve.txt"):
    path = tmp_path / name
    path.write_text(HEADER.format(heye=heye) + "".join(f"{x:.5f} {y:.4f}\n" for x, y in points))
    return path


def v_curve(left, right):
    """log10 rate falling from 0 at -left UI to -30 at 0, and back to 0 at +right UI."""
    xs = np.linspace(-1, 1, 201)
    return [(x, min(0.0, -30.0 * (1 + x / left)) if x < 0 else min(0.0, -30.0 * (1 - x / right)))
            for x in xs]


def test_curve_reads_header_and_columns(tmp_path):
    header, points = bathtub.read_curve(curve_file(tmp_path, [(-0.5, -1.0), (0.0, -20.0), (0.5, -2.0)]))
    assert header["noise_mv"] == 1.5 and header["jitter_ui"] == 0.015 and header["target"] == 1e-12
    assert points[1] == (0.0, -20.0)


def test_opening_known_answer_and_both_orders():
    # rate reaches 1e-12 at 0.6 of each side's reach
    width = 0.6 * 0.4 + 0.6 * 0.8
    assert bathtub.opening(v_curve(0.4, 0.8), 1e-12) == pytest.approx(width, abs=2e-3)
    mirrored = [(-x, y) for x, y in reversed(v_curve(0.4, 0.8))]
    assert bathtub.opening(mirrored, 1e-12) == pytest.approx(width, abs=2e-3)
    assert bathtub.opening([(-1, -5.0), (0, -11.0), (1, -5.0)], 1e-12) == 0.0


@pytest.mark.parametrize("body", [
    "0.0 -20\n0.1 -10\n",                       # too few points
    "0.0 -20 3\n0.1 -10\n0.2 -5\n",             # three columns
    "0.0 -20\n0.1 x\n0.2 -5\n",                 # not a number
    "0.0 -20\n0.1 5\n0.2 -5\n",                 # rate above 1
    "0.2 -20\n0.1 -10\n0.0 -5\n",               # out of time order
])
def test_garbled_curve_fails(tmp_path, body):
    path = tmp_path / "curve.txt"
    path.write_text(HEADER.format(heye=0.5) + body)
    with pytest.raises(CurveError):
        bathtub.read_curve(path)


def test_curve_without_header_or_file_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("-0.5 -1\n0 -20\n0.5 -2\n")
    with pytest.raises(CurveError, match="lacks"):
        bathtub.read_curve(path)
    with pytest.raises(CurveError):
        bathtub.read_curve(tmp_path / "none.txt")


def test_tool_gets_port_words_in_port_order(tmp_path):
    training = {"code_tap1": 12, "code_tap2": -3, "code_tap3": 2, "code_trim_e": -5,
                "code_trim_o": 7, "code_trim_x": 1, "code_lvl": 20, "phase_ps": 41.25}
    argv = bathtub.tool_arguments(training, tmp_path / "p.params", tmp_path / "c.txt")
    # sign on top: tap2 -3 is 16 + 3 in 5 bits, trim_e -5 is 32 + 5 in 6 bits
    assert argv[argv.index("--codes") + 1] == "12,19,2,37,7,1,20"
    assert argv[argv.index("--phase-ps") + 1] == "41.250"
    swapped = dict(training, code_tap2=2, code_tap3=-3)
    argv = bathtub.tool_arguments(swapped, tmp_path / "p.params", tmp_path / "c.txt")
    assert argv[argv.index("--codes") + 1] == "12,2,19,37,7,1,20"


def test_code_outside_its_port_fails(tmp_path):
    training = {"code_tap1": 12, "code_tap2": -16, "code_tap3": 2, "code_trim_e": -5,
                "code_trim_o": 7, "code_trim_x": 1, "code_lvl": 20, "phase_ps": 41.25}
    with pytest.raises(Exception, match="16"):
        bathtub.tool_arguments(training, tmp_path / "p.params", tmp_path / "c.txt")


def test_missing_training_fails(tmp_path):
    with pytest.raises(CurveError, match="training"):
        bathtub.curve_of_run(tmp_path, "tt", tmp_path / "c.txt")


def test_figure_needs_every_corner(tmp_path):
    out = tmp_path / "bathtub.png"
    status = bathtub.main([f"tt={tmp_path}", "--curves", str(tmp_path), "--out", str(out),
                           "--command", "test"])
    assert status == 1
    assert not out.exists()


def test_figure_written(tmp_path):
    path = curve_file(tmp_path, v_curve(0.4, 0.8), heye=0.72)
    header, points = bathtub.read_curve(path)
    out = tmp_path / "bathtub.png"
    bathtub.plot({"tt": (header, points)}, out, "test")
    assert out.stat().st_size > 1000
    assert math.isclose(header["heye_ui"], 0.72)


# ---- PVT sweep ---------------------------------------------------------------

PVT_RESULTS = """# Written by sweep/collect.py from the logs of one sweep run
command = signoff sim signoff/etalon.toml lane --corner tt,ss,ff
status  = ok

[ss_temp_105.0_vdd_1.71]
errors = 0
bits = 272
eye_mv = 226.5
pj_per_bit = 18.9
bounce_mvpp = 72

[tt_temp_-40.0_vdd_1.89]
errors = 3
bits = 272
eye_mv = 301.2
pj_per_bit = 21.4
"""


def test_pvt_points_are_read_with_their_corner_supply_and_temperature():
    header, points = pvt.read_results(PVT_RESULTS)
    assert header["status"] == "ok"
    assert points[("ss", 1.71, 105.0)]["eye_mv"] == pytest.approx(226.5)
    assert points[("tt", 1.89, -40.0)]["errors"] == 3
    assert set(points) == {("ss", 1.71, 105.0), ("tt", 1.89, -40.0)}


def test_pvt_worst_eye_in_either_order():
    header, points = pvt.read_results(PVT_RESULTS)
    assert pvt.worst_eye(points) == (("ss", 1.71, 105.0), pytest.approx(226.5))
    swapped = PVT_RESULTS.replace("eye_mv = 226.5", "eye_mv = 999").replace("eye_mv = 301.2", "eye_mv = 12.5")
    _, points = pvt.read_results(swapped)
    assert pvt.worst_eye(points) == (("tt", 1.89, -40.0), pytest.approx(12.5))


def test_pvt_table_lists_every_grid_point():
    _, points = pvt.read_results(PVT_RESULTS)
    text = pvt.table_text(points)
    rows = [line for line in text.splitlines() if line[:2] in ("tt", "ss", "ff")]
    assert len(rows) == 27
    assert "ss       1.71     105       0 of 272     226.5     18.9         72.0" in text
    assert "tt       1.89     -40       3 of 272     301.2     21.4         none" in text
    assert sum("not run" in row for row in rows) == 25
    _, points = pvt.read_results(PVT_RESULTS.replace("errors = 3\n", ""))
    assert "tt       1.89     -40       stopped" in pvt.table_text(points)


def test_pvt_garbled_or_missing_input_fails():
    with pytest.raises(pvt.PvtError):
        pvt.read_results(PVT_RESULTS.replace("eye_mv = 226.5", "eye_mv = wide"))
    with pytest.raises(pvt.PvtError):
        pvt.read_results(PVT_RESULTS.replace("[ss_temp_105.0_vdd_1.71]", "[ss_hot]"))
    with pytest.raises(pvt.PvtError):
        pvt.read_results(PVT_RESULTS.replace("status  = ok\n", ""))
    with pytest.raises(pvt.PvtError):
        pvt.read_results("status = ok\n")
    with pytest.raises(pvt.PvtError):
        pvt.read_results(PVT_RESULTS + "\n[ss_temp_105.0_vdd_1.71]\nerrors = 0\n")


def test_pvt_exit_status_fails_on_missing_points_or_errors(tmp_path):
    results = tmp_path / "pvt.txt"
    results.write_text(PVT_RESULTS)
    assert pvt.main([str(results), "--table", str(tmp_path / "pvt.rst")]) == 1
    assert (tmp_path / "pvt.rst").is_file()
    assert pvt.main([str(tmp_path / "absent.txt"), "--table", str(tmp_path / "x.rst")]) == 1


def test_pvt_full_clean_grid_passes_and_plots(tmp_path):
    lines = ["status = ok"]
    for corner, vdd, temp in pvt.grid_points():
        lines += [f"[{corner}_temp_{temp}_vdd_{vdd}]", "errors = 0", "bits = 272", f"eye_mv = {200 + temp}",
                  "pj_per_bit = 19"]
    results = tmp_path / "pvt.txt"
    results.write_text("\n".join(lines) + "\n")
    png = tmp_path / "pvt.png"
    assert pvt.main([str(results), "--table", str(tmp_path / "pvt.rst"), "--png", str(png)]) == 0
    assert png.stat().st_size > 1000
