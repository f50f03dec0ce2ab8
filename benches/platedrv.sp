platedrv testbench: plate dead time into the pump
* ----------------------------------------------------------------------
* platedrv.sp  plate dead time on every edge, real plate load
* ----------------------------------------------------------------------

* ---- supply and inputs ----------------------------------------------
VDD   vdd 0 {vdd}
VEN   en_src 0 PWL(0 0 50n 0 52n {vdd})
REN   en_src en 1k
VGCLK gclk_src 0 PULSE(0 {vdd} 5n 2n 2n 48n 100n)
RGCLK gclk_src gclk 500

* ---- phases from the clock generator, plates into the pump ------------
XCLK  gclk en pda pdb preb vdd 0 clkgen
XDUT  pda pdb pa pb vdd 0 platedrv
XPUMP pa pb preb en vout fa fb pwa pwb nwa nwb vdd 0 pump
XWELL pwa pwb nwa nwb vout 0 pumpwell
XTANK vout 0 tank
VHOLD hold 0 -1.2
RHOLD hold vout 10

.ic v(vout)=-1.2

.control
set num_threads=1
save v(vdd) v(pa) v(pb)
tran 0.02n 1600n 0 0.02n

* ---- time with both plates low or both high, edge by edge -------------
* On a clean edge the both-low time is the dead time between the 50 %
* points. Time with both high counts as a negative dead time.
let half = v(vdd)[0]/2
let blo = (v(pa) lt half)*(v(pb) lt half)
let bhi = (v(pa) gt half)*(v(pb) gt half)
let dmin = 1
let dmax = -1
let nedge = 0
let k = 2
while k le 15
  let t1 = (k*100 + 6)*1e-9
  let t2 = (k*100 + 46)*1e-9
  let t3 = (k*100 + 56)*1e-9
  let t4 = (k*100 + 96)*1e-9
  meas tran lo1 integ blo from=$&t1 to=$&t2
  meas tran hi1 integ bhi from=$&t1 to=$&t2
  meas tran lo2 integ blo from=$&t3 to=$&t4
  meas tran hi2 integ bhi from=$&t3 to=$&t4
  let d1 = (lo1 - hi1)*1e9
  let d2 = (lo2 - hi2)*1e9
  if hi1 gt 0
    let d1 = -hi1*1e9
  end
  if hi2 gt 0
    let d2 = -hi2*1e9
  end
  let dmin = min(dmin, d1)
  let dmin = min(dmin, d2)
  let dmax = max(dmax, d1)
  let dmax = max(dmax, d2)
  echo "dead_ns = $&d1"
  echo "dead_ns = $&d2"
  let nedge = nedge + 2
  let k = k + 1
end
echo "edges = $&nedge"
echo "dead_min_ns = $&dmin"
echo "dead_max_ns = $&dmax"

* ---- plate edges, 10 to 90 % ------------------------------------------
let top = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
meas tran ta10 when v(pa)=low rise=last
meas tran ta90 when v(pa)=top rise=last
meas tran tf90 when v(pa)=top fall=last
meas tran tf10 when v(pa)=low fall=last
let pa_rise_ns = (ta90 - ta10)*1e9
let pa_fall_ns = (tf10 - tf90)*1e9
echo "pa_rise_ns = $&pa_rise_ns"
echo "pa_fall_ns = $&pa_fall_ns"
.endc
.end
