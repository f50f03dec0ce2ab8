=====================================
Negative rail: design review record
=====================================

1 Findings
==========

The plan was reviewed before design by reading alone, in passes that had no part in writing it. Each finding below names its failing case, its severity, the fix taken into the plan, and the bench or run that covers it, with its result in the last run of ``signoff run signoff/negrail.toml``. Every result is from the schematic with estimated wire loads, because nothing is drawn yet.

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
     - Dead time 0.08 to 0.19 ns, met. Gate stress 2.14 V at worst, met. Efficiency 40.8 to 61.2 %, open.
   * - DR2
     - Start-up at slow_cold and 10 µA takes 9.8 to 12.2 µs, because a transfer stops a threshold short while VOUT is near ground and a load running before EN starts VOUT above ground.
     - Blocks start-up
     - C_F 1.8 pF and 300 pF tank, wells tied to the transferring node, 0.25 µs to the first cycle.
     - startup row at every corner; pump bench charge per cycle (pump_charge row)
     - Start-up 4.4 to 7.5 µs, met. Charge 6.65 to 6.82 pC at tt and slow_cold. The pump bench stops at fast_hot (open).
   * - DR3
     - Well ties gated by the fixed terminal conduct only a threshold late, so the p-well reaches 0.55 to 0.8 V forward on every falling edge.
     - Blocks junction
     - Tie to the flying node gated by the other flying node, like the main switch, and k below 0.2.
     - junction row at every corner; fault with the wells tied to VSS
     - Junction 0.36 to 0.45 V, open. The fault is not built, because the row does not pass yet.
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
     - Delay 99 to 150 ns, open. Hysteresis 0.59 to 0.98 mV, met. Ripple 34.7 to 49.9 mV, met. Step rows met except at slow_cold and 20 µA, where the output does not recover within the bench's window (open).
   * - DR6
     - With the enable switch at the VREF end and EN low, the top leg falls towards VOUT and forward-biases the switch's n+ by 0.57 V.
     - Substrate injection
     - EN low switches the reference end from VREF to VSS.
     - startup bench with its second enable after a disable; junction row; divider bench junction figure
     - Divider well 0.011 to 0.014 V, met. Second enable settles in 5.2 µs at tt.
   * - DR7
     - At fast_hot the comparator draws about 3 µA and the budget leaves 60.2 % efficiency.
     - Margin
     - Comparator bias at most 2 µA at fast_hot. Clock path at most 0.11·C_F switched per phase.
     - efficiency row at every corner; comparator supply current
     - Comparator 1.87 µA at fast_hot. Efficiency open (see DR1).
   * - DR8
     - About 61 long transients and 20 block benches take 17 minutes on 8 cores, 26 minutes extracted.
     - Margin
     - Each long run below 2 minutes schematic and 3 minutes extracted.
     - CI wall time in the README
     - Longest run 79 to 87 s (startup at fast_hot). Whole CI 305 to 339 s on 8 cores.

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
     - In the startup run at tt the first lone PB edge leaves every junction within 0.08 V. The pump bench junction figure is 0.50 to 0.53 V, set by the disable edge (R4), so its row is open.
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
     - At disable the high plate falls alone. Its flying node falls a threshold below VOUT before the tie gated by the other node conducts, so the p-well reaches 0.56 V forward. A tie gated by VSS conducts in every clamp phase once |VOUT| exceeds a threshold and cannot be made strong enough.
     - None yet. A tie gate biased near VOUT plus a threshold, or one taken from the plate drive, is the next step.
     - pump bench junction figure
     - Open.
   * - R5
     - While both plates are low during an edge, the n-well tie to the flying node also conducts and pulls the clamp n-well below ground, 0.28 to 0.39 V forward on normal edges.
     - None yet. The tie sizes trade this case against R1.
     - junction row; pump bench
     - Open.
