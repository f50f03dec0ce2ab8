# Junction attempts

The junction row of the specification limits the forward bias of every isolated-well and deep n-well junction to 0.3 V over the startup bench, which runs the rail through a supply ramp, an enable, a disable and a second enable at 10 µA. It is met at every corner with the pump as now drawn. Each clamp n-well has three ties, listed in the table below.

| Tie | Device | Gate | Conducts while |
|---|---|---|---|
| to its own flying node | XTNA1, XTNB1 (12 µm) | other flying node | its node is clamped |
| to VSS | XTNA2, XTNB2 (24 µm) | own flying node | its node is low |
| to the other flying node | XTNA3, XTNB3 (2 µm) | own flying node | its node is low and the other node is high |

The third tie holds the well near the other node's high level while its own node is low. With VOUT near ground the tie to VSS alone left the well only a threshold above ground, so the next rise of the node forward-biased its p+ drain before the tie to the node turned on. The third tie is narrow, so the tie to VSS wins whenever both conduct, and the well never follows the other node when that node falls.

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

With attempt 7 each transfer p-well was 133.84 µm² with a perimeter of 59.0 µm, as printed by layout/pump.py. The pump is drawn again as in attempt 5, with 4 µm ties and 120.51 µm² p-wells. When attempt 7 was drawn, the first layout failed DRC, because the wider row moved the via cuts of the VOUT bus so that those of the two branches met at x = 0 less than 0.17 µm apart (via.2). Stopping the cuts 0.1 µm short of the axis cleared it. The gate stub crossing of attempt 6 was found by listing every pair of narrow channel stubs of different nets that overlap, over a range of spare widths, and 0.5 to 1.45 µm left every pair clear.

Before attempt 5 was drawn, it was tried on the schematic pump in the copy of the platedrv bench of attempt 4 (VOUT held at 0 V for 1 µs, then at −1.2 V, plate drivers extracted). With VOUT at 0 V the worst junction fell from 0.412 V to 0.199 V at fast_hot, and it was 0.179 V at tt and 0.195 V at slow_cold. The charge per cycle at −1.2 V stayed at 6.85 pC against 6.86 pC at fast_hot.

## 2 Results

The worst junction of each bench and corner with attempts 5 and 7 is given in the table below, attempt 7 being the run that was not kept. Every figure is from the pump as drawn in layout/pump.py, extracted, and for the rail benches the plate drivers are extracted as well. The startup bench at tt and slow_cold was not run again after attempt 7, so those two figures are from attempt 5. The clockloss bench runs three losses in one record: CLK stopped low for 8 µs, then high and low for 1.2 µs each.

| Bench | tt | slow_cold | fast_hot | fast_hot before attempt 7 | Junction and instant at fast_hot |
|---|---|---|---|---|---|
| startup, 10 µA | 0.206 V (attempt 5) | 0.186 V (attempt 5) | 0.258 V | 0.261 V | PWB over the deep n-well, 13 ns after the second enable |
| pump | 0.233 V | 0.214 V | 0.256 V | 0.274 V | the substrate over NWA at 1.65 µs; PWA over the deep n-well reaches 0.248 V |
| clockloss, 20 µA, CLK lost (long low, high, low) | 0.236 V, 0.238 V, 0.242 V | 0.212 V, 0.209 V, 0.214 V | 0.250 V, 0.220 V, 0.256 V | 0.247 V (low), 0.250 V (high) | PWB over FB, PWB over VOUT, PWB over FB |
| clockloss, 20 µA, restart (long low, high, low) | 0.187 V, 0.189 V, 0.189 V | 0.191 V, 0.178 V, 0.181 V | 0.219 V, 0.312 V, 0.308 V | 0.308 V (high), 0.307 V (low) | after the short pauses: PWB over the deep n-well at the first plate edge after ENR rises |

At the crossings of supply, process and passives the startup bench gave the figures below with attempt 5. They were not run again after attempt 7.

| Crossing | Worst junction | Junction and instant | t_settle_us |
|---|---|---|---|
| fast_hot_low_supply (3.0 V) | 0.220 V | PWB over VOUT, 0.26 µs after the disable | 5.71 |
| slow_cold_high_supply (3.6 V) | 0.218 V | FA over NWA, 109 ns after the second enable | 5.71 |
| fast_hot_high_rc | 0.247 V | PWB over VOUT, 0.27 µs after the disable | 4.72 |

The startup record splits into windows, whose worst junctions are given in the table below (same runs, attempt 5). At fast_hot with attempt 7 the four windows gave 0.029 V, 0.234 V, 0.221 V and 0.258 V. The disable window holds the lone fall of the high plate after the hold, in which the new tie of the falling node joins its n-well to the other node. That node then sits near ground, because the discharge switch has lifted VOUT, and no n-well falls more than 0.184 V below the substrate in that window at any corner.

| Window | tt | slow_cold | fast_hot |
|---|---|---|---|
| supply ramp, EN low (0 to 3 µs) | 0.043 V | 0.052 V | 0.034 V |
| first enable (3 to 15 µs) | 0.186 V | 0.182 V | 0.247 V |
| disable (15 to 17 µs) | 0.205 V | 0.134 V | 0.237 V |
| second enable (17 to 29 µs) | 0.206 V | 0.186 V | 0.261 V |

Before attempt 5 the startup bench gave 0.462 V at fast_hot (FB over NWB, `signoff sim signoff/negrail.toml startup --corner fast_hot --samples 0`, the same views). The figures of the table come from the runs below, each with `--samples 0`.

| Figures | Command |
|---|---|
| startup | `signoff sim signoff/negrail.toml startup --corner C --samples 0 --out build/startup_C` for tt, slow_cold and fast_hot |
| pump | `signoff run signoff/pump.toml -j 1` |
| startup at crossings | `signoff sim crossings/crossings.toml startup --corner C --samples 0 -j 1` for the three crossings named |
| clockloss before attempt 7 | `signoff sim signoff/negrail.toml clockloss --corner fast_hot --samples 0 --at iload=20e-6 --at clkstop=C --out build/clockloss_fhC` for C = 0 and 1, with the bench of that time |
| clockloss with attempt 7 | `signoff sim signoff/negrail.toml clockloss --corner C --samples 0 --at iload=20e-6 --out build/cl_C` for tt, slow_cold and fast_hot |

The worst junction and its instant were read from each run's startup.raw or pump.raw with the junction list of negrail/startup.py, and the clockloss figures are the bench's own per-loss lines.

## 3 Other rows

The third n-well tie loads each flying node with one more gate. The rows that it could move were run again at the corners in the table below, with the pump and the plate drivers extracted. Each command carries `--samples 0`.

| Row | Figure | Corner and load | Command |
|---|---|---|---|
| startup | 5.01 µs, 6.41 µs, 4.21 µs (6.46 µs at slow_cold in the last sign-off run) | tt, slow_cold, fast_hot, 10 µA | `signoff sim signoff/negrail.toml startup` |
| efficiency | 69.2 % (69.6 % in the last sign-off run) | fast_hot, 20 µA | `signoff sim signoff/negrail.toml rail --at iload=20e-6` |
| ripple | 28.0 mV | fast_hot, 10 µA | `signoff sim signoff/negrail.toml rail --at iload=10e-6` |
| idle_current | 2.86 µA | tt, 0 µA | `signoff sim signoff/negrail.toml rail --at iload=0` |
| gate_stress | 5.459 V, set by the level shifter (see the note on the shifter's enable stress) | fast_hot, 10 µA | as ripple |
| pump_charge | 7.00, 6.77, 7.00 pC | tt, slow_cold, fast_hot | `signoff run signoff/pump.toml -j 1` |
| plate_dead | 0.135 to 0.180, 0.263 to 0.300, 0.083 to 0.120 ns | tt, slow_cold, fast_hot | `signoff run signoff/platedrv.toml -j 1` |
| plate_transfer | 82.2 % (82.4 % in the last sign-off run) | fast_hot | `signoff sim signoff/negrail.toml clockpump` |
| plate_disable_alone, plate_disable_hold | 0.004 V, 935 ns | fast_hot | `signoff sim signoff/negrail.toml clkgen_off` |
| clock_loss_junction, clock_loss_off_time, clock_loss_detect | 0.247 and 0.250 V, 2.58 and 2.57 µs, 271 and 281 ns (CLK stopped low, high) | fast_hot, 20 µA | as in section 2 |

Attempt 7 and the level shifter's hold capacitor XHOLD (see the note on the shifter's enable stress) were run together, and the rows in the table below were run again with them, with the same views. Only XHOLD is kept, and the pump as now drawn was run again only at tt on the rail bench (gate_stress) and for DRC and LVS. Ripple, idle_current, plate_transfer and the clkgen_off rows were not run again.

| Row | Figure | Corner and load | Command |
|---|---|---|---|
| startup | 4.26 µs | fast_hot, 10 µA | `signoff sim signoff/negrail.toml startup --corner fast_hot --samples 0 --out build/startup_fast_hot` |
| efficiency | 68.2 % | fast_hot, 20 µA | `signoff sim signoff/negrail.toml rail --corner fast_hot --samples 0 --at iload=20e-6 --out build/rail_fh20` |
| gate_stress | 5.132 V, and 5.113 V at −40 °C; 4.800 V with the pump as now drawn | fast_hot, 20 µA; tt | as efficiency; the same with `--corner tt --out build/rail_tt20` |
| pump_charge | 6.97, 6.74, 6.96 pC | tt, slow_cold, fast_hot | `signoff run signoff/pump.toml -j 1` |
| plate_dead | 0.158 to 0.203, 0.263 to 0.315, 0.098 to 0.120 ns | tt, slow_cold, fast_hot | `signoff run signoff/platedrv.toml -j 1` |
| clock_loss_junction, clock_loss_off_time, clock_loss_detect | 0.242 V, 3.89 µs, 343 to 362 ns; 0.214 V, 6.19 µs, 457 to 468 ns; 0.256 V, 2.53 µs, 270 to 280 ns | tt, slow_cold, fast_hot, 20 µA | as in section 2 |

## 4 Planted fault

The patch tests/faults/pump_wells_vss.patch ties both p-wells of the pump to VSS and removes their ties from the schematic and the layout. It is a planted fault of the rail's configuration, aimed at the junction row. The layout keeps the transfer row's left end where it was with the ties, so that the ring's VSS riser stays clear of the clamp row.

On a copy of the project with the patch applied by `patch -p1`, the startup bench at tt (`signoff sim signoff/negrail.toml startup --corner tt --samples 0`, pump and plate drivers extracted from the patched layout) gave 0.753 V (PWB over FB), and neither enable settled, with VOUT near −0.64 V. Only tt was run on the copy. That run was made before attempt 7. The patch was refreshed for attempt 7, so that it also removes the spare p-well, and the left end is kept 9.56 µm out, which gives the same p-wells as before (80.3 µm² each). On a copy with the refreshed patch applied, `patch -p1 --dry-run` was clean and the patched pump passed DRC and LVS (`signoff run signoff/pump.toml -j 1 --only drc,lvs`). The startup bench was not run on that copy.

## 5 Open

The restart after a short clock loss at 20 µA still gives 0.308 V and 0.312 V at fast_hot (CLK stopped low, high), 8 to 12 mV over the limit, against at most 0.191 V at tt and slow_cold. The record of attempt 7 shows why the wider tie to VOUT does not reach it. The rail is disabled for 2.5 µs, so the discharge switch has lifted VOUT to +0.02 V before ENR rises. FA then rises to about 1.3 V through its n-well tie and the precharged n-well, while FB stays near VOUT. The first PB edge lifts FB only to 0.35 V, because the transfer switch XMNB, whose gate is FA, passes the charge into VOUT. XTPB1, also gated by FA, ties PWB to FB through that bump, so PWB reaches 0.31 V above the deep n-well (25.867 µs in the fast_hot run). The tie to VOUT is gated by FB and stays off below its threshold, and its wider gate couples a little more of the bump into PWB, which is why the restart moved up by 4 mV. A fix must act on XTPB1 and XTPA1 while the other node is high and VOUT is near ground, or keep the own node from rising above VOUT at the first edge. The startup bench has the same edge at 10 µA (0.258 V). The clockloss bench has no row on its restart figure, because a restart is an enable and the junction row covers it, but the row is judged at 10 µA only. The startup bench was run at fast_hot only after attempt 7, and at three of the four crossings (slow_cold_low_rc was not run) before it.
