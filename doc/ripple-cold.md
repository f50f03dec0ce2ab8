# Ripple at −40 °C against start-up

The specification's stretch row ripple_cold limits the output ripple at 10 µA and −40 °C to 20 mV. It is printed and gates nothing. This note gives the analysis of ripple against start-up and the attempts made on the row.

## 1 Analysis

In regulation the clock gate passes one whole clock cycle at a time, so each burst makes one pass of two transfers, one from each flying capacitor. The pass moves VOUT by its charge over the tank, and the comparator releases the request before the next cycle, so the ripple is close to

    ripple ≈ Q_pass / C_tank + I_load · t_delay / C_tank

where the second term, the sag during the comparator's delay, is under 1 mV at 10 µA. The pump bench gives Q_pass of 6.79 to 7.02 pC at −1.2 V over the corners (pump extracted), which puts 22.6 to 23.4 mV on 300 pF. The charge per pass rises as the devices get faster and the temperature falls, so the worst ripple is at fast devices and −40 °C.

During start-up every clock cycle passes, and the same pump charges the tank from ground, so the time to the setpoint is close to

    t_start ≈ C_tank · |V_set| / (Q_cycle · f_clk − I_load)

with Q_cycle the mean charge per cycle over the rise. Both terms scale with C_tank in opposite directions, so the product of ripple and start-up time depends on the setpoint, the clock and the ratio of the charge per pass in regulation to the charge per cycle at start-up, and not on the tank. The worst start-up is at slow_cold and the worst ripple at fast devices and −40 °C, so one tank value must meet both rows at different corners. From the runs in section 2 at 300 pF, ripple scales as 28.4 mV · 300 pF / C_tank and start-up as 6.46 µs · C_tank / 300 pF, which leaves a window of 426 to 464 pF for a tank that meets both rows with nothing else changed.

A tank alone cannot leave margin on both rows. The other way is less charge per pass in regulation only, for example one transfer per pass once the skip rule is armed, which halves the first term and leaves start-up as it is. The skip rule lets at most every second cycle pass once the request has fallen, so one transfer per pass would deliver at most 3.4 pC at 5 MHz, 17 µA at −1.2 V, against 20 µA of rated load and the divider's current. That scheme needs the skip rule revisited, so that a pass may follow the previous one within the next cycle while the output stays above the setpoint, with its bursts still ending after one pumped cycle. It has not been built.

## 2 Attempts

The runs below were made with `signoff sim signoff/negrail.toml rail --corner tt,fast_hot,slow_cold --samples 0 --at iload=10e-6 --at temp=-40` and the startup bench at slow_cold and 10 µA, pump and plate drivers extracted, the other blocks from their schematics.

| Attempt | Change | Ripple at −40 °C, tt, fast, slow | Start-up at slow_cold | Other rows |
|---|---|---|---|---|
| 0 | 300 pF tank (the design) | 24.9, 28.4, 21.3 mV | 6.46 µs | met |
| 1 | 430 pF tank (119 and 118 plates) | 17.5, 19.8, 23.5 mV | 9.16 µs | single_cycle_bursts 5 at slow_cold and 10 µA |
| 2 | 430 pF tank, with the pump's third n-well tie and the 2 ns step limit | 17.2, 19.6, 22.4 mV | 9.21 µs | single_cycle_bursts 4 at slow_cold and 10 µA |
| 3 | 460 pF tank (127 and 126 plates), same design as attempt 2 | 16.2, 18.4, 22.2 mV | 9.81 µs | single_cycle_bursts 6 at slow_cold and 10 µA |

In attempt 1 the ripple fell by the ratio of the tanks at tt and at fast devices. At slow_cold five bursts ran two cycles, because each pass now moves the divider midpoint by less, and the comparator's delay at that smaller overdrive (191 ns at 3 mV at slow_cold, the open comparator_delay row) lets the next cycle pass. The larger tank therefore needs the comparator's rising delay closed first. The tank also grows by 36 sites of 30 × 30 µm MIM.

Attempts 2 and 3 repeat the tank of attempt 1 on the design with the pump's third n-well tie, at the 2 ns step limit that the convergence check chose (Time-step convergence of the rail, section 5), and then try the upper end of the window. The step limit removes one long burst at slow_cold but not the cause. At tt and at fast devices the ripple follows the tank as the analysis predicts, and 460 pF meets the row there with 1.6 mV to spare. At slow_cold the ripple stays near 22 mV whatever the tank, because bursts of two cycles then set it, and the start-up at 460 pF has only 0.19 µs of margin. The row therefore stays missed with its best figure of 22.2 mV (attempt 3, slow_cold), and the design keeps its 300 pF tank, which meets the start-up row with 3.5 µs to spare. A larger tank needs a comparator whose rising delay ends a burst after one cycle at slow_cold, or one transfer per pass with the skip rule revisited (section 1), neither of which is built.

The runs of attempts 2 and 3 were made on copies of the project with the tank's plate counts changed, by the same commands as above (rail at the three corners at −40 °C and 10 µA, startup at slow_cold and 10 µA), pump and plate drivers extracted, the other blocks from their schematics.

