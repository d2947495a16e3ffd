# Control deck with the dump-node pump read a runaway up current

## What failed

After the pump was changed to the dump-node design, bench jitter's control deck still set up on alone, then down on alone, then both on, each at its own operating point. At tt it read 259.96 µA up against 47.79 µA down at code 4 (bench jitter at tt with the old control section, schematic). The bench took the smaller current as Icp, so the figure did not show the fault, but the on-state noise came from a point that never occurs at lock.

## Cause

With up on alone, nothing sinks the up current on dump except the down source, which now works into vctrl. The amplifier saw dump fall and drove the up-source gate vp towards ground until the up source left saturation. With both switches on, dump has only its capacitors and the off switches' leakage, so its voltage and vp were set by leakage. At lock neither state lasts: the switches leave dump for about 50 ps a cycle, and vp does not move in that time.

## Fix

The deck runs the idle state first, with the dump loop closed, and then holds vp and dump at their idle values through two noiseless resistors that the control section drops from 1 TΩ to 1 mΩ. The up and down currents and the on-state noise come from the held state, which gives 45.41 µA up and 45.38 µA down at tt, both from Newton iteration (bench jitter, tt, schematic). The old deck's 47.79 µA down current came from the 20 ns transient it needed for a point with one switch on, which reads a spurious current into vctrl (failure note "Control-path noise analysis has no operating point at ff").
