# Short clock pause restarts the pump without an enable

A clock pause a little longer than the detection time of the missing-clock detector but shorter than 2 µs gave an ENR-low pulse shorter than the disable hold of `clkgen` (0.9 to 1.4 µs). The divider's discharge switch and the pump's disable level shifter acted during the pulse, but `clkgen` neither disabled nor ran its enable sequence, so the n-well precharge (PREB) did not run. At the restart FB rose over an n-well that was still near ground.

On the clockloss bench at 20 µA with CLK stopped low for 1.2 µs (`signoff sim signoff/negrail.toml clockloss --at iload=20e-6 --at clkstop=0 --at pause=1.2e-6`, schematic with the pump and the plate drivers extracted), ENR stayed low for 0.905 µs at tt and junction_restart_v was 0.609 V (FB over NWB, 9.46 µs into the record). A 30 µs pause, which gives a full disable and enable, gives 0.34 V. At fast_hot the same cell, run in plain ngspice on a copy of the bench's run folder, gave 0.988 µs and 0.468 V.

The detector now has a minimum off time. The first loss edge empties a 50 fF hold node, which is then charged by a third output of the detector's bias mirror. Until it passes the trip point of its Schmitt trigger, the clock clears of both timers are disabled, so the timers stay tripped and ENR stays low for 2.5 to 6.2 µs from the loss. The restart then comes on a clock edge, as after a long loss, and a clock that returns later than that restarts the rail on its first edge with no added delay. EN low sets the hold node to VDD, so an enable with a running clock acts at once, and the node then draws no current. The design is given in the description of the missing-clock detector, section 1.1.

A first version held ENR low through a NAND of EN and the hold stage's output instead, with the off time counted from the return of the clock. At tt it gave enr_low_us = 4.707 and junction_restart_v = 0.337 V for the 1.2 µs pause. At fast_hot the rail then failed to restart on the clockloss bench for both the 1.2 µs pause and the default pause, with VOUT held at +0.55 V to the end of the record. In copies of the run folder, the divider's MID node ran away to about 2.4 kV through the voltage coefficient of the res_xhigh_po model at a 10 ns maximum step, and at a 5 ns maximum step the skip flag of the clock gate was set in the single 2 ns time step that took the asynchronous ENR rise, so the restart ran at one cycle in two and did not settle within the record. Neither was seen in the fast_hot runs with the restart on a clock edge, where the time steps are short, and the old cell gave no such fault on the same fast_hot decks.

The results of the same bench and pause after the fix are given in the table below.

| Figure | clkstop | Before, tt | After, tt | After, slow_cold | After, fast_hot |
|---|---|---|---|---|---|
| enr_low_us | 0 | 0.905 | 3.904 | 6.145 | 2.534 |
| | 1 | | 3.891 | | |
| junction_restart_v (V) | 0 | 0.609 | 0.337 | 0.228 | 0.419 |
| | 1 | | 0.334 | | |
| junction_loss_v (V) | 0 | 0.188 | 0.188 | 0.137 | 0.242 |
| | 1 | | 0.188 | | |
| detect_ns | 0 | 346 | 348 | 458 | 269 |
| | 1 | | 363 | | |
| restart_us | 0 | 5.76 | 8.81 | 12.96 | 6.36 |
| | 1 | | 8.76 | | |
