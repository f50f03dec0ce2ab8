# Failure: comparator supply current in the loop

The comparator loop testbench drives MID through the divider's source impedance with the sawtooth that MID sees at 20 µA of load (11 mV up in 330 ns, then 11 mV down at once) and averages the supply current over 20 decisions. With attempt 3 of the comparator delay attempts it gave 13.62 µA at tt, 5.02 µA at slow_cold and 21.60 µA at fast_hot, against 2 µA. The comparator testbench had shown 1.26 µA at tt, because there the input sits still 3 mV outside the window.

The cause is the output buffer. At a few mV of overdrive node y slews for tens of ns, and the first inverter, whose gate is y, conducts through for all of that time. Its output then slews slowly too, so the second inverter conducts through as well. Peaks reach 145 to 205 µA.

The fix splits y into yh and yl one NMOS diode apart and drives the first inverter's PMOS from yh and its NMOS from yl, so that both conduct together only over a narrower window. That PMOS is current-limited from the bias, and two MIM snap capacitors kick the first inverter's output and yl onward once the following inverter switches (attempts 4 and 6). The current-limited output then slewed slowly through the second inverter's window, and that inverter drew 1.22 µA of the 3.88 µA at fast_hot. Attempt 8 splits that output into zh and zl one NMOS diode apart in the same way, makes the second inverter minimum width and halves the third. The results are given in the table below (comparator loop testbench, signoff).

| Corner | Attempt 3 (µA) | Attempt 6 (µA) | Attempt 8 (µA) | Attempt 10 (µA) |
|---|---|---|---|---|
| tt | 13.62 | 2.56 | 1.81 | 1.80 |
| slow_cold | 5.02 | 2.04 | 1.15 | 1.15 |
| fast_hot | 21.60 | 3.81 | 3.06 | 3.01 |

The row is met at tt and slow_cold and still missed at fast_hot. There the comparator's static current alone is 1.97 µA, because the peaking bias rises by half from tt, and the remaining dynamic share is about 0.5 µA in the second inverter and 0.25 µA in the third (scratch copy of the loop testbench with a source in series with each group's supply).

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
