# ----------------------------------------------------------------------------
# codes.py  Tap, trim and level codes with clock phase per corner
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

CODES_FILE = Path(__file__).resolve().parent / "codes.toml"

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


def load(corner, path=CODES_FILE):
    """Codes and clock phase of one corner, checked against their ranges."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CodeError(f"code file {path} can't be read: {error}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CodeError(f"code file {path} is garbled: {error}") from None
    if corner not in table:
        known = ", ".join(sorted(table)) or "none"
        raise CodeError(f"corner '{corner}' has no codes in {path} (known: {known})")

    entry = table[corner]
    codes = {}
    for name, (low, high) in RANGES.items():
        value = entry.get(name)
        if not isinstance(value, int) or isinstance(value, bool):
            raise CodeError(f"{path} [{corner}]: {name} missing or not an integer")
        if not low <= value <= high:
            raise CodeError(f"{path} [{corner}]: {name} = {value} outside {low}..{high}")
        codes[name] = value
    phase = entry.get("clock_delay_ps")
    if not isinstance(phase, (int, float)) or isinstance(phase, bool) or not 0 <= phase < 666.7:
        raise CodeError(f"{path} [{corner}]: clock_delay_ps missing or outside 0..666.7")
    codes["clock_delay_ps"] = float(phase)
    unknown = set(entry) - set(RANGES) - {"clock_delay_ps"}
    if unknown:
        raise CodeError(f"{path} [{corner}]: unknown keys {sorted(unknown)}")
    return codes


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
