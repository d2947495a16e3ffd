"""Logic bench: cocotb cases around the plant, decoder known answers and the Icarus reset test"""
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from clamon import logic_sim

ROOT = logic_sim.ROOT
FIGURES = ROOT / "tests" / "cases" / "blocks_tt.json"
DECODE_CASES = ROOT / "tests" / "cases" / "monitor_decode.json"
RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
CASES_MODULE = "clamon.cocotb.cases"


def testcases(results):
    """(name, passed) for every test case in a cocotb results file."""
    outcomes = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None \
            or case.find("skipped") is not None
        outcomes.append((case.get("name"), not failed))
    return outcomes


def expected_cases():
    """Names of the cocotb tests in the cases module, read from its source."""
    source = (ROOT / "clamon" / "cocotb" / "cases.py").read_text()
    return re.findall(r"@cocotb\.test\(\)\nasync def (\w+)\(", source)


def cases(folder):
    print("logic: building clamon_logic and running the cases around the plant", flush=True)
    runner = logic_sim.build(folder)
    details = folder / "cases.jsonl"
    if details.exists():
        details.unlink()
    logic_sim.test(runner, folder, CASES_MODULE, name="cases",
                   environment={"CLAMON_FIGURES": str(FIGURES), "CLAMON_RESULTS": str(details)})
    outcomes = dict(testcases(folder / "cases.xml"))
    listed = {}
    if details.exists():
        for line in details.read_text().splitlines():
            entry = json.loads(line)
            listed[entry["case"]] = entry

    # A case that did not run counts as failed
    failures = 0
    for name in expected_cases():
        passed = outcomes.get(name, False) and listed.get(name, {}).get("passed", False)
        failures += not passed
        entry = listed.get(name, {})
        shown = {key: value for key, value in entry.items() if key not in ("case", "passed", "states")}
        print(f"logic: case {name}: {'pass' if passed else 'FAIL'} {json.dumps(shown)}", file=sys.stderr,
              flush=True)
    return failures


def decoder(folder):
    print("logic: decoder known answers", flush=True)
    runner = logic_sim.build(folder, top="mon_decode")
    tests, failed = logic_sim.test(runner, folder, "clamon.cocotb.decode", top="mon_decode", name="decode",
                                   environment={"CLAMON_DECODE_CASES": str(DECODE_CASES)})
    print(f"logic: case decoder_known_answers: {'pass' if tests == 1 and not failed else 'FAIL'}",
          file=sys.stderr, flush=True)
    return int(tests != 1 or failed > 0)


def reset_test(folder):
    """Unknown output bits after reset in a plain Icarus run; a run that does not report fails."""
    print("logic: Icarus reset test", flush=True)
    binary = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, logic_sim.sources()),
                               str(RESET_BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stderr, file=sys.stderr)
        return float("nan")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    print(run.stdout, file=sys.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        return float("nan")
    return float(found[0])


def run(corner=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    failures = cases(folder) + decoder(folder)
    return {"failures": float(failures), "unknown_outputs": reset_test(folder)}
