# Precharge slower than 100 ns

## What failed

The precharge of vctrl to V_mid takes 432 ns at tt, 618 ns at ss and 278 ns at ff (bench bias, schematic, 5 mV band, worst of a start from ground and from VDD). The aim was about 100 ns.

## Cause

V_mid comes from a divider of two 5k resistors (2.5k source resistance), and the precharge switch adds about 0.3k. With R = 5k and C1 = 17 pF in the filter, vctrl starts 0.35 V x 2.8/7.8 = 126 mV from V_mid and relaxes with (R + 2.8k) x C1 = 137 ns, so 5 mV is reached after 3.2 time constants. Reaching 5 mV in 100 ns at ss needs about 200 ohm for the divider and switch together. A 100 ohm divider draws 1.75 mA, and an amplifier buffer would leave its own offset (about 20 mV sigma from 15 mV per device) in the precharged level.

## Status

Open. The calibration holds a preset for more than 2 us (band search and gain trim) before the loop is closed, so the present times leave margin in the sequence. A faster precharge needs a buffer whose offset is trimmed out or a stiff divider that is switched in only during calibration.
