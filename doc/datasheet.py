#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  Figure tables of the datasheet from signoff runs
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import area  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "etalon.toml", ROOT / "signoff" / "eqlatch_pair.toml"]
PENDING = ROOT / "signoff" / "pending"
HEADER = ["row", "where", "value", "unit", "netlist"]
COUNT_UNITS = {"bits", "codes", "steps", "checks", "cases", "violations", "cells"}

BIT_RATE = 3e9
WIDTH = 100

NOT_RUN = "not yet run"
MISSING = "missing"

# ---- Sources -----------------------------------------------------------------

# Every bench that instantiates eqlatch_pair runs on its extracted netlist, and
# signoff's netlist column says schematic for a command bench whatever its cells.
PAIR = "extracted pair"
SCHEMATIC = "schematic"
MODEL = "model"

BENCH_SOURCE = {
    "lane":      PAIR,
    "power":     PAIR,
    "model":     MODEL,
    "pair":      PAIR,
    "settle_real": PAIR,
    "tap1":      PAIR,
    "offset":    PAIR,
    "readpoint": PAIR,
    "eqlatch":   PAIR,
    "regen":     PAIR,
    "cmllatch":  PAIR,
    "clkbuf":    PAIR,
    "offbranch": SCHEMATIC,
    "capture":   SCHEMATIC,
    "startup":   SCHEMATIC,
    "ctle":      SCHEMATIC,
    "term":      SCHEMATIC,
    "channel":   "bench channel",
    "logic":     "RTL",
    "flow":      "routed logic",
    "ibis":      "IBIS file, schematic",
}

ROW_SOURCE = {
    "model_eye":   "model, extracted pair",
    "ami_eye":     "AMI model, extracted pair",
    "tap1_insitu": PAIR,
    "tap2_insitu": PAIR,
    "tap3_insitu": PAIR,
    "model_eye_hot":    "model, extracted pair",
    "tap1_insitu_hot":  PAIR,
    "tap2_insitu_hot":  PAIR,
    "tap3_insitu_hot":  PAIR,
}

# ---- Row groups --------------------------------------------------------------

LABELS = {
    "lane_errors_tt":      "bit errors at the 16-bit word, tt row",
    "lane_bits_tt":        "bits compared, tt row",
    "lane_errors":         "bit errors at the 16-bit word",
    "lane_bits":           "bits compared",
    "lane_errors_hot":     "bit errors at the 16-bit word, hot corners",
    "lane_bits_hot":       "bits compared, hot corners",
    "bounce_hot":          "bounce of the weaker rail, hot corners",
    "lane_error_compared_hot": "e bits compared, hot corners",
    "model_eye_hot":       "model eye against the lane's, hot corners",
    "model_eye_mv_hot":    "model eye after training, hot corners",
    "tap1_insitu_hot":     "tap 1 in the slice against the block, hot corners",
    "tap2_insitu_hot":     "tap 2 in the slice against the block, hot corners",
    "tap3_insitu_hot":     "tap 3 in the slice against the block, hot corners",
    "read_instant_hot":    "static input lost at the read instant, hot corners",
    "eye_sum":             "summing-node eye at the read instant",
    "bounce":              "bounce of the weaker rail",
    "energy":              "energy per bit, every block",
    "lane_error_path":     "e against the sign of X's tracked value",
    "lane_error_compared": "e bits compared",
    "model_eye":           "model eye against the lane's",
    "model_eye_mv":        "model eye after training",
    "heye_1e12":           "horizontal eye at 1e-12, estimate",
    "ber_19db":            "log10 BER, 19 dB channel, estimate",
    "tap1_insitu":         "tap 1 in the slice against the block",
    "tap2_insitu":         "tap 2 in the slice against the block",
    "tap3_insitu":         "tap 3 in the slice against the block",
    "ctle_peaking":        "CTLE peaking at 1.5 GHz over DC",
    "tap1_max":            "tap-1 weight at code 31",
    "tap1_zero":           "tap-1 weight at code 0",
    "tap1_codes":          "tap-1 codes measured",
    "tap1_monotonic":      "tap-1 steps that do not rise",
    "offset_residual":     "worst residual offset after trim",
    "return_loss":         "worst return loss to 1.5 GHz",
    "channel_loss":        "bench channel loss at 1.5 GHz",
    "read_instant":        "static input lost at the read instant",
    "pair_tap1_settled":   "tap 1 settled, pair row",
    "ibis_rterm":          "IBIS termination against transistors",
    "ibis_ccomp":          "IBIS C_comp against pad capacitance",
    "ami_eye":             "AMI eye against the lane's",
    "logic_failures":      "failed checks",
    "logic_cases":         "cases run",
    "logic_unknowns":      "unknown outputs after reset",
    "flow_setup":          "worst setup slack, slow and fast",
    "flow_hold":           "worst hold slack, slow and fast",
    "flow_violations":     "routing DRC violations",
    "flow_derate":         "derate applied",
}

GROUPS = [
    ("lane", "the transistor lane", [
        "lane_errors_tt", "lane_bits_tt", "lane_errors", "lane_bits", "lane_errors_hot",
        "lane_bits_hot", "eye_sum", "bounce", "bounce_hot", "lane_error_path", "lane_error_compared",
        "lane_error_compared_hot"]),
    ("model", "the model and its agreement with the transistors", [
        "model_eye", "model_eye_hot", "model_eye_mv", "model_eye_mv_hot", "heye_1e12", "ber_19db",
        "tap1_insitu", "tap2_insitu", "tap3_insitu", "tap1_insitu_hot", "tap2_insitu_hot",
        "tap3_insitu_hot"]),
    ("blocks", "the block benches", [
        "ctle_peaking", "tap1_max", "tap1_zero", "tap1_codes", "tap1_monotonic", "offset_residual",
        "return_loss", "channel_loss", "read_instant", "read_instant_hot",
        "pair_tap1_settled"]),
    ("views", "the IBIS and IBIS-AMI views", ["ibis_rterm", "ibis_ccomp", "ami_eye"]),
    ("logic", "the logic bench and its flow", [
        "logic_failures", "logic_cases", "logic_unknowns", "flow_setup", "flow_hold",
        "flow_violations", "flow_derate"]),
    ("energy", "energy", ["energy"]),
]

# lane bench figures printed beside its rows: (figure, label, unit)
LANE_DETAIL = [
    ("sim_bits",       "bits simulated",                 "bits"),
    ("eye_mv",         "summing-node eye",               "mV"),
    ("isi1_mv",        "ISI left after the DFE, tap 1",  "mV"),
    ("isi2_mv",        "ISI left after the DFE, tap 2",  "mV"),
    ("isi3_mv",        "ISI left after the DFE, tap 3",  "mV"),
    ("code_tap1",      "trained tap1 code",              "codes"),
    ("code_tap2",      "trained tap2 code",              "codes"),
    ("code_tap3",      "trained tap3 code",              "codes"),
    ("code_trim_e",    "trained trim_e code",            "codes"),
    ("code_trim_o",    "trained trim_o code",            "codes"),
    ("code_trim_x",    "trained trim_x code",            "codes"),
    ("code_lvl",       "trained lvl code",               "codes"),
    ("phase_ps",       "trained clock phase",            "ps"),
    ("cpu_s_per_bit",  "CPU time a simulated bit",       "s"),
]

BLOCK_ORDER = ["rx_term", "ctle", "eqlatch", "cmllatch", "rclock", "clkbuf", "cml2cmos", "clkdiv",
               "deser8", "bias", "decap"]

# the power bench counts the pair as two EQ_Latches, and the area table keeps it whole
DRAWN_CELL = "eqlatch_pair"

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class DatasheetError(RuntimeError):
    pass


# ---- Configurations ----------------------------------------------------------

def load_config(path):
    """Corners and rows of one configuration with its included files."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    corners, specs, included_settings = [], [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / include)
        corners += included["corners"]
        specs += included["specs"]
        included_settings += included["corner_settings"]
    settings = [dict(corner) for corner in data.get("corner", [])]
    corners += [corner["name"] for corner in settings]
    specs += data.get("spec", [])
    return {"name": data.get("name", path.stem), "corners": corners, "specs": specs,
            "corner_settings": settings + included_settings}


def rows_of(configs):
    """Every row by name, with its configuration's corners where it gives none."""
    rows, corners = {}, []
    for config in configs:
        for corner in config["corners"]:
            if corner not in corners:
                corners.append(corner)
        for spec in config["specs"]:
            if spec["name"] in rows:
                raise DatasheetError(f"row {spec['name']} is defined twice")
            row = dict(spec)
            row["config"] = config["name"]
            # mismatch samples are drawn at tt alone
            default = ["tt"] if spec.get("samples") else config["corners"]
            row.setdefault("corners", default)
            rows[spec["name"]] = row
    return rows, corners


def source_of(row):
    if row["name"] in ROW_SOURCE:
        return ROW_SOURCE[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench not in BENCH_SOURCE:
        raise DatasheetError(f"row {row['name']}: bench {bench} has no source in the generator")
    return BENCH_SOURCE[bench]


# ---- Pending list ------------------------------------------------------------

def read_pending(path):
    """Groups of the pending list, each a heading and its (key, reason) pairs."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    groups, heading = [], None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("# ---"):
            continue
        if stripped.startswith("#"):
            heading = stripped.lstrip("#").strip()
            # the banner names the file and heads no rows
            if heading.startswith("pending "):
                heading = None
            continue
        key, _, reason = stripped.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"pending row {key} has no reason")
        if heading is None:
            raise DatasheetError(f"pending row {key} stands under no heading")
        if not groups or groups[-1][0] != heading:
            groups.append((heading, []))
        groups[-1][1].append((key, reason.strip()))
    if not groups:
        raise DatasheetError(f"{path} lists nothing")
    return groups


def pending_keys(groups):
    return {key for _, items in groups for key, _ in items}


# ---- Runs --------------------------------------------------------------------

def parse_where(where):
    """Corner and sample of a values.csv place, such as 'tt sample 17'."""
    fields = where.split()
    if len(fields) == 1:
        return fields[0], None
    if len(fields) == 3 and fields[1] == "sample" and fields[2].isdigit():
        return fields[0], int(fields[2])
    raise DatasheetError(f"cannot read place '{where}'")


def read_values(path, rows):
    """Entries of one values.csv as (row, corner, sample, value)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    records = list(csv.reader(text.splitlines()))
    if not records or [field.strip() for field in records[0]] != HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(HEADER)}")
    entries = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, not {len(HEADER)}")
        name, where, value, unit, _ = (field.strip() for field in record)
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: row {name} is in no configuration")
        if unit != rows[name]["unit"]:
            raise DatasheetError(f"{path}:{number}: {name} in {unit}, not {rows[name]['unit']}")
        try:
            number_value = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: value '{value}' is not a number") from error
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value '{value}' is not finite")
        corner, sample = parse_where(where)
        entries.append((name, corner, sample, number_value))
    return entries


def read_printed(folder):
    """Figures that command benches printed, by bench.figure and corner."""
    figures = {}
    spec = Path(folder) / "spec"
    for log in sorted(spec.glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        if "_sample_" in corner:
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(f"{bench}.{match.group(1)}", {})[corner] = value
    return figures


def read_report(folder):
    """Figures of a signoff run's report, such as a drawn cell's area."""
    path = Path(folder) / "report.json"
    if not path.exists():
        return {}
    try:
        report = json.loads(path.read_text())
        return {name: float(value) for name, value in report["figures"].items()
                if not name.startswith("spec.")}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


class Runs:
    """Values of every run given, each labelled A, B and so on."""

    def __init__(self, rows):
        self.rows = rows
        self.names = []
        self.inputs = []
        self.values = {}
        self.figures = {}

    def add(self, name, paths):
        """One run under the next label, from one or more of its values.csv files."""
        label = chr(ord("A") + len(self.names))
        self.names.append((label, name))
        for values_path in paths:
            values_path = Path(values_path)
            self.inputs.append((label, values_path))
            for row, corner, sample, value in read_values(values_path, self.rows):
                key = (row, corner, sample)
                if key in self.values:
                    raise DatasheetError(f"{row} at {corner} is given twice")
                self.values[key] = (value, label)
            folder = values_path.parent.parent
            for figure, corners in read_printed(folder).items():
                for corner, value in corners.items():
                    self.add_figure(figure, corner, value, label)
            for figure, value in read_report(folder).items():
                self.add_figure(figure, None, value, label)

    def add_figure(self, figure, corner, value, label):
        place = self.figures.setdefault(figure, {})
        if corner in place:
            raise DatasheetError(f"{figure} at {corner or 'its run'} is given twice")
        place[corner] = (value, label)

    def has_row(self, name):
        return any(key[0] == name for key in self.values)

    def at(self, name, corner):
        """Samples of a row at a corner, each (value, sample, label)."""
        return [(value, sample, label) for (row, place, sample), (value, label)
                in self.values.items() if row == name and place == corner]

    def figure(self, name, corner=None):
        return self.figures.get(name, {}).get(corner)


# ---- Formatting --------------------------------------------------------------

def format_value(value, unit=""):
    if unit in COUNT_UNITS and float(value).is_integer():
        return str(int(value))
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{format_value(low)} to {format_value(high)}"
    elif low is not None:
        text = f"{format_value(low)} or more"
    elif high == 0:
        text = "0"
    elif high is not None:
        text = f"{format_value(high)} or less"
    else:
        text = ""
    if row.get("stretch"):
        text += ", stretch"
    return text


def worst(samples, row):
    """Sample nearest the row's limit: the largest under a max, else the smallest."""
    if row.get("max") is not None and row.get("min") is None:
        return max(samples, key=lambda item: item[0])
    return min(samples, key=lambda item: item[0])


def simple_table(header, body):
    """reStructuredText simple table with columns aligned to their widest cell."""
    for line in body:
        if not line[0]:
            raise DatasheetError("a table row has an empty first cell")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, text(header), rule] + [text(line) for line in body] + [rule]


def corner_cell(runs, row, corner):
    samples = runs.at(row["name"], corner)
    required = corner in row["corners"]
    if not samples:
        if not required:
            return ""
        return MISSING if runs.has_row(row["name"]) else NOT_RUN
    if samples[0][1] is None:
        return format_value(samples[0][0], row["unit"])
    value, sample, _ = worst(samples, row)
    text = f"{format_value(value, row['unit'])}, sample {sample} of {len(samples)}"
    expected = row.get("samples")
    if expected and len(samples) < expected:
        text += f", {expected - len(samples)} missing"
    return text


def labels_of(runs, name):
    labels = sorted({label for _, label in (runs.values[key] for key in runs.values
                                             if key[0] == name)})
    return ", ".join(labels)


def row_table(runs, rows, corners, names, pending):
    header = ["Row", "Figure", "Unit"] + corners + ["Limit", "Source", "Run", "Open"]
    body = []
    for name in names:
        row = rows[name]
        cells = [corner_cell(runs, row, corner) for corner in corners]
        key = f"{row['config']}:spec:{name}"
        label = LABELS.get(name, row.get("about", name))
        body.append([name, label, row["unit"]] + cells
                    + [limit_text(row), source_of(row), labels_of(runs, name),
                       "yes" if key in pending else ""])
    return simple_table(header, body)


# ---- Sections ----------------------------------------------------------------

def section(name, lines):
    """Lines between the markers that the datasheet's include directives name."""
    wrapped = []
    for line in lines:
        if line.startswith("=") or len(line) <= WIDTH or "  " in line:
            wrapped.append(line)
        else:
            wrapped += textwrap.wrap(line, WIDTH)
    return [f".. begin {name}.", ""] + wrapped + ["", f".. end {name}.", ""]


def runs_section(runs):
    body = [[label, name] for label, name in runs.names]
    lines = ["The figures below come from the runs listed in the table, each named by its label."]
    return section("runs", lines + [""] + simple_table(["Run", "Command, commit and date"], body))


def group_sections(runs, rows, corners, pending):
    sections, grouped = [], set()
    for key, title, names in GROUPS:
        present = [name for name in names if name in rows]
        grouped.update(present)
        lines = [f"The table gives the rows of {title} at each corner."]
        sections += section(f"rows {key}",
                            lines + [""] + row_table(runs, rows, corners, present, pending))
    others = [name for name in rows if name not in grouped]
    if others:
        lines = ["The table gives the remaining rows at each corner."]
        lines += [""] + row_table(runs, rows, corners, others, pending)
    else:
        lines = ["Every row of the configurations is listed in the tables above."]
    sections += section("rows other", lines)
    return sections


def figure_cell(runs, figure, corner, unit=""):
    found = runs.figure(figure, corner)
    return (format_value(found[0], unit), found[1]) if found else (NOT_RUN, "")


def lane_section(runs, corners):
    body, labels = [], set()
    for figure, label, unit in LANE_DETAIL:
        cells = []
        for corner in corners:
            text, run = figure_cell(runs, f"lane.{figure}", corner, unit)
            cells.append(text)
            labels.update([run] if run else [])
        body.append([figure, label, unit] + cells)
    origin = f"run {', '.join(sorted(labels))}" if labels else "no run"
    lines = [f"The table gives the lane bench's printed figures from {origin}, with the extracted "
             "pair and every other block on its schematic."]
    return section("lane detail", lines + [""] + simple_table(
        ["Figure", "Meaning", "Unit"] + corners, body))


def power_section(runs, corner_vdd):
    blocks = []
    for figure in runs.figures:
        match = re.fullmatch(r"power\.i_(\w+)_ma", figure)
        if match and match.group(1) != "total":
            blocks.append(match.group(1))
    order = BLOCK_ORDER + sorted(block for block in blocks if block not in BLOCK_ORDER)
    absent = MISSING if blocks else NOT_RUN

    body, labels = [], set()
    for block in order:
        current = runs.figure(f"power.i_{block}_ma", "tt")
        count = runs.figure(f"power.n_{block}", "tt")
        if current:
            labels.add(current[1])
        body.append([block, format_value(count[0], "cells") if count else "",
                     format_value(current[0]) if current else absent])
    total = runs.figure("power.i_total_ma", "tt")
    body.append(["total", "", format_value(total[0]) if total else absent])
    origin = f"run {', '.join(sorted(labels))}" if labels else "the power bench, which has not been run"
    lines = [f"The table gives each block's supply current at tt from {origin}, with the extracted "
             "pair and every other block on its schematic."]
    lines += [""] + simple_table(["Block", "Instances", "mA at tt"], body)

    if total:
        power_mw = total[0] * corner_vdd
        energy_pj = power_mw * 1e-3 / BIT_RATE * 1e12
        values = [["supply current", format_value(total[0]), "mA"],
                  ["power", format_value(power_mw), "mW"],
                  ["energy per bit", format_value(energy_pj), "pJ"]]
    else:
        values = [[name, NOT_RUN, unit] for name, unit in
                  (("supply current", "mA"), ("power", "mW"), ("energy per bit", "pJ"))]
    lines += ["", f"The table gives the slice's power at tt from the same run, as the total current "
              f"times {format_value(corner_vdd)} V, and that power over {BIT_RATE / 1e9:g} Gb/s."]
    lines += [""] + simple_table(["Figure", "Value", "Unit"], values)
    return section("power", lines)


def area_section(runs, blocks):
    body, analog = [], 0.0
    drawn = runs.figure(f"{DRAWN_CELL}.area_um2")
    for cell, block in blocks.items():
        device = block["count"] * block["device_um2"]
        if cell == DRAWN_CELL:
            if drawn:
                cell_area = drawn[0]
                source = f"extracted layout, run {drawn[1]}"
            else:
                cell_area = None
                source = "extracted layout"
        else:
            cell_area = device * area.LAYOUT_FACTOR
            source = "device area, schematic"
        if cell_area is not None:
            analog += cell_area
        ratio = format_value(cell_area / device) if cell_area else ""
        body.append([cell, str(block["count"]), format_value(device),
                     format_value(cell_area) if cell_area is not None else NOT_RUN,
                     ratio, source])
    body.append(["slice", "", "", format_value(analog) if drawn else NOT_RUN, "", "sum of the above"])
    cells = runs.figure("flow.cells", "tt")
    logic = runs.figure("flow.area_um2", "tt")
    body.append(["logic", format_value(cells[0], "cells") + " cells" if cells else NOT_RUN, "",
                 format_value(logic[0]) if logic else NOT_RUN, "",
                 f"routed logic, run {logic[1]}" if logic else "routed logic"])
    lines = ["The table gives the device area and the area of each block of the slice, with the "
             "source of the area. The ratio column gives the area over the device area."]
    return section("area", lines + [""] + simple_table(
        ["Block", "Instances", "Device um2", "Area um2", "Ratio", "Source"], body))


def summary(reason):
    """Reason up to its first semicolon outside parentheses."""
    depth = 0
    for index, character in enumerate(reason):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == ";" and depth == 0:
            return reason[:index].rstrip(".")
    return reason.rstrip(".")


def pending_section(groups):
    lines = []
    for heading, items in groups:
        lines += [f"The table lists {heading[0].lower()}{heading[1:]}.", ""]
        lines += simple_table(["Key", "Reason, first clause"],
                              [[key, summary(reason)] for key, reason in items])
        lines.append("")
    return section("pending", lines[:-1])


# ---- Writing -----------------------------------------------------------------

def shown_path(path):
    """Path from its build folder on, so no machine's own folders are named."""
    parts = Path(path).parts
    if "build" in parts:
        return "/".join(parts[parts.index("build"):])
    return Path(path).name


def generate(run, values, extra=(), configs=None, pending_path=PENDING, blocks=None, command=""):
    """Text of the included file from one main run and any further (values.csv, name) runs."""
    loaded = [load_config(path) for path in configs or CONFIGS]
    rows, corners = rows_of(loaded)
    groups = read_pending(pending_path)
    pending = pending_keys(groups)

    if not values:
        raise DatasheetError("no values.csv given")
    runs = Runs(rows)
    runs.add(run, values)
    for path, name in extra:
        runs.add(name, [path])

    for name, row in rows.items():
        source_of(row)
        key = f"{row['config']}:spec:{name}"
        if not runs.has_row(name) and key not in pending:
            raise DatasheetError(f"row {name} has no value in any run and is not pending")

    inputs = ", ".join(f"{shown_path(path)} (run {label})" for label, path in runs.inputs)
    lines = [
        ".. Generated by doc/datasheet.py from signoff's values.csv files. Do not edit.",
        f".. Command: {command or 'doc/datasheet.py'}",
        f".. Inputs: {inputs}",
        "",
    ]
    lines += runs_section(runs)
    lines += group_sections(runs, rows, corners, pending)
    lines += lane_section(runs, corners)
    lines += power_section(runs, nominal_vdd(loaded))
    lines += area_section(runs, blocks if blocks is not None else
                          area.block_areas(area.project_subcircuits()))
    lines += pending_section(groups)
    return "\n".join(lines).rstrip() + "\n"


def nominal_vdd(configs):
    for config in configs:
        for corner in config["corner_settings"]:
            if corner["name"] == "tt" and "vdd" in corner:
                return float(corner["vdd"])
    raise DatasheetError("no configuration gives the supply of corner tt")


# ---- Command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="figure tables of the datasheet")
    parser.add_argument("values", nargs="+", help="values.csv files of one run")
    parser.add_argument("--run", required=True, help="command, commit and date of that run")
    parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("VALUES", "RUN"),
                        help="values.csv of a further run, and its name")
    parser.add_argument("--out", required=True, help="included file to write")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    words = ["doc/datasheet.py", "--run", args.run, "--out", args.out]
    for path, name in args.also:
        words += ["--also", shown_path(path), name]
    command = shlex.join(words + [shown_path(path) for path in args.values])
    try:
        text = generate(args.run, args.values, args.also, command=command)
    except (DatasheetError, area.AreaError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
