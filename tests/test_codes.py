# ----------------------------------------------------------------------------
# test_codes.py  Code file reading and port levels
# ----------------------------------------------------------------------------

import pytest

from lane import codes
from lane.codes import CodeError

GOOD = """
[tt]
tap1 = 12
tap2 = -3
tap3 = 2
trim_e = 0
trim_o = -1
trim_x = 5
lvl = 0
clock_delay_ps = 120.0
"""


def test_reads_corner(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text(GOOD)
    entry = codes.load("tt", path)
    assert entry["tap1"] == 12 and entry["tap2"] == -3 and entry["clock_delay_ps"] == 120.0


def test_unknown_corner_is_a_clear_error(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text(GOOD)
    with pytest.raises(CodeError, match="corner 'xx'"):
        codes.load("xx", path)


def test_garbled_and_out_of_range_files_fail(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("[tt\ntap1 = 3")
    with pytest.raises(CodeError, match="garbled"):
        codes.load("tt", path)
    path.write_text(GOOD.replace("tap1 = 12", "tap1 = 40"))
    with pytest.raises(CodeError, match="outside"):
        codes.load("tt", path)
    path.write_text(GOOD.replace("tap1 = 12", "tap1 = \"12\""))
    with pytest.raises(CodeError, match="not an integer"):
        codes.load("tt", path)
    with pytest.raises(CodeError, match="can't be read"):
        codes.load("tt", tmp_path / "missing.toml")


def test_bits_msb_first_with_sign_on_top():
    assert codes.bits(12, 5, signed=False) == [0, 1, 1, 0, 0]
    assert codes.bits(1, 5, signed=False) == [0, 0, 0, 0, 1]
    assert codes.bits(-3, 5, signed=True) == [1, 0, 0, 1, 1]
    assert codes.bits(3, 5, signed=True) == [0, 0, 0, 1, 1]
    with pytest.raises(CodeError):
        codes.bits(16, 5, signed=True)
    with pytest.raises(CodeError):
        codes.bits(32, 5, signed=False)
