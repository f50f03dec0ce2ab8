# Comparator offset by device

## 1 Design

The comparator's input offset sets the mean output of the rail under mismatch, because MID sits at 0 V at the setpoint and the offset at MID appears doubled at VOUT. The kit's combined models give every 5 V MOS one mismatch term, a threshold shift (delvto) of σ = A/√(W·L) with A = 8.2 mV·µm for the NMOS and 12 mV·µm for the PMOS (sw_mm_vth0 in the models' global parameters). The oxide and mobility mismatch terms are commented out there, so no current-factor term enters. A threshold shift acts exactly like a source in series with the gate, and the offset sigma is therefore the root-sum-square of each device's sensitivity times its σVth.

## 2 Method

The sensitivity of a device is the shift of the mean trip point for a 2 mV source in series with its gate, divided by 2 mV. negrail/offset.py inserts the source into a copy of the comparator netlist, drives the input straight from a source with a ramp from −24 to +24 mV and back at 1 mV/µs, and reads both trip points where OUT crosses VDD/2. It takes the models, corner and temperature from a run folder that `signoff sim` wrote for the comparator testbench. A DC sweep through the hysteresis latch did not finish within ten minutes at tt, so the ramp stands in for it. The ramp reads the nominal offset as 0.33 mV, the same as the comparator testbench, and the window as 0.90 mV against 0.68 mV, because the faster ramp adds delay to both trip points.

The breakdown below was made at tt without mismatch by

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

Every figure in this note is from the schematic with estimated wire loads.
