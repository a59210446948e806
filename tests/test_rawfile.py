# ----------------------------------------------------------------------------
# test_rawfile.py  Raw file reader on written and simulated files
# ----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from lane import rawfile
from lane.rawfile import RawError


def _write(path, names, rows, flags="real", points=None):
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def test_reads_written_file(tmp_path):
    path = tmp_path / "a.raw"
    _write(path, ["time", "v(out)"], [[0.0, 1.0], [1e-9, 2.5]])
    plot = rawfile.read(path)[0]
    assert list(plot["time"]) == [0.0, 1e-9]
    assert list(plot["v(out)"]) == [1.0, 2.5]


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    _write(path, ["time", "v(out)"], [[0.0, 1.0]], points=2)
    with pytest.raises(RawError):
        rawfile.read(path)


def test_empty_and_headerless_files_fail(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        rawfile.read(empty)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nBinary:\n")
    with pytest.raises(RawError):
        rawfile.read(garbled)


def test_reads_ngspice_output(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc step\n"
        "v1 in 0 pwl(0 0 1n 0 1.001n 1)\n"
        "r1 in out 1k\n"
        "c1 out 0 1p\n"
        ".control\n"
        "set num_threads=1\n"
        "set filetype=binary\n"
        "tran 10p 5n\n"
        f"write {tmp_path}/rc.raw v(out)\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    plot = rawfile.read(tmp_path / "rc.raw")[0]
    t = plot["time"]
    v = plot["v(out)"]
    assert np.interp(2.001e-9, t, v) == pytest.approx(1 - np.exp(-1), abs=0.01)
