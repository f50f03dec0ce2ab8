# Failure: pass-skip-pass bursts at 20 µA

The rail bench counts bursts longer than one pumped cycle after its settling time. The count is 0 at 0 and 10 µA at every corner, but 15 to 21 at 20 µA, where almost every burst is a pumped cycle, a skipped cycle and a second pumped cycle (`signoff run signoff/negrail.toml`, rail bench, pump and plate drivers extracted).

A record of the rail at fast_hot and 20 µA (plain ngspice on a copy of the rail deck with REQ and MID saved, 8 µs) shows the cause. MID rises at about 40 mV/µs between bursts. REQ rises about 135 ns after MID crosses the comparator's upper trip point, and the clock gate then waits up to one more clock period for the next CLK edge. By the time the plates move, MID is 8.4 mV above zero. One pumped cycle takes it down by about 8.8 mV, to −0.36 mV, so it sits just below the lower trip point and rises through it again within 20 ns. REQ never falls, and the clock gate passes the next allowed cycle two periods later.

In units of the load's droop per clock period, one pumped cycle is worth Q/(I·T) = 7 pC / (20 µA · 100 ns) = 3.5 periods. The next allowed cycle is sampled about two periods after a pumped cycle, so the burst stays single only while the rising delay plus the wait for CLK stays below about 1.5 periods. With a wait of up to one period, the comparator's rising delay in the loop must be below about 40 ns at 20 µA. At 10 µA a cycle is worth 7 periods and the condition holds with the present delay.

The falling delay, which the review of the first whole rail named as the cause, is 82 to 97 ns at the three corners and is not what extends the bursts here. The rising delay is the comparator_delay row, still 114 to 191 ns after the attempts recorded in the comparator delay attempts. The long bursts leave the rows that the specification binds met: ripple at 10 µA is 22.1 to 28.0 mV, and at 20 µA the mean output stays within −1.1977 to −1.1972 V.

Every figure in this note is from the runs that it names, with the comparator, clock gate and clock generator as schematics.
