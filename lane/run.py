# ----------------------------------------------------------------------------
# run.py  Transistor lane: PRBS7 through channel into the slice
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from lane import ami_eye, characterise, deck, measure, model_bench, rawfile
from lane import codes as code_file
from lane.ami_eye import AmiEyeError
from lane.characterise import CharacteriseError
from lane.deck import LANE_DIR, ROOT, UI, DeckError
from lane.measure import MeasureError
from lane.model_bench import BenchError

sys.path.insert(0, str(ROOT))
from board import tx  # noqa: E402

SEED = 90
BITS = 320                  # about 272 bits compared
TX_START = 4 * UI
SETTLE = 15e-9              # the first word locks near 14 ns at tt
WORD_READ_DELAY = 2.6e-9    # mid-way between wck edges, past the 1.5 ns output delay
READ_INSTANT = ROOT / "benches" / "read_instant.spice"

# error-path compare
ERROR_GUARD = 10e-3
ERROR_MIN_COMPARED = 64

WORD_BITS = [f"v(d_{index})" for index in range(16)]
ERROR_BITS = [f"v(e_{index})" for index in range(8)]
SAVES = WORD_BITS + ERROR_BITS + [
    "v(wck)", "v(vdd)", "v(vss)", "i(vmeas)", "v(xslice.ckp)", "v(xslice.ckn)",
    "v(xslice.se_p)", "v(xslice.se_n)", "v(xslice.so_p)", "v(xslice.so_n)",
    "v(xslice.sx_p)", "v(xslice.sx_n)"]

# ---- Sweep options -----------------------------------------------------------

# Each option also reads SIGNOFF_<NAME>, set by `signoff sim ... --at name=value`.
# signoff writes those values into every deck's header as .param lines, so
# they must be plain numbers. The defaults give the lane's own run.
PHASE_STEP   = UI / 16          # one step of phase_sixteenths
DECK_JOBS    = 3                # lane decks side by side at most
TAP_SETTINGS = ("trained", "zero")


class LaneError(RuntimeError):
    pass


def progress(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    """CPU time of this process and every finished child, ngspice and the logic bench among them."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Variant:
    """One transistor deck of a run: a phase offset and a tap setting."""

    def __init__(self, offset, taps, label):
        self.offset = offset
        self.taps = taps
        self.label = label

    @property
    def nominal(self):
        return self.offset == 0 and self.taps == "trained"

    def name(self, figure):
        return f"{figure}_{self.label}" if self.label else figure


def whole_number(text, name, low, high):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LaneError(f"{name} '{text}' is not a number") from None
    if value != int(value) or not low <= value <= high:
        raise LaneError(f"{name} {text} must be a whole number from {low} to {high}")
    return int(value)


def parse_offsets(text):
    """The trained phase alone for 0, else k sixteenths of a UI either side of it as well."""
    step = whole_number(text, "phase_sixteenths", 0, 8)
    return [-step, 0, step] if step else [0]


def parse_taps(text):
    """Trained taps alone for 0, and a run with every tap code at zero beside it for 1."""
    return list(TAP_SETTINGS) if whole_number(text, "dfe_off", 0, 1) else ["trained"]


def parse_channel(text):
    """The bench channel when unset, or the raised channel at its loss in dB."""
    if text is None:
        return "bench"
    try:
        loss = float(text)
    except ValueError:
        raise LaneError(f"channel_db '{text}' is not a number") from None
    if abs(loss - characterise.RAISED_DB) > 1e-9:
        raise LaneError(f"channel_db {text} is not the raised channel's {characterise.RAISED_DB:g} dB")
    return "raised"


def variants(offsets, taps):
    """Every offset with every tap setting. A single variant keeps the plain
    figure names, and more get a label for each setting that varies."""
    chosen = []
    for offset in offsets:
        for setting in taps:
            parts = []
            if len(offsets) > 1:
                parts.append("phase_" + ("m" if offset < 0 else "p" if offset > 0 else "") + str(abs(offset)))
            if len(taps) > 1:
                parts.append("dfe_on" if setting == "trained" else "dfe_off")
            chosen.append(Variant(offset, setting, "_".join(parts)))
    return chosen


# ---- Codes, phase and model --------------------------------------------------

def train_on_model(env, workdir, channel="bench"):
    """Characterise this corner's blocks and train the logic on the model built from them.

    The characterisation runs in its own folder. On the raised channel the
    model is trained on that channel's pulse.
    """
    corner = env["SIGNOFF_CORNER"]
    folder = Path(workdir) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    source = f"bench lane of signoff/etalon.toml through signoff, corner {corner}"
    values, _, _, _ = characterise.characterise_corner(dict(env, SIGNOFF_DIR=str(folder)), source)
    if channel == "raised":
        values = dict(values, pulse_mv=values["pulse19_mv"],
                      source=f"{source}, pulse_mv taken from the raised channel")
    params = folder / f"model_{corner}.params"
    characterise.write_parameters(params, values, env["SIGNOFF_NETLIST"])
    progress(f"model parameters written to {params}")
    return model_bench.train(params, folder)


def variant_codes(codes, taps):
    """Trained codes, or the same with every tap at zero and trims and level kept."""
    if taps == "zero":
        return dict(codes, tap1=0, tap2=0, tap3=0)
    return dict(codes)


def shifted_phase(phase_ps, offset):
    return (phase_ps + offset * PHASE_STEP * 1e12) % (2e12 * UI)


def codes_and_phase(training):
    """Trained codes, range-checked, and the clock source delay in ps."""
    codes = {}
    for name, (low, high) in code_file.RANGES.items():
        value = training.get(f"code_{name}")
        if value is None or value != int(value) or not low <= value <= high:
            raise LaneError(f"trained {name} code {value} is missing or outside {low}..{high}")
        codes[name] = int(value)
    phase = training.get("phase_ps")
    if phase is None or not np.isfinite(phase):
        raise LaneError("training gave no clock phase")
    return codes, float(phase) % (2e12 * UI)


def given_codes():
    """Codes and phase from signoff's --at code_<name>=N and given_phase_ps=P, or None.

    The offset drift sweep runs the lane at one temperature with the codes trained
    at the other, so the training is skipped. Every code and the phase must be given.
    """
    names = [f"code_{name}" for name in code_file.RANGES] + ["given_phase_ps"]
    given = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in names}
    if all(value is None for value in given.values()):
        return None
    missing = [name for name, value in given.items() if value is None]
    if missing:
        raise LaneError(f"given codes lack {', '.join(missing)}")
    values = {}
    for name, text in given.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise LaneError(f"{name} '{text}' is not a number") from None
    values["phase_ps"] = values.pop("given_phase_ps")
    return codes_and_phase(values)


def model_eye(training):
    """The model's inner eye in mV at the trained codes and phase."""
    eye = training.get("eye_mv")
    if eye is None or not np.isfinite(eye):
        raise LaneError("training gave no model eye")
    return float(eye)


# ---- Measurements ------------------------------------------------------------

def differential(plot, name):
    return plot[f"v(xslice.{name}_p)"] - plot[f"v(xslice.{name}_n)"]


def capture(plot, vdd):
    """Read times after start-up, with the 16-bit words and 8-bit error words."""
    t = plot["time"]
    waves = [plot[name] for name in WORD_BITS + ERROR_BITS]
    read_times, words = measure.capture_words(t, waves, plot["v(wck)"], vdd, WORD_READ_DELAY)
    first = int(np.searchsorted(read_times, SETTLE))
    words = words[first:]
    return read_times[first:], [word[:16] for word in words], [word[16:] for word in words]


def summing_samples(plot, t_read):
    """Even instants with E and X there, and every E or O sample in time order."""
    t = plot["time"]
    clock = plot["v(xslice.ckp)"] - plot["v(xslice.ckn)"]
    even = measure.read_instants(t, clock, t_read, rising=True)
    odd = measure.read_instants(t, clock, t_read, rising=False)
    even = even[even > SETTLE]
    odd = odd[odd > SETTLE]
    even_values = np.interp(even, t, differential(plot, "se"))
    error_values = np.interp(even, t, differential(plot, "sx"))
    odd_values = np.interp(odd, t, differential(plot, "so"))
    instants = np.concatenate([even, odd])
    order = np.argsort(instants)
    values = np.concatenate([even_values, odd_values])[order]
    return even, even_values, error_values, values


def regenerated_error(plot, t_read, even):
    """X's output at the end of each regeneration, t_read before the falling crossing that follows."""
    t = plot["time"]
    clock = plot["v(xslice.ckp)"] - plot["v(xslice.ckn)"]
    ends = measure.read_instants(t, clock, t_read, rising=False)
    following = np.searchsorted(ends, even, side="right")
    inside = following < len(ends)
    values = np.zeros(len(even))
    values[inside] = np.interp(ends[following[inside]], t, differential(plot, "sx"))
    return values


def aligned_bits(values, reference):
    """Samples from the PRBS lock on, with the bit sent at each."""
    _, counted, start, phase = measure.align_and_compare((values > 0).astype(int), reference)
    if counted == 0:
        raise LaneError("summing-node decisions never lock to the PRBS, so no eye is measured")
    return values[start:], reference[(phase + np.arange(counted)) % len(reference)]


def measure_lane(plot, vdd, bits, t_read):
    t = plot["time"]
    if t[-1] < TX_START + bits * UI * 0.99:
        raise LaneError(f"transient stopped early at {t[-1] * 1e9:.2f} ns")
    missing = [name for name in SAVES if name not in plot]
    if missing:
        raise LaneError(f"raw file lacks {missing}")

    reference = np.asarray(tx.prbs7(127, SEED))
    read_times, words, errors = capture(plot, vdd)
    received = measure.words_to_bits(words)
    count, compared, _, _ = measure.align_and_compare(received, reference)
    if compared == 0:
        count = len(received)
    result = {"errors": count, "bits": compared, "sim_bits": bits}

    failures = []
    even, even_values, error_values, values = summing_samples(plot, t_read)
    try:
        samples, sent = aligned_bits(values, reference)
        result["eye_mv"] = 1e3 * measure.eye_height(samples, sent)
        isi = measure.residual_isi(samples, sent)
        for tap, weight in enumerate(isi, start=1):
            result[f"isi{tap}_mv"] = 1e3 * weight
    except (LaneError, MeasureError) as error:
        failures.append(str(error))
    try:
        mismatches, checked = measure.error_path(read_times, words, errors, even, even_values,
                                                 error_values, ERROR_GUARD)
        result["error_mismatches"] = mismatches
        result["error_compared"] = checked

        # the same e bits against X's own resolved decision, which tells the capture chain
        # apart from the latch
        regenerated = regenerated_error(plot, t_read, even)
        mismatches, checked = measure.error_path(read_times, words, errors, even, even_values,
                                                 regenerated, ERROR_GUARD)
        result["error_capture_mismatches"] = mismatches
        result["error_capture_compared"] = checked
    except MeasureError as error:
        failures.append(f"error path: {error}")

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
    if failures:
        result["failure"] = "; ".join(failures)
    return result


def shipped_ami_eye(workdir, corner):
    """Eye of the shipped AMI object at this corner, on the pulse this run characterised.

    Returns (eye in mV, None), or (None, the reason) when the object can't be run.
    At a corner that the view does not carry there is no eye and no failure.
    """
    params = Path(workdir) / "model" / f"model_{corner}.params"
    try:
        carried = ami_eye.carried_corners()
        if corner not in carried:
            progress(f"no AMI eye at {corner}: the AMI view carries {', '.join(carried)}")
            return None, None
        return ami_eye.ami_eye(ami_eye.SHIPPED_IBIS, params, corner)["eye_mv"], None
    except AmiEyeError as error:
        return None, f"AMI eye: {error}"


def eye_error_pct(model_mv, lane_mv):
    if lane_mv <= 0:
        raise LaneError(f"the lane eye is closed ({lane_mv:.1f} mV), so the model can't be held to it")
    return 100 * abs(model_mv - lane_mv) / lane_mv


# ---- Run ---------------------------------------------------------------------

def write_pieces(env, workdir, codes, phase_ps, bits, raised_text=None):
    generator = "lane/run.py"
    deck.write_models(workdir, env, generator)
    tx.write(workdir / "lane_tx.spice", bits, SEED, delay=TX_START)
    deck.write_codes(workdir, codes, generator)
    deck.write_channel(workdir, generator, raised_text)
    stop = TX_START + (bits + 2) * UI
    deck.write_timing(workdir, phase_ps, stop, generator)


def option(value, name, default):
    """Command-line value, else SIGNOFF_<NAME> from signoff's --at, else the default."""
    if value is not None:
        return value
    return os.environ.get(f"SIGNOFF_{name.upper()}", default)


def run_variants(env, workdir, chosen, codes, phase_ps, bits, raised_text, t_read):
    """Each variant's deck in its own folder, DECK_JOBS at a time; a result or failure text each."""
    folders = []
    for variant in chosen:
        folder = Path(workdir) / variant.label if variant.label else Path(workdir)
        folder.mkdir(parents=True, exist_ok=True)
        variant_phase = shifted_phase(phase_ps, variant.offset)
        write_pieces(env, folder, variant_codes(codes, variant.taps), variant_phase, bits, raised_text)
        folders.append(folder)

    outcomes = []
    for first in range(0, len(chosen), DECK_JOBS):
        group = list(zip(chosen, folders))[first:first + DECK_JOBS]
        labels = ", ".join(variant.label or "lane" for variant, _ in group)
        progress(f"ngspice running lane.sp, {bits} bits: {labels}")
        runs = deck.run_many([(LANE_DIR / "lane.sp", folder, "lane") for _, folder in group])
        for (variant, _), ran in zip(group, runs):
            if isinstance(ran, Exception):
                outcomes.append(str(ran))
                continue
            plot, cpu = ran
            try:
                result = measure_lane(plot, float(env["SIGNOFF_VDD"]), bits, t_read)
            except (LaneError, MeasureError, ValueError) as error:
                outcomes.append(str(error))
                continue
            result["cpu_s_per_bit"] = cpu / bits
            result["phase_ps"] = shifted_phase(phase_ps, variant.offset)
            result.update({f"code_{name}": value
                           for name, value in variant_codes(codes, variant.taps).items()})
            outcomes.append(result)
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the transistor lane at one corner.")
    parser.add_argument("--bits", type=int, help="bits sent by the transmitter")
    parser.add_argument("--phase-sixteenths", help="also run this many sixteenths of a UI either side of the trained phase")
    parser.add_argument("--dfe-off", help="1 to run beside the trained codes with every tap code at zero")
    parser.add_argument("--channel-db", help="the raised channel's loss at Nyquist, for the raised channel")
    args = parser.parse_args(argv)
    started = time.monotonic()
    cpu_start = cpu_seconds()

    try:
        bits = int(float(option(args.bits, "bits", BITS)))
        offsets = parse_offsets(option(args.phase_sixteenths, "phase_sixteenths", "0"))
        taps = parse_taps(option(args.dfe_off, "dfe_off", "0"))
        channel = parse_channel(option(args.channel_db, "channel_db", None))
        chosen = variants(offsets, taps)
        env = deck.environment()
        workdir = Path(env["SIGNOFF_DIR"])
        corner = env["SIGNOFF_CORNER"]
        progress(f"start at {corner}, {bits} bits, {channel} channel, "
                 f"phase offsets {offsets} sixteenths, taps {' and '.join(taps)}")
        t_read = measure.read_instant(READ_INSTANT)
        raised_text = characterise.raised_channel_text() if channel == "raised" else None
        given = given_codes()
        if given is None:
            progress("characterising the blocks and training on the model")
            training = train_on_model(env, workdir, channel)
            training_cpu = cpu_seconds() - cpu_start
            codes, phase_ps = codes_and_phase(training)
            model_mv = model_eye(training)
            progress(f"trained codes {codes}, clock delay {phase_ps:.1f} ps, model eye {model_mv:.1f} mV")
            ami_mv, ami_failure = shipped_ami_eye(workdir, corner)
            if ami_mv is not None or ami_failure:
                progress(ami_failure or f"AMI object eye {ami_mv:.1f} mV")
        else:
            codes, phase_ps = given
            training_cpu, model_mv, ami_mv, ami_failure = 0.0, None, None, None
            progress(f"given codes {codes}, clock delay {phase_ps:.1f} ps, no training")
        outcomes = run_variants(env, workdir, chosen, codes, phase_ps, bits, raised_text, t_read)
    except (LaneError, DeckError, MeasureError, CharacteriseError, BenchError, code_file.CodeError,
            rawfile.RawError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    failures = []
    for variant, outcome in zip(chosen, outcomes):
        if isinstance(outcome, str):
            failures.append((variant, outcome))
            continue
        failure = outcome.pop("failure", None)
        if failure:
            failures.append((variant, failure))
        if len(chosen) == 1:
            outcome["training_cpu_s"] = training_cpu
        if variant.nominal and "eye_mv" in outcome and model_mv is not None:
            if len(chosen) == 1:
                outcome["model_eye_mv"] = model_mv
            try:
                outcome["eye_err_pct"] = eye_error_pct(model_mv, outcome["eye_mv"])
                if ami_mv is not None:
                    outcome["ami_eye_mv"] = ami_mv
                    outcome["ami_eye_err_pct"] = eye_error_pct(ami_mv, outcome["eye_mv"])
            except LaneError as error:
                failures.append((variant, str(error)))
        if variant.nominal and ami_failure:
            failures.append((variant, ami_failure))
        for name, value in outcome.items():
            print(f"{variant.name(name)} = {value:.6g}")
    if len(chosen) > 1 and model_mv is not None:
        print(f"training_cpu_s = {training_cpu:.6g}")
        print(f"model_eye_mv = {model_mv:.6g}")

    progress(f"done in {time.monotonic() - started:.0f} s, {cpu_seconds() - cpu_start:.0f} CPU s")
    for variant, failure in failures:
        print(f"lane: {variant.label + ': ' if variant.label else ''}{failure}", file=sys.stderr)
    return exit_status(outcomes)


def exit_status(outcomes):
    """1 when a deck gave no result at all, else 0.

    A figure that could not be measured from a finished transient is left out
    and its failure printed, and signoff then fails its row for want of a
    value. Exiting 1 would also void the figures that were measured.
    """
    return 1 if any(isinstance(outcome, str) for outcome in outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
