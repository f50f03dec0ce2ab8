# Junction attempts

The junction row of the specification limits the forward bias of every isolated-well and deep n-well junction to 0.3 V over the startup bench, which runs the rail through a supply ramp, an enable, a disable and a second enable at 10 µA. It is met at every corner with the pump as now drawn. Each clamp n-well has three ties, listed in the table below.

| Tie | Device | Gate | Well | Conducts while |
|---|---|---|---|---|
| to its own flying node | XTNA1, XTNB1 (12 µm) | other flying node | the clamp n-well | its node is clamped |
| to VSS | XTNA2, XTNB2 (24 µm) | own flying node | the clamp n-well | its node is low |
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
| 9 | attempt 8 with the third ties 12 µm, chosen from 2 to 24 µm against the plate dead time (note on the other node's p+ in each clamp n-well) | 0.224 V at tt, 0.226 V at slow_cold, 0.290 V at fast_hot | as attempt 8 |

Attempt 9 is the pump as now drawn. Attempt 7 was not kept, so each transfer p-well is 120.51 µm² with a perimeter of 54.24 µm, and each clamp n-well, without its third tie, is 109.06 µm² with a perimeter of 45.16 µm, as printed by layout/pump.py.

## 2 Results

The worst junction of each bench and corner with attempt 9 is given in the table below, read with the full list. Every figure is from the pump as drawn in layout/pump.py, extracted, and for the rail benches the plate drivers are extracted as well.

| Bench | tt | slow_cold | fast_hot | Junction and instant at fast_hot |
|---|---|---|---|---|
| startup, 10 µA | 0.224 V | 0.226 V | 0.290 V | FB over NWB, 1.16 µs after the first enable |
| pump | 0.240 V | 0.222 V | 0.265 V | the substrate over NWA |
| clockloss, 20 µA, CLK lost (long low, high, low) | 0.228, 0.217, 0.235 V | 0.208, 0.208, 0.209 V | 0.248, 0.236, 0.240 V | PWB over FB, PWB over VOUT, PWB over FB |
| clockloss, 20 µA, restart (long low, high, low) | 0.225, 0.224, 0.224 V | 0.176, 0.176, 0.175 V | 0.288, 0.375, 0.368 V | FB over NWB after the long pause; after the short pauses PWB over the deep n-well at the first plate edge after ENR rises |
| powerup, 10 µA | 0.425 V | 0.372 V | 0.348 V | PWB over FB at the lone plate fall after a pulse of ENR during the ramp |

At the crossings of supply, process and passives the pump bench gives 0.221 to 0.263 V (crossings of the operating ranges). The startup bench was not run at the crossings with attempt 9.

The figures come from the runs below, each with `--samples 0`. The worst junction and its instant were read from each run's record with the list of negrail/junctions.py, and the clockloss figures are the bench's own per-loss lines.

| Figures | Command |
|---|---|
| startup | `signoff sim signoff/negrail.toml startup --corner tt,slow_cold,fast_hot --at iload=10e-6 -j 3` |
| pump | `signoff sim signoff/negrail.toml pump --corner tt,slow_cold,fast_hot -j 3` |
| clockloss | `signoff sim signoff/negrail.toml clockloss --corner tt,slow_cold,fast_hot -j 3` |
| powerup | `make powerup` |
| pump at crossings | `signoff sim crossings/crossings.toml pump --corner slow_cold_high_supply,fast_hot_low_supply,slow_cold_low_rc,fast_hot_high_rc -j 4` |

## 3 Other rows

The rows that attempt 9 could move were run again with the same views, as given in the table below. Each command carries `--samples 0`.

| Row | Figure | Corner and load | Command |
|---|---|---|---|
| startup | 5.11 µs, 6.56 µs, 4.26 µs | tt, slow_cold, fast_hot, 10 µA | as in section 2 |
| efficiency | 68.6 % | fast_hot, 20 µA | `signoff sim signoff/negrail.toml rail --corner fast_hot --at iload=20e-6` |
| gate_stress | 5.132 V, set by the level shifter; each third tie's gate against VDD is included | fast_hot, 20 µA | as efficiency |
| idle_current | 2.88 µA | tt, 0 µA | `signoff sim signoff/negrail.toml rail --corner tt --at iload=0` |
| pump_charge | 6.96, 6.72, 6.96 pC | tt, slow_cold, fast_hot | `signoff run signoff/pump.toml` |
| plate_dead | 0.158 to 0.203, 0.263 to 0.300, 0.098 to 0.120 ns | tt, slow_cold, fast_hot | `signoff run signoff/platedrv.toml` |
| clock_loss_junction, clock_loss_off_time, clock_loss_detect | 0.235, 0.209, 0.248 V; 3.90, 6.19, 2.53 µs; 343 to 355, 457 to 464, 269 to 281 ns | tt, slow_cold, fast_hot, 20 µA | as in section 2 |

## 4 Planted fault

The patch tests/faults/pump_wells_vss.patch ties both p-wells of the pump to VSS and removes their ties from the schematic and the layout. It is a planted fault of the rail's configuration, aimed at the junction row. The layout keeps the transfer row's left end where it was with the ties, so that the ring's VSS riser stays clear of the clamp row. The patch was refreshed for attempt 9, whose clamp row no longer holds the third tie, and `patch -p1 --dry-run` applies it without fuzz. In the CI run that the README names in its section 4 the patched pump gave 0.754, 0.850 and 0.669 V on the startup bench (tt, slow_cold, fast_hot) and failed the junction row.

## 5 Open

The restart after a short clock loss at 20 µA gives 0.375 V and 0.368 V at fast_hot (CLK stopped high, low), against at most 0.225 V at tt and 0.176 V at slow_cold. With the pump before attempt 8 the same junction read 0.310 V and 0.304 V. The rail is disabled for 2.5 µs, so the discharge switch has lifted VOUT to +0.02 V before ENR rises. At the enable the precharge lifts both clamp n-wells towards VDD while FA and FB sit near VOUT, FA rises to about 1.45 V through its n-well tie, and FB's third tie, gated by FA, passes NWA's charge into FB. The first PB edge then lifts FB to 0.55 V against 0.46 V before, because the transfer switch XMNB, whose gate is FA, passes the rest into VOUT. XTPB1, also gated by FA, ties PWB to FB through that bump, so PWB reaches 0.375 V above the deep n-well (25.867 µs in the fast_hot run). A fix must act on XTPB1 and XTPA1 while the other node is high and VOUT is near ground, or keep the own node from rising above VOUT at the first edge. The clockloss bench has no row on its restart figure, because a restart is an enable and the junction row covers it, but the row is judged on the startup bench, whose enables reach 0.272 V on the same junction.

The powerup bench (`make powerup`, outside CI) ramps the supply in 0.1 µs with EN tied to VDD. During the ramp the rail enable ENR pulses high for about 23 ns, so clkgen starts its enable sequence, raises PB and holds it for the disable hold. PB then falls alone at 0.91 µs at tt while VOUT is at ground and PWB rests above it, which gives 0.425 V on PWB over FB. The detector then holds ENR low for its off time, so the rail settles 7.46, 10.71 and 5.71 µs after the ramp (tt, slow_cold, fast_hot). The same junction read 0.436, 0.367 and 0.372 V before attempt 8, so the case does not come from the third ties. It is listed in signoff/pending (powerup-enable-pulse).
