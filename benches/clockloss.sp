rail with the clock stopped and restarted
* ----------------------------------------------------------------------
* clockloss.sp  well bias and restart after a lost clock
* ----------------------------------------------------------------------
.include circuits/negrail.spice
.include benches/rowgate.spice

* Clock timing
* CLK runs for 80 cycles, stops at the level clkstop (0 or 1) and returns
* after the pause, at 38 us unless pause is set. Three sources in series:
* the running clock, the held level, and the returning clock. For
* clkstop = 1 the hold rises as the 80th pulse falls, so the two 2 ns
* ramps cancel and CLK stays high from 8.0 us.
.param pause  = 29.95u
.param tstop  = 8.05u
.param tend   = {tstop + pause + 20u}
.csparam tend = {tend}

* Supplies and references
VDD    vdd      0      {vdd}
VROW   rowsup   0      {vdd}
VCLKA  clk_run  0      pulse(0 {vdd} 100n 2n 2n 48n 100n 80)
VCLKB  clk_hold clk_run pwl(0 0 {tstop} 0 {tstop + 2e-9} {vdd*clkstop} {tstop + pause} {vdd*clkstop} {tstop + pause + 2e-9} 0)
VCLKC  clk_src  clk_hold pulse(0 {vdd} {tstop + pause + 50e-9} 2n 2n 48n 100n)
RCLK   clk_src  clk    500
VEN    en_src   0      pwl(0 0 2n {vdd})
REN    en_src   en     1k
VREFS  ref_src  0      {vref}
RREF   ref_src  vref   1k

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

* Step limit of 2 ns. With the rail bench's 10 ns at slow_cold, one 1.3 ns
* step 26 ns after the restart set both skip latches of the clock gate with
* no input moving, so the restart ran at one cycle in two. A 2 ns limit or
* reltol=1e-4 on a copy of that run folder kept them clear.
.control
set num_threads=1
save v(vout) v(vdd) v(clk) v(xrail.enr) v(xrail.fa) v(xrail.fb) v(xrail.pwa) v(xrail.pwb) v(xrail.nwa) v(xrail.nwb)
tran 1n $&tend 0 2n

let enr = v(xrail.enr)
let fa = v(xrail.fa)
let fb = v(xrail.fb)
let pwa = v(xrail.pwa)
let pwb = v(xrail.pwb)
let nwa = v(xrail.nwa)
let nwb = v(xrail.nwb)
write clockloss.raw vout vdd clk enr fa fb pwa pwb nwa nwb
.endc
.end
