"""Liberty copies without the cells that the flow may not use"""
import argparse
import fnmatch
import gzip
import re
import sys
from pathlib import Path

CELL = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([\w$]+)"?[ \t]*\)[ \t]*\{', re.MULTILINE)
MAPPED_CELL = re.compile(r"\b(\w+_ASAP7_75t_\w+)\b")


def read(path):
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as stream:
        return stream.read()


def trim(text, drop, keep):
    """The library text without the cell groups that match drop and not keep, and the names dropped."""
    cells = list(CELL.finditer(text))
    bounds = [cell.start() for cell in cells] + [text.rindex("}")]
    parts, dropped, position = [], [], 0
    for index, cell in enumerate(cells):
        # Each cell runs to the next one, or to the end of the library for the last
        start, end = bounds[index], bounds[index + 1]
        name = cell.group(1)
        if text.count("{", start, end) != text.count("}", start, end):
            raise ValueError(f"cell {name} is not followed by the next cell")
        if any(fnmatch.fnmatchcase(name, pattern) for pattern in drop) and name not in keep:
            parts.append(text[position:start])
            dropped.append(name)
            position = end
    parts.append(text[position:])
    return "".join(parts), dropped


def platform(path):
    """Variables of the stock flow from the lines that its print targets write (NAME: value)."""
    values = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition(": ")
        if separator:
            values[name] = value.split()
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variables", type=Path, help="printout of the stock flow's variables")
    parser.add_argument("folder", type=Path, help="folder for the copies")
    args = parser.parse_args()
    values = platform(args.variables)

    # Keep the fill cells and the cells that synthesis instantiates directly, even where marked
    keep = set(values["FILL_CELLS"])
    for name in ("ADDER_MAP_FILE", "LATCH_MAP_FILE", "CLKGATE_MAP_FILE"):
        for path in values.get(name, []):
            keep.update(MAPPED_CELL.findall(Path(path).read_text()))

    # Write each library of both corners without the other cells that the platform does not use
    args.folder.mkdir(parents=True, exist_ok=True)
    for path in map(Path, values["WC_NLDM_LIB_FILES"] + values["BC_NLDM_LIB_FILES"]):
        text, dropped = trim(read(path), values["DONT_USE_CELLS"], keep)
        target = args.folder / path.name.removesuffix(".gz")
        target.write_text(text)
        print(f"trim_liberty: {target.name}, {len(dropped)} cells left out", flush=True)


if __name__ == "__main__":
    sys.exit(main())
