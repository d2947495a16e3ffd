# Up charge runs away in long up pulses

## What failed

A lone up pulse of 2 ns delivers 1.99 times the charge of the pump's linear current at tt, and one of 1.5 ns 2.72 times at ff, while pulses up to 0.5 ns at tt and 0.2 ns at ff stay within 10% (bench pump, width run, schematic, trim of the calibration at N = 20, commit 885e1bb). At ss the largest excess is 1.36 times at 3 ns. Down pulses stay within 1.5% of linear at tt and ff and within 4% at ss.

In trains of three equal pulses a reference period apart, the first form of the width run, the charge changed from pulse to pulse. At tt three 2 ns up pulses gave 117, 196 and 186 fC, and three 1.5 ns pulses 76, 69 and 49 fC (bench pump at tt, commit 4e8b277). At ff one 1 ns up pulse of a train delivered nothing and the next 86 fC, so the charge no longer rose with the width and the bench failed (bench pump at ff, commit 0eb912d). After a train of 3 ns down pulses the dump loop rang for about 30 ns at ss (bench pump at ss, commit 4e8b277).

## Cause

The pump's amplifier compares dump with vctrl, and vctrl is the shunt node of the filter. While an up pulse lasts, vctrl rises by the pulse current times R (0.23 V at 46 µA and 5 kΩ) on top of the I_dn/Cdump fall of dump. The amplifier reads that step as an error and raises the up current, which raises vctrl further through R. Cp holds this back for pulses of a few hundred ps only. In the trains the up current went from about 50 µA at a pulse's start to 80 to 110 µA within 2 ns at tt, and at ff it swung between 0 and 160 µA from one 1 ns pulse to the next, because each pulse started from the state that the one before had left.

## Status

Open. The model bench measures the curve of lone pulses at its own corner, and the plant gives each detector pulse the curve's charge, so lock_time is judged with the excess charge (Loop model, Pump charge during acquisition). The plant has no memory of earlier pulses, so the cycle-to-cycle swing of a train is not in the model. The pump is unchanged. A fix would give the amplifier a reference that does not carry the pulse current's drop across R, which is a change to the cell.
