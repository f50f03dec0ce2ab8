# Clock gate logic view

## 1 Design

rtl/clkgate.sv is the synthesisable SystemVerilog view of the transistor cell `clkgate`, which the clock path description covers in section 1.1. It holds the cell's four latches and its output gate. The request latch is transparent while CLK is low and the output gate ANDs its state with CLK, so GCLK carries only whole high phases of CLK. The cycle latch is transparent while CLK is high and records whether the current cycle passed. The two flags SEEN and ARM are latches gated by REQ, which is asynchronous to CLK.

The request into the request latch is EN and REQ, blocked if ARM is set and the previous cycle passed. SEEN is set by REQ high with EN high, and ARM is set by the first REQ low after SEEN. Until ARM is set every requested cycle passes, and the comparator's low output while its bias wakes up does not arm the skip rule. Once ARM is set, bursts are at most every second cycle. EN low clears all four latches and grounds GCLK at once.

The transistor cell's missing-clock detector takes the EN-low state after about 300 ns without a CLK edge. It is an analog timer with no clock to count with, and the cell's supply detector, which holds the EN-low state while the supply is too low to run the loop, reads a voltage; neither has a logic view, and the logic view's ENR follows EN.

The ports are listed below in netlist order. The supplies VDD and VSS are left out.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | free-running clock, 10 MHz |
| EN | in | enable, low clears every latch and grounds GCLK |
| REQ | in | comparator output, high asks for pumping, asynchronous |
| GCLK | out | gated clock, whole high phases of CLK |
| ENR | out | rail enable, equal to EN in the logic view |

The state is held in the latches given in the table below.

| Latch | Transparent while | Loads | Cleared by |
|---|---|---|---|
| `seen` | REQ high | EN (1 while EN is high) | EN low |
| `arm` | REQ low | `seen` | EN low |
| `pass` (request latch) | CLK low | EN and REQ and not (`arm` and `past`) | EN low |
| `past` (cycle latch) | CLK high | `pass` | EN low |

GCLK is CLK and `pass`. The `seen` latch loads EN instead of a constant, because synthesis folds a constant into the latch's gate, where EN would then race the gate on its rising edge.

## 2 Testbench

The bench rtl/clkgate_tb.sv is run in Icarus Verilog by the command `sh rtl/bench.sh`, which is the `logic` bench of the sign-off configuration. The command first compares the logic view's ports with those of the `clkgate` subcircuit in the netlist that sign-off supplies, supplies aside, and fails if they differ. It fails without a figure if the compile fails or if the simulation does not reach its report.

The bench drives the device under test and, separately, a reference model of the function. The model takes one decision at each CLK rise (EN and REQ high, and not both ARM set and the previous cycle passed) and updates the flags from the input steps of each phase. It gives the expected GCLK pulse of every cycle as its rise and fall times. Every input step lies at least 1 ns from a CLK edge.

The bench runs the sections listed below, with CLK rising at k·100 + 6 ns and falling at k·100 + 56 ns.

| Section | Cycles | Stimulus |
|---|---|---|
| reset | 0 to 9 | EN low from time zero with REQ unknown until 431 ns and CLK held high until 56 ns, REQ pulses across a CLK fall and across a CLK rise, then EN high with REQ low |
| directed | 10 to 69 | the transistor bench's EN and REQ edges shifted by 1 µs, with REQ falling and rising mid-high, a pulse inside a low phase, one across a rising edge and one inside a high phase, EN low and high again with REQ still low, then one cycle in three |
| random | 70 to 4069 | seed 20515, up to three REQ edges per cycle, and in one cycle in 40 an EN low that ends within its cycle or one to three cycles later |

The bench prints the two figures given in the table below.

| Figure | Counts |
|---|---|
| `failures` | cycles whose GCLK pulse differs from the model in count, rise time or fall time, directed cycles that differ from the transistor bench's expected pattern, samples with ENR not equal to EN, unknown GCLK values after the reset section, a GCLK loop that stops time, and a stimulus that never passed, blocked or cut a cycle |
| `reset_unknowns` | unknown or high-impedance values of GCLK and ENR, sampled every nanosecond of the reset section |

A loop through two transparent latches never lets a zero-delay simulation advance. The bench counts it as a failure, holds EN low to stop it and reports at once.

## 3 Stock flow

The command `sh flow/run.sh` is the `flow` bench. It takes the RTL through the stock OpenROAD flow (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish`) in an empty work folder, under $SIGNOFF_DIR when sign-off runs it and under build/flow otherwise. It then reads the figures in one OpenROAD session for each corner, with the final database, that corner's Liberty file alone, flow/clkgate.sdc, the flow's own extracted parasitics and a derate of 5 % early and late. The script fails if the flow fails, if a result file is missing or if any figure is missing or not a number.

The flow settings are given in the table below.

| Setting | Value |
|---|---|
| Platform | sky130hd |
| Corners | slow (ss, 100 °C, 1.60 V), fast (ff, −40 °C, 1.95 V) |
| Die, core | 60 × 60 µm, 40 × 40 µm |
| Placement density | 0.40 |
| Timing repair | after the clock tree, from flow/post_cts.tcl, with 0.1 ns setup and hold margins |
| Clocks | clk on CLK, 100 ns; req on REQ, 100 ns, created once the tree is built |
| Loads | GCLK 8 fF, ENR 80 fF |
| Threads, seed | NUM_CORES 2, OR_SEED 7 |

The constraints make clk and req asynchronous groups and EN a false path. The timer infers no gating check for the AND gate, because its output leaves the block. The request latch's output therefore carries a data check against the gate's clock pin, with 0.1 ns of setup to the next CLK rise and 0.1 ns of hold after the CLK fall that opens the latch. The tree builder crashed (signal 11) while balancing the latency of req, so req is created only when the constraints are read again after the tree is built.

The flow reads the RTL with Yosys's own Verilog front end, which maps the four latches to the kit's latches with reset. The slang front end folded the clear into the latch gates instead, so it is not used. The synthesised netlist contains two `dlrtp_1` and two `dlrtn_1` latches with reset, one `and2`, one `a21oi` and one `nand2`. After the flow the block holds 34 cells with 232.7 µm² in all (16 taps, nine clock buffers and two buffers from timing repair among them), which fill 15 % of the core.

The flow figures are given in the table below. They are from `signoff sim CONFIG flow --corner tt`, where CONFIG includes signoff/negrail.toml and adds the `logic` and `flow` benches. The whole bench took 55 s, and a run by hand gave the same figures.

| Figure | Value | Limit |
|---|---|---|
| violations (routing DRC markers plus unrouted nets) | 0 | 0 |
| setup_slack_slow_ns | 48.32 | ≥ 0 |
| hold_slack_slow_ns | 0.546 | ≥ 0 |
| setup_slack_fast_ns | 49.41 | ≥ 0 |
| hold_slack_fast_ns | 0.127 | ≥ 0 |

The setup slack is close to half a period because every path runs from a latch opened on one CLK edge to a latch that closes on the other. The least hold slack at the fast corner is the data check at the AND gate, and at the slow corner the request latch into the cycle latch.

## 4 Results

The logic bench gives the figures in the table below, from `signoff sim CONFIG logic --corner tt` with the same configuration.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 |
| reset_unknowns | 0 | 0 |
| cycles checked | 4060 | |
| cycles passed, blocked by the skip rule, cut by EN low | 1283, 706, 20 | |

With tests/faults/clkgate_latch_phase.patch applied to a copy, which makes the request latch transparent while CLK is high, the bench gives failures = 5 and stops at 1606 ns on a GCLK loop. The first GCLK pulse then starts at 1051 ns, when EN rises inside a high phase.

The same bench was run by hand on the synthesised netlist and on the final netlist of the flow, with the kit's functional cell models and zero delay. Both gave failures = 0 and reset_unknowns = 0. This run is not part of sign-off.

## 5 Open points

- The kit's sky130hd cells and their 1.60 and 1.95 V Liberty corners are not the transistor cell's 5 V devices at 3.0 to 3.6 V. The flow figures judge the logic view and its constraints, not the timing of the transistor cell.
- Both corners use the parasitics that the flow extracts at one process corner.
- REQ and EN are asynchronous. An edge close to a CLK rise can start GCLK late, as in the transistor cell, and no timing check covers it.
- The missing-clock detector and the supply detector exist only in the transistor cell.
