# Top band misses 5 GHz at ss with the ring's wire load doubled

## What failed

With the wire load of the ring cells and the fine interpolator doubled (cwire_ring = cwire_fine = 0.30 fF), bench vco at ss (schematic, run 0.30/vco-ss of make wire-study, sim_cpu_min 1.49) gave 4.307 GHz as the highest frequency of the highest band, against at least 5.0 GHz for range_high. The same bench at 0.15 fF (run 0.15/vco-ss, sim_cpu_min 1.58) gave 5.274 GHz, so the row's margin went from +0.274 GHz to −0.693 GHz. No band makes 5 GHz at ss, so the bench has no value for the gain and ring power at 5 GHz and exits 1, and signoff voids the run's rows.

The bottom of the range barely moved (1.210 to 1.205 GHz), and the least band overlap rose from 11.4% to 12.0%.

## Cause

In the highest band every band_cap switch is off, so the switch-side node of each of the 15 elements (b1 to b15) floats on each phase. That node's wire capacitor is then in series with its element, and because the elements (0.678 to 3.300 fF, 20% more at ss) are several times larger, nearly all of the wire capacitor appears on the phase. In the lowest band the switches ground those nodes and the wire capacitors carry no charge, which is why the bottom of the range holds.

The vco bench script was run once more at ss on a copy of the run's netlist in which band_cap kept 0.15 fF and only ring_stage had 0.30 fF (sim_cpu_min 1.37). It gave 5.189 GHz at the top, so the ring stage's own wire loads cost 1.6% and band_cap's floating nodes the other 17%.

## What would mend it

The ring was not changed. band_cap needs mending. The highest band must run 16.1% faster at ss to reach 5.0 GHz, and 22.4% faster to keep the 5.274 GHz of the 0.15 fF run. With the frequency taken as inversely proportional to the phase's capacitance, that is 14% (or 18%) less capacitance on each phase in the highest band. The fifteen doubled wire capacitors add up to 2.25 fF on each phase, so the top band carries roughly 10 fF a phase at 0.15 fF wire load (an estimate from the frequency ratio, not a measurement). Fewer switched nodes, for example binary-weighted elements, would remove most of that load, but they change every band's step and were not tried.
