# Comparator offset by device

## 1 Design

The comparator's input offset sets the mean output of the rail under mismatch, because MID sits at 0 V at the setpoint and the offset at MID appears doubled at VOUT. The kit's combined models give every 5 V MOS one mismatch term, a threshold shift (delvto) of σ = A/√(W·L) with A = 8.2 mV·µm for the NMOS and 12 mV·µm for the PMOS (sw_mm_vth0 in the models' global parameters). The oxide and mobility mismatch terms are commented out there, so no current-factor term enters. A threshold shift acts exactly like a source in series with the gate, and the offset sigma is therefore the root-sum-square of each device's sensitivity times its σVth.

## 2 Method

The sensitivity of a device is the shift of the mean trip point for a 2 mV source in series with its gate, divided by 2 mV. negrail/offset.py inserts the source into a copy of the comparator netlist, drives the input straight from a source with a ramp from −24 to +24 mV and back at 1 mV/µs, and reads both trip points where OUT crosses VDD/2. It takes the models, corner and temperature from a run folder that `signoff sim` wrote for the comparator testbench. A DC sweep through the hysteresis latch did not finish within ten minutes at tt, so the ramp stands in for it. The ramp reads the nominal offset as 0.33 mV, the same as the comparator testbench, and the window as 0.90 mV against 0.68 mV, because the faster ramp adds delay to both trip points.

The breakdown below was made at tt without mismatch, with a ramp of ±16 mV at the same rate (the range was widened later for the seeds), by

    signoff sim signoff/negrail.toml comparator --corner tt --samples 10 --out build/cmp_tt0 -j 2
    python3 -m negrail.offset build/cmp_tt0/spec/comparator/tt circuits/comparator.spice --out build/offset_a0

## 3 Breakdown of the present comparator

The shares of the comparator as it stands are given in the table below (schematic with estimated wire loads, tt). Devices with a share below 0.01 mV are left out.

| Device | W/L (µm) | Sensitivity | σVth (mV) | Share (mV) | Share of the variance |
|---|---|---|---|---|---|
| XM1 (pair) | 8/1 | −1.000 | 4.24 | 4.24 | 19.3 % |
| XM2 (pair) | 8/1 | +1.000 | 4.24 | 4.24 | 19.3 % |
| XM4 (diode load) | 1/1 | +0.464 | 8.20 | 3.81 | 15.5 % |
| XM3C (cross-coupled load) | 0.6/1 | −0.351 | 10.59 | 3.71 | 14.8 % |
| XM3 (diode load) | 1/1 | −0.443 | 8.20 | 3.63 | 14.1 % |
| XM4C (cross-coupled load) | 0.6/1 | +0.334 | 10.59 | 3.54 | 13.4 % |
| XM7 (PMOS mirror) | 1/1 | +0.093 | 12.00 | 1.12 | 1.3 % |
| XM8 (PMOS mirror) | 1/1 | −0.093 | 12.00 | 1.12 | 1.3 % |
| XM5 (NMOS mirror) | 2.6/1 | +0.125 | 5.09 | 0.64 | 0.4 % |
| XM6 (NMOS mirror) | 2.6/1 | −0.126 | 5.09 | 0.64 | 0.4 % |
| XMA (bias) | 2/2 | +0.004 | 4.10 | 0.02 | 0.0 % |

The root-sum-square of the shares is 9.66 mV. The comparator testbench reads 6.18 mV over its 10 seeds, and a DC sweep over 40 other seeds had read 8.42 mV (the comparator offset failure note), so the testbench's 10 samples read low on this netlist. The input pair carries 39 % of the variance and the four first-stage loads 58 %.

At the operating point (tt, input at the trip point) each pair device carries 232 nA at gm = 5.16 µS, in weak inversion. The diode loads carry 131 nA at 2.31 µS and the cross-coupled devices 102 nA at 1.77 µS. A load's sensitivity is its gm over the pair's, which is why the narrower cross-coupled devices count almost as much as the diodes. The load's share falls with its gm and with the square root of its area, while the X nodes' recovery slows with the load's gate capacitance over the net conductance of the diode and cross-coupled devices. Area alone in one group does not reach 3 mV, as the probes of four times the area of one group showed.

The same tool, given `--seeds 10 --seeds-only`, sets the seed and the mismatch switch of each of the testbench's samples in its own deck. On the netlist of attempt 3 below it reproduced the testbench's offset of every sample within 0.1 mV (2.44 against 2.41 mV for sample 1, −10.61 against −10.60 mV for sample 2), in about 10 s a seed instead of 2 minutes.

## 4 Trade against speed

A load's share is (gm_load/gm_pair)·A/√(W·L), and the X nodes recover with a time constant of their capacitance over gm_load less gm of the cross-coupled device. Area alone leaves the product of the load's variance and that time constant unchanged, so a load four times larger halves its share and slows the X nodes about four times. A lower gm_load at the same current (longer and narrower loads, or degeneration) lowers the product only in proportion to gm_load, and the mirrors of the second stage must then follow the loads' length, which loads the X nodes further. Only a larger gm_pair at the same loads lowers the product at a given speed, and in weak inversion that needs pair current. The pair itself must keep a large W/L: a pair of 8/8 leaves weak inversion at 232 nA and raises every load's sensitivity by half (see the note on the offset sizings that slowed the comparator).

## 5 Attempts

The attempts are listed in the table below. "Scratch" figures come from plain ngspice on the deck that `signoff sim` wrote for the comparator testbench at tt, with the candidate netlist in place of its cells file, and from the probe of section 2 restricted to the first and second stages (every other device had a share below 0.03 mV in section 3). "Signoff" figures come from `signoff sim signoff/negrail.toml comparator --corner tt --samples 10 --out build/cmp_tt -j 2` and `signoff sim signoff/negrail.toml comparator_loop --corner tt`.

| Attempt | Change against the design of section 3 | Offset by device (mV) | Rise/fall delay at tt (ns) | Loop supply at tt (µA) | Offset over the 10 seeds (mV) | Source |
|---|---|---|---|---|---|---|
| As drawn | none | 9.66 | 141/88 | 1.80 | 6.18 | signoff |
| 1 | Pair 32/2 behind PMOS cascodes gated from VSS (n-well at source), PMOS mirror 2/2 | 8.14 | 168/101 | not run | not run | scratch |
| 2 | Diode loads 0.42/4, cross-coupled loads 0.42/5, mirrors 1.2/4, pair 8/8, PMOS mirror 2/2 | 5.16 | 272/186 | not run | not run | scratch |
| 3 | Pair 16/1 on nine tail units, a 1.4/16 bleed under each X node, mirrors 1.3/1, two hysteresis stacks | 6.14 | 160/92 | 1.90 | no value (sample 7 window 6.3 mV); 7.73 by probe | signoff |

Attempt 1 cut the pair's share to 1.5 mV a device, but the loads were left at 91 % of the variance, and the cascodes run with only 0.1 V across them because their gate sits at VSS. Attempt 2 is the best of the load sizings tried, and it is twice as slow. Attempt 3 keeps the loads at their former current and lets the pair run at 1.7 times it, with the difference taken by a long NMOS bleed in strong inversion. It halves every load's sensitivity at about the former speed, and its breakdown is given below (scratch, tt). Over the testbench's seeds, though, one sample held an X node down and read a window of 6.3 mV, so the row gave no value (see the note on the X node collapse with the bleed). It was not kept.

| Device | W/L (µm) | Sensitivity | σVth (mV) | Share (mV) | Share of the variance |
|---|---|---|---|---|---|
| XM1 | 16/1 | −1.002 | 3.00 | 3.01 | 24.0 % |
| XM2 | 16/1 | +0.999 | 3.00 | 3.00 | 23.9 % |
| XM4 | 1/1 | +0.265 | 8.20 | 2.18 | 12.6 % |
| XM3C | 0.6/1 | −0.202 | 10.59 | 2.14 | 12.2 % |
| XM3 | 1/1 | −0.255 | 8.20 | 2.09 | 11.6 % |
| XM4C | 0.6/1 | +0.188 | 10.59 | 1.99 | 10.5 % |
| XM8 | 1/1 | −0.070 | 12.00 | 0.84 | 1.9 % |
| XM7 | 1/1 | +0.063 | 12.00 | 0.75 | 1.5 % |
| XM6 | 1.3/1 | −0.077 | 7.19 | 0.55 | 0.8 % |
| XM5 | 1.3/1 | +0.073 | 7.19 | 0.52 | 0.7 % |
| XMBL1 | 1.4/16 | −0.160 | 1.73 | 0.28 | 0.2 % |
| XMBL2 | 1.4/16 | +0.155 | 1.73 | 0.27 | 0.2 % |

## 6 Present state

The comparator is as drawn in section 3, and the comparator_offset row stays missed (6.18 mV over the testbench's 10 seeds, 9.66 mV from the breakdown). The rail under mismatch with this comparator (`signoff sim signoff/negrail.toml rail --corner tt --at iload=10e-6 --samples 10 --out build/rail_mc -j 2`, schematic, the rail bench's 10 ns step limit) spans −1.239 to −1.157 V over its 10 seeds, sample 8 outside the ±40 mV row, with a sigma of 24.4 mV. The samples also count 0 to 12 bursts longer than one pumped cycle at 10 µA, against 0 without mismatch. At the 2 µA loop supply limit, meeting 3 mV by margin (about 2.5 mV from the breakdown) needs the loads' variance cut by nearly twenty times at the former speed, with the pair at 1.5 mV a device. Attempt 3 shows that more pair current against the same loads is the way that keeps the speed, if its bleed is made to hold at every seed. Longer cross-coupled loads (0.6/1.3) make it hold at the testbench's seeds, but the loop supply at tt then reaches its 2 µA limit (the note on the X node collapse with the bleed). A comparator auto-zeroed on the 10 MHz clock would remove the loads' and the pair's offset together.

Every figure in this note is from the schematic with estimated wire loads.
