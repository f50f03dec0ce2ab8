=====================================
Negative rail: design review record
=====================================

1 Findings
==========

The plan was reviewed before design by reading alone, in passes that had no part in writing it. Each finding below names its failing case, its severity, the fix taken into the plan, and the bench or run that covers it, with its result in the last run of ``signoff run signoff/negrail.toml``. The pump and the plate drivers are simulated from their extracted layouts (capacitance only), and the other blocks from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 22 22 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR1
     - Both plates low for 5 to 10 ns lets the clamp of the low branch pull its node from VOUT to ground on every edge, which costs C_F·VDD per transfer and leaves 43 to 52 % efficiency at 20 µA.
     - Blocks efficiency
     - The plates switch together, never both high and both low for at most 0.3 ns at the 50 % points. A fast transfer switch bounds the gate stress instead.
     - clkgen bench (rows plate_dead_min, plate_dead_max); rail gate_stress row; efficiency row
     - Dead time 0.075 to 0.300 ns (platedrv bench), met. Gate stress 5.13 V at worst over every gate of the pump, set by the level shifter at the enable (C1), met. Efficiency 67.8 to 76.2 %, met.
   * - DR2
     - Start-up at slow_cold and 10 µA takes 9.8 to 12.2 µs, because a transfer stops a threshold short while VOUT is near ground and a load running before EN starts VOUT above ground.
     - Blocks start-up
     - C_F 1.8 pF and 300 pF tank, wells tied to the transferring node, 0.25 µs to the first cycle.
     - startup row at every corner; pump bench charge per cycle (pump_charge row)
     - Start-up 4.2 to 6.5 µs, met. Charge 6.72 to 6.96 pC at every corner, met.
   * - DR3
     - Well ties gated by the fixed terminal conduct only a threshold late, so the p-well reaches 0.55 to 0.8 V forward on every falling edge.
     - Blocks junction
     - Tie to the flying node gated by the other flying node, like the main switch, and k below 0.2.
     - junction row at every corner; fault with the wells tied to VSS
     - Junction 0.206 to 0.247 V, met, with the third n-well ties of C1 and C9 and the precharge of C10. The wells-to-VSS fault is planted and caught (section 5, C1).
   * - DR4
     - A 2 µs supply ramp with EN low lifts a floating p-well through a deep n-well at VDD, 0.44 to 0.61 V forward.
     - Blocks junction
     - Deep n-well at VSS. EN low holds both plates low.
     - startup bench, which starts with the ramp and EN low; junction row
     - During the ramp every junction stays within 14 mV of zero bias at all three corners. The worst junction of the record falls elsewhere (see R4 and R5).
   * - DR5
     - At fast_hot the clock gate samples REQ up to 25 ns before the plan's deadline, so every burst runs two cycles. Ripple reaches about 55 mV and a step at 0 µA ends 34 mV low.
     - Blocks ripple and recovery
     - REQ falls at least 5 ns before the next CLK rise at an overdrive of S/4 − h, with h at most 1.5 mV. Steps at four phases. clkgen keeps its timing on a runt GCLK pulse.
     - comparator bench (rows comparator_delay, comparator_delay_low_supply, comparator_hysteresis); ripple, step_excursion and step_recovery rows at 0 and 20 µA
     - Delay 114 to 191 ns, open. Hysteresis 0.62 to 0.95 mV, met. Ripple 21.0 to 27.7 mV, met. Excursion 32.3 to 46.8 mV, met at every corner and load, and recovery met.
   * - DR6
     - With the enable switch at the VREF end and EN low, the top leg falls towards VOUT and forward-biases the switch's n+ by 0.57 V.
     - Substrate injection
     - EN low switches the reference end from VREF to VSS.
     - startup bench with its second enable after a disable; junction row; divider bench junction figure
     - Divider well 0.011 to 0.014 V, met. Second enable settles in 4.3 to 6.5 µs.
   * - DR7
     - At fast_hot the comparator draws about 3 µA and the budget leaves 60.2 % efficiency.
     - Margin
     - Comparator bias at most 2 µA at fast_hot. Clock path at most 0.11·C_F switched per phase.
     - efficiency row at every corner; comparator supply current
     - Comparator 1.97 µA at fast_hot on its bench. Efficiency 67.8 % at fast_hot and 20 µA, met.
   * - DR8
     - About 61 long transients and 20 block benches take 17 minutes on 8 cores, 26 minutes extracted.
     - Margin
     - Each long run below 2 minutes schematic and 3 minutes extracted.
     - CI wall time in the README
     - Beyond the plan's 3 minutes, and CI beyond 12 minutes on 8 cores (C4 in section 5, README section 4).

2 Second review
===============

A second reading of the plan found three more cases. Each held for the plan and has been taken into the design as given below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 26 14

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R1
     - The first plate edge after enable raises PB alone while every node sits at 0 V. The clamp n-well of FB floats and follows by only k, so its junction is driven towards 0.9 V.
     - PMOS switches charge both clamp n-wells to VDD while PREB is low. clkgen pulls PREB low as EN rises, raises PB alone 10 to 15 ns later and releases PREB 10 to 20 ns after PB is high.
     - pump bench (row pump_enable_junction); clkgen bench (pb_lead_ns, preb_release_ns); startup junction row
     - In the startup run at tt the first lone PB edge leaves every junction within 0.08 V. The pump bench junction figure is 0.29 to 0.42 V, now set by its start phase with VOUT held at 0 V, so its row is open (see the junction attempts).
   * - R2
     - After a row-gate step at fast_hot and 0 µA, the second cycle of a burst leaves only 1.5 mV of overdrive, the burst runs a third cycle and the output returns only at the divider's 4.5 mV/µs.
     - Once REQ has first fallen after EN, the clock gate passes at most every second cycle, so REQ is taken on the whole output step. A third latch keeps the comparator's low output during its wake-up from setting that rule.
     - clkgate bench (clock_gate_pattern, with REQ still low at the second enable); step_recovery row
     - Pattern errors 0. Recovery 0 µs at fast_hot and 0 µA, where the output never left the 20 mV band.
   * - R3
     - With EN low, load current lifts VOUT above ground through the 2.4 MΩ divider, and the extra charge makes start-up at slow_cold 10.4 µs. The bench hid it by starting the load with EN.
     - A switch from VOUT to VSS, on while EN is low, in a p-well at VOUT with its gate level-shifted to VOUT when enabled. The startup bench starts its load 2 µs before EN.
     - divider bench (row disabled_output); startup bench, whose junction figure includes VOUT above ground
     - VOUT rises 9.5 to 11.6 mV with 20 µA in, met.
   * - R4
     - At disable the high plate falls alone. Its flying node falls a threshold below VOUT before the tie gated by the other node conducts, so the p-well reaches 0.56 V forward. A tie gated by VSS conducts in every clamp phase once VOUT is more than a threshold below ground and cannot be made strong enough.
     - A tie gated by DIS, which sits at VOUT while enabled and a diode drop above it while disabled, release switches that lift each flying node with VOUT, and a hold of the high plate in clkgen until VOUT has reached ground.
     - pump bench junction figure; clkgen_off bench (plate_disable_hold, plate_disable_alone); startup junction row
     - The disable window stays within 0.24 V on the pump bench and in the startup run at every corner. Hold 935 to 1398 ns, met.
   * - R5
     - While both plates are low during an edge, the n-well tie to the flying node also conducts and pulls the clamp n-well below ground, 0.28 to 0.39 V forward on normal edges.
     - Ties of 12 µm to the flying node and 24 µm to VSS.
     - junction row; pump bench
     - Running edges at −1.2 V within 0.264 V on the pump bench, met there. The enables with VOUT near ground still reach 0.46 V (junction row open).

3 Review of the first whole rail
================================

The first whole rail was reviewed from its waveforms, with each block on its own supply source, and from probe decks of the pump alone and of the clock path driving the real pump. Each finding below has the run that covers it and its result in the last run of ``signoff run signoff/negrail.toml``, with the pump and the plate drivers extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 24 24 20

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result
   * - B1
     - The comparator's output inverters conduct through while its second stage slews, so in the loop it drew 8.9 µA at tt and 17.7 µA at fast_hot at 20 µA.
     - The output node is split into a pull-up and a pull-down node one diode apart, and so is the first inverter's output. The first inverter's PMOS is current-limited from the bias (comparator delay attempts 4, 8 and 10).
     - comparator_loop bench (row comparator_loop_current); efficiency row
     - 1.80 µA at tt and 1.15 µA at slow_cold, met. 3.01 µA at fast_hot, open, of which 1.97 µA is static bias. In the rail at fast_hot and 20 µA the comparator draws 2.45 µA (supply bench, each block on its own source). Efficiency met.
   * - B2
     - clkgen drew about 2 pC per cycle beyond the plate charge, so the clock path transferred about 78 % of its charge into VOUT.
     - The plate drivers move into the drawn leaf platedrv, which shares charge between the plates at each edge. clkgen keeps only the logic, which draws 0.48 to 0.63 pC per cycle.
     - clockpump bench (row plate_transfer)
     - 83.6 % at tt, 84.5 % at slow_cold and 81.6 % at fast_hot, open. A complete share reached 88.6 % but broke the dead-time rows (note on the share and the dead time).
   * - B3
     - The clock gate drew 2.6 µA at fast_hot because every edge toggled its buffers and latches.
     - Clock devices at the ground end of every stack, GCLK passed from CLK by a transmission gate, and one weak CLKB inverter as the only gate that switches on a blocked cycle.
     - clkgate bench (row clock_gate_current)
     - 0.931 µA at slow_cold, met. 1.119 µA at tt and 1.352 µA at fast_hot, open, with the missing-clock and supply detectors' 0.12 to 0.21 µA in them (L3, L9). Before the detectors they were 0.96, 0.82 and 1.136 µA.
   * - B4
     - rail and step started unsettled, so the step rows at slow_cold and 20 µA failed falsely and the rail's figures held part of the settling.
     - Both benches start enabled from VOUT at the setpoint, their windows open 6 µs after EN, and each measurement fails when its window still drifts by more than 5 mV between halves. Gear integration, because trapezoidal steps let the output run away below −5 V at fast_hot.
     - rail and step benches; tests of the measurements with drifting records
     - Every rail and step run is settled, because a drifting window voids its figures. The step rows are met at every corner and load. The tests pass.
   * - B5
     - Pass-skip-pass bursts set the ripple near its limit.
     - Count of bursts longer than one pumped cycle in the settled rail. The falling delay is now 82 to 97 ns.
     - rail bench (row single_cycle_bursts)
     - 0 at 0 and 10 µA at every corner, met. 10 to 13 at 20 µA over the 16 µs record, open, set by the rising delay (note on long bursts). Ripple at 10 µA 21.0 to 27.7 mV, met.
   * - B6
     - The mean output under mismatch spread with σ ≈ 23 mV at VOUT.
     - None beyond the comparator of B1. A preamplifier that met 3 mV slowed the falling edge past 138 ns (attempts 5 and 9).
     - vout_mean_mismatch row; comparator_offset bench over the same 10 seeds (row comparator_offset)
     - Mean output −1.2278 to −1.1735 V over the 10 seeds, met. Every seed's figure changed again with the precharge and tie sizes of C10 and the clock gate's capacitors of L8; before them seed 8 read −1.2509 V. Offset σ 6.18 mV at tt, open (C2).
   * - B7
     - The clamp n-well dips on normal edges, and the p-well floats at disable when the high plate falls alone.
     - A tie gated by DIS for the disable, release switches on the flying nodes, wider n-well ties, and a hold of the high plate in clkgen until VOUT has reached ground.
     - junction row; pump bench (row pump_enable_junction); clkgen_off bench (rows plate_disable_hold and plate_disable_alone); fault with the wells tied to VSS
     - Disable window within 0.24 V on the startup bench. The junction row is met at 0.206 to 0.247 V and the pump bench row at 0.241 to 0.277 V, with the third n-well ties of C1 and C9 and the precharge of C10. The wells-to-VSS fault is planted (section 5, C1).
   * - B8
     - With CLK lost and EN high, VOUT rises through ground and forward-biases the p-wells at VOUT.
     - A missing-clock detector in the clock gate. Two timing nodes, each cleared by one clock level and charged by about 21 nA from a res_xhigh_po mirror, trip Schmitt triggers after about 300 ns, and the clock gate's EN-low state then drives the rail enable ENR that the other blocks take in place of EN (see section 4).
     - clockloss bench with CLK stopped low for 8 µs and high and low for 1.2 µs at 20 µA (rows clock_loss_junction and clock_loss_detect)
     - Well bias 0.205 to 0.243 V while the clock is lost, met. Detection 268 to 471 ns, met. Without the detector VOUT reaches +0.61 V and the bias 0.608 V (tt, copy of the deck). The restart is an enable, 0.114 to 0.247 V, met (C10).
   * - B9
     - The divider's discharge-switch p-well junction was left out.
     - It is back in the divider's netlist with the same diode card as pumpwell.
     - divider bench (row disabled_output)
     - Output 9.5 to 11.6 mV with 20 µA in, divider well 0.011 to 0.014 V, met.
   * - B10
     - The reading pass put 17 µA of the loss in edge conduction inside the pump, which the probe decks did not confirm.
     - None.
     - clockpump bench
     - The pump's own supply (level shifter and precharge) draws at most 0.04 fC per cycle on the clockpump bench, and the loss is in the plate drive (B2).

4 Review of the clock-loss protection
=====================================

The missing-clock detector changes the architecture, because the clock gate gains the output ENR and every block but the clock gate is enabled by it. It was reviewed from the waveforms of the clockloss bench, with the clock stopped at each level and for short pauses. Each finding below has the run that covers it and its result in the last run of ``signoff run signoff/negrail.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 24 24 20

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result
   * - L1
     - At the end of the disable hold, ENI in clkgen falls over about 20 ns while RUNB rises, so PREB pulses low for about 3 ns and the n-well precharge lifts FA. With CLK stopped low at tt the bias reached 0.282 V.
     - The PREB stack is gated by EN instead of ENI (note on the precharge pulse at the end of the disable hold).
     - clockloss bench (row clock_loss_junction); clkgen_off bench
     - 0.242 V at tt, met. PREB stays at or above 3.29 V after EN falls on the clkgen_off bench at tt.
   * - L2
     - A clock pause just longer than the detection time and shorter than 2 µs gives an ENR pulse shorter than the disable hold. The divider and the pump disable while clkgen does not, so the restart runs without the n-well precharge, and FB over NWB reached 0.609 V at tt for a 1.2 µs pause.
     - A minimum off time. The first loss edge empties a 50 fF hold node, whose Schmitt trigger keeps the timers tripped until the mirror has charged it, so ENR stays low for 2.5 to 6.2 µs (note on the short clock pause).
     - clockloss bench with a 1.2 µs pause (row clock_loss_off_time)
     - ENR low for 2.58 to 6.19 µs, met. The restart after that pause is an enable, 0.114 to 0.247 V, met (C10).
   * - L3
     - The detector's bias and timers add to the clock gate's supply current.
     - None beyond the mirror. Fifteen resistor units with a mirror of two to one would save about 20 nA at tt for 2500 µm more res_xhigh_po.
     - clkgate bench (row clock_gate_current); supply bench
     - 1.119 µA at tt and 1.352 µA at fast_hot with the supply detector's sense stage (L9), open, from 0.961 and 1.136 µA. Idle current 2.91 µA (rail bench, CI run), of which the supply detector's sense stage takes about 23 nA, met.
   * - L4
     - With the rail bench's 10 ns step limit, one 1.3 ns step at slow_cold, 26 ns after a restart, set both skip latches of the clock gate with no input moving, so the restart ran at one cycle in two and did not settle within the record.
     - The clockloss bench limits the step to 2 ns. A 2 ns limit, or reltol=1e-4, on a copy of that run folder kept the latches clear.
     - clockloss bench at slow_cold
     - Every clockloss run settles after the restart, in 6.5 to 13.1 µs, at the 2 ns step limit that every running-rail bench now takes (C3).
   * - L5
     - A clock phase longer than about 270 ns at fast_hot is taken as a lost clock.
     - None. The clock is 10 MHz with 50 ns phases, as the datasheet's operating conditions give.
     - clkgate bench (timer_max_v, the highest timer level with the clock running)
     - Timers reach 0.16 to 0.33 V in a running clock, against a trip point near 1 V.
   * - L6
     - The clock gate's logic view runs through the stock flow on sky130hd cells at 1.6 and 1.95 V, not on the 5 V transistors of the cell, so its slacks judge the RTL and its constraints only.
     - None. The cell's own timing is judged at transistor level by the clkgate bench at every corner.
     - logic and flow benches; clkgate bench
     - Logic bench 0 failures and 0 unknowns after reset. Flow 0 violations, slack 48.3 ns setup and 0.127 ns hold at worst. clkgate runts and pattern errors 0 at every corner.
   * - L7
     - On some mismatch samples at fast_hot a 260 ns CLK phase is taken as a lost clock.
     - The datasheet specifies the 50 ns phase alone.
     - datasheet, section 3
     - No longer phase is specified.
   * - L8
     - With EN tied to the supply, the detector's timers tripped during the ramp; ENR pulsed, PB fell alone: 0.443 V, start-up 10.57 µs.
     - H's capacitor to VDD, and 200 fF from VDD to the mirror's gate, which the supply detector later replaced (L9).
     - powerup rows
     - 0.249 to 0.258 V; start-up 4.46 to 7.77 µs, met; at slow_cold up to 0.268 V and 8.60 µs at finer steps (powerup-step).
   * - L9
     - EN tied to the supply, 60 µs ramp: ENR rose at 1.27 V, the load lifted VOUT to +0.327 V, 0.389 V at slow_cold.
     - Supply detector holds the EN-low state; 200 fF on PB removed.
     - powerup_slow rows
     - 0.177 to 0.210 V; settled before the arrival, met.

5 Review of the drawn rail
==========================

The rail with its pump and plate drivers drawn and extracted was reviewed by running CI on a clean clone with an empty HOME on a second 8-core machine, by reading the netlists and the start-up waveforms of that run at every corner, and by running the README's two commands on a fresh clone. Each finding below has the run that covers it and its result in the last run of ``signoff run signoff/negrail.toml``, with the pump and the plate drivers extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 24 24 20

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result
   * - C1
     - At each enable VOUT is at ground, so the clamp and the n-well tie to the flying node, both gated by the other node, turn on only a threshold above ground. The rising node led its n-well by up to 0.462 V at fast_hot for about 2 µs after each enable.
     - A third tie on each clamp n-well, from the well to the other flying node and gated by its own node, holds the well near the other node's high level while its own node is low (junction attempt 5). Slower plate edges were tried first and did not reach 0.3 V (note on slower plate edges). The p-well ties to VOUT stay at 4 µm, since 12 µm did not mend the first edge after a restart (junction attempt 7), and a gate capacitance on the level shifter's HIB node keeps the enable edge within the gate limit (junction attempt 7 and the note on the shifter's enable stress).
     - junction row at every corner; pump bench (row pump_enable_junction); clockloss bench (row clock_loss_junction); rail bench (row gate_stress, now over every gate of the pump); the wells-to-VSS patch as a planted fault
     - Junction 0.206 to 0.247 V on the startup bench (slow_cold, fast_hot), met, with the ties of C9 and the precharge of C10. Pump bench 0.241 to 0.277 V, met; 0.221 to 0.263 V at the crossings with the pump before C10, which were not run again. Clock loss 0.193 to 0.247 V until ENR returns, met. The restart after a 1.2 µs pause reaches 0.247 V at fast_hot, met. Gate stress 5.13 V at fast_hot, met. The wells-to-VSS fault gives 0.754 V at tt, 0.850 V at slow_cold and 0.669 V at fast_hot on the startup bench and is caught.
   * - C2
     - The mean output under mismatch spans −1.2390 to −1.1571 V over its 10 seeds, set by a comparator offset of 6.18 mV σ.
     - None kept. The offset was broken down by device (note on the comparator offset by device): 9.66 mV σ, 39 % of the variance in the input pair and 58 % in the first stage's loads. Three sizings were tried. Longer loads halve the offset and double the delay, and more pair current against a bleed keeps the speed but collapses an X node at one seed and reaches the loop supply limit once that is mended.
     - comparator_offset bench (row comparator_offset); vout_mean_mismatch and vout_mean_mismatch_tight rows
     - Offset σ 6.18 mV over the 10 seeds at tt, open. Mean output −1.2336 to −1.1632 V over the 10 seeds, met, and the tight row missed at two seeds. Under mismatch no seed gives a burst longer than one pumped cycle at 10 µA.
   * - C3
     - In the rail at fast_hot and 20 µA the skip flag cleared at 17.59 µs with no input moving, and two cycles passed.
     - The flip was traced to a solver step in which the latch took its other stable state while neither input moved, so the clock gate is unchanged. The running-rail benches limit the step to 2 ns at reltol 1e-3, chosen from a convergence check at three step limits and two tolerances (Time-step convergence of the rail).
     - convergence check (``make convergence``); rail, step, startup, supply and clockloss benches at the chosen settings
     - At 2 ns and reltol 1e-3 the flip is gone, and the figures lie within 0.1 mV (mean), 0.2 mV (ripple) and 0.5 point (efficiency) of the runs at reltol 1e-4. Closed.
   * - C4
     - CI took 4078 s on a second 8-core machine, and a 2-core machine would pass the 120 minute limit.
     - The clock-loss cases in one record per corner, the comparator's offset samples on a bench of their own, shorter records and step limits for the block benches (CI run time of the rail).
     - CI on a clean clone, README section 4
     - Open. CI on a clean clone took 3485 s on 8 cores, 2269 s of it for the rail's 77 bench runs and 1018 s for its planted faults, the longest run of a row 697 s (README section 4, ci-time in signoff/pending).
   * - C5
     - ``make rail`` exited with status 2 at its default load, because idle_current was judged at 10 µA.
     - Each row is judged at its own load, and LOAD replaces it only when it is given.
     - ``make rail`` on a fresh clone
     - ``make rail`` on a fresh clone judges each row at its own loads in four rail runs. It exits with status 2 while single_cycle_bursts at 20 µA is open, which the README states.
   * - C6
     - ripple_cold reads 21.3 to 28.4 mV against 20 mV, set by one pass of two transfers into 300 pF.
     - Analysis of ripple against start-up, and three attempts (Ripple at −40 °C against start-up).
     - ripple_cold row; startup row
     - 21.0 to 28.2 mV at 300 pF, missed (stretch). Best attempt 22.2 mV at slow_cold with 460 pF (attempt 3), set there by bursts of two cycles.
   * - C7
     - 16 to 23 bursts longer than one pumped cycle at 20 µA, from the comparator's rising delay.
     - None beyond C2. The comparator's rising delay stays at 114 to 191 ns.
     - rail bench (row single_cycle_bursts)
     - 8 to 14 at 20 µA, open. 0 at 0 and 10 µA, met.
   * - C8
     - The plate drivers' own configuration drove the pump's schematic, so its dead-time row judged a load that the rail never has.
     - The configuration takes the drawn pump as a cell, so its bench drives the extracted pump.
     - ``signoff run signoff/platedrv.toml`` (rows plate_dead_min and plate_dead_max)
     - Dead time 0.098 to 0.300 ns in the plate drivers' own configuration, met, and the configuration signs off.
   * - C9
     - Each clamp n-well held the other node's p+, forward-biased to 0.72 V, which no bench read.
     - Third ties moved into the n-well on VDD. One junction list, tested against the netlists.
     - junction rows
     - 0.206 to 0.247 V, met.
   * - C10
     - At a re-enable the 2 µm precharge lifted both flying nodes, and a p-well reached 0.381 V at the first PB edge.
     - Precharge 0.42 by 1 µm; ties to VSS 0.6 µm long.
     - reenable_junction row
     - 0.242 to 0.247 V, met.

6 Review of the setpoint plan and the enable fix
================================================

The plan's enable fix and its programmable setpoint were read by one further pass from the kit's model cards, without simulation. N1 concerns the enable fix and is covered by the junction runs. N2 to N5 concern the programmable setpoint, which is not built yet, and stand in signoff/pending under setpoint-mode.

.. list-table::
   :header-rows: 1
   :widths: 6 26 24 24 20

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result
   * - N1
     - A tie gate kicked from the other plate rests low while its own node falls, so at disable and on every normal edge it pulls the n-well below the substrate, and at 3.6 V its low level puts 6.5 V across a gate.
     - Not taken. The third n-well tie of C1 is gated by its own node and joins the well to the other node, which sits near ground at disable because the discharge switch has lifted VOUT.
     - startup bench (disable window); clockloss bench; rail bench (row gate_stress over every gate of the pump)
     - The disable window stays within 0.24 V at every corner and no n-well falls more than 0.203 V below the substrate there (startup bench). Gate stress 5.13 V at worst, met.
   * - N2
     - With 36-unit legs, the divider fault of one unit too many stays inside the mean output row.
     - Not built. The setpoint's legs are not built yet, and the divider fault is still the one-unit slip on today's divider.
     - divider fault in ``signoff run``
     - Open under setpoint-mode.
   * - N3
     - At −1.60 V the pump delivers about 20.3 µA at ff, 3.0 V and 85 °C against 21.7 µA of load and divider current.
     - Not built.
     - crossings with the rail at SET = 11
     - Open under setpoint-mode.
   * - N4
     - One setpoint walk at slow_cold is about 55 µs and the mode adds about 13 long runs.
     - Not built.
     - CI wall time and run count
     - Open under setpoint-mode.
   * - N5
     - Start-up at −1.60 V, slow_cold and 10 µA is about 8.9 µs.
     - Not built.
     - startup at SET = 11
     - Open under setpoint-mode.
