* ----------------------------------------------------------------------
* pump.spice  cross-coupled negative pump with isolated wells
* ----------------------------------------------------------------------
* Diffusion rule for every MOS: ad = as = 0.29 * w um2 and
* pd = ps = 2 * (w + 0.29) um, one unshared 0.29 um diffusion per side.

.subckt pump PA PB PREB EN VOUT FA FB PWA PWB NWA NWB VDD VSS

* ----------------------------------------------------------------------
* Flying capacitors
* ----------------------------------------------------------------------
* 1.80 pF at tt, top plate on the flying node
XCA     FA    PA    sky130_fd_pr__cap_mim_m3_1  w=29.7  l=30
XCB     FB    PB    sky130_fd_pr__cap_mim_m3_1  w=29.7  l=30

* ----------------------------------------------------------------------
* Transfer switches in isolated p-wells
* ----------------------------------------------------------------------
* 40 um for a transfer time constant under 0.4 ns on 1.8 pF (hand estimate,
* not measured on the bench)
XMNA    VOUT  FB    FA    PWA   sky130_fd_pr__nfet_g5v0d10v5  w=40  l=0.5  ad=11.6  as=11.6  pd=80.58  ps=80.58
XMNB    VOUT  FA    FB    PWB   sky130_fd_pr__nfet_g5v0d10v5  w=40  l=0.5  ad=11.6  as=11.6  pd=80.58  ps=80.58

* ----------------------------------------------------------------------
* Clamps in their own n-wells
* ----------------------------------------------------------------------
XMPA    FA    FB    VSS   NWA   sky130_fd_pr__pfet_g5v0d10v5  w=30  l=0.5  ad=8.7   as=8.7   pd=60.58  ps=60.58
XMPB    FB    FA    VSS   NWB   sky130_fd_pr__pfet_g5v0d10v5  w=30  l=0.5  ad=8.7   as=8.7   pd=60.58  ps=60.58

* ----------------------------------------------------------------------
* Disable level shifter
* ----------------------------------------------------------------------
* DIS sits at VOUT while EN is high. While EN is low it sits a diode drop
* above VOUT, so a tie that it gates joins a p-well only to a flying node
* below VOUT and never lifts the well above VOUT. The diode is fed from VDD,
* because VOUT reaches ground while disabled. XCKICK lifts DIS within a
* nanosecond of HIB rising. The NMOS sit in an isolated p-well at VOUT.
XLEP    ENB   EN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XLEN    ENB   EN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5  w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
XLSPA   HIB   EN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XLSPB   HI    ENB   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
* long, so that the PMOS win at 3.0 V
XLSNA   HI    HIB   VOUT  VOUT  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.122  as=0.122  pd=1.42   ps=1.42
XLSNB   HIB   HI    VOUT  VOUT  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.122  as=0.122  pd=1.42   ps=1.42
* about 2 uA into the diode, drawn only while disabled
XDSU    DIS   HI    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDSR    DIS   DIS   VOUT  VOUT  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
XDSD    DIS   HI    VOUT  VOUT  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XCKICK  DIS   HIB   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* Gate capacitance that holds HIB near VDD as HI and EN rise at an enable
* with VOUT already low. Without it the edges lift HIB into XLSPA's drain
* junction, 0.68 V over VDD, and XLSNA's gate sits 5.46 V over VOUT.
XHOLD   VOUT  HIB   VOUT  VOUT  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------
* P-well ties
* ----------------------------------------------------------------------
* to the flying node while it transfers
XTPA1   PWA   FB    FA    PWA   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XTPB1   PWB   FA    FB    PWB   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* to VOUT while the flying node is high
XTPA2   PWA   FA    VOUT  PWA   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XTPB2   PWB   FB    VOUT  PWB   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* to the flying node while disabled and below VOUT
* Off while enabled, since its gate is at VOUT. After a disable the high
* plate falls alone and takes its node below VOUT while the other node is
* low, so this tie carries the well down with it.
XTPA3   PWA   DIS   FA    PWA   sky130_fd_pr__nfet_g5v0d10v5  w=8   l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
XTPB3   PWB   DIS   FB    PWB   sky130_fd_pr__nfet_g5v0d10v5  w=8   l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ----------------------------------------------------------------------
* Flying node release
* ----------------------------------------------------------------------
* While disabled, each flying node is lifted with VOUT as the divider's
* discharge switch takes VOUT to ground, because the transfer switch stops
* a threshold below ground. A node left there would turn on the other
* branch's n-well tie when the last plate falls. Narrow, since while
* enabled it conducts from VSS for the few hundred picoseconds that a
* falling node spends below VOUT.
XRLA    VSS   DIS   FA    PWA   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XRLB    VSS   DIS   FB    PWB   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ----------------------------------------------------------------------
* N-well ties
* ----------------------------------------------------------------------
* to the flying node while it is clamped
XTNA1   NWA   FB    FA    NWA   sky130_fd_pr__pfet_g5v0d10v5  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
XTNB1   NWB   FA    FB    NWB   sky130_fd_pr__pfet_g5v0d10v5  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58

* to VSS while the flying node is low
* 0.6 um long for a higher threshold, so that while the node rests near
* VOUT in start-up this tie leaks less than the third tie and the well
* rests near the other node's high level. Not longer, because its gate
* overlap couples the node's fall into the well and a longer channel turns
* it on later, so the well dips further below the substrate; not narrower,
* for the plate dead time at slow_cold (0.315 ns at 18 um).
XTNA2   NWA   FA    VSS   NWA   sky130_fd_pr__pfet_g5v0d10v5  w=24  l=0.6  ad=6.96  as=6.96  pd=48.58  ps=48.58
XTNB2   NWB   FB    VSS   NWB   sky130_fd_pr__pfet_g5v0d10v5  w=24  l=0.6  ad=6.96  as=6.96  pd=48.58  ps=48.58

* to the other flying node while this one is low
* With VOUT near ground the tie to VSS leaves the n-well only a threshold
* above ground, and the next rise forward-biases the clamp's drain before
* the tie to the flying node turns on. This tie holds the well near the
* other node's high level instead. Both sit in the precharge switches'
* n-well on VDD, because in a clamp n-well the other node's p+ is forward
* biased each time that node rises while the tie to VSS holds the well.
* 12 um against the 24 um tie to VSS, since on VDD its threshold rises most
* just when it is needed, with the other node resting near ground.
XTNA3   NWA   FA    FB    VDD   sky130_fd_pr__pfet_g5v0d10v5  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
XTNB3   NWB   FB    FA    VDD   sky130_fd_pr__pfet_g5v0d10v5  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58

* ----------------------------------------------------------------------
* N-well precharge
* ----------------------------------------------------------------------
* Both clamp n-wells are lifted from VDD while PREB is low, so the first
* lone PB edge after enable cannot forward-bias the FB junction of a
* floating n-well. Narrow and long, so that the n-wells rise to about a
* threshold above the flying nodes and the ties pass little of VDD into
* FA and FB. A wider switch lifts both nodes until the leading one turns
* on the other branch's transfer switch and p-well tie before the first PB
* edge. These sit in a separate n-well on VDD with the third n-well ties.
XPRA    NWA   PREB  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XPRB    NWB   PREB  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

.ends pump
