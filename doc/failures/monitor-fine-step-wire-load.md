# Fine steps miss at 5.0 GHz, tt and ff, with the ring's wire load doubled

## What failed

With cwire_ring = cwire_fine = 0.30 fF, bench interp at tt and 5.0 GHz (schematic, run 0.30/interp-tt-5.0 of make wire-study, sim_cpu_min 1.39) gave fine steps of 0.815 to 1.228 of 1/(32 f_out), so fine_step_high (at most 1.2) is missed there. At ff and 5.0 GHz (run 0.30/interp-ff-5.0, sim_cpu_min 1.31) the steps run from 0.770 to 1.213, which misses both fine_step_low (at least 0.8) and fine_step_high. At 0.15 fF the same points give 0.945 to 1.073 at tt and 0.895 to 1.056 at ff (doc/monitor.md).

Outside the rows, at tt and −40 °C, 4.0 GHz (a run that signoff adds to run 0.30/interp-tt-4.0 for the cold rows), the steps run from 0.709 to 1.586 in band 13 with setting 0, against 0.845 to 1.148 in band 11 with setting 1 at 0.15 fF (build/wire-extra/interp-tt-4.0-cold, sim_cpu_min 1.87).

## Cause

The fine interpolator's own wire load does not appear to be the cause. The slower ring moves the band that the band search picks at 5.0 GHz from 14 to 15 at tt and from 10 to 13 at ff, and the monitor's load setting, which the logic takes from the band and N, moves from 1 to 0 at tt and from 3 to 1 at ff. A lower setting gives the phase bus a shorter edge, which is where the capacitive interpolator's steps spread. At ss and 4.0 GHz, where the setting is 0 at both loads, the doubled load moved the largest step from 1.202 (make interp-sweep, in signoff/pending) to 1.139 (run 0.30/interp-ss-4.0).

## What would mend it

Nothing was changed. Mending band_cap so that the ring keeps its speed (doc/failures/ring-top-band-wire-load.md) would put both points back in their bands. If the ring cannot keep its speed, the load table in rtl/mon_load.sv must give band 15 and band 13 at N = 20 a longer bus edge than it does now, and that must then be checked at ss, where band 15 and N = 20 is also the 5.0 GHz point.
