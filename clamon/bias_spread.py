"""Bias current spread under mismatch"""
import argparse
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from clamon import ROOT, ngspice
from clamon.corner import Corner
from clamon.mismatch import SIGMA_V

DECK = ROOT / "benches" / "bias_spread.spice"
COPIES = 60
SEED = 1
LOAD_DEVICES = ("Npb0", "Npb1", "Npb2", "Rpb")
RAMP = 1e-9
SWEEP_STEPS = 14
MAXSTEP = 50e-12
STOP = 30e-9
SETTLED = 0.01
AVERAGE = 2e-9
LIMITS = ROOT / "signoff" / "clamon.limits.toml"


def subckt(text, name):
    """Ports and lines of one .subckt of a netlist, the .subckt and .ends lines left out."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of .subckt {name}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"^\s*\.subckt\b", lines[end], re.I):
            raise ValueError(f"nested .subckt in {name}")
        if re.match(r"^\s*\.ends\b", lines[end], re.I):
            ports = lines[start].split()[2:]
            body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
            return ports, body
    raise ValueError(f"no .ends for {name}")


def devices(body):
    """Names of the transistors (N instances) in the lines of a cell."""
    names = [line.split()[0] for line in body if line[:1] in "Nn"]
    if not names:
        raise ValueError("no devices in the cell")
    if len(set(name.lower() for name in names)) != len(names):
        raise ValueError("device names repeat in the cell")
    return names


def with_offsets(body, ports, name, offsets):
    """Text of the cell renamed to name, with each device's threshold offset in volts from offsets."""
    names = devices(body)
    missing = sorted(set(names) - set(offsets))
    extra = sorted(set(offsets) - set(names))
    if missing or extra:
        raise ValueError(f"no offset for {missing}, no device for {extra}")
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body:
        if line[:1] in "Nn":
            if "delvtrand" in line.lower():
                raise ValueError(f"device already has an offset: {line.strip()}")
            line = f"{line} delvtrand={offsets[line.split()[0]]:.6e}"
        lines.append(line)
    return "\n".join(lines + [".ends"])


def diode_load(text):
    """The pump's reference diode stack as .subckt pump_diode, with the wire loads of its inner nets."""
    ports, body = subckt(text, "cp")
    if "ibias" not in ports:
        raise ValueError("the pump has no ibias port")
    picked = {}
    for line in body:
        name = line.split()[0]
        if name in LOAD_DEVICES:
            picked[name] = line
    missing = [name for name in LOAD_DEVICES if name not in picked]
    if missing:
        raise ValueError(f"the pump has no {', '.join(missing)}")
    nets = {net for line in picked.values() for net in line.split()[1:5 if line[:1] in "Nn" else 3]}
    inner = nets - {"ibias", "vdd", "vss"}
    loads = [line for line in body if line[:1] in "Cc" and line.split()[1] in inner and line.split()[2] == "vss"]
    if {line.split()[1] for line in loads} != inner:
        raise ValueError(f"no wire load found on {sorted(inner - {line.split()[1] for line in loads})}")
    lines = [".subckt pump_diode ibias vdd vss"] + [picked[name] for name in LOAD_DEVICES] + loads + [".ends"]
    return "\n".join(lines)


def draws(names, copies, seed, sigma=SIGMA_V):
    """Offsets of every device of every copy, one row a copy, from a normal draw with a fixed seed."""
    if copies < 1:
        raise ValueError("at least one copy is needed")
    values = np.random.default_rng(seed).normal(0.0, sigma, (copies, len(names)))
    return [dict(zip(names, row)) for row in values]


def single_offsets(names, step=SIGMA_V):
    """One offset set for each device, with that device alone at +step."""
    return [{other: (step if other == name else 0.0) for other in names} for name in names]


def spread(currents, free):
    """Distribution of currents over the seed-free current: mean, sigma, lowest, highest and their copies."""
    currents = np.asarray(currents, float)
    if currents.ndim != 1 or currents.size < 2:
        raise ValueError("at least two copies are needed for a spread")
    if not np.all(np.isfinite(currents)) or not np.isfinite(free) or free <= 0:
        raise ValueError("currents must be finite and the seed-free current positive")
    ratio = currents / free
    return {"mean": float(ratio.mean()), "sigma": float(ratio.std(ddof=1)),
            "lowest": float(ratio.min()), "highest": float(ratio.max()),
            "lowest_copy": int(ratio.argmin()) + 1, "highest_copy": int(ratio.argmax()) + 1}


def linear_sum(currents, free):
    """Square root of the summed squares of each one-device shift over the seed-free current."""
    currents = np.asarray(currents, float)
    if currents.size == 0 or not np.all(np.isfinite(currents)) or not np.isfinite(free) or free <= 0:
        raise ValueError("currents must be finite and the seed-free current positive")
    return float(np.sqrt(np.sum((currents / free - 1) ** 2)))


def kit():
    """Model cards folder and OSDI file of the kit under PDK_ROOT; a missing one fails."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    cards = Path(root) / "asap7" / "models" / "ngspice"
    osdi = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for path in (cards, osdi):
        if not path.exists():
            raise SystemExit(f"missing {path}")
    return cards, osdi


def corner_values(limits, name):
    """Process, vdd, temperature and passive scales of one corner of the locked limits."""
    found = [entry for entry in tomllib.loads(Path(limits).read_text()).get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise ValueError(f"{limits}: {len(found)} corners named {name}")
    entry = found[0]
    try:
        return {"process": str(entry["process"]), "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                "res_scale": float(entry["params"]["res_scale"]), "cap_scale": float(entry["params"]["cap_scale"])}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{limits}: corner {name} lacks {error}") from None


def harness_corner(name, netlist, folder, temp=None, limits=LIMITS):
    """Corner for a run outside signoff: a header of the corner's cards and values and the kit's OSDI."""
    values = corner_values(limits, name)
    if temp is not None:
        values["temp"] = float(temp)
    cards, osdi = kit()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    card = cards / f"7nm_{values['process'].upper()}.pm"
    if not card.exists():
        raise SystemExit(f"missing {card}")
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {name}", f".include {card}", f".temp {values['temp']:g}",
                                  f".param vdd={values['vdd']:g}", f".param res_scale={values['res_scale']:g}",
                                  f".param cap_scale={values['cap_scale']:g}"]) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return Corner(name, values["process"], values["vdd"], values["temp"], values["res_scale"],
                  values["cap_scale"], header, Path(netlist).resolve(), folder)


def deck(corner, bias_text, pump_text, offsets, transient, sweep=False):
    """Deck text and vector names: one bias copy for each offset set, each into its own diode stack."""
    ports, body = subckt(bias_text, "bias")
    for port in ("en", "ib_cp", "vdd", "vss"):
        if port not in ports:
            raise ValueError(f"the bias cell has no port {port}")
    unknown = sorted(set(ports) - {"en", "ib_cp", "ib_pre", "vdd", "vss"})
    if unknown:
        raise ValueError(f"the bias cell has ports {unknown} that the deck does not know")
    cells, copies, vectors = [], [], []
    for index, values in enumerate(offsets, 1):
        cells.append(with_offsets(body, ports, f"bias_copy{index}", values))
        # Tie ib_pre, where the cell still has it, to vdd, because only ib_cp is measured
        pins = {"en": "en", "ib_cp": f"ib{index}", "ib_pre": "vdd", "vdd": "vdd", "vss": "vss"}
        copies += [f"X{index} {' '.join(pins[port] for port in ports)} bias_copy{index}",
                   f"Vm{index} d{index} ib{index} 0",
                   f"Xd{index} d{index} vdd vss pump_diode"]
        vectors.append(f"i(vm{index})")
    supply, enable, analysis = f"dc {corner.vdd}", f"Ven en vss dc {corner.vdd}", f"dc Ven {corner.vdd:g} {corner.vdd:g} 1"
    if sweep:
        # Sweep the supply up from zero, so that each point starts from the one below and every copy
        # comes up through its start-up as on a slow ramp
        supply, enable, analysis = "dc 0", "Ven en vdd 0", f"dc Vdd 0 {corner.vdd:g} {corner.vdd / SWEEP_STEPS:.6g}"
    if transient:
        # Start from every node at zero with the supply and en ramped together, because the operating point
        # with en low does not converge for many copies
        supply, enable = f"pwl(0 0 {RAMP:.3e} {corner.vdd})", "Ven en vdd 0"
        analysis = f"tran 5p {STOP:.3e} 0 {MAXSTEP:.3e} uic"
    values = {"SUPPLY": supply, "ENABLE": enable, "LOAD": diode_load(pump_text),
              "CELLS": "\n\n".join(cells), "COPIES": "\n".join(copies), "ANALYSIS": analysis,
              "DATA": "spread.txt", "VECTORS": " ".join(vectors)}
    return ngspice.fill(DECK, values), vectors


def settled_currents(table, vectors, transient, vdd):
    """Each copy's current: the DC point at vdd, or the transient's average over its last AVERAGE."""
    missing = [name for name in vectors if name not in table]
    if missing:
        raise ngspice.SimulationError(f"bias_spread: no column {', '.join(missing[:3])}")
    if not transient:
        if "v-sweep" not in table or abs(table["v-sweep"][-1] - vdd) > 1e-6 * vdd:
            raise ngspice.SimulationError("bias_spread: the supply sweep did not reach vdd")
        return np.array([float(table[name][-1]) for name in vectors])
    time = table["time"]
    last = time >= time[-1] - AVERAGE
    before = (time >= time[-1] - 2 * AVERAGE) & ~last
    if last.sum() < 2 or before.sum() < 2:
        raise ngspice.SimulationError("bias_spread: too few points to average")
    currents = []
    for index, name in enumerate(vectors, 1):
        now, earlier = table[name][last].mean(), table[name][before].mean()
        if abs(now - earlier) > SETTLED * abs(now):
            raise ngspice.SimulationError(f"copy {index}: I_b still moves ({earlier:.4g} to {now:.4g} A)")
        currents.append(now)
    return np.array(currents)


def measure(corner, bias_text, pump_text, copies=COPIES, seed=SEED, transient=False, name="spread"):
    """Seed-free current, the spread over copies and the one-device linear sum, from one ngspice session."""
    _, body = subckt(bias_text, "bias")
    names = devices(body)
    sets = [{device: 0.0 for device in names}] + single_offsets(names) + draws(names, copies, seed)
    text, vectors = deck(corner, bias_text, pump_text, sets, transient)
    try:
        _, table = ngspice.run(corner, name, text, stop=STOP if transient else None, data="spread.txt")
    except ngspice.SimulationError:
        if transient:
            raise
        # One operating point of many copies can fail where a sweep from zero converges, so try that once
        ngspice.progress(f"bias_spread {corner.name}: operating point failed, sweeping the supply up from zero")
        text, vectors = deck(corner, bias_text, pump_text, sets, transient, sweep=True)
        _, table = ngspice.run(corner, f"{name}_sweep", text, data="spread.txt")
    currents = settled_currents(table, vectors, transient, corner.vdd)
    free = float(currents[0])
    if not free > 0:
        raise ngspice.SimulationError(f"bias_spread: seed-free current {free:.4g} A")
    singles = currents[1:1 + len(names)]
    figures = spread(currents[1 + len(names):], free)
    figures.update({"free_ua": free * 1e6, "linear_sigma": linear_sum(singles, free), "copies": copies,
                    "seed": seed})
    shifts = {device: float(current / free - 1) for device, current in zip(names, singles)}
    return figures, shifts, currents[1 + len(names):] / free


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clamon.bias_spread")
    parser.add_argument("--corner", required=True, choices=("tt", "ss", "ff"))
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own")
    parser.add_argument("--cells", type=Path, default=ROOT / "build" / "cells" / "bias.spice")
    parser.add_argument("--pump", type=Path, default=ROOT / "build" / "cells" / "cp.spice")
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--transient", action="store_true", help="start every copy from a supply ramp with en tied to it")
    parser.add_argument("--out", type=Path)
    options = parser.parse_args(argv)

    folder = options.out or ROOT / "build" / "bias_spread" / options.corner
    corner = harness_corner(options.corner, options.cells, folder, options.temp)
    mode = "transient from a supply ramp" if options.transient else "DC operating point"
    ngspice.progress(f"bias_spread {corner.name} at {corner.temp:g} C: {options.copies} copies, seed {options.seed}, {mode}")
    figures, shifts, ratios = measure(corner, options.cells.read_text(), options.pump.read_text(),
                                      options.copies, options.seed, options.transient)

    # Report the one-device shifts, then the spread
    for device, shift in shifts.items():
        ngspice.progress(f"{device} at +{SIGMA_V * 1e3:.0f} mV: I_b {100 * shift:+.1f}%")
    ngspice.progress("copies over seed-free: " + " ".join(f"{ratio:.3f}" for ratio in ratios))
    print(f"corner {corner.name}: seed-free I_b {figures['free_ua']:.3f} uA, linear sum {100 * figures['linear_sigma']:.1f}%")
    print(f"{figures['copies']} copies: mean {figures['mean']:.3f}, sigma {100 * figures['sigma']:.1f}%, "
          f"lowest {figures['lowest']:.3f} (copy {figures['lowest_copy']}), "
          f"highest {figures['highest']:.3f} (copy {figures['highest_copy']})")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sim_cpu_min {(children.ru_utime + children.ru_stime) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
