# ----------------------------------------------------------------------------
# ami_eye.py  Eye of the IBIS-AMI object under pyibis-ami
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

from lane import characterise, measure
from lane.characterise import CharacteriseError
from lane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SHIPPED_IBIS = ROOT / "build" / "ami" / "etalon_rx.ibs"

sys.path.insert(0, str(ROOT))
from board import tx  # noqa: E402

SAMPLES_PER_UI   = 32
SEED             = 90           # the lane's PRBS7 seed
MEASURED_PERIODS = 4            # PRBS7 periods read after adaptation
PERIOD           = 127
ERROR_PREFIX     = "etalon_rx: error"
AMI_FILE         = ROOT / "ami" / "etalon_rx.ami"


class AmiEyeError(RuntimeError):
    pass


# ---- Channel -----------------------------------------------------------------

def channel_pulse(params_path, samples_per_ui=SAMPLES_PER_UI):
    """The corner's characterised pad pulse in V on a grid of UI / samples_per_ui.

    Returns (pulse, bit time in s). The pulse is the pad's answer to one
    symbol of full level from a zero line, as lane/characterise.py records it.
    """
    try:
        values = characterise.parse_parameters(Path(params_path).read_text())
    except (OSError, UnicodeDecodeError, CharacteriseError) as error:
        raise AmiEyeError(f"channel pulse from {params_path}: {error}") from None
    ui = values["ui_ps"][0] * 1e-12
    step = values["pulse_step_ps"][0] * 1e-12
    pulse = np.asarray(values["pulse_mv"], dtype=float) * 1e-3
    if not (ui > 0 and step > 0) or len(pulse) < 2 or not np.all(np.isfinite(pulse)):
        raise AmiEyeError(f"channel pulse from {params_path} is empty or not finite")

    sample = ui / samples_per_ui
    count = int(math.ceil(len(pulse) * step / sample))
    grid = sample * np.arange(count)
    return np.interp(grid, step * np.arange(len(pulse)), pulse, right=0.0), ui


def impulse_response(pulse, samples_per_ui, sample, taps=tx.TAPS):
    """Impulse response for AMI_Init with the transmitter FIR in it.

    The NRZ stimulus swings +-0.5, so half of this response over one UI
    gives back the pulse. The row runs one UI past the pulse for the post tap.
    """
    main, post = tx.check_taps(taps)
    scale = abs(main) + abs(post)
    step = np.array(pulse, dtype=float)
    for index in range(samples_per_ui, len(step)):
        step[index] += step[index - samples_per_ui]
    impulse = 2.0 * np.diff(step, prepend=0.0) / sample
    impulse = np.concatenate([impulse, np.zeros(samples_per_ui)])
    delayed = np.concatenate([np.zeros(samples_per_ui), impulse[:-samples_per_ui]])
    return (main * impulse + post * delayed) / scale


def line_wave(pulse, bits, samples_per_ui, taps=tx.TAPS):
    """Pad waveform of the bits from a zero line, levels as the bench transmitter sends them."""
    levels = np.asarray(tx.levels(bits, taps), dtype=float)
    train = np.zeros(len(bits) * samples_per_ui)
    train[::samples_per_ui] = levels
    return fftconvolve(train, pulse)[:len(train)]


# ---- Object ------------------------------------------------------------------

def carried_corners(ami_path=AMI_FILE):
    """Corners listed by the corner parameter of the .ami file."""
    try:
        text = Path(ami_path).read_text()
    except OSError as error:
        raise AmiEyeError(f"AMI parameter file {ami_path}: {error}") from None
    match = re.search(r"\(corner\s[^\n]*\(List((?:\s+\"[^\"]+\")+)\s*\)", text)
    if not match:
        raise AmiEyeError(f"{Path(ami_path).name} lists no corners for its corner parameter")
    return re.findall(r'"([^"]+)"', match.group(1))


def load(ibis_path, corner):
    """The AMI object and parameter configurator that the IBIS file names, set to corner."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    from pyibisami.ibis.file import IBISModel

    ibis_path = Path(ibis_path)
    if not ibis_path.is_file():
        raise AmiEyeError(f"IBIS file {ibis_path} is missing; make ami copies it next to the object")
    try:
        ibis = IBISModel(str(ibis_path))
    except (ValueError, OSError) as error:
        raise AmiEyeError(f"IBIS file {ibis_path}: {error}") from None
    if not ibis.model.is_ami or ibis.dll_path is None or ibis.ami_path is None:
        raise AmiEyeError(f"IBIS file {ibis_path} names no AMI object for this platform")
    for path in (ibis.dll_path, ibis.ami_path):
        if not path.is_file():
            raise AmiEyeError(f"{path.name}, named in {ibis_path.name}, is missing")

    try:
        configurator = AMIParamConfigurator(ibis.ami_path.read_text())
        configurator.set_param_val(["Model_Specific", "corner"], corner)
    except Exception as error:  # pyibis-ami raises RuntimeError, ValueError or TraitError here
        raise AmiEyeError(f"{ibis.ami_path.name}: {error}") from None
    try:
        model = AMIModel(str(ibis.dll_path))
    except (OSError, AttributeError) as error:
        raise AmiEyeError(f"{ibis.dll_path.name} does not load as an AMI object: {error}") from None
    return model, configurator


def message(model):
    text = model.msg
    return text.decode(errors="replace") if isinstance(text, bytes) else str(text or "")


def checked(model, stage):
    text = message(model)
    if not text or text.startswith(ERROR_PREFIX):
        raise AmiEyeError(f"{stage} failed: {text or 'no message from the object'}")
    return text


def clock_ticks(clocks):
    """Clock times up to the -1 that ends the object's list."""
    clocks = np.asarray(clocks, dtype=float)
    ends = np.nonzero(clocks < 0)[0]
    return clocks[:ends[0]] if len(ends) else clocks


def read_outputs(text):
    """Tap weights and level in mV from AMI_parameters_out."""
    found = {}
    for name in ("tap1", "tap2", "tap3", "level"):
        match = re.search(rf"\({name}\s+([-+0-9.eE]+)\s*\)", text)
        if not match:
            raise AmiEyeError(f"AMI_parameters_out lacks {name}: {text!r}")
        found[name] = 1e3 * float(match.group(1))
    return found


# ---- Eye ---------------------------------------------------------------------

def ami_eye(ibis_path, params_path, corner, taps=tx.TAPS, samples_per_ui=SAMPLES_PER_UI,
            periods=MEASURED_PERIODS):
    """Eye height in mV at the summing node from GetWave, after adaptation.

    The pulse of params_path is the channel. PRBS7 from the lane's seed runs
    through Init and GetWave, first for the Ignore_Bits of the .ami file and
    then for `periods` PRBS7 periods, read at the recovered bit centres.
    """
    pulse, ui = channel_pulse(params_path, samples_per_ui)
    sample = ui / samples_per_ui
    model, configurator = load(ibis_path, corner)
    ignore = configurator.info_ami_params.get("Ignore_Bits")
    ignore = int(ignore.pvalue) if ignore is not None else 0
    if ignore <= 0:
        raise AmiEyeError("the .ami file gives no Ignore_Bits, so adaptation has no end to wait for")

    measured = periods * PERIOD
    bits = tx.prbs7(ignore + measured, SEED)
    wave = line_wave(pulse, bits, samples_per_ui, taps)
    impulse = impulse_response(pulse, samples_per_ui, sample, taps)

    initializer = configurator.get_init(ui, sample, impulse, ami_params=configurator.input_ami_params)
    model.initialize(initializer)
    init_message = checked(model, "AMI_Init")

    split = ignore * samples_per_ui
    model.getWave(wave[:split], bits_per_call=ignore)
    checked(model, "AMI_GetWave over the adaptation bits")
    adapted = model.ami_params_out
    output, clocks, _ = model.getWave(wave[split:], bits_per_call=measured)
    checked(model, "AMI_GetWave over the measured bits")
    held = model.ami_params_out
    if read_outputs(adapted) != read_outputs(held):
        raise AmiEyeError(f"the DFE still adapts after Ignore_Bits: {adapted} then {held}")

    # Recovered instants at the bit centres, inside the measured stretch
    start = split * sample
    instants = clock_ticks(clocks) + ui / 2
    instants = instants[(instants >= start) & (instants <= start + (len(output) - 1) * sample)]
    if len(instants) < measured // 2:
        raise AmiEyeError(f"GetWave gave {len(instants)} clock times for {measured} bits")
    values = np.interp(instants, start + sample * np.arange(len(output)), output)

    reference = np.asarray(tx.prbs7(PERIOD, SEED))
    try:
        errors, compared, lock, phase = measure.align_and_compare((values > 0).astype(int), reference)
        if compared == 0:
            raise AmiEyeError("decisions at the recovered instants never lock to the PRBS7")
        sent = reference[(phase + np.arange(compared)) % PERIOD]
        eye = measure.eye_height(values[lock:], sent)
    except MeasureError as error:
        raise AmiEyeError(f"eye: {error}") from None

    result = {"eye_mv": 1e3 * eye, "bits": compared, "errors": errors, "message": init_message}
    result.update({f"{name}_mv": value for name, value in read_outputs(held).items()})
    return result


# ---- Lane result -------------------------------------------------------------

def newest_lane_eye(corner, build=ROOT / "build"):
    """eye_mv of the newest lane run at corner under build, and its log."""
    logs = [path for path in Path(build).glob(f"**/spec/lane/{corner}/command.log") if path.is_file()]
    if not logs:
        raise AmiEyeError(f"no lane result at {corner} under {build}; run make lane CORNER={corner}")
    newest = max(logs, key=lambda path: path.stat().st_mtime)
    match = re.search(r"^eye_mv = (\S+)$", newest.read_text(errors="replace"), re.MULTILINE)
    if not match:
        raise AmiEyeError(f"the newest lane run at {corner} ({newest}) printed no eye_mv")
    try:
        eye = float(match.group(1))
    except ValueError:
        raise AmiEyeError(f"eye_mv in {newest} is not a number: {match.group(1)!r}") from None
    if not math.isfinite(eye):
        raise AmiEyeError(f"eye_mv in {newest} is not finite")
    return eye, newest


def error_pct(ami_mv, lane_mv):
    if not lane_mv > 0:
        raise AmiEyeError(f"the lane eye is closed ({lane_mv:.1f} mV), so the object can't be held to it")
    return 100 * abs(ami_mv - lane_mv) / lane_mv


# ---- Command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="AMI object eye against the newest lane run.")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--ibis", type=Path, default=SHIPPED_IBIS)
    parser.add_argument("--params", type=Path, default=None,
                        help="parameter file whose pulse is the channel (default: the committed corner's)")
    args = parser.parse_args(argv)
    params = args.params or ROOT / "tests" / "cases" / f"model_{args.corner}.params"

    try:
        lane_mv, log = newest_lane_eye(args.corner)
        result = ami_eye(args.ibis, params, args.corner)
        error = error_pct(result["eye_mv"], lane_mv)
    except AmiEyeError as failure:
        print(f"ami-check: {failure}", file=sys.stderr)
        return 1

    print(f"ami-check: {result['message']}")
    print(f"ami-check: channel pulse from {params}, lane eye from {log}")
    print(f"ami_eye_mv = {result['eye_mv']:.6g}")
    print(f"ami_bits = {result['bits']}")
    print(f"ami_errors = {result['errors']}")
    for name in ("tap1", "tap2", "tap3", "level"):
        print(f"ami_{name}_mv = {result[name + '_mv']:.6g}")
    print(f"lane_eye_mv = {lane_mv:.6g}")
    print(f"ami_eye_err_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
