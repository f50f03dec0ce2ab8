clkgen testbench: plate timing, enable sequence and supply current
* ----------------------------------------------------------------------
* clkgen.sp  plate dead time, enable sequence and current
* ----------------------------------------------------------------------

* ---- supply and inputs ---------------------------------------------
VDD   vdd 0 {vdd}
VEN   en_src 0 PWL(0 0 100n 0 102n {vdd} 1480n {vdd} 1482n 0)
REN   en_src en 1k

* 10 MHz clock with a 3 ns runt at 1205 ns and a 12 ns pulse at 1305 ns.
* GCLK stays low after EN falls, as the clock gate grounds it.
VGCLK gclk_src 0 PWL(
+ 0n 0  5n 0  7n {vdd}  53n {vdd}  55n 0  105n 0
+ 107n {vdd}  153n {vdd}  155n 0  205n 0  207n {vdd}  253n {vdd}
+ 255n 0  305n 0  307n {vdd}  353n {vdd}  355n 0  405n 0
+ 407n {vdd}  453n {vdd}  455n 0  505n 0  507n {vdd}  553n {vdd}
+ 555n 0  605n 0  607n {vdd}  653n {vdd}  655n 0  705n 0
+ 707n {vdd}  753n {vdd}  755n 0  805n 0  807n {vdd}  853n {vdd}
+ 855n 0  905n 0  907n {vdd}  953n {vdd}  955n 0  1005n 0
+ 1007n {vdd}  1053n {vdd}  1055n 0  1105n 0  1107n {vdd}  1153n {vdd}
+ 1155n 0  1205n 0  1207n {vdd}  1208n {vdd}  1210n 0  1305n 0
+ 1307n {vdd}  1313n {vdd}  1315n 0  1405n 0  1407n {vdd}  1453n {vdd}
+ 1455n 0 )
RGCLK gclk_src gclk 500

* ---- device under test ---------------------------------------------
XDUT  gclk en pda pdb preb vdd 0 clkgen
XDRV  pda pdb pa pb vdd 0 platedrv

* ---- pump stand-in --------------------------------------------------
* Each plate drives a 1.8 pF MIM whose top node sees 0.6 pF of switch
* gates and wells. The plate's own bottom-plate and route load is 40 fF.
VLA   pa pa_load 0
XCFA  pa_load fa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
CFA   fa 0 0.6p
CPA   pa_load 0 40f
VLB   pb pb_load 0
XCFB  pb_load fb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
CFB   fb 0 0.6p
CPB   pb_load 0 40f
* four precharge PMOS gates
CPRE  preb 0 50f
RFA   fa 0 100meg
RFB   fb 0 100meg

.tran 0.02n 1560n

.control
set num_threads=1
save v(vdd) v(pa) v(pb) v(preb) v(en) v(gclk) i(vdd) i(vla) i(vlb)
run
let half = v(vdd)[0]/2
let top  = 0.9*v(vdd)[0]
let low  = 0.1*v(vdd)[0]

* ---- enable sequence -----------------------------------------------
meas tran t_en   when v(en)=half rise=1
meas tran t_pb   when v(pb)=half rise=1
meas tran t_pb90 when v(pb)=top rise=1
meas tran t_prl  when v(preb)=half fall=1
meas tran t_prh  when v(preb)=half rise=1
meas tran t_pa1  when v(pa)=half rise=1
let pb_lead_ns = (t_pb - t_en)*1e9
let preb_release_ns = (t_prh - t_pb90)*1e9
let preb_fall_ns = (t_prl - t_en)*1e9
let first_pa_after_preb_ns = (t_pa1 - t_prh)*1e9
echo "pb_lead_ns = $&pb_lead_ns"
echo "preb_release_ns = $&preb_release_ns"
echo "preb_fall_ns = $&preb_fall_ns"
echo "first_pa_after_preb_ns = $&first_pa_after_preb_ns"

* ---- latency ------------------------------------------------------------
meas tran tg2 when v(gclk)=half rise=3
meas tran tpa2 when v(pa)=half rise=2
let gclk_to_pa_ns = (tpa2 - tg2)*1e9
echo "gclk_to_pa_ns = $&gclk_to_pa_ns"

* ---- plate pulses ------------------------------------------------------
let above = v(pa) gt half
let n = length(above)
let rises = above[1,n-1] - above[0,n-2]
let nrise = mean(rises gt 0.5)*(n-1)
echo "pa_pulses = $&nrise"

* ---- disable with PB high ------------------------------------------
* PB holds for about 1 us after EN falls, so it stays high to the end here.
* The lone PB fall is measured by the clkgen_off bench.
meas tran pa_off   max v(pa) from=1482n to=1560n
meas tran pb_held  min v(pb) from=1482n to=1560n
meas tran preb_off min v(preb) from=1482n to=1560n
echo "pa_max_off_v = $&pa_off"
echo "pb_min_held_v = $&pb_held"
echo "preb_min_off_v = $&preb_off"

* ---- supply current over eight whole cycles ---------------------------
meas tran iavg avg i(vdd) from=400n to=1200n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
