# Clock gate and plate clock generator

## 1 Design

The clock path of the negative rail contains two cells. `clkgate` turns the free-running 10 MHz CLK into GCLK, passing whole clock cycles while the comparator asserts REQ. `clkgen` turns GCLK into the two antiphase plate drives PA and PB of the pump's flying capacitors and sequences the pump's precharge switches (PREB) at enable. Both are static CMOS in 5 V devices (nfet/pfet_g5v0d10v5), with junction areas on every device (ad = as = 0.29·w µm², pd = ps = 2·(w + 0.29) µm) and an estimated wire load on every internal net.

### 1.1 clkgate

REQ passes through a latch that is open while CLK is low, and GCLK is the latched request ANDed with the buffered clock. A REQ change during the high phase is held off until the next low phase, so GCLK carries only whole high phases. A second latch, open while CLK is high, records whether the current cycle passed. A third latch records REQ high with EN high, and a flag is set the first time REQ is low after that, which is the first fall of REQ after enable. The comparator's low output while its bias wakes up therefore does not set the flag. Once the flag is set, a cycle that passed blocks the next one, so bursts are at most every second cycle and the comparator sees each output step settle. Before the flag is set (start-up) every requested cycle passes. EN low forces GCLK low at once and clears both latches and the flag, so every state node has a defined value at the operating point.

### 1.2 clkgen

GCLK is gated by an internal RUN signal and then passes a runt filter, a C-element of the clock and a delayed copy of it. A pulse shorter than the filter delay never reaches the plates, and a longer one passes at full width, so every plate pulse is longer than the plate edges. A cross-coupled pair of NOR3 gates splits the filtered clock into the two phases. The falling phase always leads the rising one by one NOR rise delay, which is the designed dead time. Each plate has a split predriver, with the output PMOS switched on through a long NMOS and the output NMOS switched on through a long PMOS, so every plate edge contains one NMOS-paced and one PMOS-paced stage and the P/N skew over corners largely cancels in the dead time. The output stage never conducts through.

The enable sequence uses two ramp delays, each a weak long-channel PMOS charging a MIM capacitor, cleared at once by an NMOS when EN falls. Each ramp is sensed by an inverter with a strong PMOS, whose trip point near VDD − |Vtp| moves against the ramp's own corner spread.

The enable sequence is given in the table below.

| Step | Event | Timing |
|---|---|---|
| 1 | EN low | PA and PB low, PREB high, all state cleared |
| 2 | EN rises | PREB falls within 1 ns |
| 3 | start ramp expires | PB rises alone, 10 to 15 ns after EN |
| 4 | PB seen high, release ramp expires | PREB rises 10 to 20 ns after PB reaches 90 % |
| 5 | RUN high | GCLK drives the plates, first edge after the filter delay |
| 6 | EN falls | the high plate falls alone, PREB stays high |

Note that RUN gates GCLK asynchronously, so the first plate pulse after the release can be a truncated GCLK high phase. It is never shorter than the filter delay.

## 2 Ports

The ports of each cell are listed below in netlist order.

| Cell | Pin | Direction | Function |
|---|---|---|---|
| `clkgate` | CLK | in | free-running clock, 10 MHz |
| | EN | in | enable, low clears all state and forces GCLK low |
| | REQ | in | comparator output, high asks for pumping, asynchronous |
| | GCLK | out | gated clock, whole cycles only |
| | VDD, VSS | supply | 3.0 to 3.6 V |
| `clkgen` | GCLK | in | gated clock, high gives PA high and PB low |
| | EN | in | enable, low holds both plates low and PREB high |
| | PA, PB | out | bottom-plate drives of the two flying capacitors |
| | PREB | out | precharge switch drive, active low, about 50 fF of PMOS gates |
| | VDD, VSS | supply | 3.0 to 3.6 V |

## 3 Testbenches

Every bench feeds its inputs with 2 ns edges through a source resistance (CLK and GCLK through 500 Ω, EN through 1 kΩ, REQ through 1 kΩ). The clkgen benches load each plate with the pump stand-in, a 1.8 pF cap_mim_m3_1 (30 × 30 µm) to a node tied to ground by 0.6 pF, plus 40 fF of bottom-plate and route load, and load PREB with 50 fF. The clkgate bench loads GCLK with 15 fF for the clkgen input and its route.

The benches and their figures are listed below.

| Bench | Stimulus | Figures |
|---|---|---|
| `clkgate` | 28 cycles with REQ falling and rising mid-high, REQ pulses inside a low phase, across a rising edge and inside a high phase, then EN low and high again | runts (pulses under 40 ns), errors (cycles that differ from the expected pattern, plus any pulse count difference), clk_to_gclk_ns, idd_ua, idd_blocked_ua |
| `clkgen` | EN at 100 ns, GCLK at 10 MHz with a 3 ns runt and a 12 ns pulse, EN low at 1480 ns with PB high | dead_min_ns, dead_max_ns over every edge of both kinds, pb_lead_ns, preb_release_ns, gclk_to_pa_ns, edges, idd_ua, idd_path_ua |
| `clkgen_off` | EN low at 431 ns, inside a GCLK high phase | pa_off_ns, pb_max_off_v, preb_min_off_v |

The dead time of an edge is t50 of the rising plate minus t50 of the falling plate, and must lie within 0 to 0.3 ns on both kinds of edge. idd_path_ua is the supply current less the plate load's own share, taken as half the mean absolute current into each stand-in.

## 4 Results

All figures below are from the schematic with estimated wire loads. Every bench was run at tt, slow_cold and fast_hot with `signoff sim`. The clkgate figures were taken before the third latch and the late REQ case were added. After that change the bench was run again at tt only, with 0 errors and 0 runts. No mismatch sample and no extracted layout has been run.

The clkgate results are given in the table below.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| runts | 0 | 0 | 0 | 0 |
| errors | 0 | 0 | 0 | 0 |
| passed / expected cycles | 14 / 14 | 14 / 14 | 14 / 14 | |
| shortest GCLK pulse (ns) | 50.19 | 50.22 | 50.17 | ≥ 40 |
| clk_to_gclk_ns | 0.73 | 0.82 | 0.67 | |
| idd_ua, enabled | 1.92 | 1.52 | 2.48 | |
| idd_blocked_ua | 0.72 | 0.52 | 1.02 | |

The clkgen results are given in the table below.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| dead_min_ns | 0.134 | 0.185 | 0.080 | ≥ 0 |
| dead_max_ns | 0.136 | 0.194 | 0.086 | ≤ 0.3 |
| pb_lead_ns | 12.74 | 13.98 | 11.49 | 10 to 15 |
| preb_release_ns | 15.40 | 17.33 | 13.61 | 10 to 20 |
| preb_fall_ns | 0.81 | 0.89 | 0.77 | |
| GCLK ignored before release (first PA edge after PREB, ns) | 7.87 | 9.57 | 6.48 | > 0 |
| gclk_to_pa_ns | 8.37 | 10.17 | 6.96 | |
| PA rise, 10 to 90 % (ns) | 1.90 | 1.99 | 1.79 | about 2 |
| PA fall, 90 to 10 % (ns) | 2.04 | 2.05 | 2.02 | about 2 |
| plate pulses (3 ns runt removed, 12 ns pulse kept) | 13 | 13 | 13 | 13 |
| idd_ua, clocking at 10 MHz | 41.1 | 37.7 | 44.5 | |
| idd_path_ua | 8.25 | 7.00 | 9.69 | about 13 (200 fF per phase) |
| PB fall after EN low, PA held low (ns) | 2.89 | 3.12 | 2.69 | |
| PA fall after EN low, PB held low (ns) | 3.43 | 3.79 | 3.14 | |
| PB highest while PA falls at EN low (µV) | 44 | 34 | 60 | stays low |
| PREB lowest after EN low (V) | 3.29 | 2.98 | 3.59 | stays high |

## 5 Open points

- The pump stand-in lets the flying node float, so each plate sees about 0.45 pF. In the pump, the clamp and transfer switches hold the flying node for part of each edge, and the plate load can approach 1.8 pF. The edges and the dead time must be checked again against the pump netlist, and the output stage may need to grow.
- The GCLK to plate latency (the runt filter delay and the gates) delays each transfer after the CLK rise and so shortens the comparator's time to its deadline (Negative rail for row drivers: architecture, section 3).
- The clock gate draws 0.72 µA at tt and 1.02 µA at fast_hot with every cycle blocked, against 0.6 to 0.7 µA in the budget of the same section.
- A REQ edge within a few hundred picoseconds of a CLK rise was not simulated. The request latch may then resolve late and start GCLK late, but it is closed for the rest of the high phase.
