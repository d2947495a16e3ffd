"""Datasheet results tables"""
import argparse
import csv
import fnmatch
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/clamon.toml"
PENDING = "signoff/pending"
DOCUMENT = "doc/datasheet.md"
NAME = "clamon"

BLOCKS = ("spec-rows", "own-rows", "pending")

# Kind of run behind each bench, and the netlist column that signoff writes for it
RUNS = {
    "vco": ("transistor schematic", "schematic"),
    "drift": ("transistor schematic", "schematic"),
    "interp": ("transistor schematic", "schematic"),
    "interp_mismatch": ("transistor schematic, mismatch seeds", "schematic"),
    "divider": ("transistor schematic", "schematic"),
    "pump": ("transistor schematic", "schematic"),
    "pump_mismatch": ("transistor schematic, mismatch copies", "schematic"),
    "bias": ("transistor schematic", "schematic"),
    "model": ("sampled model", "schematic"),
    "jitter": ("estimate", "schematic"),
    "settle": ("settling run", "schematic"),
    "loop": ("transistor schematic", "schematic"),
    "logic": ("RTL in Icarus", "configured"),
    "flow": ("stock flow", "configured"),
}

# Words that the datasheet adds to a row's description, where the description leaves a node unnamed
NOTES = {
    "monitor_accuracy": "; the reference edge is the one at the detector and monitor input (the buffered "
                        "reference, one reference-buffer delay after `ref_in`)",
}

UNITS = {"deg": "°", "us": "µs", "%": "%"}
KEYS = {"fout_ghz": "{} GHz", "temp": "{} °C", "vdd": "{} V"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    own: bool
    corners: list
    points: list
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    out_of_reach: bool = False
    fixed: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def meets(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def wheres(self, corner):
        return [" ".join([corner] + [f"{key}={value}" for key, value in point]) for point in self.points]


def minus(text):
    return text.replace("-", "−")


def number(value):
    """Four significant digits, never an exponent."""
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return minus(f"{value:.{decimals}f}")


def shown(value, row):
    """Round a figure, adding digits until the shown value is on the same side of the limit."""
    text = number(value)
    decimals = len(text.split(".")[1]) if "." in text else 0
    while row.meets(float(text.replace("−", "-"))) != row.meets(value) and decimals < 12:
        decimals += 1
        text = minus(f"{value:.{decimals}f}")
    return text


def unit_text(unit):
    unit = UNITS.get(unit, unit)
    if not unit:
        return ""
    return unit if unit in ("°", "%") else " " + unit


def limit_text(row):
    unit = unit_text(row.unit)
    low, high = (None if bound is None else minus(f"{bound:g}") for bound in (row.minimum, row.maximum))
    if low is not None and high is not None:
        return f"{low} to {high}{unit}"
    if low is not None:
        return f"≥ {low}{unit}"
    return f"≤ {high}{unit}"


def point_text(key, value):
    return minus(KEYS.get(key, f"{key} = {{}}").format(value))


def read_rows(config, root):
    """Rows of a configuration and of the files that it includes, in order."""
    root = Path(root)
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"no configuration {config}")
    with open(config, "rb") as handle:
        top = tomllib.load(handle)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes

    # Read the locked part first, the specification's rows
    documents = []
    for include in includes:
        path = root / include
        if not path.is_file():
            raise DatasheetError(f"no included file {path}")
        with open(path, "rb") as handle:
            documents.append((tomllib.load(handle), False))
    documents.append((top, True))

    corners = [corner["name"] for document, _ in documents for corner in document.get("corner", [])]
    if not corners:
        raise DatasheetError("no corners in the configuration")

    rows = []
    for document, own in documents:
        for spec in document.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"row {spec.get('name')} has no limit")
            at = {key: values if isinstance(values, list) else [values]
                  for key, values in spec.get("at", {}).items()}
            lists = [[(key, value) for value in values] for key, values in at.items()]
            fixed = [point_text(key, values[0]) for key, values in at.items() if len(values) == 1]
            rows.append(Row(
                name=spec["name"], figure=spec["figure"], own=own,
                corners=spec.get("corners", corners), points=list(itertools.product(*lists)),
                minimum=spec.get("min"), maximum=spec.get("max"), unit=spec.get("unit", ""),
                about=spec.get("about", ""), stretch=spec.get("stretch", False),
                out_of_reach=bool(spec.get("out_of_reach")), fixed=fixed))
    names = [row.name for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise DatasheetError(f"row {name} is written twice")
    return corners, rows


def read_values(path, rows):
    """Figures of a whole run as {(row, where): value}, refusing anything unexpected."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    known = {row.name: row for row in rows}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            name, where, text = record["row"], record["where"], record["value"]
            if name not in known:
                raise DatasheetError(f"{path}:{line}: unknown row {name}")
            row = known[name]
            if where not in [w for corner in row.corners for w in row.wheres(corner)]:
                raise DatasheetError(f"{path}:{line}: row {name} has no point '{where}'")
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line}: value '{text}' of {name} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value of {name} is not finite")
            if (name, where) in values:
                raise DatasheetError(f"{path}:{line}: {name} at '{where}' is given twice")
            if "unit" in record and (record["unit"] or "") != row.unit:
                raise DatasheetError(f"{path}:{line}: unit '{record['unit']}' of {name}, expected '{row.unit}'")
            bench = RUNS.get(row.bench)
            if bench is None:
                raise DatasheetError(f"row {name} comes from bench {row.bench}, which has no run kind")
            if "netlist" in record and record["netlist"] != bench[1]:
                raise DatasheetError(f"{path}:{line}: netlist '{record['netlist']}' of {name}, "
                                     f"expected '{bench[1]}'")
            values[(name, where)] = value
    return values


def read_pending(path):
    """Pending keys and reasons, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    entries = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"pending line '{line}' has no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(row, pending):
    for key, reason in pending:
        if fnmatch.fnmatchcase(f"{NAME}:spec:{row.name}", key):
            return reason
    return None


def escape(text):
    return text.replace("|", "\\|")


def row_line(row, corners, values, pending):
    """One table line, and the row's status."""
    reason = pending_reason(row, pending)
    cells = []
    missing = []
    missed = False
    for corner in corners:
        if corner not in row.corners:
            cells.append("")
            continue
        figures = []
        for where in row.wheres(corner):
            value = values.get((row.name, where))
            if value is None:
                missing.append(where)
                continue
            missed |= not row.meets(value)
            figures.append(shown(value, row))
        if len(figures) < len(row.points):
            cells.append(escape(reason) if reason else "")
        else:
            cells.append(" / ".join(figures))

    # Decide the status, failing where the run and the pending list disagree
    if missing and reason is None:
        raise DatasheetError(f"row {row.name} has no figure at {', '.join(missing)} and is not pending")
    if row.stretch:
        status = "stretch, missed" if missed else "stretch, met"
        if missing:
            status = "stretch, not measured"
    elif row.out_of_reach:
        status = "out of reach"
    elif missing:
        status = "not measured, pending"
    elif missed:
        if reason is None:
            raise DatasheetError(f"row {row.name} misses its limit and is not pending")
        status = "missed, pending"
    else:
        if reason is not None:
            raise DatasheetError(f"row {row.name} is met everywhere but still listed as pending")
        status = "met"

    label = f"`{row.name}`"
    varying = [" / ".join(point_text(key, value) for key, value in point if point_text(key, value) not in row.fixed)
               for point in row.points]
    notes = []
    if len(row.points) > 1:
        notes.append(" / ".join(varying))
    notes.extend(row.fixed)
    if notes:
        label += " (" + ", ".join(notes) + ")"
    run = f"{row.bench}, {RUNS[row.bench][0]}"
    line = f"| {label} | {escape(row.about + NOTES.get(row.name, ''))} | {limit_text(row)} | " + " | ".join(cells) + f" | {run} | {status} |"
    return line, status


def results_table(rows, corners, values, pending):
    header = "| Row | Measured | Limit | " + " | ".join(corners) + " | Run | Status |"
    rule = "|" + "---|" * (len(corners) + 5)
    lines = [header, rule]
    statuses = {}
    for row in rows:
        line, statuses[row.name] = row_line(row, corners, values, pending)
        lines.append(line)
    return lines, statuses


def pending_table(pending):
    lines = ["| Item | Status |", "|---|---|"]
    for key, reason in pending:
        prefix = f"{NAME}:spec:"
        item = f"row `{key[len(prefix):]}`" if key.startswith(prefix) else f"`{key}`"
        lines.append(f"| {item} | {escape(reason)} |")
    return lines


def replace_block(text, block, lines):
    begin = f"<!-- datasheet:{block} begin -->"
    end = f"<!-- datasheet:{block} end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the document needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    middle, tail = rest.split(end)
    if "\n" not in middle:
        raise DatasheetError(f"markers of {block} are not on lines of their own")
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def build(values_path, source, config=CONFIG, pending_path=PENDING, document=DOCUMENT, root="."):
    """Rewrite the generated blocks of the document, and return the rows' statuses."""
    corners, rows = read_rows(config, root)
    print(f"datasheet: {len(rows)} rows at {', '.join(corners)} from {config}", flush=True)
    values = read_values(values_path, rows)
    print(f"datasheet: {len(values)} figures from {values_path}", flush=True)
    pending = read_pending(pending_path)

    intro = f"Figures from {source}."
    spec_lines, statuses = results_table([row for row in rows if not row.own], corners, values, pending)
    own_lines, own_statuses = results_table([row for row in rows if row.own], corners, values, pending)
    statuses.update(own_statuses)

    path = Path(document)
    if not path.is_file():
        raise DatasheetError(f"no document {path}")
    text = path.read_text()
    text = replace_block(text, "spec-rows", [intro, ""] + spec_lines)
    text = replace_block(text, "own-rows", [intro, ""] + own_lines)
    text = replace_block(text, "pending", pending_table(pending))
    path.write_text(text)

    for status in sorted(set(statuses.values())):
        names = [name for name, value in statuses.items() if value == status]
        print(f"datasheet: {status}: {len(names)} ({', '.join(names)})", flush=True)
    print(f"datasheet: wrote {path}", flush=True)
    return statuses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clamon.datasheet")
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("--source", required=True, help="the run, as the document names it")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    if not re.search(r"\S", arguments.source):
        parser.error("--source is empty")
    try:
        build(arguments.values, arguments.source, arguments.config, arguments.pending,
              arguments.document, arguments.root)
    except (DatasheetError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
