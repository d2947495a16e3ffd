# Fine steps over the limit at −40 °C between 3.5 and 4.5 GHz

## What failed

Bench interp at −40 °C (schematic, no mismatch), run at frequencies between the two of rows fine_step_cold_low and fine_step_cold_high, gave largest steps of 1.358, 1.293 and 1.232 at ss and 4.0, 4.25 and 4.5 GHz (setting 0, bus edge 1.55 to 1.63 phase spacings), and 0.793 to 1.247 at tt and 3.5 GHz (band 9, setting 1, 1.58 spacings). The first load table gave these points the same settings, and setting 0 at ss at 3.5 and 3.75 GHz as well.

## Cause

The load table estimates the speed of the phase buffers from the band that the search finds for N. At −40 °C the ring is slower than at the hot end of its corner (band 14 at 4.0 GHz at ss, against 13 at 125 °C), while the phase buffers are faster. The table then takes the die for a slower corner than its buffers are and gives too little load, so the bus edge is too short and the first step of each group of four grows. The rows at −40 °C hold only 2.5 and 5.0 GHz, where the steps pass.

## Fix

At ss the band search reaches index 22 and 23 from 4.0 to 4.5 GHz, above the 21 that ss at 125 °C, the slowest ring of the three corners, reaches. The table keeps setting 1 above index 21, which gives 0.927 to 1.085 at ss and −40 °C from 4.0 to 4.5 GHz (2.03 to 2.17 spacings) and changes no point of tt, ss or ff at their own temperatures. Setting 0 at ss from band 14 only, the change of monitor-load-index-4ghz.md, gives 1.067 and 1.043 at 3.5 and 3.75 GHz there.

tt at −40 °C and 3.5 GHz is not mended. Its band 9 at N = 14 lies between the bands of tt (8) and ss (11) at their own temperatures, so a table on the band and N can't tell it from a slower corner at the hot end, which needs less load. A measure of the buffers' own speed, or of temperature, would be needed to choose its load, and signoff/pending lists the point.

Attempt 5 of the load table adds a 1.85 fF load bit and gives each band and N its own entry, so the cold tt die at band 8 and N = 14, which no other corner or temperature of the sweeps reaches, takes 7.4 fF. Bench interp there gives 0.902 to 1.089 at 1.82 spacings (tt, −40 °C, 3.5 GHz, schematic).
