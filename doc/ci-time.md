# CI run time of the rail

## 1 Budget

CI builds the project, runs `make test` and then `signoff run` on every configuration in signoff/. It must end within 12 minutes on the 8 cores of the development machine, and within 120 minutes on a machine three times slower with 2 cores. Every simulation runs on one thread, and `signoff run` starts as many runs at once as the machine has cores. Counted in single-thread run time on the development machine, the 2-core budget is 120 × 60 × 2 / 3 = 4800 s of runs, and the 8-core budget is 8 × 720 = 5760 s with no run longer than 720 s, so the 2-core budget binds. A bench run also has a time-out of 30 minutes in `signoff`, which a run of more than 600 s here would pass on the slower machine.

## 2 Runs

The runs that `signoff run signoff/negrail.toml` makes are counted from the configuration and its limits: each row's loads and conditions at each of its corners, times its samples, where rows of one bench at the same corner, conditions and seed share a run. The rail bench has 9 runs for three loads at three corners, 3 for the stretch ripple row at −40 °C at every corner (slow_cold is run a second time, because the row's temperature counts as a condition of its own), and 10 for the mismatch seeds at tt. The planted divider fault adds one rail run at tt.

The run times at the chosen settings (2 ns step limit, reltol 1e-3) are given in the table below. Each time is the wall time of one single-thread run, measured while the machine carried other work (load average 4.5 to 5 on 8 cores). Every bench but comparator_offset was timed at slow_cold, the rail also at tt and fast_hot, and comparator_offset at tt, where its samples run. The total is the longest run times the runs, an upper bound.

| Bench | Runs | Measured (s) | Longest (s) | Total (s) |
|---|---|---|---|---|
| rail | 23 | 262 (slow_cold, 0 µA), 316 (slow_cold, 20 µA), 290 (fast_hot, 20 µA), 282 (tt, 0 µA), 268 (tt, 10 µA) | 316 | 7268 |
| model | 6 | 393 (slow_cold, 0 µA), 455 (slow_cold, 20 µA), of which the rail takes 264 and 326 | 455 | 2730 |
| step | 6 | 331 (slow_cold, 0 µA), 261 (slow_cold, 20 µA) | 331 | 1986 |
| startup | 3 | 456 (slow_cold, 10 µA) | 456 | 1368 |
| clockloss | 3 | 617 (slow_cold, 20 µA) | 617 | 1851 |
| clkgate | 3 | 151 (slow_cold), 174 (tt) | 174 | 522 |
| clkgen_off | 3 | 37 (slow_cold) | 37 | 111 |
| clockpump | 3 | 49 (slow_cold) | 49 | 147 |
| platedrv | 3 | 116 (slow_cold) | 116 | 348 |
| pump | 3 | 26 (slow_cold) | 26 | 78 |
| comparator | 4 | 105 (slow_cold), 105 (slow_cold at 3.0 V) | 105 | 420 |
| comparator_offset | 10 | 9 to 20 (tt, 10 samples) | 20 | 200 |
| comparator_loop | 3 | 24 (slow_cold) | 24 | 72 |
| divider | 3 | 3 (slow_cold) | 3 | 9 |
| Sum | 76 | | 617 | 17110 |

The logic bench, the stock flow, the extraction of the drawn cells and the configurations of the pump and the plate drivers come on top and were not timed here.

## 3 Estimate

The model command took at most 216 s in the last full CI run on this machine, and 455 s here at slow_cold and 20 µA, so the times above are taken as about twice those of the idle machine. The estimates of the full `signoff run signoff/negrail.toml` are given in the table below, from the sum of section 2 spread evenly over the cores, and the longest run (617 s) is shorter than that spread on 8 cores.

| Case | Measured times | Idle machine (half) | Budget |
|---|---|---|---|
| 8 cores, this machine | 2140 s | 1070 s | 720 s |
| 2 cores, three times slower | 25670 s | 12830 s | 7200 s |

The budget cannot be met with the present runs. On an idle machine the sum would be about 8560 s against the 4800 s that the 2-core budget allows, and the rail bench alone (23 runs of about 150 s) takes about 3630 s of it. The 2 ns step limit is not the cause, because it costs about 5 % over the former 10 ns limit (Time-step convergence of the rail, section 2). The longest run, the clockloss record at slow_cold, would reach about 31 minutes on the slower machine at the times measured here, and about 15 minutes on an idle one.

## 4 Cuts

The clock-loss cases now run in one record per corner, 3 runs of 46.7 µs in place of 12 runs of up to 58 µs. The record ends once ENR has risen after the last loss, and its long pause is 8 µs instead of 30 µs, so it holds only what the three clock-loss rows read.

The offset's mismatch samples now run on their own bench (comparator_offset), which holds only the slow ramps of the comparator bench, because the ten samples are read for the offset alone. The bench gives σ = 6.18 mV over the same 10 seeds at tt (`signoff sim signoff/negrail.toml comparator_offset --corner tt --samples 10`), the figure recorded for the comparator bench in the last full run, in about 20 s a sample in place of about 105 s. The comparator bench keeps its 4 runs without samples. This saves about 850 s of the measured times.

The cuts in the table below also keep every row read, and none of them has been made. Savings are in measured times.

| Cut | Saving (s) | Cost |
|---|---|---|
| Rail record at 10 and 20 µA from 22 to 14 µs (20 rail runs and the 3 model runs at 20 µA) | about 2500 | From the records at tt, slow_cold and fast_hot cut at 14 µs: mean within 0.15 mV, ripple up to 0.7 mV lower, efficiency within 0.5 point, and long bursts counted over about half the periods, so the ripple and burst rows see fewer periods |
| Step limits of the clkgate, clkgen_off, clockpump, platedrv and pump benches, which now step at a fixed 0.02 to 0.05 ns | not measured, at most 1106 | a convergence check of each bench's own figures |
| The comparator's 10 mV overdrive pair, read only by the model command, moved into the model's own deck | about 160 | none |
| The ripple_cold run at slow_cold, a second run of the slow_cold rail at 10 µA | about 268 | `signoff` alone can merge it |

A copy of the rail bench with `.option klu` (ngspice's KLU solver) at slow_cold and 20 µA took 295 s against 316 s with the default solver, with the same figures within 0.02 mV, which is within the scatter of a shared machine. With every cut above, the sum would still be about 13000 s measured, about 6500 s on an idle machine, so the 2-core budget needs fewer long runs than the locked rows now make. The rail's 10 mismatch seeds and the model's six rail runs, which repeat the rail rows' own runs at the same corner and load, are the largest of them.
