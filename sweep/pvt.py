# ----------------------------------------------------------------------------
# pvt.py  Lane over process, supply and temperature: table and eye plot
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.71, 1.8, 1.89)
TEMPERATURES = (-40.0, 27.0, 105.0)

# signoff names a run folder CORNER_temp_T_vdd_V for --at temp and vdd
POINT = re.compile(r"^(?P<corner>[a-z_]+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")
SECTION = re.compile(r"^\[(?P<name>[^\]]+)\]$")
VALUE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>.*)$")


class PvtError(ValueError):
    pass


# ---- Reading -----------------------------------------------------------------

def read_results(text):
    """Header and {(corner, vdd, temp): figures} of a sweep/collect.py results file."""
    header, points, current = {}, {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        section = SECTION.match(stripped)
        if section:
            point = POINT.match(Path(section.group("name")).name)
            if not point:
                raise PvtError(f"line {number}: run folder {section.group('name')!r} names no PVT point")
            current = (point.group("corner"), float(point.group("vdd")), float(point.group("temp")))
            if current in points:
                raise PvtError(f"line {number}: point {current} appears twice")
            points[current] = {}
            continue
        value = VALUE.match(stripped)
        if not value:
            raise PvtError(f"line {number} not understood: {stripped!r}")
        if current is None:
            header[value.group("name")] = value.group("value").strip()
            continue
        try:
            points[current][value.group("name")] = float(value.group("value"))
        except ValueError:
            raise PvtError(f"line {number}: {value.group('name')} is not a number") from None
    if "status" not in header:
        raise PvtError("the results file has no status line")
    if not points:
        raise PvtError("the results file holds no run")
    return header, points


def grid_points():
    return [(corner, vdd, temp) for corner in PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES]


def worst_eye(points):
    """(point, eye) of the smallest eye among the points that printed one, or None."""
    measured = [(figures["eye_mv"], point) for point, figures in points.items() if "eye_mv" in figures]
    if not measured:
        return None
    eye, point = min(measured)
    return point, eye


# ---- Writing -----------------------------------------------------------------

def _cell(figures, name, digits):
    if name not in figures:
        return "none"
    return f"{figures[name]:.{digits}f}"


def table_text(points):
    """The grid as an RST simple table, every grid point listed, missing ones as 'not run'."""
    rows = []
    for point in grid_points():
        corner, vdd, temp = point
        figures = points.get(point)
        if figures is None:
            rows.append((corner, f"{vdd:.2f}", f"{temp:.0f}", "not run", "", "", ""))
            continue
        if "errors" in figures and "bits" in figures:
            count = f"{figures['errors']:.0f} of {figures['bits']:.0f}"
        else:
            count = "stopped"
        rows.append((corner, f"{vdd:.2f}", f"{temp:.0f}", count,
                     _cell(figures, "eye_mv", 1), _cell(figures, "pj_per_bit", 1),
                     _cell(figures, "bounce_mvpp", 1)))
    titles = ("Process", "vdd (V)", "Temp (C)", "Word errors", "Eye (mV)", "Energy (pJ)", "Bounce (mVpp)")
    widths = [max(len(title), *(len(row[i]) for row in rows)) for i, title in enumerate(titles)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{title:<{width}}" for title, width in zip(titles, widths)), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def plot(points, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(PROCESSES), figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, PROCESSES):
        for vdd in SUPPLIES:
            temps = [temp for temp in TEMPERATURES if "eye_mv" in points.get((corner, vdd, temp), {})]
            eyes = [points[(corner, vdd, temp)]["eye_mv"] for temp in temps]
            axis.plot(temps, eyes, marker="o", label=f"{vdd:.2f} V")
            failed = [(temp, points[(corner, vdd, temp)]["eye_mv"]) for temp in temps
                      if points[(corner, vdd, temp)].get("errors", 1) != 0]
            if failed:
                axis.scatter(*zip(*failed), marker="x", s=80, color="red", zorder=3)
        axis.set_title(corner)
        axis.set_xlabel("Temperature (C)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Summing-node eye (mV)")
    axes[-1].legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and eye plot of the PVT lane sweep.")
    parser.add_argument("results", help="results file written by sweep/collect.py")
    parser.add_argument("--table", required=True, help="RST table to write")
    parser.add_argument("--png", help="eye plot to write")
    args = parser.parse_args(argv)
    try:
        header, points = read_results(Path(args.results).read_text())
    except (PvtError, OSError) as error:
        print(f"pvt: {error}", file=sys.stderr)
        return 1
    comments = [f".. Generated by sweep/pvt.py from {args.results}. Do not edit."]
    comments += [f".. {key}: {header[key]}" for key in ("command", "commit", "source", "bits", "status")
                 if key in header]
    Path(args.table).write_text("\n".join(comments) + "\n\n" + table_text(points))
    if args.png:
        plot(points, args.png, f"Lane eye over PVT, {header.get('source', 'source not given')}")
    missing = [point for point in grid_points() if point not in points]
    worst = worst_eye(points)
    print(f"points run: {len(points)} of {len(grid_points())}, status {header['status']}")
    if worst:
        print(f"smallest eye: {worst[1]:.1f} mV at {worst[0]}")
    errored = [point for point, figures in points.items() if figures.get("errors", 1) != 0]
    print(f"points with word errors or no count: {len(errored)}")
    return 1 if missing or errored or header["status"] != "ok" else 0


if __name__ == "__main__":
    sys.exit(main())
