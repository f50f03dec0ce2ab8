# Runt GCLK pulse passed the filter at fast_hot

With 10 fF on each node of the runt filter delay, the clkgen bench at fast_hot passed the 3 ns GCLK runt to the plates. The plates then switched on a pulse only a little longer than their own edges, and the fall-edge dead time of that pulse was 0.07 to 0.23 ns above that of every other edge, which reached 0.51 ns in one sizing, outside the 0 to 0.3 ns window. The filter passes any pulse longer than its delay at full width, so the delay sets the shortest plate pulse.

The fix doubles the filter capacitors to 20 fF each. The 3 ns runt is now removed at every corner, the 12 ns pulse passes at every corner, and its edges stay within the window. The extra delay is paid once in the GCLK to plate latency.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
