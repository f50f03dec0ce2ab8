# PB start delay outside its window at slow_cold

The clkgen bench gave a PB lead of 10.4 ns at fast_hot and 15.6 ns at slow_cold, against 10 to 15 ns. The delay was a weak PMOS charging a MIM capacitor up to the VDD/2 trip point of a balanced inverter. The corners move the MIM capacitance by about ±11 % and the PMOS current by about ±8 % in the same direction (slow with high C, fast with low C), so the spread was 1.5 to 1.

The fix raises the trip point with a strong PMOS (4/0.5 µm) over a long NMOS (0.42/2 µm) in the sensing inverter. That trip point sits near VDD − |Vtp|, so it falls when the PMOS is slow and rises when it is fast, which offsets part of the ramp's own spread. The spread fell to 1.23 to 1, and the lead now spans 11.5 to 14.0 ns. The precharge release delay uses the same sensing stage.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
