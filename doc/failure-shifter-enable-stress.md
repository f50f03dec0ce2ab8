# Level shifter gate stress at an enable with VOUT below ground

The rail bench's gate stress now covers every gate of the pump, the disable level shifter included. Its start enables the rail with VOUT already at −1.2 V, as a short EN-low pulse would in use. As EN rises, the shifter node HIB is lifted above VDD by the rising HI and EN edges before the long pull-down XLSNB turns on, until the drain of XLSPA clamps it into its n-well at VDD + 0.68 V. The gate of XLSNA (HIB) then sits 5.46 V above its source (VOUT) for about 1 ns at fast_hot and 20 µA, and 5.51 V in the same run at −40 °C, against the 5.5 V that a 5 V device may see (`signoff sim signoff/negrail.toml rail --corner fast_hot --samples 0 --at iload=20e-6`, pump and plate drivers extracted).

The shifter is not changed by the pump's third n-well tie. The rail bench's earlier figure covered only the transfer switches and clamps, so it did not show this. The fix is not made yet. Candidates, not yet tried, are a capacitor from HIB to VSS and a clamp that holds HIB at VDD, each of which must leave the enable delay of DIS as it is.
