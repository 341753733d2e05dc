"""Generates the results tables of README.md and doc/datasheet.rst and the model's defaults from a run."""

import argparse
import csv
import glob
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "datasheet"))
import figures  # noqa: E402

README = "README.md"
DATASHEET = os.path.join("doc", "datasheet.rst")
MODEL = os.path.join("model", "channel_model.sv")
GENERATOR = "doc/results.py (make results)"

# comment syntax of the marker lines, by file type
MARKERS = {".md": ("<!-- ", " -->"), ".rst": (".. ", ""), ".sv": ("// ", "")}

VALUE_COLUMNS = ("row", "where", "value")
WHERE = re.compile(r"^(\w+)(?:,.*| sample \d+)?$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARAMETER = re.compile(r"^(\s*parameter real )(\w+)(\s*=\s*)([^,\s]+)(,?)\s*(//.*)?$")

# figures that no row holds, printed by a bench: label, unit, limit, bench, log, name
PRINTED_ROWS = [
    ("V_BG at the end of the run (chain)", "V", "1.1 to 1.3, else no figure", "chain", "run.log", "v_bg"),
    ("Largest AVDD - DET during the AVDD steps (supply_step)", "mV", "", "supply_step", "run.log",
     "det_lag_max_mv"),
]

# figures of the model bench beside its rows, each cell one or more printed names
MODEL_ROWS = [
    ("Counts of the 16 events, transistors and model", "", ["transistor_count", "model_count"]),
    ("Charge counted from, channel and model", "fC", ["counted_fc", "model_threshold_fc"]),
    ("Noise at the comparator input, .noise", "mV rms", ["noise_sigma_mv"]),
    ("Noise counts, Rice's formula on the static threshold", "1/s", ["noise_count_rate_hz"]),
]

PARAMETER_ROWS = [
    ("Cf", "fF", ["feedback_cap_ff"]),
    ("I_fb", "nA", ["return_current_na"]),
    ("UT of the tail", "mV", ["tail_voltage_mv"]),
    ("Return lost during the rise", "ns", ["rise_loss_ns"]),
    ("Follower gain", "", ["follower_gain"]),
    ("Shaper gain, time constant (ns), extra pole (ns)", "", ["shaper_gain", "shaper_tau_ns", "shaper_pole_ns"]),
    ("Threshold, hysteresis", "mV", ["threshold_mv", "hysteresis_mv"]),
    ("Comparator pole, rise delay", "ns", ["comparator_tau_ns", "rise_delay_ns"]),
    ("Floor under rest, depth and knee", "mV", ["stage_depth_mv", "stage_knee_mv"]),
    ("Fall delay d0 (ns) and k (ns times sqrt(mV/ns))", "", ["fall_delay_ns", "fall_slope_ns"]),
    ("Test charges, small and large", "fC", ["test_small_fc", "test_large_fc"]),
]

GOAL_LABELS = {"csa_step_spread_pct": "Spread of the CSA step for 2 fC, largest distance from tt (chain)"}
GOAL_UNITS = {"csa_step_spread_pct": "%"}


class ResultsError(Exception):
    pass


# Numbers

def number(value, digits=3):
    """A figure to so many significant digits, a whole number as it is."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:#.{digits}g}"
    return text if "e" in text else text.rstrip(".")


def span(values, digits=3):
    least, greatest = number(min(values), digits), number(max(values), digits)
    return least if least == greatest else f"{least} to {greatest}"


def limit(entry):
    """A row's or a goal's bounds as the tables give them."""
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        text = f"{low:g}" if low == high else f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = "none"
    return text + (", stretch" if entry.get("stretch") else "")


# Configurations

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"cannot read {path}: {error}")


def load_configuration(root, path):
    """Corners, rows, benches, goals and drawn cells of one signoff configuration and its include."""
    top = load_toml(os.path.join(root, path))
    parts = [load_toml(os.path.join(root, top["include"])), top] if "include" in top else [top]
    config = {"path": path, "name": top.get("name", os.path.splitext(os.path.basename(path))[0])}
    for key in ("corner", "spec", "bench", "goal", "cell"):
        config[key] = [entry for part in parts for entry in part.get(key, [])]
    library = {key: value for part in parts for key, value in part.get("library", {}).items()}
    config["corners"] = [corner["name"] for corner in config["corner"]]
    config["rows"] = {row["name"]: row for row in config["spec"]}
    config["no_corners"] = {bench["name"] for bench in config["bench"] if "no_corners" in bench}
    cells = library.get("cells", [])
    drawn = cells if "layout" in library else [cell["name"] for cell in config["cell"] if "layout" in cell]
    config["drawn"] = drawn
    config["schematic"] = [cell for cell in cells if cell not in drawn]
    abouts = [row.get("about", row["name"]) for row in config["spec"]]
    repeated = sorted({about for about in abouts if abouts.count(about) > 1})
    if repeated:
        raise ResultsError(f"{path}: two rows say '{repeated[0]}', so table.md cannot tell them apart")
    return config


def configurations(root):
    """Every configuration in signoff/ with its name, each included limits file aside, as `make signoff` runs them."""
    paths = sorted(glob.glob(os.path.join(root, "signoff", "*.toml")))
    found = [load_configuration(root, os.path.relpath(path, root)) for path in paths
             if not path.endswith(".limits.toml")]
    if not found:
        raise ResultsError(f"no configuration in {os.path.join(root, 'signoff')}")
    return found


def bench_of(row):
    return row["figure"].split(".")[0]


def row_corners(config, row):
    """Corners that a row holds: its own list, else the typical corner for mismatch, else all."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"][:1]
    return config["corners"]


# The run

def git_revision(root):
    """Short revision of a checkout. The documents that this script writes do not count as changes,
    so a second `make results` on the same run names the same revision."""
    written = [f":!{path}" for path in (README, DATASHEET, MODEL)]
    # reading a run leaves its checkout as it is, index included
    quiet = {**os.environ, "GIT_OPTIONAL_LOCKS": "0"}
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short=7", "HEAD"],
                              capture_output=True, text=True, check=True, env=quiet).stdout.strip()
        changed = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  *written], capture_output=True, text=True, check=True, env=quiet).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultsError(f"cannot read the git revision of {root}: {error}")
    return head + (" with uncommitted changes" if changed else "")


def read_values(path, corners):
    """Figures of values.csv as {row: {corner: [values]}}; mismatch samples count to their corner."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
            if missing:
                raise ResultsError(f"{path} has no column {', '.join(missing)}")
            rows = list(reader)
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}; make test leaves it")
    except csv.Error as error:
        raise ResultsError(f"cannot read {path}: {error}")
    values = {}
    for line_number, row in enumerate(rows, start=2):
        match = WHERE.match(row["where"] or "")
        if not match or match.group(1) not in corners:
            raise ResultsError(f"{path} line {line_number}: '{row['where']}' names no corner of the run")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ResultsError(f"{path} line {line_number}: '{row['value']}' is not a number")
        if not math.isfinite(value):
            raise ResultsError(f"{path} line {line_number}: {row['value']} is not finite")
        values.setdefault(row["row"], {}).setdefault(match.group(1), []).append(value)
    return values


def read_statuses(path):
    """Status of each row of table.md, by the row's words (its about)."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip().startswith("|")]
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}; make test leaves it")
    if len(lines) < 2:
        raise ResultsError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise ResultsError(f"{path} has no Row and Status columns")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ResultsError(f"{path}: '{line}' does not have {len(header)} columns")
        about, status = cells[header.index("Row")], cells[header.index("Status")]
        if about in statuses:
            raise ResultsError(f"{path} holds the row '{about}' twice")
        statuses[about] = status
    return statuses


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}; make test leaves it")
    except json.JSONDecodeError as error:
        raise ResultsError(f"cannot read {path}: {error}")
    if "verdict" not in report:
        raise ResultsError(f"{path} holds no verdict")
    return report


def verdict(status):
    """A check item's status in the words of the tables."""
    return {"pass": "met", "fail": "missed"}.get(status, status)


def short_status(status):
    """'met on the schematic (stretch)' as 'met': the limit column says stretch."""
    return status.replace("(stretch)", "").split(" on the ")[0].strip()


class Run:
    """What `make test` left under root/build/signoff, and the configurations that made it."""

    def __init__(self, root, revision=None):
        self.root = root
        self.revision = revision or git_revision(root)
        self.configurations = {config["name"]: config for config in configurations(root)}
        self.values, self.statuses, self.reports = {}, {}, {}
        # make test stops at the first configuration that fails, and the later ones hold nothing
        for name, config in self.configurations.items():
            folder = self.folder(name)
            if not os.path.isdir(folder):
                continue
            self.values[name] = read_values(os.path.join(folder, "spec", "values.csv"), config["corners"])
            self.statuses[name] = read_statuses(os.path.join(folder, "spec", "table.md"))
            self.reports[name] = read_report(os.path.join(folder, "report.json"))
        if not self.reports:
            raise ResultsError(f"{os.path.join(root, 'build', 'signoff')} holds no configuration's run; "
                               f"make test leaves it")

    def folder(self, name):
        return os.path.join(self.root, "build", "signoff", name)

    def printed(self, name, bench, corner, log, names):
        """Figures that a bench printed at a corner as {name: [values]}, None where it did not run there."""
        folder = os.path.join(self.folder(name), "spec", bench, corner)
        if not os.path.isdir(folder):
            return None
        path = os.path.join(folder, log)
        found = {}
        try:
            with open(path) as handle:
                for line in handle:
                    match = PRINTED.match(line)
                    if match:
                        found.setdefault(match.group(1), []).append(float(match.group(2)))
        except OSError as error:
            raise ResultsError(f"cannot read {path}: {error.strerror}")
        missing = [figure for figure in names if figure not in found]
        if missing:
            raise ResultsError(f"{path} prints no {', '.join(missing)}")
        return {figure: found[figure] for figure in names}

    def row_values(self, name, row_name):
        """{corner: [values]} of a row, and its short status; an error where the run should hold a figure
        and does not: a row of the run's configuration missing from table.md, or a met row missing at one
        of its corners in values.csv."""
        config = self.configurations.get(name)
        if name not in self.reports or row_name not in config["rows"]:
            return {}, ""
        row = config["rows"][row_name]
        about = row.get("about", row_name)
        status = self.statuses[name].get(about)
        if status is None:
            raise ResultsError(f"{name}: table.md of the run has no row '{about}' ({row_name})")
        values = self.values[name].get(row_name, {})
        if status.startswith(("met", "measured")):
            missing = [corner for corner in row_corners(config, row) if corner not in values]
            if missing:
                raise ResultsError(f"{name}: values.csv of the run holds no value of {row_name} at "
                                   f"{', '.join(missing)}, which table.md gives as {status}")
        return values, short_status(status)


# Tables

def shown(row, values):
    """A row's figure at one corner: the bound that a 3 sigma row holds, else every value as a span."""
    if row.get("statistic") == "3sigma" and ("min" in row) != ("max" in row):
        return number(max(values) if "max" in row else min(values))
    return span(values)


def columns(project):
    corners = project[0]["corners"]
    for config in project[1:]:
        if not set(config["corners"]) <= set(corners):
            raise ResultsError(f"{config['path']} has corners that {project[0]['path']} lacks")
    return corners


def label(config, row, first):
    where = bench_of(row) if first else f"{bench_of(row)}, {config['path']}"
    return f"{row.get('about', row['name'])} ({where})"


def corner_table(project, run):
    corners = columns(project)
    header = ["Figure (bench)", "Unit", "Limit", *corners, "Status"]
    rows = []
    for index, config in enumerate(project):
        for row in config["spec"]:
            if bench_of(row) in config["no_corners"]:
                continue
            values, status = run.row_values(config["name"], row["name"])
            held = row_corners(config, row)
            cells = [("not held" if corner not in held else shown(row, values[corner]) if corner in values else "")
                     for corner in corners]
            rows.append([label(config, row, index == 0), row.get("unit", ""), limit(row), *cells, status])
        if index == 0:
            for text, unit, bound, bench, log, figure in PRINTED_ROWS:
                cells = []
                for corner in corners:
                    found = run.printed(config["name"], bench, corner, log, [figure])
                    cells.append(span(found[figure]) if found else "")
                rows.append([text, unit, bound, *cells, "printed" if any(cells) else ""])
    return header, rows


def single_table(project, run):
    """Rows that no analog corner bears on, the goals, and the run's DRC and LVS."""
    header = ["Figure (bench)", "Unit", "Limit", "Result", "Status"]
    rows = []
    for index, config in enumerate(project):
        for row in config["spec"]:
            if bench_of(row) not in config["no_corners"]:
                continue
            values, status = run.row_values(config["name"], row["name"])
            result = span([value for found in values.values() for value in found]) if values else ""
            rows.append([label(config, row, index == 0), row.get("unit", ""), limit(row), result, status])
        checks = run.reports.get(config["name"], {}).get("checks", {})
        run_goals = {goal["figure"] for goal in run.configurations.get(config["name"], {}).get("goal", [])}
        for goal in config["goal"]:
            figure = goal["figure"]
            found = checks.get("goals", {}).get("figures", {}).get(figure)
            status = next((item["status"] for item in checks.get("goals", {}).get("items", [])
                           if item["name"] == figure), "")
            if found is None and figure in run_goals:
                raise ResultsError(f"{config['name']}: report.json of the run holds no goal {figure}")
            rows.append([GOAL_LABELS.get(figure, figure), GOAL_UNITS.get(figure, ""), limit(goal),
                         number(found["value"]) if found else "", verdict(status)])
        for check in ("drc", "lvs"):
            for item in checks.get(check, {}).get("items", []):
                rows.append([f"{check.upper()} of the drawn {item['name']} ({config['path']})", "", "",
                             item["text"], verdict(item["status"])])
    return header, rows


def fault_table(run):
    header = ["Planted fault", "Configuration", "Caught by", "Status"]
    rows = []
    for name, config in run.configurations.items():
        for item in run.reports.get(name, {}).get("checks", {}).get("faults", {}).get("items", []):
            caught = re.match(r"caught by (\S+):", item["text"])
            rows.append([item["name"], config["path"], caught.group(1) if caught else item["text"],
                         {"pass": "caught", "fail": "not caught"}.get(item["status"], item["status"])])
    return header, rows


def printed_table(project, run, entries, digits, first="Figure"):
    """One column a corner of the model bench's printed figures; a cell joins several names."""
    corners = columns(project)
    name = project[0]["name"]
    header = [first, "Unit", *corners]
    rows = []
    for text, unit, names in entries:
        cells = []
        for corner in corners:
            found = run.printed(name, "model", corner, "command.log", names)
            cells.append(", ".join(span(found[figure], digits) for figure in names) if found else "")
        rows.append([text, unit, *cells])
    return header, rows


def pass_table(project, run):
    """Self-test passes against the background rate that the sequencer bench drew."""
    folder = os.path.join(run.folder(project[0]["name"]), "spec", "sequencer_sim", "tt")
    labels = ["Background rate drawn (kevents/s)", "Passes", "Sequences", "Measured pass probability",
              "exp(-r x window) at the drawn rate"]
    if not os.path.isdir(folder):
        return labels[:1], [[text] for text in labels[1:]]
    try:
        table = figures.read_pass_probability(os.path.join(folder, "pass_probability.csv"))
    except figures.DataError as error:
        raise ResultsError(str(error))
    header = [labels[0], *(number(entry["rate_kevents"]) for entry in table)]
    keys = ["passed", "sequences", "pass_probability", "expected_probability"]
    return header, [[text, *(number(entry[key]) for entry in table)] for text, key in zip(labels[1:], keys)]


# Writers

def markdown(header, rows):
    lines = [header, ["---"] * len(header), *rows]
    for line in lines:
        if any("|" in cell for cell in line):
            raise ResultsError(f"a cell holds '|': {line}")
    return "\n".join("|" + "|".join(f" {cell} " if cell else " " for cell in line) + "|" for line in lines)


def restructured(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header, *rows]:
        for index, cell in enumerate(line):
            lines.append(("   * -" if index == 0 else "     -") + (f" {cell}" if cell else ""))
    return "\n".join(lines)


def literal(text, kind):
    return f"``{text}``" if kind == ".rst" else f"`{text}`"


def source(run, kind):
    return f"{literal('make test', kind)} on revision {run.revision}"


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def paragraph(text):
    """Text wrapped at 100 columns, never inside a literal."""
    kept = re.sub(r"`+[^`]+`+", lambda match: match.group(0).replace(" ", "\0"), text)
    lines = textwrap.wrap(kept, width=100, break_on_hyphens=False, break_long_words=False)
    return "\n".join(lines).replace("\0", " ")


def view(run, name=None):
    """Which blocks a configuration of the run simulates extracted and which as schematics."""
    config = run.configurations[name] if name else next(iter(run.configurations.values()))
    text = f"{words(config['drawn'])} extracted" if config["drawn"] else "no block extracted"
    return text + (f", {words(config['schematic'])} schematic" if config["schematic"] else "")


def caption(project, run, kind):
    """Which run, its verdicts and its views, and what an empty cell means."""
    verdicts = " and ".join(f"SIGNOFF {run.reports[name]['verdict']} on {config['path']} ({view(run, name)})"
                            if name in run.reports else f"nothing on {config['path']}, which it did not reach"
                            for name, config in run.configurations.items())
    return paragraph(
        f"Written by doc/results.py ({literal('make results', kind)}) from {source(run, kind)}, whose "
        f"{literal('signoff run', kind)} gave {verdicts}. Rows with mismatch use fixed seeds, and a 3 sigma "
        f"row gives the bound it holds. An empty cell is a figure that this run does not hold, and "
        f"\"not held\" a corner at which the specification does not hold the row.")


def results_block(project, run, kind):
    tables = [("Results at the sign-off corners", corner_table(project, run)),
              ("Results without an analog corner", single_table(project, run))]
    if kind == ".md":
        tables.append(("Planted faults", fault_table(run)))
    parts = [caption(project, run, kind)]
    for title, (header, rows) in tables:
        parts.append(markdown(header, rows) if kind == ".md"
                     else restructured(f"{title}, {source(run, kind)}", header, rows))
    return "\n\n".join(parts)


def model_block(project, run, kind):
    header, rows = printed_table(project, run, MODEL_ROWS, 3)
    text = f"The model bench's own figures from {source(run, kind)} ({view(run)})."
    if kind == ".md":
        return f"{paragraph(text)}\n\n{markdown(header, rows)}"
    return restructured(f"The model bench's own figures, {source(run, kind)}", header, rows)


def parameter_block(project, run, kind):
    header, rows = printed_table(project, run, PARAMETER_ROWS, 4, "Parameter")
    text = f"The model's parameters from the model bench of {source(run, kind)} ({view(run)})."
    return f"{paragraph(text)}\n\n{markdown(header, rows)}"


def pass_block(project, run, kind):
    header, rows = pass_table(project, run)
    if kind == ".md":
        text = (f"Self-test passes from the sequencer bench of {source(run, kind)}, the channel model "
                f"in Icarus at the defaults of that revision.")
        return f"{paragraph(text)}\n\n{markdown(header, rows)}"
    return restructured(f"Self-test passes, sequencer bench of {source(run, kind)}", header, rows)


def replace_block(text, path, name, content):
    """Put content between the two marker lines of a generated block."""
    opening, closing = MARKERS[os.path.splitext(path)[1]]
    begin = f"{opening}generated by {GENERATOR}: {name}{closing}"
    end = f"{opening}end of {name}{closing}"
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    ends = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ResultsError(f"{path} needs the line '{begin}' once, then '{end}' once")
    middle = content.split("\n")
    if path.endswith(".md") or path.endswith(".rst"):
        middle = ["", *middle, ""]
    return "\n".join(lines[:starts[0] + 1] + middle + lines[ends[0]:])


def defaults(text, path, run, project):
    """The model's parameter defaults from the model bench at tt, in place, keeping each comment."""
    opening, _ = MARKERS[".sv"]
    begin = f"{opening}generated by {GENERATOR}: defaults"
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    ends = [index for index, line in enumerate(lines) if line.strip() == f"{opening}end of defaults"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ResultsError(f"{path} needs the line '{begin}' once, then '{opening}end of defaults' once")
    body = lines[starts[0] + 1:ends[0]]
    while body and body[0].strip().startswith("//"):
        body = body[1:]
    parsed = [PARAMETER.match(line) for line in body]
    if not body or not all(parsed):
        raise ResultsError(f"{path}: the defaults block holds a line that is not a real parameter")
    names = [match.group(2) for match in parsed]
    found = run.printed(project[0]["name"], "model", "tt", "command.log", names)
    if found is None:
        raise ResultsError("the run holds no model bench at tt, so the model's defaults cannot come from it")
    written = []
    for match in parsed:
        value = f"{found[match.group(2)][-1]:.6g}"
        written.append((match, value if re.search(r"[.e]", value) else value + ".0"))
    width = max(len(value) for _, value in written) + 2
    indent = lines[starts[0]][:len(lines[starts[0]]) - len(lines[starts[0]].lstrip())]
    note = [f"{indent}// {line}" for line in textwrap.wrap(
        f"tt values of the model bench in {source(run, '.sv')} ({view(run)})", width=96 - len(indent))]
    body = [(f"{match.group(1)}{match.group(2):<17} = " + f"{value}{match.group(5)}".ljust(width)
             + (match.group(6) or "")).rstrip() for match, value in written]
    return "\n".join(lines[:starts[0] + 1] + note + body + lines[ends[0]:])


def generate(project_root, run):
    """New text of each document, by its path under project_root."""
    project = configurations(project_root)
    texts = {}
    for path in (README, DATASHEET, MODEL):
        try:
            with open(os.path.join(project_root, path)) as handle:
                texts[path] = handle.read()
        except OSError as error:
            raise ResultsError(f"cannot read {path}: {error.strerror}")
    blocks = {
        README: [("results", results_block), ("model", model_block), ("model parameters", parameter_block),
                 ("self-test passes", pass_block)],
        DATASHEET: [("results", results_block), ("model", model_block), ("self-test passes", pass_block)],
    }
    for path, entries in blocks.items():
        kind = os.path.splitext(path)[1]
        for name, block in entries:
            texts[path] = replace_block(texts[path], path, name, block(project, run, kind))
    texts[MODEL] = defaults(texts[MODEL], MODEL, run, project)
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT, help="checkout where make test ran (this one by default)")
    args = parser.parse_args(argv)
    try:
        texts = generate(ROOT, Run(os.path.abspath(args.run)))
    except ResultsError as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        with open(os.path.join(ROOT, path), "w") as handle:
            handle.write(text)
        print(f"results.py: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
