row-gate steps at four phases of the ripple
* ----------------------------------------------------------------------
* step.sp  excursion and recovery after row-gate steps
* ----------------------------------------------------------------------
.include circuits/negrail.spice
.include benches/rowgate.spice

* Step timing
* The ripple period is estimated from the budgeted output step of 25 mV
* on 300 pF. Each step restarts the ripple with a burst, so the gaps after
* the first step grow by a quarter period to land the steps at different
* phases. The phase that each step met is printed by the measurement.
.param period = {300p * 25m / (iload + 1u)}
.param prior  = {max(3u, 3 * period)}
.param t1     = {6u + prior}
.param t2     = {t1 + 2.5u}
.param t3     = {t2 + 2.5u + 0.25 * period}
.param t4     = {t3 + 2.5u + 0.50 * period}
.param tend   = {t4 + 2.8u}
.csparam tend = {tend}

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

* DC load
ILOAD  0 load_in {iload}
VLOAD  load_in vout 0

* Row gate pulses to the supply for 300 ns, the return to the rail is the step
VCTL   ctl 0 pwl(0 {vdd}
+ {t1} {vdd} {t1+2n} 0 {t1+300n} 0 {t1+302n} {vdd}
+ {t2} {vdd} {t2+2n} 0 {t2+300n} 0 {t2+302n} {vdd}
+ {t3} {vdd} {t3+2n} 0 {t3+300n} 0 {t3+302n} {vdd}
+ {t4} {vdd} {t4+2n} 0 {t4+300n} 0 {t4+302n} {vdd})
BROW   row_in 0 v = v(vout) + v(ctl) * (v(rowsup) - v(vout)) / v(rowsup)
Xrow   row_in row vout rowsup 0 rowgate

* Gear integration, because with trapezoidal steps the output at fast_hot
* runs away below -5 V within a few microseconds, which no circuit here can do.
.option method=gear

* Settled start
* The operating point holds VOUT at the setpoint with EN low, and EN rises
* at once, so the divider's discharge switch acts only during the edge.
.ic v(vout)=-1.2

* Step limit of 2 ns, chosen in Time-step convergence of the rail, section 5.
* At 10 ns one time step cleared the clock gate's skip flag with no input
* moving, so a skipped cycle passed (fast_hot, 20 uA, 17.59 us).
.control
set num_threads=1
save v(vout) v(vdd) v(row) v(xrail.gclk)
tran 1n $&tend 0 2n

let gclk = v(xrail.gclk)
write step.raw vout vdd row gclk
.endc
.end
