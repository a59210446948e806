# ----------------------------------------------------------------------------
# bathtub.py  Bathtub curves of the model as a figure
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lane import deck, model_bench  # noqa: E402
from lane import codes as code_file  # noqa: E402
from lane.model_bench import BenchError  # noqa: E402

TOOL = ROOT / "build" / "model" / "bathtub"
HEADER_KEYS = ("ui_ps", "noise_mv", "jitter_ui", "target", "heye_ui", "log10_best")
LOG10_FLOOR = -40.0


class CurveError(ValueError):
    pass


# ---- Reading -----------------------------------------------------------------

def read_curve(path):
    """Header figures and (offset UI, log10 rate) points of a build/model/bathtub file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"curve {path} can't be read: {error}") from None

    header, points = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", stripped)
        try:
            if match:
                header[match.group(1)] = float(match.group(2))
                continue
            words = stripped.split()
            if len(words) != 2:
                raise ValueError
            offset, level = float(words[0]), float(words[1])
        except ValueError:
            raise CurveError(f"{path}:{number}: not understood: '{stripped}'") from None
        if not (math.isfinite(offset) and LOG10_FLOOR <= level <= 0):
            raise CurveError(f"{path}:{number}: log10 rate {level} lies outside {LOG10_FLOOR:g} to 0")
        points.append((offset, level))

    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise CurveError(f"curve {path} lacks {', '.join(missing)}")
    if len(points) < 3:
        raise CurveError(f"curve {path} holds {len(points)} points")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise CurveError(f"curve {path} is not in time order")
    return header, points


# ---- Curve of a model run ---------------------------------------------------

def port_word(value, width, signed):
    """Code as the slice's port word, which carries a signed code's sign on top."""
    word = 0
    for level in code_file.bits(int(value), width, signed):
        word = (word << 1) | level
    return word


def tool_arguments(training, params, out):
    """Command line of the curve tool at the trained codes and phase.

    The training prints tap2, tap3 and the trims as signed integers, and the
    model takes the port words.
    """
    codes = ",".join(str(port_word(training[f"code_{name}"], width, signed))
                     for name, width, signed in deck.CODE_PORTS)
    return [str(TOOL), "--params", str(params), "--codes", codes,
            "--phase-ps", f"{training['phase_ps']:.3f}", "--out", str(out)]


def curve_of_run(folder, corner, out):
    """Curve at the codes and phase that the model bench trained in folder."""
    folder = Path(folder)
    try:
        training = model_bench.parse_training((folder / "train.txt").read_text())
    except (OSError, BenchError) as error:
        raise CurveError(f"training of {folder} can't be read: {error}") from None
    params = folder / f"model_{corner}.params"
    try:
        arguments = tool_arguments(training, params, out)
    except code_file.CodeError as error:
        raise CurveError(f"trained code of {folder} does not fit its port: {error}") from None
    run = subprocess.run(arguments, capture_output=True, text=True)
    if run.returncode != 0:
        raise CurveError(f"{TOOL.name} stopped on {params} (exit {run.returncode}): {run.stderr.strip()}")
    header, points = read_curve(out)
    if abs(header["heye_ui"] - training["heye_ui"]) > 1e-3:
        raise CurveError(f"{out}: heye_ui {header['heye_ui']:.4f} differs from the training's "
                         f"{training['heye_ui']:.4f}")
    return header, points


# ---- Eye at the target rate --------------------------------------------------

def opening(points, target):
    """Width in UI around the lowest point where log10 rate stays at or below
    log10(target), edges interpolated; 0 when the lowest point is above it."""
    limit = math.log10(target)
    best = min(range(len(points)), key=lambda index: points[index][1])
    if points[best][1] > limit:
        return 0.0

    def edge(step):
        index = best
        while 0 <= index + step < len(points) and points[index + step][1] <= limit:
            index += step
        if not 0 <= index + step < len(points):
            return points[index][0]
        (inside_x, inside_y), (outside_x, outside_y) = points[index], points[index + step]
        return inside_x + (limit - inside_y) / (outside_y - inside_y) * (outside_x - inside_x)

    return edge(1) - edge(-1)


# ---- Figure ------------------------------------------------------------------

def plot(curves, output, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for label, (header, points) in curves.items():
        axes.plot([x for x, _ in points], [y for _, y in points], linewidth=1.2,
                  label=f"{label}, {header['heye_ui']:.3f} UI")
    target = next(iter(curves.values()))[0]["target"]
    axes.axhline(math.log10(target), color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(0.0, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(-1.0, 1.0)
    axes.set_ylim(-20, 0)
    axes.set_xlabel("sampling instant from the trained phase (UI)")
    axes.set_ylabel("log10 error rate")
    header = next(iter(curves.values()))[0]
    axes.set_title(f"Model bathtub, {header['noise_mv']:g} mV rms noise, "
                   f"{header['jitter_ui']:g} UI rms jitter", fontsize=9)
    axes.legend(loc="lower center", fontsize=8, title=f"eye at {target:g}", title_fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, command, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw model bathtub curves into one PNG.")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a model bench run")
    parser.add_argument("--curves", required=True, help="folder for the curve files")
    parser.add_argument("--out", required=True, help="PNG")
    parser.add_argument("--command", required=True, help="the run named under the figure")
    args = parser.parse_args(argv)

    curves = {}
    failed = False
    for item in args.runs:
        corner, separator, folder = item.partition("=")
        path = Path(args.curves) / f"bathtub-{corner}.txt"
        try:
            if not separator or not corner or not folder:
                raise CurveError(f"'{item}' is not CORNER=FOLDER")
            header, points = curve_of_run(folder, corner, path)
            width = opening(points, header["target"])
            if abs(width - header["heye_ui"]) > 0.01:
                raise CurveError(f"{path}: the points open {width:.4f} UI against heye_ui "
                                 f"{header['heye_ui']:.4f}")
            curves[corner] = (header, points)
            print(f"{corner}: heye_ui = {header['heye_ui']:.4f}, log10_best = {header['log10_best']:.3f}, "
                  f"noise_mv = {header['noise_mv']:g}, jitter_ui = {header['jitter_ui']:g}, curve {path}")
        except (CurveError, OSError) as error:
            print(f"bathtub: {corner}: {error}", file=sys.stderr)
            failed = True

    # a figure with a corner missing would pass for the full set
    if failed or not curves:
        return 1
    plot(curves, args.out, args.command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
