rail at a DC load, settled from the setpoint
* ----------------------------------------------------------------------
* rail.sp  mean output, ripple and supply current
* ----------------------------------------------------------------------
.include circuits/negrail.spice
.include benches/rowgate.spice

* Supplies and references
VDD    vdd      0  {vdd}
VROW   rowsup   0  {vdd}
VCLK   clk_src  0  pulse(0 {vdd} 100n 2n 2n 48n 100n)
RCLK   clk_src  clk 500
VEN    en_src   0  pwl(0 0 2n {vdd})
REN    en_src   en 1k
VREFS  ref_src  0  {vref}
RREF   ref_src  vref 1k

* Rail
Xrail  clk en vref vout vdd 0 negrail

* DC load and a row gate held at the rail
ILOAD  0 load_in {iload}
VLOAD  load_in vout 0
Xrow   rowsup row vout rowsup 0 rowgate

* Settled start
* The operating point holds VOUT at the setpoint with EN low, and EN rises
* at once, so the divider's discharge switch acts only during the edge.
.ic v(vout)=-1.2

* Gear integration, because with trapezoidal steps the output at fast_hot
* runs away below -5 V within a few microseconds, which no circuit here can do.
.option method=gear

* Record length
* At no load the ripple period nears 10 us, so the record is longer to
* hold at least two whole periods after the 6 us of settling. Under load
* the window of about 9 us holds 13 to 19 periods, and the 22 us record
* read the mean within 0.11 mV of it (CI run time of the rail, section 4.1).
.param tstop = {iload < 1u ? 34u : 16u}
.csparam tstop = {tstop}

* Step limit of 2 ns, chosen in Time-step convergence of the rail, section 5.
* At 10 ns one time step cleared the clock gate's skip flag with no input
* moving, so a skipped cycle passed (fast_hot, 20 uA, 17.59 us).
.control
set num_threads=1
save v(vout) v(vdd) v(xrail.gclk) v(xrail.fa) v(xrail.fb) i(vdd) i(vload)
save v(xrail.pwa) v(xrail.pwb) v(xrail.nwa) v(xrail.nwb) v(xrail.enr) v(xrail.preb)
save v(xrail.xpump.dis) v(xrail.xpump.enb) v(xrail.xpump.hi) v(xrail.xpump.hib)
tran 1n $&tstop 0 2n

let idd = -i(vdd)
let iload = i(vload)
let gclk = v(xrail.gclk)
let fa = v(xrail.fa)
let fb = v(xrail.fb)
let pwa = v(xrail.pwa)
let pwb = v(xrail.pwb)
let nwa = v(xrail.nwa)
let nwb = v(xrail.nwb)
let en = v(xrail.enr)
let preb = v(xrail.preb)
let dis = v(xrail.xpump.dis)
let enb = v(xrail.xpump.enb)
let hi = v(xrail.xpump.hi)
let hib = v(xrail.xpump.hib)
write rail.raw vout vdd gclk fa fb idd iload pwa pwb nwa nwb en preb dis enb hi hib
.endc
.end
