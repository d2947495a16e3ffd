# Settling bench: time step collapse after a switching edge

## What failed

The settling run of bench settle at tt (transistor refbuf, pfd, cp, filter, bias and presets, behavioural ring and
divider) stopped with "Timestep too small ... trouble with node ref_in" a few picoseconds after an edge. At a 10 ps
maximum step it stopped at 2.007 ns, just after the first reference edge. At 20 ps it stopped at 1.031 ns, 11 ps
after the detector enable, and at 50 ps at 0.23 ns, during the start from initial conditions. A 7 ps maximum step
ran 100 ns in one deck, stopped at 176 ns in the same deck with its lines reordered, and ran 808 ns at ss. A 5 ps
step ran the whole 1 µs at tt but costs about 0.59 s of CPU per simulated ns, so a settling run took 5 to 10 minutes.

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
Two sine pairs on their own 1 pF capacitors drive the truncation-error control. A 40 GHz pair holds the step to
about 3 ps within 150 ps of every reference and feedback edge (both directions), a 12 GHz pair holds it to about
10 ps out to 300 ps, and the maximum step is 40 ps. The feedback windows follow the divider's own phase, so they
stay on the edges while the loop settles. The first 2.6 ns (start, enable, loop closing and the first reference
edge) are paced throughout. The coarse window must start before the fine one, because a 40 ps step would alias
the fine sine and miss the edge. A single 30 GHz pair with a 20 ps maximum step did so and collapsed at 84 ns.

The fine step had to be shorter than the 5 ps that had served. At ff the first reference edge collapsed both the
30 GHz pacer (about 4.5 ps steps) and a fixed 5 ps step at 2.006 ns, and ran at a fixed 4 ps step and with the
40 GHz pacer. Windows cut to 60 ps before and 150 ps after each edge collapsed at 24 ns at ff and 31 ns at ss,
so the blocks still switch outside that span.

With the pacer the settling run takes about 330 time points a reference cycle once the edges coincide, against
800 at a fixed 5 ps step. The pacer makes a collapse less likely, not impossible. Of the first seven whole paced
runs at the three corners, one collapsed, at ff at 52 ns, 4 ps after a falling reference edge, while an earlier
ff run with fits that differed in the fifth digit had run through. The same deck ran its first 100 ns, past that
edge, with a finer pacer (50 and 15 GHz, 30 ps maximum step). If the paced run collapses,
the bench therefore reruns with that finer pacer, then at a fixed 5 ps and 2.5 ps step, and keeps every log.

## Still open

The collapse itself is not cured, and at ff the ring runs of the same bench still collapse at 2 ps and rerun at
1 ps, and the divider collapses at 4 ps and reruns at 2 ps. A rerun at fixed steps costs the settling run two to
four times its paced time.

At ss the paced run collapses at 46.8 ns ("trouble with node ref_in"), so every run at ss is the finer pacer's from zero. In `signoff sim` of bench settle at ss, the settling run took 381.5 of the bench's 425.6 CPU-seconds: about 22 in the collapsed paced run and 360 in the 740 ns run with the finer pacer (0.49 CPU-s a simulated ns). The ring and divider fits took 34.4 and the pump start 9.7. The run at ss lasts 185 reference cycles, the point where the sampled model has settled within 2 ps plus the 20 held cycles. Its figures come from the finer pacer's run, so pacing that avoids the collapse changes the run they come from, which was not tried.

Two cures were tried on the ring runs of bench settle at ff and not kept. On the ring deck of band 9 at V_lo, which collapses at 1.643 ns at 2 ps steps, driving the monitor load bits without their 1 kΩ resistors let the run finish, and so did gear in place of trap (4.7940 and 4.7912 GHz, against 4.7947 GHz from the 1 ps rerun). The same resistor change left the runs at V_mid ± 0.15 V collapsing at 0.661 and 0.663 ns, only now "trouble with node xring.vbp" in place of "ld0", which confirms that the node in the message does not locate the fault. Gear on the settling deck at ss ran its first 60 ns without a collapse but took 1.6 times the time points and CPU of trap, which also ran through that span in this deck. In `signoff sim` of the bench at e363c44 (schematic), the settling run ran through at the coarse pacer at tt and ss, so the collapse at 46.8 ns above no longer occurs at ss. At ff it collapsed at 148.0 ns, 4 ps after a falling reference edge, and completed at the finer pacer. With the ring fit through the presets (CLAMON design, section Bench CPU time of settle and drift) the run ran through at all three corners, which may be chance, because a collapse depends on where the steps fall.
