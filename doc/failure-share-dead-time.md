# Complete charge sharing against the plate dead time

A complete share between the plates was meant to lift transfer_pct above 90 %. The plates do not meet at VDD/2, however. The clamp of the rising flying node lags, so that node overshoots ground by about 0.17 V, and the plates settle near 1.71 V at tt, 60 mV above VDD/2. A share that runs to completion therefore leaves both plates above 50 % for most of its length, which the platedrv bench counts as a negative dead time. A share that stops in time leaves the rising plate 0.1 to 0.2 V short of the midpoint, and that charge is drawn from VDD again.

The attempts are listed in the table below. Figures marked extracted are from `signoff sim signoff/negrail.toml clockpump` and `signoff sim signoff/negrail.toml platedrv` at tt with platedrv extracted. Figures marked copy are from plain ngspice on copies of the same two decks with the extracted platedrv and a changed clkgen.

| Attempt | Change | transfer_pct at tt | dead time at tt (ns) | Cause of the miss |
|---|---|---|---|---|
| 1 | 8 µm share switch, stronger SH pull-up, share time 3 to 3.7 ns | 88.6 (extracted) | −1.97 to −1.80 | both plates above 50 % during the share |
| 2 | as 1, with a faster SH turn-off so that no output conducts into a closed share | 87.6 (extracted) | −1.60 to −1.49 | as 1 |
| 3 | share time 1.3 ns, then 1.0 ns, 8 µm and 4 µm switch | 84.2, 82.0, 83.0 (copy) | −0.46 to −0.24 | the rising plate's pull-up came ahead of the falling plate's pull-down |

The kept design ends the share after about 1.2 ns with the rising plate still below 50 %, turns the pull-down of the falling plate on first (0.84 µm series PMOS in its predriver) and the pull-up after it (0.42/0.6 µm series NMOS). It meets the dead time at every corner, and transfer_pct stays at 82 to 85 %. The slow_cold figure sits at the 0.3 ns limit on the PB-rising edge, and that edge is fragile: a share-delay PMOS of 0.6 µm in place of 0.7 µm turned it into −0.28 ns of both-high time.

Before the share was changed, the drawn wiring was found to cost about 10 points of transfer_pct by itself (the old cell gave 90.6 % as a schematic without wire loads and 80.1 % extracted, both at tt). layout/platedrv.py now joins the two tracks of each net by a met1 link in a free column between the devices, which shortened the tracks, cut the cell from 1110 to 824 µm² and the inner nets from 8 to 13 fF to 6 to 11 fF.
