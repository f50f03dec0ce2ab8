# Enable hold slowed the enable edge

The first disable hold fed the slow node ENS into a low-trip inverter in place of EN. ENS is lifted by a PMOS gated by the inverted EN, and it had to charge the 0.25 pF hold capacitor before ENB fell. The clkgen bench gave pb_lead_ns of 14.22 ns at tt, 15.85 ns at slow_cold and 12.66 ns at fast_hot, 0.6 to 1.1 ns later than before, and outside the 10 to 15 ns window at slow_cold (`signoff sim signoff/negrail.toml clkgen`, clkgen schematic).

The fix makes the first gate a NOR of EN and ENS. EN pulls ENB low directly, so the enable edge has its former delay (pb_lead_ns 13.41, 14.82 and 12.00 ns), and ENS only decides when ENB rises after a disable.

A second fault came from the net names. The node between the discharge NMOS and the resistor was first called `ens`, and ngspice reads net names without regard to case, so the resistor sat directly on ENS and drew 0.89 µA from VDD whenever EN was high (operating point at tt). It showed as 0.09 to 0.11 pC more clkgen charge per cycle in the clockpump bench. The node is now `enr`, and the static current is 0.16 nA.
