clkgate testbench: whole cycles and the alternate-cycle rule
* ----------------------------------------------------------------------
* clkgate.sp  whole-cycle gating and skip rule check
* ----------------------------------------------------------------------

* ---- supply and inputs ---------------------------------------------
VDD   vdd 0 {vdd}
VCLK  clk_src 0 PULSE(0 {vdd} 5n 2n 2n 48n 100n)
RCLK  clk_src clk 500
VEN   en_src 0 PWL(0 0 50n 0 52n {vdd} 2460n {vdd} 2462n 0 2540n 0 2542n {vdd})
REN   en_src en 1k

* CLK rises at 100k+6 ns and falls at 100k+56 ns (50 % points).
* REQ falls mid-high in cycles 4 and 10, rises mid-high in cycle 12,
* pulses inside a low phase (1460 ns), across a rising edge (1600 ns)
* and inside a high phase (1820 ns). REQ is still low when EN rises
* again at 2541 ns, and that low must not arm the skip rule. From 2900 ns
* REQ asks for one cycle in three, as the loop does at 20 uA, for the
* supply current.
VREQ  req_src 0 PWL(0 {vdd} 430n {vdd} 432n 0 580n 0 582n {vdd}
+ 1030n {vdd} 1032n 0 1225n 0 1227n {vdd} 1330n {vdd} 1332n 0
+ 1460n 0 1462n {vdd} 1490n {vdd} 1492n 0
+ 1580n 0 1582n {vdd} 1620n {vdd} 1622n 0
+ 1820n 0 1822n {vdd} 1840n {vdd} 1842n 0
+ 1950n 0 1952n {vdd} 2380n {vdd} 2382n 0 2578n 0 2580n {vdd}
+ 2840n {vdd} 2842n 0
+ 2920n 0 2922n {vdd} 3040n {vdd} 3042n 0
+ 3220n 0 3222n {vdd} 3340n {vdd} 3342n 0
+ 3520n 0 3522n {vdd} 3640n {vdd} 3642n 0
+ 3820n 0 3822n {vdd} 3940n {vdd} 3942n 0
+ 4120n 0 4122n {vdd} 4240n {vdd} 4242n 0
+ 4420n 0 4422n {vdd} 4540n {vdd} 4542n 0
+ 4720n 0 4722n {vdd} 4840n {vdd} 4842n 0
+ 5020n 0 5022n {vdd} 5140n {vdd} 5142n 0
+ 5320n 0 5322n {vdd} 5440n {vdd} 5442n 0
+ 5620n 0 5622n {vdd} 5740n {vdd} 5742n 0)
RREQ  req_src req 1k

* ---- device under test ---------------------------------------------
XDUT  clk en req gclk enr vdd 0 clkgate

* clkgen's GCLK input, two 0.42 um gates (2 fF), and 6 fF of route
CGCLK gclk 0 8f

* EN inputs of clkgen, pump, divider and comparator, 15.7 um2 of gate
* (about 60 fF with overlaps), and 20 fF of route
CENR  enr 0 80f

* Step limit from Time-step convergence of the rail, section 7
.tran 0.2n 5950n

.control
set num_threads=1
save v(vdd) v(clk) v(en) v(gclk) v(req) v(enr) v(xdut.timeh) v(xdut.timel) i(vdd)
run
write g.raw v(clk) v(gclk) v(req) i(vdd)
let half = v(vdd)[0]/2

* ---- passed cycles against the expected pattern ----------------------
compose expect values 1 1 1 1 0 1 0 1 0 1 0 0 1 0 0 1 0 0 0 1 0 1 0 0 0 1 1 1 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0
let ncycle = length(expect)
let errors = 0
let passed = 0
let k = 1
while k le ncycle
  let tmid = (k*100 + 30)*1e-9
  meas tran gmid find v(gclk) at=$&tmid
  let got = gmid gt half
  let passed = passed + got
  if got ne expect[k-1]
    let errors = errors + 1
    echo "mismatch in cycle $&k"
  end
  let k = k + 1
end
let nexpect = mean(expect)*ncycle

* ---- pulse widths ----------------------------------------------------
let above = v(gclk) gt half
let n = length(above)
let rises = above[1,n-1] - above[0,n-2]
let npulse = mean(rises gt 0.5)*(n-1)
let runts = 0
let wmin = 1
let k = 1
while k le npulse
  meas tran tr when v(gclk)=half rise=$&k
  meas tran tf when v(gclk)=half fall=$&k
  let width = (tf - tr)*1e9
  if width lt 40
    let runts = runts + 1
  end
  if width lt wmin*1e9
    let wmin = width*1e-9
  end
  let k = k + 1
end
let errors = errors + abs(npulse - nexpect)
let width_min_ns = wmin*1e9

* ---- delay and current -----------------------------------------------
meas tran tclk  when v(clk)=half rise=2
meas tran tgclk when v(gclk)=half rise=1
let clk_to_gclk_ns = (tgclk - tclk)*1e9
meas tran tenf  when v(en)=half fall=1
meas tran tenrf when v(enr)=half fall=1
meas tran tenr  when v(en)=half rise=2
meas tran tenrr when v(enr)=half rise=2
let en_to_enr_fall_ns = (tenrf - tenf)*1e9
let en_to_enr_rise_ns = (tenrr - tenr)*1e9
meas tran iloop avg i(vdd) from=2900n to=5900n
meas tran iblk  avg i(vdd) from=1846n to=1946n
let idd_ua = -iloop*1e6
let idd_blocked_ua = -iblk*1e6

* ---- missing-clock timers, highest while the clock runs -------------
meas tran thigh max v(xdut.timeh) from=2900n to=5900n
meas tran tlow  max v(xdut.timel) from=2900n to=5900n
let timer_max_v = thigh
if tlow gt thigh
  let timer_max_v = tlow
end

echo "runts = $&runts"
echo "passed = $&passed"
echo "expected = $&nexpect"
echo "pulses = $&npulse"
echo "errors = $&errors"
echo "width_min_ns = $&width_min_ns"
echo "clk_to_gclk_ns = $&clk_to_gclk_ns"
echo "idd_ua = $&idd_ua"
echo "idd_blocked_ua = $&idd_blocked_ua"
echo "en_to_enr_fall_ns = $&en_to_enr_fall_ns"
echo "en_to_enr_rise_ns = $&en_to_enr_rise_ns"
echo "timer_max_v = $&timer_max_v"
.endc
.end
