"""Monitor sweep tables"""
import csv
import re
import sys
from pathlib import Path

REFERENCE_GHZ = 0.25
RATIOS = tuple(range(10, 21))
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 125)
DNL_CORNER = "ss"
DNL_TEMP = 125
STEP_LIMITS = (0.8, 1.2)
DNL_LIMIT = 0.75

RESULT = re.compile(r"^(\w+) (\w+) fout_ghz=(\S+) temp=(\S+): (.+)$", re.M)
EXIT = re.compile(r"exit (\d+)")
SETTING = re.compile(r"^(\w+): (\w+), (\S+) GHz, N (\d+), band (\d+), load setting (\d)\b", re.M)
READING = re.compile(r"^interp: delay \S+ LSB, code \d+, reading \d+, error ([+-]\d+\.\d+) LSB$", re.M)

INTERP_FIELDS = ("corner", "temp_c", "n", "fout_ghz", "band", "setting", "step_min", "step_max", "slew_ps",
                 "edge_spacings", "error_min_lsb", "error_max_lsb", "margin", "verdict", "sim_cpu_min", "exit")
DNL_FIELDS = ("corner", "temp_c", "n", "fout_ghz", "band", "setting", "dnl_lsb", "inl_lsb", "dnl_inputs_lsb",
              "slew_ps", "edge_spacings", "missing_codes", "margin_lsb", "verdict", "sim_cpu_min", "exit")


class SweepError(RuntimeError):
    pass


def read_run(printout, bench, corner, temp, n):
    """Figures, exit code and progress lines of one run, checked against the corner, temperature and N it names."""
    printout = Path(printout)
    if not printout.exists():
        raise SweepError(f"missing printout {printout}")
    text = printout.read_text(errors="replace")
    lines = text.rstrip().splitlines()
    last = EXIT.fullmatch(lines[-1]) if lines else None
    if last is None:
        raise SweepError(f"{printout}: no exit code on its last line")

    # Take the bench's one result line
    results = [match for match in RESULT.finditer(text) if match.group(1) == bench]
    if len(results) != 1:
        raise SweepError(f"{printout}: {len(results)} result lines of bench {bench}, not one")
    found_bench, found_corner, fout, found_temp, body = results[0].groups()
    if found_corner != corner or float(found_temp) != temp or round(float(fout) / REFERENCE_GHZ) != n:
        raise SweepError(f"{printout}: ran {found_corner}, {found_temp} C, {fout} GHz, not {corner}, {temp} C, N = {n}")
    figures = {}
    for item in body.split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SweepError(f"{printout}: garbled figure {item!r}") from None

    # Read band, N and setting from the run's own log
    logs = sorted((printout.parent / printout.stem / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise SweepError(f"{printout}: {len(logs)} run logs of bench {bench}, not one")
    log = logs[0].read_text(errors="replace")
    settings = [match for match in SETTING.finditer(log) if match.group(1) == bench]
    if len(settings) != 1:
        raise SweepError(f"{logs[0]}: no line with the band, N and setting")
    _, log_corner, _, log_n, band, setting = settings[0].groups()
    if log_corner != corner or int(log_n) != n:
        raise SweepError(f"{logs[0]}: ran {log_corner} at N = {log_n}, not {corner} at N = {n}")
    if "ld" in figures and figures["ld"] != int(setting):
        raise SweepError(f"{printout}: setting {figures['ld']:g} against {setting} in its log")
    if "band" in figures and figures["band"] != int(band):
        raise SweepError(f"{printout}: band {figures['band']:g} against {band} in its log")
    return {"figures": figures, "exit": int(last.group(1)), "fout_ghz": float(fout), "band": int(band),
            "setting": int(setting), "log": log}


def need(run, names, printout):
    missing = [name for name in names if name not in run["figures"]]
    if missing:
        raise SweepError(f"{printout}: no figure {', '.join(missing)}")


def judge(row, missed, printout):
    """Verdict of a run whose exit code must agree with its own figures."""
    row["verdict"] = "missed" if missed else "met"
    if missed != (row["exit"] != 0):
        raise SweepError(f"{printout}: exit {row['exit']} with the figures {row['verdict']}, so it failed for another reason")


def interp_rows(folder, corners=CORNERS, temps=TEMPS, ratios=RATIOS):
    rows = []
    for corner in corners:
        for temp in temps:
            for n in ratios:
                printout = Path(folder) / f"{corner}.{temp}.{n}.txt"
                run = read_run(printout, "interp", corner, temp, n)
                need(run, ("step_min_ratio", "step_max_ratio", "slew_ps", "sim_cpu_min"), printout)
                figures = run["figures"]
                errors = [float(value) for value in READING.findall(run["log"])]
                if len(errors) != 4:
                    raise SweepError(f"{printout}: {len(errors)} reading errors, not 4")
                low, high = figures["step_min_ratio"], figures["step_max_ratio"]
                row = {
                    "corner": corner, "temp_c": temp, "n": n, "fout_ghz": run["fout_ghz"],
                    "band": run["band"], "setting": run["setting"], "step_min": low, "step_max": high,
                    "slew_ps": figures["slew_ps"], "edge_spacings": figures["slew_ps"] * 8 * run["fout_ghz"] / 1000,
                    "error_min_lsb": min(errors), "error_max_lsb": max(errors),
                    "margin": min(low - STEP_LIMITS[0], STEP_LIMITS[1] - high),
                    "sim_cpu_min": figures["sim_cpu_min"], "exit": run["exit"],
                }
                judge(row, row["margin"] < 0, printout)
                rows.append(row)
    return rows


def dnl_rows(folder, ratios=RATIOS):
    rows = []
    for n in ratios:
        printout = Path(folder) / f"{DNL_CORNER}.{n}.txt"
        run = read_run(printout, "interp_mismatch", DNL_CORNER, DNL_TEMP, n)
        need(run, ("dnl_lsb", "inl_lsb", "dnl_inputs_lsb", "slew_ps", "missing_codes", "sim_cpu_min"), printout)
        figures = run["figures"]
        row = {
            "corner": DNL_CORNER, "temp_c": DNL_TEMP, "n": n, "fout_ghz": run["fout_ghz"],
            "band": run["band"], "setting": run["setting"], "dnl_lsb": figures["dnl_lsb"],
            "inl_lsb": figures["inl_lsb"], "dnl_inputs_lsb": figures["dnl_inputs_lsb"], "slew_ps": figures["slew_ps"],
            "edge_spacings": figures["slew_ps"] * 8 * run["fout_ghz"] / 1000,
            "missing_codes": int(figures["missing_codes"]), "margin_lsb": DNL_LIMIT - figures["dnl_lsb"],
            "sim_cpu_min": figures["sim_cpu_min"], "exit": run["exit"],
        }
        judge(row, row["margin_lsb"] < 0, printout)
        rows.append(row)
    return rows


def cell(value):
    if isinstance(value, float):
        return f"{value:.4g}" if abs(value) >= 10 else f"{value:.3f}"
    return str(value)


def write(path, fields, rows, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by python -m clamon.sweep_table from the printouts in {source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(fields)
        for row in rows:
            writer.writerow([cell(row[field]) for field in fields])


def report(name, rows, margin):
    spent = sum(row["sim_cpu_min"] for row in rows)
    print(f"{name}: {len(rows)} runs, {spent:.1f} sim_cpu_min")
    for row in rows:
        if row["verdict"] == "missed":
            print(f"{name}: missed at {row['corner']}, {row['temp_c']} C, N {row['n']}: margin {row[margin]:+.3f}")
    tightest = min(rows, key=lambda row: row[margin])
    print(f"{name}: tightest at {tightest['corner']}, {tightest['temp_c']} C, N {tightest['n']}: margin {tightest[margin]:+.3f}")


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python -m clamon.sweep_table INTERP_FOLDER DNL_FOLDER INTERP_CSV DNL_CSV")
    interp_folder, dnl_folder, interp_csv, dnl_csv = argv
    try:
        steps = interp_rows(interp_folder)
        print(f"read {len(steps)} interp runs from {interp_folder}")
        dnl = dnl_rows(dnl_folder)
        print(f"read {len(dnl)} interp_mismatch runs from {dnl_folder}")
    except SweepError as error:
        raise SystemExit(f"sweep_table: {error}") from None

    # Write both tables and name the misses
    write(interp_csv, INTERP_FIELDS, steps, interp_folder)
    write(dnl_csv, DNL_FIELDS, dnl, dnl_folder)
    print(f"wrote {interp_csv} and {dnl_csv}")
    report("interp", steps, "margin")
    report("interp_mismatch", dnl, "margin_lsb")


if __name__ == "__main__":
    main(sys.argv[1:])
