rail start-up from a fast supply ramp with EN tied to the supply
* ----------------------------------------------------------------------
* powerup.sp  well junctions through a 0.1 us supply ramp
* ----------------------------------------------------------------------
.include circuits/negrail.spice
.include benches/rowgate.spice

* Supply and reference ramp together in 0.1 us, and EN follows the supply.
* The record holds the 10 us that the startup row allows and 2 us settled.
VDD    vdd      0  pwl(0 0 0.1u {vdd})
VROW   rowsup   0  pwl(0 0 0.1u {vdd})
VCLK   clk_src  0  pulse(0 {vdd} 100n 2n 2n 48n 100n)
RCLK   clk_src  clk 500
REN    vdd      en  1k
VREFS  ref_src  0  pwl(0 0 0.1u {vref})
RREF   ref_src  vref 1k

* Rail
Xrail  clk en vref vout vdd 0 negrail

* DC load from the start, and a row gate held at the rail
ILOAD  0 load_in pwl(0 0 0.1u {iload})
VLOAD  load_in vout 0
Xrow   rowsup row vout rowsup 0 rowgate

* Gear integration and a 2 ns step limit, as in the startup bench
.option method=gear

.control
set num_threads=1
save v(vout) v(vdd) v(en) v(xrail.enr) v(xrail.pa) v(xrail.pb) v(xrail.fa) v(xrail.fb) v(xrail.pwa) v(xrail.pwb) v(xrail.nwa) v(xrail.nwb)
save v(xrail.xpump.hi) v(xrail.xpump.hib) v(xrail.xpump.dis) v(xrail.xpump.enb) v(xrail.xsense.shift) v(xrail.xsense.shiftb)
tran 1n 12.1u 0 2n

let enr = v(xrail.enr)
let pa = v(xrail.pa)
let pb = v(xrail.pb)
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
write startup.raw vout vdd en enr pa pb fa fb pwa pwb nwa nwb hi hib dis enb shift shiftb
.endc
.end
