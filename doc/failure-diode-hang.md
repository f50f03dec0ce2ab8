# Run stops on the disable edge with the kit's well diodes

Seen in the first pump bench at tt. With the kit diodes on the clamp n-wells
the transient crawled at 1.70 µs (the disable edge) and made no progress in
10 minutes, while the same deck with plain capacitors in their place finished
in 3 s. With later tie sizes ngspice reports "timestep too small" at node nwa
near 1.7016 µs at slow_cold and still stalls at tt, where NWA is driven below
ground (see the note on the n-well tie ratio). Gear integration, a larger
gmin, a smaller step limit and tighter vntol and abstol did not help.

The bench therefore stops at 1.7015 µs, 1.5 ns into the disable edge. The
largest p-well forward bias of the disable (0.58 V at 1.7014 µs) falls inside
the run, but the rest of the disable edge is not covered.

## Present state

Fixed. The stall came from the forward-bias depletion formula of the diode cards near the knee, and the cards now set fcs = 0.9 (see the note on the well diode knee). With Gear integration the pump bench runs through the whole disable to 3 µs at every corner, and the bench no longer stops early.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
