rail powered up with EN tied to the supply, then powered down and up again or not
* ----------------------------------------------------------------------
* powerup.sp  well junctions and start-up with EN following the supply
* ----------------------------------------------------------------------
.include circuits/negrail.spice
.include benches/rowgate.spice
.include benches/drive.spice

* The supply rises from 0 V in tramp. With again = 1 it falls to 0 V over
* 1 us from 12 us after the ramp, stays off for 2 us and rises again over
* 1 us; with again = 0 the record ends 12 us after the ramp. Each arrival
* is followed by the 10 us that the start-up row allows and 2 us in which
* the settled output must stay inside its band.
.param tdown = {tramp + 12u}
.param tback = {tdown + 3u}
.param tend  = {again > 0.5 ? tback + 1u + 12u : tramp + 12u}
.csparam tend = {tend}
VDDS   vdd_src   0  pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+1u} 0 {tback} 0 {tback+1u} {vdd})
RDD    vdd_src   vdd  0.5
VREFS  ref_src   0  {vref}
RREF   ref_src   vref 100

* CLK and EN, each from a pair of 5 V inverters on the supply. EN's input
* is tied to the supply, so EN follows it.
VCLK   clk_src   0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
BCLK   clk_in    0  v = min(v(clk_src), v(vdd))
XDCLK  clk_in    clk  vdd 0  drive
XDEN   vdd       en   vdd 0  drive

* Rail
Xrail  clk en vref vout vdd 0 negrail

* 10 uA of DC load scaled with the supply, and a row gate held at the rail
BLOAD  0 vout  i = {iload} * max(v(vdd), 0) / {vdd}
Xrow   vdd row vout vdd 0 rowgate

* Gear integration and a 2 ns step limit, as in the startup bench
.option method=gear

.control
set num_threads=1
save v(vout) v(vdd) v(en) v(xrail.enr) v(xrail.pa) v(xrail.pb) v(xrail.fa) v(xrail.fb) v(xrail.pwa) v(xrail.pwb) v(xrail.nwa) v(xrail.nwb)
save v(xrail.xpump.hi) v(xrail.xpump.hib) v(xrail.xpump.dis) v(xrail.xpump.enb) v(xrail.xsense.shift) v(xrail.xsense.shiftb)
tran 1n $&tend 0 2n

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
write powerup.raw vout vdd en enr pa pb fa fb pwa pwb nwa nwb hi hib dis enb shift shiftb
.endc
.end
