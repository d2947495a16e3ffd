"""Sign-off cost as ratios to bench vco at tt"""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from clamon.datasheet import DatasheetError, read_rows, read_values

CONFIG = "signoff/clamon.toml"
REFERENCE = ("vco", "tt")
RISE = 0.10
FIGURE = "sim_cpu_min"
TOTALS = ("spec part", "faults part", "whole run")
CORNERS = ("tt", "ss", "ff")

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
AT_PAIR = re.compile(r"_([A-Za-z][A-Za-z0-9_]*?)_(-?[0-9][^_]*)")


class CostError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """CPU-minutes of one bench at one point. fault is empty for the specification's own runs."""
    bench: str
    where: str
    cpu_min: float
    fault: str = ""

    @property
    def item(self):
        if self.fault:
            return f"fault {self.fault} ({self.bench} {self.where})"
        return f"{self.bench} {self.where}"


@dataclass
class Cost:
    """CPU-minutes of every run of one whole sign-off, with its totals and the benches summed."""
    source: str
    runs: list
    totals: dict
    sums: dict
    wall_s: dict = field(default_factory=dict)

    @property
    def reference(self):
        for run in self.runs:
            if not run.fault and (run.bench, run.where) == REFERENCE:
                return run.cpu_min
        raise CostError(f"{self.source}: no bench vco at tt, so no ratio can be formed")

    def items(self):
        """Every item with its CPU-minutes, in printing order."""
        listed = [(run.item, run.cpu_min) for run in self.runs if not run.fault]
        listed += [(f"{bench} all points", value) for bench, value in self.sums.items()]
        listed += [(run.item, run.cpu_min) for run in self.runs if run.fault]
        listed += [(name, self.totals[name]) for name in TOTALS]
        return listed

    def ratios(self):
        reference = self.reference
        return {item: value / reference for item, value in self.items()}


def settings(where):
    """A point's corner and its settings as written: 'tt fout_ghz=2.5' gives tt and [(fout_ghz, 2.5)]."""
    words = where.split()
    if not words:
        raise CostError("an empty point")
    pairs = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise CostError(f"point '{where}' has a setting '{word}' that is not KEY=VALUE")
        pairs.append((key, value))
    return words[0], pairs


def canonical(where):
    """A point as its corner and its sorted settings, with numbers compared as numbers."""
    corner, pairs = settings(where)
    normal = []
    for key, value in pairs:
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        normal.append((key, value))
    return (corner, tuple(sorted(normal)))


def folder_point(name):
    """The point of a run folder: tt_fout_ghz_2.5_temp_-40 is 'tt fout_ghz=2.5 temp=-40'."""
    corner, _, rest = name.partition("_")
    if not corner:
        raise CostError(f"run folder {name} names no corner")
    pairs = []
    while rest:
        match = AT_PAIR.match("_" + rest)
        if match is None:
            raise CostError(f"run folder {name}: cannot read the settings '{rest}'")
        pairs.append(f"{match.group(1)}={match.group(2)}")
        rest = ("_" + rest)[match.end():].lstrip("_")
    return " ".join([corner] + pairs)


def read_figure(log):
    """The CPU-minutes that one bench run printed in its log."""
    if not log.is_file():
        raise CostError(f"no log {log}")
    found = None
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if not line.startswith(FIGURE):
            continue
        match = FIGURE_LINE.match(line.strip())
        if match is None or match.group(1) != FIGURE:
            raise CostError(f"{log}:{number}: garbled line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CostError(f"{log}:{number}: {FIGURE} '{match.group(2)}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CostError(f"{log}:{number}: {FIGURE} {match.group(2)} is not a positive CPU time")
        if found is not None:
            raise CostError(f"{log}:{number}: {FIGURE} is printed twice")
        found = value
    if found is None:
        raise CostError(f"{log}: the bench printed no {FIGURE}")
    return found


def expected(config, root):
    """Points of each bench that a whole run makes, and each fault's bench and points."""
    try:
        _, rows = read_rows(config, root)
        with open(config, "rb") as handle:
            top = tomllib.load(handle)
    except (DatasheetError, tomllib.TOMLDecodeError, OSError) as error:
        raise CostError(str(error)) from None
    benches = {}
    for row in rows:
        for corner in row.corners:
            benches.setdefault(row.bench, []).extend(w for w in row.wheres(corner)
                                                     if w not in benches.get(row.bench, []))
    named = {row.name: row for row in rows}
    faults = {}
    for entry in top.get("fault", []):
        name = entry.get("name") or Path(entry.get("patch", "")).stem
        fails = entry.get("fails", "")
        if not name or not fails.startswith("spec:") or fails[5:] not in named:
            raise CostError(f"fault {name or entry} is not aimed at a row of the specification, "
                            "so its bench is not known")
        row = named[fails[5:]]
        faults[name] = (row.bench, [w for corner in row.corners for w in row.wheres(corner)])
    return rows, benches, faults


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise CostError(f"{folder} has no report.json, so it is not the folder of a whole signoff run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CostError(f"{path}: garbled JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CostError(f"{path} has no checks")
    left_out = [name for name in ("spec", "faults") if name in report.get("not_run", [])
                or name not in report["checks"]]
    if left_out:
        raise CostError(f"{path}: check {' and '.join(left_out)} did not run, so this is not a whole run")
    return report


def spec_logs(folder):
    """Each run folder under spec/, as {(bench, point): log}."""
    logs = {}
    for log in sorted((folder / "spec").glob("*/*/command.log")):
        bench, point = log.parent.parent.name, folder_point(log.parent.name)
        key = (bench, canonical(point))
        if key in logs:
            raise CostError(f"{log} and {logs[key][1]} are both runs of {bench} at {point}")
        logs[key] = (point, log)
    return logs


def fault_log(folder, name, bench, where):
    """The log of a fault's rerun: a folder that names the fault, holding spec/BENCH/POINT/command.log."""
    point = canonical(where)
    found = []
    for log in folder.rglob("command.log"):
        parts = log.relative_to(folder).parts
        if len(parts) < 5 or parts[0] == "spec" or not any(name in part for part in parts[:-4]):
            continue

        # Skip single-bench folders that a copy of the project's build can carry
        if any(part.startswith("clamon.sim.") for part in parts):
            continue
        if parts[-4] == "spec" and parts[-3] == bench and canonical(folder_point(parts[-2])) == point:
            found.append(log)
    if not found:
        raise CostError(f"{folder}: no log of fault {name}'s run of {bench} at {where} "
                        f"(looked for {name}/.../spec/{bench}/POINT/command.log)")
    if len(found) > 1:
        raise CostError(f"{folder}: fault {name} has {len(found)} logs of {bench} at {where}: "
                        + ", ".join(str(log) for log in found))
    return found[0]


def read_folder(folder, config=CONFIG, root="."):
    """Cost of the whole signoff run whose folder is given."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"no run folder {folder}")
    report = read_report(folder)
    rows, _, faults = expected(config, root)

    # List the points from the run's own values, then check that each has its log
    try:
        values = read_values(folder / "spec" / "values.csv", rows)
    except DatasheetError as error:
        raise CostError(str(error)) from None
    benches = {row.name: row.bench for row in rows}
    points = {}
    for name, where in values:
        points.setdefault((benches[name], canonical(where)), where)
    logs = spec_logs(folder)
    missing = [f"{bench} {where}" for (bench, key), where in points.items() if (bench, key) not in logs]
    if missing:
        raise CostError(f"{folder}: values.csv has points with no run log: {', '.join(sorted(missing))}")

    # Read every spec run, then each fault's reruns
    runs = [Run(bench, points.get((bench, key), shown), read_figure(log))
            for (bench, key), (shown, log) in logs.items()]
    for name, (bench, wheres) in faults.items():
        runs += [Run(bench, where, read_figure(fault_log(folder, name, bench, where)), name) for where in wheres]
    runs = order(runs)

    spec = sum(run.cpu_min for run in runs if not run.fault)
    faulted = sum(run.cpu_min for run in runs if run.fault)
    sums = {}
    for run in runs:
        if not run.fault:
            sums[run.bench] = sums.get(run.bench, 0.0) + run.cpu_min
    wall = {name: report["checks"][name].get("seconds") for name in ("spec", "faults")}
    return Cost(str(folder), runs, {"spec part": spec, "faults part": faulted, "whole run": spec + faulted},
                sums, wall)


def parse_item(item):
    """A run of an item text such as 'interp tt fout_ghz=2.5' or 'fault NAME (logic tt)'."""
    match = re.fullmatch(r"fault (\S+) \((\S+) (.+)\)", item)
    if match:
        return match.group(2), match.group(3), match.group(1)
    match = re.fullmatch(r"(\S+) (\S.*)", item)
    if match is None:
        raise CostError(f"cannot read item '{item}'")
    return match.group(1), match.group(2), ""


def read_recorded(path, config=CONFIG, root="."):
    """Cost of a run from CPU-minutes recorded by hand, as item,cpu_min lines."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no recorded figures {path}")
    _, benches, faults = expected(config, root)
    lines = path.read_text().splitlines()
    source = lines[0].lstrip("# ").strip() if lines and lines[0].startswith("#") else ""
    if not source:
        raise CostError(f"{path}: the first line must name the run, after a #")
    runs, totals, sums, seen = [], {}, {}, set()
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or header[:2] != ["item", "cpu_min"]:
        raise CostError(f"{path}: the second line must be the header item,cpu_min")
    for number, record in enumerate(reader, start=3):
        if len(record) != 2:
            raise CostError(f"{path}:{number}: garbled line, expected item,cpu_min")
        item, text = record
        try:
            value = float(text)
        except ValueError:
            raise CostError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CostError(f"{path}:{number}: {text} is not a positive CPU time")
        if item in seen:
            raise CostError(f"{path}:{number}: {item} is given twice")
        seen.add(item)
        if item in TOTALS:
            totals[item] = value
            continue
        bench, where, fault = parse_item(item)
        if where == "all points" and not fault:
            if bench not in benches:
                raise CostError(f"{path}:{number}: the configuration has no bench {bench}")
            sums[bench] = value
            continue
        if not fault and canonical(where) not in {canonical(w) for w in benches.get(bench, [])}:
            raise CostError(f"{path}:{number}: bench {bench} has no point '{where}' in the configuration")
        if fault and (fault not in faults or bench != faults[fault][0]
                      or canonical(where) not in {canonical(w) for w in faults[fault][1]}):
            raise CostError(f"{path}:{number}: the configuration has no fault {fault} "
                            f"that reruns {bench} at {where}")
        runs.append(Run(bench, where, value, fault))
    lacking = [name for name in TOTALS if name not in totals]
    if lacking:
        raise CostError(f"{path}: no recorded {', '.join(lacking)}")

    # Check the recorded totals against each other and the recorded runs, within their rounding
    if abs(totals["spec part"] + totals["faults part"] - totals["whole run"]) > 0.15:
        raise CostError(f"{path}: spec part and faults part do not add up to the whole run")
    for part, faulted in (("spec part", False), ("faults part", True)):
        listed = [run.cpu_min for run in runs if bool(run.fault) == faulted]
        if sum(listed) > totals[part] + 0.05 * len(listed) + 1e-9:
            raise CostError(f"{path}: the recorded runs add up to more than the {part}")

    # Sum each bench whose every point is recorded
    for bench, wheres in benches.items():
        mine = [r for r in runs if r.bench == bench and not r.fault]
        if bench not in sums and mine and {canonical(w) for w in wheres} <= {canonical(r.where) for r in mine}:
            sums[bench] = sum(r.cpu_min for r in mine)
    return Cost(source, order(runs), totals, dict(sorted(sums.items(), key=lambda pair: bench_rank(pair[0]))))


BENCH_ORDER = ("vco", "interp", "interp_mismatch", "settle", "loop", "model", "jitter", "pump_mismatch",
               "drift", "logic", "flow")


def bench_rank(bench):
    return BENCH_ORDER.index(bench) if bench in BENCH_ORDER else len(BENCH_ORDER)


def point_rank(where):
    corner, pairs = canonical(where)
    numbers = []
    for _, value in pairs:
        try:
            numbers.append(float(value))
        except ValueError:
            numbers.append(math.inf)
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), len(pairs), numbers, pairs)


def order(runs):
    return sorted(runs, key=lambda run: (bool(run.fault), run.fault, bench_rank(run.bench), run.bench,
                                         point_rank(run.where)))


def read(source, config=CONFIG, root="."):
    path = Path(source)
    try:
        if path.is_dir():
            return read_folder(path, config, root)
        if path.is_file():
            return read_recorded(path, config, root)
    except csv.Error as error:
        raise CostError(f"{path}: garbled CSV ({error})") from None
    raise CostError(f"no run folder {path}, so the whole signoff run left nothing to read")


def ratio_text(value):
    return f"{value:.2f}" if value < 10 else f"{value:.1f}"


def table(cost):
    """The plain table: every item with its CPU-minutes and its ratio."""
    reference = cost.reference
    ratios = cost.ratios()
    lines = [f"Sign-off cost of {cost.source}, as ratios to bench vco at tt ({reference:.4g} CPU-minutes)",
             f"{'item':58} {'CPU-min':>8} {'ratio':>7}"]
    for item, value in cost.items():
        lines.append(f"{item:58} {value:8.4g} {ratio_text(ratios[item]):>7}")
    wall = [f"{name} {seconds:.0f} s" if isinstance(seconds, (int, float)) else f"{name} not in report.json"
            for name, seconds in cost.wall_s.items()]
    if wall:
        lines.append(f"wall time of the checks: {', '.join(wall)}")
    return "\n".join(lines)


def write_baseline(cost, path):
    ratios = cost.ratios()
    with open(path, "w", newline="") as handle:
        handle.write(f"# Cost baseline written by python -m clamon.cost from {cost.source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["item", "cpu_min", "ratio"])
        for item, value in cost.items():
            writer.writerow([item, f"{value:.4g}", f"{ratios[item]:.4g}"])


def read_baseline(path):
    """Ratios of a baseline file, with the run that made it."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no baseline {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Cost baseline written by"):
        raise CostError(f"{path}: the first line must say which run wrote the baseline")
    reader = csv.reader(lines[1:])
    if next(reader, None) != ["item", "cpu_min", "ratio"]:
        raise CostError(f"{path}: the second line must be the header item,cpu_min,ratio")
    ratios = {}
    for number, record in enumerate(reader, start=3):
        if len(record) != 3:
            raise CostError(f"{path}:{number}: garbled line, expected item,cpu_min,ratio")
        try:
            value = float(record[2])
        except ValueError:
            raise CostError(f"{path}:{number}: ratio '{record[2]}' is not a number") from None
        if not math.isfinite(value) or value <= 0 or record[0] in ratios:
            raise CostError(f"{path}:{number}: ratio of {record[0]} is not positive or is given twice")
        ratios[record[0]] = value
    return lines[0][len("# Cost baseline written by python -m clamon.cost from "):], ratios


def compare(cost, baseline_path):
    """Lines that name every ratio that rose by more than a tenth, and the items only one side has."""
    source, baseline = read_baseline(baseline_path)
    ratios = cost.ratios()
    risen = [(item, baseline[item], ratios[item]) for item in ratios
             if item in baseline and ratios[item] > baseline[item] * (1 + RISE)]
    lines = [f"Ratios compared with {baseline_path}, written from {source}"]
    if risen:
        lines.append(f"{len(risen)} ratios rose by more than a tenth:")
        lines += [f"  ROSE {item}: {ratio_text(old)} to {ratio_text(new)} ({100 * (new / old - 1):+.0f}%)"
                  for item, old, new in risen]
    else:
        lines.append("No ratio rose by more than a tenth.")
    new_items = [item for item in ratios if item not in baseline]
    gone = [item for item in baseline if item not in ratios]
    if new_items:
        lines.append(f"Not in the baseline, so not compared: {', '.join(new_items)}")
    if gone:
        lines.append(f"In the baseline but not in this run: {', '.join(gone)}")
    return lines, risen


LABELS = {"spec part": "Whole run, spec part", "faults part": "Whole run, faults part", "whole run": "Whole run"}


def value_text(key, value):
    units = {"fout_ghz": "{} GHz", "temp": "{} °C", "vdd": "{} V"}
    return units.get(key, f"{key} = {{}}").format(value).replace("-", "−")


def markdown(first, second=None):
    """The README's table: ratios of the first run, with those of the second in brackets."""
    ratios = [first.ratios(), second.ratios() if second else {}]

    def cell(item):
        texts = [ratio_text(r[item]) if item in r else "" for r in ratios]
        if texts[1]:
            return f"{texts[0]} ({texts[1]})" if texts[0] else f"({texts[1]})"
        return texts[0]

    # Group each bench's points by their settings other than f_out
    groups = {}
    for run in first.runs:
        if run.fault:
            continue
        corner, pairs = settings(run.where)
        rest = tuple(pair for pair in pairs if pair[0] != "fout_ghz")
        groups.setdefault((run.bench, rest), {}).setdefault(corner, []).append(run)

    lines = ["| Bench | tt | ss | ff | All its points |", "|---|---|---|---|---|"]
    done = set()
    for (bench, rest), corners in groups.items():
        frequencies = {corner: tuple(dict(settings(run.where)[1]).get("fout_ghz") for run in runs)
                       for corner, runs in corners.items()}
        shared = set(frequencies.values())
        label = bench + "".join(f" at {value_text(key, value)}" for key, value in rest)
        if len(shared) == 1 and None not in next(iter(shared)):
            label += f" ({' / '.join(next(iter(shared)))} GHz)"
        cells = []
        for corner in CORNERS:
            runs = corners.get(corner, [])
            text = " / ".join(cell(run.item) for run in runs)
            if runs and len(shared) > 1 and None not in frequencies[corner]:
                text += f" ({' / '.join(frequencies[corner])} GHz)"
            cells.append(text)
        total = "" if bench in done else cell(f"{bench} all points")
        done.add(bench)
        lines.append(f"| {label} | {' | '.join(cells)} | {total} |")

    for run in first.runs:
        if run.fault:
            corner, pairs = settings(run.where)
            label = f"fault {run.fault} (bench {run.bench}" + "".join(
                f", {value_text(key, value)}" for key, value in pairs) + ")"
            cells = [cell(run.item) if corner == name else "" for name in CORNERS]
            lines.append(f"| {label} | {' | '.join(cells)} |  |")
    for name in TOTALS:
        lines.append(f"| {LABELS[name]} |  |  |  | {cell(name)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clamon.cost")
    parser.add_argument("source", help="folder of a whole signoff run, or a file of recorded CPU-minutes")
    parser.add_argument("--compare", metavar="BASELINE", help="name every ratio that rose by more than a tenth")
    parser.add_argument("--write-baseline", metavar="PATH", help="write the ratios as a baseline file")
    parser.add_argument("--source", dest="source_name", metavar="RUN",
                        help="the run, as the baseline's first line names it, e.g. 'the CI run of 1234abc'")
    parser.add_argument("--markdown", action="store_true", help="print the README's table")
    parser.add_argument("--beside", metavar="SOURCE", help="a second run for the README's table, in brackets")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    named = (arguments.source_name or "").strip()
    if arguments.write_baseline and Path(arguments.source).is_dir() and not named:
        parser.error("--write-baseline from a run folder needs --source, the run that made it")
    try:
        cost = read(arguments.source, arguments.config, arguments.root)
        if arguments.source_name:
            cost.source = arguments.source_name
        if arguments.markdown:
            second = read(arguments.beside, arguments.config, arguments.root) if arguments.beside else None
            print(markdown(cost, second))
            return 0
        print(table(cost), flush=True)
        if arguments.write_baseline:
            write_baseline(cost, arguments.write_baseline)
            print(f"cost: wrote {arguments.write_baseline}")
        if arguments.compare:
            lines, _ = compare(cost, arguments.compare)
            print("\n".join(lines))
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
