# ----------------------------------------------------------------------------
# pulse.py  Pulse response at the summing node and clock insertion
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from lane import deck, measure, rawfile
from lane.deck import ROOT, UI, DeckError
from lane.measure import MeasureError

sys.path.insert(0, str(ROOT))
from board import tx  # noqa: E402

TX_START = 4 * UI
LEAD_BITS = 48
TAIL_BITS = 24
ZERO_CODES = {"tap1": 0, "tap2": 0, "tap3": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "lvl": 0}
SUMMING = ["v(xslice.se_p)", "v(xslice.se_n)"]
CLOCK = ["v(xslice.ckp)", "v(xslice.ckn)"]


def pulse_response(t, with_pulse, without_pulse):
    """Half the difference of the two runs: the response to one +1 bit."""
    return 0.5 * (np.asarray(with_pulse) - np.asarray(without_pulse))


def cursors(t, response, bit_start, count=3):
    """Cursor time after the bit's start, and h[-1], h0 .. h[count]."""
    t = np.asarray(t)
    response = np.asarray(response)
    if len(t) != len(response) or len(t) < 2:
        raise MeasureError("pulse response missing or mismatched")
    peak = int(np.argmax(response))
    if response[peak] <= 0:
        raise MeasureError("pulse response has no positive cursor")
    t_peak = t[peak]
    if t_peak + count * UI > t[-1]:
        raise MeasureError("pulse response ends before its last post-cursor")
    taps = [float(np.interp(t_peak + k * UI, t, response)) for k in range(-1, count + 1)]
    return t_peak - bit_start, taps


def clock_offset(t, clock, after):
    """First rising crossing of the latch clock after a time, modulo 2 UI."""
    edges = measure.crossings(t, clock, 0.0, rising=True)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError("the latch clock never rises")
    return float(edges[0] % (2 * UI))


def main():
    try:
        env = deck.environment()
        workdir = Path(env["SIGNOFF_DIR"])
        bits = [0] * LEAD_BITS + [1] + [0] * TAIL_BITS
        stop = TX_START + len(bits) * UI
        plots = {}
        for name, pattern in (("pulse", bits), ("idle", [0] * len(bits))):
            include = workdir / f"tx_{name}.spice"
            tx.write_bits(include, pattern, delay=TX_START)
            text = deck.slice_deck(f"etalon-slicer pulse response, {name}", env, ZERO_CODES,
                                   include, None, stop, SUMMING, workdir / f"{name}.raw",
                                   aggressor=False)
            plots[name], _ = deck.run(text, workdir, name)

        # both runs share one time grid only by chance, so resample
        t = np.linspace(TX_START + (LEAD_BITS - 2) * UI, stop, 4000)
        traces = {name: np.interp(t, plot["time"], plot[SUMMING[0]] - plot[SUMMING[1]])
                  for name, plot in plots.items()}
        response = pulse_response(t, traces["pulse"], traces["idle"])
        bit_start = TX_START + LEAD_BITS * UI
        t_cursor, taps = cursors(t, response, bit_start)

        include = workdir / "tx_clock.spice"
        tx.write_bits(include, [0] * 8, delay=TX_START)
        text = deck.slice_deck("etalon-slicer clock insertion", env, ZERO_CODES, include, 0.0,
                               12e-9, CLOCK, workdir / "clock.raw", aggressor=False)
        plot, _ = deck.run(text, workdir, "clock")
        t_clock = clock_offset(plot["time"], plot[CLOCK[0]] - plot[CLOCK[1]], 8e-9)
    except (DeckError, MeasureError, rawfile.RawError, ValueError, OSError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1

    delay = (bit_start + t_cursor - t_clock) % UI
    figures = {
        "h_pre_mv": taps[0], "h0_mv": taps[1], "h1_mv": taps[2], "h2_mv": taps[3], "h3_mv": taps[4],
    }
    for name, value in figures.items():
        print(f"{name} = {1e3 * value:.6g}")
    print(f"t_cursor_ps = {1e12 * t_cursor:.6g}")
    print(f"t_clock_ps = {1e12 * t_clock:.6g}")
    print(f"clock_delay_ps = {1e12 * delay:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
