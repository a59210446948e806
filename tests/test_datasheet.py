# ----------------------------------------------------------------------------
# test_datasheet.py  Datasheet figure tables from signoff values
# ----------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CONFIG = CASES / "datasheet_config.toml"
PENDING = CASES / "datasheet_pending"
VALUES = CASES / "datasheet_values.csv"
BLOCKS = {"eqlatch_pair": {"count": 1, "device_um2": 2000.0},
          "ctle": {"count": 1, "device_um2": 400.0}}


def run_folder(tmp_path, name="etalon", values=None, lane=True):
    """A run folder laid out as signoff leaves it, from the test cases."""
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    path = folder / "spec" / "values.csv"
    path.write_text(values if values is not None else VALUES.read_text())
    if lane:
        log = folder / "spec" / "lane" / "tt" / "command.log"
        log.parent.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_lane.log", log)
    return path


def generate(*values, extra=(), pending=PENDING):
    return datasheet.generate("make test, commit 0000000", list(values), extra, configs=[CONFIG],
                              pending_path=pending, blocks=BLOCKS)


def cells(text, part, name):
    """Cells of the row that a table in one generated part starts with name."""
    body = text.split(f".. begin {part}.")[1].split(f".. end {part}.")[0]
    found, spans = [], []
    for line in body.splitlines():
        if line.startswith("="):
            spans, start = [], 0
            for rule in line.split("  "):
                spans.append((start, start + len(rule)))
                start += len(rule) + 2
        elif line.split("  ")[0].strip() == name:
            found.append([line[low:high].strip() for low, high in spans[:-1]]
                         + [line[spans[-1][0]:].strip()])
    assert len(found) == 1, f"{name} appears {len(found)} times in {part}"
    return found[0]


# ---- Known answer ------------------------------------------------------------

def test_rows_known_answer(tmp_path):
    text = generate(run_folder(tmp_path))
    assert cells(text, "rows lane", "lane_errors")[3:7] == ["0", "0", "0", "0"]
    assert cells(text, "rows lane", "eye_sum")[3:6] == ["", "236.8", ""]
    assert cells(text, "rows blocks", "return_loss")[3:6] == ["21.92", "18.64", "19.16"]
    assert cells(text, "rows model", "heye_1e12")[3:7] == ["0.6603", "0.597", "0.7039",
                                                           "0.3 or more, stretch"]


def test_worst_sample_is_named(tmp_path):
    row = cells(generate(run_folder(tmp_path)), "rows blocks", "offset_residual")
    assert row[3:6] == ["6.204, sample 2 of 4", "", ""]


def test_sources_come_from_the_generator_table(tmp_path):
    text = generate(run_folder(tmp_path))
    assert cells(text, "rows lane", "lane_errors")[-3:] == ["extracted pair", "A", ""]
    assert cells(text, "rows blocks", "return_loss")[-3] == "schematic"
    assert cells(text, "rows model", "heye_1e12")[-3] == "model"


def test_printed_figures_of_the_lane(tmp_path):
    text = generate(run_folder(tmp_path))
    assert cells(text, "lane detail", "eye_mv")[3:] == ["246.7", "not yet run", "not yet run"]
    assert cells(text, "lane detail", "code_tap2")[3] == "-4"
    assert cells(text, "lane detail", "phase_ps")[3] == "458.3"


def test_power_from_a_further_run(tmp_path):
    main = run_folder(tmp_path)
    power = run_folder(tmp_path, "power", values=",".join(datasheet.HEADER) + "\n", lane=False)
    log = power.parent / "power" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_power.log", log)
    text = generate(main, extra=[(power, "signoff sim power")])
    assert "B    signoff sim power" in text
    assert cells(text, "power", "cmllatch") == ["cmllatch", "6", "8.3"]
    assert cells(text, "power", "rx_term") == ["rx_term", "", "missing"]
    assert cells(text, "power", "total")[2] == "13.55"
    # 13.55234 mA at 1.8 V over 3 Gb/s
    assert cells(text, "power", "energy per bit")[1:] == ["8.131", "pJ"]
    assert "from run B" in text


def test_area_of_the_drawn_pair_from_its_report(tmp_path):
    main = run_folder(tmp_path)
    pair = run_folder(tmp_path, "eqlatch_pair", values=",".join(datasheet.HEADER) + "\n",
                      lane=False)
    (pair.parent.parent / "report.json").write_text(json.dumps(
        {"figures": {"eqlatch_pair.area_um2": 15638.445, "spec.pair_tap1_settled": 94.5}}))
    text = generate(main, pair)
    assert cells(text, "area", "eqlatch_pair")[1:5] == ["1", "2000", "15638", "7.819"]
    assert cells(text, "area", "ctle")[1:5] == ["1", "400", "1000", "2.5"]
    assert cells(text, "area", "slice")[3] == "16638"
    assert cells(text, "area", "logic")[1] == "not yet run"


# ---- Worst of several samples ------------------------------------------------

@pytest.mark.parametrize("samples", [[(3.0, 1, "A"), (5.0, 2, "A")], [(5.0, 2, "A"), (3.0, 1, "A")]])
def test_worst_in_both_orders(samples):
    assert datasheet.worst(samples, {"max": 12})[0] == 5.0
    assert datasheet.worst(samples, {"min": 0})[0] == 3.0


# ---- Missing and open rows ---------------------------------------------------

def test_row_missing_at_one_corner_is_printed(tmp_path):
    values = VALUES.read_text().replace("return_loss,ss,18.6442,dB,schematic\n", "")
    row = cells(generate(run_folder(tmp_path, values=values)), "rows blocks", "return_loss")
    assert row[3:6] == ["21.92", "missing", "19.16"]


def test_sample_missing_is_counted(tmp_path):
    values = VALUES.read_text().replace("offset_residual,tt sample 2,6.20366,mV,schematic\n", "")
    row = cells(generate(run_folder(tmp_path, values=values)), "rows blocks", "offset_residual")
    assert row[3] == "4.447, sample 3 of 3, 1 missing"


def test_pending_row_without_values_is_not_yet_run(tmp_path):
    row = cells(generate(run_folder(tmp_path)), "rows logic", "flow_setup")
    assert row[3:6] == ["not yet run", "", ""]
    assert row[-2:] == ["", "yes"]


def test_missing_row_fails(tmp_path):
    values = "\n".join(line for line in VALUES.read_text().splitlines()
                       if not line.startswith("eye_sum")) + "\n"
    with pytest.raises(datasheet.DatasheetError, match="eye_sum has no value"):
        generate(run_folder(tmp_path, values=values))


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        generate(tmp_path / "none" / "spec" / "values.csv")


# ---- Garbled input -----------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("row,where,value", "row,place,value", "header"),
    ("eye_sum,ss,236.761,mV", "eye_sum,ss,2x6.761,mV", "not a number"),
    ("eye_sum,ss,236.761,mV", "eye_sum,ss,nan,mV", "not finite"),
    ("eye_sum,ss,236.761,mV,schematic", "eye_sum,ss,236.761,mV", "fields"),
    ("eye_sum,ss,236.761,mV", "eye_sum,ss,236.761,V", "in V"),
    ("eye_sum,ss,236.761", "eye_sun,ss,236.761", "no configuration"),
    ("tt sample 2", "tt sample two", "place"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    values = VALUES.read_text().replace(old, new)
    with pytest.raises(datasheet.DatasheetError, match=message):
        generate(run_folder(tmp_path, values=values))


def test_value_given_twice_fails(tmp_path):
    first = run_folder(tmp_path)
    second = run_folder(tmp_path, "again", lane=False)
    with pytest.raises(datasheet.DatasheetError, match="given twice"):
        generate(first, extra=[(second, "another run")])


def test_garbled_report_fails(tmp_path):
    main = run_folder(tmp_path)
    (main.parent.parent / "report.json").write_text("{figures")
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        generate(main)


def test_pending_row_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING.read_text() + "\nlonely-key\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        generate(run_folder(tmp_path), pending=pending)


def test_bench_without_source_fails():
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        datasheet.source_of({"name": "new_row", "figure": "newbench.x"})


# ---- Pieces ------------------------------------------------------------------

def test_summary_keeps_parentheses_whole():
    reason = "off by 12% (eqlatch bench; schematic pair); rerun pending"
    assert datasheet.summary(reason) == "off by 12% (eqlatch bench; schematic pair)"


def test_limits_and_values_as_printed():
    assert datasheet.limit_text({"min": 16, "max": 16.5}) == "16 to 16.5"
    assert datasheet.limit_text({"max": 0}) == "0"
    assert datasheet.format_value(15638.445) == "15638"
    assert datasheet.format_value(272.0, "bits") == "272"
    assert datasheet.format_value(-7.61957) == "-7.62"


def test_project_rows_all_have_a_source():
    configs = [datasheet.load_config(path) for path in datasheet.CONFIGS]
    rows, corners = datasheet.rows_of(configs)
    assert corners == ["tt", "ss", "ff", "ff_hot", "ss_rclow"]
    assert rows["offset_residual"]["corners"] == ["tt"]
    for row in rows.values():
        datasheet.source_of(row)
    datasheet.read_pending(datasheet.PENDING)
