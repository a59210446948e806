# ----------------------------------------------------------------------------
# test_power.py  Probed slice wiring and block supply currents
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lane import power
from lane.deck import LANE_DIR
from lane.measure import MeasureError

SMALL = """* comment
.subckt rx_slice a b vdd vss
Xone a n1 vdd vss ctle
* inner comment
Xtwo n1 b
+ vdd vss eqlatch_pair
Cwtwo b vss 10f
.ends rx_slice
"""


def test_probed_wiring_feeds_each_block_through_its_probe():
    body, cells = power.probed_wiring(SMALL, ["a", "b", "vdd", "vss"])
    assert cells == {"xone": "ctle", "xtwo": "eqlatch_pair"}
    lines = body.splitlines()
    assert "Rxone  vdd  vdd_xone  0.1" in lines
    assert "Xtwo n1 b vdd_xtwo vss eqlatch_pair" in lines
    assert "Cwtwo b vss 10f" in lines
    assert lines[-1] == ".save i(vmeas) v(vdd) v(vss) v(vdd_xone) v(vdd_xtwo)"


def test_probed_wiring_of_the_project_slice():
    ports = power.slice_ports((LANE_DIR / "lane.sp").read_text())
    _, cells = power.probed_wiring(power.SLICE.read_text(), ports)
    counts = {}
    for cell in cells.values():
        block, count = power.CELL_COUNT.get(cell, (cell, 1))
        counts[block] = counts.get(block, 0) + count
    assert counts["eqlatch"] == 3
    assert counts["cmllatch"] == 6
    assert counts["cml2cmos"] == 4
    assert counts["deser8"] == 3


def test_probed_wiring_refuses_other_ports_or_devices():
    with pytest.raises(power.PowerError, match="ports"):
        power.probed_wiring(SMALL, ["a", "b", "vss", "vdd"])
    with pytest.raises(power.PowerError, match="device"):
        power.probed_wiring(SMALL.replace("Xone", "Rone"), ["a", "b", "vdd", "vss"])
    with pytest.raises(power.PowerError, match="device"):
        power.probed_wiring(SMALL.replace("b vss 10f", "b vdd 10f"), ["a", "b", "vdd", "vss"])
    with pytest.raises(power.PowerError):
        power.probed_wiring("Xone a b c\n", ["a"])


def _plot(currents, total):
    t = np.linspace(0, 20e-9, 2001)
    plot = {"time": t, "i(vmeas)": np.full_like(t, total), "v(vdd)": np.full_like(t, 1.8)}
    for name, current in currents.items():
        drawn = current + 1e-3 * np.sin(2 * np.pi * 1.5e9 * t)
        plot[f"v(vdd_{name})"] = 1.8 - drawn * power.PROBE_OHM
    return plot


def test_block_currents_add_by_type():
    cells = {"xone": "ctle", "xtwo": "eqlatch_pair", "xthree": "eqlatch"}
    plot = _plot({"xone": 1.5e-3, "xtwo": 4e-3, "xthree": 2.5e-3}, 8e-3)
    table, total = power.block_currents(plot, cells, 2e-9, 2e-9 + 16 / 1.5e9)
    assert table["ctle"] == (pytest.approx(1.5e-3, rel=1e-3), 1)
    assert table["eqlatch"] == (pytest.approx(6.5e-3, rel=1e-3), 3)
    assert total == pytest.approx(8e-3)
    assert power.check_sum(table, total) == pytest.approx(0, abs=0.1)


def test_check_sum_catches_a_missing_block_either_way():
    with pytest.raises(MeasureError):
        power.check_sum({"ctle": (1.5e-3, 1)}, 8e-3)
    with pytest.raises(MeasureError):
        power.check_sum({"ctle": (9e-3, 1)}, 8e-3)
    with pytest.raises(MeasureError):
        power.check_sum({"ctle": (1e-3, 1)}, 0.0)


def test_block_currents_missing_probe_or_window_fails():
    cells = {"xone": "ctle"}
    with pytest.raises(MeasureError):
        power.block_currents(_plot({}, 1e-3), cells, 2e-9, 10e-9)
    with pytest.raises(MeasureError):
        power.block_currents(_plot({"xone": 1e-3}, 1e-3), cells, 2e-9, 30e-9)
