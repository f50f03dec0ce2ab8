# Other flying node's p+ in each clamp n-well

The tie from each clamp n-well to the other flying node (XTNA3, XTNB3), added for the junction at enable, sat in the clamp n-well that it ties. Its source is the other node's p+ diffusion, so NWA held a p+ of FB and NWB a p+ of FA. While a node is low, its 24 µm tie to VSS holds its own n-well near ground, and the other node rises above ground at each plate edge, so that diffusion was forward-biased at every pumped cycle, at each enable and through a supply ramp. The junction measurements paired each flying node only with its own n-well, so the benches read 0.190 to 0.274 V and the rows passed.

## 1 Measurement

The well junctions are now listed in one place (negrail/junctions.py), well by well, with every diffusion that the netlist places in each isolated p-well and clamp n-well and in the pump's n-well on VDD. A test reads circuits/pump.spice and circuits/divider.spice and fails when a diffusion of those wells is missing from the list or the list holds one that the netlist does not. The startup, clockloss and pump benches take the list, and the pump bench measures it from its record (negrail/pump.py). The list added FB over NWA and FA over NWB, the shifter's p-well at VOUT against HI, HIB and DIS, and the divider's p-well against its shifter nodes.

The pump as it was drawn then read as in the table below. Every figure is from the pump and the plate drivers extracted and the other blocks as schematics, at 10 µA (startup, 0.1 µs supply ramp) and 20 µA (clockloss).

| Bench | tt | slow_cold | fast_hot | Junction |
|---|---|---|---|---|
| pump | 0.964 V | 0.815 V | 0.973 V | FB over NWA |
| startup | 0.629 V | 0.523 V | 0.715 V | FA over NWB, 0.11 µs after the second enable |
| clockloss, whole record | 0.591 V | 0.530 V | 0.721 V | FA over NWB |
| 0.1 µs supply ramp with EN tied to VDD (powerup bench) | 0.628 V | 0.467 V | 0.714 V | FA over NWB |

The runs were `signoff sim signoff/negrail.toml BENCH --corner tt,slow_cold,fast_hot --samples 0` for each bench, with `--at iload=10e-6` for startup and powerup.

## 2 Fix

XTNA3 and XTNB3 now sit in the n-well on VDD that holds the precharge switches, so the only wells that hold both flying nodes' diffusions are that n-well and VDD's. In the n-well on VDD a tie's threshold rises with its source-to-body voltage, which is largest at the enable, when the other node rests only a threshold above ground. The ties were widened for that, and the width was chosen against the plate dead time, which the flying nodes' added capacitance lengthens. The steps are listed in the table below. Each junction figure is the startup bench's at fast_hot and 10 µA, and each dead time the plate drivers' bench's largest at slow_cold.

| Step | Junction at fast_hot | Plate dead time at slow_cold | Run and view |
|---|---|---|---|
| 2 µm ties moved into the n-well on VDD | 0.325 V (FB over NWB, 1.86 µs after the second enable) | | startup bench, pump and plate drivers extracted |
| 6, 12, 16 and 24 µm | 0.294, 0.282, 0.276 and 0.267 V, against 0.317 V at 2 µm | | startup bench, pump schematic, plate drivers extracted |
| tie to VSS 1 µm long, ties 2 µm | 0.310 V (PWB over the deep n-well at the first edge) | | as above |
| tie to the own node 18 µm, ties 2 µm | 0.318 V | | as above |
| 16 µm drawn | 0.288 V | 0.3225 ns, missed | startup and platedrv benches, pump and plate drivers extracted |
| 6, 8 and 10 µm drawn | 0.299, 0.296 and 0.294 V | 0.315, 0.300 and 0.300 ns | as above |
| 10 µm drawn, tie to VSS 0.6 or 0.7 µm long | 0.313 and 0.261 V | 0.300 and 0.300 ns | as above |
| 12 µm drawn, kept | 0.290 V | 0.300 ns | as above |

A longer tie to VSS moves the p-well's figure at the first edge after an enable between 0.18 and 0.31 V without a clear trend, so it was not taken. The 12 µm ties are kept. They cost 0.6 to 0.7 % of the charge per cycle at −1.2 V and give no change to the plate dead time at the resolution of its bench.

## 3 Result

The rows and figures that the fix touches were run again with the 12 µm ties drawn and extracted, as listed in the table below, with the commands of section 1 and `signoff run signoff/pump.toml` and `signoff run signoff/platedrv.toml`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| startup junction_fwd_v, 10 µA | 0.224 V | 0.226 V | 0.290 V |
| pump junction_fwd_v | 0.240 V | 0.222 V | 0.265 V |
| pump charge at −1.2 V | 6.96 pC | 6.72 pC | 6.96 pC |
| clockloss junction_loss_v, 20 µA | 0.235 V | 0.209 V | 0.248 V |
| clockloss junction_restart_v, 20 µA | 0.225 V | 0.176 V | 0.375 V |
| plate dead time | 0.158 to 0.203 ns | 0.263 to 0.300 ns | 0.098 to 0.120 ns |
| startup t_settle_us, 10 µA | 5.11 µs | 6.56 µs | 4.26 µs |

The rail at fast_hot and 20 µA gives 68.6 % efficiency and 5.132 V of gate stress, now read over the gate of each tie against VDD as well (`signoff sim signoff/negrail.toml rail --corner fast_hot --samples 0 --at iload=20e-6`). The pump's configuration signs off with DRC, LVS, its charge row and its ring-gap fault. The startup bench at fast_hot with its step limit halved to 1 ns (a copy of the deck with `tran 0.5n 29u 0 1n`, run through a small configuration that includes the rail's) gives 0.288 V against 0.290 V at the bench's 2 ns limit.

Two cases were left open by this fix. The restart after a 1.2 µs clock pause reached 0.375 V at fast_hot on PWB over the deep n-well, against 0.310 V before, because the wider ties passed more of the precharged n-wells' charge into the flying nodes at the enable; the note on the n-well precharge lifting the flying nodes gives its cause and mend. The 0.1 µs supply ramp with EN tied to VDD gives 0.425, 0.372 and 0.348 V on PWB over FB, set by a pulse of the rail enable during the ramp that starts the plate hold with VOUT at ground. That case read 0.436, 0.367 and 0.372 V on the same junction before the fix, so it is a fault of its own.
