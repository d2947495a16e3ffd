"""ngspice runs for the benches"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from clamon import ROOT

WIRE_LOAD = "0.15f"
THREADS = re.compile(r"num_threads\s*=\s*(?!1\b)", re.I)
PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|^undefined parameter|unable to open|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def fill(path, values):
    """Deck text of a bench file with each @NAME@ replaced by values[NAME].

    Every placeholder in the file must have a value and every value a placeholder, so that a renamed
    node or a stale key fails here rather than as a silently unconnected source.
    """
    text = Path(path).read_text()
    found = set(PLACEHOLDER.findall(text))
    missing = sorted(found - set(values))
    unused = sorted(set(values) - found)
    if missing or unused:
        raise ValueError(f"{Path(path).name}: no value for {missing}, no placeholder for {unused}")
    text = PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)
    if "@" in text:
        raise ValueError(f"{Path(path).name}: malformed placeholder left after filling")
    return text


def deck(corner, title, body, levels=(), cwire=WIRE_LOAD, seed=None):
    """Deck text: the corner's header and cells, the hand-written levels, then the body.

    seed: the random seed of agauss draws (mismatch). It is written ahead of the header, because the
    header sets a seed too and ngspice keeps the first one it reads.
    cwire: the wire load of every local net. The ring cells (ring_stage, band_cap) take cwire_ring
    and the fine interpolator (interp) takes cwire_fine, both equal to cwire unless the header sets
    them (signoff --at cwire_ring=0.30f).
    """
    lines = [f"* {title}"]
    # One thread a run, ahead of any control section of the body. ngspice runs the device models on two
    # OpenMP threads unless told otherwise, which cost a fifth more CPU for a third less wall time on a
    # monitor deck measured alone, and signoff already fills every core with runs side by side.
    lines += [".control", "set num_threads=1", ".endc"]
    if THREADS.search(body):
        raise ValueError(f"{title}: the deck sets num_threads to other than 1")
    if seed is not None:
        if not isinstance(seed, int) or seed < 1:
            raise ValueError(f"seed must be a positive integer, not {seed!r}")
        lines.append(f".option seed={seed}")
    # Wire loads ahead of the header, because ngspice keeps the last .param of a name and the header
    # carries any --at override (cwire_ring=0.30f). Both block loads follow cwire unless set.
    lines += [f".param cwire={cwire}", ".param cwire_ring={cwire}", ".param cwire_fine={cwire}"]
    lines += [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels]
    return "\n".join(lines) + "\n" + body.strip("\n") + "\n.end\n"


def run(corner, name, body, levels=(), stop=None, data=None, cwire=WIRE_LOAD, timeout=None, seed=None):
    """Run one deck in the corner's folder and return its log.

    stop: the transient's end time, checked against the last time in the data file, because ngspice
    can abort a transient and still exit 0. data: the file that the deck's wrdata writes.
    """
    folder = Path(corner.folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck(corner, name, body, levels, cwire, seed))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              timeout=timeout)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    if data is not None:
        table = read_table(folder / data)
        if stop is not None and table["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: transient stopped at {table['time'][-1]:.4g} s of {stop:.4g} s; see {log}")
        return text, table
    return text


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if not names or values.size == 0 or values.shape[1] != len(names):
        raise SimulationError(f"garbled data file {path}")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def progress(message):
    """Progress line for the bench log; never 'name = value', which signoff reads as a figure."""
    print(message.replace("=", ":"), file=sys.stderr, flush=True)
