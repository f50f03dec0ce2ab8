# Failure: comparator wake-up at slow_cold

With the current-limited first inverter of attempt 4 (comparator delay attempts), OUT rose 1.27 µs after EN with MID held at 0.6 V as at start-up, against 165 ns before. This was found on a copy of the comparator loop testbench at slow_cold.

The limiting PMOS (w = 16, l = 2) added about 80 fF of gate to pbias. The kick capacitor that pulls pbias down when EN rises moves a fixed charge, so pbias settled about 80 mV high and the tail and mirror currents came up slowly. The X and y nodes then took about a microsecond to leave their disabled levels.

The limiting PMOS was cut to w = 4, l = 1 and the kick capacitor grown from 8.5 to 9.5 µm a side. With attempt 10 the comparator loop testbench gives 30 ns from EN to OUT at slow_cold, 6.4 ns at tt and 4.1 ns at fast_hot (signoff).

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
