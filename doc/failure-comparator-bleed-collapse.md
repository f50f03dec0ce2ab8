# Failure: X node collapse with the bleed under mismatch

Attempt 3 of the comparator offset note placed a long NMOS bleed under each X node, biased from its own diode branch, so that the pair could run at 1.7 times the loads' current. At tt without mismatch its window was 0.80 mV. Over the comparator testbench's 10 seeds, sample 7 read trip points of +6.11 and −0.17 mV, a window of 6.3 mV, and its rising-delay measure then failed, so the offset row gave no value (`signoff sim signoff/negrail.toml comparator --corner tt --samples 10 --out build/cmp_tt -j 2`).

An operating point of that seed with the input at +3 mV shows one X node held down. The pair's side on x1 carries 334 nA, against 417 nA without mismatch, while its bleed sinks 201 nA against 175 nA, and the cross-coupled device on x1, gated by x2 at 0.79 V, takes a further 133 nA. The bleed and the cross-coupled device together absorb the whole pair current, so x1 sits at 0.33 V, the diode load is off (42 pA), and the first stage holds its state until the input has moved by several millivolts. The bias current of that seed is about 25 % low, and the bleed follows it less closely than the pair does.

Three changes were probed on the same seeds (plain ngspice on the offset probe deck, which reproduces the testbench's offset of each seed within 0.1 mV). The first three left the wide window of seed 7, while the other nine seeds kept windows of 0.9 to 1.4 mV. With w = 0.42 the cross-coupled device of that seed still carries 180 nA at the operating point above, as much as at w = 0.6, because of the narrow-width shift, so the narrower devices hardly changed the ratio that holds the state. A longer cross-coupled device (0.6/1.3) lowers that ratio and gives every seed a window of 0.92 to 1.39 mV. On the copy of the testbench deck it gives a rising delay of 182 ns and a falling delay of 95 ns at tt, and the loop testbench's copy reads 2.00 µA at tt, at the limit of its row, so it is not kept either.

| Change | Window of seed 7 (mV) | Offset over the 10 seeds (mV) |
|---|---|---|
| As attempt 3 | 7.39 | 7.73 |
| Cross-coupled loads w = 0.5 | 7.19 | 7.93 |
| Bleed bias PMOS 2/8 instead of 0.5/2, bleed w = 5.4 | 8.56 | 7.16 |
| The same with cross-coupled loads w = 0.42 | 8.64 | 7.50 |
| Cross-coupled loads 0.6/1.3 | 1.37 | 7.71 |

The attempt was not kept, and the comparator is back to attempt 10 of the comparator delay attempts. A bleed can only be kept once every seed and corner shows one transition for each crossing and a window within the 1.5 mV row.

Every figure in this note is from the schematic with estimated wire loads, at tt.
