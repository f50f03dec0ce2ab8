# Failure: comparator first inverter drawing crowbar current

With l = 0.5 on the NMOS loads and second-stage mirrors, the comparator bench at tt gave 93 ns of delay but 3.0 µA of supply current with the input 3 mV outside the window. The output impedance at node y was too low for y to reach a rail at that overdrive. It rested near 2.6 V, where the first inverter conducts.

The loads and mirrors were lengthened to l = 1. Node y now reaches a rail, and the current 3 mV outside the window is 1.39 µA at tt and 1.94 µA at fast_hot. The delay rose to 180 ns at tt (see the delay note).

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
