rail supply current split by block
* ----------------------------------------------------------------------
* supply.sp  supply current of each block in the settled rail
* ----------------------------------------------------------------------
.include benches/rowgate.spice

* Supplies and references
* Each block draws from VDD through its own 0 V source. The wiring is that
* of the top level, with the rail bench's sources and settled start.
VDD    vdd      0  {vdd}
VGATE  vdd      vgate   0
VCLOCK vdd      vclock  0
VPLATE vdd      vplate  0
VPUMP  vdd      vpump   0
VSENSE vdd      vsense  0
VCOMP  vdd      vcomp   0
VROW   rowsup   0  {vdd}
VCLK   clk_src  0  pulse(0 {vdd} 100n 2n 2n 48n 100n)
RCLK   clk_src  clk 500
VEN    en_src   0  pwl(0 0 2n {vdd})
REN    en_src   en 1k
VREFS  ref_src  0  {vref}
RREF   ref_src  vref 1k

* Rail, block by block
Xgate   clk en req gclk enr vgate 0                          clkgate
Xclock  gclk enr pda pdb preb vclock 0                       clkgen
Xplate  pda pdb pa pb vplate 0                               platedrv
Xpump   pa pb preb enr vout fa fb pwa pwb nwa nwb vpump 0    pump
Xwells  pwa pwb nwa nwb vout 0                               pumpwell
Xtank   vout 0                                               tank
Xsense  vout vref enr mid vsense 0                           divider
Xcomp   mid 0 enr req vcomp 0                                comparator

* DC load and a row gate held at the rail
ILOAD  0 load_in {iload}
VLOAD  load_in vout 0
Xrow   rowsup row vout rowsup 0 rowgate

.ic v(vout)=-1.2
.option method=gear
.param tstop = {iload < 1u ? 34u : 16u}
.csparam tstop = {tstop}

* Step limit of 2 ns, chosen in Time-step convergence of the rail, section 5.
* At 10 ns one time step cleared the clock gate's skip flag with no input
* moving, so a skipped cycle passed (fast_hot, 20 uA, 17.59 us).
.control
set num_threads=1
save i(vgate) i(vclock) i(vplate) i(vpump) i(vsense) i(vcomp) i(vdd) i(vload)
tran 1n $&tstop 0 2n

* Averages over the rail bench's window, from 6 us to the end
meas tran igate  avg i(vgate)  from=6u to=$&tstop
meas tran iclock avg i(vclock) from=6u to=$&tstop
meas tran iplate avg i(vplate) from=6u to=$&tstop
meas tran ipump  avg i(vpump)  from=6u to=$&tstop
meas tran isense avg i(vsense) from=6u to=$&tstop
meas tran icomp  avg i(vcomp)  from=6u to=$&tstop
meas tran itotal avg i(vdd)    from=6u to=$&tstop
meas tran iout   avg i(vload)  from=6u to=$&tstop
let gate_ua = igate*1e6
let clkgen_ua = iclock*1e6
let platedrv_ua = iplate*1e6
let pump_ua = ipump*1e6
let divider_ua = isense*1e6
let comparator_ua = icomp*1e6
let total_ua = -itotal*1e6
let load_ua = iout*1e6
echo "clkgate_ua = $&gate_ua"
echo "clkgen_ua = $&clkgen_ua"
echo "platedrv_ua = $&platedrv_ua"
echo "pump_ua = $&pump_ua"
echo "divider_ua = $&divider_ua"
echo "comparator_ua = $&comparator_ua"
echo "total_ua = $&total_ua"
echo "load_ua = $&load_ua"
.endc
.end
