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

    # Read the slacks after the tree where the flow stopped there, or else the routed design's reports
    work = ROOT / RESULTS
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    try:
        if (reports / "cts_stop.rpt").exists():
            found, period = flow_report.stopped_figures(logs, reports)
            print(f"flow: STOPPED after clock tree synthesis, because the worst setup slack "
                  f"{found['setup_slack_ns']:.4g} ns is below a quarter of the fastest period "
                  f"{period:.4g} ns; nothing was routed, so no routing or area figure is given", flush=True)
        else:
            found = flow_report.figures(logs, reports)
    except flow_report.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    return found
