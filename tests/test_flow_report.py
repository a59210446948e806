# ----------------------------------------------------------------------------
# test_flow_report.py  Figures read from the flow's reports
# ----------------------------------------------------------------------------

import pytest

from flow import report
from flow.report import ReportError


# ---- Report pieces -----------------------------------------------------------

def _path(corner, slack, check="max"):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: d[3] (input port clocked by wck)
Endpoint: d_q[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by wck)
Path Group: wck
Path Type: {check}
Corner: {corner}

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock wck (rise edge)
   0.200    0.200 ^ input external delay
            0.412   data arrival time
-----------------------------------------------------------
           {slack:8.3f}   slack ({state})

"""


def _corners(values):
    """Corner report from {(corner, check): [slack of each path group]}."""
    text = ""
    for (corner, check), slacks in values.items():
        text += f"==== corner {corner} {check}\n"
        for slack in slacks:
            text += _path(corner, slack, "max" if check == "setup" else "min")
    return text


TIMED = """###############################################################################
# Created by write_sdc
###############################################################################
current_design etalon_ctrl
create_clock -name wck -period 5.3330 [get_ports {wck}]
set_max_delay -ignore_clock_latency\\
    -from [get_ports {rst_n}] 2.0000
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 10.5, 20.3 ) - ( 10.7, 20.5 ) on Layer met1
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
"""

FINAL_LOG = """Cell type report:                       Count       Area
  Tap cell                                  512     640.61
  Buffer                                    120     600.58
  Timing Repair Buffer                      310    2051.97
  Inverter                                   95     356.59
  Sequential cell                           857   21447.59
  Multi-Input combinational cell           2013   14120.00
  Fill cell                                2100    8400.00
  Total                                    6007   47617.34
Report metrics stage 6, finish...
"""


# ---- Slack -------------------------------------------------------------------

def test_known_slacks_per_corner():
    text = _corners({("slow", "setup"): [0.512], ("slow", "hold"): [0.231],
                     ("fast", "setup"): [2.104], ("fast", "hold"): [0.087]})
    slacks = report.corner_slacks(text)
    assert slacks[("slow", "setup")] == pytest.approx(0.512)
    assert slacks[("fast", "hold")] == pytest.approx(0.087)
    assert report.worst_slack(slacks, "setup") == pytest.approx(0.512)
    assert report.worst_slack(slacks, "hold") == pytest.approx(0.087)


@pytest.mark.parametrize("slow, fast", [(-0.310, 0.120), (0.120, -0.310)])
def test_worst_corner_in_both_orders(slow, fast):
    text = _corners({("slow", "setup"): [slow], ("slow", "hold"): [fast],
                     ("fast", "setup"): [fast], ("fast", "hold"): [slow]})
    slacks = report.corner_slacks(text)
    assert report.worst_slack(slacks, "setup") == pytest.approx(-0.310)
    assert report.worst_slack(slacks, "hold") == pytest.approx(-0.310)


@pytest.mark.parametrize("groups", [[1.5, -0.25], [-0.25, 1.5]])
def test_worst_path_group_in_both_orders(groups):
    text = _corners({("slow", "setup"): groups, ("slow", "hold"): [0.3],
                     ("fast", "setup"): [2.0], ("fast", "hold"): [0.4]})
    assert report.corner_slacks(text)[("slow", "setup")] == pytest.approx(-0.25)


def test_missing_corner_fails():
    text = _corners({("slow", "setup"): [0.5], ("slow", "hold"): [0.2], ("fast", "setup"): [1.0]})
    with pytest.raises(ReportError, match="hold path at corner fast"):
        report.corner_slacks(text)


def test_section_without_a_path_fails():
    text = _corners({("slow", "setup"): [0.5], ("slow", "hold"): [0.2], ("fast", "hold"): [0.1]})
    text += "==== corner fast setup\nNo paths found.\n"
    with pytest.raises(ReportError, match="setup path at corner fast"):
        report.corner_slacks(text)


def test_garbled_slack_fails():
    good = _corners({("slow", "setup"): [0.5], ("slow", "hold"): [0.2],
                     ("fast", "setup"): [1.0], ("fast", "hold"): [0.1]})
    with pytest.raises(ReportError, match="marked"):
        report.corner_slacks(good.replace("0.500   slack (MET)", "0.500   slack (VIOLATED)"))
    with pytest.raises(ReportError, match="corner fast stands in section slow"):
        report.corner_slacks(good.replace("Corner: slow", "Corner: fast", 1))
    with pytest.raises(ReportError):
        report.corner_slacks(good.replace("slack (MET)", "slack"))
    with pytest.raises(ReportError):
        report.corner_slacks("")


# ---- Derate ------------------------------------------------------------------

def test_known_derate():
    assert report.derate_pct(TIMED) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, expected", [("0.9700", "1.0500", 3.0), ("0.9500", "1.0200", 2.0)])
def test_smaller_side_of_the_derate_counts(early, late, expected):
    text = TIMED.replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")
    assert report.derate_pct(text) == pytest.approx(expected)


def test_derate_split_by_kind():
    text = TIMED.replace("set_timing_derate -late 1.0500\n",
                         "set_timing_derate -late -cell_delay 1.0500\n"
                         "set_timing_derate -late -net_delay 1.0300\n")
    assert report.derate_pct(text) == pytest.approx(3.0)


def test_missing_derate_reads_zero():
    assert report.derate_pct(TIMED.replace("set_timing_derate -late 1.0500\n", "")) == 0.0
    text = TIMED.replace("set_timing_derate -late 1.0500", "set_timing_derate -late -data 1.0500")
    assert report.derate_pct(text) == 0.0


def test_garbled_derate_fails():
    with pytest.raises(ReportError):
        report.derate_pct(TIMED.replace("-late 1.0500", "-late -cell_delay"))
    with pytest.raises(ReportError, match="named objects"):
        report.derate_pct(TIMED + "set_timing_derate -late 1.1 [get_cells {u1}]\n")
    with pytest.raises(ReportError, match="continued"):
        report.derate_pct(TIMED + "set_timing_derate -late\\")


# ---- Routing DRC -------------------------------------------------------------

def test_known_violations():
    assert report.drc_violations(DRC_ENTRY * 3, ROUTE_LOG.format(count=3)) == 3
    assert report.drc_violations("", ROUTE_LOG.format(count=0)) == 0


def test_report_and_log_must_agree():
    with pytest.raises(ReportError, match="3 violations"):
        report.drc_violations(DRC_ENTRY * 3, ROUTE_LOG.format(count=0))
    with pytest.raises(ReportError, match="0 violations"):
        report.drc_violations("", ROUTE_LOG.format(count=14))


def test_garbled_drc_fails():
    with pytest.raises(ReportError, match="no violation entries"):
        report.drc_violations("bbox = ( 1, 2 ) - ( 3, 4 )\n", ROUTE_LOG.format(count=0))
    with pytest.raises(ReportError, match="no violation count"):
        report.drc_violations("", "[INFO DRT-0195] Start 1st optimization iteration.\n")


# ---- Cells and area ----------------------------------------------------------

def test_known_cells_and_area():
    cells, area = report.logic_cells(FINAL_LOG)
    assert cells == 6007 - 512 - 2100
    assert area == pytest.approx(47617.34 - 640.61 - 8400.00)


def test_missing_or_garbled_cell_usage_fails():
    with pytest.raises(ReportError, match="cell usage"):
        report.logic_cells(FINAL_LOG.replace("Cell type report:", "Cells:"))
    with pytest.raises(ReportError, match="no total"):
        report.logic_cells(FINAL_LOG.replace("  Total ", "  Sum "))
    with pytest.raises(ReportError, match="no total"):
        report.logic_cells(FINAL_LOG.replace("6007   47617.34", "6007"))


# ---- Run folder --------------------------------------------------------------

def _work(tmp_path, corners, drc="", count=0):
    reports = tmp_path / "reports" / report.STAGE
    logs = tmp_path / "logs" / report.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corners)
    (reports / "6_timed.sdc").write_text(TIMED)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(count=count))
    (logs / "6_report.log").write_text(FINAL_LOG)
    return tmp_path


def test_figures_of_a_run(tmp_path, capsys):
    corners = _corners({("slow", "setup"): [0.75, 1.2], ("slow", "hold"): [0.31],
                        ("fast", "setup"): [2.5], ("fast", "hold"): [0.06]})
    work = _work(tmp_path, corners)
    assert report.main([str(work)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["setup_slack_ns"]) == pytest.approx(0.75)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.06)
    assert int(printed["violations"]) == 0
    assert float(printed["derate_pct"]) == pytest.approx(5.0)
    assert int(printed["cells"]) == 3395
    assert float(printed["area_um2"]) == pytest.approx(38576.73)


def test_missing_report_fails(tmp_path, capsys):
    corners = _corners({("slow", "setup"): [0.75], ("slow", "hold"): [0.31],
                        ("fast", "setup"): [2.5], ("fast", "hold"): [0.06]})
    work = _work(tmp_path, corners)
    (work / "reports" / report.STAGE / "6_timed.sdc").unlink()
    assert report.main([str(work)]) == 1
    assert "6_timed.sdc" in capsys.readouterr().err
    assert report.main([str(tmp_path / "absent")]) == 1
