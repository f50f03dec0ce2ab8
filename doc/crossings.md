# Crossings of the operating ranges

## 1 Corners

Each block's shortest bench is run once, outside CI, at four corners where the ranges of the specification cross, beyond the three sign-off corners (tt, slow_cold at 3.0 V and fast_hot at 3.6 V). The corners are given in the table below and are defined in crossings/crossings.toml.

| Corner | Devices | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_supply | ss | 3.6 | −40 | high |
| fast_hot_low_supply | ff | 3.0 | 85 | low |
| slow_cold_low_rc | ss | 3.0 | −40 | low |
| fast_hot_high_rc | ff | 3.6 | 85 | high |

The runs are made by

    make crossings

which runs `signoff sim crossings/crossings.toml BENCH --corner ... --samples 0` for each bench and leaves each table in build/crossings/BENCH/spec/table.md. Every figure below is from these runs, with the pump and the plate drivers extracted and the other blocks as schematics, and without mismatch samples. The platedrv, clockpump and pump benches were run again after the third n-well ties moved into the n-well on VDD, and the other benches, which hold neither the pump nor the plate drivers, were not.

## 2 Results

The block figures at the four corners are given in the table below, in the order of the corners above. A row marked missed is listed in signoff/pending.

| Bench | Figure | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_cold_low_rc | fast_hot_high_rc | Row |
|---|---|---|---|---|---|---|---|
| clkgate | pattern errors, runts | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| clkgate | idd_ua (µA) | ≤ 1 | 1.170 | 1.030 | 0.941 | 1.282 | missed |
| clkgen | pb_lead_ns | | 11.69 | 14.45 | 12.77 | 14.08 | |
| clkgen | preb_release_ns | | 11.78 | 14.40 | 12.05 | 15.09 | |
| clkgen | plate pulses (13 expected) | | 13 | 13 | 13 | 13 | |
| clkgen_off | pb_hold_ns | 700 to 1500 | 1469 | 892 | 813 | 1615 | missed |
| clkgen_off | pa_max_off_v (mV) | ≤ 100 | 3.0 | 2.9 | 2.4 | 3.5 | met |
| platedrv | dead time, least to most (ns) | 0 to 0.3 | −0.045 to 0 | 0.323 to 0.375 | 0.315 to 0.383 | 0.023 to 0.060 | missed |
| clockpump | transfer_pct (%) | ≥ 90 | 88.1 | 76.8 | 80.3 | 86.1 | missed |
| pump | charge at −1.2 V (pC) | ≥ 4.3 | 9.24 | 4.95 | 5.19 | 9.01 | met |
| pump | junction_fwd_v (V) | ≤ 0.3 | 0.234 | 0.252 | 0.221 | 0.263 | met |
| comparator | hyst_mv (mV) | ≤ 1.5 | −0.021 | 0.676 | 0.789 | −0.033 | met, window negative at two corners |
| comparator | rise / fall delay (ns) | ≤ 65 | 186 / 110 | 119 / 93 | 128 / 70 | 170 / 138 | missed |
| comparator_loop | idd_loop_ua (µA) | ≤ 2 | 1.52 | 2.12 | 1.45 | 2.72 | missed |
| comparator_loop | wake_ns | | 5.6 | 7.3 | 57 | 4.4 | |
| divider | vout_off_mv (mV) | ≤ 50 | 8.5 | 13.1 | 9.5 | 11.6 | met |
| divider | ratio | | 0.49995 | 0.50009 | 0.50006 | 0.49996 | |

## 3 Findings

The comparator's window turns negative at 3.6 V both at ss and −40 °C and at ff and 85 °C with high resistors, so its output chatters near the trip point at those crossings. The cause was not traced in these runs. The earlier chatter at fast_hot came from the floor on yl (see the note on comparator chatter), and a floor that sits closer to the first inverter's threshold at high supply is the first suspect. The same comparator keeps a positive window at 3.0 V at each of these process corners. The falling delay reaches 138 ns at ff, 85 °C and high resistors, which is the limit of one pumped cycle per burst.

The plate dead time leaves its window at both ends. At ss, −40 °C and 3.6 V both plates are above half the supply for up to 0.045 ns at the end of the share, and at 3.0 V the both-low time reaches 0.38 ns. The share time and the predriver delays follow different devices, so the share end moves against the driven edge over the crossings.

The disable hold is timed by a res_xhigh_po resistor into a MIM capacitor, and with high resistors and capacitors at ff and 85 °C it lasts 1.62 µs. ngspice drops this resistor's temperature coefficient, so the spread over temperature is not covered by these runs. A hold below the minimum EN-low time of 2 µs still ends before the next enable.

The pump bench's junction figure comes from its start phase with VOUT held at 0 V. With the third n-well ties in the n-well on VDD (junction attempt 9) it stays within 0.263 V at every crossing, against 0.50 V before any third tie at ff with high capacitors and 3.6 V.

The comparator hysteresis row bounds the window from above only, so the negative windows at 3.6 V count as met. The chatter that they cause stays listed in signoff/pending. The clock gate's supply rises with the missing-clock detector's bias and timers, to 1.282 µA at ff with high resistors and 3.6 V.
