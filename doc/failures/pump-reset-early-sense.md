# Reset sensed ahead of the switch gates

## What failed

A detector whose reset gate read the flip-flops' inner nodes (upi and dni, through one OAI gate with en) in place of the NAND on up and dn cut the reset overlap to 29.9 ps at tt, but the transfer lost its linearity near zero. The charge per picosecond at ±3 ps was 1.09 times that at ±30 ps, and the 10-to-30 ps ratio read 0.349 against 1/3. A pass gate of 1 fin on upb, tried to balance the switching charge, did the same in a smaller way (1.025 at ±3 ps, 0.337). Both runs used bench pump's detector deck on scratch netlists at tt, code 8, outside `signoff sim`.

## Cause

The inner nodes switch about 13 ps before the switch gates, so the reset came back before the up and down switches had turned fully on, and the lagging pulse's charge no longer grew in step with the phase. A 1-fin pass gate leaves upb, the up switch's gate, later than up, which the NAND reads, so the reset stops waiting for the up switch.

## Fix

The reset NAND reads up and dn, the later of each side's switch gates, and the path behind it carries no added delay. The upb pass gate is 2 fins, which keeps upb ahead of up. "Pump under mismatch, attempt 5" gives the figures.
