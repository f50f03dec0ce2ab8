rail re-enabled after an EN-low time, at a set phase of EN against CLK
* ----------------------------------------------------------------------
* reenable.sp  well junctions from a re-enable through EN
* ----------------------------------------------------------------------
.include circuits/negrail.spice
.include benches/rowgate.spice
.include benches/drive.spice

* EN rises at 0.3 us, falls at 7 us and rises again after the EN-low time
* enlow, at phase after a falling edge of CLK. CLK falls at every whole
* 100 ns, so a phase of 50 ns is together with a rising edge. The record
* ends 3 us after the re-enable, which holds the first plate edges and the
* part of the start-up where the clamp n-wells lag their nodes. Read on
* the first enable of the same records at fast_hot, the start-up from 3 us
* on stays at or below 0.19 V against 0.245 V before it.
.param tlow   = {enlow}
.param tphase = {phase}
.param ton    = 0.3u
.param toff   = 7u
.param tagain = {toff + tlow + tphase}
.param tend   = {tagain + 3u}
.csparam tend = {tend}

* Supply and reference through their source resistances
VDDS   vdd_src   0  {vdd}
RDD    vdd_src   vdd  0.5
VROW   rowsup    0  {vdd}
VREFS  ref_src   0  {vref}
RREF   ref_src   vref 100

* CLK and EN, each from a pair of 5 V inverters on the supply with 1 ns
* source edges
VCLK   clk_src   0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
XDCLK  clk_src   clk  vdd 0  drive
VEN    en_src    0  pwl(0 0 {ton} 0 {ton+1n} {vdd} {toff} {vdd} {toff+1n} 0 {tagain} 0 {tagain+1n} {vdd})
XDEN   en_src    en   vdd 0  drive

* Rail
Xrail  clk en vref vout vdd 0 negrail

* DC load and a row gate held at the rail
ILOAD  0 load_in {iload}
VLOAD  load_in vout 0
Xrow   rowsup row vout rowsup 0 rowgate

* Gear integration and a 2 ns step limit, as in the startup bench
.option method=gear

.control
set num_threads=1
save v(vout) v(vdd) v(en) v(clk) v(xrail.enr) v(xrail.preb) v(xrail.pa) v(xrail.pb)
save v(xrail.fa) v(xrail.fb) v(xrail.pwa) v(xrail.pwb) v(xrail.nwa) v(xrail.nwb)
save v(xrail.xpump.hi) v(xrail.xpump.hib) v(xrail.xpump.dis) v(xrail.xsense.shift) v(xrail.xsense.shiftb)
tran 1n $&tend 0 2n

let enr = v(xrail.enr)
let preb = v(xrail.preb)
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
let shift = v(xrail.xsense.shift)
let shiftb = v(xrail.xsense.shiftb)
write reenable.raw vout vdd en clk enr preb pa pb fa fb pwa pwb nwa nwb hi hib dis shift shiftb
.endc
.end
