# Reset overlap cannot meet both corner limits

## What failed

The detector's up and dn overlap for coincident ref and fb edges was 70 ps at ss and 37 ps at ff with two delay inverters in the reset path, and 29 ps at ff with none (detector transient, pump loaded, transistor netlists of the detector and pump). The limits are at least 30 ps at ff and at most 45 ps at ss.

## Cause

The overlap is made of gate delays only, and gate delays move by 1.8 to 2.2 times between ff and ss on every threshold flavour (eight-stage inverter chain: rvt 2.02, lvt 1.89, slvt 1.81, sram 2.17). The limits allow only 1.5 times. The ideal capacitors and resistors move the wrong way with the corners (0.8 at ff, 1.2 at ss), so an RC delay makes the spread worse.

## Status

Open. The reset path has no delay inverters, and the 1-fin pull-up of the enable gate that drives the four reset gates sets the width. The pump bench now gives 33.2 ps at ff, 45.0 ps at tt and 63.0 ps at ss. The ff limit is kept, because a shorter overlap would open a dead zone, and the ss width is listed as a miss. A delay whose current rises with temperature, such as a PTAT-starved stage, could bring the ss width down.
