# ----------------------------------------------------------------------------
# codes.py  Tap, trim and level code ranges and port levels
# ----------------------------------------------------------------------------

# name: (low, high)
RANGES = {
    "tap1":   (0, 31),
    "tap2":   (-15, 15),
    "tap3":   (-15, 15),
    "trim_e": (-31, 31),
    "trim_o": (-31, 31),
    "trim_x": (-31, 31),
    "lvl":    (0, 31),
}


class CodeError(ValueError):
    pass


def bits(value, width, signed):
    """Port levels of a code, MSB first; a signed code carries its sign on top."""
    if signed:
        magnitude = abs(value)
        if magnitude >= 1 << (width - 1):
            raise CodeError(f"code {value} does not fit sign and {width - 1} bits")
        word = ((1 if value < 0 else 0) << (width - 1)) | magnitude
    else:
        if not 0 <= value < 1 << width:
            raise CodeError(f"code {value} does not fit {width} bits")
        word = value
    return [(word >> index) & 1 for index in range(width - 1, -1, -1)]
