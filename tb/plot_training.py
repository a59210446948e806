# ----------------------------------------------------------------------------
# plot_training.py  Training trace of the logic bench as a figure
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

LEVEL_STATE = 4
ADAPT_STATE = 5
FIELDS = ("index", "state", "tap1", "tap2", "tap3", "lvl")


class TraceError(ValueError):
    pass


def read_trace(path):
    """Rows of a trace written by etalon_tb +case=train +trace=FILE."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TraceError(f"trace {path} can't be read: {error}") from None

    header = ""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            header = header or line.lstrip("# ").strip()
            continue
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(FIELDS):
            raise TraceError(f"{path}:{number}: expected {len(FIELDS)} numbers, got {len(words)}")
        try:
            values = [int(word) for word in words]
        except ValueError:
            raise TraceError(f"{path}:{number}: not an integer in '{line.strip()}'") from None
        row = dict(zip(FIELDS, values))
        if row["state"] not in (LEVEL_STATE, ADAPT_STATE):
            raise TraceError(f"{path}:{number}: state {row['state']} is neither level start nor adaptation")
        rows.append(row)

    if not rows:
        raise TraceError(f"trace {path} holds no updates")
    if not any(row["state"] == ADAPT_STATE for row in rows):
        raise TraceError(f"trace {path} never reaches adaptation")
    return header, rows


def plot(header, rows, output, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # log scale from update 1, so the first steps and the dither both show
    index = [row["index"] + 1 for row in rows]
    start = next(row["index"] + 1 for row in rows if row["state"] == ADAPT_STATE)

    figure, axis = plt.subplots(figsize=(8, 4.5))
    for name, style in (("tap1", "-"), ("tap2", "--"), ("tap3", "-."), ("lvl", ":")):
        axis.step(index, [row[name] for row in rows], style, where="post", linewidth=0.9, label=name)
    axis.set_xscale("log")
    axis.axvline(start, color="grey", linewidth=0.8)
    axis.text(start, axis.get_ylim()[1], " adaptation", va="top", fontsize=8, color="grey")
    axis.set_xlabel("update, counted from level start")
    axis.set_ylabel("code (signed)")
    axis.set_title("Sign-sign LMS from level start to the final mean")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="center right")
    figure.text(0.01, 0.01, f"{command}; {header}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=110, metadata={"Software": "tb/plot_training.py", "Source": command})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the codes of a training trace against updates.")
    parser.add_argument("trace")
    parser.add_argument("output")
    parser.add_argument("--command", default="make logic-trace")
    arguments = parser.parse_args(argv)
    try:
        header, rows = read_trace(arguments.trace)
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    plot(header, rows, arguments.output, arguments.command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
