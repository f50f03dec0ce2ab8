# Slower plate edges do not keep the clamp n-well with its node

Slower plate edges were meant to let the clamp n-well follow its rising flying node while VOUT is near ground. With the plate drivers as drawn, the first volt of each plate edge is the fast part. During the share both flying nodes float, because the rising node has left its clamp and the falling node has not yet reached its transfer switch, so the plates carry only the nodes' parasitic capacitance and move at about 2.6 V/ns at fast_hot. The n-well meanwhile is charged only through the forward-biased p+ junction of the rising node, until that node is a threshold above the other node and the n-well tie turns on. The junction current scales with the slew rate, so its forward bias falls only by a few tens of millivolts for each halving of the rate.

Two ways of slowing that part were tried: a narrower share switch with a longer share, and a slow rise of the share switch's gate, which makes the switch a source follower with a controlled ramp. Every figure in the table below comes from a copy of the platedrv bench with VOUT held through 10 Ω at 0 V for 1 µs and then at −1.2 V, at fast_hot, with the pump extracted as drawn before the change in the note on the junction attempts, and the plate drivers and clock generator as schematics with the changes listed. The baseline row uses the extracted plate drivers.

| Change | Worst junction at VOUT = 0 V | Worst junction at −1.2 V | Delivered over drawn charge at −1.2 V |
|---|---|---|---|
| none, plate drivers extracted | 0.430 V (FB over NWB) | 0.175 V | 82.4 % |
| none, plate drivers as schematic | 0.442 V (FB over NWB) | 0.177 V | 89.7 % |
| share switch 2 µm, share capacitor 3.6 µm square | 0.363 V (FB over NWB) | 0.194 V | 85.9 % |
| share switch 0.84 µm, share capacitor 5 µm square | 0.324 V (FB over NWB) | 0.231 V | 80.3 % |
| share gate pull-up 0.42/2 µm, share capacitor 4 µm square | 0.359 V (FB over NWB) | 0.300 V | 76.5 % |
| share gate pull-up 0.42/4 µm, share capacitor 8 µm square | 0.387 V (PWB over FB), 0.309 V (FB over NWB) | 0.296 V | 72.0 % |

The slowest edge, about 0.35 V/ns over the first volt, still gave 0.309 V from FB to NWB, and it moved the worst junction to the p-well of the same branch and cost 18 points of transfer. In the baseline record the junction peaks during the share and stays below 0.1 V once the output devices take over, because the clamp then holds the node, so weaker output devices alone were not tried.

The plate drivers were therefore left as they were. The fix is on the well side: a tie from each clamp n-well to the other flying node, gated by its own node, keeps the well near the other node's high level while its own node is low, so each rise starts with the well a threshold higher. The note on the junction attempts gives its figures.
