clockpump testbench: plate drive charge against the real pump
* ----------------------------------------------------------------------
* clockpump.sp  clock path and pump charge transfer at -1.2 V
* ----------------------------------------------------------------------

* ---- supplies, one source per block ----------------------------------
VDD   vdd 0 {vdd}
VSC   vdd vdd_clock 0
VSP   vdd vdd_plate 0
VSM   vdd vdd_pump  0

* ---- inputs ------------------------------------------------------------
VEN   en_src 0 PWL(0 0 50n 0 52n {vdd})
REN   en_src en 1k
VGCLK gclk_src 0 PULSE(0 {vdd} 5n 2n 2n 48n 100n)
RGCLK gclk_src gclk 500

* ---- clock path --------------------------------------------------------
XCLK  gclk en pda pdb preb vdd_clock 0 clkgen
XDRV  pda pdb pa pb vdd_plate 0 platedrv

* ---- pump and tank, output held at -1.2 V -----------------------------
XPUMP pa pb preb en vout fa fb pwa pwb nwa nwb vdd_pump 0 pump
XWELL pwa pwb nwa nwb vout 0 pumpwell
XTANK vout 0 tank
VHOLD hold 0 -1.2
RHOLD hold vout 10

.ic v(vout)=-1.2

.control
set num_threads=1
save i(vdd) i(vsc) i(vsp) i(vsm) i(vhold)
* Step limit from Time-step convergence of the rail, section 7
tran 0.2n 1610n 0 0.2n

* ---- charge over ten whole cycles -------------------------------------
* The enable sequence ends near 100 ns, and the output has settled from its
* first cycles by 600 ns.
let ncycle = 10
meas tran qout  integ i(vhold) from=605n to=1605n
meas tran qdd   integ i(vdd)   from=605n to=1605n
meas tran qclk  integ i(vsc)   from=605n to=1605n
meas tran qdrv  integ i(vsp)   from=605n to=1605n
meas tran qpump integ i(vsm)   from=605n to=1605n

let q_out_pc      = -qout/ncycle*1e12
let q_in_pc       = -qdd/ncycle*1e12
let transfer_pct  = 100*q_out_pc/q_in_pc
let q_clkgen_pc   = qclk/ncycle*1e12
let q_platedrv_pc = qdrv/ncycle*1e12
let q_pump_pc     = qpump/ncycle*1e12
echo "q_out_pc = $&q_out_pc"
echo "q_in_pc = $&q_in_pc"
echo "transfer_pct = $&transfer_pct"
echo "q_clkgen_pc = $&q_clkgen_pc"
echo "q_platedrv_pc = $&q_platedrv_pc"
echo "q_pump_pc = $&q_pump_pc"
.endc
.end
