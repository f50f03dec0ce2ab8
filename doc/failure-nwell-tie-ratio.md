# N-well tie to the flying node pulls the n-well below ground

Seen in the pump bench at tt. With the n-well tie to the flying node (gated by
the other node) and the tie to VSS both 4 µm, the disable edge (PB falling
alone, FA still at VOUT) turned on the tie from NWA to FA. NWA was pulled
towards VOUT, the n-well to substrate diode conducted, and ngspice stopped.
The same hazard appears, smaller, in the 0.3 ns both-low gap of every edge.

Cutting the tie to the flying node to 2 µm (tie to VSS 8 µm) kept NWA near
ground on the disable but let FA lead NWA by 0.48 V on every rising edge. The
cell now has 6 µm and 24 µm. That gives 0.34 V at tt, 0.28 V at slow_cold and
0.39 V at fast_hot on the normal rising edges, still above the 0.3 V limit at
tt and fast_hot. A ratio alone cannot meet both cases, because the tie must
follow a 2 ns edge on the n-well and must also lose to the VSS tie while its
node sits at VOUT. It is open.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
