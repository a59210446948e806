# ----------------------------------------------------------------------------
# run.py  Transistor lane: PRBS7 through channel into the slice
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from lane import codes as code_file
from lane import deck, measure, rawfile
from lane.deck import ROOT, UI, DeckError
from lane.measure import MeasureError

sys.path.insert(0, str(ROOT))
from board import tx  # noqa: E402

SEED = 90
TX_START = 4 * UI
SETTLE = 30e-9              # start-up of bias, clock path and dividers
WORD_READ_DELAY = 2.6e-9    # mid-way between wck edges, past the 1.5 ns output delay

WORD_BITS = [f"v(d_{index})" for index in range(16)]
SUMMING = ["v(xslice.se_p)", "v(xslice.se_n)", "v(xslice.so_p)", "v(xslice.so_n)"]
SAVES = WORD_BITS + [f"v(e_{index})" for index in range(8)] + [
    "v(wck)", "v(vdd)", "v(vss)", "i(vmeas)", "v(xslice.ckp)", "v(xslice.ckn)"] + SUMMING


class LaneError(RuntimeError):
    pass


def words_and_errors(plot, vdd, reference):
    t = plot["time"]
    edges, words = measure.capture_words(t, [plot[name] for name in WORD_BITS], plot["v(wck)"],
                                         vdd, WORD_READ_DELAY)
    first = int(np.searchsorted(edges, SETTLE))
    received = measure.words_to_bits(words[first:])
    errors, compared, _, _ = measure.align_and_compare(received, reference)
    if compared == 0:
        errors = len(received)
    return errors, compared


def summing_eye(plot, reference):
    """Inner eye of E and O at their sampling instants, in V."""
    t = plot["time"]
    clock = plot["v(xslice.ckp)"] - plot["v(xslice.ckn)"]
    even = measure.crossings(t, clock, 0.0, rising=True)
    odd = measure.crossings(t, clock, 0.0, rising=False)
    even = even[even > SETTLE]
    odd = odd[odd > SETTLE]
    instants = np.concatenate([even, odd])
    values = np.concatenate([
        np.interp(even, t, plot["v(xslice.se_p)"] - plot["v(xslice.se_n)"]),
        np.interp(odd, t, plot["v(xslice.so_p)"] - plot["v(xslice.so_n)"]),
    ])[np.argsort(instants)]
    _, counted, start, phase = measure.align_and_compare((values > 0).astype(int), reference)
    if counted == 0:
        raise LaneError("summing-node decisions never lock to the PRBS, so no eye is measured")
    truth = reference[(phase + np.arange(counted)) % len(reference)]
    return measure.eye_height(values[start:], truth)


def measure_lane(plot, vdd, bits):
    t = plot["time"]
    if t[-1] < TX_START + bits * UI * 0.99:
        raise LaneError(f"transient stopped early at {t[-1] * 1e9:.2f} ns")
    missing = [name for name in SAVES if name not in plot]
    if missing:
        raise LaneError(f"raw file lacks {missing}")

    reference = np.asarray(tx.prbs7(127, SEED))
    errors, compared = words_and_errors(plot, vdd, reference)
    result = {"errors": errors, "bits": compared, "sim_bits": bits}
    try:
        result["eye_mv"] = 1e3 * summing_eye(plot, reference)
    except (LaneError, MeasureError) as error:
        result["failure"] = str(error)

    stop = t[-1]
    vdd_pp = measure.peak_to_peak(t, plot["v(vdd)"], SETTLE, stop)
    vss_pp = measure.peak_to_peak(t, plot["v(vss)"], SETTLE, stop)
    result["bounce_vdd_mvpp"] = 1e3 * vdd_pp
    result["bounce_vss_mvpp"] = 1e3 * vss_pp
    result["bounce_mvpp"] = 1e3 * measure.weaker_rail(vdd_pp, vss_pp)
    supply = plot["v(vdd)"] - plot["v(vss)"]
    energy = measure.energy_per_bit(t, supply, plot["i(vmeas)"], SETTLE, stop, UI)
    if energy <= 0:
        raise LaneError(f"slice energy came out as {energy:.3g} J, so the supply probe is wrong")
    result["pj_per_bit"] = 1e12 * energy
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the transistor lane at one corner.")
    parser.add_argument("--bits", type=int, default=448, help="bits sent by the transmitter")
    args = parser.parse_args(argv)

    try:
        env = deck.environment()
        workdir = Path(env["SIGNOFF_DIR"])
        entry = code_file.load(env["SIGNOFF_CORNER"])
        tx.write(workdir / "tx.spice", args.bits, SEED, delay=TX_START)
        stop = TX_START + (args.bits + 2) * UI
        text = deck.slice_deck(f"etalon-slicer lane at {env['SIGNOFF_CORNER']}", env, entry,
                               workdir / "tx.spice", entry["clock_delay_ps"], stop, SAVES,
                               workdir / "lane.raw")
        plot, cpu = deck.run(text, workdir, "lane")
        result = measure_lane(plot, float(env["SIGNOFF_VDD"]), args.bits)
        result["cpu_s_per_bit"] = cpu / args.bits
    except (LaneError, DeckError, MeasureError, code_file.CodeError, rawfile.RawError,
            ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    failure = result.pop("failure", None)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"lane: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
