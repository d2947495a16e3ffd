# Cal diode holding the up-source gate outside cal

## What failed

In the first draft of the fifteen-leg pump, the diode that sets the up-source gate in cal (Npr1 and Npr2, gate and drain on vp) ran from vdd with only a foot switch under its nmos feed. With cal low and vctrl held at the top of the window at ss (0.515 V), dump sat at 0.21 V instead of near vctrl and vp stayed at 0.34 V at code 6 (one pump with its bias cell and presets, the detector idle, a scratch deck outside the benches).

## Cause

With the foot switch off the diode still conducts from vdd into vp as soon as vp falls below about VDD - |Vt|, and the amplifier's output stage, a few microamperes of slvt mirrors, can't pull it lower. The up source then can't reach the down current, so dump falls until the two meet.

## Fix

A head switch (Nprs, 16 fins, gate calb) sits between vdd and the diode, so outside cal the diode carries nothing. The same deck then gave dump 24 mV under vctrl at code 6 at ss, against 21 mV for the landed pump at code 8. Above about 90 µA the up source itself runs out of headroom there (dump 50 mV under vctrl at code 9), which only the seed-free pump at high codes asks for.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
