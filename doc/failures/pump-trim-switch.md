# Trim switches starved the pump reference

## What failed

At code 8 the pump delivered 9.7 uA instead of 80 uA (pump DC sweep of vctrl at tt, transistor netlist of the pump cell with a 10 uA bias source). A later version with slvt switches reached 37 uA.

## Cause

Each binary leg of the reference mirror reached the pump's nmos diode (about 0.37 V) through an nmos switch whose gate was the trim bit. With its source on the diode, the switch had only 0.3 V of gate drive and ran as a source follower near threshold, so it set the leg current instead of the mirror.

## Fix

The trim switch is now a pmos at the top of each leg, driven by a static inverter from its trim bit. The reference diode has an always-on pmos of the same fin density at its top, so both branches drop the same voltage and the leg ratio holds.
