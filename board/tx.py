#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tx.py  Bench transmitter, PRBS7 with de-emphasis as PWL
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

# ---- Transmitter settings ----------------------------------------------------

UI            = 1 / 3e9
EDGE          = 60e-12
TAPS          = (0.834, -0.166)
SWING_DIFF    = 0.8             # Vppd into 100 ohm at full swing
COMMON_MODE   = 0.9
R_SOURCE      = 50.0
C_PAD         = 200e-15
LEAD_IN_UI    = 4
PRBS7_PERIOD  = 127

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


# ---- Argument checks ---------------------------------------------------------

def spice_number(text):
    """Parse a number with an optional SPICE suffix, such as 333.333p."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                         r"(meg|[fpnumkg])?s?\s*", str(text), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 1 <= seed <= PRBS7_PERIOD:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")


def check_taps(taps):
    if len(taps) != 2:
        raise ValueError(f"two taps are needed (main, post), got {len(taps)}")
    main, post = (float(tap) for tap in taps)
    if not all(math.isfinite(tap) for tap in (main, post)):
        raise ValueError(f"taps must be finite, got {taps!r}")
    if main <= abs(post):
        raise ValueError(f"main tap must exceed the post tap, got {taps!r}")
    return main, post


def check_positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")


# ---- Pattern -----------------------------------------------------------------

def prbs7(count, seed=1):
    """Bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit seed."""
    check_seed(seed)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"bit count must be a positive integer, got {count!r}")

    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def sent(count, seed=1, ui=UI, delay=None):
    """Bits sent and the time of each bit's centre at the transmitter output."""
    check_positive("UI", ui)
    delay = LEAD_IN_UI * ui if delay is None else delay
    check_positive("start delay", delay)
    bits = prbs7(count, seed)
    centres = [delay + (index + 0.5) * ui for index in range(count)]
    return bits, centres


# ---- Levels and waveform -----------------------------------------------------

def levels(bits, taps=TAPS):
    """Differential level of each bit, 1.0 at full swing, from an idle line."""
    main, post = check_taps(taps)
    scale = abs(main) + abs(post)
    previous = 0
    result = []
    for bit in bits:
        symbol = 1 if bit else -1
        result.append((main * symbol + post * previous) / scale)
        previous = symbol
    return result


def waveform(bits, taps=TAPS, ui=UI, delay=None, edge=EDGE):
    """PWL corners (time, normalised differential level) with linear edges."""
    check_positive("UI", ui)
    check_positive("edge", edge)
    delay = LEAD_IN_UI * ui if delay is None else delay
    check_positive("start delay", delay)
    if edge >= ui:
        raise ValueError(f"edge {edge} must be shorter than the UI {ui}")
    if delay < edge / 2:
        raise ValueError(f"start delay {delay} must cover half an edge")

    points = [(0.0, 0.0)]
    present = 0.0
    targets = levels(bits, taps) + [0.0]
    for index, level in enumerate(targets):
        if level == present:
            continue
        boundary = delay + index * ui
        points.append((boundary - edge / 2, present))
        points.append((boundary + edge / 2, level))
        present = level
    return points


# ---- SPICE output ------------------------------------------------------------

def pwl_text(points, sign):
    # Each side swings +-SWING_DIFF/2 open-circuit, which the 50 ohm source
    # halves into a 100 ohm load to give SWING_DIFF peak to peak differential
    side = SWING_DIFF / 2
    lines = []
    for time, level in points:
        volts = COMMON_MODE + sign * level * side
        lines.append(f"+ {time * 1e12:.4f}p {volts:.6f}")
    return "\n".join(lines)


def subckt_text(count, seed=1, taps=TAPS, ui=UI, delay=None, edge=EDGE):
    bits, _ = sent(count, seed, ui, delay)
    return bits_text(bits, f"bits {count}, seed {seed}", taps, ui, delay, edge)


def bits_text(bits, label, taps=TAPS, ui=UI, delay=None, edge=EDGE):
    points = waveform(bits, taps, ui, delay, edge)
    main, post = check_taps(taps)
    delay = LEAD_IN_UI * ui if delay is None else delay
    header = [
        "* ----------------------------------------------------------------------------",
        "* tx_src  Generated by board/tx.py, do not edit",
        "* ----------------------------------------------------------------------------",
        f"* {label}, taps ({main}, {post}), UI {ui * 1e12:.3f}p,"
        f" start {delay * 1e12:.3f}p",
        "",
        ".subckt tx_src outp outn",
        "",
    ]

    body = [
        "Vp    srcp  0  PWL(",
        pwl_text(points, +1),
        "+ )",
        "Vn    srcn  0  PWL(",
        pwl_text(points, -1),
        "+ )",
        "",
        f"Rp    srcp  outp  {R_SOURCE:g}",
        f"Rn    srcn  outn  {R_SOURCE:g}",
        f"Cp    outp  0     {C_PAD * 1e15:g}f",
        f"Cn    outn  0     {C_PAD * 1e15:g}f",
        "",
        ".ends tx_src",
        "",
    ]
    return "\n".join(header + body)


def _write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write(path, count, seed=1, taps=TAPS, ui=UI, delay=None, edge=EDGE):
    return _write_text(path, subckt_text(count, seed, taps, ui, delay, edge))


def write_bits(path, bits, taps=TAPS, ui=UI, delay=None, edge=EDGE):
    """The transmitter sending a given pattern, for pulse and step runs."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("pattern must be a non-empty list of 0 and 1")
    return _write_text(path, bits_text(list(bits), f"pattern of {len(bits)} bits", taps, ui, delay, edge))


# ---- Command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench transmitter tx_src.")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--taps", type=float, nargs=2, default=list(TAPS),
                        metavar=("MAIN", "POST"))
    parser.add_argument("--ui", type=spice_number, default=UI)
    parser.add_argument("--delay", type=spice_number, default=None,
                        help="start of the first bit (default 4 UI)")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        write(args.output, args.bits, args.seed, tuple(args.taps), args.ui, args.delay)
    except ValueError as error:
        parser.error(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
