# Failure: comparator missing decisions with the split second inverter

While the first inverter's output was being split into zh and zl (attempt 8 of the comparator delay attempts), two variants made the comparator loop testbench miss decisions at slow_cold. Fewer than 20 rising edges of OUT came within the record, so the run gave no decision span and a loop supply that read low (1.05 to 1.14 µA). This was found on a copy of the loop testbench at slow_cold.

The first variant had the snap capacitor from OUT on zh. When OUT fell, its kick drove zh about 0.5 V below ground, where only the diode to zl and the limited PMOS act on it, so the next rise of zh started late. The second variant had two NMOS diodes between zh and zl, with the snap capacitor on zh or on zl. It gave fewer than 20 decisions, or 20 spread over 6.54 µs instead of 6.25 µs, so at least one period passed without a decision. The likely cause is that two diode drops, carrying the limited PMOS's current at 3.0 V and −40 °C, come close to VDD − |Vtp|, so XMI2P turns on late after zl has fallen.

The snap capacitor now goes to zl, which XMI1N holds, and zh and zl are one diode apart. With attempt 10 the loop testbench gives 20 decisions in 6.25 µs at slow_cold, 6.27 µs at tt and 6.28 µs at fast_hot (signoff).

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
