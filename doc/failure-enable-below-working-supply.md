# Rail enabled before the supply can run it

The powerup bench with a 60 µs supply ramp from 0 V, EN tied to the supply and 10 µA of load (rows powerup_slow_junction and powerup_slow_startup) gave 0.389 V of forward bias on PWB over its deep n-well at slow_cold, against the 0.3 V of the junction row (`signoff sim signoff/negrail.toml powerup --corner slow_cold --samples 0 --at iload=10e-6 --at tramp=60e-6 --at again=0`, pump and plate drivers extracted, the other blocks from their schematics). The rail settled before the supply arrived, so the start-up row held. tt and fast_hot were not run on the rail as it was.

## 1 Cause

The rail enable ENR rose at 25.4 µs, with the supply at 1.27 V, as soon as the clock gate's logic switched: the hold node H powers up full, so OKR is high from the start and nothing else held ENR low. ENR opened the divider's discharge switch, but the comparator and pump could not act yet, and the first plate edge came at 36.4 µs, with the supply at 1.82 V. For those 11 µs nothing held VOUT, the load lifted it to +0.327 V, and PWB, which rests at the more negative of FB and VOUT, went with it over its deep n-well at VSS.

The fast ramp of the powerup rows passes through the same supply levels in tens of nanoseconds, and the startup bench ramps the supply with EN low, so no bench had shown it.

## 2 Fix

The clock gate now holds the EN-low state until the supply can run the loop. A supply detector gives SG, and ENB = not (EN and SG and OKH and OKL), ENX = not (EN and SG), and H is filled while SG is low as while EN is low. The rest of the rail sees a supply that is too low exactly as it sees EN low: divider discharge on, plates low, timers clear.

The detector reads the missing-clock detector's own bias string. Its PB node sits one PMOS threshold below the supply, and a tap at seven tenths of the string (rb3) drives a long NMOS (0.42 × 4 µm) against one more 21 nA mirror output, US, which a Schmitt trigger turns into SG. SG rises at about |Vtp| + Vtn/0.7 of supply, so its threshold follows the devices that the loop needs. An 8 fF capacitor from VDD holds US high while the supply rises and the mirror is still off. Through a fast ramp the tap lags and the mirror output is strong while PB is still low, so SG rises only once PB is within 23 to 77 mV of its working value (detector alone, 0.1 µs ramp).

The 200 fF from VDD to PB that mended the enable pulse at power-up (note on the pulse of the rail enable while the supply rises) is removed. Through ramps of a few microseconds it lifted PB, and with it the tap, to near the supply, which would release the rail early. The timers it protected are now held clear by SG through any ramp, and with PB settling from below again the missing-clock detector is no longer slow after power-up: a clock stopped 1.9 µs after the start of a 0.1 µs ramp is seen after 347, 414 and 285 ns at tt, slow_cold and fast_hot (clock gate alone, schematic), where the 200 fF had made it 1462 ns at slow_cold.

The tap was chosen on the detector alone (plain ngspice with the kit's corner files, a 0 to 3.6 to 0 V triangle of 200 µs):

| Tap | SG rises at, slow_cold, tt, fast_hot | SG falls at | slow_hot, fast_cold rise |
|---|---|---|---|
| rb1, nine tenths | 2.18, 1.84, 1.54 V | 1.92, 1.60, 1.33 V | 1.71, 2.00 V |
| rb2, eight tenths | 2.33, 1.97, 1.65 V | 2.06, 1.72, 1.43 V | 1.84, 2.14 V |
| rb3, seven tenths, kept | 2.51, 2.14, 1.80 V | 2.23, 1.88, 1.56 V | 2.00, 2.31 V |

rb3 keeps 0.7 V above the 1.82 V at which the first cycle came at slow_cold, and still rises 0.46 V below that corner's 2.97 V arrival. In the rail on the 60 µs ramp ENR rises at 2.17, 2.54 and 1.84 V at tt, slow_cold and fast_hot.

## 3 Result

Rail with the pump and plate drivers extracted, 10 µA (`signoff sim signoff/negrail.toml powerup --corner tt,slow_cold,fast_hot --samples 0 --at iload=10e-6 --at tramp=T --at again=A`):

| Ramp | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.1 µs, power-down and back (rows powerup_junction, powerup_startup) | 0.249 V, 5.51 µs | 0.258 V, 7.77 µs | 0.255 V, 4.46 µs |
| 1 µs | 0.186 V, 5.32 µs | 0.175 V, 7.48 µs | 0.247 V, 4.17 µs |
| 3 µs | 0.184 V, 4.84 µs | 0.175 V, 7.10 µs | 0.245 V, 3.54 µs |
| 10 µs | 0.185 V, 3.06 µs | 0.178 V, 6.96 µs | 0.213 V, 1.31 µs |
| 30 µs | 0.185 V, 0 µs | 0.179 V, 4.61 µs | 0.198 V, 0 µs |
| 60 µs (rows powerup_slow_junction, powerup_slow_startup) | 0.190 V, 0 µs | 0.177 V, 0 µs | 0.210 V, 0 µs |

Each entry is the largest forward bias and the start-up from the supply's last arrival (0 where the rail has settled before the supply arrives). Before the rail is released, the load lifts VOUT to +0.082, +0.095 and +0.067 V on the 60 µs ramp, peaking at supplies of 0.83, 0.98 and 0.70 V, after which VOUT falls back towards ground with the rail still in its EN-low state. At fast_hot the 60 µs ramp at a 1 ns step limit reads 0.2099 V against 0.2101 V at the bench's 2 ns (a copy of the deck with its step limit changed), so that figure is converged. The 0.1 µs ramp at slow_cold does move with the time step. Copies of the deck with only the step limit or the tolerance changed read 0.258 V at the bench's 2 ns, 0.268 V at 1 ns, 0.261 V at 0.5 ns and 0.266 V with reltol 1e-4, each the substrate over NWA while the supply falls with the pump still running; the start-up from the first arrival reads 7.77, 7.81, 8.60 and 7.77 µs. At 0.5 ns one more pumped cycle passes at the end of the start-up burst and VOUT overshoots the band to −1.262 V: the comparator's REQ falls at 8542.5 ns at 2 ns and at 8553.1 ns at 0.5 ns, against the CLK rise at 8550.7 ns that closes the request latch, so the decision is both marginal (REQ falls within 10 ns of the latch edge) and not converged (REQ's fall moves by 10.6 ns with the step). It is the slow comparator of the open comparator_delay row. At fast_hot the same copies read 0.255 V at 2 ns, 0.255 V at 1 ns and 0.254 V with reltol 1e-4, and 4.46 µs at each. Every reading meets its row; the spread stands in signoff/pending (powerup-step).

The startup bench at slow_cold reads 0.206 V and 6.52 µs, as before.

## 4 Cost

- Start-up after a fast ramp waits for the string: SG rises 0.35, 0.62 and 1.37 µs after the start of a 0.1 µs ramp at fast_hot, tt and slow_cold (clock gate alone), and start-up from the arrival grows from 6.46 to 7.77 µs at slow_cold.
- A fast power-down leaves the string charged, so SG stays high while the supply falls in 1 µs, as EN does; on the return SG is low from about 1.3 V of supply until the string has settled (clock gate alone), so the discharge switch lifts VOUT to ground and the rail starts again from zero: 5.07, 7.17 and 3.77 µs after the second arrival, where before VOUT held its level through the 2 µs off. The largest forward bias of that record, 0.249 to 0.258 V, falls in the power-down and the return (the substrate over NWA).
- The sense stage's 21 nA flows whenever the supply is up: the clock gate draws 1.119, 0.931 and 1.352 µA at tt, slow_cold and fast_hot, from 1.096, 0.915 and 1.320 µA (clkgate bench).
- Thirteen transistors and an 8 fF capacitor in the clock gate; the 200 fF capacitor is gone.
