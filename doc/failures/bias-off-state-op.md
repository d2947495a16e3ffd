# No operating point with en low

## What failed

The bias bench's start-up deck (bench bias, tt, schematic) stopped with "Transient op failed, timestep too small" before the transient began. The bias cell alone with en low and its outputs held by sources failed the same way, while every deck with en high converged.

## Cause

With en low, the internal nodes of the stacks (n1, n2, p3, p4, s1 to s3, oc, op) sit between two devices that are both off, so each node is set only by picoampere leakage. Gmin and source stepping both fail on these nodes with the BSIM-CMG cards.

## Fix

Every bias bench deck sets `.options rshunt=1e11`. That adds at most 3.5 pA at mid-rail to any node, which is far below the 50 nA leakage limit on vctrl and below the 0.5 nA that the bias outputs leak with en low. Decks that hold the bias cell off at their operating point need the same option.
