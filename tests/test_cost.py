"""Sign-off cost tests"""
import re
import shutil
from pathlib import Path

import pytest

from clamon import cost
from clamon.cost import CostError

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "cost"
RECORDED = (CASE / "recorded_c42f5c5.csv", CASE / "recorded_d19d110.csv")
CURRENT = CASE / "recorded_18d2233.csv"
TOLERANCE = 1e-3


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


def case_cost(source):
    return cost.read(source, CASE / "clamon.toml", CASE)


def recorded(path):
    return cost.read(path, ROOT / "signoff" / "clamon.toml", ROOT)


def test_ratios_of_a_run_folder(run):
    print("cost: ratios of the hand-written run")
    ratios = case_cost(run).ratios()
    expected = {
        "vco tt": 1.0, "vco ss": 1.5, "interp tt fout_ghz=2.5": 2.5, "interp ss fout_ghz=2.5 temp=-40": 0.5,
        "logic tt": 0.25, "vco all points": 2.5, "interp all points": 3.0, "logic all points": 0.25,
        "fault band_search (logic tt)": 0.75, "spec part": 5.75, "faults part": 0.75, "whole run": 6.5,
    }
    assert ratios == pytest.approx(expected, rel=1e-9)


def test_cpu_minutes_and_wall_time(run):
    result = case_cost(run)
    assert result.reference == pytest.approx(2.0)
    assert result.totals == pytest.approx({"spec part": 11.5, "faults part": 1.5, "whole run": 13.0})
    assert result.wall_s == {"spec": 840.0, "faults": 95.0}


def test_missing_vco_tt_in_a_folder(run):
    print("cost: run folder without vco at tt")
    shutil.rmtree(run / "spec" / "vco" / "tt")
    (run / "spec" / "values.csv").write_text(
        "\n".join(line for line in (run / "spec" / "values.csv").read_text().splitlines()
                  if not line.startswith("range_low,tt,")) + "\n")
    with pytest.raises(CostError, match="no bench vco at tt"):
        case_cost(run).ratios()


def test_missing_vco_tt_recorded():
    with pytest.raises(CostError, match="no bench vco at tt"):
        case_cost(CASE / "no_vco_tt.csv").ratios()


def test_garbled_recorded_line():
    with pytest.raises(CostError, match=r"garbled_line.csv:4: garbled line"):
        case_cost(CASE / "garbled_line.csv")


@pytest.mark.parametrize("line", ["sim_cpu_min = 1.2.3", "sim_cpu_min=2", "sim_cpu_min = nan",
                                  "sim_cpu_min = 0", "sim_cpu_min = -1"])
def test_garbled_log_line(run, line):
    print(f"cost: log line '{line}'")
    log = run / "spec" / "interp" / "tt_fout_ghz_2.5" / "command.log"
    log.write_text(log.read_text().replace("sim_cpu_min = 5", line))
    with pytest.raises(CostError, match=r"command.log:2"):
        case_cost(run)


def test_bench_without_cpu_figure(run):
    log = run / "spec" / "logic" / "tt" / "command.log"
    log.write_text("failures = 0\n")
    with pytest.raises(CostError, match="printed no sim_cpu_min"):
        case_cost(run)


def test_figure_printed_twice(run):
    log = run / "spec" / "vco" / "ss" / "command.log"
    log.write_text(log.read_text() + "sim_cpu_min = 3\n")
    with pytest.raises(CostError, match="printed twice"):
        case_cost(run)


def test_point_without_log(run):
    shutil.rmtree(run / "spec" / "interp" / "ss_fout_ghz_2.5_temp_-40")
    with pytest.raises(CostError, match=r"no run log: interp ss fout_ghz=2.5 temp=-40"):
        case_cost(run)


def test_fault_without_log(run):
    shutil.rmtree(run / "faults")
    with pytest.raises(CostError, match="no log of fault band_search"):
        case_cost(run)


def test_fault_log_in_a_copied_bench_folder_is_not_read(run):
    copied = run / "faults" / "band_search" / "build" / "signoff" / "clamon.sim.logic" / "spec" / "logic" / "tt"
    copied.mkdir(parents=True)
    (copied / "command.log").write_text("sim_cpu_min = 9\n")
    assert case_cost(run).totals["faults part"] == pytest.approx(1.5)


def test_garbled_report(run):
    (run / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(CostError, match="garbled JSON"):
        case_cost(run)


def test_partial_run_is_refused(run):
    text = (run / "report.json").read_text().replace('"not_run": []', '"not_run": ["faults"]')
    (run / "report.json").write_text(text)
    with pytest.raises(CostError, match="faults did not run"):
        case_cost(run)


def test_single_bench_folder_is_refused(run):
    (run / "report.json").unlink()
    with pytest.raises(CostError, match="no report.json"):
        case_cost(run)


def test_garbled_values(run):
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nrange_low;tt;1.58;GHz;schematic\n")
    with pytest.raises(CostError, match="values.csv:2"):
        case_cost(run)


def test_folder_points():
    assert cost.folder_point("tt") == "tt"
    assert cost.folder_point("tt_fout_ghz_2.5") == "tt fout_ghz=2.5"
    assert cost.folder_point("ss_fout_ghz_2.5_temp_-40") == "ss fout_ghz=2.5 temp=-40"
    assert cost.canonical("ss fout_ghz=5.0 temp=-40") == cost.canonical("ss temp=-40 fout_ghz=5")
    with pytest.raises(CostError):
        cost.folder_point("tt_fout_ghz")


def test_compare_names_the_rises(run):
    print("cost: comparison with the hand-written baseline")
    lines, risen = cost.compare(case_cost(run), CASE / "baseline.csv")
    assert [item for item, _, _ in risen] == ["interp tt fout_ghz=2.5", "spec part"]
    text = "\n".join(lines)
    assert "ROSE interp tt fout_ghz=2.5: 2.20 to 2.50 (+14%)" in text
    assert "In the baseline but not in this run: drift tt" in text
    assert "Not in the baseline, so not compared: vco all points" in text
    # 0.46 to 0.50 (+8.7%) and 6.0 to 6.5 (+8.3%) stay within a tenth; falls are not rises
    assert "temp=-40" not in " ".join(item for item, _, _ in risen)


@pytest.mark.parametrize("old, new, rose", [(2.2, 2.5, True), (2.5, 2.2, False), (2.5, 2.76, True),
                                            (2.5, 2.74, False)])
def test_compare_both_orders(run, tmp_path, old, new, rose):
    log = run / "spec" / "interp" / "tt_fout_ghz_2.5" / "command.log"
    log.write_text(log.read_text().replace("sim_cpu_min = 5", f"sim_cpu_min = {2 * new}"))
    baseline = tmp_path / "baseline.csv"
    baseline.write_text("# Cost baseline written by python -m clamon.cost from a case\nitem,cpu_min,ratio\n"
                        f"interp tt fout_ghz=2.5,{2 * old},{old}\n")
    _, risen = cost.compare(case_cost(run), baseline)
    assert bool(risen) == rose


def test_baseline_round_trip(run, tmp_path):
    result = case_cost(run)
    path = tmp_path / "baseline.csv"
    cost.write_baseline(result, path)
    assert path.read_text().splitlines()[0].endswith(f"from {result.source}")
    source, ratios = cost.read_baseline(path)
    assert source == result.source
    assert ratios == pytest.approx(result.ratios(), rel=1e-3)
    _, risen = cost.compare(result, path)
    assert risen == []


def test_garbled_baseline(tmp_path):
    path = tmp_path / "baseline.csv"
    path.write_text("item,cpu_min,ratio\nvco tt,1,1\n")
    with pytest.raises(CostError, match="which run wrote"):
        cost.read_baseline(path)
    path.write_text("# Cost baseline written by python -m clamon.cost from x\nitem,cpu_min,ratio\nvco tt,1\n")
    with pytest.raises(CostError, match=":3: garbled"):
        cost.read_baseline(path)


def test_recorded_totals_must_add_up(tmp_path):
    lines = RECORDED[0].read_text().replace("whole run,197.0", "whole run,179.0")
    path = tmp_path / "recorded.csv"
    path.write_text(lines)
    with pytest.raises(CostError, match="do not add up"):
        recorded(path)


def test_recorded_run_of_c42f5c5():
    print("cost: recorded run of c42f5c5")
    result = recorded(RECORDED[0])
    ratios = result.ratios()
    assert ratios["whole run"] == pytest.approx(197.0 / 1.9, rel=1e-9)
    assert ratios["settle tt"] == pytest.approx(5.7 / 1.9, rel=1e-9)
    assert ratios["interp all points"] == pytest.approx(23.6 / 1.9, rel=1e-9)
    assert len([run for run in result.runs if not run.fault]) == 39


def test_main_fails_without_printing_a_ratio(capsys):
    status = cost.main([str(CASE / "no_vco_tt.csv"), "--config", str(CASE / "clamon.toml"), "--root", str(CASE)])
    out, err = capsys.readouterr()
    assert status == 1
    assert "no bench vco at tt" in err
    assert out == ""


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    status = cost.main([str(tmp_path / "clamon")])
    out, err = capsys.readouterr()
    assert status == 1
    assert f"no run folder {tmp_path / 'clamon'}" in err
    assert out == ""


def numbers(text):
    return [float(value) for value in re.findall(r"\d+\.\d+", text)]


def shape(text):
    return re.sub(r"\d+\.\d+", "#", text)


def test_readme_table_matches_its_generator():
    print("cost: README table against python -m clamon.cost --markdown")
    text = (ROOT / "README.md").read_text()
    match = re.search(r"<!-- cost:table begin -->\n(.*?)\n<!-- cost:table end -->", text, re.S)
    assert match, "README has no cost table"
    written = match.group(1).strip()
    made = cost.markdown(recorded(CURRENT), recorded(RECORDED[0]))
    assert shape(written) == shape(made)
    assert numbers(written) == pytest.approx(numbers(made), rel=TOLERANCE)


def test_committed_baseline_matches_its_generator():
    print("cost: signoff/cost_baseline.csv against its generator")
    source, ratios = cost.read_baseline(ROOT / "signoff" / "cost_baseline.csv")
    result = recorded(CURRENT)
    assert source == result.source
    assert ratios == pytest.approx(result.ratios(), rel=TOLERANCE)
