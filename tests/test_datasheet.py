"""Datasheet generator tests"""
import shutil
from pathlib import Path

import pytest

from clamon import datasheet
from clamon.datasheet import DatasheetError

CASE = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case, values=None, pending=None):
    return datasheet.build(values or case / "values.csv", "a case run", config=case / "clamon.toml",
                           pending_path=pending or case / "pending", document=case / "document.md", root=case)


def table_line(case, row):
    lines = [line for line in (case / "document.md").read_text().splitlines() if line.startswith(f"| `{row}` ")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def write_values(case, edit):
    lines = (case / "values.csv").read_text().splitlines()
    path = case / "edited.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_value(row, where, value):
    def edit(lines):
        out = []
        for line in lines:
            fields = line.split(",")
            if fields[0] == row and fields[1] == where:
                fields[2] = value
            out.append(",".join(fields))
        return out
    return edit


def test_figures_land_in_their_corner_columns(case):
    statuses = generate(case)
    assert table_line(case, "range_high")[3:6] == ["6.418", "5.274", "7.756"]
    assert table_line(case, "jitter")[3:6] == ["3.379", "3.321", "2.904"]
    assert statuses["range_high"] == "met"


def test_points_keep_their_order(case):
    generate(case)
    cells = table_line(case, "fine_step_high")
    assert cells[0] == "`fine_step_high` (2.5 GHz / 5.0 GHz)"
    assert cells[3:6] == ["1.059 / 1.073", "1.186 / 1.125", "1.092 / 1.056"]
    cold = table_line(case, "fine_step_cold_high")
    assert cold[0] == "`fine_step_cold_high` (2.5 GHz / 5.0 GHz, −40 °C)"
    assert cold[3:6] == ["", "1.116 / 1.127", ""]


def test_one_corner_row_leaves_the_others_empty(case):
    generate(case)
    assert table_line(case, "power")[3:6] == ["1.096", "", ""]


def test_limits_and_runs(case):
    generate(case)
    assert table_line(case, "range_high")[2] == "≥ 5 GHz"
    assert table_line(case, "jitter")[2] == "≤ 4 ps"
    assert table_line(case, "drift_reach")[2] == "≥ 0%"
    assert table_line(case, "jitter")[6] == "jitter, estimate"
    assert table_line(case, "power")[6] == "loop, transistor schematic"


def test_monitor_row_names_the_buffered_reference(case):
    generate(case)
    assert table_line(case, "monitor_accuracy")[1] == (
        "largest monitor reading error; the reference edge is the one at the detector and monitor input (the "
        "buffered reference, one reference-buffer delay after `ref_in`)")
    assert table_line(case, "range_high")[1] == "highest frequency of the highest band"


def test_minimum_row_missed_below_and_met_above(case):
    low = write_values(case, replace_value("drift_reach", "ss", "-0.5"))
    with pytest.raises(DatasheetError, match="drift_reach misses"):
        generate(case, values=low)
    high = write_values(case, replace_value("range_high", "ss", "5.0001"))
    assert generate(case, values=high)["range_high"] == "met"


def test_maximum_row_missed_at_either_point(case):
    for where in ("ff fout_ghz=2.5", "ff fout_ghz=5.0"):
        path = write_values(case, replace_value("fine_step_high", where, "1.25"))
        with pytest.raises(DatasheetError, match="fine_step_high misses"):
            generate(case, values=path)


def test_stretch_row_is_printed_and_never_fails(case):
    statuses = generate(case)
    assert statuses["jitter_stretch"] == "stretch, missed"
    path = write_values(case, lambda lines: [line.replace("jitter_stretch,ss,3.32098", "jitter_stretch,ss,2.8")
                                             .replace("jitter_stretch,tt,3.37883", "jitter_stretch,tt,2.9")
                                             for line in lines])
    assert generate(case, values=path)["jitter_stretch"] == "stretch, met"


def test_pending_row_without_figure_shows_its_reason(case):
    statuses = generate(case)
    assert statuses["flow_setup"] == "not measured, pending"
    assert table_line(case, "flow_setup")[3] == "the stock-flow script is not built yet"


def test_missed_pending_row_keeps_its_figures(case):
    statuses = generate(case)
    assert statuses["static_error_mismatch"] == "missed, pending"
    assert table_line(case, "static_error_mismatch")[3:6] == ["36.81", "28.87", "37.77"]


def test_row_without_figure_fails_unless_pending(case):
    path = write_values(case, lambda lines: [line for line in lines if not line.startswith("power,")])
    with pytest.raises(DatasheetError, match="power has no figure at tt"):
        generate(case, values=path)
    path = write_values(case, lambda lines: [line for line in lines if "ss fout_ghz=5.0 temp=-40" not in line])
    with pytest.raises(DatasheetError, match="fine_step_cold_high has no figure"):
        generate(case, values=path)


def test_met_row_still_pending_fails(case):
    pending = case / "pending"
    pending.write_text(pending.read_text() + "clamon:spec:jitter  a stale line\n")
    with pytest.raises(DatasheetError, match="jitter is met everywhere"):
        generate(case)


def test_digits_added_where_rounding_would_meet_the_limit(case):
    path = write_values(case, replace_value("fine_step_cold_high", "ss fout_ghz=2.5 temp=-40", "1.20004"))
    pending = case / "pending"
    pending.write_text(pending.read_text() + "clamon:spec:fine_step_cold_high  over by a hair\n")
    generate(case, values=path)
    assert table_line(case, "fine_step_cold_high")[4] == "1.20004 / 1.127"


def test_negative_figures_use_a_minus_sign():
    assert datasheet.number(-64.8015) == "−64.80"
    assert datasheet.number(0.0) == "0"
    assert datasheet.number(1000.0) == "1000"
    assert datasheet.number(0.889432) == "0.8894"


def test_text_outside_the_markers_is_kept(case):
    generate(case)
    text = (case / "document.md").read_text()
    assert "Text before the tables stays as it is." in text
    assert "Text between the tables." in text
    assert text.rstrip().endswith("Text after the tables.")
    assert "old own rows" not in text
    assert "| row `flow_setup` | the stock-flow script is not built yet |" in text
    assert "| `datasheet` | the datasheet that closes the work |" in text


@pytest.mark.parametrize("edit, message", [
    (lambda lines: ["row,where,number"] + lines[1:], "no row, where and value"),
    (lambda lines: [], "no row, where and value"),
    (replace_value("jitter", "ss", "3.3x"), "not a number"),
    (replace_value("jitter", "ss", "nan"), "not finite"),
    (replace_value("jitter", "ss", ""), "not a number"),
    (lambda lines: lines + ["jitter,ss,3.3,ps,schematic"], "given twice"),
    (lambda lines: lines + ["jitters,ss,3.3,ps,schematic"], "unknown row"),
    (lambda lines: lines + ["power,ss,1.1,mW,schematic"], "no point 'ss'"),
    (lambda lines: [line.replace("tt fout_ghz=2.5", "tt fout_ghz=2.50") for line in lines], "no point"),
    (lambda lines: [line.replace("3.37883,ps", "3.37883,ns") for line in lines], "unit"),
    (lambda lines: [line.replace("range_high,tt,6.41754,GHz,schematic", "range_high,tt,6.41754,GHz,extracted")
                    for line in lines], "netlist"),
])
def test_garbled_values_fail(case, edit, message):
    with pytest.raises(DatasheetError, match=message):
        generate(case, values=write_values(case, edit))


def test_missing_inputs_fail(case):
    with pytest.raises(DatasheetError, match="no values file"):
        generate(case, values=case / "absent.csv")
    with pytest.raises(DatasheetError, match="no pending list"):
        generate(case, pending=case / "absent")
    (case / "limits.toml").unlink()
    with pytest.raises(DatasheetError, match="no included file"):
        generate(case)


def test_bench_without_run_kind_fails(case):
    config = case / "clamon.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname = "odd"\nfigure = "nobench.x"\nmax = 1.0\n')
    path = write_values(case, lambda lines: lines + [f"odd,{corner},0.5,,schematic" for corner in ("tt", "ss", "ff")])
    with pytest.raises(DatasheetError, match="bench nobench"):
        generate(case, values=path)


def test_missing_marker_fails(case):
    document = case / "document.md"
    document.write_text(document.read_text().replace("<!-- datasheet:pending end -->\n", ""))
    with pytest.raises(DatasheetError, match="datasheet:pending end"):
        generate(case)


def test_command_exits_non_zero_on_a_bad_run(case, capsys):
    path = write_values(case, lambda lines: [line for line in lines if not line.startswith("power,")])
    code = datasheet.main([str(path), "--source", "a case run", "--config", str(case / "clamon.toml"),
                           "--pending", str(case / "pending"), "--document", str(case / "document.md"),
                           "--root", str(case)])
    assert code == 1
    assert "power has no figure" in capsys.readouterr().err
