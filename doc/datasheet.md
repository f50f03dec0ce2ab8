# orrnegrail: −1.20 V regulated negative rail

## 1 Description

orrnegrail supplies the −1.20 V transfer-gate low level of a CMOS image sensor's row drivers from one 3.0 to 3.6 V supply. It is built from SKY130 5 V devices (g5v0d10v5), MIM capacitors and res_xhigh_po resistors, and works from −40 to 85 °C with 0 to 20 µA of DC load and the row gates switching between the supply and the rail.

A cross-coupled negative charge pump charges a 300 pF MIM tank. Each branch has a 1.8 pF MIM flying capacitor, a PMOS clamp to ground and an NMOS transfer switch to the output, both gated by the other branch's flying node. Each transfer switch sits in an isolated p-well over deep n-well, and two auxiliary switches tie that well to whichever of its terminals is more negative, so no well junction is forward-biased while a node is below ground.

The rail regulates by pulse skipping. A res_xhigh_po divider between VOUT and the 1.2 V reference puts its midpoint at 0 V at the setpoint, and a PMOS-input comparator with hysteresis senses it. The clock gate passes whole 10 MHz clock cycles to the pump only while the output sits above the setpoint. Once the loop has reached the setpoint, a cycle that passed blocks the next one, so the pump delivers single pumped cycles. A missing-clock detector in the clock gate takes the disabled state when CLK stops at either level for about 300 ns, so the output is held at ground instead of rising through it. The rail then stays disabled for at least 2.5 µs and restarts on the returning clock as it does from an enable.

The block diagram is shown below.

```
 CLK ──► clkgate ──GCLK──► clkgen ──PDA,PDB──► platedrv ──PA,PB──► pump ──VOUT──┬──► tank
 EN  ──►   │ ▲               │ PREB                                 ▲  │ wells   ├──► divider ◄── VREF
           │ │               └──────────────────────────────────────┘ pumpwell  │      │ MID
           │ └────────────────────────REQ─────────────── comparator ◄───────────┘──────┘
           └──ENR──► clkgen, pump, divider, comparator
```

## 2 Pins

The pins of the top level `negrail` are given in the table below.

| Pin | Direction | Description |
|---|---|---|
| CLK | input | 10 MHz clock, 0 to VDD |
| EN | input | enable, active high; low holds VOUT at ground |
| VREF | input | 1.2 V reference, taken as exact |
| VOUT | output | −1.20 V rail |
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |

## 3 Operating conditions

The rail is specified over the conditions in the table below. The sign-off corners combine them as tt (typical devices, 3.3 V, 27 °C), slow_cold (slow devices, 3.0 V, −40 °C, high resistance and capacitance) and fast_hot (fast devices, 3.6 V, 85 °C, low resistance and capacitance).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | −40 | 27 | 85 | °C |
| Clock frequency | | 10 | | MHz |
| Reference VREF | | 1.2 | | V |
| DC load current | 0 | | 20 | µA |
| Row-gate load, switched between VDD and VOUT with 20 ns edges | | 2 | | pF |
| EN low time before the next enable | 2 | | | µs |
| CLK high or low phase, below the missing-clock detection time | | 50 | | ns |

Longer CLK phases are not specified, because on some mismatch samples at fast_hot the missing-clock detector takes a 260 ns phase as a lost clock. EN may rise before the supply, with it or after it. With EN tied to the supply, the project's runs show the junction and start-up rows held for supply ramps from 0 V in 0.1, 1, 3, 10, 30 and 60 µs, 60 µs being the slowest ramp run, at tt, slow_cold and fast_hot with 10 µA (powerup bench, pump and plate drivers extracted; the 0.1 µs ramp with a power-down and back and the 60 µs ramp in the rows of CI, the others once outside it, as the note on the rail enabled before the supply can run it lists). Until the supply can run the loop the rail stays in its EN-low state: on the 60 µs ramp it is released at 2.17, 2.54 and 1.84 V of supply at tt, slow_cold and fast_hot (powerup bench, `signoff sim`, pump and plate drivers extracted), and after a 0.1 µs ramp 0.62, 1.37 and 0.35 µs after the ramp's start (clock gate alone, schematic). Before the rail is released, the load lifts VOUT by up to 0.095 V on the 60 µs ramp, at about 1 V of supply, after which VOUT falls back towards ground.

## 4 Electrical characteristics

The table below gives every binding row of the specification and every project row, with its limit and its least, typical (tt) and greatest figure over the corners and loads that the row names. The figures come from the `signoff run signoff/negrail.toml` of the CI run that the README names in its section 4. The view column says what was simulated. The pump and the plate drivers are simulated from their extracted layouts (Magic, capacitance only) wherever a bench contains them, and every other block from its schematic with estimated wire loads. Note that signoff's own table calls each of these figures "on the schematic", because the rail's configuration is of kind models. The table is written into this document by `make datasheet` from the run's values.csv and table.md.

<!-- characteristics: generated by negrail/datasheet.py from the run's values.csv and table.md -->
| Row | Limit | Least | Typical | Greatest | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| function_tt | ≥ -1.24, ≤ -1.16 | -1.2 | -1.2 | -1.2 | V | schematic, platedrv and pump extracted | met |
| function | ≥ -1.24, ≤ -1.16 | -1.2 | -1.2 | -1.199 | V | schematic, platedrv and pump extracted | met |
| vout_mean | ≥ -1.24, ≤ -1.16 | -1.208 | -1.208 to -1.198 | -1.197 | V | schematic, platedrv and pump extracted | met |
| vout_mean_mismatch | ≥ -1.24, ≤ -1.16 | -1.234 | -1.234 to -1.163 | -1.163 | V | schematic, platedrv and pump extracted | met |
| ripple | ≤ 50 | 20.98 | 24.46 | 27.75 | mV | schematic, platedrv and pump extracted | met |
| startup | ≤ 10 | 4.209 | 5.058 | 6.515 | us | schematic, platedrv and pump extracted | met |
| step_excursion | ≤ 150 | 32.29 | 37.36 to 40.79 | 46.78 | mV | schematic, platedrv and pump extracted | met |
| step_recovery | ≤ 2 | 0 | 0 to 0.6218 | 0.6815 | us | schematic, platedrv and pump extracted | met |
| junction | ≤ 0.3 | 0.2062 | 0.2148 | 0.2472 | V | schematic, platedrv and pump extracted | met |
| efficiency | ≥ 60 | 67.84 | 73.41 | 76.22 | % | schematic, platedrv and pump extracted | met |
| idle_current | ≤ 12 | 2.907 | 2.907 | 2.907 | uA | schematic, platedrv and pump extracted | met |
| model_agreement | ≤ 15 | 0.1513 | 0.1513 to 2.438 | 3.705 | mV | model against the rail, platedrv and pump extracted | met |
| logic_bench | ≤ 0 | 0 | 0 | 0 |  | RTL in Icarus | met |
| logic_reset | ≤ 0 | 0 | 0 | 0 |  | RTL in Icarus | met |
| flow_violations | ≤ 0 | 0 | 0 | 0 |  | routed netlist | met |
| setup_slack_slow | ≥ 0 | 48.32 | 48.32 | 48.32 | ns | routed netlist | met |
| hold_slack_slow | ≥ 0 | 0.5459 | 0.5459 | 0.5459 | ns | routed netlist | met |
| setup_slack_fast | ≥ 0 | 49.41 | 49.41 | 49.41 | ns | routed netlist | met |
| hold_slack_fast | ≥ 0 | 0.1271 | 0.1271 | 0.1271 | ns | routed netlist | met |
| ripple_cold | ≤ 20 | 20.98 | 24.36 | 28.17 | mV | schematic, platedrv and pump extracted | missed (stretch) |
| vout_mean_mismatch_tight | ≥ -1.22, ≤ -1.18 | -1.234 | -1.234 to -1.163 | -1.163 | V | schematic, platedrv and pump extracted | missed (stretch) |
| clock_loss_junction | ≤ 0.3 | 0.2134 | 0.2358 | 0.2434 | V | schematic, platedrv and pump extracted | met |
| clock_loss_off_time | ≥ 2 | 2.576 | 3.896 | 6.194 | us | schematic, platedrv and pump extracted | met |
| clock_loss_detect | ≥ 150, ≤ 600 | 268.4 | 347.4 to 357.5 | 470.7 | ns | schematic, platedrv and pump extracted | met |
| reenable_junction | ≤ 0.3 | 0.2425 |  | 0.2472 | V | schematic, platedrv and pump extracted | met |
| powerup_junction | ≤ 0.3 | 0.2488 | 0.2488 | 0.2575 | V | schematic, platedrv and pump extracted | met |
| powerup_startup | ≤ 10 | 4.462 | 5.509 | 7.766 | us | schematic, platedrv and pump extracted | met |
| powerup_slow_junction | ≤ 0.3 | 0.1766 | 0.1899 | 0.2101 | V | schematic, platedrv and pump extracted | met |
| powerup_slow_startup | ≤ 10 | 0 | 0 | 0 | us | schematic, platedrv and pump extracted | met |
| gate_stress | ≤ 5.5 | 4.463 | 4.796 | 5.129 | V | schematic, platedrv and pump extracted | met |
| single_cycle_bursts | ≤ 0 | 0 | 0 to 13 | 13 |  | schematic, platedrv and pump extracted | missed |
| plate_dead_min | ≥ 0 | 0.075 | 0.1575 | 0.24 | ns | schematic, platedrv and pump extracted | met |
| plate_dead_max | ≤ 0.3 | 0.12 | 0.2025 | 0.3 | ns | schematic, platedrv and pump extracted | met |
| plate_transfer | ≥ 90 | 81.6 | 83.62 | 84.51 | % | schematic, platedrv and pump extracted | missed |
| comparator_delay | ≤ 65 | 113.7 | 141.2 | 191.2 | ns | schematic | missed |
| comparator_delay_low_supply | ≤ 65 | 119.1 |  | 119.1 | ns | schematic | missed |
| comparator_hysteresis | ≤ 1.5 | 0.6184 | 0.6825 | 0.9473 | mV | schematic | met |
| comparator_offset | ≤ 3 | 6.179 | 6.179 | 6.179 | mV | schematic | missed |
| comparator_loop_current | ≤ 2 | 1.153 | 1.798 | 3.01 | uA | schematic | missed |
| pump_charge | ≥ 4.3 | 6.716 | 6.949 | 6.949 | pC | schematic, pump extracted | met |
| pump_enable_junction | ≤ 0.3 | 0.2408 | 0.2572 | 0.2772 | V | schematic, pump extracted | met |
| plate_disable_alone | ≤ 0.1 | 0.002343 | 0.002719 | 0.003421 | V | schematic, platedrv extracted | met |
| plate_disable_hold | ≥ 700, ≤ 1500 | 934.6 | 1161 | 1398 | ns | schematic, platedrv extracted | met |
| clock_gate_runts | ≤ 0 | 0 | 0 | 0 |  | schematic | met |
| clock_gate_pattern | ≤ 0 | 0 | 0 | 0 |  | schematic | met |
| clock_gate_current | ≤ 1 | 0.9308 | 1.119 | 1.352 | uA | schematic | missed |
| disabled_output | ≤ 50 | 9.512 | 10.74 | 11.62 | mV | schematic | met |
<!-- end of characteristics -->

A missed row is on the open list of section 8 with its reason. Stretch rows are printed and gate nothing.

## 5 Typical curves

The curves below are drawn by `make datasheet` from the raw files of the same run, with the pump and the plate drivers extracted.

Start-up from the first enable at 10 µA (startup bench, every corner):

![start-up](curve-startup.png)

Output ripple at 10 µA over the first 3 µs of the settled window (rail bench, every corner):

![ripple](curve-ripple.png)

Row-gate step at tt and 20 µA (step bench):

![row-gate step](curve-step.png)

Mean output and current efficiency against load (rail bench at 0, 10 and 20 µA, every corner):

![load](curve-load.png)

## 6 Supply current by block

The supply current of each block in the settled rail is given in the table below. It comes from the supply bench (`make supply-split`, which runs `signoff sim signoff/negrail.toml supply` at every corner at 0 and 20 µA). That bench wires the blocks as the top level does, with each block on its own 0 V source, and averages each current from 6 µs to the end of the record, as the rail bench does. The pump and the plate drivers are extracted and the other blocks are schematics. The table is from `make supply-split` on this tree at the 2 ns step limit. At slow_cold and 20 µA it gives 26.05 µA in all, and the rail bench there gives 76.9 % efficiency, about 26.0 µA; before the supply detector the supply bench gave 26.85 µA there, a difference that was not traced. Against the table before the supply detector, the clock gate moved by +0.03 to −0.04 µA and the plate drivers by at most 0.01 µA, except at slow_cold and 20 µA (22.72 µA from 23.45 µA); every other block moved by at most 0.07 µA (the comparator at fast_hot and 20 µA).

| Corner | Load | clkgate | clkgen | platedrv | comparator | pump and divider | total |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.35 µA | 0.08 µA | 1.09 µA | 1.37 µA | under 0.001 µA | 2.89 µA |
| tt | 20 µA | 1.03 µA | 1.65 µA | 22.93 µA | 1.51 µA | 0.001 µA | 27.12 µA |
| slow_cold | 0 | 0.28 µA | 0.07 µA | 1.04 µA | 0.89 µA | under 0.001 µA | 2.29 µA |
| slow_cold | 20 µA | 0.88 µA | 1.47 µA | 22.72 µA | 0.97 µA | 0.001 µA | 26.05 µA |
| fast_hot | 0 | 0.45 µA | 0.12 µA | 1.39 µA | 2.07 µA | under 0.001 µA | 4.03 µA |
| fast_hot | 20 µA | 1.23 µA | 1.91 µA | 23.38 µA | 2.44 µA | 0.001 µA | 28.96 µA |

The plate drivers take most of the current under load, because each pumped cycle swings the bottom plates of both 1.8 pF flying capacitors. With no load the comparator's bias and the pumped cycles that carry the divider's own current of about 1 µA set the idle current. The clock gate includes the missing-clock detector's bias of about 0.1 µA and the supply detector's sense stage of about 20 nA.

## 7 Layout

The pump and the plate drivers are drawn, each by one klayout.db script in layout/, and CI builds their GDS from it. Both pass the kit's DRC (KLayout and Magic) and LVS in their own configurations, signoff/pump.toml and signoff/platedrv.toml. The drawn cells are shown below, rendered by layout/render.py from the GDS.

| Cell | Area | Content |
|---|---|---|
| pump | 4409 µm² | two mirrored branches, each transfer NMOS in its p-well inside a deep n-well with its n-well ring on VSS, each clamp in its own n-well, the precharge switches and each clamp n-well's tie to the other node in an n-well on VDD between the branches, flying MIMs over the switches |
| platedrv | 824 µm² | plate drivers with the charge-sharing switches between the plates |

![pump](pump.png)

![plate drivers](platedrv.png)

## 8 Open rows

The items below are on the open list, signoff/pending, which CI prints. Each is still run and printed, and none of them is signed off.

<!-- open items: generated by negrail/datasheet.py from signoff/pending -->
| Item | Reason |
|---|---|
| negrail:spec:single_cycle_bursts | 13 at tt, 12 at slow_cold, 10 at fast_hot, all at 20 uA (0 at 0 and 10 uA), counted over the 16 us record; the comparator's rising delay of 114 to 191 ns plus the wait for CLK lets MID overshoot by about one pumped cycle; see the note on long bursts and the comparator delay attempts |
| negrail:spec:plate_transfer | 81.6 % at fast_hot, 83.6 % at tt, 84.5 % at slow_cold; a complete share leaves both plates above half the supply and breaks the dead-time rows, so the share stops short of the midpoint; three attempts are recorded in the note on the share and the dead time |
| negrail:spec:comparator_delay | 191 ns at slow_cold, 141 ns at tt, 114 ns at fast_hot against 65 ns, set by the rising edge; ten attempts are recorded in the comparator delay attempts |
| negrail:spec:comparator_delay_low_supply | 119 ns at fast_hot with a 3.0 V supply; same cause as comparator_delay |
| negrail:spec:comparator_offset | 6.18 mV sigma over 10 seeds at tt on the comparator_offset bench, 9.66 mV from the breakdown by device; three sizings are recorded in the note on the comparator offset by device (longer loads 5.16 mV at twice the delay; more pair current against a bleed 6.14 mV, with an X node held low at one seed); a preamplifier that met 3 mV (comparator delay attempt 9) slowed the falling edge past 138 ns |
| negrail:spec:comparator_loop_current | 3.01 uA at fast_hot (1.80 uA at tt, 1.15 uA at slow_cold); the static bias alone is 1.97 uA there, because the peaking bias rises by half from tt to fast_hot; attempts 4, 8 and 10 are recorded in the comparator delay attempts |
| negrail:spec:clock_gate_current | 1.352 uA at fast_hot, 1.119 uA at tt, 0.931 uA at slow_cold; the request latch's clock inverter switches on every blocked cycle (0.96 uA at tt before the missing-clock detector), the missing-clock detector's bias mirror and timers add 0.10 to 0.18 uA and the supply detector's sense stage 16 to 31 nA; one attempt (a longer REQ inverter, 1.121 uA) is recorded in the clock path description |
| crossings:spec:plate_dead_min | -0.045 ns at slow_cold_high_supply (make crossings, not in CI); measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| crossings:spec:plate_dead_max | 0.383 ns at slow_cold_low_rc and 0.375 ns at fast_hot_low_supply (make crossings, not in CI); measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| crossings:spec:plate_disable_hold | 1615 ns at fast_hot_high_rc against 1500 ns (make crossings, not in CI); the hold still ends within the minimum EN-low time of 2 us; measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| crossings:spec:plate_transfer | 76.8 % at fast_hot_low_supply (make crossings, not in CI); same cause as in the rail's configuration; measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| crossings:spec:clock_gate_current | 1.282 uA at fast_hot_high_rc (make crossings, not in CI); same cause as in the rail's configuration; measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| crossings:spec:comparator_delay | 186 ns at slow_cold_high_supply (make crossings, not in CI); measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| crossings:spec:comparator_delay_low_supply | 191 ns at slow_cold_high_supply with 3.0 V (make crossings, not in CI); measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| crossings:spec:comparator_loop_current | 2.72 uA at fast_hot_high_rc (make crossings, not in CI); measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| kit-well-diodes | the kit's pw2dn and ps2dn diode models do not conserve charge in an ngspice transient, so pumpwell uses standard diode cards with the kit's junction parameters in their place |
| step-phases | the step bench aims its four steps at quarter periods of an estimated ripple period; in the CI run that the README names they met phases 0.97, 0.20, 0.18 and 0.53 at fast_hot and 20 uA, 0.01, 0.53, 0.65 and 0.49 at slow_cold and 20 uA, and 0.60, 0.01, 0.14 and 0.26 at tt and 20 uA, so part of the period is not covered at each of them (0.26 to 0.60 at tt, 0.65 to 1.0 at slow_cold) |
| powerup-step | the powerup rows at slow_cold move with the time step (0.1 us ramp with its power-down): junction 0.258, 0.268, 0.261 V and start-up 7.77, 7.81, 8.60 us at 2, 1 and 0.5 ns, 0.266 V and 7.77 us with reltol 1e-4; at 0.5 ns the comparator's REQ falls 10.6 ns later, 2 ns after the CLK rise that closes the request latch instead of 8 ns before it, so one more pumped cycle ends the start-up; every reading meets its row; fast_hot moves by under 1.5 mV |
| comparator-window-high-supply | the comparator's window reads -0.021 mV at slow_cold_high_supply and -0.033 mV at fast_hot_high_rc (make crossings, not in CI), so the output chatters at 3.6 V there; the hysteresis row bounds the window from above only, so it counts as met; see the note on the crossings; measured before the present precharge switches, ties to VSS and clock gate with its supply detector, and not run again |
| shifter-nwell-junction | the disable level shifter's PMOS sit in an n-well on VDD that is neither isolated nor a clamp well, so the junction row does not read it; its drains reach 0.546 V over VDD on HI at each disable and 0.315 V on HIB at each enable (startup bench at fast_hot and 10 uA, shifter_well_fwd_v, pump and plate drivers extracted; 0.434 to 0.546 V over the corners), as EN and ENB couple into those nodes while their PMOS turn off; not mended |
| ci-time | CI on a clean clone with an empty HOME on 8 cores takes far longer than 12 minutes (README section 4 has the wall time, the bench runs and the longest); the cuts made and the ones left are in CI run time of the rail |
| setpoint-mode | the programmable setpoint (SET0 and SET1, four settings) of the architecture's section 8 is not built, and with it the review findings N2 to N5 on its divider fault, its delivery at -1.60 V, its CI runs and its start-up |
<!-- end of open items -->
