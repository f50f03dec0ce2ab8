# orrnegrail

orrnegrail is the regulated −1.20 V rail for the transfer-gate low level of a CMOS image sensor's row drivers. It runs from one 3.0 to 3.6 V supply over −40 to 85 °C on SKY130 5 V devices (g5v0d10v5), kit MIM capacitors and res_xhigh_po resistors. A cross-coupled negative charge pump, with its transfer switches in isolated p-wells over deep n-well and each well tied to whichever of its terminals is more negative, charges a 300 pF MIM tank. The loop regulates by pulse skipping: a divider between the output and the 1.2 V reference puts its midpoint at 0 V at the setpoint, a comparator with hysteresis senses it, and a clock gate passes whole clock cycles to the pump only while the output sits above the setpoint. A missing-clock detector in the clock gate disables the rail while CLK is stopped, so the output is held at ground instead of rising through it.

## 1 Block diagram

```
 CLK ──► clkgate ──GCLK──► clkgen ──PDA,PDB──► platedrv ──PA,PB──► pump ──VOUT──┬──► tank
 EN  ──►   │ ▲               │ PREB                                 ▲  │ wells   ├──► divider ◄── VREF
           │ │               └──────────────────────────────────────┘ pumpwell  │      │ MID
           │ └────────────────────────REQ─────────────── comparator ◄───────────┘──────┘
           └──ENR──► clkgen, pump, divider, comparator
```

The top level `negrail` (CLK EN VREF VOUT VDD VSS) is in circuits/negrail.spice and is included by the benches. EN reaches only the clock gate, and every other block is enabled by ENR. The leaf cells are listed below.

| Cell | Ports | Content |
|---|---|---|
| `clkgate` | CLK EN REQ GCLK ENR VDD VSS | request latch open while CLK is low, AND with CLK; after the first fall of REQ, at most every second cycle passes; missing-clock detector and supply detector, whose outputs with EN give the rail enable ENR, held low for at least 2.5 µs after a loss and until the supply can run the loop |
| `clkgen` | GCLK EN PDA PDB PREB VDD VSS | runt filter, plate phases with a share state at each edge, enable sequence with the n-well precharge pulse PREB, and a hold of the plates after EN falls |
| `platedrv` | PDA PDB PA PB VDD VSS | plate drivers that share charge between the plates on each edge (drawn) |
| `pump` | PA PB PREB EN VOUT FA FB PWA PWB NWA NWB VDD VSS | two 1.8 pF flying capacitors, PMOS clamps and NMOS transfer switches in isolated wells, well ties, a disable tie level shifted to VOUT, node release switches, n-well precharge (drawn) |
| `pumpwell` | PWA PWB NWA NWB VOUT VSS | well junction diodes that layout extraction does not give, with areas and perimeters of the drawn wells |
| `tank` | VOUT VSS | 300 pF, m3 and m4 MIM in parallel |
| `divider` | VOUT VREF EN MID VDD VSS | two legs of eight res_xhigh_po units, speed-up capacitors, reference end to VSS and VOUT to VSS while disabled |
| `comparator` | INP INN EN OUT VDD VSS | PMOS-input two-stage comparator with hysteresis, peaking current bias from res_xhigh_po |

## 2 Results

The table below gives every binding row and project row of signoff/negrail.toml with its worst figure over the three sign-off corners (tt, slow_cold, fast_hot) and the loads that the row names. Every figure is from the `signoff run signoff/negrail.toml` of the CI run that section 4 names, on this tree's design, with the pump and the plate drivers simulated from their extracted layouts (capacitance only) and every other block from its schematic with estimated wire loads. The model row compares the Python model with that rail, and the logic and flow rows come from the RTL in Icarus and the stock OpenROAD flow. Rows marked open are in signoff/pending with their reasons. doc/datasheet.md gives the least, typical and greatest figure of every row.

| Row | Limit | Worst | At | Bench | Status |
|---|---|---|---|---|---|
| Mean output at 10 µA, tt | −1.24 to −1.16 V | −1.1999 V | tt | rail | met |
| Mean output at 10 µA, every corner | −1.24 to −1.16 V | −1.1989 V | slow_cold | rail | met |
| Mean output, 0 to 20 µA | −1.24 to −1.16 V | −1.2084 V (−1.1968 V at the other end) | fast_hot, 0 µA | rail | met |
| Mean output under mismatch, 10 seeds | −1.24 to −1.16 V | −1.1632 V (−1.2336 V at the other end) | tt, 10 µA, seed 5 | rail | met |
| Ripple at 10 µA | ≤ 50 mV | 27.7 mV | fast_hot | rail | met |
| Start-up from enable | ≤ 10 µs | 6.52 µs; 7.77 µs from the supply's arrival with EN tied to it | slow_cold | startup, powerup | met |
| Step excursion | ≤ 150 mV | 46.8 mV | fast_hot, 20 µA | step | met |
| Step recovery | ≤ 2 µs | 0.68 µs | fast_hot, 20 µA | step | met |
| Junction forward bias | ≤ 0.3 V | 0.247 V; with EN tied to the supply 0.258 V on a 0.1 µs ramp with a power-down and back, 0.210 V on a 60 µs ramp | fast_hot; slow_cold; fast_hot | startup, powerup | met |
| Junction forward bias from a re-enable, EN low 2.0 and 2.6 µs, four phases of CLK | ≤ 0.3 V | 0.247 V | fast_hot, 20 µA, EN low 2.0 µs, EN 25 ns after CLK falls | reenable | met |
| Current efficiency at 20 µA | ≥ 60 % | 67.8 % | fast_hot | rail | met |
| Idle supply current | ≤ 12 µA | 2.91 µA | tt, 0 µA | rail | met |
| Model against transistors, mean output | ≤ 15 mV | 3.70 mV | fast_hot, 20 µA | model | met |
| Logic bench failures, reset unknowns | 0 | 0 and 0 | RTL | logic | met |
| Flow routing violations | 0 | 0 | sky130hd | flow | met |
| Setup slack, slow and fast, 5 % derate | ≥ 0 ns | 48.32 and 49.41 ns | sky130hd | flow | met |
| Hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.546 and 0.127 ns | sky130hd | flow | met |
| Gate stress, every gate of the pump | ≤ 5.5 V | 5.13 V | fast_hot | rail | met |
| Bursts longer than one pumped cycle | 0 | 13 (0 at 0 and 10 µA) | tt, 20 µA | rail | open |
| Plate dead time | 0 to 0.3 ns | 0.075 to 0.300 ns | fast_hot, slow_cold | platedrv | met |
| Plate charge transfer | ≥ 90 % | 81.6 % | fast_hot | clockpump | open |
| Comparator delay, 3 mV overdrive | ≤ 65 ns | 191 ns | slow_cold | comparator | open |
| Comparator delay at 3.0 V | ≤ 65 ns | 119 ns | fast_hot, 3.0 V | comparator | open |
| Comparator hysteresis | ≤ 1.5 mV | 0.95 mV | slow_cold | comparator | met |
| Comparator offset, σ over 10 seeds | ≤ 3 mV | 6.18 mV | tt | comparator | open |
| Comparator supply in the loop | ≤ 2 µA | 3.01 µA | fast_hot | comparator_loop | open |
| Pump charge per cycle at −1.2 V | ≥ 4.3 pC | 6.72 pC | slow_cold | pump | met |
| Pump well bias through enable and disable | ≤ 0.3 V | 0.277 V | fast_hot | pump | met |
| Low plate at the lone disable fall | ≤ 100 mV | 3.4 mV | fast_hot | clkgen_off | met |
| Hold of the high plate after EN falls | 700 to 1500 ns | 935 to 1398 ns | fast_hot, slow_cold | clkgen_off | met |
| Clock gate runts and pattern errors | 0 | 0 and 0 | every corner | clkgate | met |
| Clock gate supply current | ≤ 1 µA | 1.352 µA | fast_hot | clkgate | open |
| Output with EN low and 20 µA in | ≤ 50 mV | 11.6 mV | fast_hot | divider | met |
| Well bias with CLK lost, stopped high and low | ≤ 0.3 V | 0.243 V | fast_hot | clockloss | met |
| Rail enable low after a 1.2 µs clock pause | ≥ 2 µs | 2.58 µs | fast_hot | clockloss | met |
| Clock loss detection | 150 to 600 ns | 268 to 471 ns | fast_hot, slow_cold | clockloss | met |

The mean output under mismatch is met over its 10 seeds, −1.2336 to −1.1632 V (σ 19.5 mV), where the CI run before the clock gate's supply detector read −1.2278 to −1.1735 V: every added or resized device redraws every seed, and the spread is set by the comparator's offset, whose own row is open (note on the comparator offset by device). No seed gives a burst longer than one pumped cycle at 10 µA. The stretch rows are printed and gate nothing. Ripple at 10 µA and −40 °C (at most 20 mV) is 21.0 to 28.2 mV, and the mean output under mismatch within 20 mV spans −1.2336 to −1.1632 V. Both are missed, and the attempts on the ripple are given in the note on ripple at −40 °C against start-up. The re-enable row runs at fast_hot alone, where the enable junction is highest; at tt and slow_cold the same re-enables at 20 µA read 0.175 V and 0.111 V (`signoff sim signoff/negrail.toml reenable --corner tt,slow_cold --samples 0 --at iload=20e-6 --at enlow=2.0e-6,2.6e-6 --at phase=0,50e-9`, run before the clock gate's supply detector and not run again). The restart after a 1.2 µs clock pause, which no row reads, reaches 0.247 V at fast_hot on the clockloss bench. With EN tied to the supply (powerup bench) a 0.1 µs ramp followed by a power-down to 0 V and back gives 0.249, 0.258 and 0.255 V and start-up 5.51, 7.77 and 4.46 µs after the supply's arrival at tt, slow_cold and fast_hot, and a 60 µs ramp gives 0.190, 0.177 and 0.210 V with the rail settled before the supply arrives (rows powerup_junction, powerup_startup, powerup_slow_junction and powerup_slow_startup). Until the supply can run the loop, the clock gate's supply detector holds the rail in its EN-low state (note on the rail enabled before the supply can run it); ramps of 1, 3, 10 and 30 µs, run once outside CI, read at most 0.247 V and 7.48 µs. At slow_cold the 0.1 µs case moves with the time step: 0.258 V and 7.77 µs at the bench's 2 ns, 0.268 V and 7.81 µs at 1 ns, 0.261 V and 8.60 µs at 0.5 ns, where one more pumped cycle passes at the end of the start-up because the comparator's REQ falls 10.6 ns later, across the request latch's closing edge (copies of the deck with the step changed, `signoff sim`, pump and plate drivers extracted; powerup-step in signoff/pending). A further junction case stands in signoff/pending: the disable level shifter's n-well on VDD, which is neither isolated nor a clamp well, reaches 0.546 V at fast_hot (shifter-nwell-junction). The planted faults are caught in that run. The divider with one segment too many gives −1.3485 V and fails function_tt (and moves the model's mean output by −149.5 mV in the test of the model), the clock gate's request latch open on the wrong phase gives 5 failures on the logic bench, and the pump with its p-wells tied to VSS gives 0.754 V at tt, 0.852 V at slow_cold and 0.669 V at fast_hot on the startup bench and fails the junction row.

The supply current splits by block as given in the table below, from the supply bench (`make supply-split`) on this tree, which wires the blocks as the top level does with each block on its own 0 V source, averaged from 6 µs to the end of the record.

| Case | Comparator | Clock gate | clkgen | Plate drivers | Pump, divider | Total |
|---|---|---|---|---|---|---|
| fast_hot, 20 µA | 2.44 µA | 1.23 µA | 1.91 µA | 23.38 µA | 0.001 µA | 28.96 µA |
| tt, 0 µA | 1.37 µA | 0.35 µA | 0.08 µA | 1.09 µA | under 0.001 µA | 2.89 µA |

The idle current at tt is 2.89 µA on the supply bench. Averaged instead over the rail bench's own window of whole bursts (a copy of the supply bench that writes its record, run at tt and fast_hot on the design before and after the supply detector, outside CI), the idle current at tt rises from 2.888 to 2.911 µA, all of it in the clock gate (0.330 to 0.353 µA, the detector's sense stage), as the rail bench's idle row does (2.88 to 2.91 µA). At fast_hot and 20 µA the same split gives 68.54 % before and 68.15 % after: the supply charge per pumped cycle falls from 9.69 to 9.64 pC, but the window holds the same 28 cycles in 9.2 µs instead of 9.3 µs, and VOUT ends it 3.0 mV below its start instead of 4.8 mV above, about 2.3 pC of tank charge; the plate drivers carry that difference (23.46 to 23.72 µA) and the clock gate draws 0.03 µA less. The rail bench's fall from 68.6 % to 67.8 % is read over its own window, which was not split; 2.3 pC of tank charge across a 9.3 µs window is 0.25 µA, about 0.6 points of efficiency. At slow_cold and 20 µA the supply bench gives 22.72 µA for the plate drivers and 26.05 µA in all, against about 26.0 µA from the rail bench's 76.9 % efficiency; before the supply detector the supply bench gave 26.85 µA there, a difference from the rail bench that was not traced. fast_hot stays the worst corner of the efficiency row.

The drawn cells pass DRC (KLayout and Magic) and LVS in their own configurations: the pump (4409 µm²) in signoff/pump.toml, which signs off with its charge row and its ring-gap fault, and the plate drivers (824 µm²) in signoff/platedrv.toml, whose bench drives the extracted pump and which signs off with its dead-time rows met (SIGNOFF PASS for both in their last runs on this tree). doc/pump.png and doc/platedrv.png show the cells, made by layout/render.py from the GDS.

## 3 Use

The rail is run at tt, printing its figures and the rows that they meet or miss, by

    make rail

Each row that the rail bench feeds is judged at its own loads and conditions (0, 10 and 20 µA, and −40 °C for ripple_cold), so the command makes four rail runs, and its exit status is non-zero while any of those rows is missed. Today it exits with status 2, because single_cycle_bursts at 20 µA is open (see signoff/pending). The load given by LOAD (`make rail LOAD=20e-6`) replaces the load of every row, and each row is then judged at that load.

The tests of the measurement scripts and of the layout's well areas, which CI runs, are run by

    make test

Both commands first create build/venv from requirements.txt when it is missing, and `make rail` builds the GDS of the drawn cells from their scripts, because the rail simulates them extracted.

Three more targets run outside CI. `make supply-split` runs the supply bench at every corner at 0 and 20 µA. `make model-sweeps` runs the model bench at the three corners and at 10 mismatch seeds and writes the model's sweeps of load, temperature and mismatch into build/model/sweeps.md. `make datasheet` draws the curves of doc/datasheet.md and writes its tables of characteristics and open rows, from the runs that the last `signoff run signoff/negrail.toml` left in build/signoff/negrail. It installs matplotlib from requirements-datasheet.txt, which nothing else needs.

The project needs these tools:
- `signoff`, the project's sign-off. It judges every row of signoff/negrail.toml at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.
- ngspice 45 and the SKY130 PDK under $PDK_ROOT.
- Magic, Netgen and KLayout, which `signoff` uses for extraction, DRC and LVS of the drawn cells.
- Python 3.11 with numpy, scipy, pytest and klayout (requirements.txt), for the measurements and the model in negrail/, the layout scripts in layout/ and their tests.
- Icarus Verilog (iverilog and vvp), for the clock gate's logic bench in rtl/.
- Yosys, OpenROAD and the stock OpenROAD flow scripts in $FLOW_HOME (/opt/orfs/flow when unset in CI), for the clock gate's run through the flow in flow/.

## 4 Continuous integration

.ci/run installs make, patch, git, python3-venv and iverilog from Debian's packages and the Python packages into build/venv, builds the GDS of the drawn cells from layout/, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/. CI must end within 12 minutes on 8 cores, and this tree misses that by far (ci-time in signoff/pending). The CI run that these figures come from, `.ci/run` on a clean clone of this design with an empty HOME on the 8 cores of the development machine, made before its figures were copied into the documents, took 2285 s and passed. It passed its 173 tests. `signoff run signoff/negrail.toml` took 1702 s for the 99 bench runs of its rows (91 deck runs, 6 runs of the model command, the logic bench and the stock flow) and 471 s for the three planted faults, of which the wells-to-VSS fault runs the startup bench at every corner (232 to 237 s a run). The longest run of a row was the powerup record of the 60 µs ramp at fast_hot, 563 s among eight runs at once; the three 60 µs records took 441 to 563 s, the clockloss records at most 384 s and each of the 16 reenable records at most 197 s. Its verdict was SIGNOFF OPEN, with every failed item on the open list, and the pump's and the plate drivers' configurations gave SIGNOFF PASS, their rows in 14 and 61 s. A second clean-clone run, of the commit that copied these figures into the documents, passed in 1905 s with the same values for every row. The cuts made and the ones left are given in CI run time of the rail, and the convergence check that set the 2 ns step limit in Time-step convergence of the rail.

## 5 Documents

doc/datasheet.md is the product datasheet. doc/design_review.rst holds the review tables with the run that covers each finding. doc/clock.md describes the clock path, doc/clock-loss.md the missing-clock detector, doc/model.md the loop model with its sweeps, and doc/logic.md the clock gate's RTL, its benches and its run through the stock flow, and doc/crossings.md gives the block figures at the crossings of the operating ranges (`make crossings`, outside CI). The doc/failure-*.md notes record each design failure met while building, with its cause and fix. doc/comparator-delay-attempts.md, doc/comparator-offset.md and doc/junction-attempts.md record the attempts on the comparator's delay and offset and on the junction row, and doc/ripple-cold.md the analysis of ripple against start-up with its attempts. doc/convergence.md gives the convergence check that set the step limits (`make convergence` and `make block-convergence`, outside CI), and doc/ci-time.md the run times of CI and the cuts made.
