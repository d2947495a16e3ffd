# Fine step over the limit at ss and 4.0 GHz

## What failed

`make interp-sweep` gave a largest fine step of 1.202 at ss and N = 16 (4.0 GHz, band 13, setting 0), against at most 1.2, with a bus edge of 1.70 phase spacings (bench interp, schematic, no mismatch). tt at the same N had 1.175 (band 10, setting 1, 1.70 spacings).

## Cause

The load table took its setting from the index 2 × band + 10 − N alone. At ss the band search moves up one band for every two steps of N above 4.0 GHz (bands 13, 14, 14, 15, 15 for N = 16 to 20), so the index stays at 20 or 21 from N = 16 to 20 and all five points got setting 0. Without load the bus edge grows with f_out (1.70 spacings at 4.0 GHz, 1.81 at 5.0 GHz), so the lowest of these frequencies had the shortest edge and the largest first step of each group of four. Setting 1 at N = 20 was no way out, because a longer edge there costs DNL under mismatch, and row dnl is held at 5.0 GHz.

## Fix

Setting 0 now also needs band 14 or above, in rtl/mon_load.sv and `clamon.monitor.load_setting`. Of the bands and ratios that the search reaches at tt, ss and ff, only ss at N = 16 changes, to setting 1. Bench interp there gives 0.940 to 1.088 at an edge of 2.30 spacings (schematic, 1.67 CPU-minutes).
