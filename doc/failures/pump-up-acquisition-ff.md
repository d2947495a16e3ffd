# Up-pulse acquisition at ff

## What failed

Bench settle at ff misses model_agreement_settling when the loop acquires with up pulses. With the landed pump, raising V_mid by 14.5 mV in the bench (a change made only for this run, outside the project, on a copy of e39eab5) makes the band search at N = 20 end in band 8, 1.8% slow, where it ends in band 9, about 3% fast, and the agreement goes from 3.9% to 30.5% against 20% (schematic). The pump of record Pump under mismatch, attempt 9, whose steered presets raise V_mid by about 15 mV at ff, gives 33.6% at its own operating point. At tt and ss both start fast and agree within 4.4%.

## Cause

Not established. The run follows the sampled model with 0.8 to 0.9 of the pump current, so the up current in a train of 200 to 300 ps up pulses at ff falls short of the current the bench measures with down held. Lone up pulses do not show it (record Pump under mismatch: pump_mismatch's pulsed up current is 48.0 µA against 46.0 µA down at ff, and the width run gives 0.96 to 2.4 of the linear charge). Four changes to the pump of attempt 9 left the figure between 30.8 and 35.7%: a 100 ns filter on the amplifier's vctrl input, which removed the reference ripple (116 to 3 µV) but not the disagreement, an slvt switch in the up path, the bias cell of the landed design, and a release of 400 ns in place of 64 ns before the detector starts. During an up pulse the filter's I·R lifts vctrl by about 0.18 V at ff, which leaves the up path about 0.16 V of headroom, so headroom in the up source itself is the next thing to look at.

## Status

Open, and listed in signoff/pending as pump-up-acquisition-ff. The landed design meets the row only because its operating point at N = 20 starts fast at every corner.
