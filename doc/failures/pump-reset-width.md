# Reset overlap cannot meet both corner limits

## What failed

The detector's up and dn overlap for coincident ref and fb edges was 70 ps at ss and 37 ps at ff with two delay inverters in the reset path, and 29 ps at ff with none (detector transient, pump loaded, transistor netlists of the detector and pump). The limits are at least 30 ps at ff and at most 45 ps at ss.

## Cause

The overlap is made of gate delays only, and gate delays move by 1.8 to 2.2 times between ff and ss on every threshold flavour (eight-stage inverter chain: rvt 2.02, lvt 1.89, slvt 1.81, sram 2.17). The limits allow only 1.5 times. The ideal capacitors and resistors move the wrong way with the corners (0.8 at ff, 1.2 at ss), so an RC delay makes the spread worse.

## Status

Met at ss, missed at ff. The reset NAND now reads the switch gates and the path behind it has no added delay ("Pump under mismatch, attempt 5", Change), which gives 21.8, 29.4 and 40.6 ps at ff, tt and ss (bench pump, schematic). The transfer stays linear at every corner (10-to-30 ps charge ratio 0.335, 0.335 and 0.336), so this pump does not need the plan's 30 ps at ff to keep a dead zone shut. The ff-to-ss spread is still the gate delays' 1.9 times.
