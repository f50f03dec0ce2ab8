# CI run time of the rail

## 1 Budget

CI builds the project, runs `make test` and then `signoff run` on every configuration in signoff/. It must end within 12 minutes on the 8 cores of the development machine, and within 120 minutes on a machine three times slower with 2 cores. Every simulation runs on one thread, and `signoff run` starts as many runs at once as the machine has cores. Counted in single-thread run time on the development machine, the 2-core budget is 120 × 60 × 2 / 3 = 4800 s of runs, and the 8-core budget is 8 × 720 = 5760 s with no run longer than 720 s, so the 2-core budget binds. A bench run also has a time-out of 30 minutes in `signoff`, which a run of more than 600 s here would pass on the slower machine.

## 2 Runs

The runs that `signoff run signoff/negrail.toml` makes are counted from the configuration and its limits: each row's loads and conditions at each of its corners, times its samples, where rows of one bench at the same corner, conditions and seed share a run. The rail bench has 9 runs for three loads at three corners, 3 for the stretch ripple row at −40 °C at every corner (slow_cold is run a second time, because the row's temperature counts as a condition of its own), and 10 for the mismatch seeds at tt. The planted divider fault adds one rail run at tt. Of the 23 rail runs, 3 are at 0 µA, 17 at 10 µA (12 of them at tt) and 3 at 20 µA.

The run times after the cuts of section 4 are given in the table below. Each time is the wall time of one single-thread run with at most two runs at once, while the machine carried other work (load average 4.5 to 6 on 8 cores). Times marked (before) are from the benches that section 4 leaves unchanged and were measured before the cuts, at a load average of 4.5 to 5. The step and clockloss decks, which the cuts leave unchanged, took 432 and 976 s in this set against 331 and 617 s before, at a load average of 4 to 5, so the machine's speed varies by a third or more between sets at the same load, and the sum of this set reads high beside the 17110 s of the set before the cuts. The total is the longest run of each load or case times its runs, an upper bound.

| Bench | Runs | Measured (s) | Longest (s) | Total (s) |
|---|---|---|---|---|
| rail | 23 | 294 (slow_cold, 0 µA), 326 (tt, 0 µA), 329 (fast_hot, 0 µA), 188 (tt, 10 µA), 231 (slow_cold, 20 µA), 269 (fast_hot, 20 µA) | 329 | 5395 |
| model | 6 | 327 (slow_cold, 20 µA), of which the rail takes 259 and the block benches and decks 64 | 393 | 2358 |
| step | 6 | 432 (slow_cold, 0 µA), and 331 (slow_cold, 0 µA) and 261 (slow_cold, 20 µA) before | 432 | 2592 |
| startup | 3 | 456 (slow_cold, 10 µA) (before) | 456 | 1368 |
| clockloss | 3 | 976 (slow_cold, 20 µA), and 617 (slow_cold, 20 µA) before | 976 | 2928 |
| clkgate | 3 | 48 (slow_cold) | 48 | 144 |
| clkgen_off | 3 | 12 (slow_cold) | 12 | 36 |
| clockpump | 3 | 19 (slow_cold) | 19 | 57 |
| platedrv | 3 | 121 (slow_cold) | 121 | 363 |
| pump | 3 | 23 (slow_cold) | 23 | 69 |
| comparator | 4 | 19 (slow_cold) | 19 | 76 |
| comparator_offset | 10 | 9 to 20 (tt, 10 samples) (before) | 20 | 200 |
| comparator_loop | 3 | 24 (slow_cold) (before) | 24 | 72 |
| divider | 3 | 3 (slow_cold) (before) | 3 | 9 |
| Sum | 76 | | 976 | 15667 |

The rail's total counts the 3 runs at 0 µA at 329 s, the 12 runs at tt and 10 µA at 188 s and the other 8 runs at 269 s, the longest run under load. The model's total counts every run at 393 s, the rail's 329 s at 0 µA plus the 64 s of the block benches, because its runs at 0 µA were not timed. The logic bench, the stock flow, the extraction of the drawn cells and the configurations of the pump and the plate drivers come on top and were not timed here. The rail's times were measured at the corners named in the table only.

## 3 Estimate

The model command took at most 216 s in the last full CI run on this machine, and 455 s under a load average of 4.5 to 5 at slow_cold and 20 µA, so the measured times are taken as about twice those of the idle machine. The estimates of the full `signoff run signoff/negrail.toml` are given in the table below, from the sum of section 2 spread evenly over the cores. The longest run (976 s, the clockloss record at slow_cold) is shorter than that spread on 8 cores.

| Case | Measured times | Idle machine (half) | Budget |
|---|---|---|---|
| 8 cores, this machine | 1960 s | 980 s | 720 s |
| 2 cores, three times slower | 23500 s | 11750 s | 7200 s |

The sum of this set is 15667 s of measured time, about 7830 s on an idle machine. With the step and clockloss times of the set before the cuts in place of this set's, it would be 13984 s, about 6990 s on an idle machine, against about 4500 s that the budget of section 1 leaves once the build, the extraction, the logic and the flow are counted. Neither budget is met: the 8-core spread of 870 to 980 s on an idle machine is above 720 s before the rest of CI is added, and the 2-core budget of a machine three times slower is missed by 45 to 65 %. The rail (5395 s), the model (2358 s), the step bench (2592 s) and the clockloss bench (2928 s) make up more than four fifths of the sum. The longest run, the clockloss record at slow_cold, would take 15 to 25 minutes on the slower machine when idle.

## 4 Cuts

The clock-loss cases now run in one record per corner, 3 runs of 46.7 µs in place of 12 runs of up to 58 µs. The record ends once ENR has risen after the last loss, and its long pause is 8 µs instead of 30 µs, so it holds only what the three clock-loss rows read.

The offset's mismatch samples run on their own bench (comparator_offset), which holds only the slow ramps of the comparator bench, because the ten samples are read for the offset alone. It gives σ = 6.18 mV over the same 10 seeds at tt (`signoff sim signoff/negrail.toml comparator_offset --corner tt --samples 10`), the figure recorded for the comparator bench in the last full run.

### 4.1 Rail record

The rail bench starts settled, with VOUT held at the setpoint by `.ic` during the operating point and EN rising at 2 ns, and the pump runs its own start sequence from there. Its window opens at 6 µs, and the record under load now ends at 16 µs in place of 22 µs, so the window holds about 9 µs (13 to 19 periods in the runs below). The record at 0 µA keeps its 34 µs, because the window needs three bursts after 6 µs, and at 0 µA they come every 7.7 µs at slow_cold, 7.0 µs at tt and 6.0 µs at fast_hot, so the third one after 6 µs falls at 27.9, 26.0 and 19.8 µs (`signoff sim signoff/negrail.toml rail --corner C --samples 0 --at iload=0 --at temp=T` at each corner and its own temperature). A shorter record would fit the burst times of the present comparator and pump, which their resizing moves. An earlier window start does not work: at slow_cold and 20 µA the bursts are 3 to 5 cycles long until 5.1 µs, and a window from 4 µs reads 38.07 mV of ripple against 33.32 mV from 6 µs. The supply bench shares the rail's record length, and the model command runs the rail's own deck.

The rail's figures before and after the cut are given in the table below. The figures before are from the 22 µs record (Time-step convergence of the rail, sections 2 and 6), and those after from the 16 µs record. Both are with the pump and the plate drivers extracted and the other blocks from their schematics.

| Corner and load | Command | vout_mean (V) | ripple_mv | idd_ua | efficiency_pct | long_bursts (periods) |
|---|---|---|---|---|---|---|
| slow_cold, 20 µA, before | `signoff sim signoff/negrail.toml rail --corner slow_cold --samples 0 --at iload=0,20e-6` | −1.19630 | 33.32 | 26.117 | 76.58 | 23 (23) |
| slow_cold, 20 µA, after | `signoff sim signoff/negrail.toml rail --corner slow_cold --samples 0 --at iload=20e-6 --at temp=-40` | −1.19636 | 33.32 | 26.128 | 76.55 | 13 (13) |
| fast_hot, 20 µA, before | `make convergence` (rail_2n) | −1.19695 | 36.27 | 29.062 | 68.82 | 16 |
| fast_hot, 20 µA, after | `signoff sim signoff/negrail.toml rail --corner fast_hot --samples 0 --at iload=20e-6 --at temp=85` | −1.19684 | 35.73 | 29.022 | 68.91 | 10 (19) |
| slow_cold, 10 µA, before | `signoff sim build/scratch/rail22.toml rail22 --corner slow_cold --samples 0 --at iload=10e-6 --at temp=-40`, a copy of the rail bench with the 22 µs record | −1.19895 | 21.10 | 14.308 | 69.89 | 0 (25) |
| slow_cold, 10 µA, after | the same run, read up to 16 µs | −1.19891 | 21.03 | 14.309 | 69.89 | 0 (15) |
| fast_hot, 10 µA, before | the same command at fast_hot (`--at temp=85`) | −1.20017 | 28.08 | 16.557 | 60.40 | 0 (25) |
| fast_hot, 10 µA, after | the same run, read up to 16 µs | −1.20011 | 28.02 | 16.530 | 60.50 | 0 (15) |
| tt, 10 µA, before | `make rail` | −1.2001 | 24.58 | | | 0 |
| tt, 10 µA, after | `signoff sim signoff/negrail.toml rail --corner tt --samples 0 --at iload=10e-6 --at temp=27` | −1.19999 | 24.52 | 15.191 | 65.83 | 0 (14) |

At slow_cold and 20 µA and at 10 µA at every corner the mean moves by at most 0.11 mV, the ripple by at most 0.07 mV and the efficiency by at most 0.1 point, within what Time-step convergence of the rail, section 5, accepts. At fast_hot and 20 µA the 16 µs record reads the ripple 0.54 mV lower and the mean 0.11 mV higher than the run of the convergence check (Time-step convergence of the rail, section 2), which was not repeated on the present design before the cut. No row reads the ripple at 20 µA. At 10 µA, slow_cold and fast_hot were run with the 22 µs record and read again over the first 16 µs of it, which gives the figures of a 16 µs run (at slow_cold and 20 µA the 22 µs run read up to 16 µs and the 16 µs run agree in every figure of the table). The 0 µA record is unchanged. The count of long bursts covers fewer periods, so a rare long burst at 10 µA is less likely to fall in the window, while at 20 µA every period holds one both before and after.

### 4.2 Block benches

The clkgate, clkgen_off, clockpump and comparator benches now step at 0.2, 0.2, 0.2 and 0.5 ns, from the check in Time-step convergence of the rail, section 7, at slow_cold. The pump and plate driver benches keep 0.05 and 0.02 ns, because their figures move at a coarser limit. At slow_cold the four benches took 48, 12, 19 and 19 s against 156, 41, 51 and 58 s at their former limits in the same check, about 630 s less over their 13 runs.

### 4.3 Comparator overdrive pair

The comparator's delays at 10 mV overdrive, which only the model reads, now come from a deck of the model command (modelbench), which steps the comparator's input 10 mV across each trip point that the comparator bench printed, through the bench's input network and at its step limit. The comparator bench no longer makes these two runs. At slow_cold the former comparator deck (0.1 ns, with the pair) gave rise_10mv_ns = 164.77 and fall_10mv_ns = 90.63, and the model's deck (0.5 ns) gives 164.28 and 90.50. The model's error at slow_cold and 20 µA reads 3.22 mV (`signoff sim signoff/negrail.toml model --corner slow_cold --samples 0 --at iload=20e-6`) against 3.28 mV before the cuts. The overdrive deck instantiates the comparator alone, as the comparator bench does, so under a mismatch seed both are meant to draw the same devices, which has not been checked (mismatch runs of the model are made by `make model-sweeps`, outside CI).

### 4.4 Cuts not made

The cuts in the table below would also keep every row read, and none of them has been made.

| Cut | Saving (measured) | Cost |
|---|---|---|
| Rail record at 10 µA from 16 to 14 µs (17 runs) | about 400 s | Read from the records above, the 14 µs record gives the ripple of the 16 µs one at every corner and the mean within 0.07 mV, but its window holds 11 to 12 periods for the long-burst count |
| Start-up enables of 9 µs (disable at 12 µs, second enable at 14 µs, record to 23 µs) | about 300 s | Run with `signoff sim signoff/negrail.toml startup --corner C --samples 0` at slow_cold (t_settle 6.514 µs, junction 0.279 V, 487 s) and fast_hot (4.256 µs, 0.462 V, 407 s), but an enable shorter than the startup row's 10 µs fails a rail that settles within the limit, so the bench keeps its enables of 12 µs |
| Rail record at 0 µA from 34 to 30 µs (3 rail and 3 model runs) | about 230 s | The third burst after 6 µs falls at 27.9 µs at slow_cold, so the cut leaves about 2 µs for changes to the comparator and the pump |
| The ripple_cold run at slow_cold, a second run of the slow_cold rail at 10 µA | about 230 s | `signoff` alone can merge it |

The 2-core budget still needs fewer long runs than the locked rows now make. The rail's 10 mismatch seeds and the model's six rail runs, which repeat the rail rows' own runs at the same corner and load, are the largest of them.

## 5 Measured run of every row

The full `signoff run signoff/negrail.toml -j 8` of the merged tree, on the 8 cores of this machine, took 3070 s for the 77 bench runs of its rows, with `make crossings` running beside it for its first 15 minutes. Eight runs at once take about twice as long each as one run alone (the rail at tt and 10 µA took 288 s against about 150 s), so the spread of section 3 over the cores is optimistic by about that factor. The clockloss records were queued after every other bench and ran alone at the end, 836 to 890 s each, so the rail configuration now lists its clock-loss rows first. The three planted faults took another 2414 s, because the wells-to-VSS fault runs the startup bench at every corner with its wells forward-biased (1142 to 1296 s a run), so the whole run took 5485 s. The budget of 720 s is missed by more than seven times, and the cuts of section 4.4 together would not close it. Meeting it needs fewer long transients than the locked rows now make, for example the model's rail runs taken from the rail rows' own runs and one record for the mismatch seeds, which `signoff` cannot share today.

## 6 Rows of the re-enable and the power-up

The row reenable_junction adds 16 runs of the reenable bench at fast_hot (two loads, two EN-low times, four phases of EN against CLK), each a record of 12.0 to 12.7 µs, and the rows powerup_junction and powerup_startup add 3 runs of the powerup bench, one record of 28.1 µs at each corner. The re-enable row runs at fast_hot alone, because the enable junction is highest there (0.247 V against 0.175 V at tt and 0.111 V at slow_cold); at every corner it would add 32 more runs. Its record ends 3 µs after the re-enable, because the later start-up stays at or below 0.19 V at fast_hot, and the power-down of the powerup bench follows the first ramp in the same record instead of a run of its own. The rows powerup_slow_junction and powerup_slow_startup add 3 more runs of the powerup bench, one record of 72 µs at each corner: the 60 µs ramp and the 12 µs that the start-up row and its settled window need after the arrival, with no power-down, which the 0.1 µs record already holds. Run by signoff sim with at most four other runs beside it, such a record took 243 to 325 s, and the 28.1 µs record 166 to 199 s.

In the clean-clone CI run that the README names in its section 4 the 91 deck runs of the rows took 10910 s of single-thread time in all, measured from each run's deck to the end of its log with eight runs at once. The rail runs took 2632 s of it (at most 186 s a run), the powerup runs 2615 s (at most 563 s, the 60 µs ramp at fast_hot; 441 to 563 s for the three 60 µs records) and the reenable runs 2594 s (at most 197 s). The other benches took, in all and at most a run: clockloss 1134 and 384 s, step 824 and 160 s, startup 605 and 223 s, platedrv 192 and 68 s, and the other block benches under 80 s each. The model command's six runs, the logic bench and the stock flow come on top and were not timed by run. `signoff run signoff/negrail.toml` took 1702 s for its rows and 471 s for its three planted faults, and the whole of CI 2285 s, against the 720 s of the budget. The 2-core budget of section 1 (4800 s of runs) is missed by more than twice by the deck runs alone.
