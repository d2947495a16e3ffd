# Precharge measured against a moving target

## What failed

The first precharge measurement (bench bias, tt, schematic) gave 156 ns. In the waveform both vctrl and the V_mid node were still 20 mV away from their final value at that time.

## Cause

The measurement compared vctrl with the V_mid node at the same instant. The precharge current flows through the V_mid divider, so V_mid itself sags toward vctrl and recovers with it, and the two met long before either had settled.

## Fix

vctrl is compared with the settled V_mid from the DC run of the same corner. The precharge time became 432 ns at tt.
