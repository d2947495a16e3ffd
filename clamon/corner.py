"""Corner of the current sign-off run"""
import math
import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    header: Path
    netlist: Path
    folder: Path


def from_environment():
    # Read what signoff sets for a command bench
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                               "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ.get("SIGNOFF_PROCESS", ""),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        res_scale=float(os.environ.get("SIGNOFF_RES_SCALE", "1")),
        cap_scale=float(os.environ.get("SIGNOFF_CAP_SCALE", "1")),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )

def output_frequency():
    text = os.environ.get("SIGNOFF_FOUT_GHZ")
    if text is None:
        raise SystemExit("SIGNOFF_FOUT_GHZ is not set")
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"SIGNOFF_FOUT_GHZ is not a number: {text!r}") from None
    if not math.isfinite(value) or not 2.0 <= value <= 6.0:
        raise SystemExit(f"SIGNOFF_FOUT_GHZ out of range: {text!r}")
    return value * 1e9
