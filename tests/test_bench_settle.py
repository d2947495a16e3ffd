"""Settling bench deck and run-length tests"""
from pathlib import Path

import pytest

from clamon import bands, bench_settle, calibration, ngspice
from clamon.corner import Corner

# ring fit and pump current of bench settle at tt
COEFFICIENTS = (3.36869497e9, 5.13729551e9, -1.34103858e8)
ICP = 84.777e-6


def _corner(tmp_path, vdd=0.7, scale=1.0):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt filter vctrl vss\nR1 vctrl vz 5k\nC1 vz vss 17p\nC2 vctrl vss 0.57p\n.ends filter\n")
    return Corner("tt", "tt", vdd, 25, scale, scale, Path("header.spice"), netlist, tmp_path)


# bench decks
def test_ring_deck_selects_the_band(tmp_path):
    lines = calibration.ring_deck(_corner(tmp_path), 14, 0.35, 2e-9, 2e-12, 20).splitlines()
    assert "Vc14 c14 0 0" in lines
    assert "Vc15 c15 0 0.7" in lines
    assert "Vvc vc 0 0.35" in lines
    assert "tran 2e-12 2e-09 0 2e-12 uic" in lines


def test_settle_deck_holds_the_filter_and_ends_at_stop(tmp_path):
    text = bench_settle._settle_deck(_corner(tmp_path), COEFFICIENTS, 27.5e-12, 40e-12, 534e-9, ".ic v(xcp.a1)=0.41",
                                     4, 0.3511)
    assert ".ic v(phase)=0 v(vctrl)=0.3511 v(vc)=0.3511 v(xfilter.vz)=0.3511" in text
    assert "tran 1p 5.34e-07 0 4e-11 uic" in text
    assert ".ic v(xcp.a1)=0.41" in text
    assert "+ delay=2.75e-11 tref=2e-09 tstart=2.6e-09 fine=4e+10 coarse=1.2e+10" in text

    # Trim code 4 sets t2 alone
    for bit, level in enumerate(("0", "0", "0.7", "0")):
        assert f"Vt{bit} t{bit}_src 0 {level}\n" in text


# run length
def test_run_length_follows_the_loop_speed(tmp_path):
    corner = _corner(tmp_path)
    cycles = bench_settle.run_cycles(corner, ICP, COEFFICIENTS, 0.35)
    slower = bench_settle.run_cycles(_corner(tmp_path, scale=1.2), ICP, COEFFICIENTS, 0.35)
    print(f"run length {cycles} cycles at tt, {slower} with the filter's R and C 20% larger")

    # the filter zero sets the slow tail, so 1.44 times R C1 takes about 1.4 times as long to settle
    assert 90 + bench_settle.LAST < cycles < 130 + bench_settle.LAST
    assert 1.25 < (slower - bench_settle.LAST) / (cycles - bench_settle.LAST) < 1.6


def test_run_length_fails_when_the_model_never_settles(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench_settle.run_cycles(_corner(tmp_path), ICP / 1000, COEFFICIENTS, 0.35)


# ring fit
def _calibration(frequency, levels):
    return bands.Calibration(12, frequency(levels["v_mid"]), frequency(levels["v_lo"]), frequency(levels["v_hi"]), 4)


def test_fit_passes_through_the_presets():
    levels = {"v_lo": 0.3018, "v_mid": 0.3511, "v_hi": 0.4024}
    a0, a1, a2 = COEFFICIENTS
    fitted = bench_settle._fit(levels, _calibration(lambda vc: a0 + a1 * vc + a2 * vc ** 2, levels))
    assert fitted == pytest.approx(COEFFICIENTS, rel=1e-6)


def test_fit_follows_the_preset_order():
    # V_lo and V_hi frequencies swapped give a falling gain
    levels = {"v_lo": 0.3018, "v_mid": 0.3511, "v_hi": 0.4024}
    calibration = _calibration(lambda vc: 5e9 + 5e9 * (vc - 0.3511), levels)
    swapped = bands.Calibration(12, calibration.f_mid, calibration.f_high, calibration.f_low, 4)
    for given, gain in ((calibration, 5e9), (swapped, -5e9)):
        _, a1, a2 = bench_settle._fit(levels, given)
        assert a1 + 2 * a2 * levels["v_mid"] == pytest.approx(gain, rel=0.05)


def test_fit_fails_without_a_preset():
    levels = {"v_lo": 0.3018, "v_mid": 0.3511, "v_hi": 0.4024}
    calibration = _calibration(lambda vc: 5e9, levels)
    with pytest.raises(KeyError):
        bench_settle._fit({"v_lo": 0.3018, "v_mid": 0.3511}, calibration)
    with pytest.raises(ValueError):
        bench_settle._fit(levels, bands.Calibration(12, 5e9, float("nan"), 5.2e9, 4))
    with pytest.raises(ValueError):
        bench_settle._fit({"v_lo": 0.3511, "v_mid": 0.3511, "v_hi": 0.4024}, calibration)
