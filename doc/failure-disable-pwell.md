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

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
