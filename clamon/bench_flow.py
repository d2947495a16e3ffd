"""Flow bench: the logic through the stock OpenROAD flow on asap7"""
import subprocess
import sys
from pathlib import Path

from clamon import flow_report

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
RESULTS = Path("build/flow")
DESIGN = Path("asap7/clamon_logic/base")


def run(corner=None):
    # Run the whole flow; any failed step stops the bench
    print(f"flow: running {SCRIPT.relative_to(ROOT)}", flush=True)
    if subprocess.run([str(SCRIPT)], cwd=ROOT).returncode != 0:
        print("flow: the flow script failed", file=sys.stderr)
        raise SystemExit(1)

    # Read the routed design's reports
    work = ROOT / RESULTS
    try:
        found = flow_report.figures(work / "logs" / DESIGN, work / "reports" / DESIGN)
    except flow_report.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    return found
