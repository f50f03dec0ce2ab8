# Comparator delay attempts

The comparator must decide within 65 ns at 3 mV of overdrive beyond its trip point, starting 3 mV on the other side (DR5 of the design review). Its falling edge must also end a burst after one pumped cycle, which leaves it about 138 ns (B5 of the review of the first whole rail). In the loop it must draw at most 2 µA at the loop's decision rate (B1), and its total window must stay below 1.5 mV. None of the attempts below meets the 65 ns row, because the rising edge misses it at every corner. The design kept in the comparator netlist is attempt 10. Its falling edge takes 82 to 97 ns over the corners, and it meets the loop supply limit at tt and slow_cold. The input offset (at most 3 mV sigma) is missed by every attempt that keeps the falling edge under 138 ns.

## 1 Method

Figures marked "signoff" come from `signoff sim` at the named corner, on the comparator testbench or on the comparator loop testbench. Figures marked "scratch" come from plain ngspice on a copy of the comparator testbench with ramps of ±5 mV at the same 0.6 mV/µs and a 0.2 ns step limit. Figures marked "scratch-2" come from a copy with ramps of ±6 mV at 2 mV/µs, which widens the window as read by about 0.5 mV and leaves the delays within about 15 ns of the signoff figures (attempt 6 at tt gave 130/74 ns against 140/80 ns). Scratch-2 loop figures come from a copy of the loop testbench with a 0 V source in series with each output inverter's PMOS.

Figures marked "scratch-3" come from plain ngspice on the deck that `signoff sim` writes for the comparator testbench, with its netlist include pointed at a candidate. On attempt 7 at fast_hot it gave 118/83 ns, 0.63 mV and 1.99 µA against 117/81 ns, 0.63 mV and 2.03 µA from signoff. Figures marked "scratch-step" come from the comparator alone, driven through the divider's impedance (600 kΩ with 2 pF) by a step from +3 to −3 mV at tt without mismatch, and give the time from the step to OUT at VDD/2 (80 ns on attempt 6, equal to its falling delay on the testbench). Offsets marked "scratch-dc" come from the comparator alone at tt with mismatch on, its input swept by a DC analysis from −20 to +20 mV and back in 0.05 mV steps, the offset being the mean of the two trip points, over seeds 1 to 20. These are other draws than the testbench's 10 samples. On attempt 6 they give 7.80 mV over seeds 1 to 10 and 8.42 mV over seeds 1 to 40, against 6.19 mV from the testbench, so the testbench's 10 samples read low on that netlist.

On attempt 1 at tt the scratch copy gave 123.8 ns against 123.6 ns from the full testbench. The scratch runs missed up to six wire loads of 1 to 3 fF on bias nodes (a netlist formatting slip), and the scratch fast_hot deck omitted the kit's specialized-cell file. Neither touches a signal node, and attempt 3 agrees between scratch and signoff within 1.5 ns at fast_hot.

## 2 Attempts

The figures of each attempt are given in the table below. Delay is the worse edge, with rise/fall in parentheses. Supply is the comparator testbench's figure 3 mV outside the window, and loop supply is the loop testbench's mean over 20 decisions.

| Attempt | Corner | Source | Delay (ns) | Window (mV) | Supply (µA) | Loop supply (µA) |
|---|---|---|---|---|---|---|
| First cut | tt | signoff | 132 (132/109) | 0.65 | 1.17 | |
| First cut | slow_cold | signoff | 166 (166/143) | 0.92 | 0.67 | |
| First cut | fast_hot | signoff | 104 (104/84) | 0.47 | 1.93 | |
| 1 | tt | scratch | 124 (121/124) | 0.71 | 1.38 | |
| 1 | slow_cold | scratch | 147 (142/147) | 0.97 | 0.91 | |
| 2 | tt | scratch | 103 (79/103) | 0.63 | 1.61 | |
| 2 | slow_cold | scratch | 124 (91/124) | 0.80 | 1.11 | |
| 2 | fast_hot | scratch | 85 (67/85) | 0.50 | 2.33 | |
| 3 | tt | signoff | 121 (99/121) | 0.74 | 1.26 | 13.62 |
| 3 | slow_cold | signoff | 150 (117/150) | 0.98 | 0.83 | 5.02 |
| 3 | fast_hot | signoff | 99 (83/99) | 0.59 | 1.87 | 21.60 |
| 3 | ff, 3.0 V, 85 °C | signoff | 111 (91/111) | 0.65 | 1.51 | |
| 4 | tt | signoff | 127 (120/127) | 0.72 | 1.26 | 2.11 |
| 4 | slow_cold | signoff | 170 (145/170) | 0.97 | 0.83 | |
| 4 | fast_hot | signoff | | | | 3.50 |
| 5 | tt | scratch-2 | 153 (153/148) | 2.1 | 1.00 | |
| 6 | tt | signoff | 140 (140/80) | 0.76 | 1.36 | 2.56 |
| 6 | slow_cold | signoff | 191 (191/92) | 0.99 | 0.88 | 2.04 |
| 6 | fast_hot | signoff | 115 (115/85) | −0.02 | 2.03 | 3.81 |
| 6 | ff, 3.0 V, 85 °C | signoff | 119 (119/83) | 0.65 | 1.63 | |
| 7 | tt | signoff | 142 (142/91) | 0.79 | 1.36 | 2.57 |
| 7 | slow_cold | signoff | 190 (190/100) | 1.02 | 0.88 | 2.05 |
| 7 | fast_hot | signoff | 117 (117/81) | 0.63 | 2.03 | 3.88 |
| 7 | ff, 3.0 V, 85 °C | signoff | 120 (120/94) | 0.68 | 1.63 | |
| 8 | tt | signoff | 141 (141/93) | 0.67 | 1.36 | 1.81 |
| 8 | slow_cold | signoff | 189 (189/103) | 0.97 | 0.88 | 1.15 |
| 8 | fast_hot | signoff | 114 (114/83) | 0.60 | 2.03 | 3.06 |
| 8 | ff, 3.0 V, 85 °C | signoff | 119 (119/96) | 0.68 | 1.63 | |
| 9a | tt | scratch-3 | 295 (295/272) | 0.50 | 1.68 | |
| 9c | tt | scratch-3 | 148 (148/113) | 0.47 | 1.64 | |
| 9c | fast_hot | scratch-3 | 122 (122/97) | 0.31 | 2.34 | |
| 10 | tt | signoff | 141 (141/88) | 0.68 | 1.34 | 1.80 |
| 10 | slow_cold | signoff | 191 (191/97) | 0.95 | 0.88 | 1.15 |
| 10 | fast_hot | signoff | 114 (114/82) | 0.62 | 1.97 | 3.01 |
| 10 | ff, 3.0 V, 85 °C | signoff | 119 (119/93) | 0.68 | 1.59 | |

The input offset over 10 fixed seeds (comparator testbench, signoff) is 6.19 mV sigma at tt and 6.43 mV at slow_cold for attempts 4 and 6, whose input stages are those of attempt 3, and 6.19 mV at tt for attempt 7. Attempt 8 gives 6.18 mV at tt and 6.43 mV at slow_cold, and attempt 10 gives 6.18 mV at tt and 6.42 mV at slow_cold. The offsets of attempt 9 are given in its own section.

### 2.1 Attempt 1: peaking bias and larger mirrors

The (VDD − Vsg)/R bias was replaced by a peaking current source. A feed resistor of 41 MΩ from VDD supplies about 60 nA to an NMOS diode through a drop resistor of 1/77 of the feed, and a second NMOS with its gate below the drop gives Iin·exp(−Iin·R/(n·Vt)). Because the feed current and n·Vt move together over the corners, the drop stays near n·Vt and the output sits at the flat peak, close to n·Vt/R. The tail current now changes by 1.6 times between slow_cold and tt instead of 1.75, and it follows the pair's gm/I. The second-stage mirrors went to 2 times the diodes, the cross-coupled ratio to 0.75 and the PMOS mirror to w = 1.

The gain was 8 ns at tt. A probe of the X nodes showed why the mirror ratio buys little. At 80 ns after the step the X nodes had reached only 20 mV of their 45 mV final difference, so the current into y stayed near 100 nA. Narrow-width shift makes the w = 0.75 cross-coupled devices act as 0.82 of the diodes, which slows the X nodes, and the larger mirror gates add to their load. Sweeps at tt around this attempt confirmed it: a cross-coupled ratio of 0.6 or 0.5 gave 122 and 123 ns, mirrors at 3 times gave 137 ns, and a pair of half width gave 126 ns. Loads at l = 0.5 with mirrors at l = 1 gave 236 to 264 ns, because the mirror ratio collapses between unequal lengths.

### 2.2 Attempt 2: cascoded second stage

Cascodes gated by the tail (about 1.4 V) were placed on both mirrors. The slew of y then no longer couples back onto x2 through the drain overlap of the pull-down mirror, which had held x2 back by several nA while y moved. With mirrors at 3 times, a cross-coupled width of 0.6 and an equal first inverter, the rising edge fell from 121 to 79 ns at tt.

The falling edge stayed near 103 ns. It starts with y at VSS and the cascode and mirror in triode, so their pull-down current grows as y rises and opposes the pull-up. The attempt drew 2.33 µA at fast_hot, over the 2 µA limit.

### 2.3 Attempt 3: attempt 2 within the current limit

The tail was cut to five units and the mirrors to 2.6 times, which brings fast_hot to 1.87 µA. The delay is 121 ns at tt, 150 ns at slow_cold and 99 ns at fast_hot, and 111 ns at ff, 3.0 V, 85 °C, so it misses 65 ns at every corner by 34 to 85 ns. The comparator loop testbench then showed 13.62 to 21.60 µA in the loop, because the output inverters conduct through while y slews.

### 2.4 Attempt 4: dead-zone first inverter

The output node was split into yh, driven by the PMOS mirror, and yl, driven by the cascoded NMOS mirror, with an NMOS diode between them. The first inverter's PMOS takes its gate from yh and its NMOS from yl, so both conduct together only over a window about 1 V narrower than before, and the PMOS is current-limited from the bias. Two 2.6 fF MIM capacitors, OUT to z and z2 to yl, kick each node onward once the next inverter switches. The loop supply fell from 13.62 to 2.11 µA at tt and from 21.60 to 3.50 µA at fast_hot, and the window and offset stayed as they were. The delay grew to 127 ns at tt and 170 ns at slow_cold, and the large limiting PMOS loaded pbias enough to slow the wake-up at slow_cold to 1.27 µs (see the wake-up failure note).

Inverters of long channel (l = 2 to 8) in place of the split gave 1.8 to 2.7 µA at tt, but their gate capacitance on y added 40 to 120 ns and made the loop miss decisions. A kick capacitor onto x2 instead of yl disturbed the X nodes and left the loop making one decision in four periods.

### 2.5 Attempt 5: resistor-loaded preamplifier

To cut the offset (B6), a preamplifier was placed ahead of the second stage. It is a PMOS pair of 24/3 µm on three bias units with res_xhigh_po loads of about 1.8 MΩ, for a gain of about 6, so the NMOS loads that dominate the offset are referred down by that gain. The offset sigma over 10 seeds fell from 7.80 to 3.28 mV in the same scratch-2 runs. The preamplifier's output settles with a time constant of 30 to 40 ns, and with its gain the cross-coupled X stage saturates and recovers slowly, so the delay rose to 153 ns at tt. Without the cross-coupled devices the X stage lacks the gain to drive y, and the delay was 171 ns. A variant that fed the preamplifier into a second PMOS pair with a clamped single-ended output and an NMOS detector drew 2.0 µA on its own bench at fast_hot and 4.0 µA in the loop, with 177 ns at slow_cold. The attempt was not kept.

### 2.6 Attempt 6: floor on yl

While OUT is high, yl now rests about 0.15 V below the threshold of the first inverter's NMOS instead of at VSS. The floor is an NMOS follower from VDD whose gate sits two NMOS diodes up at one bias unit, so it follows the NMOS threshold over the corners. The falling edge then starts close to the threshold, and the pull-down mirror and its cascode stay out of triode. The falling delay fell from 127 to 80 ns at tt and from 170 to 92 ns at slow_cold. The limiting PMOS was cut to w = 4, l = 1 and the wake-up kick capacitor grown from 8.5 to 9.5 µm a side, which brings the wake-up at slow_cold back to about 30 ns (scratch-2).

The rising edge is now the worse one, 140 ns at tt and 191 ns at slow_cold, because yl and yh fall together and the limited PMOS must then lift z. A matching ceiling on yh held the mirror's excess current and added about 0.4 µA at tt, and a stronger limiting PMOS (w = 4, l = 0.5) cut the rising edge at slow_cold to 121 ns (scratch-2) but made the output chatter at fast_hot (see the chatter failure note). Neither was kept.

### 2.7 Attempt 7: longer floor follower

The signoff run of attempt 6 at fast_hot read a window of −0.02 mV, because OUT chattered at the rising trip point (see the chatter failure note). The floor follower XMCLF was lengthened from l = 4 to l = 8, which gives one clean transition for each crossing at every corner and a window of 0.63 to 1.02 mV. The slower pull-back of yl costs 8 to 11 ns on the falling edge (91 ns at tt and 100 ns at slow_cold). Nothing else changed, and the loop supply stayed at 2.57 µA at tt and 3.88 µA at fast_hot.

### 2.8 Attempt 8: split second inverter

A copy of the loop testbench with a 0 V source in series with the supply of each group showed where the loop supply of attempt 7 goes at fast_hot: 1.22 µA in the second inverter, 0.90 µA in the second-stage PMOS mirror, 0.68 µA in the tail, 0.35 µA in the limited first inverter, 0.29 µA in the third inverter and 0.15 µA in the floor. The first inverter's output z is lifted by the limited PMOS at about 0.4 µA, so it crosses the second inverter's window slowly, and that inverter conducts through with peaks near 40 to 95 µA.

The first inverter's output is now split into zh (pull-up) and zl (pull-down) by one NMOS diode, in the same way as y. The second inverter's PMOS takes its gate from zh and its NMOS from zl, and both are minimum width. The third inverter went from w = 2/1 to w = 1/0.42, which halves the load on z2. The snap capacitor from OUT goes to zl, and the hysteresis switch XMHA takes its gate from zh. The loop supply fell to 1.81 µA at tt and 1.15 µA at slow_cold, both within the 2 µA limit, and to 3.06 µA at fast_hot. The delays, windows and static supply stayed within a few ns and 0.1 mV of attempt 7.

Two diodes between zh and zl cut the second inverter's share at fast_hot to 0.14 µA and the loop supply to 2.77 µA, but at slow_cold the loop then missed decisions. The snap capacitor on zh did the same, because the falling kick left zh 0.5 V below ground (see the missed-decision failure note). Sizing alone was tried first: a second inverter of w = 0.42 with l = 2 or 4 only moved the conduction into the third inverter (3.30 and 3.80 µA at fast_hot), and a snap capacitor of 4 or 9 µm² loaded z more than it kicked it (4.32 and 5.32 µA).

At fast_hot the static supply alone is 2.03 µA on the comparator testbench, so the loop limit cannot be met there while the bias current rises by half from tt to fast_hot. Cutting the second-stage mirrors to 2 times and the tail to four units brought the loop supply at fast_hot only to 2.87 µA and raised the falling delay at slow_cold to 117 ns (scratch-3), so it was not kept.

### 2.9 Attempt 9: preamplifier for the offset

At the kit's threshold mismatch (12 mV·µm for the 5 V PMOS, 8.2 mV·µm for the 5 V NMOS) the input pair of w = 8, l = 1 alone gives 6 mV of sigma on its difference, and the NMOS loads and the second stage add about as much again. A pair of about 100 µm² is needed for 1.7 mV, and loads in weak inversion cannot be referred down without growing the X nodes' capacitance several times. A PMOS preamplifier with res_xhigh_po loads (whose mismatch is negligible at these areas) was therefore placed ahead of the first stage on three bias units, and the first stage took the preamplifier's outputs in place of MID and VSS. The variants and their offsets are given in the table below (scratch-dc over 20 seeds, tt).

| Variant | Preamplifier pair | Loads | First-stage pair | Offset (mV) | Falling delay (ns) |
|---|---|---|---|---|---|
| 9a | w = 32, l = 3 | 0.35 × 400 µm, about 3.0 MΩ | w = 8, l = 1 | 2.52 | 272 (scratch-3) |
| 9b | w = 24, l = 4 | 0.35 × 350 µm, about 2.6 MΩ | w = 4, l = 1 | 2.82 | 197 (scratch-step) |
| 9c | w = 8, l = 12 | 0.35 × 350 µm, about 2.6 MΩ | w = 2, l = 1, cross-coupled loads w = 0.42 | 4.02 | 113 (scratch-3) |

Only 9a and 9b come within the 3 mV limit, and they are two to three times too slow. The first-stage pair's drain overlap, multiplied by the X nodes' gain, loads the preamplifier's outputs, which is why 9b and 9c narrow that pair. A PMOS cascode on the first-stage pair, gated from VSS, removes that Miller load but did not help (148 ns by scratch-step, against 125 ns for the same preamplifier with loads of 0.35 × 300 µm and an uncascoded first-stage pair of w = 3). An AC run puts the preamplifier's output at 2.2 MΩ against 14 fF, about 30 ns. In a step, though, the output first jumps about 8 mV the wrong way, because the input pair's gate charge (about 100 µm² of gate in moderate inversion) couples to its drains, and it crosses only after about 50 ns. Variant 9c, the fastest, also draws 2.34 µA at fast_hot, over the 2 µA limit. None was kept.

### 2.10 Attempt 10: floor at half a bias unit

With OUT low the comparator testbench read 2.03 µA at fast_hot, over its 2 µA limit. An operating point at fast_hot splits it into 0.93 µA in the second stage, 0.68 µA in the tail, 0.14 µA in the floor's bias, 0.10 µA in the bias diode and 0.09 µA in the feed string. The floor's PMOS source and its two NMOS diodes were halved in width, which keeps their current density and so the floor level, and halves the floor's bias current. The supply at fast_hot is now 1.97 µA, and the falling edge at slow_cold is 97 ns against 103 ns. The loop supply at fast_hot fell only to 3.01 µA.

## 3 Open points

The comparator_delay row stays missed, set by the rising edge at every corner (114 to 191 ns). The falling edge, which ends a burst, takes 82 to 97 ns and leaves at least 41 ns of the 138 ns for layout. The loop supply row is met at tt and slow_cold and missed at fast_hot (3.01 µA), where the static supply is already 1.97 µA because the bias current rises by half from tt. A bias that stays flatter over the corners is the next step for both the loop supply and the static supply.

The offset row stays missed (6.18 mV at tt). Within 2 µA, a preamplifier that brings the offset under 3 mV adds 100 ns or more to the falling edge, which the loop cannot take. Meeting both needs more current than the supply rows allow, an offset trim, or a comparator that is auto-zeroed on the 10 MHz clock.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
