# Trap stalls on the precharge edge

## What failed

The precharge deck (bench bias, tt, schematic) stopped at 1.044 ns with "Timestep too small", just after sel1 rose. Copy a of the presets started with vctrl at ground, and V_mid dropped to 0.14 V in a few picoseconds as the 16-fin precharge switch dumped C2 onto the V_mid node.

## Cause

The trapezoidal rule rings on that step, and its truncation-error control shrinks the step below 1e-21 s. The same deck ran with `trtol=1` or with gear.

## Fix

The precharge deck uses gear. It measures a settling that takes hundreds of nanoseconds, so the damping of gear does not bias the result. The start-up decks still use trap.
