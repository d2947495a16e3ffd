import os, sys
def run(corner):
    print(open(corner.header).read(), file=sys.stderr)
    print(open(corner.netlist).read()[:3000], file=sys.stderr)
    print(dict((k,v) for k,v in os.environ.items() if k.startswith("SIGNOFF")), file=sys.stderr)
    raise RuntimeError("stub")
