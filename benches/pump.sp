pump bench: charge per cycle, well junctions and gate stress
* ----------------------------------------------------------------------
* pump.sp  pump charge, junction and stress bench
* ----------------------------------------------------------------------
* Plates come from 30 ohm sources, about the output impedance of the clock
* generator's last stage. The falling plate leads the rising one by 0.3 ns,
* the longest both-low time allowed. VOUT is held through 10 ohm at 0 V, then
* ramped to -1.2 V at 0.9 us. EN falls at 1.698 us with PB high, and VOUT is
* lifted to ground over 0.5 us, as the divider's discharge switch does. PB
* is held high for 1 us, then falls alone.

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
VDD     vdd   0     {vdd}

* ----------------------------------------------------------------------
* Enable sequence and plates
* ----------------------------------------------------------------------
* EN at 20 ns, PREB low at EN, PB up alone at 32 ns, PREB released at 49 ns
VEN     en_s    0   PWL(0 0  19n 0  21n {vdd}  1697.5n {vdd}  1699.5n 0)
REN     en_s    en  1k
VPREB   preb_s  0   PWL(0 {vdd}  20n {vdd}  22n 0  49n 0  51n {vdd})
RPREB   preb_s  preb  1k

VPA     pa_s  0     PWL(
+ 0 0  100.3n 0  102.3n {vdd}  150n {vdd}  152n 0  200.3n 0  202.3n {vdd}
+ 250n {vdd}  252n 0  300.3n 0  302.3n {vdd}  350n {vdd}  352n 0  400.3n 0
+ 402.3n {vdd}  450n {vdd}  452n 0  500.3n 0  502.3n {vdd}  550n {vdd}
+ 552n 0  600.3n 0  602.3n {vdd}  650n {vdd}  652n 0  700.3n 0
+ 702.3n {vdd}  750n {vdd}  752n 0  800.3n 0  802.3n {vdd}  850n {vdd}
+ 852n 0  900.3n 0  902.3n {vdd}  950n {vdd}  952n 0  1000.3n 0
+ 1002.3n {vdd}  1050n {vdd}  1052n 0  1100.3n 0  1102.3n {vdd}
+ 1150n {vdd}  1152n 0  1200.3n 0  1202.3n {vdd}  1250n {vdd}  1252n 0
+ 1300.3n 0  1302.3n {vdd}  1350n {vdd}  1352n 0  1400.3n 0  1402.3n {vdd}
+ 1450n {vdd}  1452n 0  1500.3n 0  1502.3n {vdd}  1550n {vdd}  1552n 0
+ 1600.3n 0  1602.3n {vdd}  1650n {vdd}  1652n 0 )
RPA     pa_s  pa    30

VPB     pb_s  0     PWL(
+ 0 0  32n 0  34n {vdd}  100n {vdd}  102n 0  150.3n 0  152.3n {vdd}
+ 200n {vdd}  202n 0  250.3n 0  252.3n {vdd}  300n {vdd}  302n 0  350.3n 0
+ 352.3n {vdd}  400n {vdd}  402n 0  450.3n 0  452.3n {vdd}  500n {vdd}
+ 502n 0  550.3n 0  552.3n {vdd}  600n {vdd}  602n 0  650.3n 0
+ 652.3n {vdd}  700n {vdd}  702n 0  750.3n 0  752.3n {vdd}  800n {vdd}
+ 802n 0  850.3n 0  852.3n {vdd}  900n {vdd}  902n 0  950.3n 0
+ 952.3n {vdd}  1000n {vdd}  1002n 0  1050.3n 0  1052.3n {vdd}
+ 1100n {vdd}  1102n 0  1150.3n 0  1152.3n {vdd}  1200n {vdd}  1202n 0
+ 1250.3n 0  1252.3n {vdd}  1300n {vdd}  1302n 0  1350.3n 0  1352.3n {vdd}
+ 1400n {vdd}  1402n 0  1450.3n 0  1452.3n {vdd}  1500n {vdd}  1502n 0
+ 1550.3n 0  1552.3n {vdd}  1600n {vdd}  1602n 0  1650.3n 0  1652.3n {vdd}
+ 2700n {vdd}  2702n 0 )
RPB     pb_s  pb    30

* ----------------------------------------------------------------------
* Output hold
* ----------------------------------------------------------------------
VHOLD   hold  0     PWL(0 0  900n 0  1000n -1.2  1700n -1.2  2200n 0)
RHOLD   hold  vout  10

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
XPUMP   pa pb preb en vout fa fb pwa pwb nwa nwb vdd 0  pump
XWELL   pwa pwb nwa nwb vout 0  pumpwell
XTANK   vout 0  tank

* Gear integration, because with trapezoidal steps ngspice loses its time
* step at a clamp n-well at fast_hot, at a place that moves with small
* changes of the well areas.
.option method=gear

.control
set num_threads=1
save v(vdd) v(vout) v(fa) v(fb) v(pwa) v(pwb) v(nwa) v(nwb) v(en) v(pa) v(pb) i(vhold)
save v(xpump.hi) v(xpump.hib) v(xpump.dis) v(xpump.enb)
tran 0.05n 3000n 0 0.05n

* well junctions, measured from the record
let hi = v(xpump.hi)
let hib = v(xpump.hib)
let dis = v(xpump.dis)
let enb = v(xpump.enb)
write pump.raw vdd vout fa fb pwa pwb nwa nwb en pa pb hi hib dis enb

* charge over six whole cycles at each output level
meas tran q0 integ i(vhold) from=275n to=875n
meas tran q12 integ i(vhold) from=1075n to=1675n
let charge_0v = -q0/6*1e12
let charge_1v2 = -q12/6*1e12
echo "charge_0v_pc = $&charge_0v"
echo "charge_1v2_pc = $&charge_1v2"

* gate stress of the transfer switches and clamps
let sab = vecmax(abs(v(fa) - v(fb)))
let sao = vecmax(abs(v(fa) - v(vout)))
let sbo = vecmax(abs(v(fb) - v(vout)))
let sas = vecmax(abs(v(fa)))
let sbs = vecmax(abs(v(fb)))
let gs = sab
if sao > gs
  let gs = sao
end
if sbo > gs
  let gs = sbo
end
if sas > gs
  let gs = sas
end
if sbs > gs
  let gs = sbs
end
echo "gate_stress_v = $&gs"
.endc

.end
