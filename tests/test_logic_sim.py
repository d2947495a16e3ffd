"""Icarus runs of the logic"""
import math

import pytest

from clamon import bench_logic, logic_sim, planned

BLOCK = planned.typical()


def test_cold_start_locks_at_n20(tmp_path):
    print("logic_sim: cold start at N = 20 around the typical plant")
    result = logic_sim.run_calibration(BLOCK, 20, tmp_path)
    assert result["locked"] and result["held"] and not result["cal_fail"]
    assert result["band"] == 14
    assert result["trim"] == 4
    assert result["gain"] == pytest.approx((BLOCK.frequency(14, BLOCK.v_hi) - BLOCK.frequency(14, BLOCK.v_lo))
                                           / BLOCK.f_ref, rel=0.005)
    assert 1e-6 < result["lock_time_s"] < 4e-6
    assert abs(result["v_lock"] - BLOCK.v_mid) < 0.1
    names = [state["state"] for state in result["states"]]
    assert names == ["idle", "start", "band", "trim", "precharge", "acquire", "zero", "locked"]
    assert sum(state["cycles"] for state in result["states"]) == result["cycles"]
    assert result["states"][-1]["cycles"] > logic_sim.HOLD_CYCLES


def test_short_end_band_fails_calibration(tmp_path):
    print("logic_sim: ring table scaled so band 15 tops out at 0.99 N f_ref")
    scale = 0.99 * 20 * BLOCK.f_ref / BLOCK.frequency(15, 0.55)
    result = logic_sim.run_calibration(BLOCK, 20, tmp_path, ring_scale=scale)
    assert result["cal_fail"] and not result["locked"]
    assert result["lock_time_s"] is None


def test_bad_arguments_fail(tmp_path):
    with pytest.raises(logic_sim.SimulationError):
        logic_sim.run_calibration(BLOCK, 9, tmp_path)
    with pytest.raises(logic_sim.SimulationError):
        logic_sim.run_calibration("blocks_tt.json", 20, tmp_path)
    with pytest.raises(Exception):
        logic_sim.run_calibration(BLOCK, 20, tmp_path, monitor="perfect")


def test_missing_results_fail(tmp_path):
    with pytest.raises(Exception):
        bench_logic.testcases(tmp_path / "missing.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite")
    with pytest.raises(Exception):
        bench_logic.testcases(garbled)


def test_results_list_each_case(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite tests="2"><testcase name="a"/>'
                       '<testcase name="b"><failure message="x"/></testcase></testsuite></testsuites>')
    assert bench_logic.testcases(results) == [("a", True), ("b", False)]
    assert "lock_n20" in bench_logic.expected_cases()
    assert "end_band_short" in bench_logic.expected_cases()


def test_reset_test_counts_unknown_outputs(tmp_path, monkeypatch):
    print("bench_logic: Icarus reset test")
    assert bench_logic.reset_test(tmp_path) == 0

    # A bench that leaves an output undriven reports it
    undriven = tmp_path / "undriven_tb.sv"
    undriven.write_text(bench_logic.RESET_BENCH.read_text().replace(".*", ".*, .locked()"))
    monkeypatch.setattr(bench_logic, "RESET_BENCH", undriven)
    assert bench_logic.reset_test(tmp_path) == 1


def test_reset_test_that_cannot_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_logic, "RESET_BENCH", tmp_path / "missing_tb.sv")
    assert math.isnan(bench_logic.reset_test(tmp_path))
