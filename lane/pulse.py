# ----------------------------------------------------------------------------
# pulse.py  Pulse response at the summing node and clock insertion
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from lane import deck, measure, rawfile
from lane.deck import LANE_DIR, ROOT, UI, DeckError
from lane.measure import MeasureError

sys.path.insert(0, str(ROOT))
from board import tx  # noqa: E402

TX_START = 4 * UI
LEAD_BITS = 48
TAIL_BITS = 24
INSERTION_STOP = 12e-9
INSERTION_AFTER = 8e-9
READ_INSTANT = ROOT / "benches" / "read_instant.spice"
ZERO_CODES = {"tap1": 0, "tap2": 0, "tap3": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "lvl": 0}


def pulse_response(t, with_pulse, without_pulse):
    """Half the difference of the two runs: the response to one +1 bit."""
    return 0.5 * (np.asarray(with_pulse) - np.asarray(without_pulse))


def cursors(t, response, bit_start, count=3):
    """Cursor time after the bit's start, and h[-1], h0 .. h[count].

    The clock is held in tracking, so the response is the tracked value
    that a read instant placed on the cursor would see.
    """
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


def clock_delay(bit_start, t_cursor, t_clock, t_read):
    """Source delay that puts the read instant, t_read before the crossing, on the cursor."""
    return (bit_start + t_cursor + t_read - t_clock) % UI


def run_folder(env, workdir, name, pattern, clock_delay_ps, stop):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    generator = "lane/pulse.py"
    deck.write_models(folder, env, generator)
    tx.write_bits(folder / "lane_tx.spice", pattern, delay=TX_START)
    deck.write_codes(folder, ZERO_CODES, generator)
    deck.write_channel(folder, generator)
    deck.write_timing(folder, clock_delay_ps, stop, generator)
    return folder


def main():
    try:
        env = deck.environment()
        workdir = Path(env["SIGNOFF_DIR"])
        t_read = measure.read_instant(READ_INSTANT)

        bits = [0] * LEAD_BITS + [1] + [0] * TAIL_BITS
        stop = TX_START + len(bits) * UI
        plots = {}
        for name, pattern in (("pulse", bits), ("idle", [0] * len(bits))):
            folder = run_folder(env, workdir, name, pattern, 0.0, stop)
            plots[name], _ = deck.run(LANE_DIR / "pulse.sp", folder, "pulse")

        # both runs share one time grid only by chance, so resample
        t = np.linspace(TX_START + (LEAD_BITS - 2) * UI, stop, 4000)
        traces = {name: np.interp(t, plot["time"], plot["v(xslice.se_p)"] - plot["v(xslice.se_n)"])
                  for name, plot in plots.items()}
        response = pulse_response(t, traces["pulse"], traces["idle"])
        bit_start = TX_START + LEAD_BITS * UI
        t_cursor, taps = cursors(t, response, bit_start)

        folder = run_folder(env, workdir, "insertion", [0] * 8, 0.0, INSERTION_STOP)
        plot, _ = deck.run(LANE_DIR / "insertion.sp", folder, "insertion")
        clock = plot["v(xslice.ckp)"] - plot["v(xslice.ckn)"]
        t_clock = clock_offset(plot["time"], clock, INSERTION_AFTER)
    except (DeckError, MeasureError, rawfile.RawError, ValueError, OSError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1

    delay = clock_delay(bit_start, t_cursor, t_clock, t_read)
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
