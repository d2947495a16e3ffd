# Zero-mode arbiter clock cut short at ss

## What failed

With the landed monitor, bench loop at ss read the monitor 2.3 to 3.5 LSB high in every cycle (monitor_error_lsb 3.54 against at most 2, transistor run, N = 20, band 15, setting 0). Bench interp at ss and 5.0 GHz gave the same picture, every known delay read 1.7 to 2.4 LSB high. With the load forced to setting 1 there, the zero slot had no arbiter clock at all and the readings were 4.1 to 4.6 LSB off. At tt and ff, and at ss and 2.5 GHz, they stayed within 0.66 LSB.

## Cause

The arbiters decide on the rising edge of their clock, which ends a self-timed reset pulse that starts when the replica node switches. In normal mode the reference stays high for more than a period, so the reset pulse always runs its full length (114 ps from ev to the clock at ss). In zero mode refpath passes a single ph0 pulse, which is high for only half a period (100 ps at 5 GHz) and shrinks to 79 ps through the replica bus at ss. The end of that pulse cut the reset short, so the zero-mode clock rose 9.8 ps (1.6 LSB) early, and the zero code was read too low. With more bus load the pulse vanished.

## Fix

The two capacitors of the reset delay chain went from 0.8 fF to 0.3 fF, so the reset pulse ends before the zero-mode pulse does. In a deck of the interp bench at ss and 5.0 GHz the zero-mode and normal clock delays then differ by 2.2 ps, and bench interp there reads the known delays −0.19 to +0.71 LSB off. Bench loop at ss then reads the monitor within 0.46 LSB (transistor run, N = 20). The latch precharge under the shorter pulse was not probed on its own, and benches interp and loop, which read the arbiters after every reset, stand for it. The note on the arbiter reset pulse (monitor-reset-pulse.md) gives the lower limit of the pulse, set by the clock driver. A zero-mode pulse stretched to a full period would remove the margin question altogether.
