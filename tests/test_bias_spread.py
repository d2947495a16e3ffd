"""Bias spread harness"""
import numpy as np
import pytest

from clamon import bias_spread, ngspice
from clamon.corner import Corner

CELL = """** sch_path: cells/bias.sch
.subckt bias en ib_cp vdd vss
Nn1a vbn vbn n11 vss nmos_slvt l=20n nfin=32
Nn1b n11 vbn vss vss nmos_slvt l=20n nfin=32
R1 rs vss {10.3k*res_scale} m=1
Cw1 n11 vss {cwire} m=1
.ends
"""

PUMP = """.subckt cp up upb dn dnb t0 t1 t2 t3 ibias vctrl vdd vss
Npb0 pa vss pbr vdd pmos_rvt l=20n nfin=9
Npb1 pb ibias pa vdd pmos_rvt l=20n nfin=9
Npb2 ibias ibias pb vdd pmos_rvt l=20n nfin=9
Npl0a pl0 ibias ol0 vdd pmos_rvt l=20n nfin=10
Cw1 pa vss {cwire} m=1
Cw2 pb vss {cwire} m=1
Cw3 nd vss {cwire} m=1
Rpb vdd pbr {5k*res_scale} m=1
Cw36 pbr vss {cwire} m=1
.ends
"""

LIMITS = """[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = { res_scale = 1.0, cap_scale = 1.0 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { res_scale = 1.2, cap_scale = 1.2 }
"""


def corner(tmp_path):
    return Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


# Known distribution, worst copies found in either order
def test_spread_of_known_currents():
    figures = bias_spread.spread([5e-6, 10e-6, 15e-6], 10e-6)
    assert figures["mean"] == pytest.approx(1.0)
    assert figures["sigma"] == pytest.approx(0.5)
    assert (figures["lowest"], figures["lowest_copy"]) == (pytest.approx(0.5), 1)
    assert (figures["highest"], figures["highest_copy"]) == (pytest.approx(1.5), 3)
    reverse = bias_spread.spread([15e-6, 10e-6, 5e-6], 10e-6)
    assert (reverse["lowest_copy"], reverse["highest_copy"]) == (3, 1)


def test_spread_is_over_the_seed_free_current():
    figures = bias_spread.spread([5e-6, 10e-6, 15e-6], 20e-6)
    assert figures["mean"] == pytest.approx(0.5)
    assert figures["lowest"] == pytest.approx(0.25)


@pytest.mark.parametrize("currents, free", [([1e-6], 1e-6), ([1e-6, np.nan], 1e-6), ([1e-6, 2e-6], 0.0),
                                            ([1e-6, 2e-6], -1e-6), ([], 1e-6)])
def test_spread_fails_on_bad_input(currents, free):
    with pytest.raises(ValueError):
        bias_spread.spread(currents, free)


def test_linear_sum_of_known_shifts():
    assert bias_spread.linear_sum([10.3e-6, 9.6e-6], 10e-6) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        bias_spread.linear_sum([np.inf], 10e-6)


# Offsets on every device of a renamed cell
def test_offsets_written_on_every_device():
    ports, body = bias_spread.subckt(CELL, "bias")
    assert ports == ["en", "ib_cp", "vdd", "vss"]
    text = bias_spread.with_offsets(body, ports, "bias_copy3", {"Nn1a": 0.015, "Nn1b": -0.0075})
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_copy3 en ib_cp vdd vss"
    assert lines[1].endswith("delvtrand=1.500000e-02")
    assert lines[2].endswith("delvtrand=-7.500000e-03")
    assert "delvtrand" not in lines[3] and lines[-1] == ".ends"


@pytest.mark.parametrize("offsets", [{"Nn1a": 0.01}, {"Nn1a": 0.01, "Nn1b": 0.0, "Nn9": 0.0}])
def test_offsets_fail_on_missing_or_unknown_device(offsets):
    ports, body = bias_spread.subckt(CELL, "bias")
    with pytest.raises(ValueError):
        bias_spread.with_offsets(body, ports, "bias_copy1", offsets)


def test_offsets_fail_on_a_device_that_has_one():
    ports, body = bias_spread.subckt(CELL.replace("nfin=32\nNn1b", "nfin=32 delvtrand=0.01\nNn1b"), "bias")
    with pytest.raises(ValueError, match="already"):
        bias_spread.with_offsets(body, ports, "bias_copy1", {"Nn1a": 0.0, "Nn1b": 0.0})


def test_subckt_fails_on_missing_or_unclosed_cell():
    with pytest.raises(ValueError):
        bias_spread.subckt(CELL, "nokit_cell")
    with pytest.raises(ValueError, match="no .ends"):
        bias_spread.subckt(CELL.replace(".ends", ""), "bias")


# Draws with a fixed seed
def test_draws_repeat_with_the_seed_and_carry_the_sigma():
    names = [f"N{index}" for index in range(10)]
    first = bias_spread.draws(names, 2000, 1)
    assert first[5] == bias_spread.draws(names, 2000, 1)[5]
    assert first[5] != bias_spread.draws(names, 2000, 2)[5]
    values = np.array([[row[name] for name in names] for row in first])
    assert values.std() == pytest.approx(0.015, rel=0.03)
    assert abs(values.mean()) < 1e-3


def test_single_offsets_move_one_device_each():
    sets = bias_spread.single_offsets(["Na", "Nb", "Nc"])
    assert [sorted(name for name, value in row.items() if value) for row in sets] == [["Na"], ["Nb"], ["Nc"]]
    assert sets[1]["Nb"] == pytest.approx(0.015)


# The pump's reference diode
def test_diode_load_takes_the_stack_and_its_wire_loads():
    text = bias_spread.diode_load(PUMP)
    lines = text.splitlines()
    assert lines[0] == ".subckt pump_diode ibias vdd vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["Npb0", "Npb1", "Npb2", "Rpb", "Cw1", "Cw2", "Cw36"]


@pytest.mark.parametrize("cut", ["Rpb vdd pbr {5k*res_scale} m=1\n", "Cw2 pb vss {cwire} m=1\n"])
def test_diode_load_fails_on_a_missing_part(cut):
    with pytest.raises(ValueError):
        bias_spread.diode_load(PUMP.replace(cut, ""))


# Deck and settled currents
def test_deck_ties_each_copy_to_its_own_diode(tmp_path):
    sets = [{"Nn1a": 0.0, "Nn1b": 0.0}, {"Nn1a": 0.01, "Nn1b": 0.0}]
    text, vectors = bias_spread.deck(corner(tmp_path), CELL, PUMP, sets, transient=False)
    assert vectors == ["i(vm1)", "i(vm2)"]
    assert "X2 en ib2 vdd vss bias_copy2" in text
    assert "Vm2 d2 ib2 0" in text and "Xd2 d2 vdd vss pump_diode" in text
    assert "dc Ven 0.7 0.7 1" in text and "Ven en vss dc 0.7" in text
    swept, _ = bias_spread.deck(corner(tmp_path), CELL, PUMP, sets, transient=False, sweep=True)
    assert "dc Vdd 0 0.7 0.05" in swept and "Ven en vdd 0" in swept


def test_deck_fails_on_an_unknown_port(tmp_path):
    cell = CELL.replace(".subckt bias en ib_cp vdd vss", ".subckt bias en ib_cp ib_extra vdd vss")
    with pytest.raises(ValueError, match="ib_extra"):
        bias_spread.deck(corner(tmp_path), cell, PUMP, [{"Nn1a": 0.0, "Nn1b": 0.0}], transient=False)


def test_settled_currents_average_the_end_of_a_transient():
    time = np.linspace(0, 30e-9, 3001)
    table = {"time": time, "i(vm1)": 10e-6 * (1 - np.exp(-time / 1e-9)), "i(vm2)": np.full_like(time, 4e-6)}
    currents = bias_spread.settled_currents(table, ["i(vm1)", "i(vm2)"], transient=True, vdd=0.7)
    assert currents == pytest.approx([10e-6, 4e-6], rel=1e-6)


def test_settled_currents_take_the_point_at_vdd():
    table = {"v-sweep": np.array([0.0, 0.35, 0.7]), "i(vm1)": np.array([0.0, 2e-6, 10e-6])}
    assert bias_spread.settled_currents(table, ["i(vm1)"], transient=False, vdd=0.7) == pytest.approx([10e-6])
    with pytest.raises(ngspice.SimulationError, match="did not reach"):
        bias_spread.settled_currents(table, ["i(vm1)"], transient=False, vdd=0.735)


def test_settled_currents_fail_when_still_moving_or_missing():
    time = np.linspace(0, 30e-9, 3001)
    table = {"time": time, "i(vm1)": 10e-6 * time / 30e-9}
    with pytest.raises(ngspice.SimulationError, match="still moves"):
        bias_spread.settled_currents(table, ["i(vm1)"], transient=True, vdd=0.7)
    with pytest.raises(ngspice.SimulationError, match="no column"):
        bias_spread.settled_currents(table, ["i(vm2)"], transient=True, vdd=0.7)


# Corners from the locked limits
def test_corner_values_from_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    values = bias_spread.corner_values(limits, "ss")
    assert values == {"process": "ss", "vdd": 0.665, "temp": 125.0, "res_scale": 1.2, "cap_scale": 1.2}


def test_corner_values_fail_on_missing_corner_or_field(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    with pytest.raises(ValueError):
        bias_spread.corner_values(limits, "ff")
    limits.write_text(LIMITS.replace("vdd = 0.665\n", ""))
    with pytest.raises(ValueError, match="lacks"):
        bias_spread.corner_values(limits, "ss")
