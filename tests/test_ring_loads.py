"""Ring bench loads"""
import re
from pathlib import Path

import pytest

from clamon import ROOT, bench_drift, bench_jitter, bench_settle, calibration, ngspice, tuning
from clamon.corner import Corner
from clamon.monitor import load_setting

DECKS = ("vco.spice", "drift.spice", "settle_ring.spice", "jitter_ring.spice")
GROUNDS = {"0", "vss"}


def _instances(text, cell):
    """Nets of every instance of one cell in a deck or subcircuit text, by instance name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] == cell:
            found[words[0].lower()] = ["gnd" if net in GROUNDS else net for net in words[1:-1]]
    return found


def _monitor():
    return (ROOT / "spice" / "monitor.spice").read_text()


def _corner(tmp_path):
    return Corner("tt", "tt", 0.7, 25, 1.0, 1.0, Path("header.spice"), tmp_path / "cells.spice", tmp_path)


# deck wiring against the monitor
@pytest.mark.parametrize("deck", DECKS)
def test_phase_buses_carry_the_interpolators_as_the_monitor_wires_them(deck):
    print(f"{deck}: phase buffers and interpolators against spice/monitor.spice")
    text = (ROOT / "benches" / deck).read_text()
    wanted = sorted(_instances(_monitor(), "interp").values())
    assert len(wanted) == 8
    assert sorted(_instances(text, "interp").values()) == wanted
    buffers = sorted(_instances(text, "phbuf").values())
    assert buffers == sorted(_instances(_monitor(), "phbuf").values())

    # no stand-in capacitor left on a bus
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            assert not re.fullmatch(r"(pb|mon)\d", words[1]), line


@pytest.mark.parametrize("deck", DECKS)
def test_every_summing_node_drives_one_arbiter_input(deck):
    print(f"{deck}: one arbiter input device on each of the 32 summing nodes")
    cell = {}
    for line in (ROOT / "build" / "cells" / "arbiter.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "N":
            cell[words[0]] = tuple(words[5:])
    assert cell["Nip"] == cell["Nin"]
    gates = []
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("narb"):
            drain, gate, source, bulk = words[1:5]
            assert {drain, source, bulk} <= GROUNDS, line
            assert tuple(words[5:]) == cell["Nip"], line
            gates.append(gate)
    assert sorted(gates) == sorted(f"p{node}" for node in range(32))


def _gate_loads(lines, renames=None):
    """Device models and sizes on each gate net, m counted as that many devices."""
    renames = renames or {}
    found = {}
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Nn"):
            continue
        count = int(next((word[2:] for word in words[5:] if word.startswith("m=")), 1))
        size = " ".join(word for word in words[5:] if not word.startswith("m="))
        gate = renames.get(words[2], words[2])
        found.setdefault(gate, []).extend([size] * count)
    return {gate: sorted(sizes) for gate, sizes in found.items()}


@pytest.mark.parametrize("deck", DECKS)
def test_reference_path_inputs_match_the_cell(deck):
    print(f"{deck}: reference path input inverters and the gates they drive, against cells/refpath")
    cell = _gate_loads((ROOT / "build" / "cells" / "refpath.spice").read_text().splitlines())
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    ours = _gate_loads([line for line in lines if line.lower().startswith("nrp")],
                       {"rpa": "pa", "rck4b": "ck4b", "rck4": "ck4"})
    assert set(ours) == {"ph0", "ph4", "pa", "ck4b", "ck4"}
    for gate in ours:
        assert ours[gate] == cell[gate], gate
    monitor = list(_instances(_monitor(), "refpath").values())
    assert monitor[0][1:3] == ["ph0", "ph4"]


# load bit levels
def test_held_levels_known_answers():
    print("setting 12 sets ld2 and ld3, setting 1 sets ld0 alone, setting 10 sets ld1 and ld3")
    assert tuning.held_levels(12, 0.7) == {"LOAD0": "0", "LOAD1": "0", "LOAD2": "0.7", "LOAD3": "0.7"}
    assert tuning.held_levels(1, 0.665) == {"LOAD0": "0.665", "LOAD1": "0", "LOAD2": "0", "LOAD3": "0"}
    assert tuning.held_levels(10, 0.7) == {"LOAD0": "0", "LOAD1": "0.7", "LOAD2": "0", "LOAD3": "0.7"}
    assert tuning.held_levels(0, 0.7) == {"LOAD0": "0", "LOAD1": "0", "LOAD2": "0", "LOAD3": "0"}


@pytest.mark.parametrize("setting", [16, -1, 2.0, True, "3", None])
def test_held_levels_reject_bad_settings(setting):
    print(f"setting {setting!r} fails")
    with pytest.raises(ValueError):
        tuning.held_levels(setting, 0.7)


def test_load_levels_switch_with_the_bands():
    print("band 15 runs first, and each bit changes where the band above ends")
    loads = [0] * 16
    loads[14] = 1
    levels = tuning.load_levels(loads, 0.7)
    points = levels["LOAD0"].split()
    assert points[:2] == ["0", "0"]
    assert points[2:6] == ["{end15}", "0", "{end15", "+"]
    assert points[6:10] == ["edge}", "0.7", "{end14}", "0.7"]
    assert points[10:13] == ["{end14", "+", "edge}"] and points[13] == "0"
    assert all("0.7" not in levels[f"LOAD{bit}"] for bit in (1, 2, 3))

    # the other way round: band 15 heavy, every later band light
    loads = [0] * 15 + [8]
    levels = tuning.load_levels(loads, 0.7)
    assert levels["LOAD3"].split()[:2] == ["0", "0.7"]
    assert levels["LOAD3"].split()[-1] == "0"
    assert levels["LOAD0"].split()[1] == "0"


def test_load_levels_reject_a_short_or_garbled_list():
    print("15 settings, or a setting out of range, fail")
    with pytest.raises(ValueError):
        tuning.load_levels([14] * 15, 0.7)
    with pytest.raises(ValueError):
        tuning.load_levels([14] * 15 + [17], 0.7)


def test_vco_deck_fills_with_the_load_bits():
    print("the band sweep deck takes four load PWLs and the runs")
    values = {"RUNS": "", **tuning.load_levels([tuning.HEAVIEST_LOAD] * 16, 0.7)}
    text = ngspice.fill(tuning.DECK, values)
    assert "vld3 lds3 0 PWL(0 0.7 {end15} 0.7" in text
    assert "vld0 lds0 0 PWL(0 0 {end15} 0" in text
    with pytest.raises(ValueError):
        ngspice.fill(tuning.DECK, {"RUNS": ""})


# load settings that each bench asks for
def test_settle_ring_deck_loads_the_band_at_n20(tmp_path):
    print("bench settle loads band 5 as the table gives it at N = 20")
    assert load_setting(5, 20) != load_setting(5, 10)
    text = calibration.ring_deck(_corner(tmp_path), 5, 0.35, 2e-9, 2e-12, 20)
    for name, level in tuning.held_levels(load_setting(5, bench_settle.DIVIDE), 0.7).items():
        bit = name[-1]
        assert f"Vld{bit} lds{bit} 0 {level}\n" in text


def test_jitter_ring_run_loads_the_band_at_n20(tmp_path, monkeypatch):
    print("bench jitter loads band 5 as the table gives it at N = 20")
    bodies = []
    monkeypatch.setattr(ngspice, "run", lambda corner, name, body, **options: bodies.append(body) or ("", {}))
    bench_jitter.ring_run(_corner(tmp_path), "ring", 5, 0.35, (0.4, 0.3), 1e-9, 1e-12)
    for name, level in tuning.held_levels(load_setting(5, bench_jitter.N), 0.7).items():
        bit = name[-1]
        assert f"vld{bit} lds{bit} 0 {level}\n" in bodies[0]


def test_drift_ring_runs_each_band_with_the_load_of_its_n(monkeypatch):
    print("bench drift runs band 5 once at N = 20 and once at N = 10, with the load of each")
    assert load_setting(5, 20) != load_setting(5, 10)
    ring = bench_drift.Ring.__new__(bench_drift.Ring)
    ring.extreme = bench_drift.HOT
    ring.points = {}
    calls = []
    monkeypatch.setattr(ring, "_run", lambda band, control, expected, load: calls.append((expected, load)) or 4e9)
    for divide in (20, 10, 20):
        ring.frequency(5, 0.3, divide)
    assert calls == [(5e9, load_setting(5, 20)), (2.5e9, load_setting(5, 10))]
