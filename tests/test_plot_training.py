# ----------------------------------------------------------------------------
# test_plot_training.py  Training trace reader checks
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import plot_training  # noqa: E402

TRACE = """# Written by etalon_tb +case=train from model_tt.params at 41.7 ps: index state tap1 tap2 tap3 lvl
0 4 0 0 0 0
1 4 0 0 0 1
2 5 0 0 0 1
3 5 1 -1 0 2
"""


def write(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


def test_rows_and_signs(tmp_path):
    header, rows = plot_training.read_trace(write(tmp_path, TRACE))
    assert header.startswith("Written by etalon_tb")
    assert len(rows) == 4
    assert rows[3] == {"index": 3, "state": 5, "tap1": 1, "tap2": -1, "tap3": 0, "lvl": 2}
    assert [row["state"] for row in rows] == [4, 4, 5, 5]


def test_figure_written(tmp_path):
    header, rows = plot_training.read_trace(write(tmp_path, TRACE))
    output = tmp_path / "trace.png"
    plot_training.plot(header, rows, output, "test")
    assert output.stat().st_size > 1000


@pytest.mark.parametrize("text", [
    TRACE + "4 5 1 -1\n",
    TRACE + "4 5 1 x 0 2\n",
    TRACE + "4 7 1 0 0 2\n",
    "# header only\n",
    "0 4 0 0 0 0\n1 4 0 0 0 1\n",
])
def test_garbled_trace_fails(tmp_path, text):
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(write(tmp_path, text))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(tmp_path / "absent.txt")
    assert plot_training.main([str(tmp_path / "absent.txt"), str(tmp_path / "out.png")]) == 1
