# Junction attempts

The junction row of the specification limits the forward bias of every isolated-well and deep n-well junction to 0.3 V over the startup bench, which runs the rail through a supply ramp, an enable, a disable and a second enable at 10 µA. The project row reenable_junction reads the same junction from a re-enable after 2.0 or 2.6 µs of EN low at four phases of EN against CLK. Both are met at every corner where they run with the pump as now drawn. Each clamp n-well has three ties, listed in the table below, and two precharge switches of 0.42 µm by 1 µm lift both clamp n-wells from VDD while PREB is low.

| Tie | Device | Gate | Well | Conducts while |
|---|---|---|---|---|
| to its own flying node | XTNA1, XTNB1 (12 µm) | other flying node | the clamp n-well | its node is clamped |
| to VSS | XTNA2, XTNB2 (24 µm, 0.6 µm long) | own flying node | the clamp n-well | its node is low |
| to the other flying node | XTNA3, XTNB3 (12 µm) | own flying node | the n-well on VDD of the precharge switches | its node is low and the other node is high |

The third tie holds the well near the other node's high level while its own node is low. With VOUT near ground the tie to VSS alone left the well only a threshold above ground, so the next rise of the node forward-biased its p+ drain before the tie to the node turned on. The third tie sits in the n-well on VDD, because in the clamp n-well the other node's p+ is forward-biased each time that node rises while the tie to VSS holds the well (note on the other node's p+ in each clamp n-well).

The junctions are read from one list of every diffusion in each isolated p-well, each clamp n-well and the pump's n-well on VDD, which a test holds to the netlists. Before attempt 8 the list paired each flying node with its own n-well only and left out the shifter's and the divider's p-wells at VOUT, so the figures of attempts 1 to 7 below miss FB over NWA and FA over NWB, which the third tie of attempt 5 had added. With the full list the pump of attempt 5 gave 0.629, 0.523 and 0.715 V on the startup bench (tt, slow_cold, fast_hot, FA over NWB).

## 1 Attempts

The attempts are listed in the table below. Each figure is the startup bench's junction_fwd_v unless the table names another bench.

| Attempt | Change | Result | Run and view |
|---|---|---|---|
| 1 | PMOS in series with the n-well tie to the flying node, gated by DIS | 0.53 to 0.61 V on the pump bench, worse than without it | pump bench, schematic (see the note on the n-well series switch) |
| 2 | n-well ties to the flying node widened from 6 to 12 µm, tie to VSS 24 µm | no change with VOUT held at 0 V on the pump bench; the running edges at −1.2 V within 0.264 V | pump bench, pump extracted (see the note on the n-well tie ratio) |
| 3 | clkgen holds the high plate for about 1 µs after EN falls, so that the divider's discharge switch lifts VOUT before the plate falls alone | the disable window within 0.24 V at every corner; the row at 0.385 V at tt, 0.278 V at slow_cold and 0.468 V at fast_hot | `signoff run signoff/negrail.toml`, startup bench, pump and plate drivers extracted |
| 4 | slower plate edges: a narrower share switch with a longer share, or a slow rise of the share switch's gate | 0.309 to 0.387 V at fast_hot with VOUT at 0 V, and 8 to 18 points less delivered over drawn charge | copy of the platedrv bench, pump extracted, plate drivers and clkgen schematic (see the note on slower plate edges) |
| 5 | n-well tie to the other flying node, gated by its own node (2 µm) | 0.206 V at tt, 0.186 V at slow_cold, 0.261 V at fast_hot | `signoff sim signoff/negrail.toml startup`, pump and plate drivers extracted |
| 6 | p-well tie to VOUT widened from 4 to 12 µm, for the first edge after an enable | 0.265 V to 0.242 V (PWA over the deep n-well) at fast_hot; not kept, because the drawn row shifted so that the gate stubs of XTNB3 and XTPB1 crossed and shorted FA to FB, and no time was left to redraw and rerun | pump bench, schematic pump, plain ngspice on a copy of the run folder |
| 7 | attempt 6 drawn: XTPA2 and XTPB2 as three fingers of 4 µm, with 0.8 µm of spare p-well before the right tap, so that the gate stubs of XTPA1 and XTPB1 clear those of XTNA3 and XTNB3 | pump bench 0.274 V to 0.256 V and startup bench 0.261 V to 0.258 V at fast_hot; the clockloss restart 0.307 V and 0.308 V to 0.308 V and 0.312 V (CLK stopped low, high), so it does not fix the restart; not kept, because it also lifted plate_dead at slow_cold from 0.300 ns to 0.315 ns | `signoff sim signoff/negrail.toml clockloss --corner fast_hot --samples 0 --at iload=20e-6`, `signoff run signoff/pump.toml -j 1`, startup bench, pump and plate drivers extracted |
| 8 | attempt 5's third ties moved into the n-well on VDD, 2 µm | 0.263 V at tt, 0.227 V at slow_cold, 0.325 V at fast_hot (FB over NWB), because a tie on VDD has a higher threshold while the other node rests near ground | `signoff sim signoff/negrail.toml startup`, pump and plate drivers extracted |
| 9 | attempt 8 with the third ties 12 µm, chosen from 2 to 24 µm against the plate dead time (note on the other node's p+ in each clamp n-well) | 0.224 V at tt, 0.226 V at slow_cold, 0.290 V at fast_hot; a re-enable through EN after 2.6 µs low read 0.381 V at fast_hot (PWB over its deep n-well at the first PB edge) | as attempt 8, and `signoff sim signoff/negrail.toml reenable` |
| 10 | precharge switches 0.42 µm by 1 µm in place of 2 µm by 0.5 µm, and the ties to VSS 0.6 µm long in place of 0.5 µm (note on the n-well precharge lifting the flying nodes) | 0.226 V at tt, 0.207 V at slow_cold, 0.247 V at fast_hot, and 0.232 V at tt with the clock gate's power-up mend of section 5; re-enable 0.2428 to 0.2473 V, FB over NWB 1.4 to 2.3 µs after the enable; at most 0.150 V within 50 ns of it at fast_hot | as attempt 9 |

Attempt 10 is the pump as now drawn. Attempt 7 was not kept, so each transfer p-well is 120.51 µm² with a perimeter of 54.24 µm. Each clamp n-well, without its third tie, is 111.86 µm² with a perimeter of 45.96 µm, as printed by layout/pump.py.

## 2 Results

The worst junction of each bench and corner with attempt 10 is given in the table below, read with the full list. The startup, powerup and clockloss rows are with the clock gate's power-up mend of section 5, the others without it; the mend changes the clock gate alone and acts only while the supply rises. All of them were measured before the clock gate's supply detector of section 5; the figures of the CI run that the README names, with it, follow the table. Every figure is from the pump as drawn in layout/pump.py, extracted, and for the rail benches the plate drivers are extracted as well.

| Bench | tt | slow_cold | fast_hot | Junction and instant at fast_hot |
|---|---|---|---|---|
| startup, 10 µA | 0.232 V | 0.208 V | 0.247 V | FB over NWB, 4.96 µs, 1.96 µs after the first enable |
| reenable, 20 µA, EN low 2.0 and 2.6 µs, EN 0 and 50 ns after CLK falls | 0.175 V | 0.111 V | 0.247 V | FB over NWB in the start-up after the enable |
| reenable, 10 and 20 µA, EN low 2.0 and 2.6 µs, EN 0, 25, 50 and 75 ns after CLK falls | | | 0.2428 to 0.2473 V, FB over NWB 1.4 to 2.3 µs after the enable; at most 0.150 V within 50 ns of it | FB over NWB in the start-up after the enable; at most 0.15 V within 50 ns of it |
| pump | 0.257 V | 0.241 V | 0.277 V | the substrate over NWA |
| powerup, 10 µA, EN tied to the supply | 0.186 V | 0.217 V | 0.245 V | FB over NWB in the first start-up |
| clockloss, 20 µA, CLK lost (long low, high, low) | 0.231, 0.230, 0.230 V | 0.203, 0.205, 0.207 V | 0.249, 0.240, 0.241 V | PWB over FB |
| clockloss, 20 µA, restart (long low, high, low) | 0.183, 0.184, 0.176 V | 0.172, 0.175, 0.115 V | 0.248, 0.244, 0.244 V | FB over NWB in the start-up after ENR rises |

With the supply detector, the CI run that the README names reads, at tt, slow_cold and fast_hot: startup 0.215, 0.206 and 0.247 V; reenable at fast_hot 0.2425 to 0.2472 V; powerup 0.249, 0.258 and 0.255 V on the 0.1 µs ramp with its power-down and back, and 0.190, 0.177 and 0.210 V on the 60 µs ramp; clockloss 0.236, 0.213 and 0.243 V while the clock is lost and 0.184, 0.174 and 0.247 V at the restart. The pump bench reads 0.241 to 0.277 V, as before.

The pump bench gave 0.221 to 0.263 V at the crossings of supply, process and passives with attempt 9 (crossings of the operating ranges); the crossings were not run with attempt 10.

The figures come from the runs below, each with `--samples 0`. The worst junction and its instant were read from each run's record with the list of negrail/junctions.py, and the clockloss figures are the bench's own per-loss lines.

| Figures | Command |
|---|---|
| startup | `signoff sim signoff/negrail.toml startup --corner tt,slow_cold,fast_hot --at iload=10e-6` |
| reenable at fast_hot | `signoff sim signoff/negrail.toml reenable --corner fast_hot --at iload=10e-6,20e-6 --at enlow=2.0e-6,2.6e-6 --at phase=0,25e-9,50e-9,75e-9` |
| reenable at tt and slow_cold | `signoff sim signoff/negrail.toml reenable --corner tt,slow_cold --at iload=20e-6 --at enlow=2.0e-6,2.6e-6 --at phase=0,50e-9` |
| pump | `signoff sim signoff/negrail.toml pump --corner tt,slow_cold,fast_hot` |
| clockloss | `signoff sim signoff/negrail.toml clockloss --corner tt,slow_cold,fast_hot --at iload=20e-6` |
| powerup | `signoff sim signoff/negrail.toml powerup --corner tt,slow_cold,fast_hot --at iload=10e-6` |

## 3 Other rows

The rows that attempt 10 could move were run again with the same views, as given in the table below. Each command carries `--samples 0`.

| Row | Figure | Corner and load | Command |
|---|---|---|---|
| startup | 5.06 µs, 6.52 µs, 4.21 µs | tt, slow_cold, fast_hot, 10 µA | as in section 2 |
| powerup_startup | 5.06 µs, 6.46 µs, 4.26 µs from the first arrival of the supply | tt, slow_cold, fast_hot, 10 µA | as in section 2 |
| efficiency | 68.5 % | fast_hot, 20 µA | `signoff sim signoff/negrail.toml rail --corner fast_hot --at iload=20e-6` |
| gate_stress | 5.131 V, set by the level shifter; each third tie's gate against VDD is included | fast_hot, 20 µA | as efficiency |
| idle_current | 2.88 µA | tt, 0 µA | `signoff sim signoff/negrail.toml rail --corner tt --at iload=0` |
| pump_charge | 6.95, 6.72, 6.95 pC | tt, slow_cold, fast_hot | `signoff run signoff/pump.toml` |
| plate_dead | 0.158 to 0.203, 0.240 to 0.300, 0.075 to 0.120 ns | tt, slow_cold, fast_hot | `signoff run signoff/platedrv.toml` |
| clock_loss_junction, clock_loss_off_time, clock_loss_detect | 0.231, 0.207, 0.249 V; 3.90, 6.19, 2.54 µs; 345 to 358, 456 to 467, 268 to 277 ns | tt, slow_cold, fast_hot, 20 µA | as in section 2 |

These were measured before the clock gate's supply detector. In the CI run that the README names, with it, the start-up reads 5.06, 6.52 and 4.21 µs from EN and 5.51, 7.77 and 4.46 µs from the supply's first arrival; efficiency 67.8 % at fast_hot; gate stress 5.129 V; idle current 2.91 µA; the clock-loss off time 3.90, 6.19 and 2.58 µs and the detection 347 to 357, 455 to 471 and 268 to 277 ns.

## 4 Planted fault

The patch tests/faults/pump_wells_vss.patch ties both p-wells of the pump to VSS and removes their ties from the schematic and the layout. It is a planted fault of the rail's configuration, aimed at the junction row. The layout keeps the transfer row's left end where it was with the ties, so that the ring's VSS riser stays clear of the clamp row. The patch was refreshed for attempt 10, and `patch -p1 --dry-run` applies it without fuzz or offset. In the CI run that the README names in its section 4 the patched pump gave 0.754, 0.850 and 0.669 V on the startup bench (tt, slow_cold, fast_hot) and failed the junction row.

## 5 Power-up with EN tied to the supply

The powerup bench ramps the supply from 0 V in 0.1 µs with EN tied to the supply, then takes the supply down to 0 V over 1 µs, holds it off for 2 µs and brings it back over 1 µs; the rows powerup_junction and powerup_startup read it. With attempt 10 and the clock gate as it was, the rail enable ENR was high for 22 to 26 ns during the first ramp, clkgen raised PB and let it fall alone with VOUT at ground, and PWB over FB read 0.443, 0.381 and 0.439 V at tt, slow_cold and fast_hot; the detector's off time after the pulse delayed the start to 10.57 µs after the arrival at slow_cold. The cause lay in the clock gate's missing-clock detector, not in the pump, and the note on the pulse of the rail enable while the supply rises gives it with its mend. With that mend the bench reads 0.186, 0.217 and 0.245 V (the substrate over NWA at tt, the substrate over NWB at slow_cold, FB over NWB at fast_hot in the first start-up) and start-up 5.06, 6.46 and 4.26 µs after the first arrival (`signoff sim signoff/negrail.toml powerup --corner tt,slow_cold,fast_hot --samples 0 --at iload=10e-6`). VOUT stays within 5 % of the setpoint through the power-down, so the second arrival needs no start-up.

A 60 µs supply ramp with EN tied to the supply then read 0.389 V at slow_cold, PWB over its deep n-well with VOUT lifted to +0.327 V, because ENR rose at 1.27 V of supply, long before the loop could run. The clock gate's supply detector now holds the EN-low state until the supply can run the loop, and the 200 fF on PB is gone (note on the rail enabled before the supply can run it). With it the 60 µs ramp reads 0.190, 0.177 and 0.210 V, and the 0.1 µs ramp with its power-down and back 0.249, 0.258 and 0.255 V at tt, slow_cold and fast_hot, the substrate over NWA in the power-down or the return. The discharge switch now lifts VOUT to ground on the return, and the rail starts again from zero.
