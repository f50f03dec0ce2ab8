# Time-step convergence of the rail

## 1 Design

The rail regulates by pulse skipping, so each of its figures rests on the clock gate's latches and flags keeping their state between the decisions of the comparator, and a run whose integration lets one of them flip gives figures of a loop that does not exist. The rail bench at fast_hot and 20 µA was therefore run at three step limits and two relative tolerances, and the benches of the running rail take their settings from that check.

## 2 Convergence check

The figures of the rail bench at fast_hot and 20 µA are given in the table below, with the pump and the plate drivers extracted and every other block from its schematic, without mismatch. Every run uses Gear integration, as the bench does. Long bursts are the bursts longer than one pumped cycle, and the window holds 32 bursts (31 whole periods) in every run. Run times are wall times with two runs at once on a shared machine.

| Step limit | reltol | vout_mean (V) | ripple_mv | long_bursts | idd_ua | efficiency_pct | Run time (s) |
|---|---|---|---|---|---|---|---|
| 10 ns | 1e-3 | −1.19746 | 49.05 | 16 | 28.754 | 69.55 | 275 |
| 5 ns  | 1e-3 | −1.19716 | 36.47 | 15 | 28.750 | 69.56 | 286 |
| 2 ns  | 1e-3 | −1.19695 | 36.27 | 16 | 29.062 | 68.82 | 290 |
| 10 ns | 1e-4 | −1.19705 | 36.46 | 16 | 29.233 | 68.42 | 606 |
| 5 ns  | 1e-4 | −1.19705 | 36.49 | 16 | 29.238 | 68.40 | 613 |
| 2 ns  | 1e-4 | −1.19703 | 36.47 | 16 | 29.275 | 68.32 | 593 |

At reltol = 1e-4 the three step limits agree within 0.02 mV on the mean, 0.03 mV on the ripple and 0.1 point on the efficiency, so those runs are taken as the converged figures. At the default reltol of 1e-3, only the 10 ns run shows the flip of section 4 (ripple 49.05 mV against 36.5 mV). The 10 ns and 5 ns runs read the supply current 1.8 % below the converged figure (2 ns at reltol = 1e-4), and the 2 ns run 0.7 % below it.

## 3 Commands

The six runs are made by

    make convergence

which writes six copies of benches/rail.sp into build/convergence, each with its step limit on the `tran` line (10, 5 or 2 ns) and, for three of them, `reltol=1e-4` added to the `.option method=gear` line, writes build/convergence/convergence.toml with one bench for each copy, and runs

    signoff sim build/convergence/convergence.toml rail_10n rail_5n rail_2n rail_10n_tol rail_5n_tol rail_2n_tol --corner fast_hot --samples 0 --at iload=20e-6 --out build/convergence/runs -j 2

The rail_10n copy is the rail bench as it was before this check, so its run is the same as `signoff sim signoff/negrail.toml rail --corner fast_hot --samples 0 --at iload=20e-6` at the 10 ns limit.

## 4 Skip flag cleared in one time step

In the rail_10n run the skip flag of the clock gate (ARM, set on the first fall of REQ after enable and cleared only by EN low) went low at 17.594 µs, so the skip rule let the cycles at 17.60 and 17.70 µs pass in a row. The flag was set again on the next fall of REQ, at 17.706 µs.

The run folder was copied, the clock gate's inner nodes (the missing-clock detector's TIMEH, TIMEL, OKH, OKL, OKR and hold stage, ENB, ENI, the request-seen and skip-flag latches with their stack nodes, the request and cycle latches, DB and D) and the rail's CLK, EN, REQ, ENR, MID and GCLK were added to its `save` lines, and the deck was run in plain ngspice on one thread with the run's own start-up file (`SPICE_USERINIT_DIR=$PWD ngspice -b run.sp` in the copy). The record kept at the bench's own nodes came out with the same figures as the signoff run, flip included. The steps around the flip are given in the table below.

| Time step | Length | Nodes that move |
|---|---|---|
| 17.5877 to 17.5917 µs | 4.06 ns | REQ rises from 0 to 3.52 V (MID at 5 mV, a normal decision of the comparator), REQB falls, PASS rises in the request latch (CLK low), DB falls. ARM stays at 3.60 V and ARMB at −6 mV |
| 17.5917 to 17.5938 µs | 2.11 ns | ARM falls from 3.60 to 0.11 V and ARMB rises from −6 mV to 3.34 V in the same step, while ENI (3.59 to 3.62 V) and SETB (3.59 V) stay at their levels |

From 17.5 to 17.8 µs OKH and OKL stayed within 3.58 to 3.60 V and ENB within ±9 mV, so the missing-clock detector took no part. The only node to move before the flip is REQ with the nodes that it drives, and the latch then changed state within one 2.11 ns step with neither of its inputs (ENI for ARMB, SETB for ARM) moving. The same record has 28 more rising edges of REQ after 7 µs, each taken in one step of up to 4.16 ns (4.06 ns at 18.592 µs, as at the flip), and at none of them did ARMB rise by more than 23 mV. The rail_2n run, traced the same way, takes every one of its 29 REQ rises after 7 µs in steps of at most 0.88 ns, and ARMB rises by at most 23 mV at any of them, the one at 17.611 µs included. ARM stays high from its first setting to the end of that record. The flip is therefore a step of the solver that landed on the latch's other stable state, and no node of the circuit glitches, so clkgate is left as it is.

## 5 Chosen settings

The running-rail benches (rail, step, startup, clockloss and supply, which shares the rail bench's window) limit the time step to 2 ns and keep the default reltol of 1e-3. At 2 ns the flip of section 4 is gone, and the figures lie within 0.1 mV (mean), 0.2 mV (ripple) and 0.5 point (efficiency) of the converged runs at reltol = 1e-4, at about 1.05 times the run time of the 10 ns limit. reltol = 1e-4 would cost about 2.1 times, which the time budget of CI (CI run time of the rail, section 1) does not allow. The 5 ns limit also removed the flip in this run, but it reads the supply current as low as the 10 ns limit does.

The efficiency at fast_hot and 20 µA reads 68.8 % at the chosen settings, against 69.6 % from the runs at the 10 ns limit.

## 6 Figures at the chosen settings

The running-rail benches were run at the chosen settings at the corners given in the table below, with the pump and the plate drivers extracted and the other blocks from their schematics, without mismatch. The other corners and the supply bench were not run again.

| Bench | Command | Corner and load | Figures |
|---|---|---|---|
| rail | `make rail` | tt, 0 µA | vout_mean −1.2083 V, ripple 23.16 mV, idd 2.875 µA, 0 long bursts |
| rail | `make rail` | tt, 10 µA | vout_mean −1.2001 V, ripple 24.58 mV, 0 long bursts |
| rail | `make rail` | tt, 20 µA | vout_mean −1.1976 V, ripple 34.16 mV, efficiency 73.63 %, 21 long bursts |
| rail | `make rail` | tt, 10 µA, −40 °C | ripple 24.86 mV |
| rail | `signoff sim signoff/negrail.toml rail --corner slow_cold --samples 0 --at iload=0,20e-6` | slow_cold, 0 µA | vout_mean −1.2073 V, ripple 19.71 mV, 0 long bursts |
| rail | the same | slow_cold, 20 µA | vout_mean −1.1963 V, ripple 33.32 mV, efficiency 76.58 %, 23 long bursts |
| step | `signoff sim signoff/negrail.toml step clockloss --corner slow_cold --samples 0` | slow_cold, 0 and 20 µA | excursion 35.3 and 37.8 mV, recovery 0.52 and 0.66 µs |
| clockloss | the same | slow_cold, 20 µA | junction_loss 0.217 V, detection 457 to 470 ns, ENR low 6.18 µs |
| startup | `signoff sim signoff/negrail.toml startup --corner slow_cold --samples 0` | slow_cold, 10 µA | t_settle 6.51 µs, junction 0.278 V (FB over NWB) |
| model | `signoff sim signoff/negrail.toml model --corner slow_cold --samples 0` | slow_cold, 0 and 20 µA | error 0.22 and 3.28 mV |

At these corners every row that the runs judge keeps the state that it had at the 10 ns limit. The rows met stay met, single_cycle_bursts at 20 µA and ripple_cold stay missed, and the junction row, open at fast_hot, reads 0.278 V at slow_cold.

## 7 Step limits of the block benches

The block benches stepped at fixed limits of 0.02 to 0.1 ns. Each was run at its own limit and at a second one, at slow_cold with the pump and the plate drivers extracted and the other blocks from their schematics, without mismatch. The figures of both runs are given in the table below, with the wall time of each run (two runs at once, load average 5 to 6 on 8 cores).

| Bench | Step limit | Figures | Run time (s) |
|---|---|---|---|
| clkgate | 0.05 ns | runts 0, errors 0, idd 0.9141 µA, width_min 50.109 ns, clk_to_gclk 0.128 ns, en_to_enr 1.536 and 1.095 ns | 156 |
| clkgate | 0.2 ns | runts 0, errors 0, idd 0.9150 µA, width_min 50.096 ns, clk_to_gclk 0.132 ns, en_to_enr 1.535 and 1.099 ns | 48 |
| clkgen_off | 0.05 ns | pa_max_off 2.40 mV, pb_hold 1398.3 ns, pb_min_hold 3.000 V, preb_min_off 2.994 V | 41 |
| clkgen_off | 0.2 ns | pa_max_off 2.34 mV, pb_hold 1398.4 ns, pb_min_hold 3.000 V, preb_min_off 2.994 V | 12 |
| clockpump | 0.05 ns | transfer 85.13 %, q_out 6.741 pC, q_in 7.919 pC | 51 |
| clockpump | 0.2 ns | transfer 84.91 %, q_out 6.726 pC, q_in 7.922 pC | 19 |
| comparator | 0.1 ns | rise 191.28 ns, fall 97.37 ns, hyst 0.947 mV, idd 0.883 µA | 58 |
| comparator | 0.5 ns | rise 191.21 ns, fall 97.30 ns, hyst 0.947 mV, idd 0.883 µA | 19 |
| pump | 0.05 ns | charge_1v2 6.787 pC, charge_0v 7.410 pC, junction_fwd 0.285 V, gate_stress 2.430 V | 23 |
| pump | 0.2 ns | charge_1v2 6.774 pC, charge_0v 7.387 pC, junction_fwd 0.266 V, gate_stress 2.429 V | 8 |
| platedrv | 0.02 ns | dead_min 0.240 ns, dead_max 0.300 ns, pa_rise 5.437 ns | 121 |
| platedrv | 0.05 ns | dead_min 0.244 ns, dead_max 0.244 ns, pa_rise 5.438 ns | 54 |

The clkgate, clkgen_off and comparator benches give the same verdicts at both limits, with every judged figure within 0.2 % (the comparator's delays within 0.07 ns), so they now step at 0.2 ns, 0.2 ns and 0.5 ns. The comparator's slow ramps keep their 10 ns step, and the comparator_offset bench is unchanged. The clockpump bench reads the transfer 0.22 point lower at 0.2 ns, within the 0.5 point that section 5 accepts for the efficiency, and now steps at 0.2 ns.

The pump and plate driver benches keep their limits. At 0.2 ns the pump's junction figure falls by 19 mV, beside a row limit of 0.3 V. The plate drivers' dead time is integrated from the samples of the record, so its figures move in whole steps (0.300 ns is 15 steps of 0.02 ns), and at 0.05 ns dead_max falls from the row's limit to 0.244 ns. The dead-time rows at 0.02 ns therefore hold a resolution of one step, 0.02 ns.

The twelve runs are made by

    make block-convergence CORNER=slow_cold

which copies each bench into build/block-convergence with the other limit of its pair on the `tran` line and runs both with `signoff sim build/block-convergence/steps.toml BENCH BENCH_other ... --corner slow_cold --samples 0 -j 2`. The runs in the table were made before the benches took their new limits, so the benches ran at the finer limit and the copies at the coarser one. The target fails because some of its rows are missed (plate_transfer and comparator_delay, as in the last full run). The other corners were not run.
