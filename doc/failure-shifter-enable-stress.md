# Level shifter gate stress at an enable with VOUT below ground

The rail bench's gate stress covers every gate of the pump, the disable level shifter included. Its start enables the rail with VOUT already at −1.2 V, as a short EN-low pulse would in use. As EN rises, the shifter node HIB is lifted above VDD by the rising HI and EN edges before the long pull-down XLSNB turns on. HI couples in through the channel of XLSNA, which is on while HIB is high, and EN through the overlap of XLSPA. Without a fix HIB rose until the drain of XLSPA clamped it into its n-well at VDD + 0.68 V, and the gate of XLSNA (HIB) sat 5.46 V above its source (VOUT) for about 1 ns at fast_hot and 20 µA, and 5.51 V in the same run at −40 °C, against the 5.5 V that a 5 V device may see.

## 1 Fix

HIB carries a gate capacitor to VOUT, XHOLD (NMOS, W = 4 µm, L = 4 µm), in the shifter's p-well at VOUT. It is in inversion while HIB is high, so it adds most of its gate capacitance exactly when the edges arrive, and it holds HIB about 0.35 V above VDD, below the knee of the drain junction. Its own gate sees the same HIB to VOUT voltage as XLSNA, which the gate stress already covers. The shifter's p-well grew to 135.07 µm² (perimeter 59.44 µm) and pumpwell carries the new figures.

A capacitor to VOUT was preferred to one to VSS because it holds the very voltage that is limited, and a MOS gate fits in the shifter's own row. A clamp to VDD needs a device that conducts at less than a junction's drop above VDD, which neither a diode-connected NMOS nor a PMOS with its gate at VDD does.

## 2 Results

The stress with and without XHOLD is given in the table below. Both runs are `signoff sim signoff/negrail.toml rail --corner fast_hot --samples 0 --at iload=20e-6`, whose fast_hot row also runs at −40 °C, with the pump and plate drivers extracted. The run with XHOLD also holds the 12 µm p-well ties to VOUT of attempt 7 in the junction attempts, which were not kept. Those ties load only the flying nodes and the p-wells, not the shifter. The pump as now drawn, with XHOLD and 4 µm ties, was run on the rail bench at tt (`signoff sim signoff/negrail.toml rail --corner tt --samples 0 --at iload=20e-6 --out build/rail_tt20`), which gave a gate_stress of 4.800 V, and 4.789 V at −40 °C.

| Figure | Without XHOLD | With XHOLD |
|---|---|---|
| gate_stress, fast_hot, 85 °C | 5.459 V | 5.132 V |
| gate_stress, fast_hot, −40 °C | 5.514 V | 5.113 V |
| HIB over VDD at its peak, fast_hot, 85 °C | 0.676 V | 0.351 V |
| EN at VDD/2 to DIS within 0.3 V of VOUT, fast_hot, 85 °C | 1.01 ns | 1.04 ns |
| efficiency_pct, fast_hot, 85 °C | 68.6 % | 68.2 % |

The largest stress is still HIB against VOUT in both runs, and the next is ENB against HI at 4.82 V. The HIB peak and the DIS delay were read from each run's rail.raw.

The startup bench enables twice, each time with VOUT near ground, so HIB reaches only 3.91 V over VOUT there, 0.32 V above VDD (`signoff sim signoff/negrail.toml startup --corner fast_hot --samples 0`, repeated with plain ngspice on a copy of its deck that also saves the shifter's nodes, pump and plate drivers extracted, with XHOLD). Its worst junction and settling time are given in the note on the junction attempts.

## 3 Open

The disable has the mirror of this hazard. As EN falls, the rising ENB and HIB edges lift HI about 0.53 V above VDD before XLSNA pulls it down, and HI then sits 5.34 V above VOUT for about 1 ns (startup bench at fast_hot, the copy named above, 15.003 µs). That meets the 5.5 V limit, but not the 5.2 V aimed at for the shifter. It does not come from XHOLD, because the shortened deck gave 5.294 V without XHOLD and 5.291 V with it. The same gate capacitor on HI would hold it, but it would also load HI's rise, which sets the enable delay of DIS, so it needs its own check of that delay. It was not tried.

The disable was checked with plain ngspice on a copy of the fast_hot rail deck without XHOLD, shortened to 400 ns, with EN falling at 150 ns and rising again at 250 ns, and with XHOLD added as a kit NMOS to its extracted pump netlist (4 µm p-well ties). DIS passed 0.3 V above VOUT 15.6 ns after EN fell without XHOLD and 16.5 ns after it with XHOLD, because HI falls through the long XLSNA in both cases and HIB now rises a little slower. The enable that followed gave the same DIS delay as the first. Before the drawing, the same shortened deck at fast_hot gave 5.459 V without XHOLD, 5.248 V with a gate of 4 µm by 2 µm, 5.129 V with 4 µm by 4 µm and 5.009 V with 8 µm by 4 µm, and 5.108 V with 4 µm by 4 µm at −40 °C.
