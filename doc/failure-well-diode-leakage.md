# Failure: isolated-well diode leaking in the divider

The divider bench at slow_cold showed VOUT 2.9 mV above its forcing source, with 29 µA flowing through the 100 Ω force path, and 11 µA at tt. The divider itself carries 0.87 µA.

The current flowed in the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn`, instanced for the isolated p-well to deep n-well junction (area=192, about a 12 x 16 µm well) under 1.2 V of reverse bias. The area that gives the right capacitance (about 75 fF) also gives this reverse current, which grows towards the cold corner and so is not junction leakage. The model's breakdown terms, which scale with the area, are the likely cause. This was not isolated further.

The diode was removed from the divider. Its 75 fF on VOUT is negligible beside the 300 pF tank, and the junction figure is taken from node voltages. The pump's well diodes use the same model and should be checked for the same current.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
