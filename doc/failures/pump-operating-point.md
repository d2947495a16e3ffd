# Pump operating point fails at ff

## What failed

The DC operating point of the pump did not converge at ff (-40 C). Gmin stepping, source stepping and the transient operating point all failed, with ngspice reporting trouble at the pump's ibias node. Options such as gmin, itl1 and reltol made it pass or fail depending on unrelated details of the deck.

## Cause

The replica loop, with the up-source gate on a 0.5 pF compensation capacitor, has more than one near-solution during source stepping. The cause was not isolated further.

## Fix

The pump bench does not use an operating point. Every run starts from zero with uic, ramps the supply and the bias current over 0.5 ns, and lets the replica loop settle for 30 ns before anything is measured. Note that the whole-loop benches, which start from an operating point, can meet the same failure at ff.
