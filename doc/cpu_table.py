# ----------------------------------------------------------------------------
# cpu_table.py  Core time of each bench from a signoff run's folders
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

# run folders are CORNER, CORNER_sample_N or a no_corners bench's own folder
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")


class TableError(RuntimeError):
    pass


def span(files, what):
    """Seconds from the first of the files written to the last one changed."""
    times = [path.stat().st_mtime for path in files if path.is_file()]
    if len(times) < 2:
        raise TableError(f"{what} holds {len(times)} file(s), so its time is unknown")
    return max(times) - min(times)


def run_seconds(folder):
    """Time from the first file written in a run folder to the last one changed.

    Each run is one thread at a time (ngspice, the logic bench, the flow on one
    core), so with no more jobs than cores this is its CPU time.
    """
    return span(Path(folder).rglob("*"), f"run folder {folder}")


def bench_runs(spec):
    """{bench: [(run name, seconds)]} for every bench folder under spec/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TableError(f"{spec} is not a signoff run's spec folder")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in sorted(bench.iterdir()) if path.is_dir()]
        if not runs:
            raise TableError(f"bench folder {bench} holds no run")
        benches[bench.name] = [(run.name, run_seconds(run)) for run in runs]
    if not benches:
        raise TableError(f"{spec} holds no bench")
    return benches


def fault_runs(faults):
    """{fault NAME: [(NAME, seconds)]} for every fault folder, from the files
    signoff writes in the folder itself: its patch log first, its run log last.
    The clean-copy runs of fault commands come under "fault clean copy"."""
    faults = Path(faults)
    if not faults.is_dir():
        return {}
    runs = {}
    # a fault with its own command runs it on a clean copy first, logged beside the fault folders
    clean = [(log.stem, log.stat().st_mtime - Path(f"{log}.cmd").stat().st_mtime)
             for log in sorted(faults.glob("clean-*.log")) if Path(f"{log}.cmd").is_file()]
    if clean:
        runs["fault clean copy"] = clean
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        runs[f"fault {fault.name}"] = [(fault.name, span(fault.iterdir(), f"fault folder {fault}"))]
    return runs


def summary(benches):
    """(bench, runs, total seconds, longest run name, its seconds), longest total first."""
    rows = []
    for bench, runs in benches.items():
        longest = max(runs, key=lambda run: run[1])
        rows.append((bench, len(runs), sum(seconds for _, seconds in runs), longest[0], longest[1]))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def wall_bound(benches, cores):
    """Wall seconds within which `cores` jobs finish the runs, at most.

    A scheduler that starts a run whenever a job is free ends within W/m plus
    (1 - 1/m) of the longest run (Graham's bound). The faults start after every
    row, so the rows and the faults are bounded one after the other, and a
    fault command's clean-copy run counts as one chain with the longest fault.
    """
    if cores < 1:
        raise TableError(f"{cores} cores")
    bound = 0.0
    for is_fault in (False, True):
        seconds = [time for bench, runs in benches.items() if bench.startswith("fault ") == is_fault
                   for _, time in runs]
        if not seconds:
            continue
        longest = max(seconds)
        if is_fault and "fault clean copy" in benches:
            # a fault command runs on its clean copy first, so the two form a chain
            clean = sum(time for _, time in benches["fault clean copy"])
            others = [time for bench, runs in benches.items()
                      if bench.startswith("fault ") and bench != "fault clean copy" for _, time in runs]
            longest = max(longest, clean + max(others, default=0.0))
        bound += sum(seconds) / cores + (1 - 1 / cores) * longest
    return bound


def corners_of(runs):
    names = []
    for name, _ in runs:
        match = SAMPLE.match(name)
        label = f"{match.group('corner')} samples" if match else name
        if label not in names:
            names.append(label)
    return ", ".join(names)


def markdown(sections):
    """Table of (heading, benches) sections with their total in CPU minutes."""
    lines = ["| Configuration | Bench | Runs | Corners | CPU min | Longest run (min) |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for heading, benches in sections:
        for bench, count, seconds, longest, longest_seconds in summary(benches):
            total += seconds
            lines.append(f"| {heading} | {bench} | {count} | {corners_of(benches[bench])} | "
                         f"{seconds / 60:.1f} | {longest_seconds / 60:.1f} ({longest}) |")
    lines.append(f"| all | | | | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes by bench from signoff run folders.")
    parser.add_argument("runs", nargs="+", metavar="LABEL=FOLDER",
                        help="a label and a signoff out folder, such as etalon=build/signoff/etalon")
    parser.add_argument("--cores", type=int, action="append", default=[],
                        help="also bound each configuration's wall time on this many cores")
    args = parser.parse_args(argv)
    sections = []
    try:
        for item in args.runs:
            label, sep, folder = item.partition("=")
            if not sep or not label or not folder:
                raise TableError(f"'{item}' is not LABEL=FOLDER")
            benches = bench_runs(Path(folder) / "spec")
            benches.update(fault_runs(Path(folder) / "faults"))
            sections.append((label, benches))
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(markdown(sections))
    for cores in args.cores:
        try:
            bounds = [(label, wall_bound(benches, cores)) for label, benches in sections]
        except TableError as error:
            print(f"cpu_table: {error}", file=sys.stderr)
            return 1
        parts = ", ".join(f"{label} {seconds / 60:.1f}" for label, seconds in bounds)
        print(f"\nOn {cores} cores at most {sum(seconds for _, seconds in bounds) / 60:.1f} min ({parts})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
