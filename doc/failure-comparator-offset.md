# Failure: comparator input offset under mismatch

The comparator testbench over 10 fixed seeds gives an offset sigma of 6.18 mV at tt and 6.42 mV at slow_cold, against 3 mV (signoff, attempt 10 of the comparator delay attempts). Attempt 6 gave 6.19 and 6.43 mV. A DC sweep of the comparator alone over 40 other seeds gives 8.42 mV at tt for attempt 6, so the testbench's 10 samples read low. At the setpoint the offset at MID appears doubled at VOUT, so the rail's mean output spreads by about 12 mV sigma. It is not fixed.

The kit's threshold mismatch is 8.2 mV·µm for the 5 V NMOS and 12 mV·µm for the PMOS. The NMOS loads of the first stage (1 µm² diodes and 0.6 µm² cross-coupled devices) run in weak inversion and are referred to the input at about 0.6 of their own mismatch, and the 8 µm² input pair adds 6 mV. Larger loads would slow the X nodes in proportion to their area.

A resistor-loaded preamplifier with a gain of about 6 ahead of the first stage cut the sigma from 7.80 to 3.28 mV on a scratch copy of the bench, but raised the delay to 153 ns at tt (attempt 5). Attempt 9 tried three further preamplifiers. Those that reach 2.5 to 2.8 mV (input pairs of 96 µm², loads of 2.6 to 3.0 MΩ) slow the falling edge to 197 to 272 ns at tt, and the fastest, at 113 ns, leaves 4.0 mV and draws 2.34 µA at fast_hot. The preamplifier's input pair needs about 100 µm² of gate for 1.7 mV, and its gate charge and the following pair's Miller load hold its output back for about 50 ns at 140 nA a side.

The offset row is left missed. Within the 2 µA supply limit and the 138 ns that the falling edge may take, a continuous-time comparator on these devices does not reach 3 mV. An offset trim, or a comparator that is auto-zeroed on the 10 MHz clock, would.

The offset was later broken down by device, each device's trip shift for a source in series with its gate times its σVth (comparator offset note). It gives 9.66 mV at tt: 39 % of the variance from the input pair, 58 % from the four first-stage loads, whose sensitivities are 0.33 to 0.46, and 3 % from the second stage. Three further attempts are recorded there. None is kept.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
