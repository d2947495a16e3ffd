"""Threshold mismatch on cell devices"""
import os
import subprocess
from pathlib import Path

import pytest

from clamon import mismatch, ngspice
from clamon.corner import Corner

CELLS = """** sch_path: cells/inv.sch
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
Cw y vss {cwire} m=1
.ends
.subckt buf a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4
.ends
"""


def corner(tmp_path, netlist_text=CELLS, header_text="* header\n"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, header, netlist, tmp_path)


def test_offsets_go_on_every_device_of_the_named_cell_only():
    text, counts = mismatch.offsets(CELLS, ["inv"])
    lines = text.splitlines()
    assert lines[2].endswith("delvtrand={agauss(0, 0.015, 1)}")
    assert lines[3].endswith("delvtrand={agauss(0, 0.015, 1)}")
    assert "delvtrand" not in lines[4]
    assert "delvtrand" not in lines[7]
    assert counts == {"inv": 2, "buf": 0}


def test_offsets_take_the_stated_sigma():
    text, _ = mismatch.offsets(CELLS, ["buf"], sigma=0.03)
    assert "agauss(0, 0.03, 1)" in text
    assert "agauss(0, 0.015, 1)" not in text


def test_offsets_fail_on_a_missing_cell():
    with pytest.raises(ValueError, match="nokit_cell"):
        mismatch.offsets(CELLS, ["inv", "nokit_cell"])


def test_offsets_fail_on_a_device_that_has_one():
    with pytest.raises(ValueError, match="already"):
        mismatch.offsets(CELLS.replace("nfin=4", "nfin=4 delvtrand=0.01"), ["buf"])


def test_offsets_fail_on_an_unclosed_cell():
    with pytest.raises(ValueError, match="no .ends"):
        mismatch.offsets(CELLS.rsplit(".ends", 1)[0], ["buf"])


def test_seed_goes_ahead_of_the_header(tmp_path):
    text = ngspice.deck(corner(tmp_path), "bench", "R1 a 0 1k", seed=7)
    lines = text.splitlines()
    assert lines[1:5] == [".control", "set num_threads=1", ".endc", ".option seed=7"]
    assert [line for line in lines if line.startswith(".include")][0].endswith("header.spice")


def test_seed_must_be_a_positive_integer(tmp_path):
    for seed in (0, -3, 1.5, "4"):
        with pytest.raises(ValueError):
            ngspice.deck(corner(tmp_path), "bench", "R1 a 0 1k", seed=seed)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    cards = Path(root) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    osdi = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for path in (cards, osdi):
        if not path.exists():
            pytest.fail(f"missing {path}")
    return cards, osdi


def inverter_outputs(tmp_path, seed):
    cards, osdi = kit()
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    base = corner(tmp_path, header_text=f"* tt\n.include {cards}\n.option seed=1\n.param cwire=0.15f\n")
    seeded, counts = mismatch.seeded(base, seed, ["inv"])
    assert counts["inv"] == 2
    body = "\n".join(["Vdd vdd 0 0.7", "Va a 0 0.35"] + [f"X{i} a y{i} vdd 0 inv" for i in range(3)] +
                     [".control", "op", "print v(y0) v(y1) v(y2)", ".endc"])
    text = ngspice.run(seeded, f"inverters_{seed}", body, seed=seed)
    values = {}
    for line in text.splitlines():
        if line.strip().startswith("v(y"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    assert len(values) == 3, text
    return [values[f"v(y{i})"] for i in range(3)]


def test_each_instance_draws_its_own_offset_and_a_seed_repeats(tmp_path):
    first = inverter_outputs(tmp_path, 3)
    again = inverter_outputs(tmp_path, 3)
    other = inverter_outputs(tmp_path, 4)
    assert first == again
    assert max(first) - min(first) > 0.01
    assert max(abs(a - b) for a, b in zip(first, other)) > 0.01


def test_chosen_seed_takes_the_bench_seed_or_a_given_one():
    print("mismatch: seed of the bench, or one given with --at mismatch_seed")
    assert mismatch.chosen_seed(1, {}) == 1
    assert mismatch.chosen_seed(1, {"SIGNOFF_MISMATCH_SEED": "7"}) == 7
    assert mismatch.chosen_seed(3, {"SIGNOFF_MISMATCH_SEED": "2.0"}) == 2
    for text in ("", "two", "2.5", "0", "-3"):
        with pytest.raises(ValueError, match="SIGNOFF_MISMATCH_SEED"):
            mismatch.chosen_seed(1, {"SIGNOFF_MISMATCH_SEED": text})
