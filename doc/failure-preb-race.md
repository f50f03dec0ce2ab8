# Precharge pulse at the end of the disable hold

With the clock stopped low and 20 µA of load, the clockloss bench at tt gave 0.282 V of forward bias on PWA over VSS, against 0.19 V with the clock stopped high. The bias came 1.17 µs after ENR fell, at the end of the disable hold of `clkgen`.

The cause was a race in `clkgen`. ENS falls slowly at the end of the hold, so ENI fell over about 20 ns. The clear of SEENB switched while ENI was still near 2 V, RUNB rose, and the PREB stack, gated by ENI and RUNB, pulled PREB to 0.08 V for about 3 ns. The n-well precharge switches then lifted FA to +0.38 V. An EN-low disable with the clock running dipped PREB only to 2.08 V, so the race was present but marginal in every disable (plain ngspice on copies of the tt run folder, with PREB, ENI, RUNB and SEENB saved, schematic with the pump and the plate drivers extracted).

The PREB stack is now gated by EN itself instead of ENI. PREB rises as soon as EN falls, and the late rise of RUNB no longer reaches it. On the clockloss bench at tt and 20 µA (`signoff sim signoff/negrail.toml clockloss`) the clock stopped low now gives 0.188 V and the clock stopped high 0.188 V. With the 2 ns step limit that the bench has since taken, the sign-off run gives 0.234 and 0.240 V. On the clkgen_off bench at tt, PREB stays at or above 3.29 V after EN falls and the hold is unchanged at 1160 ns.
