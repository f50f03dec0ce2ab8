# Plate dead time set by the output stage ratio

The clkgen bench at tt first gave a dead time of 0.41 ns on every edge, against a window of 0 to 0.3 ns. The output inverters (6 µm PMOS, 3 µm NMOS) rose in 2.0 ns and fell in 1.6 ns, so the rising plate reached its 50 % point late. A stronger pull-up (7.5/2.6 µm) brought tt to 0.10 ns, but the same sizes gave 0.02 ns at fast_hot and 0.18 ns at slow_cold, because the PMOS gains on the NMOS when hot and fast.

A weaker PMOS in the predriver, tried next, moved the whole window below zero (−0.03 to −0.15 ns). The fix is a split predriver for each output device. The pull-up gate is pulled down by a long NMOS (0.42/1 µm) and the pull-down gate is pulled up by a long PMOS (0.42/1 µm), so each rising plate is paced by an NMOS and each falling plate by a PMOS. The dead time then spans 0.08 to 0.19 ns over the three corners, and the output stage can no longer conduct through.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
