# Up current read with both switches held on

## What failed

With the dump-node pump and its first compensation (Cc 0.5 pF, Rz 20 kΩ, Cdump 1 pF), a first version of the pump table held up and down on together for the last 5 ns of each hold, so that the ammeter read the down current less the up current as over the reset overlap at lock. At code 1 the reading drifted by 0.12 to 0.32 µA a nanosecond, 1 to 3% of the current, so the table failed its 2% settling check at 0.150 V (bench model's pump deck through a script, tt, 400 ps and again 25 ps maximum steps).

## Cause

With both switches on, dump floats and keeps the voltage it had when they opened. After 10 to 25 ns of idle hold the amplifier had not yet settled at code 1 (dump was 1.4 mV short of its final offset at 25 ns), so it went on integrating that difference into the up-source gate for the whole window. Over the reset overlap at lock this lasts 50 ps and does not matter.

## Fix

The benches that hold a switch on read the down current alone and take the up current equal to it, because between pulses the amplifier sets the up current equal to the down current on the dump node. Bench pump_mismatch and the detector run of bench pump measure the up current in pulsed operation, from the charge over 30 ps of lead and lag.
