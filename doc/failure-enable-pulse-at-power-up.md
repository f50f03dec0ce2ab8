# Pulse of the rail enable while the supply rises

The powerup bench ramps the supply from 0 V in 0.1 µs with EN tied to the supply, then takes it down to 0 V over 1 µs, holds it off for 2 µs and brings it back over 1 µs. Before this fix it gave 0.443, 0.381 and 0.439 V of forward bias on PWB over FB at tt, slow_cold and fast_hot, against the 0.3 V of the junction row, and the rail settled 10.57 µs after the supply's arrival at slow_cold, against the 10 µs of the start-up row (`signoff sim signoff/negrail.toml powerup --corner tt,slow_cold,fast_hot --samples 0 --at iload=10e-6`, pump and plate drivers extracted, the other blocks from their schematics).

## 1 Cause

In every run the rail enable ENR was high for 22 to 26 ns during the first ramp, from 42 ns at fast_hot and 68 ns at slow_cold. clkgen took the pulse as an enable, raised PB and, once ENR fell, held it for the disable hold and let it fall alone while VOUT was still at ground, so PWB, resting above VOUT, was forward-biased over FB as PB fell (0.91, 1.26 and 0.67 µs into the record). The missing-clock detector then held ENR low for its off time, until 2.40, 4.20 and 1.50 µs at tt, slow_cold and fast_hot, which delayed the start.

The pulse came from the clock gate's missing-clock detector, read on the clock gate alone (plain ngspice on a deck that drives `clkgate` from the powerup bench's sources through the first ramp, with the kit's corner files as a signoff run includes them). The mirror that charges the two timers takes its gate voltage PB from three diode-connected PMOS and a 37 MΩ res_xhigh_po string to VSS. That string's capacitance held PB low while the supply rose (PB 0.57 V with VDD at 1.32 V at tt), so the mirror outputs passed microamps instead of 21 nA and both timers passed 1 V within the ramp. The hold node H starts at ground, which holds OKR low, so no clock level could clear a timer. EN, OKH and OKL were high for a moment, so ENR rose; the timers then tripped OKH and OKL, ENR fell, and LOST started the off time.

## 2 Fix

Two capacitors in the clock gate changed or were added, and no device.

| Device | Before | Now | Reason |
|---|---|---|---|
| XCH, the off-time capacitor on H | 50 fF from H to VSS | 50 fF from H to VDD | H powers up full, as after EN low, so HELD is low and OKR high from the start, and a running clock clears the timers. The off time is unchanged while the supply is steady. |
| XCPB, on the mirror's gate PB | none | 200 fF from VDD to PB | PB follows the supply while it rises, so the mirror outputs stay off through the ramp, and after it the string pulls PB down to its working level from above. |

The steps are listed in the table below. Each is the clock gate alone on the bench's first ramp and its power-down and return, with 80 fF on ENR, and each figure is the highest timer voltage after the ramp, against a Schmitt trigger near 1 V.

| Step | ENR | Timers after the first ramp, slow_cold, tt, fast_hot | After the return |
|---|---|---|---|
| as before | pulses at the first ramp, and again at the return at tt and fast_hot | trip | 0.34 V at slow_cold; trip at tt and fast_hot |
| XCH to VDD | pulses at the first ramp | trip | 0.34, 0.47, 0.53 V |
| XCH to VDD, 50 fF on PB | rises once with the supply | 0.27, 0.56, 0.86 V | 0.27, 0.48, 0.64 V |
| XCH to VDD, 100 fF on PB | rises once with the supply | 0.12, 0.30, 0.53 V | 0.17, 0.36, 0.60 V |
| XCH to VDD, 200 fF on PB, kept | rises once with the supply | 0.03, 0.13, 0.28 V | 0.09, 0.24, 0.42 V |

With 50 fF PB fell below its working level after the ramp and the timers rose towards the trigger at fast_hot; 200 fF keeps them below the 0.35 V that they reach in a running clock after the first ramp.

## 3 Cost

PB reaches its working level only some time after the supply: within 20 mV after 0.75 µs at fast_hot, 1.56 µs at tt and 3.38 µs at slow_cold after a 0.1 µs ramp. Until then the mirror passes less than 21 nA, so the detector and its off time run slow. A clock stopped 1.9 µs after the supply's arrival is seen after 291, 386 and 1462 ns at fast_hot, tt and slow_cold, against 269 to 464 ns on the clockloss bench. With 20 µA of load on the 300 pF tank VOUT rises by about 0.07 V in that extra microsecond, so no junction is at risk. No row reads a clock loss in the first microseconds after power-up. These figures are from the clock gate alone, as in section 1.

## 4 Result

The rail with the mend gives the figures below, with the pump and the plate drivers extracted (`signoff sim signoff/negrail.toml BENCH --samples 0`).

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| powerup, 10 µA: junction | 0.186 V | 0.217 V | 0.245 V |
| powerup, 10 µA: start-up from the first arrival | 5.06 µs | 6.46 µs | 4.26 µs |
| startup, 10 µA: junction and start-up from EN | 0.232 V, 5.06 µs | 0.208 V, 6.52 µs | 0.247 V, 4.21 µs |
| clockloss, 20 µA: detection, shortest off time, junction while lost | 345 to 358 ns, 3.90 µs, 0.231 V | 456 to 467 ns, 6.19 µs, 0.207 V | 268 to 277 ns, 2.54 µs, 0.249 V |
| clkgate: runts, pattern errors, supply current | 0, 0, 1.097 µA | 0, 0, 0.915 µA | 0, 0, 1.320 µA |

ENR now rises once with the supply, at 53, 65 and 43 ns, and stays high until the power-down. VOUT stays within 5 % of the setpoint through the 2 µs with the supply off, so the second arrival needs no start-up. The clock gate's own figures are unchanged by the mend.

## 5 Later change

The 200 fF on PB is no longer in the clock gate. A 60 µs ramp showed the rail enabled long before the supply could run it, and a supply detector in the clock gate now holds the EN-low state, with the timers clear, until the supply can run the loop and PB has settled; the capacitor would have lifted the detector's tap during a ramp. H's capacitor stays on VDD. The note on the rail enabled before the supply can run it gives the change and its figures.
