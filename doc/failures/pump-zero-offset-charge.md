# Pump charge with the detector inputs aligned

## What failed

The seed-free pump delivers −0.37 fC in a reference cycle with ref and fb aligned, 8.3 ps of static error at code 4 (44 µA) at tt, and after the mirrors were degenerated −0.50 fC, 11.1 ps at tt and 12.4 ps at ss at the trimmed current (bench pump_mismatch, seed-free copy, schematic). That leaves 8 to 9 ps of the 20 ps limit for mismatch. The final circuit, with the pump's own sources undegenerated, has 8.2 to 8.4 ps at the three corners.

## Cause

The charge lies within the 170 ps around the edges, none of it in the rest of the cycle, so it is switching charge and not leakage. The dn switch conducts before the up switch and for longer. Smaller dump switches, which bring the idle source nodes to their switched levels, changed the error by less than 1 ps, so charge sharing on the source nodes is not the cause. Three times the drive on up and upb made it worse (18.8 ps at tt), and a weaker upb pass gate or three times the drive on dn and dnb made it 2 to 3 ps better.

## Status

Reduced. The shorter reset overlap and a 2-fin upb pass gate bring the charge at code 8 from −0.63, −0.66 and −0.57 fC to −0.38, −0.41 and −0.35 fC at tt, ss and ff (bench pump, schematic), and the seed-free error to 5.1, 5.0 and 5.0 ps (bench pump_mismatch). Larger output switches (Npsw1 at 32 fins or Nnsw1 at 12 fins) made it worse at tt (bench pump's detector deck on scratch netlists). "Pump under mismatch, attempt 5" gives the figures.
