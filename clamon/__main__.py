"""Bench entry point: python -m clamon MODE"""
import importlib
import math
import resource
import sys

from clamon.corner import from_environment

MODES = ("vco", "interp", "settle", "loop", "divider", "pump", "bias", "logic", "drift", "model",
         "interp_mismatch", "jitter", "pump_mismatch", "flow")

# Benches that no corner bears on
NO_CORNER = ("logic", "flow")


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python -m clamon {{{','.join(MODES)}}}", file=sys.stderr)
        return 2
    module = importlib.import_module(f"clamon.bench_{argv[1]}")
    figures = module.run(None if argv[1] in NO_CORNER else from_environment())

    # Report the CPU time of the simulators this bench started, and of the script itself
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["sim_cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    figures["script_cpu_min"] = (own.ru_utime + own.ru_stime) / 60

    # Print figures for signoff, and fail on any that is not a number
    bad = []
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
        if not math.isfinite(value):
            bad.append(name)
    if bad:
        print(f"{argv[1]}: no finite value for {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
