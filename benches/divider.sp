* ----------------------------------------------------------------------
* divider.sp  divider ratio, current and disabled hold
* ----------------------------------------------------------------------

* supplies and inputs
VDD    vdd    0      {vdd}
VSS    vss    0      0
VREFS  vrefs  0      {vref}
RREF   vrefs  vref   1k
VENS   ens    0      pwl(0 {vdd} 40u {vdd} 40.002u 0)
REN    ens    en     1k

* rail stand-in
* VOUT is forced through 100 ohm until EN falls, then the force is released
* and the load pushes 20 uA into the tank.
VFORCE force  0      pwl(0 -1.2 10u -1.2 10.002u -1.19)
SFORCE force  forcer ens    0      forceswitch on
RFORCE forcer vout   100
.model forceswitch sw(vt=1 vh=0 ron=1 roff=1e12)
CTANK  vout   vss    300p
ILOAD  vss    vout   pwl(0 0 40u 0 40.002u 20u)

* comparator input stand-in
CCMP   mid    vss    10f

XDIV   vout   vref   en     mid    vdd    vss    divider

.control
set num_threads=1
save v(vout) v(vss) v(mid) v(vref) v(xdiv.refend) v(xdiv.shift) v(xdiv.shiftb) i(vrefs)
op
print v(mid) v(xdiv.refend) v(xdiv.shift) i(vrefs)
tran 20n 60u

* figures
meas tran mid_before find v(mid)  at=9.9u
meas tran out_before find v(vout) at=9.9u
meas tran mid_after  find v(mid)  at=39.9u
meas tran out_after  find v(vout) at=39.9u
meas tran iref       find i(vrefs) at=9.9u
meas tran vout_end   find v(vout) at=59.9u
let mid_mv = mid_before*1000
let ratio = (mid_after - mid_before)/(out_after - out_before)
let idiv_ua = -iref*1e6
let vout_off_mv = vout_end*1000

* junctions
* Forward bias of the isolated p-well (VOUT) to each n+ in it and to the
* deep n-well (VSS), and of the substrate to the reference end's n+.
let junction = v(vout) - v(xdiv.shift)
let other = v(vout) - v(xdiv.shiftb)
let junction = (junction + other + abs(junction - other))/2
let other = v(vout) - v(vss)
let junction = (junction + other + abs(junction - other))/2
let other = v(vss) - v(xdiv.refend)
let junction = (junction + other + abs(junction - other))/2
let junction_fwd_v = vecmax(junction)

echo "mid_mv = $&mid_mv"
echo "ratio = $&ratio"
echo "idiv_ua = $&idiv_ua"
echo "vout_off_mv = $&vout_off_mv"
echo "junction_fwd_v = $&junction_fwd_v"
.endc

.end
