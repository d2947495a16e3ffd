"""Liberty copies of the flow"""
import importlib.util

import pytest

from clamon import ROOT

spec = importlib.util.spec_from_file_location("trim_liberty", ROOT / "flow" / "trim_liberty.py")
trim_liberty = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_liberty)

LIBRARY = """library (demo) {
  time_unit : "1ps";
  cell (INVx1_ASAP7_75t_R) {
    pin (A) { direction : input; }
  }
  cell (ICGx1_ASAP7_75t_R) {
    pin (CLK) { direction : input; }
  }
  cell ("HAxp5_ASAP7_75t_R") {
    pin (A) { direction : input; }
  }
  cell (FILLERxp5_ASAP7_75t_R) {
    area : 0.04;
  }
}
"""


def test_trim_drops_only_the_matching_cells():
    text, dropped = trim_liberty.trim(LIBRARY, ["ICG*", "HAxp5*", "FILLER*"], {"FILLERxp5_ASAP7_75t_R"})
    assert dropped == ["ICGx1_ASAP7_75t_R", "HAxp5_ASAP7_75t_R"]
    assert "INVx1_ASAP7_75t_R" in text and "FILLERxp5_ASAP7_75t_R" in text
    assert "ICGx1" not in text and "HAxp5" not in text
    assert text.count("{") == text.count("}")
    assert text.rstrip().endswith("}") and text.startswith("library (demo)")


def test_trim_keeps_the_last_cell_and_the_library_end():
    text, dropped = trim_liberty.trim(LIBRARY, ["FILLER*"], set())
    assert dropped == ["FILLERxp5_ASAP7_75t_R"]
    assert text.count("{") == text.count("}")
    assert text.rstrip().endswith("}")


def test_trim_fails_on_a_cell_with_unbalanced_braces():
    garbled = LIBRARY.replace("pin (CLK) { direction : input; }", "pin (CLK) { direction : input;")
    with pytest.raises(ValueError, match="ICGx1"):
        trim_liberty.trim(garbled, ["ICG*"], set())


def test_platform_reads_the_print_lines(tmp_path):
    path = tmp_path / "platform.txt"
    path.write_text("DONT_USE_CELLS: *x1p*_ASAP7* *xp33_ASAP7*\nFILL_CELLS: FILLERxp5_ASAP7_75t_R\nnoise line\n")
    values = trim_liberty.platform(path)
    assert values["DONT_USE_CELLS"] == ["*x1p*_ASAP7*", "*xp33_ASAP7*"]
    assert values["FILL_CELLS"] == ["FILLERxp5_ASAP7_75t_R"]
    assert "noise line" not in values
