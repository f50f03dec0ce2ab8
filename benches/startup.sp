rail start-up from a supply ramp, with a disable and a second enable
* ----------------------------------------------------------------------
* startup.sp  settling time and well junctions from power-up
* ----------------------------------------------------------------------
.include circuits/negrail.spice
.include benches/rowgate.spice

* Supply ramp, then EN at 3 us, low at 15 us, high again at 17 us
* Each enable lasts 12 us, the 10 us that the startup row allows and 2 us
* in which the settled output must stay inside its band.
VDD    vdd      0  pwl(0 0 2u {vdd})
VROW   rowsup   0  pwl(0 0 2u {vdd})
VCLK   clk_src  0  pulse(0 {vdd} 100n 2n 2n 48n 100n)
RCLK   clk_src  clk 500
VEN    en_src   0  pwl(0 0 3u 0 3.002u {vdd} 15u {vdd} 15.002u 0 17u 0 17.002u {vdd})
REN    en_src   en 1k
VREFS  ref_src  0  pwl(0 0 2u {vref})
RREF   ref_src  vref 1k

* Rail
Xrail  clk en vref vout vdd 0 negrail

* The load runs from 1 us, well before EN, so a disabled rail must hold VOUT at ground
ILOAD  0 load_in pwl(0 0 1u 0 1.1u {iload})
VLOAD  load_in vout 0
Xrow   rowsup row vout rowsup 0 rowgate

* Gear integration, because with trapezoidal steps the lone plate fall after
* the disable hold drives VOUT to -18 V at fast_hot, which no circuit here can do.
.option method=gear

* Step limit of 2 ns, chosen in Time-step convergence of the rail, section 5.
* At 10 ns one time step cleared the clock gate's skip flag with no input
* moving, so a skipped cycle passed (fast_hot, 20 uA, 17.59 us).
.control
set num_threads=1
save v(vout) v(vdd) v(en) v(xrail.fa) v(xrail.fb) v(xrail.pwa) v(xrail.pwb) v(xrail.nwa) v(xrail.nwb)
save v(xrail.xpump.hi) v(xrail.xpump.hib) v(xrail.xpump.dis) v(xrail.xpump.enb) v(xrail.xsense.shift) v(xrail.xsense.shiftb)
tran 1n 29u 0 2n

let fa = v(xrail.fa)
let fb = v(xrail.fb)
let pwa = v(xrail.pwa)
let pwb = v(xrail.pwb)
let nwa = v(xrail.nwa)
let nwb = v(xrail.nwb)
let hi = v(xrail.xpump.hi)
let hib = v(xrail.xpump.hib)
let dis = v(xrail.xpump.dis)
let enb = v(xrail.xpump.enb)
let shift = v(xrail.xsense.shift)
let shiftb = v(xrail.xsense.shiftb)
write startup.raw vout vdd en fa fb pwa pwb nwa nwb hi hib dis enb shift shiftb
.endc
.end
