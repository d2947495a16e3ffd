"""Threshold mismatch on cell devices"""
import dataclasses
import os
import re

SIGMA_V = 0.015
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def offsets(text, cells, sigma=SIGMA_V):
    """Cell netlist text with a random threshold offset on every device of the named cells.

    Each device line gets delvtrand drawn by ngspice's agauss with the given sigma, so every instance
    of a cell draws its own offsets. The draw follows the seed set with seeded() and the netlist's order.
    """
    cells = {cell.lower() for cell in cells}
    found = {}
    current = None
    lines = []
    for line in text.splitlines():
        opened = SUBCKT.match(line)
        if opened:
            if current is not None:
                raise ValueError(f"nested .subckt in {current}")
            current = opened.group(1).lower()
            found.setdefault(current, 0)
        elif ENDS.match(line):
            current = None
        elif current in cells and line[:1] in "Nn" and line.strip():
            if "delvtrand" in line.lower():
                raise ValueError(f"{current}: device already has an offset: {line.strip()}")
            line = f"{line} delvtrand={{agauss(0, {sigma:g}, 1)}}"
            found[current] += 1
        lines.append(line)
    if current is not None:
        raise ValueError(f"no .ends for {current}")
    missing = sorted(cell for cell in cells if not found.get(cell))
    if missing:
        raise ValueError(f"no devices found for cells {missing}")
    return "\n".join(lines) + "\n", found


def seeded(corner, seed, cells, sigma=SIGMA_V, name="mismatch"):
    """Corner whose netlist carries offsets on the named cells, drawn with the given seed.

    The seed goes into the deck ahead of the corner's header by ngspice.run(..., seed=), because
    ngspice keeps the first seed option it reads.
    """
    text, counts = offsets(corner.netlist.read_text(), cells, sigma)
    path = corner.folder / f"{name}_cells.spice"
    path.write_text(text)
    return dataclasses.replace(corner, netlist=path), counts


def chosen_seed(default, environ=None):
    """Mismatch seed of a bench: its fixed seed, or one given with --at mismatch_seed=N for a draw outside CI."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_MISMATCH_SEED")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_MISMATCH_SEED is not a number: {text!r}") from None
    if not value.is_integer() or value < 1:
        raise ValueError(f"SIGNOFF_MISMATCH_SEED must be a whole number from 1 up, not {text!r}")
    return int(value)
