# Arbiter reset pulse too short

## What failed

Bench interp at tt and 5.0 GHz (schematic) returned all 32 arbiter outputs low in every reference cycle, and the arbiter clock never switched. A deck of refpath alone with 60 fF on its clock output showed the reset pulse at the NAND output lasting 17 ps.

## Cause

The pulse width came from three 1-fin inverters with nothing but wire load, about 6 ps each. The 4+4 and 16+16 fin clock driver could not follow a pulse that short into the 32 arbiter clocks.

## Fix

The two inner nodes of the delay chain carry a small capacitor each (scaled with cap_scale). With 1 fF the pulse at the NAND output lasted 56 ps at tt, yet in the refpath deck at ff the clock still did not fall, because the 16+16 fin driver took about 50 ps to move 70 fF and swallowed the pulse. The clock driver is now 8+8 fins into 32+32 fins, the NAND has 4 fins and the chain capacitors are 0.8 fF. The pulse must stay under half an output period at 5 GHz at ss, because the zero-mode edge comes from a ph0 pulse of that width.
