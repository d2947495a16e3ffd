# Settling bench: feedback edges taken in coarse steps

## What failed

In the first settling runs at tt (bench settle, with temporary detector and pump models in place of the cells
then missing), the settled phase error scattered between 5 and 14 ps from one reference cycle to the next. The
solver stepped across every feedback edge in 10 ps, the maximum step, against 3 to 4 ps on the reference edges.

## Cause

ngspice judges truncation error on capacitor charge. The behavioural divider drives fb from a voltage source
through its output resistance, and the charge on fb (wire load and detector gates, about 1 fF) is far below the
charge tolerance, so nothing shortened the step on a feedback edge. The edge reached the detector as a
10 ps staircase, and its crossing time was interpolated across one coarse step.

## Fix

A 1 pF capacitor (Cstep) sits on the source node of the behavioural edge, ahead of the output resistance. Its
charge follows the edge, so the solver takes each feedback edge in 2.5 to 4 ps steps. In the same deck the
settled error then held within 1 ps over the last 20 cycles, and the run took no longer.
