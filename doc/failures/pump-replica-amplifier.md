# Replica amplifier out of range at the window ends

## What failed

Up and down currents differed by 53% at vctrl = 0.15 V and 42% at 0.60 V (pump DC sweep at tt, transistor netlist of the pump cell, code 8).

## Cause

The replica amplifier was two five-transistor stages with their outputs in parallel. At 0.15 V the nmos pair had no tail headroom, and the pmos pair's rvt diode loads left its input devices in triode. At the top of the window the nmos pair's output could not pull the up-source gate below its own tail voltage (about 0.3 V), so the up source ran out of drive.

## Fix

Each input pair now folds both of its branch currents through slvt mirrors to a single output with a pmos source and an nmos sink, so the up-source gate swings from rail to rail. The loads are slvt to leave the input pairs their headroom. The up sources and the replica are lvt, 32 fins stacked by two, so they still deliver the down current at VDD - 0.15 V at ss.
