# Disable edge forward-biases the p-well junction

Seen in the pump bench at tt. When PB falls alone at the disable, FB drops from
0 V to about VOUT − Vtn while FA stays at VOUT. The p-well tie gated by FA stays
off and PWB is left near VOUT, so the FB-side junction of PWB reached 0.58 V
forward (0.58 V at slow_cold, 0.56 V at fast_hot).

The disable tie (an NMOS from each p-well to its flying node, gate on VSS) was
kept 0.42/4 µm and does not fix it. |VOUT| = 1.2 V is above Vtn
(0.76 V at tt, 0.98 V for the 0.42/4 device), so during every clamp phase the
same tie conducts from the clamped node at 0 V into the p-well at VOUT. By hand estimate,
a tie wide enough to follow a 2 ns edge on the 150 fF p-well (about 300 µA)
would leak about 100 µA in normal pumping. The fix needs a tie gate that sits near
VOUT + Vtn (a replica bias) or a gate derived from PB. It is open.

## Present state

Fixed. The p-well tie that carries the well down at the disable is now gated by DIS, a node that sits at VOUT while EN is high and a diode drop above VOUT while EN is low (see the note on the disable tie level). A release switch lifts each flying node with VOUT while disabled. On the pump bench, which holds PB high for 1 µs after EN falls and then lets it fall alone, every junction stays within 0.238 V during the hold and within 0.216 V from the lone edge to the end of the record, at tt, slow_cold and fast_hot (`signoff sim signoff/negrail.toml pump --corner tt,slow_cold,fast_hot`, pump extracted, the record read in windows).

The figures before the present state are from the schematic with estimated wire loads, from the bench runs that they name (`signoff sim` or plain ngspice on a copy of the bench deck where it says so). The present state names its own runs.
