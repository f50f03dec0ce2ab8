# N-well precharge lifts the flying nodes at an enable

The reenable bench enables the rail at 0.3 µs, disables it at 7 µs and enables it again after an EN-low time of 2.0 or 2.6 µs, at 0, 25, 50 or 75 ns after a falling edge of CLK. With the pump as drawn before this fix, at fast_hot and 20 µA and 2.6 µs of EN low, the four phases gave 0.381, 0.376, 0.367 and 0.307 V of forward bias, PWB over its deep n-well at the first PB edge, against the 0.3 V of the junction row. The same case gave 0.247 V at tt and 0.195 V at slow_cold. The restart after a 1.2 µs clock pause on the clockloss bench met the same junction, 0.375 V at fast_hot. Every figure here is from `signoff sim signoff/negrail.toml BENCH --samples 0` with the pump and the plate drivers extracted and the other blocks from their schematics, unless the text names another view.

## 1 Cause

At an enable, PREB goes low and the two 2 µm precharge switches pull both clamp n-wells towards VDD. FA and FB rest near VOUT, a few millivolts above ground after the disable, so every PMOS tie from a clamp n-well to a flying node has its source at the n-well and its gate at a flying node near ground: the tie to its own node (XTNA1, XTNB1) and the third tie to the other node (XTNA3, XTNB3) all conduct. The precharge then feeds VDD through them into FA and FB, and both nodes rose at about 70 mV/ns. Whichever led turned off the ties into the other node, so in the failing run FA reached 1.44 V while FB was held near VOUT. With FA high, the transfer switch XMNB and the p-well tie XTPB1, both gated by FA, were on when the first PB edge came 14 ns after EN. The edge lifted FB to about 0.5 V, and XTPB1 carried PWB with it, 0.367 V above the deep n-well at 9.665 µs in the failing run (EN low 2.6 µs, EN 50 ns after CLK falls).

Which node led depended on how far the first PB edge had come by then, so the figure moved with the EN-low time and the phase of EN against CLK. With the pump's schematic and the plate drivers' schematic the PB edge came earlier, FB led, and the bench read 0.294 V, so the fault shows only with the extracted views.

## 2 Fix

Two devices changed, both in the pump.

| Device | Before | Now | Reason |
|---|---|---|---|
| XPRA, XPRB (precharge) | 2 µm by 0.5 µm | 0.42 µm by 1 µm | The n-wells still rise about a threshold above the flying nodes within 4 ns, while the flying nodes rise at about 8 mV/ns instead of 70 mV/ns and stay within 0.09 V of VOUT until the first PB edge. |
| XTNA2, XTNB2 (tie to VSS) | 24 µm by 0.5 µm | 24 µm by 0.6 µm | With the race gone the worst junction is FB over NWB in start-up, where a node rests near VOUT while its well is held towards VSS by this tie's leakage. The longer channel raises the tie's threshold, so the well rests nearer the other node's high level. A longer channel turns the tie on later as its node falls, so the well dips further below the substrate on every edge, and 0.6 µm balances the two. |

The sizes were chosen on the extracted netlists of the pump and the plate drivers with the device sizes edited by hand, simulated as schematics (`signoff sim signoff/negrail.toml BENCH --schematic` from a copy of the tree that holds the two extracted netlists in place of circuits/pump.spice and circuits/platedrv.spice). The figures of the table below are at fast_hot, except the plate dead time, which is the largest of the platedrv bench at slow_cold. The re-enable columns are at 20 µA with 2.6 µs of EN low and EN 50 ns after CLK falls, or with 2.0 µs of EN low and EN together with a falling edge of CLK; the pump column is the pump bench's junction figure.

| Precharge | Tie to VSS | Re-enable, 2.6 µs | Re-enable, 2.0 µs | Pump bench | Plate dead time |
|---|---|---|---|---|---|
| 2 by 0.5 µm | 24 by 0.5 µm | 0.367 V, PWB over the deep n-well at the first PB edge | | 0.265 V | 0.300 ns |
| 0.42 by 2 µm | 24 by 0.5 µm | 0.289 V, FB over NWB 1.86 µs after the enable | 0.290 V | | |
| 0.42 by 1 µm | 24 by 0.5 µm | 0.286 V, FB over NWB | | | 0.300 ns |
| 0.42 by 2 µm | 12 by 0.5 µm | 0.298 V | 0.295 V | | |
| 0.42 by 2 µm | 24 by 0.7 µm | 0.213 V | 0.214 V | 0.291 V, NWA below the substrate | 0.300 ns |
| 0.42 by 0.5 µm | 24 by 0.7 µm | 0.213 V | 0.215 V | | |
| 0.42 by 2 µm | 24 by 1.0 µm | VOUT sits at +0.677 V from the operating point on, rejected | | | |
| 0.42 by 1 µm | 24 by 0.7 µm | | 0.212 V | 0.291 V | 0.300 ns |
| 0.42 by 1 µm | 30 by 0.7 µm | | 0.202 V | 0.301 V | |
| 0.42 by 1 µm | 18 by 0.7 µm | | 0.224 V | 0.278 V | 0.315 ns |
| 0.42 by 1 µm | 18 by 0.6 µm | | 0.255 V | 0.267 V | 0.315 ns |
| 0.42 by 1 µm | 24 by 0.6 µm, kept | | 0.247 V | 0.276 V | 0.300 ns |

The precharge of 0.42 by 0.5 µm met the row as well, but the flying nodes still rose at 25 mV/ns and reached 0.25 V by the first PB edge, so the longer channel was taken. The 18 µm ties were drawn first, and with them extracted the plate drivers' configuration failed its dead time at slow_cold, 0.315 ns (`signoff run signoff/platedrv.toml`), so the width stayed at 24 µm. At 1 µm the precharge pair no longer fits between the third ties, so the n-well on VDD is 1 µm wider and each clamp row sits 0.5 µm further out (layout/pump.py). Each clamp n-well is now 111.86 µm² with a perimeter of 45.96 µm, and pumpwell's diodes DNA and DNB carry those figures. DRC and LVS of the pump pass (`signoff run signoff/pump.toml`).

## 3 Result

The drawn fix, extracted, gives the figures below, each from `signoff sim signoff/negrail.toml BENCH --samples 0` at the corners and loads named, or from the configuration named.

| Bench | Figure |
|---|---|
| reenable, fast_hot, 10 and 20 µA, EN low 2.0 and 2.6 µs, EN 0, 25, 50 and 75 ns after CLK falls | 0.2428 to 0.2473 V, FB over NWB 1.4 to 2.3 µs after the enable; at most 0.150 V within 50 ns of it |
| reenable, tt and slow_cold, 20 µA, EN low 2.0 and 2.6 µs, EN 0 and 50 ns after CLK falls | 0.173 to 0.175 V at tt and 0.104 to 0.111 V at slow_cold |
| reenable, fast_hot, 20 µA, EN low 2.0 µs, EN with CLK falling, reltol 1e-4 and a 0.2 ns step limit (a copy of the deck) | 0.2536 V, FB over NWB |
| startup, 10 µA | 0.226, 0.207 and 0.247 V (tt, slow_cold, fast_hot), settling 5.06, 6.52 and 4.21 µs |
| clockloss, 20 µA | while the clock is lost 0.231, 0.213 and 0.247 V; at the restart 0.181, 0.176 and 0.247 V; detection 347 to 358, 457 to 462 and 269 to 280 ns; ENR low at least 3.90, 6.19 and 2.53 µs |
| pump | 0.257, 0.241 and 0.277 V, NWA below the substrate |
| signoff/pump.toml | 6.95, 6.72 and 6.95 pC per cycle at −1.2 V; DRC and LVS pass |
| signoff/platedrv.toml | plate dead time 0.158 to 0.203, 0.240 to 0.300 and 0.075 to 0.120 ns |
| rail, fast_hot, 20 µA | efficiency 68.5 %, gate stress 5.131 V |
| rail, tt, 0 µA | idle current 2.88 µA |

The first PB edge after an enable now leaves every junction within 0.15 V. The worst junction of the re-enable and of the startup bench is FB over NWB in the start-up that follows, where the node rises above its well before the tie to the node turns on.
