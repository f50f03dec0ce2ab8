# P-well diode model pumps charge

The first rail run at tt showed VOUT falling from -1.2 V to -2.3 V in 18 us with GCLK never high and 10 uA pushed into the output. Runs with parts of the pump removed traced it to the p-well to deep n-well diodes in `pumpwell`. Without them the output rose at the expected 35 mV/us.

A probe deck then fed each kit diode from -1.3 V through 100 kOhm with its cathode on ground. The p-well node of `sky130_fd_pr__model__parasitic__diode_pw2dn` reached -10.7 V in the transient, and that of `sky130_fd_pr__diode_pw2nd_05v5` sat at -1.65 V even at the operating point, so both carry current from anode to cathode under reverse bias. The same probe gave the expected -1.3 V and +1.3 V for `sky130_fd_pr__model__parasitic__diode_ps2dn` in both directions, and its AC capacitance is positive. The same kind of failure was seen earlier on the divider bench, where a pw2dn diode on the discharge switch's well lifted VOUT above its forcing source.

Swapping in ps2dn only slowed the fall. A second probe fed each diode from -1.3 V through 1 MOhm and kicked it with a 10 MHz square wave through 100 fF. The node averaged -1.15 V with ps2dn and -10.2 V with pw2dn, against -1.30 V for a plain diode, so neither kit model conserves charge in the transient.

The fix writes the kit's own junction parameters and corner variables for pw2dn and ps2dn into two cards of the standard ngspice diode inside `pumpwell`. The probe holds -1.30 V with them, and the p-well junction reads 141 fF at 0 V. The breakdown current is given a small value, since the kit's 1.06 mA has no area scaling in the standard model. The cards stand in for the kit diodes until the kit models are mended, and the open list keeps that item.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
