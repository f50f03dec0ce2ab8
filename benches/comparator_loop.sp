comparator supply current at the loop's decision rate
* ----------------------------------------------------------------------
* comparator_loop.sp  comparator supply current at the loop's decision rate
* ----------------------------------------------------------------------

.param phase=0 vhold=0.6 center=0

* supplies and enable
VDD    vdd    0      {vdd}
VSS    vss    0      0
VENS   ens    0      pwl(0 0 1u 0 1.002u {vdd})
REN    ens    en     1k

* MID through the divider's source impedance
* The divider's Thevenin impedance is its two 1.2 Mohm legs in parallel,
* bypassed by its two 1 pF speed-up capacitors, so a pumped cycle's step
* reaches MID at once. Each phase below enables one of the three sources.
VHOLD  source ramp   {vhold*(phase==0)}
VRAMP  ramp   saw    pwl(0 {-8m*(phase==1)} 2u {-8m*(phase==1)} 10u {8m*(phase==1)} 18u {-8m*(phase==1)})
VSAW   saw    0      pulse({center-5.5m*(phase==2)} {center+5.5m*(phase==2)} 0 328n 2n 0 330n)
RDIV   source inp    600k
CDIV   source inp    2p

* clock gate request input
CLATCH out    vss    10f

XCMP   inp    vss    en     out    vdd    vss    comparator

.control
set num_threads=1
save v(inp) v(source) v(out) v(en) v(vdd) i(vdd)

* enable with MID far above the trip point, as at start-up
tran 1n 3u
let half = v(vdd)[0]/2
meas tran out_en_low max v(out) from=0 to=0.95u
meas tran t_en   when v(en)=$&half rise=1
meas tran t_wake when v(out)=$&half rise=1
let wake_ns = (t_wake - t_en)*1e9
set wake_ns = $&wake_ns
set out_en_low_v = $&out_en_low

* trip points from a ramp of 2 mV/us
alterparam phase=1
alterparam vhold=0
reset
tran 5n 18u
let half = v(vdd)[0]/2
meas tran trip_up find v(inp) when v(out)=$&half rise=1 from=2u
meas tran trip_dn find v(inp) when v(out)=$&half fall=1 from=10u
let center = (trip_up + trip_dn)/2
let center_mv = center*1000
set center = $&center
set center_mv = $&center_mv

* sawtooth across both trip points
* MID rises 11 mV in 330 ns (33 mV/us, 20 uA into 300 pF seen through
* the divider) and then steps down by 11 mV, one pumped cycle's share.
* The first 3.3 us settle the bias and the output, then 20 whole periods
* are averaged. A comparator that keeps up makes its 20th decision
* about 6.3 us after its first. The record runs one period longer so that
* the 20th is found at any phase, and the run fails if it never comes.
alterparam phase=2
alterparam center=$center
reset
tran 0.5n 10.3u
let half = v(vdd)[0]/2
meas tran idd_loop avg i(vdd) from=3.3u to=9.9u
meas tran idd_peak min i(vdd) from=3.3u to=9.9u
meas tran rise_first when v(out)=$&half rise=1 td=3.3u
meas tran rise_last  when v(out)=$&half rise=20 td=3.3u
let idd_loop_ua = -idd_loop*1e6
let idd_peak_ua = -idd_peak*1e6
let decisions_us = (rise_last - rise_first)*1e6

echo "wake_ns = $wake_ns"
echo "out_en_low_v = $out_en_low_v"
echo "center_mv = $center_mv"
echo "idd_loop_ua = $&idd_loop_ua"
echo "idd_peak_ua = $&idd_peak_ua"
echo "decisions_us = $&decisions_us"
.endc

.end
