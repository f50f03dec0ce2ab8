comparator offset from slow ramps, for the mismatch samples
* ----------------------------------------------------------------------
* comparator_offset.sp  comparator trip points under mismatch
* ----------------------------------------------------------------------

* supplies and enable, as in the comparator bench
VDD    vdd    0      {vdd}
VSS    vss    0      0
VENS   ens    0      pwl(0 {vdd} 112u {vdd} 112.002u 0)
REN    ens    en     1k

* input through the divider's source impedance, as in the comparator bench
VRAMP  source step   pwl(0 -15m 4u -15m 54u 15m 104u -15m 110u 15m)
VSTEP  step   0      pwl(0 0 2u 0 2.002u 0)
RDIV   source inp    600k
CDIV   source inp    2p

* clock gate latch input stand-in
CLATCH out    vss    10f

XCMP   inp    vss    en     out    vdd    vss    comparator

* Only the offset is read from the mismatch samples, so the delay steps of
* the comparator bench are left out. The first transient is that bench's own,
* so each seed gives the same offset in both.
.control
set num_threads=1
save v(inp) v(source) v(out) v(vdd) i(vdd)
tran 10n 116u
let half = v(vdd)[0]/2
meas tran trip_up  find v(inp) when v(out)=$&half rise=1
meas tran trip_dn  find v(inp) when v(out)=$&half fall=1
let offset_mv = (trip_up + trip_dn)/2*1000
echo "offset_mv = $&offset_mv"
.endc

.end
