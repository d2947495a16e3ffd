# Settling bench: time step collapse after a switching edge

## What failed

The settling run of bench settle at tt (transistor refbuf, pfd, cp, filter, bias and presets, behavioural ring and
divider) stopped with "Timestep too small ... trouble with node ref_in" a few picoseconds after an edge. At a 10 ps
maximum step it stopped at 2.007 ns, just after the first reference edge. At 20 ps it stopped at 1.031 ns, 11 ps
after the detector enable, and at 50 ps at 0.23 ns, during the start from initial conditions. A 7 ps maximum step
ran 100 ns in one deck and stopped at 176 ns in the same deck with its lines reordered. A 5 ps step has run at
every corner, but it costs about 0.59 s of CPU per simulated ns, so a whole settling run took 5 to 8 minutes.

## Cause

The collapse starts with one failed Newton step. When a long step lands in a switching edge of the detector, the
Newton iteration does not converge, and ngspice cuts the step by 8. From then on no step converges, however short,
down to 1e-23 s. The failing time did not move with the integration method (trap or gear), the matrix solver (KLU
or Sparse), reltol, abstol, vntol, gmin, rshunt, trtol or itl4, and the node named in the message is only the
first node of the deck (it was named even with refbuf removed). A deck of the detector and the behavioural divider
alone, with vc from a source, stopped at the same time, 8.28 ps, at 10 and 20 ps maximum steps and ran at 7 ps.
Without the detector the same loop deck ran.

The likely reason is in ngspice's OSDI interface, read in its source and not tested further. After a failed step
the BSIM-CMG devices are evaluated again from the last, diverged Newton iterate, whereas ngspice's built-in devices
predict from their saved states, so the retry starts from a solution that cannot converge.

## Fix

A step must never be long where a block switches, and it may be long between edges. The settling deck instances
settle_pacer (in benches/settle_vcodiv.spice) beside the behavioural divider. It connects to nothing in the loop.
Two sine pairs on their own 1 pF capacitors hold the truncation-error control to 4 to 5 ps steps within about
150 ps of every reference and feedback edge (both directions), and to about 12 ps out to 300 ps, and the maximum
step is 40 ps. The feedback windows follow the divider's own phase, so they stay on the edges while the loop
settles. The first 2.6 ns (start, enable, loop closing and the first reference edge) are paced throughout.

In a 100 ns run at tt the pacer took 8,700 time points against 20,400 at a fixed 5 ps step and 35 s of CPU
against 59 s, and every phase error stayed within 0.72 ps of the 5 ps run. The fine window must start before
the coarse steps would alias the fine sine, which is why two levels are used. A single 30 GHz pair with a
20 ps maximum step missed an edge and collapsed at 84 ns. If the paced run collapses, the bench reruns at a
fixed 5 ps and then 2.5 ps step, and keeps every log.
