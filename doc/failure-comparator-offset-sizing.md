# Failure: comparator slowed by offset sizing

Four sizings that cut the comparator's offset sigma made it far slower on the comparator testbench at tt. They were found on copies of the deck that `signoff sim` writes for the comparator testbench, with a candidate netlist in place of the cells file, and the offset was found by device as in the comparator offset note. None was kept.

| Sizing | Offset sigma (mV) | Rising delay (ns) | Falling delay (ns) |
|---|---|---|---|
| As drawn before (pair 8/1, diode loads 1/1, cross-coupled loads 0.6/1) | 9.66 | 142 | 88 |
| Loads 0.42/8 and 0.42/10, mirrors 1.2/8, pair 8/8 | 3.31 | 392 | 302 |
| Loads 0.42/4 and 0.42/5, mirrors 1.2/4, pair 8/8 | 5.16 | 272 | 186 |
| Pair 8/8, loads as before | 11.92 | 213 | 131 |
| Pair 16/1 on ten tail units, bleed of 2.1/16 taking 82 % of each side | 4.52 | 256 | 162 |

A load's share is its gm over the pair's gm, times its σVth. Long and narrow loads lower their gm at the same current, but the mirrors must have the same length to keep their ratio, and their gates then load the X nodes several times more, while the net conductance of the diode and cross-coupled devices falls. The X nodes recover from the prior overdrive more slowly in proportion.

The pair of 8/8 has a W/L of 1. At 232 nA it leaves weak inversion, and its gm falls by about a third. Every load's sensitivity rises by the same factor (0.46 to 0.72 for a diode), so the offset grows although the pair's own share falls to 1.5 mV, and the smaller signal current slows both edges.

The bleed of the last row is a long NMOS from each X node to VSS, gated from a diode on its own bias branch, which lets the pair run at twice the loads' current. At a width of 2.1 it took 381 nA of the pair's 464 nA, so the loads ran at 83 nA and the X nodes slowed with them. A narrower bleed (w = 1.4, attempt 3 of the comparator offset note) lets the loads keep about their former current, but it fails under mismatch (see the note on the X node collapse with the bleed).

Every figure in this note is from the schematic with estimated wire loads, at tt.
