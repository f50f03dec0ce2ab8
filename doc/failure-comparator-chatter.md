# Failure: comparator output chatter with the yl floor

With the floor on yl of attempt 6 (comparator delay attempts), some sizings made OUT rise and fall again within 5 ns at the rising trip point, up to 13 times on one slow ramp. This was found on a scratch copy of the comparator testbench (ramps of 2 mV/µs), at slow_cold with a follower of l = 1 and at fast_hot with a limiting PMOS of w = 4, l = 0.5. The window then reads negative.

The floor holds yl close to the first inverter's NMOS threshold. When OUT rises, the kick through the z2-to-yl capacitor drives yl below the floor, and the follower pulls it back fast enough to overshoot past the threshold while the limiting PMOS is still lifting z. With a stronger limiting PMOS the margin is smaller still.

The follower was lengthened to l = 4, which sets the floor lower and slows its pull-back, and the limiting PMOS was kept at w = 4, l = 1. The scratch copy then showed one transition for each crossing at every corner, but the comparator testbench at fast_hot still read a window of −0.02 mV (signoff). On its slow ramp OUT rose at 31.070 µs, fell 9 ns later and rose again 90 ns after that.

The follower is now l = 8 (attempt 7), which gives one transition for each crossing on the comparator testbench at every corner. With attempt 10 the window is 0.68 mV at tt, 0.95 mV at slow_cold, 0.62 mV at fast_hot and 0.68 mV at fast_hot with 3.0 V (signoff). The slower pull-back costs 8 to 11 ns on the falling edge.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
