# orrnegrail

orrnegrail is the regulated −1.20 V rail for the transfer-gate low level of a CMOS image sensor's row drivers. It runs from one 3.0 to 3.6 V supply over −40 to 85 °C on SKY130 5 V devices (g5v0d10v5), kit MIM capacitors and res_xhigh_po resistors. A cross-coupled negative charge pump, with its transfer switches in isolated p-wells over deep n-well and each well tied to whichever of its terminals is more negative, charges a 300 pF MIM tank. The loop regulates by pulse skipping: a divider between the output and the 1.2 V reference puts its midpoint at 0 V at the setpoint, a comparator with hysteresis senses it, and a clock gate passes whole clock cycles to the pump only while the output sits above the setpoint.

## 1 Block diagram

```
 CLK ──► clkgate ──GCLK──► clkgen ──PA,PB,PREB──► pump ──VOUT──┬──► tank
 EN  ──►   ▲                 ▲ EN                  │ wells      ├──► divider ◄── VREF, EN
           │                                    pumpwell        │      │ MID
           └───────────────REQ──────────── comparator ◄─────────┘──────┘
```

The top level `negrail` (CLK EN VREF VOUT VDD VSS) is in circuits/negrail.spice and is included by the benches. The leaf cells are listed below.

| Cell | Ports | Content |
|---|---|---|
| `clkgate` | CLK EN REQ GCLK VDD VSS | request latch open while CLK is low, AND with CLK; after the first fall of REQ, at most every second cycle passes |
| `clkgen` | GCLK EN PA PB PREB VDD VSS | runt filter, non-overlap pair and tapered plate drivers; enable sequence with the n-well precharge pulse PREB |
| `pump` | PA PB PREB VOUT FA FB PWA PWB NWA NWB VDD VSS | two 1.8 pF flying capacitors, PMOS clamps and NMOS transfer switches in isolated wells, well ties, n-well precharge |
| `pumpwell` | PWA PWB NWA NWB VSS | well junction diodes that layout extraction does not give |
| `tank` | VOUT VSS | 300 pF, m3 and m4 MIM in parallel |
| `divider` | VOUT VREF EN MID VDD VSS | two legs of eight res_xhigh_po units, speed-up capacitors, reference end to VSS and VOUT to VSS while disabled |
| `comparator` | INP INN EN OUT VDD VSS | PMOS-input two-stage comparator with hysteresis, peaking current bias from res_xhigh_po |

## 2 Results

The table below gives the typical-corner figure of every binding row and project row. Every figure comes from the schematic with estimated wire loads (no layout is drawn yet), from `signoff run signoff/negrail.toml` with the bench and load named. Figures at the other corners are in build/signoff/negrail/spec/table.md after a run. Rows marked open are in signoff/pending with their worst figure.

| Row | Limit | tt | Bench and load | Status |
|---|---|---|---|---|
| Mean output | −1.24 to −1.16 V | −1.2066 / −1.1994 / −1.1975 V | rail, 0 / 10 / 20 µA | met at every corner |
| Mean output under mismatch | −1.24 to −1.16 V | −1.2412 to −1.1716 V | rail, 10 µA, 10 seeds | open |
| Ripple | ≤ 50 mV | 38.8 mV | rail, 10 µA | met at every corner |
| Start-up | ≤ 10 µs | 5.21 µs | startup, 10 µA | met at every corner |
| Step excursion | ≤ 150 mV | 37.1 / 35.1 mV | step, 0 / 20 µA | open at slow_cold and 20 µA |
| Step recovery | ≤ 2 µs | 0 / 0.54 µs | step, 0 / 20 µA | open at slow_cold and 20 µA |
| Junction forward bias | ≤ 0.3 V | 0.357 V | startup, 10 µA | open |
| Current efficiency | ≥ 60 % | 51.7 % | rail, 20 µA | open |
| Idle supply current | ≤ 12 µA | 7.07 µA | rail, 0 µA | met |
| Gate stress | ≤ 5.5 V | 2.06 V | rail, 10 µA | met at every corner |
| Plate dead time | 0 to 0.3 ns | 0.134 to 0.136 ns | clkgen | met at every corner |
| Comparator delay, 3 mV overdrive | ≤ 65 ns | 121 ns | comparator | open |
| Comparator hysteresis | ≤ 1.5 mV | 0.74 mV | comparator | met at every corner |
| Pump charge per cycle at −1.2 V | ≥ 4.3 pC | 6.82 pC | pump | open at fast_hot |
| Pump well bias through enable and disable | ≤ 0.3 V | 0.50 V | pump | open |
| Clock gate runts and pattern errors | 0 | 0 and 0 | clkgate | met at every corner |
| Output with EN low and 20 µA in | ≤ 50 mV | 10.7 mV | divider | met at every corner |

The stretch rows are printed and gate nothing. Ripple at −40 °C (at most 20 mV) is 36.7 mV on the rail bench at 10 µA and tt process, and the mean output under mismatch within 20 mV spans −1.2412 to −1.1716 V over the 10 seeds. Both are missed on the schematic.

## 3 Use

The rail is run at tt with 10 µA of load, printing its figures and the rows that they meet or miss, by

    make rail

Its exit status is non-zero while any of those rows is missed at that load. The efficiency row, which the specification binds at 20 µA, is one of them (`make rail LOAD=20e-6` runs the other load).

The tests of the measurement scripts, which CI runs, are run by

    make test

The project needs these tools:
- `signoff`, the project's sign-off. It judges every row of signoff/negrail.toml at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.
- ngspice 45 and the SKY130 PDK under $PDK_ROOT.
- Python 3.11 with numpy, scipy and pytest (requirements.txt), for the measurements in negrail/ and their tests.

## 4 Continuous integration

.ci/run installs make, patch and git from Debian's packages and the Python packages into build/venv, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/. The last CI run from a clean clone took 339 s on 8 cores, of which `signoff run` took 274 s for the rows and 48 s for the planted fault. The longest bench run is the start-up bench at fast_hot, 79 to 87 s on one thread over the last three runs. The figures in section 2 are from these runs, which gave the same figures.

## 5 Documents

doc/design_review.rst holds the review table with the run that covers each finding. doc/clock.md describes the clock path. The doc/failure-*.md notes record each design failure met while building, with its cause and fix, and doc/comparator-delay-attempts.md the attempts on the comparator delay.
