# ----------------------------------------------------------------------------
# test_ibis.py  IBIS file, its generator and its bench
# ----------------------------------------------------------------------------

import math
import os
import shutil

import numpy as np
import pytest

from ibis import bench, generate, pads, view
from ibis.view import CornerRun

# corner: (vdd, temp, rest, ohm, farad), every value unequal
SYNTHETIC = {
    "tt": (1.80, 27.0, 1.20, 50.0, 200e-15),
    "ss": (1.71, 105.0, 1.14, 58.0, 212e-15),
    "ff": (1.89, -40.0, 1.26, 42.0, 188e-15),
}


def resistor_run(corner, diode=0.0):
    vdd, temp, rest, ohm, farad = SYNTHETIC[corner]
    volts = np.round(np.arange(-1.0, vdd + 1.0 + 1e-9, 0.01), 6)
    amps = (volts - rest) / ohm
    # a clamp that conducts below -0.5 V and above vdd + 0.5 V
    amps = amps - diode * np.maximum(-0.5 - volts, 0) ** 2 + diode * np.maximum(volts - vdd - 0.5, 0) ** 2
    return CornerRun(corner, vdd, temp, rest, ohm, farad, volts, amps)


def synthetic_runs(diode=0.0):
    return {name: resistor_run(name, diode) for name in view.CORNERS}


@pytest.fixture
def synthetic_ibs(tmp_path):
    path = tmp_path / "etalon_rx.ibs"
    path.write_text(view.ibs_text(synthetic_runs(diode=2.0), 0.02, "synthetic"))
    return path


# ---- Pad measurements --------------------------------------------------------

def ac_plot(ohm, farad, frequency=None):
    if frequency is None:
        frequency = np.linspace(pads.LOW_HZ, pads.HIGH_HZ, pads.AC_POINTS)
    single = ohm / (1 + 2j * math.pi * frequency * ohm * farad)
    current = 1 / (2 * pads.PORT_OHM + 2 * single)
    return {
        "frequency": frequency.astype(complex),
        "v(padp)": current * single,
        "v(padn)": -current * single,
        "v(srcp)": np.full_like(current, 0.5),
        "v(brdp)": 0.5 - current * pads.PORT_OHM,
    }


def test_pad_impedance_known_answer():
    ohm, farad = pads.pad_impedance(ac_plot(50.0, 200e-15))
    assert ohm == pytest.approx(50.0, rel=1e-4)
    assert farad * 1e15 == pytest.approx(200.0, rel=1e-6)


def test_pad_impedance_refuses_swapped_pads_and_wrong_span():
    plot = ac_plot(50.0, 200e-15)
    plot["v(padp)"], plot["v(padn)"] = plot["v(padn)"], plot["v(padp)"]
    with pytest.raises(pads.PadError):
        pads.pad_impedance(plot)
    with pytest.raises(pads.PadError, match="spans"):
        pads.pad_impedance(ac_plot(50.0, 200e-15, np.linspace(1e6, 1.5e9, 150)))
    plot = ac_plot(50.0, 200e-15)
    del plot["v(brdp)"]
    with pytest.raises(pads.PadError, match="v\\(brdp\\)"):
        pads.pad_impedance(plot)


def test_rest_voltage_must_match_vcm():
    assert pads.rest_voltage({"v(padp)": [1.2], "v(padn)": [1.2], "v(vcm)": [1.2]}) == 1.2
    with pytest.raises(pads.PadError):
        pads.rest_voltage({"v(padp)": [1.2], "v(padn)": [1.1], "v(vcm)": [1.2]})


def test_pin_curve_takes_current_into_the_pin():
    volts = np.linspace(-1, 2.8, 381)
    volts_out, amps = pads.pin_curve({"v(padp)": volts, "i(vpin)": -(volts - 1.2) / 50})
    assert amps[-1] == pytest.approx((2.8 - 1.2) / 50)
    pads.check_curve(volts_out, amps, 1.2, 1.8)

    # the source's own current sense, unflipped, falls with voltage
    _, wrong = pads.pin_curve({"v(padp)": volts, "i(vpin)": (volts - 1.2) / 50})
    with pytest.raises(pads.PadError, match="rise"):
        pads.check_curve(volts, wrong, 1.2, 1.8)


def test_check_curve_refuses_short_sweep_and_leakage():
    volts = np.linspace(-0.5, 2.8, 331)
    with pytest.raises(pads.PadError, match="covers"):
        pads.check_curve(volts, (volts - 1.2) / 50, 1.2, 1.8)
    volts = np.linspace(-1, 2.8, 381)
    with pytest.raises(pads.PadError, match="rest"):
        pads.check_curve(volts, (volts - 1.2) / 50 + 1e-3, 1.2, 1.8)


def test_failed_ngspice_run_is_refused(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with pytest.raises(pads.PadError, match="ngspice failed"):
        pads.run("broken\nXnone a b nosuchcell\n.end\n", tmp_path, "broken")


# ---- Clamp tables ------------------------------------------------------------

def test_clamp_tables_add_up_to_the_pin_curve():
    run = resistor_run("ss", diode=2.0)
    pins = np.round(np.arange(-1.0, 2.7, 0.05), 6)
    total = view.ground_clamp(run, pins) + view.power_clamp(run, run.vdd - pins)
    assert total == pytest.approx(np.interp(pins, run.volts, run.amps), abs=1e-12)


def test_clamp_tables_split_the_termination_at_its_thevenin_source():
    run = resistor_run("tt")
    assert view.conductance(run) == pytest.approx(1 / 50.0)

    # 150 ohm to ground and 75 ohm to vdd give 50 ohm to 1.2 V
    ground = view.ground_clamp(run, np.array([0.0, 1.0]))
    assert ground[1] - ground[0] == pytest.approx(1 / 150.0)
    power = view.power_clamp(run, np.array([0.0, 1.0]))
    assert power[0] - power[1] == pytest.approx(1 / 75.0)
    assert power[0] == pytest.approx(0.0, abs=1e-15)


def test_each_clamp_keeps_the_diode_of_its_own_rail():
    plain, clamped = resistor_run("tt"), resistor_run("tt", diode=2.0)
    low, high = np.array([-1.0]), np.array([2.8])
    assert view.ground_clamp(clamped, low)[0] - view.ground_clamp(plain, low)[0] == pytest.approx(-0.5)
    assert view.power_clamp(clamped, 1.8 - low) == pytest.approx(view.power_clamp(plain, 1.8 - low))
    assert view.power_clamp(clamped, 1.8 - high)[0] - view.power_clamp(plain, 1.8 - high)[0] == \
        pytest.approx(0.5)
    assert view.ground_clamp(clamped, high) == pytest.approx(view.ground_clamp(plain, high))


def test_clamp_refuses_pins_beyond_the_sweep():
    with pytest.raises(view.ViewError, match="beyond the sweep"):
        view.ground_clamp(resistor_run("tt"), np.array([-1.5]))


def test_table_volts_stay_within_ibis_rows():
    volts = view.table_volts(synthetic_runs())
    assert volts[0] == -1.0 and volts[-1] == pytest.approx(2.9)
    assert len(volts) <= view.MAX_ROWS


def test_pad_threshold_known_answer():
    gains = [(0.699539, 1.19432), (0.698404, 1.25067), (0.684488, 1.12047)]
    assert view.pad_threshold(gains) == pytest.approx(0.0229)
    assert view.pad_threshold(list(reversed(gains))) == pytest.approx(0.0229)
    with pytest.raises(view.ViewError):
        view.pad_threshold([(0.7, 0.0)])


def test_ccomp_must_rise_from_ff_to_ss():
    runs = synthetic_runs()
    runs["ff"].cpad_f, runs["ss"].cpad_f = runs["ss"].cpad_f, runs["ff"].cpad_f
    with pytest.raises(view.ViewError, match="not rising"):
        view.ibs_text(runs, 0.02, "synthetic")


# ---- Reading through pyibis-ami ----------------------------------------------

@pytest.mark.parametrize("corner", view.CORNERS)
def test_each_corner_reads_its_own_column(synthetic_ibs, corner):
    vdd, temp, rest, ohm, farad = SYNTHETIC[corner]
    model = view.load(synthetic_ibs)
    assert view.corner_vdd(model, corner) == pytest.approx(vdd)
    assert view.corner_temp(model, corner) == pytest.approx(temp)
    assert view.ccomp_farad(model, corner) * 1e15 == pytest.approx(farad * 1e15)
    rest_ibis, ohm_ibis = view.termination(model, corner)
    assert rest_ibis == pytest.approx(rest, abs=1e-4)
    assert ohm_ibis == pytest.approx(ohm, rel=1e-3)


def test_columns_follow_the_ibis_order(synthetic_ibs):
    model = view.load(synthetic_ibs)
    assert model.vrange == pytest.approx([1.80, 1.71, 1.89])
    assert model.trange == pytest.approx([27.0, 105.0, -40.0])
    assert [value * 1e15 for value in model.ccomp] == pytest.approx([200.0, 188.0, 212.0])


def test_bench_figures_and_column_check(synthetic_ibs):
    model = view.load(synthetic_ibs)
    values = dict(bench.figures(model, "ss", 58.0 * 1.02, 212e-15 / 1.05))
    assert values["rterm_ibis_ohm"] == pytest.approx(58.0, rel=1e-3)
    assert values["rterm_err_pct"] == pytest.approx(100 * 0.02 / 1.02, rel=1e-2)
    assert values["ccomp_ff"] == pytest.approx(212.0)
    assert values["ccomp_err_pct"] == pytest.approx(5.0, rel=1e-6)
    bench.check_column(model, "ss", 1.71, 105)
    with pytest.raises(bench.BenchError, match="column"):
        bench.check_column(model, "ss", 1.89, -40)


def test_error_pct_in_both_orders():
    assert view.error_pct(51.0, 50.0) == pytest.approx(2.0)
    assert view.error_pct(50.0, 51.0) == pytest.approx(100 / 51)
    with pytest.raises(view.ViewError):
        view.error_pct(50.0, 0.0)


def test_load_refuses_missing_and_garbled_files(tmp_path, synthetic_ibs):
    with pytest.raises(view.ViewError, match="missing"):
        view.load(tmp_path / "none.ibs")
    text = synthetic_ibs.read_text()
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(view.ViewError):
        view.load(garbled)
    start = text.index("[POWER Clamp]")
    stop = text.index("[Algorithmic Model]")
    garbled.write_text(text[:start] + text[stop:])
    with pytest.raises(view.ViewError, match="power_clamp"):
        view.load(garbled)

    # an executable line that IBIS does not allow is dropped with a warning
    garbled.write_text(text.replace("linux_gcc_64", "linux_gcc_x86_64"))
    with pytest.raises(view.ViewError, match="Algorithmic Model"):
        view.load(garbled)


# ---- Stored runs and the committed file --------------------------------------

def test_runs_round_trip():
    runs = synthetic_runs(diode=2.0)
    text = view.format_runs(runs, 0.0229, ["synthetic"])
    parsed, vdiff = view.parse_runs(text)
    assert vdiff == 0.0229
    for name in view.CORNERS:
        assert parsed[name].rest == runs[name].rest
        assert parsed[name].amps == pytest.approx(runs[name].amps, rel=1e-9, abs=1e-15)
    assert view.format_runs(parsed, vdiff, ["synthetic"]) == text


def test_parse_runs_refuses_garbled_text():
    text = view.format_runs(synthetic_runs(), 0.0229, [])
    with pytest.raises(view.ViewError, match="non-numeric"):
        view.parse_runs(text.replace("rest_v 1.2", "rest_v 1.2x"))
    with pytest.raises(view.ViewError, match="lacks corner ff"):
        view.parse_runs(text[: text.index("corner ff")])
    with pytest.raises(view.ViewError, match="vdiff"):
        view.parse_runs(text.replace("vdiff_v", "# vdiff_v"))


def test_committed_file_is_what_the_generator_writes():
    runs, vdiff = view.parse_runs(view.RUNS_PATH.read_text())
    assert view.IBS_PATH.read_text() == view.ibs_text(runs, vdiff, generate.RUN_NOTE)


def test_committed_file_parses_and_holds_its_tables():
    text = view.IBS_PATH.read_text()
    assert text.startswith("|" + "-" * 78 + "\n| etalon_rx.ibs  Generated by ibis/generate.py")
    assert max(len(line) for line in text.splitlines()) <= view.MAX_LINE
    assert "Executable linux_gcc_64 etalon_rx.so etalon_rx.ami" in text

    model = view.load()
    typ, low, high = model.ccomp
    assert low < typ < high
    assert model.get_ami_files() == ("etalon_rx.so", "etalon_rx.ami")
    assert model.zin == pytest.approx(50.0, rel=0.05)
    curves = model.iv_data.curves
    for keyword in ("gnd_clamp", "power_clamp"):
        curve = curves[keyword]
        assert len(curve.v) <= view.MAX_ROWS
        assert curve.v[0] == pytest.approx(-1.0) and curve.v[-1] >= 2.89
        for column in view.COLUMNS:
            current = curve.current(column)
            assert np.all(np.isfinite(current))
            steps = np.diff(current)
            # currents into the pin rise with pin voltage, so the vdd-relative table falls
            assert np.all(steps > 0) if keyword == "gnd_clamp" else np.all(steps < 0)


@pytest.mark.parametrize("corner", view.CORNERS)
def test_committed_file_matches_its_stored_runs(corner):
    runs, _ = view.parse_runs(view.RUNS_PATH.read_text())
    run = runs[corner]
    model = view.load()
    rest, ohm = view.termination(model, corner)
    assert rest == pytest.approx(run.rest, abs=1e-3)
    assert ohm == pytest.approx(run.rterm_ohm, rel=0.01)
    assert view.ccomp_farad(model, corner) * 1e15 == pytest.approx(run.cpad_f * 1e15, rel=1e-4)


# ---- Generator ---------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root


def test_corners_and_headers_of_the_project():
    corners = generate.read_corners()
    assert [corners[name]["vdd"] for name in view.CORNERS] == [1.8, 1.71, 1.89]
    header = generate.corner_header(corners["ss"], pdk_root())
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 105" in header and ".param vdd=1.71" in header
    assert "res_typical__cap_typical.spice" in generate.corner_header(corners["tt"], pdk_root())


def test_generator_refuses_a_failed_run(tmp_path, monkeypatch):
    def failed(*_):
        raise pads.PadError("ngspice failed on ac.sp (exit 1)")

    pdk_root()
    monkeypatch.setattr(pads, "measure_ac", failed)
    out, runs = tmp_path / "etalon_rx.ibs", tmp_path / "runs.txt"
    status = generate.main(["--out", str(out), "--runs", str(runs), "--work", str(tmp_path / "work")])
    assert status == 1
    assert not out.exists() and not runs.exists()


def test_generator_refuses_a_missing_netlist(tmp_path):
    corner = generate.read_corners()["tt"]
    with pytest.raises(generate.GenerateError, match="missing"):
        generate.run_corner(corner, pdk_root(), tmp_path, netlists=[tmp_path / "none.spice"])


def test_bench_refuses_a_run_outside_signoff(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
