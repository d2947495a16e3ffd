# Loop bench: time-step collapse at ff at coarser steps

## What failed

With the whole IP and the reduced deck at 40 steps a ring cycle (5 ps), bench loop at ff stopped its runs early with "Timestep too small". The reduced deck at V_mid of band 8 collapsed at 80 ps, and the first whole-IP check run at 80 ps as well. The reduced deck also collapsed at 50 steps a cycle (4 ps, at 116 ps), with a first step of 0.5 ps, and with xmu = 0.45. The node named in the message changed from run to run (vc, c1, ref_in), and removing the divider, the reference path or the interpolators from the reduced deck only moved the collapse (to 293 ps, 273 ps and 9 ps). At tt and ss both decks ran through at 40 and 50 steps a cycle.

## Cause

This is the fast-corner collapse of the ring's BSIM-CMG devices that benches vco, divider and settle met before (failure notes "Fast-corner ring fails to converge", "Divider bench: time-step collapse at the fast corner" and "Settling bench: time step collapse after a switching edge"). It was not cured here.

## Fix

The reduced deck tries 50 steps a cycle first. Once one of its runs collapses, the calibration and the search start again at 2 ps, so that the band search never mixes two steps, and the whole IP then starts at 66 steps a cycle (3.03 ps) without trying 50. A whole IP that collapses repeats its checks at the next finer step. The collapsed first run at ff took 9 s of wall-clock time (bench loop at ff, 19:49 UTC).

The search aims above N f_ref by the whole IP's slowdown at its step less the reduced deck's at its own, so it aims lower when the reduced deck falls back to 2 ps.

## Still open

The main run at ff takes about 15 CPU-minutes at 3.03 ps, so bench loop at ff gains only the smaller cuts of the failure note "Loop bench: transistor run over its CPU budget".
