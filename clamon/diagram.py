"""Datasheet block diagram"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

ANALOG = "#dce9f5"
LOGIC = "#f3e6cf"
MONITOR = "#e2f0dc"

# Block name, centre x, centre y, width, height, fill
BLOCKS = {
    "refbuf": ("Reference\nbuffer", 1.2, 6.0, 1.3, 0.8, ANALOG),
    "pfd": ("Phase-frequency\ndetector", 3.3, 6.0, 1.7, 0.8, ANALOG),
    "cp": ("Charge pump\n4-bit trim", 5.4, 6.0, 1.6, 0.8, ANALOG),
    "filter": ("Filter\nR + C1, C2", 7.4, 6.0, 1.4, 0.8, ANALOG),
    "presets": ("Presets and\ncontrol mux", 9.4, 6.0, 1.6, 0.8, ANALOG),
    "ring": ("Ring oscillator\n4 stages, 16 bands", 11.8, 6.0, 2.2, 0.8, ANALOG),
    "outbuf": ("Output\nbuffer", 14.2, 6.0, 1.2, 0.8, ANALOG),
    "bias": ("Bias\nconstant-gm", 7.4, 7.6, 1.6, 0.7, ANALOG),
    "divider": ("Divider\nTSPC 2/3 chain", 11.8, 4.3, 2.2, 0.8, ANALOG),
    "monitor": ("Phase monitor\nphase buffers, interpolators,\n16 arbiters, reference path", 7.4, 3.4, 3.6, 1.1,
                MONITOR),
    "logic": ("Calibration logic (clamon_logic)\nsequencer, band search, gain trim,\nlock detect, self-test, "
              "registers", 7.4, 1.0, 5.0, 1.1, LOGIC),
}


def edge(axes, name, side):
    _, x, y, width, height, _ = BLOCKS[name]
    return {"left": (x - width / 2, y), "right": (x + width / 2, y), "top": (x, y + height / 2),
            "bottom": (x, y - height / 2)}[side]


def arrow(axes, start, end, label=None, offset=(0, 0.12), path=None):
    points = [start] + (path or []) + [end]
    for first, second in zip(points[:-2], points[1:-1]):
        axes.plot([first[0], second[0]], [first[1], second[1]], color="0.2", linewidth=1)
    axes.annotate("", xy=points[-1], xytext=points[-2],
                  arrowprops={"arrowstyle": "-|>", "color": "0.2", "linewidth": 1, "shrinkA": 0, "shrinkB": 0})
    if label:
        middle = ((points[-2][0] + points[-1][0]) / 2 + offset[0], (points[-2][1] + points[-1][1]) / 2 + offset[1])
        axes.text(*middle, label, fontsize=7, ha="center", va="bottom", color="0.15")


def draw(output):
    figure, axes = plt.subplots(figsize=(11, 6.2), dpi=110)
    axes.set_xlim(-0.6, 16.2)
    axes.set_ylim(-0.1, 8.3)
    axes.axis("off")

    # Draw the blocks
    for text, x, y, width, height, fill in BLOCKS.values():
        axes.add_patch(FancyBboxPatch((x - width / 2, y - height / 2), width, height,
                                      boxstyle="round,pad=0.02,rounding_size=0.08",
                                      facecolor=fill, edgecolor="0.2", linewidth=1))
        axes.text(x, y, text, fontsize=7.5, ha="center", va="center")

    # Draw the loop
    arrow(axes, (-0.5, 6.0), edge(axes, "refbuf", "left"), "ref_in")
    arrow(axes, edge(axes, "refbuf", "right"), edge(axes, "pfd", "left"), "ref")
    arrow(axes, edge(axes, "pfd", "right"), edge(axes, "cp", "left"), "up, dn", offset=(0, 0.45))
    arrow(axes, edge(axes, "cp", "right"), edge(axes, "filter", "left"), "vctrl")
    arrow(axes, edge(axes, "filter", "right"), edge(axes, "presets", "left"))
    arrow(axes, edge(axes, "presets", "right"), edge(axes, "ring", "left"), "vc")
    arrow(axes, edge(axes, "ring", "right"), edge(axes, "outbuf", "left"), "clk")
    arrow(axes, edge(axes, "outbuf", "right"), (16.1, 6.0), "clk_out")
    arrow(axes, edge(axes, "ring", "bottom"), edge(axes, "divider", "top"), "clk", offset=(0.25, -0.1))
    arrow(axes, edge(axes, "divider", "left"), edge(axes, "pfd", "bottom"), "div_clk (feedback)",
          offset=(0, -0.35), path=[(3.3, 4.3)])

    # Draw the bias currents
    arrow(axes, (6.6, 7.6), (5.4, 6.4), path=[(5.4, 7.6)])
    axes.text(5.5, 7.7, "ib_cp", fontsize=7, color="0.15")
    arrow(axes, (8.2, 7.6), (9.4, 6.4), path=[(9.4, 7.6)])
    axes.text(8.6, 7.7, "ib_pre", fontsize=7, color="0.15")

    # Draw the monitor paths
    arrow(axes, (12.4, 5.6), (9.2, 3.6), "ph0 to ph7", offset=(0.9, 0.02), path=[(12.4, 5.1), (13.6, 5.1),
                                                                                 (13.6, 3.6)])
    arrow(axes, (1.2, 5.6), edge(axes, "monitor", "left"), "ref", offset=(-2.0, 0.0), path=[(1.2, 3.4)])
    arrow(axes, edge(axes, "monitor", "bottom"), edge(axes, "logic", "top"), "m0 to m31", offset=(0.6, -0.1))

    # Draw the logic connections
    arrow(axes, (0.9, 5.6), (4.9, 1.0), "ref_clk", offset=(-1.8, 0.0), path=[(0.9, 1.0)])
    arrow(axes, (12.9, 4.3), (9.9, 1.0), "div_clk", offset=(1.5, 0.0), path=[(14.6, 4.3), (14.6, 1.0)])
    arrow(axes, (9.9, 1.45), (14.3, 1.45))
    axes.text(10.1, 1.55, "en, pfd_en, sel1:sel0, t3:t0, n4:n0,\nc1 to c15, ld3:ld0, zero to the IP pins",
              fontsize=7, color="0.15", va="bottom")
    arrow(axes, (7.4, -0.05), edge(axes, "logic", "bottom"), None)
    axes.text(7.55, 0.0, "register bus (ref_clk)", fontsize=7, color="0.15", va="bottom")

    figure.tight_layout()
    figure.savefig(output)
    print(f"diagram: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python -m clamon.diagram OUTPUT.png")
    draw(sys.argv[1])
