"""Typical block figures for the logic bench until the model bench writes measured ones"""
import sys

import numpy as np

from clamon import figures

# tt figures of the schematic benches (vco, pump, bias, divider)
F_REF = 250e6
VDD = 0.7
BAND0_LOW_HZ = 1.66e9      # band 0 at 0.15 V
BAND15_HIGH_HZ = 6.42e9    # band 15 at 0.55 V
GAIN_PER_VOLT = 1.08       # relative gain at V_mid, 5.4 GHz/V at 5 GHz
CURVATURE = 0.216          # relative gain falls 8% from V_mid to each edge of the window
PUMP_UNIT_A = 10.55e-6     # 84.4 uA at code 8
PUMP_SKEW_PER_VOLT = 0.1   # up falls and down rises with vctrl, 4% apart at the window's edges
V_LO, V_MID, V_HI = 0.298, 0.350, 0.400
PRECHARGE_S = 432e-9
DIVIDER_DELAY_S = 60e-12
R, C1, C2 = 5e3, 17e-12, 0.57e-12
WINDOW = (0.15, 0.55)

SOURCE = ("written by clamon.planned from the tt figures listed in it (benches vco, pump, bias and divider, "
          "schematic); not a bench run")


def shape(vc):
    """Relative ring frequency over the control window."""
    offset = vc - V_MID
    return 1 + GAIN_PER_VOLT * offset - CURVATURE * offset ** 2


def typical():
    # Place the presets on the grid so the tables hold them exactly
    controls = sorted(set(np.round(np.arange(0.15, 0.5501, 0.025), 4)) | {V_LO, V_MID, V_HI})

    # Space the bands evenly between the two ends of the range
    low = BAND0_LOW_HZ / shape(WINDOW[0])
    high = BAND15_HIGH_HZ / shape(WINDOW[1])
    middles = low * (high / low) ** (np.arange(figures.BANDS) / (figures.BANDS - 1))
    ring = tuple(tuple(float(middle * shape(v)) for v in controls) for middle in middles)

    up = tuple(tuple(PUMP_UNIT_A * code * (1 - PUMP_SKEW_PER_VOLT * (v - V_MID)) for v in controls)
               for code in figures.CODES)
    down = tuple(tuple(PUMP_UNIT_A * code * (1 + PUMP_SKEW_PER_VOLT * (v - V_MID)) for v in controls)
                 for code in figures.CODES)
    return figures.BlockFigures(
        source=SOURCE, corner="tt", vdd=VDD, f_ref=F_REF, r=R, c1=C1, c2=C2, controls=tuple(controls),
        ring_hz=ring, pump_up=up, pump_down=down, v_lo=V_LO, v_mid=V_MID, v_hi=V_HI,
        precharge_s=PRECHARGE_S, divider_delay_s=DIVIDER_DELAY_S)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python -m clamon.planned OUTPUT.json")
    figures.save(typical(), sys.argv[1])
    print(f"planned: wrote {sys.argv[1]}")
