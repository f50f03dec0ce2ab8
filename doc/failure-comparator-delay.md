# Failure: comparator delay at 3 mV overdrive

The comparator bench gives 104 to 166 ns from a 3 mV overdrive step to the output edge, against 65 ns (DR5 of the design review). It is not fixed. The worse edge is the rising one at every corner.

| Corner | Rising (ns) | Falling (ns) | Supply (µA) |
|---|---|---|---|
| tt | 132 | 109 | 1.17 |
| slow_cold | 166 | 143 | 0.67 |
| fast_hot | 104 | 84 | 1.93 |
| ff, 3.0 V, 85 °C | 123 | 102 | 1.37 |

Before the step the input sits 3 mV on the other side of the trip point, so the X nodes must first swing through balance. Their time constant is set by about 10 fF on each X node against the diode transconductance reduced by the cross-coupled devices, and this recovery dominates. The sweeps run at tt show it. Raising the second-stage mirror ratio from 1.5 to 3 and then 6 slowed the comparator (173, 180 and 246 ns), because the mirror gates load the X nodes. A cross-coupled ratio of 0.85 gave 121 ns against 93 ns at 0.7, and 0.5 gave 118 ns against 109 ns. Doubling the input pair's width gave no gain. Only tail current helps, at roughly 1/I. Five tail units meet the 2 µA limit at fast_hot with 1.93 µA.

The bias current is (VDD − Vsg)/R, and it changes by a factor of 2.9 between slow_cold and fast_hot, so the slowest corner also has the least current. A clamp that held node y near the first inverter's threshold cut the rising delay from 180 to 105 ns at tt. Its level (an NMOS and a PMOS diode in series) sat too close to that threshold, though, and the inverter drew 11 µA, so the clamp was removed. Closing the gap needs either a bias that varies less over the corners or a second stage that decouples the X nodes from the output slew. Both are open.

## Present state

The design is now attempt 10 of the comparator delay attempts. Its split output stage with a floor on yl brings the falling edge to 88 ns at tt, 97 ns at slow_cold and 82 ns at fast_hot, inside the 138 ns that one-cycle bursts need with at least 41 ns left for layout. The rising edge is the worse one, 141 ns at tt, 191 ns at slow_cold and 114 ns at fast_hot (comparator testbench, signoff). The delay row is still not met.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
