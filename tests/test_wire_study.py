"""Wire-load study table"""
import shutil

import pytest

from clamon import ROOT, wire_study
from clamon.wire_study import StudyError

CASE = ROOT / "tests" / "cases" / "wire_study"
CONFIG = CASE / "signoff" / "clamon.toml"


@pytest.fixture
def study(tmp_path):
    shutil.copytree(CASE, tmp_path / "study")
    return tmp_path / "study"


def entry(entries, name):
    found = [item for item in entries if item["row"]["name"] == name]
    assert len(found) == 1
    return found[0]


# Rows
def test_rows_of_the_case_skip_other_benches():
    names = [(row["name"], row["corner"], row["fout"], row["cold"]) for row in wire_study.rows(CONFIG)]
    assert names == [("range_high", "ss", None, False), ("fine_step_low", "ss", "2.5", False),
                     ("fine_step_cold_high", "ss", "2.5", True)]


def test_rows_of_the_project_cover_every_bench_and_corner():
    found = {(row["name"], row["corner"], row["fout"], row["cold"]) for row in wire_study.rows()}
    assert {("range_high", corner, None, False) for corner in ("tt", "ss", "ff")} <= found
    assert ("power", "tt", None, False) in found and ("power", "ss", None, False) not in found
    assert {("dnl", "ss", "2.5", False), ("dnl", "ss", "5.0", False)} <= found
    assert {("fine_step_cold_high", "ss", "2.5", True), ("fine_step_cold_high", "ss", "5.0", True)} <= found
    assert ("fine_step_load_high", "ff", "4.0", False) in found
    assert ("jitter", "ff", None, False) in found
    assert not any(name.startswith(("lock_time", "bandwidth", "drift", "logic")) for name, *_ in found)


# Figures and margins
def test_margins_of_the_case(study):
    entries, _ = wire_study.measure(study, CONFIG)
    high = entry(entries, "range_high")["loads"]
    assert high["0.15"]["margin"] == pytest.approx(0.274)
    assert high["0.30"]["margin"] == pytest.approx(-0.693)
    assert high["0.30"]["failure"].startswith("vco: no finite value")
    assert high["0.15"]["failure"] is None
    low = entry(entries, "fine_step_low")["loads"]
    assert low["0.15"]["margin"] == pytest.approx(0.1)
    assert low["0.30"]["margin"] == pytest.approx(0.02)


def test_cold_row_reads_the_cold_run_and_a_max_margin(study):
    entries, _ = wire_study.measure(study, CONFIG)
    cold = entry(entries, "fine_step_cold_high")["loads"]
    assert cold["0.15"]["value"] == pytest.approx(1.15)
    assert cold["0.15"]["margin"] == pytest.approx(0.05)
    assert cold["0.30"]["margin"] == pytest.approx(-0.05)


def test_written_table(study, tmp_path):
    document = tmp_path / "study.md"
    document.write_text("# Study\n\nHand-written part.\n\n" + wire_study.MARKER + "\nold table\n")
    wire_study.write(study, document, CONFIG)
    text = document.read_text()
    assert text.startswith("# Study\n\nHand-written part.\n")
    assert "old table" not in text
    assert "| range_high | ≥ 5 GHz | ss |  | 5.274 | +0.274 | 4.307 [1] | -0.693 | vco-ss |" in text
    assert "| fine_step_cold_high | ≤ 1.2 | ss, −40 °C | 2.5 | 1.15 | +0.05 | 1.25 | -0.05 | interp-ss-2.5 |" in text
    assert "[1] The bench exited non-zero (vco: no finite value for kvco_ghz_per_v)" in text
    assert "| interp-ss-2.5 | 3.2 | 3.2 |" in text


# Missing and garbled runs
def test_missing_run_fails(study):
    (study / "0.30" / "interp-ss-2.5.txt").unlink()
    with pytest.raises(StudyError, match="missing run"):
        wire_study.measure(study, CONFIG)


def test_missing_figure_of_a_finished_bench_fails(study):
    log = study / "0.15" / "interp-ss-2.5" / "spec" / "interp" / "ss_c" / "command.log"
    log.write_text(log.read_text().replace("step_max_ratio = 1.15\n", ""))
    with pytest.raises(StudyError, match="no figure step_max_ratio"):
        wire_study.measure(study, CONFIG)


def test_printout_without_exit_code_fails(study):
    printout = study / "0.15" / "vco-ss.txt"
    printout.write_text("Not a sign-off.\n")
    with pytest.raises(StudyError, match="no exit code"):
        wire_study.measure(study, CONFIG)


def test_run_at_the_wrong_load_fails(study):
    header = study / "0.30" / "vco-ss" / "spec" / "vco" / "ss_a" / "header.spice"
    header.write_text(header.read_text().replace("cwire_ring=0.30f", "cwire_ring=0.15f"))
    with pytest.raises(StudyError, match="not 0.30 fF"):
        wire_study.measure(study, CONFIG)


def test_garbled_figure_fails(study):
    log = study / "0.15" / "vco-ss" / "spec" / "vco" / "ss_a" / "command.log"
    log.write_text(log.read_text().replace("5.274", "5.27x"))
    with pytest.raises(StudyError, match="not a number"):
        wire_study.measure(study, CONFIG)


def test_document_without_marker_fails(study, tmp_path):
    document = tmp_path / "study.md"
    document.write_text("# Study\n")
    with pytest.raises(StudyError, match="marker"):
        wire_study.write(study, document, CONFIG)


def test_pinned_corner_temperature_counts_as_the_corner(study):
    header = study / "0.15" / "interp-ss-2.5" / "spec" / "interp" / "ss_b" / "header.spice"
    header.write_text(header.read_text().replace("fout_ghz=2.5", "fout_ghz=2.5 temp=125"))
    entries, _ = wire_study.measure(study, CONFIG)
    assert entry(entries, "fine_step_low")["loads"]["0.15"]["value"] == pytest.approx(0.9)


def test_two_runs_at_one_temperature_fail(study):
    folder = study / "0.15" / "interp-ss-2.5" / "spec" / "interp"
    shutil.copytree(folder / "ss_b", folder / "ss_d")
    with pytest.raises(StudyError, match="2 runs"):
        wire_study.measure(study, CONFIG)


# Rows pinned to a supply
def test_rows_pinned_to_a_supply_name_their_own_runs():
    print("wire study: row range_low_fast_hot names one run for each supply")
    pinned = [(row["corner"], row["temp"], row["vdd"], wire_study.case(row)) for row in wire_study.rows()
              if row["name"] == "range_low_fast_hot"]
    assert pinned == [("ff", 125.0, 0.7, "vco-ff-t125-v0.7"), ("ff", 125.0, 0.735, "vco-ff-t125-v0.735")]


def pinned_run(study, load, supply):
    folder = study / load / "vco-ff-t125-v0.735" / "spec" / "vco" / "ff_a"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* ff cwire_fine={load}f cwire_ring={load}f temp=125 vdd={supply}\n")
    (folder / "command.log").write_text("fmin_ghz = 2.35\nsim_cpu_min = 1.1\n")
    (study / load / "vco-ff-t125-v0.735.txt").write_text("vco ff: fmin_ghz=2.35\nexit 0\n")


def test_run_pinned_to_a_supply_reads_its_figure(study):
    print("wire study: a run at ff, 125 C and 0.735 V gives its figure")
    pinned_run(study, "0.30", "0.735")
    run = wire_study.load_run(study, "0.30", "vco-ff-t125-v0.735", 125.0, vdd=0.735)
    assert run["figures"]["fmin_ghz"] == pytest.approx(2.35)
    assert run["exit"] == 0


def test_run_at_another_supply_fails(study):
    print("wire study: a run at 0.7 V filed as 0.735 V fails")
    pinned_run(study, "0.30", "0.7")
    with pytest.raises(StudyError, match="supply 0.7 V is not 0.735 V"):
        wire_study.load_run(study, "0.30", "vco-ff-t125-v0.735", 125.0, vdd=0.735)


def test_run_pinned_to_a_supply_is_not_the_corner_run(study):
    print("wire study: a supply-pinned run beside the corner's own run is left out of the corner's row")
    folder = study / "0.15" / "vco-ss" / "spec" / "vco"
    shutil.copytree(folder / "ss_a", folder / "ss_b")
    header = folder / "ss_b" / "header.spice"
    header.write_text(header.read_text().replace("cwire_ring=0.15f", "cwire_ring=0.15f temp=125 vdd=0.7", 1))
    entries, _ = wire_study.measure(study, CONFIG)
    assert entry(entries, "range_high")["loads"]["0.15"]["value"] is not None
