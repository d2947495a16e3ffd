# Up current kicked by long one-sided pulses

## What failed

With Cc = 0.5 pF, Rz = 20 kΩ and 1 pF on dump, bench settle at tt missed model_agreement_settling with 20.56% against at most 20% (code 8). The run corrected the 194 ps starting error far faster than the model in the first cycle (62.1 ps left against the model's 102.0 ps). A 250 ps up pulse alone delivered 1.254 times the charge of a 250 ps down pulse (one pump with its bias cell and presets, vctrl at VDD/2, code 8, tt, a script outside the benches).

## Cause

During a one-sided up pulse the down source alone draws on dump, which falls by I·t/Cdump (about 21 mV in 250 ps). Rz passes the amplifier's answer straight to the up-source gate, which fell by 67 mV within the pulse, so the up current rose by a quarter while it was still on vctrl.

## Fix

Cp = 0.1 pF from vp to vdd slows that step (Rz·Cp = 1.5 ns), and Cdump is raised to 2 pF with Cc at 1 pF and Rz at 15 kΩ, which keeps the crossover between the zero and the new pole. The same 250 ps pulse then gives 1.013 times the down charge at code 8 and 1.010 at code 15, with the gate moving 3.5 and 6.0 mV.
