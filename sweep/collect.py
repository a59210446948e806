# ----------------------------------------------------------------------------
# collect.py  Results file of one sweep run
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
# one value, a range, or a range of samples with its sigma
SUMMARY_VALUE = r"\w+=[^\s,(]+(\(sigma [^)]*\))?"
SUMMARY_FIGURES = re.compile(rf"{SUMMARY_VALUE}(, {SUMMARY_VALUE})*( and \d+ more)?")
LOGS = ("command.log", "run.log")


class CollectError(RuntimeError):
    pass


# ---- Reading -----------------------------------------------------------------

def figures(text):
    """Every 'name = number' line, the last value kept where a name repeats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_folders(top):
    """Run folders under a signoff --out folder, each with the log its bench wrote."""
    top = Path(top)
    if not top.is_dir():
        raise CollectError(f"run folder {top} is missing")
    folders = []
    for log in sorted(top.rglob("*.log")):
        if log.name in LOGS and log.parent not in folders:
            folders.append(log.parent)
    if not folders:
        raise CollectError(f"no bench log under {top}")
    return folders


def extracted_cells(folder):
    """Cells that the run's netlist took from extraction, from its header comments."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        return None
    cells = []
    with open(path, errors="replace") as netlist:
        for line in netlist:
            if not line.startswith("*"):
                break
            match = re.match(r"\*\s+(\w+), extracted", line)
            if match:
                cells.append(match.group(1))
    return cells


def run_status(text, bench):
    """'ok' or the failure signoff printed for every run of the bench.

    signoff prints one summary line a run, '<bench> <point>: ' then the figures
    as name=value, or the reason the run failed.
    """
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if not lines:
        raise CollectError(f"signoff printed no summary for bench {bench}")
    failures = []
    for line in lines:
        summary = line.split(": ", 1)[1].strip()
        if not SUMMARY_FIGURES.fullmatch(summary):
            failures.append(summary)
    return "ok" if not failures else "failed: " + " | ".join(failures)


def commit_of(root=ROOT):
    """HEAD, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise CollectError("git can't name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


# ---- Phase peak --------------------------------------------------------------

def phase_peak(early, trained, late):
    """Peak of the parabola through three eyes at -1, 0 and +1 steps, in steps.

    Returns None when the eyes do not bend down, which puts no peak between
    the outer points.
    """
    curvature = early - 2 * trained + late
    if curvature >= 0:
        return None
    return (early - late) / (2 * curvature)


# ---- Writing -----------------------------------------------------------------

def results_text(header, runs):
    lines = ["# Written by sweep/collect.py from the logs of one sweep run"]
    width = max(len(key) for key in header)
    lines += [f"{key:<{width}} = {value}" for key, value in header.items()]
    for folder, values in runs:
        lines += ["", f"[{folder}]"]
        lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def collect(log, top, bench, header):
    """Header and figures of every run; the status says whether signoff saw a failure."""
    header = dict(header)
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    if not text:
        raise CollectError(f"signoff log {log} is missing or empty")
    status = run_status(text, bench)
    netlists = [line.strip() for line in text.splitlines() if line.startswith("Not a sign-off.")]
    runs = []
    folders = run_folders(top)
    extracted = [extracted_cells(folder) for folder in folders]
    extracted = [cells for cells in extracted if cells is not None]
    if extracted:
        header["extracted"] = ", ".join(extracted[0]) or "none"
    for folder in folders:
        log_text = "".join((folder / name).read_text(errors="replace")
                           for name in LOGS if (folder / name).is_file())
        runs.append((folder.relative_to(top), figures(log_text)))
    if not any(values for _, values in runs):
        status = status if status != "ok" else "failed: no figure printed"
    header["status"] = status
    if netlists:
        header["netlists"] = netlists[-1]
    return header, runs


def add_phase_peak(header, runs, figure="eye_mv"):
    """R9 figure: where the lane eye peaks against the trained phase, in sixteenths of a UI."""
    for _, values in runs:
        names = [f"{figure}_phase_m1", f"{figure}_phase_0", f"{figure}_phase_p1"]
        if all(name in values for name in names):
            peak = phase_peak(*(values[name] for name in names))
            header["peak_sixteenths"] = "none between -1 and +1" if peak is None else f"{peak:.3f}"
            header["peak_within_one_sixteenth"] = "yes" if peak is not None and abs(peak) <= 1 else "no"
            return header
    header["peak_within_one_sixteenth"] = "not measured"
    return header


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results file of one sweep run.")
    parser.add_argument("--log", required=True, help="what signoff printed")
    parser.add_argument("--runs", required=True, help="the run's --out folder")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--command", required=True, help="the command as run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--source", required=True, help="model, schematic or extracted, as run")
    parser.add_argument("--bits", default="", help="bits sent, for lane runs")
    parser.add_argument("--phase-peak", action="store_true", help="add the R9 phase peak")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        header = {"command": args.command, "commit": commit_of(), "corner": args.corner,
                  "source": args.source}
        if args.bits:
            header["bits"] = args.bits
        header, runs = collect(args.log, args.runs, args.bench, header)
        if args.phase_peak:
            header = add_phase_peak(header, runs)
    except (CollectError, OSError) as error:
        print(f"collect: {error}", file=sys.stderr)
        Path(args.out).write_text(f"# Written by sweep/collect.py\nstatus = failed: {error}\n")
        return 1
    Path(args.out).write_text(results_text(header, runs))
    print(f"{args.out}: {header['status']}")
    return 0 if header["status"] == "ok" else 1


if __name__ == "__main__":
    sys.exit(main())
