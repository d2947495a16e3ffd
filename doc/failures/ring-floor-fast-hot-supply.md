# Band 0 above 2.5 GHz at ff and 125 °C with the nominal or high supply

## What failed

Row range_low_fast_hot runs bench vco at ff with 125 °C and the ff corner's passives (res_scale = cap_scale = 0.8) at 0.70 and 0.735 V. On the ring with a 3 kΩ floor resistor it read 2.521 and 2.586 GHz for the bottom of band 0, against at most 2.5 GHz (schematic). At N = 10 the band search ends in band 0 there, the reach check finds that band 0 can't get down to 2.5 GHz inside the control window, and the calibration ends in its fail state with the out-of-reach flag, so no 2.5 GHz clock is made.

The crossing run at ff and 125 °C took only the low supply (0.665 V, 2.452 GHz), and so does the hot extreme of row drift_reach. At low control the ring runs faster with a higher supply, so neither run showed the fault.

## Cause

At the bottom of the control window nearly all of the V-to-I's current is the floor current of R0, which runs from vbp to ground, and not the current of the input device Nin. A DC sweep of ring_vtoi alone with the 3 kΩ resistor gave these currents at vc = 0.15 V:

| Process, temperature, supply, passives | Nin | R0 | vbp |
|---|---|---|---|
| tt, 25 °C, 0.700 V, nominal | 3.1 µA | 119.5 µA | 0.358 V |
| ff, −40 °C, 0.735 V, −20% | 1.6 µA | 159.0 µA | 0.382 V |
| ff, 125 °C, 0.665 V, −20% | 10.8 µA | 143.5 µA | 0.345 V |
| ff, 125 °C, 0.700 V, −20% | 10.9 µA | 154.6 µA | 0.371 V |
| ff, 125 °C, 0.735 V, −20% | 11.0 µA | 165.7 µA | 0.398 V |

The floor current is (VDD − V_SG)/R0. It grows with the supply, grows by a quarter with the resistor's −20%, and grows hot as the slvt diode's V_SG falls. The band capacitors shrink by 20% at the same corner. Lowering vc takes away only Nin's 11 µA, 6% of the current at 0.735 V, so the edge of the control window is not the only limit.

## Fix

R0 was raised from 3 kΩ to 3.45 kΩ (scaled by res_scale), and the ring stage, the band elements and the rest of the V-to-I were kept. Ce1 was left at 5.775 fF, because a larger Ce1 costs the overlap of bands 0 and 1 at ss with −20% passives (failure note Slowest band misses 2.5 GHz at ff, hot and low supply).

Three levers were run on bench vco (schematic, one run for each figure):

| Variant | Band 0 at 0.15 V, ff, 125 °C, 0.735 V | Same, 0.70 V | band_overlap at ss, −20% passives | range_high at ss | Ring gain at 5 GHz, tt | Gain spread, tt |
|---|---|---|---|---|---|---|
| R0 3 kΩ, Nin slvt (before) | 2.586 GHz | 2.521 GHz | 5.17% | 6.151 GHz | 5.23 GHz/V | 16.7% |
| R0 3 kΩ, Nin lvt | 2.510 GHz | 2.446 GHz | 5.11% | 5.989 GHz | 4.93 GHz/V | 56.9% |
| R0 3.45 kΩ, Nin slvt (kept) | 2.354 GHz | 2.304 GHz | 8.91% | 5.940 GHz | 6.12 GHz/V | 18.0% |
| R0 3.9 kΩ, Nin slvt | 2.154 GHz | 2.117 GHz | 12.69% | 5.758 GHz | 7.03 GHz/V | 19.0% |

An lvt input device removes most of Nin's current hot at low control, but not the floor, so 0.735 V still misses. It also leaves the input device with almost no gain over the lower part of the window, which spreads the gain to 56.9% at tt and 83.5% at ss and −40 °C. A larger R0 lowers the floor at every corner. Each band's window then spans a larger ratio, so every overlap grows, and the top of the range falls a little. 3.45 kΩ leaves 5.9% of margin at 0.735 V. 3.9 kΩ gives more margin than the row needs and raises the ring's gain further.

The ring gain at a given frequency rises by the share of current that R0 no longer carries (17% at tt and 5 GHz), because that frequency is now reached in a faster band with less current and the same input slope. The gain trim takes it up, and its code at N = 20 falls from 4, 6 and 3 to 3, 5 and 3 at tt, ss and ff. After trim the crossover lies between 8.09 and 10.51 MHz with at least 60.2° of margin over every N at tt, ss and ff (bench model, sampled model).

The same lower current costs jitter. The estimate at 5 GHz rose from 2.40, 2.83 and 2.71 ps to 2.82, 3.45 and 2.71 ps at tt, ss and ff (bench jitter, estimate), which still meets the 4 ps row and misses the 3 ps stretch at ss. At ss the search for N = 20 now ends in band 15, and the ring runs there at 0.28 V, mostly on its floor current.

The ring runs 5.5 to 8.7% slower at V_mid, so most dies of the monitor's sweeps land one band higher, and the monitor's load table, which is read from the band and N, was reset at eleven entries (Phase monitor design note, Bus load). With the earlier table tt at −40 °C missed the fine steps at seven values of N and the DNL at ss missed 0.75 LSB at N = 14 and 17. With the reset table every point of `make interp-sweep`, bench interp at tt and 25 °C, and `make dnl-sweep` meets its row.

With 3.45 kΩ, bench model at ff, 125 °C and 0.735 V (sampled model, `signoff sim signoff/clamon.toml model --corner ff --at temp=125 --at vdd=0.735`, outside CI, on e0aa0a6 and again on 27f4add with the same figures) locks every N from 10 to 20 within 2.700 µs, with crossovers of 8.81 to 10.20 MHz and at least 59.7° of margin. Its rows under mismatch, which are pending at every corner, miss there too (4.51 to 13.94 MHz, 50.9°). N = 10 ends its band search in band 0, passes the reach check, and locks at vc = 0.2185 V with trim 4, a crossover of 8.81 MHz and 59.7° of margin.
