# ----------------------------------------------------------------------------
# budget.py  Link and power budget, tap codes and clock phase
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from lane.codes import RANGES
from lane.deck import ROOT

CONFIG = "signoff/etalon.toml"
LIMITS = ROOT / "signoff" / "etalon.limits.toml"

# design steps at the summing node, mV
TAP2_STEP_MV = 4.0
TAP3_STEP_MV = 40.0 / 15

# ---- Power budget -------------------------------------------------------------

BLOCKS = ["rx_term", "ctle", "eqlatch", "cmllatch", "rclock", "clkbuf", "cml2cmos", "clkdiv", "deser8",
          "bias", "decap"]
POWER_FIGURES = [f"i_{block}_ma" for block in BLOCKS] + [f"n_{block}" for block in BLOCKS] \
    + ["i_total_ma"]
BIT_RATE = 3e9
H1_RANGE = (0.2, 0.6)


PULSE_FIGURES = ["h_pre_mv", "h0_mv", "h1_mv", "h2_mv", "h3_mv", "clock_delay_ps"]


class BudgetError(RuntimeError):
    pass


def bench_figures(bench, corner, names):
    """Run one bench through signoff and return the named figures it printed."""
    out = f"build/budget/{bench}.{corner}"
    process = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out],
                             cwd=ROOT, capture_output=True, text=True)
    return parse_figures(process.stdout, bench, corner, names)


def parse_figures(text, bench, corner, names):
    """The named figures of a bench's line in signoff's output; each must be a number.

    signoff also exits non-zero when a row is missed, so a bench that ran
    is told by its line of figures, not by the exit status.
    """
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise BudgetError(f"bench {bench} at {corner} gave no figures:\n{text[-2000:]}")
    printed = dict(item.partition("=")[::2] for item in match.group(1).split(", "))
    figures = {}
    for name in names:
        if name not in printed:
            raise BudgetError(f"bench {bench} at {corner} did not print {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise BudgetError(f"bench {bench}: {name} = '{printed[name]}' is not a number") from None
    return figures


def tap_codes(h1_mv, h2_mv, h3_mv, tap1_step_mv):
    """Zero-forcing codes, clipped to each DAC's range."""
    if tap1_step_mv <= 0:
        raise BudgetError("tap-1 step must be positive")

    def clip(name, value):
        low, high = RANGES[name]
        return max(low, min(high, int(round(value))))

    return {
        "tap1": clip("tap1", h1_mv / tap1_step_mv),
        "tap2": clip("tap2", h2_mv / TAP2_STEP_MV),
        "tap3": clip("tap3", h3_mv / TAP3_STEP_MV),
    }


def h1_ratio_ok(h0_mv, h1_mv):
    if h0_mv <= 0:
        raise BudgetError("cursor is not positive")
    ratio = h1_mv / h0_mv
    return H1_RANGE[0] <= ratio <= H1_RANGE[1], ratio


def bench_vdd(corner, path=LIMITS):
    """Supply voltage of a corner of the configuration."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"corners can't be read from {path}: {error}") from None
    for entry in corners:
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise BudgetError(f"corner '{corner}' is not in {path}")


def power_table(figures, vdd):
    """Rows of measured block currents, the slice total in mA and its energy in pJ a bit."""
    rows = []
    for block in BLOCKS:
        count = int(round(figures[f"n_{block}"]))
        current = figures[f"i_{block}_ma"]
        if count < 1:
            raise BudgetError(f"power bench counted {count} {block} blocks")
        rows.append(f"  {block:<16}{count:>3} x {current / count:6.2f} mA = {current:6.2f} mA")
    total = figures["i_total_ma"]
    if total <= 0:
        raise BudgetError(f"slice current came out as {total} mA")
    energy = total * 1e-3 * vdd / BIT_RATE * 1e12
    return rows, total, energy


def main(argv=None):
    parser = argparse.ArgumentParser(description="Link and power budget at one corner.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    try:
        pulse = bench_figures("pulse", args.corner, PULSE_FIGURES)
        tap1 = bench_figures("tap1", args.corner, ["max_mv"])
        step = tap1["max_mv"] / 31
        codes = tap_codes(pulse["h1_mv"], pulse["h2_mv"], pulse["h3_mv"], step)
        ok, ratio = h1_ratio_ok(pulse["h0_mv"], pulse["h1_mv"])
        currents = bench_figures("power", args.corner, POWER_FIGURES)
        rows, total, energy = power_table(currents, bench_vdd(args.corner))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print(f"Link budget at {args.corner} (schematic, pulse response at the summing node)")
    for name in ("h_pre_mv", "h0_mv", "h1_mv", "h2_mv", "h3_mv"):
        print(f"  {name:<16}{pulse[name]:8.1f}")
    print(f"  h1/h0           {ratio:8.2f}  (kept within {H1_RANGE[0]} to {H1_RANGE[1]})")
    print(f"  tap-1 step      {step:8.2f} mV")
    residual = pulse["h0_mv"] - abs(pulse["h_pre_mv"]) - abs(pulse["h1_mv"] - codes["tap1"] * step) \
        - abs(pulse["h2_mv"] - codes["tap2"] * TAP2_STEP_MV) - abs(pulse["h3_mv"] - codes["tap3"] * TAP3_STEP_MV)
    print(f"  eye estimate    {2 * residual:8.1f} mV  (2 h0 less residual ISI, no noise)")
    print(f"  codes           tap1 {codes['tap1']}, tap2 {codes['tap2']}, tap3 {codes['tap3']}")
    print(f"  clock delay     {pulse['clock_delay_ps']:8.1f} ps")

    print(f"Power at {args.corner} (schematic, block supply currents from the power bench)")
    print("\n".join(rows))
    print(f"  total           {total:8.2f} mA, {energy:.1f} pJ per bit")

    if not ok:
        print(f"budget: h1/h0 = {ratio:.2f} lies outside {H1_RANGE}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
