"""Wire loads of the ring and fine interpolator"""
import re

import pytest

from clamon import ROOT, ngspice
from clamon.corner import Corner

CELLS = """* three wire loads
.subckt loads a vss
Cw1 a vss {cwire} m=1
Cw2 a vss {cwire_ring} m=1
Cw3 a vss {cwire_fine} m=1
.ends
"""
BODY = "\n".join(["V1 a 0 0.7", "X1 a 0 loads", ".control", "op",
                  "print @c.x1.cw1[capacitance] @c.x1.cw2[capacitance] @c.x1.cw3[capacitance]", ".endc"])
WIRE_CAP = re.compile(r"\{name=(Cw\d+) value=\\\{(\w+)\\\}")


def corner(tmp_path, header_text="* tt\n"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, header, netlist, tmp_path)


def capacitances(tmp_path, header_text):
    text = ngspice.run(corner(tmp_path, header_text), "loads", BODY)
    # Values in fF, because pytest.approx would pass any femtofarads within its absolute tolerance
    found = dict(re.findall(r"@c\.x1\.(cw\d)\[capacitance\]\s*=\s*(\S+)", text))
    assert sorted(found) == ["cw1", "cw2", "cw3"], text
    return [float(found[name]) * 1e15 for name in ("cw1", "cw2", "cw3")]


# Deck text
def test_block_loads_default_to_cwire_ahead_of_the_header(tmp_path):
    lines = ngspice.deck(corner(tmp_path), "bench", "R1 a 0 1k").splitlines()
    header = lines.index(f".include {tmp_path / 'header.spice'}")
    assert lines[4:header] == [".param cwire=0.15f", ".param cwire_ring={cwire}", ".param cwire_fine={cwire}"]
    assert lines[header + 1] == f".include {tmp_path / 'cells.spice'}"


def test_seed_stays_first_with_the_wire_loads(tmp_path):
    lines = ngspice.deck(corner(tmp_path), "bench", "R1 a 0 1k", seed=5).splitlines()
    assert lines[4] == ".option seed=5"
    assert lines[5] == ".param cwire=0.15f"


def test_deck_takes_another_global_load(tmp_path):
    text = ngspice.deck(corner(tmp_path), "bench", "R1 a 0 1k", cwire="0.2f")
    assert ".param cwire=0.2f\n" in text
    assert ".param cwire=0.15f" not in text


# ngspice keeps the last .param of a name
def test_defaults_reach_every_capacitor(tmp_path):
    assert capacitances(tmp_path, "* tt\n") == pytest.approx([0.15, 0.15, 0.15], rel=1e-6)


def test_header_doubles_the_ring_load_only(tmp_path):
    loads = capacitances(tmp_path, "* tt\n.param cwire_ring=0.30f\n")
    assert loads == pytest.approx([0.15, 0.30, 0.15], rel=1e-6)


def test_header_doubles_the_fine_load_only(tmp_path):
    loads = capacitances(tmp_path, "* tt\n.param cwire_fine=0.30f\n")
    assert loads == pytest.approx([0.15, 0.15, 0.30], rel=1e-6)


def test_header_global_load_moves_both_blocks(tmp_path):
    loads = capacitances(tmp_path, "* tt\n.param cwire=0.45f\n")
    assert loads == pytest.approx([0.45, 0.45, 0.45], rel=1e-6)


# Schematics
@pytest.mark.parametrize("cell, count, load", [("ring_stage", 8, "cwire_ring"), ("band_cap", 15, "cwire_ring"),
                                               ("interp", 8, "cwire_fine")])
def test_block_wire_loads_use_their_own_parameter(cell, count, load):
    found = WIRE_CAP.findall((ROOT / "cells" / f"{cell}.sch").read_text())
    assert len(found) == count
    assert {value for _, value in found} == {load}


def test_other_cells_keep_the_global_load():
    blocks = {"ring_stage", "band_cap", "interp"}
    others = [path for path in sorted((ROOT / "cells").glob("*.sch")) if path.stem not in blocks]
    assert len(others) >= 10
    for path in others:
        text = path.read_text()
        assert "cwire_ring" not in text and "cwire_fine" not in text, path.name
