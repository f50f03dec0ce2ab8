# Junction attempts

The junction row of the specification limits the forward bias of every isolated-well and deep n-well junction to 0.3 V over the startup bench, which runs the rail through a supply ramp, an enable, a disable and a second enable at 10 µA. It is still missed. The attempts and the present cause are given below.

## 1 Attempts

The attempts are listed in the table below. Each figure is the startup bench's junction_fwd_v unless the table names the pump bench.

| Attempt | Change | Result | Run and view |
|---|---|---|---|
| 1 | PMOS in series with the n-well tie to the flying node, gated by DIS | 0.53 to 0.61 V on the pump bench, worse than without it | pump bench, schematic (see the note on the n-well series switch) |
| 2 | n-well ties to the flying node widened from 6 to 12 µm, tie to VSS 24 µm | no change with VOUT held at 0 V on the pump bench; the running edges at −1.2 V within 0.264 V | pump bench, pump extracted (see the note on the n-well tie ratio) |
| 3 | clkgen holds the high plate for about 1 µs after EN falls, so that the divider's discharge switch lifts VOUT before the plate falls alone | the disable window within 0.24 V at every corner; the row at 0.385 V at tt, 0.278 V at slow_cold and 0.468 V at fast_hot | `signoff run signoff/negrail.toml`, startup bench, pump and plate drivers extracted |

## 2 Present cause

The worst junction now comes in the first microsecond after each enable, from the p+ diffusion of the rising flying node into its clamp n-well (FB over NWB). While VOUT is near ground, the low level of the other flying node, which gates both the clamp and the n-well tie, is also near ground. The clamp and the tie then turn on only once the rising node is a threshold above ground, and the p+ to n-well junction conducts first. On a copy of the startup deck at tt, with a step limit of 0.2 ns, the first enable gives 0.334 V with trapezoidal and 0.326 V with Gear integration, against 0.337 V with Gear at the bench's 10 ns limit, so the figure is not a time step artefact.

The same cause sets the pump bench's junction row in its start phase, where VOUT is held at 0 V while the pump runs. A fix needs a gate drive for the clamp and the n-well tie below ground before VOUT has moved, for example a bootstrapped gate from the plate edge, or plate edges slowed during the first cycles after enable.

The fault with the pump's wells tied to VSS is written as a patch (0.758 V on the startup bench at tt, copy of the project with the patch applied) but is not yet a planted fault of the rail's configuration, because the row does not pass on the design itself.
