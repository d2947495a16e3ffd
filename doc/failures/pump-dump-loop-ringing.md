# Dump loop ringing without a zero

## What failed

With both dump switches on the dump node and Cc alone on the up-source gate, the pump's amplifier loop rang with a period of about 10 ns and barely decayed: 60 ns after start-up dump still swung ±40 mV around vctrl, and a 200 ps up pulse set off a ring of 87% overshoot (one pump with its bias cell and presets, vctrl held at VDD/2, code 8, tt, a script outside the benches).

## Cause

The dump node has only the output resistance of the stacked up and down sources to ground, so with 1 pF on it the node integrates the current difference just as Cc integrates the amplifier's output. Two integrators in a loop leave no phase margin. The replica node r carried only its wire load, so its own pole lay far above the crossover.

## Fix

Rz = 15 kΩ (ideal, scaled by res_scale) is placed in series with Cc, which puts a zero at 1/(2π·Rz·Cc) under the crossover at every code. Cc is 1 pF and Cdump 2 pF, so the zero lies near 10 MHz, and Cp = 0.1 pF from vp to vdd slows the step that Rz passes (failure note Up current kicked by long one-sided pulses). The loop then returns after one swing, without sustained ringing, at codes 1 and 15 at tt, ss and ff (record Pump under mismatch, attempt 4, section Loop stability). The zero leaves a slow closed-loop pole near it, so dump approaches its final offset over tens of nanoseconds after start-up.
