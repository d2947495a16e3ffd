"""Jitter bench: lock voltage, kick schedule and device bookkeeping"""
import numpy as np
import pytest

from clamon import bench_jitter


def test_lock_voltage():
    controls = [0.30, 0.35, 0.40]
    voltage, slope = bench_jitter.lock_voltage(controls, [4.85e9, 5.1e9, 5.35e9])
    assert voltage == pytest.approx(0.33, abs=1e-9)
    assert slope == pytest.approx(5e9, rel=1e-6)
    curved = [5e9 + 4e9 * (v - 0.33) + 20e9 * (v - 0.33) ** 2 for v in controls]
    voltage, slope = bench_jitter.lock_voltage(controls, curved)
    assert voltage == pytest.approx(0.33, abs=1e-9)
    assert slope == pytest.approx(4e9, rel=1e-6)
    with pytest.raises(ValueError):
        bench_jitter.lock_voltage(controls, [4.0e9, 4.0e9, 4.0e9])
    with pytest.raises(ValueError):
        bench_jitter.lock_voltage([0.40, 0.35, 0.30], [4.85e9, 5.1e9, 5.35e9])


def test_kick_schedule_covers_the_cycle_for_each_node():
    period = 200e-12
    times, nodes = bench_jitter.kick_schedule(1e-9, period)
    assert times.size == 3 * bench_jitter.KICKS_PER_NODE
    assert np.all(np.diff(times) > period)
    for node in range(3):
        phases = ((times[nodes == node] - 1e-9) / period) % 1
        grid = np.round(phases * bench_jitter.KICKS_PER_NODE) % bench_jitter.KICKS_PER_NODE
        assert np.unique(grid).size == bench_jitter.KICKS_PER_NODE


def test_kick_pwl_carries_the_charge():
    text = bench_jitter.kick_pwl(np.array([1e-9]), 2e-9)
    values = np.array(text.split(), float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(bench_jitter.KICK_CHARGE, rel=1e-6)


def test_ring_devices_and_the_noisy_ones(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nNx a b b b nmos_lvt l=20n nfin=2\n.ends\n"
                       ".subckt ring_stage ip in op on tp tn vbp vbn vdd vss\n"
                       "Nphp hp vbp vdd vdd pmos_slvt l=20n nfin=24\n"
                       "Npip op ip hp vdd pmos_lvt l=20n nfin=24\n"
                       "Nptp tp op vdd vdd pmos_rvt l=20n nfin=4\n"
                       "Cw1 op vss {cwire} m=1\n.ends\n")
    devices = bench_jitter.ring_devices(netlist)
    assert [device[0] for device in devices] == ["Nphp", "Npip", "Nptp"]
    assert devices[0][1] == ["hp", "vbp", "vdd", "vdd"]
    kept, left = bench_jitter.noisy_devices(devices, {"op", "hp", "fp"})
    assert [device[0] for device in kept] == ["Nphp", "Npip"]
    assert left == ["Nptp"]
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        bench_jitter.ring_devices(empty)


def test_device_sensitivity_is_source_minus_drain():
    isf = {"op": np.array([1.0, 2.0]), "hp": np.array([0.5, 0.25])}
    assert np.allclose(bench_jitter.device_sensitivity(["op", "ip", "hp", "vdd"], isf, 2), [-0.5, -1.75])
    assert np.allclose(bench_jitter.device_sensitivity(["hp", "vbp", "vdd", "vdd"], isf, 2), [-0.5, -0.25])
    with pytest.raises(ValueError):
        bench_jitter.device_sensitivity(["fp", "vbn", "vss", "vss"], isf, 2)


def test_printed_values():
    log = "noise\nup_current = 4.287529e-05\nother line = x\n"
    assert bench_jitter.printed(log, "up_current") == pytest.approx(4.287529e-05)
    with pytest.raises(Exception):
        bench_jitter.printed(log, "down_current")


def test_read_spectrum_fails_on_missing_garbled_or_off_grid_files(tmp_path):
    good = tmp_path / "good.txt"
    rows = "\n".join(f"{f:.6e} 1e-12 1e-9" for f in bench_jitter.FREQUENCIES)
    good.write_text("frequency onoise_spectrum inoise_spectrum\n" + rows + "\n")
    output, referred = bench_jitter.read_spectrum(good)
    assert output.size == bench_jitter.FREQUENCIES.size and referred[0] == pytest.approx(1e-9)
    with pytest.raises(Exception):
        bench_jitter.read_spectrum(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("frequency onoise_spectrum inoise_spectrum\n" + rows.split("\n", 1)[1] + "\n")
    with pytest.raises(Exception, match="grid"):
        bench_jitter.read_spectrum(short)
    renamed = tmp_path / "renamed.txt"
    renamed.write_text("frequency onoise inoise\n" + rows + "\n")
    with pytest.raises(Exception, match="column"):
        bench_jitter.read_spectrum(renamed)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise_spectrum inoise_spectrum\n1e4 1e-12\n")
    with pytest.raises(Exception):
        bench_jitter.read_spectrum(garbled)


def control_states(commands, vdd):
    """Switch levels and hold resistances at each op and noise command of the control section."""
    state = {"vup": 0.0, "vupb": vdd, "vdn": 0.0, "vdnb": vdd, "rhold_vp": 1e12, "rhold_dump": 1e12}
    seen = []
    for line in commands.splitlines():
        words = line.split()
        if words[0] == "alter" and words[1] in state:
            state[words[1]] = {"1m": 1e-3}.get(words[3], None) or float(words[3])
        elif words[0] in ("op", "noise"):
            seen.append((words[0], dict(state), line))
    return seen


def test_control_analyses_hold_the_idle_gate_whenever_a_switch_is_on():
    vdd = 0.7
    seen = control_states(bench_jitter.control_analyses(vdd), vdd)
    idle = [state for _, state, _ in seen if state["vup"] == 0 and state["vdn"] == 0]
    switched = [state for _, state, _ in seen if state["vup"] == vdd or state["vdn"] == vdd]
    assert idle and switched
    assert all(state["rhold_vp"] == 1e12 and state["rhold_dump"] == 1e12 for state in idle)
    assert all(state["rhold_vp"] == 1e-3 and state["rhold_dump"] == 1e-3 for state in switched)
    assert all(state["vupb"] == vdd - state["vup"] and state["vdnb"] == vdd - state["vdn"] for _, state, _ in seen)

    # the off spectrum comes from the idle state and the on spectrum from both switches on
    noises = [(state, line) for kind, state, line in seen if kind == "noise" and "v(isc) vlock" in line]
    assert [(state["vup"], state["vdn"]) for state, _ in noises] == [(0, 0), (vdd, vdd)]

    # the gate noise comes from the idle state and the up source's gm from both switches on
    gate = [state for kind, state, line in seen if kind == "noise" and "v(xcp.vp)" in line]
    gain = [state for kind, state, line in seen if kind == "noise" and "vhold_vp" in line]
    assert [(state["vup"], state["vdn"], state["rhold_vp"]) for state in gate] == [(0, 0, 1e12)]
    assert [(state["vup"], state["vdn"], state["rhold_vp"]) for state in gain] == [(vdd, vdd, 1e-3)]


def test_control_analyses_read_each_current_in_its_own_state():
    vdd = 0.7
    lines = bench_jitter.control_analyses(vdd).splitlines()
    states = control_states("\n".join(lines), vdd)
    ops = [state for kind, state, _ in states if kind == "op"]
    reads = [line for line in lines if line.startswith("let ") and "current" in line]
    assert reads == ["let off_current = i(vsense)", "let up_current = -i(vsense)", "let down_current = i(vsense)"]
    assert [(state["vup"], state["vdn"]) for state in ops[:3]] == [(0, 0), (vdd, 0), (0, vdd)]
    assert lines.index("alter vhold_vp = $idle_vp") > lines.index("set idle_vp = $&idle_vp")


def test_bounded_jitter_adds_the_gate_share_to_the_held_one():
    assert bench_jitter.bounded_jitter(5.0, 3.0, 1.0) == pytest.approx(np.sqrt(32.0))
    assert bench_jitter.bounded_jitter(5.0, 3.0, 0.0) == pytest.approx(5.0)
    assert bench_jitter.bounded_jitter(5.0, 0.0, 2.0) == pytest.approx(np.sqrt(29.0))
    with pytest.raises(ValueError):
        bench_jitter.bounded_jitter(2.0, 3.0, 1.0)
    with pytest.raises(ValueError):
        bench_jitter.bounded_jitter(5.0, 3.0, -1.0)


def test_ring_deck_saves_every_vector_that_it_writes_and_the_bench_reads():
    lines = (bench_jitter.DECKS / "jitter_ring.spice").read_text().splitlines()
    saved = [line.split()[1:] for line in lines if line.startswith("save ")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    assert len(saved) == 1 and len(written) == 1
    assert set(written[0]) <= set(saved[0])
    read = set(bench_jitter.STAGE_NETS.values()) | {f"v(ph{phase})" for phase in range(bench_jitter.HALVES)}
    assert read | {"i(vring)"} <= set(written[0])
