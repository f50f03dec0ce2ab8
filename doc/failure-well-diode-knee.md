# Time step lost at a forward-biased clamp n-well

At fast_hot the pump bench stopped with "timestep too small" at a clamp n-well, at 1.0 µs in the first rail and later at 32.6 ns, 1.05 µs or 2.70 µs as the netlist changed. Gear integration, gmin, rshunt, reltol and chgtol moved the failure without removing it.

Two causes were found by removing elements one at a time from a copy of the deck. The diode-connected NMOS of the disable level shifter stalled the run at l = 0.5 µm and any width, and runs at l = 1 µm. The n-well to substrate card stalled it wherever a clamp n-well dipped about 0.2 V below ground on a falling edge. Without its sidewall capacitance the run went through. The sidewall term changes from the depletion formula to its linear extension at fcs × vjsw, which is 0.27 V at the default fcs of 0.5. With fcs = 0.9 on both well cards every corner runs to the end, and the junction figures are unchanged to 1 mV. The pump bench also keeps Gear integration.

Figures are from the pump bench on the schematic at fast_hot, run with ngspice on copies of the deck.
