# Loop model of the negative rail

## 1 Design

The loop model predicts the mean output and the peak-to-peak ripple of the rail at a DC load from the figures of its block testbenches at one corner. It is a time-stepped simulation of the pulse-skipping loop in Python (negrail/model.py), with a step of 1 ns and the 10 MHz clock on that grid. Between pumped cycles the output rises with the load, each pumped cycle takes a charge out of the output capacitance, and the comparator and the clock gate decide which cycles pass. The model holds no constant fitted to the rail. Every parameter comes from a block testbench run at the same corner, and the model bench of section 3 runs those testbenches and the transistor rail side by side.

### 1.1 Divider

The divider bench holds VOUT at −1.2 V and then −1.19 V and reads MID at both. Its two figures give MID at any output level and the setpoint, where MID is 0 V.

    MID = MID0 + r · (VOUT + 1.2 V)
    VOUT0 = −1.2 V − MID0 / r

r is the ratio of the change of MID to the change of VOUT (0.5 for equal legs), and MID0 holds the divider's mismatch and the 0.5 mV drop of its reference switch. For an ideal divider VOUT0 = −VREF · R_low / R_high, so a change of the leg ratio R_low / R_high = (1 − r) / r moves the setpoint by VREF times that change.

### 1.2 Comparator

The comparator compares MID with VSS. Its upper and lower trip points at MID are

    V_up = V_os + V_hys / 2
    V_dn = V_os − V_hys / 2

with the offset V_os and hysteresis V_hys of the comparator bench. Once MID has crossed the trip point ahead of the present output state, REQ changes when the time since the crossing reaches the delay at the present overdrive.

    t_d(V_od) = t_fixed + A / V_od

t_fixed and A are fitted through the bench delays at 3 mV and 10 mV overdrive, separately for the rising and the falling edge. If MID returns across the trip point first, the crossing is forgotten. Where the delay at 10 mV is not shorter than at 3 mV, because recovery from the far side of the trip dominates, A is taken as zero and the delay is held at its 3 mV figure, which lies nearer the overdrive at which the loop decides.

### 1.3 Clock gate and pump

REQ is sampled at each CLK rise. Before the first fall of REQ after enable every requested cycle passes. After it, a cycle that passed blocks the next one, so a burst is at most every second cycle. The charge per pumped cycle is taken straight between the pump bench's two output levels.

    Q(VOUT) = Q0 + (Q1.2 − Q0) · VOUT / (−1.2 V)

Each pumped cycle lowers VOUT by Q / (2C) at the CLK rise and again at the CLK fall, one flying capacitor on each plate edge. Between these steps VOUT rises at (I_load + I_div) / C, where I_div is the divider's current into VOUT. In the settled loop the pumped cycles therefore come at the rate (I_load + I_div) / Q.

### 1.4 Figures

The loop starts at the setpoint with the skip rule not yet armed. Bursts group pumped cycles that lie within 2.5 clock periods of each other, as in the rail bench. The first 4 bursts are left out, and the mean output and the ripple are taken over the next 60 whole ripple periods, from one burst start to another, as the rail bench takes them over its own window.

## 2 Parameters

The parameters and the testbench figure behind each are given in the table below, with their values at the three sign-off corners. The capacitance is that of the tank and of the row gate stand-in that the rail bench hangs on the output, each measured at the corner by a ramp of 0.1 V/µs in a deck of the model bench. The delay at 10 mV overdrive (rise_10mv_ns and fall_10mv_ns) is measured by a deck of the model bench, which steps the comparator's input 10 mV across each trip point that the comparator bench printed, through that bench's input network and at its step limit. The values in the table are from the comparator bench at its former 0.1 ns step, which printed this pair itself, and at slow_cold the model's deck at 0.5 ns reads 164.28 and 90.50 ns (CI run time of the rail, section 4.3). Every value is from the model bench runs of section 4.1, at the corner named.

| Parameter | Bench, figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| r | divider, ratio | 0.500001 | 0.499976 | 0.500044 |
| MID0 (mV) | divider, mid_mv | −0.255 | −0.195 | −0.356 |
| I_div (µA) | divider, idiv_ua | 0.999 | 0.868 | 1.175 |
| V_os (mV) | comparator, offset_mv | 0.329 | −0.024 | 0.882 |
| V_hys (mV) | comparator, hyst_mv | 0.682 | 0.947 | 0.618 |
| rising delay at 3 and 10 mV (ns) | comparator, rise_ns and rise_10mv_ns | 141.5, 95.2 | 191.3, 164.8 | 114.0, 72.4 |
| falling delay at 3 and 10 mV (ns) | comparator, fall_ns and fall_10mv_ns | 87.9, 63.9 | 97.4, 90.6 | 82.0, 54.2 |
| Q0 (pC) | pump, charge_0v_pc | 8.46 | 7.41 | 9.10 |
| Q1.2 (pC) | pump, charge_1v2_pc | 7.02 | 6.79 | 7.02 |
| C (pF) | model deck, tank_pf + row_pf | 300.0 + 2.0 | 336.6 + 2.3 | 265.3 + 1.8 |

The derived quantities are given in the table below.

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| setpoint VOUT0 (V) | −1.19949 | −1.19961 | −1.19929 |
| V_up, V_dn (mV) | 0.671, −0.012 | 0.450, −0.498 | 1.191, 0.573 |
| rising t_fixed (ns), A (ns·mV) | 75.3, 198.5 | 153.4, 113.6 | 54.5, 178.4 |
| falling t_fixed (ns), A (ns·mV) | 53.6, 103.2 | 87.7, 28.9 | 42.4, 118.8 |
| Q1.2 / C (mV) | 23.25 | 20.03 | 26.29 |

## 3 Model bench

The model bench is a command bench of the rail's configuration. Its [[bench]] entry is given below.

    [[bench]]
    name       = "model"
    command    = "python3 -m negrail.modelbench"
    cell       = ["clkgate", "clkgen", "platedrv", "pump", "pumpwell", "tank", "divider", "comparator"]
    as_printed = ["error_mv"]

For each corner and load, negrail/modelbench.py writes one deck for each of the divider, comparator and pump benches, the comparator's overdrive deck, the capacitance deck and the rail bench. Each deck is the bench deck with the corner's header and cells included after its title, and each runs in ngspice on one thread in the run's folder. The block figures set the model's parameters, the model is run at the load, and the rail's record is measured by the rail bench's own measurement. The command exits with status 1 and prints no figure when a simulation fails, a figure is missing or not a number, or a parameter is implausible (a ratio outside 0 to 1, a negative hysteresis, no charge per cycle). It also leaves its parameters and results in model.json in the run's folder. The figures that it prints are listed in the table below.

| Figure | Unit | Meaning |
|---|---|---|
| error_mv | mV | magnitude of the model's mean output minus the rail's, judged by model_agreement |
| error_signed_mv | mV | the same difference with its sign |
| vout_model_v, vout_rail_v | V | mean output of the model and of the rail |
| ripple_model_mv, ripple_rail_mv | mV | peak-to-peak ripple of the model and of the rail |
| setpoint_v | V | VOUT0 of the divider figures |
| long_bursts_model, long_bursts_rail | | bursts of more than one pumped cycle, the model's over its 60 periods |

One run takes 2.7 to 3.6 minutes on one thread. The rail takes 1.2 minutes at no load and 1.6 to 2.1 minutes at 20 µA, the comparator bench about 70 s and the other decks about 20 s.

## 4 Results

### 4.1 Agreement with the transistors

The model and the rail at the loads of the model_agreement row are given in the table below. Each line is one run of the model bench in `signoff run signoff/negrail.toml -j 8`. The rail is the schematic with the pump and the plate drivers extracted, and the other figures are from the model.

| Corner | Load (µA) | Model mean (V) | Rail mean (V) | Model − rail (mV) | Model ripple (mV) | Rail ripple (mV) | Long bursts, model / rail |
|---|---|---|---|---|---|---|---|
| tt | 0 | −1.20823 | −1.20834 | +0.11 | 23.38 | 23.16 | 0 / 0 |
| tt | 20 | −1.20067 | −1.19770 | −2.96 | 35.99 | 34.31 | 59 / 21 |
| slow_cold | 0 | −1.20754 | −1.20740 | −0.14 | 20.15 | 19.72 | 0 / 0 |
| slow_cold | 20 | −1.19958 | −1.19649 | −3.10 | 35.35 | 31.83 | 59 / 23 |
| fast_hot | 0 | −1.20834 | −1.20858 | +0.25 | 26.49 | 26.40 | 0 / 0 |
| fast_hot | 20 | −1.20044 | −1.19746 | −2.98 | 39.16 | 49.05 | 46 / 16 |

Every difference is within the 15 mV of model_agreement. At no load the model is within 0.25 mV of the rail and its ripple within 0.5 mV, because both are set by one charge step Q/C below the upper trip point. At 20 µA the model sits 3.0 to 3.1 mV below the rail. Its ripple is 1.7 to 3.5 mV larger at tt and slow_cold, and 9.9 mV smaller at fast_hot. There the rail passed two cycles in a row once in its window (at 17.6 µs), which the skip rule forbids. A plain ngspice rerun of that run folder, with the clock gate's nodes saved, showed the skip flag cleared in one time step with no input moving, a step of the solver that landed on the latch's other state (Time-step convergence of the rail, section 4). The figures of this section are from runs at the rail bench's former 10 ns step limit, and the bench now runs at 2 ns, where the flip is gone. At 2 ns the model bench was run again at slow_cold only (`signoff sim signoff/negrail.toml model --corner slow_cold --samples 0`), where it gives an agreement of 0.22 mV at no load and 3.28 mV at 20 µA. The model counts long bursts over its 60 periods and the rail over its window of 16 to 24 periods, and both show almost every burst at 20 µA as a pumped cycle, a skipped cycle and a second pumped cycle. The plate latency that the model leaves out (section 5) accounts for about 0.7 mV of the difference at 20 µA. An earlier set of the same six runs, made before the clock gate gained its missing-clock detector, gave the same model figures and rail figures within 1 mV, except a rail ripple of 36.12 mV at fast_hot and 20 µA.

At 10 µA and tt the model gives −1.20162 V against −1.20012 V on the transistors (ripple 24.91 mV against 24.67 mV), from the nominal run of the mismatch set of section 4.4.

### 4.2 Load

The model's mean output and ripple against load at the three corners are given in the table below. They are from `python3 -m negrail.sweeps` on the runs of section 4.1 and come from the model alone.

| Load (µA) | tt mean (V) | tt ripple (mV) | slow_cold mean (V) | slow_cold ripple (mV) | fast_hot mean (V) | fast_hot ripple (mV) |
|---|---|---|---|---|---|---|
| 0 | −1.2082 | 23.4 | −1.2075 | 20.1 | −1.2083 | 26.5 |
| 2 | −1.2066 | 23.7 | −1.2059 | 20.4 | −1.2067 | 26.9 |
| 4 | −1.2052 | 24.0 | −1.2044 | 20.7 | −1.2054 | 27.2 |
| 6 | −1.2040 | 24.4 | −1.2030 | 21.0 | −1.2041 | 27.6 |
| 8 | −1.2027 | 24.7 | −1.2015 | 21.3 | −1.2028 | 28.0 |
| 10 | −1.2016 | 24.9 | −1.2001 | 21.4 | −1.2017 | 28.3 |
| 12 | −1.2004 | 25.3 | −1.2016 | 31.4 | −1.2005 | 28.4 |
| 14 | −1.2023 | 35.4 | −1.2028 | 31.0 | −1.1995 | 28.9 |
| 16 | −1.2023 | 35.9 | −1.2011 | 32.4 | −1.2007 | 38.3 |
| 18 | −1.2021 | 36.3 | −1.1989 | 31.7 | −1.2012 | 34.9 |
| 20 | −1.2007 | 36.0 | −1.1996 | 35.3 | −1.2004 | 39.2 |

The mean output rises by 6 to 7 mV from no load to 10 µA, as the output droops further during the comparator's rising delay and the wait for CLK. The ripple steps up by about 10 mV between 10 and 16 µA. Above that load MID is still above the lower trip point after one pumped cycle, so almost every burst is a pumped cycle, a skipped cycle and a second pumped cycle, as in the rail (single_cycle_bursts), and the mean output falls back by 1 to 2 mV where the bursts lengthen.

### 4.3 Temperature

The sign-off corners cover −40 °C at slow_cold, 27 °C at tt and 85 °C at fast_hot. The model's mean output at these corners is given in the table below, from the same sweep.

| Corner | Temperature (°C) | 0 µA (V) | 10 µA (V) | 20 µA (V) |
|---|---|---|---|---|
| slow_cold | −40 | −1.2075 | −1.2001 | −1.1996 |
| tt | −40 | −1.2095 | −1.2016 | −1.1985 |
| tt | 27 | −1.2082 | −1.2016 | −1.2007 |
| fast_hot | 85 | −1.2083 | −1.2017 | −1.2004 |

Over temperature and process the model's mean output stays within −1.2095 to −1.1985 V, because the setpoint moves by under 0.4 mV and the delay and charge terms by a few millivolts. The tt line at −40 °C is from one more run of the model bench at tt and 10 µA with temp = −40, in which the model gives −1.20156 V and 25.27 mV against −1.20012 V and 24.76 mV on the transistors. At that point the comparator's delay grows with overdrive (164.1 ns at 3 mV and 172.6 ns at 10 mV rising, 96.3 ns and 131.0 ns falling), so both delays are held at their 3 mV figures as section 1.2 describes.

### 4.4 Mismatch

The spread under mismatch is from 10 seeds of the model bench at tt and 10 µA, run by `signoff sim` with a configuration that adds a stretch row on model.error_mv with samples = 10. Each seed runs the block testbenches and the rail with that seed's mismatch. The blocks' draws in their own testbenches differ from those of the same blocks inside the rail, so the seeds are compared as sets and not one by one. Over the 10 seeds the divider's MID has a sigma of 2.12 mV and the comparator's offset one of 6.18 mV, which together give 13.1 mV at VOUT through the ratio. The seeds are given in the table below, where the model line is from the seed's block figures and the rail line from the rail deck of the same run.

| Seed | Model mean (V) | Rail mean (V) |
|---|---|---|
| 1 | −1.2023 | −1.1982 |
| 2 | −1.2221 | −1.2141 |
| 3 | −1.1896 | −1.2264 |
| 4 | −1.1836 | −1.2007 |
| 5 | −1.2218 | −1.2121 |
| 6 | −1.1948 | −1.2132 |
| 7 | −1.2127 | −1.1853 |
| 8 | −1.1966 | −1.1609 |
| 9 | −1.1985 | −1.1813 |
| 10 | −1.2118 | −1.1720 |

The spreads are summarized in the table below, beside the rail's own seeds of the vout_mean_mismatch row (`signoff run signoff/negrail.toml -j 8`, rail bench, 10 µA). The line of 1000 draws is from `python3 -m negrail.sweeps`, which draws the divider's MID and the comparator's offset from the sigmas above with a fixed seed and runs the model at tt and 10 µA for each draw.

| Set | Lowest (V) | Highest (V) | Sigma (mV) |
|---|---|---|---|
| model, 10 seeds of the model bench | −1.2221 | −1.1836 | 13.2 |
| model, 1000 draws from the block sigmas | −1.2440 | −1.1528 | 13.4 |
| rail, 10 seeds inside the model bench | −1.2264 | −1.1609 | 21.0 |
| rail, 10 seeds of vout_mean_mismatch | −1.2400 | −1.1647 | 18.7 |

The model puts the comparator's offset first, at 12.4 mV of the 13.1 mV at VOUT, and 3 of its 1000 draws fall outside the −1.24 to −1.16 V of vout_mean_mismatch. The rail's seeds spread wider, by a sigma of 18.7 and 21.0 mV over two sets of 10. A sigma from 10 seeds is known to about ±25 %, so these runs do not resolve whether the rail holds mismatch that the model leaves out, such as the spread of the hysteresis and the delays.

### 4.5 Divider fault

The planted fault tests/faults/divider_extra_segment.patch adds one unit to the divider's output leg. On a copy of the project with the patch applied, the divider bench at tt (`signoff sim signoff/negrail.toml divider --corner tt --samples 0`) gives a ratio of 0.470542 and MID0 = 70.33 mV, against 0.500001 and −0.25 mV on the design. With the other block figures at tt, the model's mean output at 10 µA moves from −1.20162 V to −1.35115 V, by −149.5 mV. VREF times the change of the leg ratio (1.00000 to 1.12522) is −150.3 mV. The test of the model (tests/test_model.py) runs both divider benches in ngspice and requires the two shifts to agree within 1 %.

## 5 Approximations

The model leaves out the following, each with its size where it is known.

- The plates move 7.9 to 11.8 ns after GCLK (Clock gate, plate clock generator and plate drivers, section 4), and the model pumps at the CLK edge. At 20 µA the output droops by 0.6 to 0.7 mV in that time, which would raise the model's mean by about as much.
- Only the divider current flows into VOUT between bursts. At no load the rail's ripple period (6.97 µs at tt, 7.70 µs at slow_cold, 5.92 µs at fast_hot, from the runs of section 4.1) is 0.8 to 1.5 % shorter than the model's, which puts the other leakage into VOUT at about 0.01 µA.
- The trip points are read on a 0.6 mV/µs ramp, so they already hold part of the delay that the delay law adds again. At no load this counts up to about 0.4 mV at MID twice.
- The delay law is fitted to steps that start on the far side of the other trip point. In the loop MID ramps through the trip point, and the model takes the delay at the overdrive that it has reached.
- The mismatch of each block testbench is its own draw, so a seed of the model bench does not reproduce the rail's devices at the same seed.
