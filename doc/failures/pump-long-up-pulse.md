# Up charge runs away in long up pulses

## What failed

Up pulses of 2 ns deliver 1.87 times the charge of the pump's linear current at tt, and up to 1.51 times at ss, while pulses under 0.5 ns stay within 10% (bench pump, width run, schematic, trim of the calibration at N = 20, commit 4e8b277). The excess is not a function of the width alone. In a train of three 2 ns pulses at tt the charges were 117, 196 and 186 fC, and in a train of three 1.5 ns pulses 76, 69 and 49 fC. Long down pulses give less than the linear charge instead (0.88 of it at 3 ns at tt, 0.69 at ss). No row fails, because the model's lock time stays within 4 µs with the measured curve (Loop model, Pump charge during acquisition).

## Cause

The pump's amplifier compares dump with vctrl, and vctrl is the shunt node of the filter. While an up pulse lasts, vctrl rises by the pulse current times R (0.22 V at 45 µA and 5 kΩ) on top of the I_dn/Cdump fall of dump. The amplifier reads that step as an error and raises the up current, which raises vctrl further through R. Cp limits the step for pulses of a few hundred ps only. The up current reached 80 to 110 µA within a 2 ns pulse at tt, from about 50 µA at its start. vctrl swung from 0.10 to 0.65 V over the width run, and the down current falls near the bottom of that swing, where its switch and source lose headroom.

## Status

Open. The model bench now measures the curve at its own corner and the plant gives each detector pulse the curve's charge, so lock_time is judged with this behaviour. The pump is unchanged. A fix would give the amplifier a reference that does not carry the pulse current's drop across R (for example the series capacitor's node), which is a change to the cell and the filter's connection.
