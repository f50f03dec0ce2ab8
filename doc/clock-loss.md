# Missing-clock detector

## 1 Design

The negative rail is pumped only while CLK runs. With EN high and CLK stopped, VOUT rises at the load current over the tank capacitance (about 67 mV/µs at 20 µA), crosses ground after about 17 µs and then forward-biases the p-wells at VOUT. `clkgate` therefore contains a missing-clock detector that gives the rail the EN-low state when CLK has had no edge for about 300 ns. The divider's discharge switch then holds VOUT at ground, and `clkgen` runs its normal disable, holding the high plate for its disable hold before it falls alone. The rail then stays disabled for at least a minimum off time from the loss. When CLK returns after it, the detector clears on the first edge and the rail restarts as it does from an enable.

Two timing nodes are used, one for each stuck level. TIMEH is charged by a small current while CLK is high and grounded by an NMOS gated by CLKB while CLK is low. TIMEL is charged while CLK is low and grounded by an NMOS gated by CLK while CLK is high. In a running 10 MHz clock each node is charged for 50 ns and then cleared, so it never passes about 0.35 V. When CLK stops, one node is charged without end and reaches the upper trip point of its Schmitt trigger, about 1 V, after about 300 ns. The trigger outputs OKH and OKL are high while the clock is present.

The charging current comes from a mirror. A res_xhigh_po resistor of ten 0.35 × 500 µm units (about 37 MΩ) sets about 62 nA at tt in three diode-connected PMOS, and one PMOS of the same size on each timing node gives about 21 nA. Each timing node carries only the gates and junctions on it, about 5 fF, so the delay is set by that capacitance, the mirrored current and the trip point. The reference current falls with the supply and with the resistor's high corner, and the trip point falls with it (0.94 V at slow_cold, 1.17 V at fast_hot in a DC sweep of the trigger alone), so the detection time stays within 263 to 458 ns over the corners (section 4).

The first gate of the cell is a NAND of EN, the supply detector's SG, OKH and OKL, whose output ENB is the cell's EN-low state. EN low still acts through a single PMOS, so the EN-low behaviour with a running clock is unchanged. ENB clears every latch and flag of the clock gate and grounds GCLK, and an inverter of 1.68/0.84 µm drives it out as ENR. A NAND of EN and SG (ENX) grounds both timing nodes while EN or SG is low, so each enable starts the detector from a clean state and the operating point of a bench with EN low is the same as before. The top level routes ENR to the EN inputs of `clkgen`, the pump, the divider and the comparator, and EN reaches only `clkgate`. The connections are listed in the table below.

| Net | From | To |
|---|---|---|
| EN | rail input | `clkgate` EN |
| ENR | `clkgate` ENR | EN of `clkgen`, pump, divider and comparator, about 60 fF of gates |
| GCLK | `clkgate` GCLK | `clkgen` GCLK |

### 1.1 Minimum off time

ENR must stay low for at least the 2 µs minimum EN-low time of `clkgen`. A shorter pulse ends inside the disable hold, so `clkgen` neither disables the pump nor runs its enable sequence, while the divider's discharge switch and the pump's disable level shifter act for the length of the pulse. The pump then restarts without the n-well precharge. A clock pause only a little longer than the detection time would give such a pulse, so the detector holds the timers tripped for a time T from the loss.

A NAND of OKH and OKL gives LOST, which is high while the clock is taken as lost. The hold node H carries a 5 × 5 µm MIM capacitor (about 50 fF) to VSS and is charged by a third mirror output of about 21 nA. When LOST rises, H is emptied through an NMOS stack that is also gated by LOSTBD, the output of an inverter with a 0.42/20 µm NMOS and an 8 fF MIM load. LOSTBD falls about 7 to 8 ns after LOST rises, so the stack conducts only at the start of each loss, and H then charges for the rest of it. A Schmitt trigger of the timers' design and an inverter give OKR, which is low until H passes the trigger's upper trip point, about 1.4 V on this slow ramp. The clock clears of both timers are gated by OKR. While OKR is low the timers stay tripped whatever the clock does, and ENR stays low.

Once OKR is high, the next levels of a running clock clear both timers, and ENR rises on a clock edge, as after a long loss. A clock that returns after T restarts the rail on its first edge with no added delay. ENR therefore stays low for at least T from the loss and every restart after a lost clock is a full enable. T follows the mirror current, the trip point and the MIM corner, and the fast corner sets the size. The values of T are given in the table below (LOST rising to OKR rising, `clkgate` schematic alone with a 1.2 µs clock pause and ENR loaded by 80 fF, plain ngspice).

| Corner | T (µs) |
|---|---|
| tt | 3.86 |
| slow_cold | 6.15 |
| fast_hot | 2.53 |

EN low pulls H to VDD through a PMOS and clears both timers directly, so H is at VDD before every enable, and an enable with a running clock is not delayed. H's capacitor goes to VDD, so H also powers up at VDD. Until the supply can run the loop, the supply detector's SG low acts as EN low, so H is full and both timers are clear through any supply ramp; SG rises only once PB has settled (section 1.3 and the note on the rail enabled before the supply can run it). With the clock running, H sits at VDD, so the mirror PMOS on H has no drain voltage and the stage draws no static current. While the clock is lost, H charges once and then holds at VDD as well.

### 1.2 Sizes

The device sizes of the detector and its off-time stage, and the reasons for them, are given in the table below. Every MOS is a 5 V device with the junction rule of the cell.

| Device | Size | Reason |
|---|---|---|
| XRB1 to XRB10 | res_xhigh_po, 0.35 × 500 µm each | about 37 MΩ for about 62 nA at tt, on a node that does not move with the clock, so the resistor's 0.15 pF of distributed capacitance does not enter the timing |
| XMB1 to XMB3 | PMOS 0.42/4 µm, diode-connected | three units to one, so each timing node takes a third of the reference current |
| XMSH, XMSL | PMOS 0.42/4 µm | about 21 nA into about 5 fF, so 300 ns to the trip point and 0.2 to 0.35 V in a 50 ns half period |
| XTHC, XTLC | NMOS 0.42/0.5 µm | clear a timing node within a nanosecond, and XTHC is the only added gate on CLKB |
| XTHE, XTLE | NMOS 0.42/0.5 µm | hold both timing nodes at ground while EN is low |
| XHP1 to XHN2, XLP1 to XLN2 | 0.42/0.5 µm | Schmitt trigger input stacks, the smallest gates on a timing node |
| XHFP, XLFP | PMOS 0.42/0.5 µm | feedback for the lower trip point, which only sets when a trigger returns after the clock is back |
| XHFN, XLFN | NMOS 0.42/4 µm | weak feedback puts the upper trip point near 1 V and limits the current while a timer ramps through it |
| XTHR, XTLR | NMOS 0.42/0.5 µm | gate the clock clears of the timers with OKR |
| XSLP1 to XSLN2 | 0.42/0.5 µm | NAND of OKH and OKL giving LOST |
| XSOP, XSON | PMOS 0.42/0.5 µm, NMOS 0.42/20 µm | LOSTBD rises at once and falls 7 to 8 ns after LOST, which bounds the pulse that empties H |
| XCOS | MIM 2 × 2 µm | about 8 fF on LOSTBD for that delay |
| XMSR | PMOS 0.42/4 µm | third mirror output, about 21 nA into H |
| XSHL, XSHN | NMOS 0.42/0.5 µm | empty H within the LOSTBD pulse at every corner |
| XSHE | PMOS 0.42/0.5 µm | sets H to VDD well within the shortest EN-low pulse of the clkgate bench (80 ns) |
| XSHS | PMOS 0.42/0.5 µm | sets H to VDD while SG is low, as XSHE while EN is low |
| XCH | MIM 5 × 5 µm, to VDD | about 50 fF, T of 2.53 µs at fast_hot; to VDD, so that H powers up full |
| XRP1 to XRN1, XRFN, XRFP | as the timers' triggers | Schmitt trigger on H, HELD high until H passes about 1.4 V |
| XROP, XRON | 0.42/0.5 µm | inverter from HELD to OKR |
| XE1NA to XE1ND | NMOS 0.84/0.5 µm | four-high stack of the NAND, widened to keep the enable edge |
| XORP, XORN | 1.68/0.5 and 0.84/0.5 µm | ENR edges of about 1 ns into 80 fF |

### 1.3 Supply detector

SG holds the EN-low state until the supply can run the loop. Below about 1.8 V at slow_cold no request reaches the pump, and a rail enabled there opens the divider's discharge switch and leaves VOUT to the load (note on the rail enabled before the supply can run it). The detector reads the mirror's string: PB sits one PMOS threshold below the supply, and the tap rb3, seven tenths down the string, drives a long NMOS against one more mirror output on US, which a Schmitt trigger turns into SG. SG rises at about |Vtp| + Vtn/0.7 of supply and falls 0.18 to 0.36 V lower (detector alone, slow triangle of the supply, at tt, slow_cold, fast_hot, slow_hot and fast_cold). Through a fast ramp the string lags and the mirror output is strong while PB is low, so SG rises only once PB is near its working value and the timers' current with it.

| Device | Size | Reason |
|---|---|---|
| XMSU | PMOS 0.42/4 µm | fourth mirror output, about 21 nA, the load of the sense NMOS |
| XUSN | NMOS 0.42/4 µm, gate on rb3 | long, so its threshold and not its size sets the trip |
| XCUS | MIM 2 × 2 µm, from VDD to US | about 8 fF, holds US at VDD while the supply rises and the mirror is still off |
| XUP1 to XUN1, XUFN, XUFP | as the timers' triggers | Schmitt trigger on US, SG high once US is pulled low |
| XE1PD, XE1ND, XEXQ, XEXM, XSHS | 0.42/0.5 µm, XE1ND 0.84/0.5 µm | SG into the NAND of ENB, the NAND of ENX and the fill of H |

In the rail on a 60 µs ramp SG releases the rail at 2.17, 2.54 and 1.84 V of supply at tt, slow_cold and fast_hot (powerup bench, `signoff sim`, pump and plate drivers extracted), and after a 0.1 µs ramp it rises 0.62, 1.37 and 0.35 µs after the ramp's start (clock gate alone). The sense stage draws its 21 nA whenever the supply is up.

A resistor feeding a timing node directly would cost more supply current. A 0.35 µm res_xhigh_po carries 0.106 fF/µm² to the substrate in the kit, so a resistor that charges a node in about 300 ns against its own capacitance can be at most about 10 MΩ, and it draws about VDD/2R, 165 nA, for each timing node. The mirror draws about 104 nA at tt for both.

## 2 Sequence

The sequence after a lost clock is given in the table below, with the times of the clockloss bench at tt and 20 µA (schematic with the pump and the plate drivers extracted).

| Step | Event | Time |
|---|---|---|
| 1 | last CLK edge | 0 |
| 2 | TIMEH or TIMEL reaches its trip point, ENR falls, GCLK grounded, LOST rises and H is emptied | 348 ns (CLK stopped low), 363 ns (CLK stopped high) |
| 3 | the divider's discharge switch lifts VOUT to within 50 mV of ground | 0.52 µs after ENR falls |
| 4 | the disable hold of `clkgen` expires, the high plate falls alone | 1.17 µs after ENR falls |
| 5 | H passes the trip point of its Schmitt trigger, OKR rises | T (3.86 µs) after LOST rises |
| 6 | the first CLK levels after both step 5 and the return clear the timers, ENR rises on a CLK edge | 3.90 µs after ENR falls for a 1.2 µs pause, the first edge after a 29.95 µs pause |
| 7 | the rail runs its enable sequence and settles within 5 % of −1.20 V | 5.8 µs after ENR rises (restart_us 8.81 µs for a 1.2 µs pause and 5.81 µs for a 29.95 µs pause) |

## 3 Testbench

The clockloss bench runs the rail with the sources, source impedances and settled start of the rail bench (VOUT starts at −1.2 V, Gear integration) at a DC load iload, and loses the clock three times in one record. The losses are given in the table below. A low stop falls 60 ns into a cycle and a high stop 20 ns into it, and each return lands at the same phase, so CLK keeps whole pulses.

| Loss | CLK | Stop (µs) | Pause (µs) | Return to the next stop (µs) |
|---|---|---|---|---|
| 1 | low  | 6.06  | 8.0 | 9.0 |
| 2 | high | 23.02 | 1.2 | 14.2 |
| 3 | low  | 38.46 | 1.2 | record ends 7.0 µs after the return |

The long pause outlasts the minimum off time at slow_cold (6.2 µs), so ENR rises on the first edge after the return. The gaps after the first two losses hold the restart at slow_cold (7.8 µs after the long pause, 13.2 µs after a short one), so every loss starts from a settled rail. The record ends once ENR has risen after the last loss, because no row reads that restart. Once ENR is low the discharge switch holds VOUT at ground however long the clock stays away, so a pause of 8 µs gives the same disable as one of 30 µs, and a detector that fails to trip fails the detection row.

The disable that follows a short pause outlasts the pause (the lone plate fall comes 1.17 µs after ENR falls), so each loss is judged from its last CLK edge until ENR rises again, and the restart from there to the next loss. The disable after a high stop is the same for a short pause as for a long one, because GCLK is grounded while ENR is low, so the long pause is run at the low stop only.

The bench limits the time step to 2 ns, as the rail bench does (Time-step convergence of the rail, section 5). With a 10 ns limit, one 1.3 ns step at slow_cold, 26 ns after a restart, once set both skip latches of the clock gate with no input moving, and the restart ran at one cycle in two.

The post script gives each loss a note and prints the worst figure over the losses, and both the shortest and the longest detection. It fails without figures if CLK never pauses for 1 µs, if ENR does not fall before CLK returns or does not rise again before the next loss, if VOUT settles after none of the losses, or if a signal is missing. A restart cut off by the end of the record is left out of restart_us.

| Figure | Meaning |
|---|---|
| junction_loss_v | largest forward bias of any isolated-well or deep n-well junction, from the last CLK edge until ENR rises again |
| junction_restart_v | the same, from the rise of ENR to the next loss or the end of the record |
| detect_ns | from the last CLK edge to ENR falling through half the supply |
| restart_us | from the first edge after the pause to VOUT settling within 5 % of −1.20 V |
| enr_low_us | from ENR falling through half the supply during the pause to its first rise after that |

The junctions are those of the startup bench. At a pause of 1.2 µs, enr_low_us is bound by the 2 µs minimum EN-low time of `clkgen`. A restart from VOUT at ground is an enable, so junction_restart_v is bound by the enable's own junction row and has no row of its own.

## 4 Results

Every figure below is from the schematics of `clkgate`, `clkgen`, the divider, the comparator, the well diodes and the tank, with the pump and the plate drivers extracted where the rail is simulated. None of them comes from a mismatch sample.

The clockloss figures in the first table below are from `signoff run signoff/negrail.toml -j 8` on the earlier form of the bench, one loss in each run, which ran the bench at 20 µA with CLK stopped low (clkstop = 0) and high (clkstop = 1), for the default pause of 29.95 µs and for a pause of 1.2 µs, with the bench's 2 ns step limit. They are given in the table below as clkstop = 0 / clkstop = 1.

| Figure | Pause | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| junction_loss_v (V) | 29.95 µs | 0.234 / 0.240 | 0.201 / 0.193 | 0.236 / 0.247 | ≤ 0.3 |
| detect_ns | 29.95 µs | 347 / 359 | 457 / 466 | 269 / 278 | 150 to 600 |
| junction_restart_v (V) | 29.95 µs | 0.336 / 0.334 | 0.229 / 0.227 | 0.417 / 0.417 | |
| restart_us | 29.95 µs | 5.86 / 5.81 | 7.76 / 7.71 | 4.86 / 4.81 | |
| enr_low_us | 1.2 µs | 3.90 / 3.89 | 6.19 / 6.19 | 2.53 / 2.58 | ≥ 2 |
| junction_loss_v (V) | 1.2 µs | 0.188 / 0.188 | 0.134 / 0.134 | 0.253 / 0.247 | |
| junction_restart_v (V) | 1.2 µs | 0.336 / 0.332 | 0.229 / 0.226 | 0.418 / 0.417 | |
| restart_us | 1.2 µs | 8.86 / 8.81 | 13.16 / 13.11 | 6.36 / 6.41 | |

The present record of three losses was run at slow_cold only (`signoff sim signoff/negrail.toml step clockloss --corner slow_cold --samples 0`, 2 ns step limit), with the results in the table below.

| Loss | junction_loss_v (V) | detect_ns | enr_low_us | restart_us |
|---|---|---|---|---|
| 1, CLK low for 8 µs    | 0.211 (PWB over FB) | 457.5 | 7.594 | 7.76 |
| 2, CLK high for 1.2 µs | 0.198 (PWB over FB) | 470.5 | 6.183 | 13.11 |
| 3, CLK low for 1.2 µs  | 0.217 (PWB over FB) | 457.5 | 6.194 | past the end of the record |

The rows read 0.217 V, 457.5 to 470.5 ns and 6.183 µs there, and every restart after the losses stayed within 0.229 V (FB over NWB).

The worst junction while the clock is lost is PWB over FB or PWB over VOUT during the disable, and after the return it is FB over NWB, the junction of an enable. With the rail bench's former 10 ns step limit the slow_cold run with CLK stopped low failed once, because both skip latches of the clock gate were set in one time step after the restart (section 3).

Before the minimum off time, the 1.2 µs pause at tt with CLK stopped low gave enr_low_us = 0.905 and junction_restart_v = 0.609 V (FB over NWB), and at fast_hot 0.988 µs and 0.468 V (plain ngspice on a copy of the run folder with the previous cell). The fault is described in the note on the short clock pause.

With the detector taken out of a copy of the tt deck (OKH and OKL of the NAND tied to VDD, so ENR follows EN), VOUT crosses ground 17.4 µs after CLK stops and reaches +0.61 V before CLK returns. junction_loss_v is then 0.608 V (VOUT over VSS) for both levels, and junction_restart_v is 0.872 V (FB over NWB), because the pump restarts from VOUT above ground without an enable (plain ngspice on the copied run folder, measured with the bench's post-script functions).

The clock gate figures (clkgate bench, schematic) before and after the detector are given in the table below. The figures before are from the previous cell on the same bench. The rows marked "with off time" are from the present cell, which was run at tt and fast_hot only.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| idd_ua before | 0.961 | 0.817 | 1.136 | ≤ 1 |
| idd_ua after | 1.093 | 0.914 | 1.315 | ≤ 1 |
| idd_ua with off time | 1.093 | | 1.315 | ≤ 1 |
| increase (µA) | 0.132 | 0.097 | 0.179 | |
| idd_blocked_ua after | 0.310 | 0.247 | 0.392 | |
| idd_blocked_ua with off time | 0.310 | | 0.392 | |
| timer_max_v (V) | 0.234 | 0.160 | 0.331 | |
| timer_max_v with off time (V) | 0.230 | | 0.326 | |
| en_to_enr_fall_ns | 1.40 | 1.54 | 1.31 | |
| en_to_enr_fall_ns with off time | 1.40 | | 1.31 | |
| en_to_enr_rise_ns | 0.96 | 1.10 | 0.86 | |
| en_to_enr_rise_ns with off time | 0.96 | | 0.86 | |
| runts, errors | 0, 0 | 0, 0 | 0, 0 | 0 |
| runts, errors with off time | 0, 0 | | 0, 0 | 0 |

The rail and startup figures at tt before and after the detector (`signoff sim signoff/negrail.toml rail` and `startup`) are given in the table below. Only the startup bench was rerun with the minimum off time.

| Figure | Load | Before | After |
|---|---|---|---|
| vout_mean (V) | 0 | −1.2083 | −1.2083 |
| | 10 µA | −1.2000 | −1.2001 |
| | 20 µA | −1.1977 | −1.1976 |
| ripple_mv | 0 | 23.48 | 23.16 |
| | 10 µA | 25.07 | 24.67 |
| | 20 µA | 35.06 | 34.44 |
| idd_ua | 0 | 2.744 | 2.862 |
| | 10 µA | 14.849 | 14.941 |
| efficiency_pct | 10 µA | 67.34 | 66.93 |
| | 20 µA | 74.88 | 74.88 |
| t_settle_us (startup) | 10 µA | 5.012 | 5.012 |
| junction_fwd_v (startup) | 10 µA | 0.3847 | 0.3851 |
| t_settle_us (startup), with off time | 10 µA | | 5.012 |
| junction_fwd_v (startup), with off time | 10 µA | | 0.3851 |

## 5 Open points

- The clock gate's supply current rises by 0.10 to 0.18 µA. At tt the reference takes about 62 nA, the two timing currents about 42 nA and the added gate on CLKB most of the rest. The supply detector's sense stage adds 16 to 31 nA more, to 1.119 µA at tt, 0.931 µA at slow_cold and 1.352 µA at fast_hot (clkgate bench, schematic). The clock_gate_current row misses at tt as well as at fast_hot. Fifteen resistor units with a mirror of two to one would save about 20 nA at tt, at the cost of 2500 µm more res_xhigh_po.
- The reference resistor is 5000 µm of 0.35 µm res_xhigh_po, about as long as the comparator's feed string.
- The detection time follows the res_xhigh_po sheet resistance, whose temperature coefficient is lost in ngspice, as for the disable hold of `clkgen`.
- A clock whose high or low phase lasts longer than about 270 ns is taken as lost at fast_hot, and the rail is then off for at least the minimum off time. On some mismatch samples at fast_hot a 260 ns phase is already taken as lost.
- The minimum off time spreads from 2.53 µs at fast_hot to 6.19 µs at slow_cold with the mirror current, the trip point and the MIM corner, so a short pause at slow_cold delays the restart by about 6 µs (restart_us 13.16 µs for a 1.2 µs pause).
- With the rail bench's former 10 ns step limit, the clockloss bench at slow_cold with CLK stopped low and the default pause failed, because one time step set both skip latches of the clock gate with no input moving. The run of signoff sets its own compatibility mode (ngspice's hsa), and a plain ngspice rerun without it restarted normally. The latches were not changed. The rail bench at fast_hot and 20 µA later showed the same kind of flip at 10 ns, and every running-rail bench now limits the step to 2 ns (Time-step convergence of the rail, sections 4 and 5).
- In ngspice the divider's MID node can run away to kilovolts at fast_hot through the voltage coefficient of the res_xhigh_po model, after which VOUT is held near +0.55 V. It was seen with a restart placed between CLK edges, where the time steps are long (see the note on the short clock pause), and not in any run listed here.
- At the end of the disable hold, PREB used to pulse low for about 3 ns, because ENI in `clkgen` fell slowly while RUNB rose. This set junction_loss_v at tt with CLK stopped low to 0.282 V. The PREB stack is now gated by EN, and the figure is 0.188 V at the 10 ns step limit and 0.234 V at the bench's present 2 ns limit (see the note on the precharge pulse at the end of the disable hold).
