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

## Present state

The ties are now 12 µm to the flying node and 24 µm to VSS, and the disable no longer drives NWA towards VOUT, because the high plate is held until the discharge switch has lifted VOUT. With VOUT held at −1.2 V the worst junction of the running edges is 0.240 V at tt, 0.220 V at slow_cold and 0.264 V at fast_hot (pump bench, pump extracted, `signoff sim signoff/negrail.toml pump --corner tt,slow_cold,fast_hot`, the record read in windows). The pump bench's junction figure is now set by its start phase, in which VOUT is held at 0 V while the pump runs. There the other node's low level is 0 V, so the clamp and the n-well tie both have a source-gate voltage of only the node's own rise, and the p+ to n-well junction conducts before either turns on. In that window the same run gives 0.363 V at tt, 0.285 V at slow_cold and 0.423 V at fast_hot, and that case was a miss of the pump bench's junction row.

A third tie per n-well, to the other flying node and gated by its own node, now holds the well near the other node's high level while its own node is low, as the note on the junction attempts describes. It sits in the n-well on VDD of the precharge switches and is 12 µm wide (note on the other node's p+ in each clamp n-well). The pump bench then gives 0.240 V at tt, 0.222 V at slow_cold and 0.265 V at fast_hot over the whole record, read with the full junction list (`signoff sim signoff/negrail.toml pump --corner tt,slow_cold,fast_hot --samples 0`, pump extracted).

The figures before the present state are from the schematic with estimated wire loads, from the bench runs that they name (`signoff sim` or plain ngspice on a copy of the bench deck where it says so). The present state names its own runs.
