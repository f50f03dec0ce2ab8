# Long PMOS stack as the detector's current source

The first missing-clock detector fed its two timing nodes from one stack of 40 PMOS of 0.42/20 µm with their gates at VSS, about 40 nA in saturation, steered by PMOS switches into TIMEH while CLK was high and into TIMEL while it was low. With a running 10 MHz clock the node being charged reached 1.7 to 3.0 V within 20 to 40 ns of each clock edge, instead of about 0.3 V, so the detector reported a lost clock while the clock ran, and the Schmitt triggers drew about 19 µA at tt. Steering through NMOS switches, which hold the stack's output near ground, still let a node reach 1.1 to 1.5 V within 40 ns. Both figures are from ngspice on a detector test deck at tt, schematic.

The stack has about 1 pF of gate. With its gate at VSS its overdrive is about 2.3 V, so it leaves saturation as soon as its output rises above about 1 V, and its channel charge then follows the output. Each switch-over joins the charged output to a node that has just been cleared and passes that charge into it. The charge left from the operating point, where the output sat at VDD, drains only with the stack's own time constant of tens of microseconds.

The fix takes the timing current from a mirror. A 37 MΩ res_xhigh_po resistor sets about 62 nA in three diode-connected PMOS of 0.42/4 µm, and one such PMOS on each timing node gives about 21 nA, with a drain that moves only by the timing node's own swing. The bias node PB does not move with the clock, so the resistor's distributed capacitance of about 0.15 pF does not enter the timing. On the same test deck the detection time is then 341 ns at tt, 452 ns at slow_cold and 267 ns at fast_hot.
