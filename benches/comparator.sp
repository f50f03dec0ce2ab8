* ----------------------------------------------------------------------
* comparator.sp  comparator trip points, hysteresis, delay and current
* ----------------------------------------------------------------------

.param ramp=1 vstart=0 vend=0

* supplies and enable
VDD    vdd    0      {vdd}
VSS    vss    0      0
VENS   ens    0      pwl(0 {vdd} 112u {vdd} 112.002u 0)
REN    ens    en     1k

* input through the divider's source impedance
* The divider's Thevenin impedance is its two 1.2 Mohm legs in parallel,
* bypassed by its two 1 pF speed-up capacitors.
VRAMP  source step   pwl(0 {-15m*ramp} 4u {-15m*ramp} 54u {15m*ramp} 104u {-15m*ramp} 110u {15m*ramp})
VSTEP  step   0      pwl(0 {vstart} 2u {vstart} 2.002u {vend})
RDIV   source inp    600k
CDIV   source inp    2p

* clock gate latch input stand-in
CLATCH out    vss    10f

XCMP   inp    vss    en     out    vdd    vss    comparator

.control
set num_threads=1
save v(inp) v(source) v(out) v(vdd) i(vdd)

* trip points from slow ramps
* At 0.6 mV/us the output delay widens the window as read by about 0.1 mV.
tran 10n 116u
let half = v(vdd)[0]/2
meas tran trip_up  find v(inp) when v(out)=$&half rise=1
meas tran trip_dn  find v(inp) when v(out)=$&half fall=1
meas tran idd_far  avg  i(vdd) from=1u to=3u
meas tran out_dis  find v(out) at=115u
let offset_mv = (trip_up + trip_dn)/2*1000
let hyst_mv = (trip_up - trip_dn)*1000
let idd_far_ua = -idd_far*1e6
let out_disabled_v = out_dis
let up_start = trip_up - 3m
let up_end = trip_up + 3m
let dn_start = trip_dn + 3m
let dn_end = trip_dn - 3m

* Keep the results as variables, because each transient opens a new plot.
set offset_mv = $&offset_mv
set hyst_mv = $&hyst_mv
set idd_far_ua = $&idd_far_ua
set out_disabled_v = $&out_disabled_v
set up_start = $&up_start
set up_end = $&up_end
set dn_start = $&dn_start
set dn_end = $&dn_end

* rising output, 3 mV beyond the upper trip
* Each step starts 3 mV on the other side of its trip point. The step limit
* is from Time-step convergence of the rail, section 7.
alterparam ramp=0
alterparam vstart=$up_start
alterparam vend=$up_end
reset
tran 0.5n 3u
let mid = ($up_start + $up_end)/2
let half = v(vdd)[0]/2
meas tran delay_rise trig v(source) val=$&mid rise=1 targ v(out) val=$&half rise=1
meas tran idd_low avg i(vdd) from=1u to=2u
set rise_ns = $&delay_rise
set idd_low = $&idd_low

* falling output, 3 mV beyond the lower trip
alterparam vstart=$dn_start
alterparam vend=$dn_end
reset
tran 0.5n 3u
let mid = ($dn_start + $dn_end)/2
let half = v(vdd)[0]/2
meas tran delay_fall trig v(source) val=$&mid fall=1 targ v(out) val=$&half fall=1
meas tran idd_high avg i(vdd) from=1u to=2u

let rise_ns = $rise_ns*1e9
let fall_ns = delay_fall*1e9
let delay_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns))/2

* supply current 3 mV outside the window, worse state
let idd_low = -$idd_low*1e6
let idd_high = -idd_high*1e6
let idd_ua = (idd_low + idd_high + abs(idd_low - idd_high))/2

echo "offset_mv = $offset_mv"
echo "hyst_mv = $hyst_mv"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "idd_far_ua = $idd_far_ua"
echo "out_disabled_v = $out_disabled_v"
.endc

.end
