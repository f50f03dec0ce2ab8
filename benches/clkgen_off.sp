clkgen testbench: disable while PA is high
* ----------------------------------------------------------------------
* clkgen_off.sp  disable during a GCLK high phase
* ----------------------------------------------------------------------

* ---- supply and inputs ---------------------------------------------
VDD   vdd 0 {vdd}
VEN   en_src 0 PWL(0 0 100n 0 102n {vdd} 430n {vdd} 432n 0)
REN   en_src en 1k
VGCLK gclk_src 0 PULSE(0 {vdd} 5n 2n 2n 48n 100n)
RGCLK gclk_src gclk 500

* ---- device under test ---------------------------------------------
XDUT  gclk en pa pb preb vdd 0 clkgen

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

.tran 0.02n 560n

.control
set num_threads=1
save v(vdd) v(en) v(pa) v(pb) v(preb)
run
let half = v(vdd)[0]/2

* EN falls at 431 ns, inside the GCLK high phase of 405 to 455 ns
meas tran t_enoff  when v(en)=half fall=1
meas tran t_paoff  when v(pa)=half fall=last
meas tran pb_off   max v(pb) from=432n to=560n
meas tran preb_off min v(preb) from=432n to=560n
meas tran pa_end   max v(pa) from=460n to=560n
let pa_off_ns = (t_paoff - t_enoff)*1e9
echo "pa_off_ns = $&pa_off_ns"
echo "pb_max_off_v = $&pb_off"
echo "pa_max_end_v = $&pa_end"
echo "preb_min_off_v = $&preb_off"
.endc
.end
