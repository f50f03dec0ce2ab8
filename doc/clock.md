# Clock gate, plate clock generator and plate drivers

## 1 Design

The clock path of the negative rail contains three cells. `clkgate` turns the free-running 10 MHz CLK into GCLK, passing whole clock cycles while the comparator asserts REQ, and gives the rest of the rail its enable ENR, which is EN while CLK runs and the supply can run the loop, and low once CLK has stopped or while the supply is too low. `clkgen` filters GCLK, times the two plate phases PDA and PDB, sequences the pump's precharge switches (PREB) at enable and holds the plates at disable. `platedrv` drives the bottom plates PA and PB of the pump's flying capacitors from PDA and PDB and shares charge between the plates on every edge. All three are static CMOS in 5 V devices (nfet/pfet_g5v0d10v5), with junction areas on every device (ad = as = 0.29·w µm², pd = ps = 2·(w + 0.29) µm). `clkgate` and `clkgen` carry an estimated wire load on every internal net. `platedrv` is drawn, and its schematic carries no wire load.

### 1.1 clkgate

The request latch and the cycle latch are cross-coupled pairs with weak keepers, written by NMOS stacks. The request latch is written while CLK is low through stacks clocked by CLKB, and the cycle latch while CLK is high through stacks clocked by CLK itself. The clock device sits at the ground end of every stack, so a clock edge that changes no state moves no node. CLKB comes from one inverter with a weak PMOS, which is the only gate that switches on a blocked cycle. Its low trip point makes CLKB open the request latch only after CLK has closed the cycle latch.

GCLK is CLK itself, passed by a transmission gate while the latched request PASS is high and grounded by an NMOS while it is low. PASS changes only while CLK is low, so GCLK carries only whole high phases, and the charge of GCLK comes from the clock input rather than from VDD.

The request reaching the latch is REQ and EN, blocked once the skip rule is armed if the previous cycle passed. A latch records REQ high with EN high, and a flag is set the first time REQ is low after that, which is the first fall of REQ after enable. The comparator's low output while its bias wakes up therefore does not set the flag. Once the flag is set, a cycle that passed blocks the next one, so bursts are at most every second cycle. Before the flag is set every requested cycle passes. Each set gate is closed by its own latch once it has fired, so later REQ edges do not move it. EN low clears both latches and both flags and grounds GCLK at once, so every state node has a defined value at the operating point.

A missing-clock detector takes the same EN-low state when CLK has had no edge for about 300 ns. Two timing nodes are charged by about 21 nA each from a resistor-biased mirror, TIMEH while CLK is high and TIMEL while it is low, and each is grounded by the other clock level. In a running clock neither passes about 0.35 V. When CLK stops at either level, one of them reaches the upper trip point of its Schmitt trigger (about 1 V). The first input gate is a NAND of EN and both trigger outputs, so EN low still acts through a single PMOS, and the cell's ENR output drives the EN inputs of `clkgen`, the pump, the divider and the comparator. The rail therefore goes through its normal disable when the clock is lost and through a normal enable when it returns. Once a loss has been detected, the timers are held tripped for a minimum off time of 2.5 to 6.2 µs over the corners, timed by a third mirror output into a 50 fF MIM, so a short clock pause still gives ENR the 2 µs minimum EN-low time and `clkgen` a full disable. EN low also grounds both timing nodes and ends the off time, so the detector starts each enable with a clean state. The design, its sizes and its figures are given in the description of the missing-clock detector.

### 1.2 clkgen

GCLK is gated by an internal RUN signal and then passes a runt filter, a C-element of the clock and a copy delayed by one slow stage (0.42/4 µm devices into a 20 fF MIM). The slow node drives only series stacks of the C-element, and the C-element's keeper is weak, so the slow edge does not conduct through. A pulse shorter than the filter delay never reaches the plates, and a longer one passes at full width.

The filtered clock FILT and a copy FILTD delayed by the share time form the two phases, PDA = FILT or FILTD and PDB = not (FILT and FILTD), both held low by HOLDB until the start delay has expired. Every edge of the filtered clock therefore passes through the state with PDA and PDB both high. The share time is about 1.2 ns, set by a long-channel inverter into a 2 × 2 µm MIM. It is kept short on purpose, because the rising plate must still be below VDD/2 when the share ends (section 1.3). The phase states are given in the table below.

| PDA | PDB | Plates | When |
|---|---|---|---|
| 0 | 0 | both pulled low | EN low after the disable hold |
| 0 | 1 | PA low, PB high | GCLK low, PB alone at enable, and the disable hold |
| 1 | 0 | PA high, PB low | GCLK high |
| 1 | 1 | both floating, joined by the share switch | for the share time at each edge |

The enable sequence uses two ramp delays, each a weak long-channel PMOS charging a MIM capacitor, cleared at once by an NMOS when ENB rises. Each ramp is sensed by an inverter with a strong PMOS, whose trip point near VDD − |Vtp| moves against the ramp's own corner spread. PB is seen high at PDB, and the gate that sets this flag is closed once it has fired.

The disable is delayed by an asymmetric stage on the EN input. A PMOS lifts ENS within a few nanoseconds of EN rising. When EN falls, ENS is discharged through an NMOS and a 3.7 MΩ res_xhigh_po resistor from a 0.23 pF MIM. The first gate is a NOR of EN and ENS, so EN pulls ENB low directly and the enable edge keeps its delay, while ENB rises only after ENS has fallen below the gate's low trip point. Its PMOS pair is long, which limits the current while the slow ENS edge crosses. During the hold the clock gate keeps GCLK grounded, so the plates sit in the GCLK-low state with PB high while the divider's discharge switch lifts VOUT to ground. PB then falls alone. The sequence is given in the table below.

| Step | Event | Timing |
|---|---|---|
| 1 | EN low | PA and PB low, PREB high, all state cleared |
| 2 | EN rises | PREB falls within 1 ns |
| 3 | start ramp expires | PB rises alone, 12 to 15 ns after EN |
| 4 | PB seen high, release ramp expires | PREB rises 12 to 16 ns after PB reaches 90 % |
| 5 | RUN high | GCLK drives the plates, first edge after the filter delay |
| 6 | EN falls | GCLK grounded by `clkgate`, the plates take the GCLK-low state (PA low, PB high), PREB stays high |
| 7 | hold expires | PB falls alone 0.94 to 1.40 µs after EN, PA stays low |

EN must stay low for at least 2 µs, so that the hold has expired and every ramp has been cleared before the next enable. A shorter EN-low pulse leaves ENS high and does not disable the pump.

RUN gates GCLK asynchronously, so the first plate pulse after the release can be a truncated GCLK high phase. It is never shorter than the filter delay.

### 1.3 platedrv

Each plate has a PMOS pull-up (8 µm) and an NMOS pull-down (4 µm), and an 8 µm NMOS joins PA and PB while PDA and PDB are both high. The share switch gate SH is a NOR of the inverted phases with a 2 µm series PMOS pair, so it rises within about 0.5 ns, and 1.5 µm NMOS that close it before either output turns on. Each output device is switched off fast and on through a series pair, the pull-down through 0.84 µm PMOS and the pull-up through 0.42/0.6 µm NMOS, so the falling plate's pull-down turns on before the rising plate's pull-up.

On an edge both plates first move freely by about 1.2 V while their flying nodes travel between VOUT and ground, and the share then passes charge from the falling plate through the pump into the rising one. Charge that the share delivers is not drawn from VDD again, so a complete share would give a ratio of delivered to drawn charge above 100 % for the plates alone. The plates do not meet at VDD/2, however. The clamp of the rising flying node lags and lets that node overshoot ground by about 0.17 V, so the plates settle about 60 mV above VDD/2 at tt. A complete share therefore leaves both plates above 50 % of VDD, which counts as a negative dead time. The share is ended after about 1.2 ns with the rising plate near 1.5 V at tt, and the drivers complete the edge. The attempts that led to this are described in the note on complete charge sharing against the plate dead time.

## 2 Ports

The ports of each cell are listed below in netlist order.

| Cell | Pin | Direction | Function |
|---|---|---|---|
| `clkgate` | CLK | in | free-running clock, 10 MHz, also charges GCLK while a cycle passes |
| | EN | in | enable, low clears all state, grounds GCLK and pulls ENR low |
| | REQ | in | comparator output, high asks for pumping, asynchronous |
| | GCLK | out | gated clock, whole cycles only |
| | ENR | out | rail enable, EN with CLK present, low for at least the minimum off time after a lost clock, to the EN inputs of `clkgen`, pump, divider and comparator (about 80 fF) |
| | VDD, VSS | supply | 3.0 to 3.6 V |
| `clkgen` | GCLK | in | gated clock, high gives PA high and PB low |
| | EN | in | enable, low holds the GCLK-low state for the disable hold, then both plates low, PREB high |
| | PDA, PDB | out | plate phases to `platedrv` |
| | PREB | out | precharge switch drive, active low, sized for 50 fF of PMOS gates; the two 0.42 by 1 µm switches load it with less |
| | VDD, VSS | supply | 3.0 to 3.6 V |
| `platedrv` | PDA, PDB | in | plate phases, both high for the share state |
| | PA, PB | out | bottom-plate drives of the two flying capacitors |
| | VDD, VSS | supply | 3.0 to 3.6 V |

## 3 Testbenches

Every bench feeds its inputs with 2 ns edges through a source resistance (CLK and GCLK through 500 Ω, EN through 1 kΩ, REQ through 1 kΩ). The benches that load the plates with the pump use the pump, its well diodes and the tank, with VOUT held at −1.2 V through 10 Ω. In the `clkgen` and `clkgen_off` benches GCLK stays low once EN has fallen, as the clock gate grounds it. The benches are listed below.

| Bench | Stimulus and load | Figures |
|---|---|---|
| `clkgate` | 28 cycles with REQ falling and rising mid-high, REQ pulses inside a low phase, across a rising edge and inside a high phase, EN low and high again, then 30 cycles with REQ asking for one cycle in three as the loop does at 20 µA. GCLK loaded by 8 fF (clkgen's input gates and route), ENR by 80 fF (the EN gates of four blocks and route) | runts (pulses under 40 ns), errors (cycles that differ from the expected pattern, plus any pulse count difference), width_min_ns, clk_to_gclk_ns, idd_ua (last 30 cycles), idd_blocked_ua, en_to_enr_fall_ns and en_to_enr_rise_ns (EN to ENR at half the supply), timer_max_v (highest timing node over the last 30 cycles) |
| `clkgen` | EN at 100 ns, GCLK at 10 MHz with a 3 ns runt and a 12 ns pulse, EN low at 1480 ns with PB high. `platedrv` into the pump stand-in (1.8 pF MIM to 0.6 pF, 40 fF of plate load), PREB into 50 fF | pb_lead_ns, preb_release_ns, preb_fall_ns, gclk_to_pa_ns, pa_pulses, idd_ua, and after EN low pa_max_off_v, pb_min_held_v, preb_min_off_v |
| `clkgen_off` | EN low at 431 ns, inside a GCLK high phase, same load, 2.4 µs | pa_off_ns, pb_on_ns, pb_hold_ns (EN fall to the lone PB fall), pb_min_hold_v, pa_max_off_v (PA while PB falls alone), pb_max_end_v, preb_min_off_v |
| `platedrv` | `clkgen` and `platedrv` into the pump, EN at 50 ns, GCLK at 10 MHz | dead_ns on each of 28 edges, dead_min_ns, dead_max_ns, pa_rise_ns, pa_fall_ns |
| `clockpump` | as `platedrv`, each block on its own supply source | q_out_pc and q_in_pc per cycle over ten whole cycles, transfer_pct, q_clkgen_pc, q_platedrv_pc, q_pump_pc |

The dead time of an edge is the time with both plates below 50 % of VDD. Time with both plates above 50 % counts as a negative dead time. On a clean edge this is t50 of the rising plate minus t50 of the falling plate, and it must lie within 0 to 0.3 ns on every edge. transfer_pct is the charge delivered into VOUT over the charge drawn from VDD by `clkgen`, `platedrv` and the pump, and it must be at least 90 %.

## 4 Results

Every figure below is from `signoff sim signoff/negrail.toml BENCH --corner CORNER` at the corner named, unless the text says otherwise. `clkgate` and `clkgen` are simulated from their schematics with estimated wire loads. `platedrv` and the pump are simulated from their extracted layouts. None of them comes from a mismatch sample.

The clkgate results (clkgate bench, schematic, missing-clock detector included) are given in the table below. The supply currents of the cell before the detector are given in brackets, from the same bench. The tt and fast_hot columns were rerun with the minimum off time and gave the same figures to the digits shown, except timer_max_v. The slow_cold column is from the cell before the minimum off time.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| runts | 0 | 0 | 0 | 0 |
| errors | 0 | 0 | 0 | 0 |
| passed / expected cycles | 24 / 24 | 24 / 24 | 24 / 24 | |
| shortest GCLK pulse (ns) | 50.06 | 50.11 | 50.03 | ≥ 40 |
| clk_to_gclk_ns | 0.094 | 0.128 | 0.080 | |
| idd_ua, one cycle in three | 1.093 (0.961) | 0.914 (0.817) | 1.315 (1.136) | ≤ 1 |
| idd_blocked_ua | 0.310 (0.179) | 0.247 (0.151) | 0.392 (0.216) | |
| en_to_enr_fall_ns | 1.40 | 1.54 | 1.31 | |
| en_to_enr_rise_ns | 0.96 | 1.10 | 0.86 | |
| timer_max_v | 0.230 | 0.160 | 0.326 | |

The clkgen results (clkgen and clkgen_off benches, clkgen schematic, platedrv extracted) are given in the table below.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| pb_lead_ns | 13.41 | 14.82 | 12.00 | 10 to 15 |
| preb_release_ns | 13.51 | 15.12 | 11.96 | 10 to 20 |
| preb_fall_ns | 0.78 | 0.90 | 0.68 | |
| gclk_to_pa_ns | 9.57 | 11.75 | 7.85 | |
| plate pulses (3 ns runt removed, 12 ns pulse kept) | 13 | 13 | 13 | 13 |
| idd_ua, clocking at 10 MHz into the stand-in | 30.9 | 27.8 | 34.4 | |
| PA fall after EN low, GCLK grounded (ns) | 6.77 | 7.87 | 5.88 | |
| pb_hold_ns, EN low to the lone PB fall | 1160 | 1398 | 935 | 700 to 1500 |
| PB lowest during the hold (V) | 3.30 | 3.00 | 3.60 | stays high |
| PA highest while PB falls alone (mV) | 3.0 | 2.4 | 3.6 | ≤ 100 |
| PREB lowest after EN low (V) | 3.30 | 3.00 | 3.47 | stays high |

The plate results (platedrv and clockpump benches, platedrv and pump extracted) are given in the table below.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| dead_min_ns | 0.135 | 0.240 | 0.083 | ≥ 0 |
| dead_max_ns | 0.180 | 0.300 | 0.098 | ≤ 0.3 |
| PA rise, 10 to 90 % (ns) | 5.23 | 5.44 | 4.72 | |
| PA fall, 90 to 10 % (ns) | 4.23 | 4.55 | 3.88 | |
| q_out_pc | 7.01 | 6.74 | 7.04 | |
| q_in_pc | 8.32 | 7.92 | 8.54 | |
| q_clkgen_pc | 0.55 | 0.48 | 0.63 | |
| q_platedrv_pc | 7.77 | 7.44 | 7.92 | |
| transfer_pct | 84.3 | 85.1 | 82.4 | ≥ 90 |

The plate edges include the share, during which both plates rest near the midpoint, so their 10 to 90 % times are longer than the driven part of the edge. In each dead-time pair the PA-rising edge gives the lower figure.

On its own configuration, with the pump, clkgen, well diodes and tank as schematics, the platedrv bench gives dead times of 0.098 to 0.142 ns at tt, −0.217 to −0.135 ns at slow_cold and 0.037 to 0.075 ns at fast_hot (`signoff sim signoff/platedrv.toml platedrv --corner CORNER`, platedrv extracted). The schematic pump has no wiring, and its plates meet slightly higher, so at slow_cold both plates are above 50 % at the end of the share and the row misses.

## 5 Layout

`platedrv` is drawn by layout/platedrv.py, which writes build/gds/platedrv.gds. The PMOS row sits in one n-well under the VDD rail and its n-tap, and the NMOS row over the VSS rail and its p-tap, with branch A on the left and branch B mirrored on the right. The share switch and its drive are placed in the middle. Each net has a met2 track beside each row, and the two tracks are joined by a met1 link placed in a free column between the devices. The script takes the column that keeps the two tracks shortest and keeps every link 0.14 µm from the stubs of other nets, which shortens the tracks and holds each inner net to 6 to 11 fF of wiring. One thick-oxide marker covers the cell. The cell is 824 µm² and passes the kit's KLayout rules, Magic's full rules and LVS (`signoff run signoff/platedrv.toml --only drc,lvs`). doc/platedrv.png shows the cell, made by layout/render.py.

## 6 Open points

- transfer_pct misses its 90 % at every corner (84.3 % at tt, 85.1 % at slow_cold, 82.4 % at fast_hot). A complete share reached 88.6 % at tt on the extracted cell but puts both plates above 50 % for about 1.8 ns of every edge. Within the dead-time window the rising plate must stop 0.1 to 0.2 V short of the midpoint, and that charge, the gate charge of the drivers and clkgen's own 0.48 to 0.63 pC per cycle keep the ratio near 85 %. Meeting both rows needs plates that meet at VDD/2, which is set by the pump's clamp, or a share that ends on the rising plate's own level.
- The dead time is met with little margin at slow_cold (0.30 ns on the PB-rising edge against 0.3 ns), and the same edge turns negative when the share is lengthened slightly or when the pump is simulated as a schematic.
- The clock gate draws 1.352 µA at fast_hot and 1.119 µA at tt against 1 µA (clkgate bench, schematic), of which the missing-clock detector takes about 0.18 and 0.13 µA and the supply detector's sense stage 31 and 23 nA. Before the detectors it drew 1.136 µA at fast_hot. A longer REQ input inverter (0.42/2 µm) gave 1.121 µA at fast_hot and was not kept. A request latch clocked only while its input differs from its state would remove the CLKB current of blocked cycles. A first version of it, with CLKB gated by a comparison of the request and the latch, oscillated because the comparison changed before the latch had regenerated.
- The disable hold is timed by a res_xhigh_po resistor, whose temperature coefficient is lost in ngspice. The hold lies 0.94 to 1.40 µs over the corners in simulation, and its spread at temperature extremes is not verified.
- GCLK is charged from the clock input, which sees about 10 fF more while a cycle passes.
- A REQ edge within a few hundred picoseconds of a CLK rise was not simulated. The request latch may then resolve late and start GCLK late, and the runt filter removes a short pulse.
- The GCLK to plate latency (7.85 to 11.75 ns) delays each transfer after the CLK rise and so shortens the comparator's time to its deadline.
