# A large charge kick adds a ring edge

## What failed

A check of the jitter bench's kick run at tt with 1 fC kicks, four times the bench's charge, gave an ISF fit residual of 30 ps and ISF values near 100 ps/fC, against 4 fs and at most 4 ps/fC with 0.25 and 0.5 fC.

## Cause

A kick that lands on ph0 within a picosecond or two of its crossing pushes the node across VDD/2 and back. ph0 then shows an extra rising and falling crossing about 1 ps apart, and the fit, which counted cycles by the position of each edge in its series, put every later ph0 edge one cycle off.

## Fix

The fit now drops edges from one kick width before each kick to half a cycle after it, and counts cycles from the gaps between the edges it keeps, in units of the period measured before the first kick. A gap that is not within 25% of a whole number of periods fails the run. With this the 1 fC run gave a residual of 4.3 fs and an ISF within 10% of the 0.5 fC run in rms on every kicked node (doc/jitter.md, checks of the method).
