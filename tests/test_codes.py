# ----------------------------------------------------------------------------
# test_codes.py  Code file reading and port levels
# ----------------------------------------------------------------------------

import pytest

from lane import codes
from lane.codes import CodeError

def test_bits_msb_first_with_sign_on_top():
    assert codes.bits(12, 5, signed=False) == [0, 1, 1, 0, 0]
    assert codes.bits(1, 5, signed=False) == [0, 0, 0, 0, 1]
    assert codes.bits(-3, 5, signed=True) == [1, 0, 0, 1, 1]
    assert codes.bits(3, 5, signed=True) == [0, 0, 0, 1, 1]
    with pytest.raises(CodeError):
        codes.bits(16, 5, signed=True)
    with pytest.raises(CodeError):
        codes.bits(32, 5, signed=False)
