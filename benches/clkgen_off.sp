clkgen testbench: disable hold and lone PB fall
* ----------------------------------------------------------------------
* clkgen_off.sp  disable during a GCLK high phase
* ----------------------------------------------------------------------

* ---- supply and inputs ---------------------------------------------
* GCLK falls with EN, as the clock gate grounds it while EN is low
VDD   vdd 0 {vdd}
VEN   en_src 0 PWL(0 0 100n 0 102n {vdd} 430n {vdd} 432n 0)
REN   en_src en 1k
VGCLK gclk_src 0 PWL(
+ 0n 0  5n 0  7n {vdd}  53n {vdd}  55n 0  105n 0
+ 107n {vdd}  153n {vdd}  155n 0  205n 0  207n {vdd}  253n {vdd}
+ 255n 0  305n 0  307n {vdd}  353n {vdd}  355n 0  405n 0
+ 407n {vdd}  430n {vdd}  432n 0 )
RGCLK gclk_src gclk 500

* ---- device under test ---------------------------------------------
XDUT  gclk en pda pdb preb vdd 0 clkgen
XDRV  pda pdb pa pb vdd 0 platedrv

* ---- pump stand-in --------------------------------------------------
XCFA  pa fa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
CFA   fa 0 0.6p
CPA   pa 0 40f
XCFB  pb fb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
CFB   fb 0 0.6p
CPB   pb 0 40f
CPRE  preb 0 50f
RFA   fa 0 100meg
RFB   fb 0 100meg

* Step limit from Time-step convergence of the rail, section 7
.tran 0.2n 2400n 0 0.2n

.control
set num_threads=1
save v(vdd) v(en) v(pa) v(pb) v(preb)
run
let half = v(vdd)[0]/2

* ---- GCLK-low state at EN low --------------------------------------
* EN falls at 431 ns inside a GCLK high phase: PA falls and PB rises at once
meas tran t_enoff when v(en)=half fall=1
meas tran t_paoff when v(pa)=half fall=last
meas tran t_pbon  when v(pb)=half rise=last
let pa_off_ns = (t_paoff - t_enoff)*1e9
let pb_on_ns  = (t_pbon - t_enoff)*1e9
echo "pa_off_ns = $&pa_off_ns"
echo "pb_on_ns = $&pb_on_ns"

* ---- hold, then PB falls alone -------------------------------------
meas tran t_pboff when v(pb)=half fall=last
let pb_hold_ns = (t_pboff - t_enoff)*1e9
let t_hold_end = t_pboff - 50e-9
meas tran pb_hold_min min v(pb) from=460n to=$&t_hold_end
meas tran pa_off max v(pa) from=$&t_hold_end to=2400n
meas tran pb_end max v(pb) from=2300n to=2400n
meas tran preb_off min v(preb) from=432n to=2400n
echo "pb_hold_ns = $&pb_hold_ns"
echo "pb_min_hold_v = $&pb_hold_min"
echo "pa_max_off_v = $&pa_off"
echo "pb_max_end_v = $&pb_end"
echo "preb_min_off_v = $&preb_off"
.endc
.end
