# Skip flag flipped by a time step

The rail bench at fast_hot and 20 µA read a ripple of 49.05 mV at 20 µA, against 36.5 mV in the same deck at tighter settings, because the clock gate's skip flag ARM went low at 17.594 µs and the skip rule let two cycles pass in a row. The flag is cleared only by EN low, and no input of its latch moved. The run was the rail bench at its former 10 ns step limit (`signoff sim signoff/negrail.toml rail --corner fast_hot --samples 0 --at iload=20e-6`, pump and plate drivers extracted, the rest schematic).

A plain ngspice rerun of a copy of the run folder, with the clock gate's inner nodes saved, showed that the comparator's REQ rose in one 4.06 ns step, and that in the next step of 2.11 ns both nodes of the flag latch changed state together while ENI and SETB stayed at their levels. At 28 other REQ edges of the same record the latch moved by at most 23 mV. The cause is the solver and not the circuit, so clkgate is unchanged.

The running-rail benches now limit the step to 2 ns, where the flip is gone and the figures agree with runs at reltol = 1e-4. The check, the trace and the choice are given in Time-step convergence of the rail.
