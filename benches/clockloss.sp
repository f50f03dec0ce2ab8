rail with the clock lost three times, stopped low and high, long and short
* ----------------------------------------------------------------------
* clockloss.sp  well bias and restart after a lost clock
* ----------------------------------------------------------------------
.include circuits/negrail.spice
.include benches/rowgate.spice

* Clock losses
* CLK is stopped low for the long pause, then high and low for the short
* pause. A low stop falls 60 ns into a cycle and a high stop 20 ns into it,
* and each return lands at the same phase, so CLK keeps whole pulses. The
* long pause outlasts the minimum off time at slow_cold (6.2 us), so ENR
* rises on the first edge after it. The gaps after the first two returns
* hold the restart at slow_cold (7.8 us after the long pause, 13.2 us after
* a short one), so each loss starts from a settled rail. The record ends
* once ENR has risen after the last loss (5.5 us after its return at
* slow_cold), because no row reads that restart.
.param lost    = 8u
.param brief   = 1.2u
.param settle  = 9u
.param restart = 14.2u
.param held    = 7u
.param stop1   = 6.06u
.param back1   = {stop1 + lost}
.param stop2   = {back1 + settle - 40n}
.param back2   = {stop2 + brief}
.param stop3   = {back2 + restart + 40n}
.param back3   = {stop3 + brief}
.param tend    = {back3 + held}
.csparam tend  = {tend}

* Supplies and references
VDD    vdd       0  {vdd}
VROW   rowsup    0  {vdd}
VCLK   clk_run   0  pulse(0 {vdd} 100n 2n 2n 48n 100n)
VMASK  clk_mask  0  pwl(0 0 {stop1} 0 {stop1+2n} 1 {back1} 1 {back1+2n} 0
+                       {stop2} 0 {stop2+2n} 1 {back2} 1 {back2+2n} 0
+                       {stop3} 0 {stop3+2n} 1 {back3} 1 {back3+2n} 0)
VHELD  clk_held  0  pwl(0 0 {stop2} 0 {stop2+2n} 1 {back2} 1 {back2+2n} 0)
BCLK   clk_src   0  v = v(clk_run) * (1 - v(clk_mask)) + {vdd} * v(clk_held)
RCLK   clk_src   clk     500
VEN    en_src    0  pwl(0 0 2n {vdd})
REN    en_src    en      1k
VREFS  ref_src   0  {vref}
RREF   ref_src   vref    1k

* Rail
Xrail  clk en vref vout vdd 0 negrail

* DC load and a row gate held at the rail
ILOAD  0 load_in {iload}
VLOAD  load_in vout 0
Xrow   rowsup row vout rowsup 0 rowgate

* Settled start, as in the rail bench
.ic v(vout)=-1.2

* Gear integration, for the same reason as in the rail bench
.option method=gear

* Step limit of 2 ns, as in the rail bench (Time-step convergence of the
* rail, section 5)
.control
set num_threads=1
save v(vout) v(vdd) v(clk) v(xrail.enr) v(xrail.fa) v(xrail.fb) v(xrail.pwa) v(xrail.pwb) v(xrail.nwa) v(xrail.nwb)
save v(xrail.xpump.hi) v(xrail.xpump.hib) v(xrail.xpump.dis) v(xrail.xpump.enb) v(xrail.xsense.shift) v(xrail.xsense.shiftb)
tran 1n $&tend 0 2n

let enr = v(xrail.enr)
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
write clockloss.raw vout vdd clk enr fa fb pwa pwb nwa nwb hi hib dis enb shift shiftb
.endc
.end
