* ----------------------------------------------------------------------
* comparator.spice  PMOS-input comparator, peaking bias, dead-zone output
* ----------------------------------------------------------------------
* Diffusion rule for every MOS: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).

.subckt comparator INP INN EN OUT VDD VSS

* ----------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------
* Peaking current source. XRB drops about n*Vt at the input current, so
* XMBO sits near the peak of Iin*exp(-Iin*R/(n*Vt)). The output is close to
* n*Vt/R and hardly follows VDD, and it rises with temperature like the
* input pair's gm/I falls. Feed resistor, 11 x 3.7 Mohm
XRA1   VDD    r1n1   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA2   r1n1   r1n2   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA3   r1n2   r1n3   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA4   r1n3   r1n4   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA5   r1n4   r1n5   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA6   r1n5   r1n6   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA7   r1n6   r1n7   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA8   r1n7   r1n8   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA9   r1n8   r1n9   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA10  r1n9   r1n10  VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRA11  r1n10  ra     VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
* drop resistor, about 1/77 of the feed, so that Iin*R = n*Vt at every corner
XRB    ra     rb     VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=72
XMA    rb     ra     bsrc   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMBO   pbias  rb     bsrc   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* EN low opens both sources and lifts pbias
XMEN   bsrc   EN     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB    pbias  pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMBOFF pbias  EN     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* bias decoupling
* Holds pbias against the tail's swing on each decision.
XCBIAS pbias  VDD    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wake-up
* With EN low the feed string keeps its current into XMRA, so its nodes
* need not settle through 41 Mohm when EN rises. The falling edge of ENK
* then kicks pbias down by about a Vsg through XCKICK, instead of letting
* XMBO discharge the decoupling capacitor for microseconds. ENK rises
* slowly through the long PMOS, so the kick up at disable is absorbed by
* XMBOFF.
* XCKICK is sized against every gate on pbias, XMIS and XMCL0 included.
* Too small a kick leaves pbias high and the wake-up takes over 1 us at
* slow_cold.
XMKP   ENK    EN     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=10   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMKN   ENK    EN     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMRA   ra     ENK    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XCKICK ENK    pbias  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* ----------------------------------------------------------------------
* first stage
* ----------------------------------------------------------------------
* tail, five units
XMT1   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT2   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT3   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT4   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT5   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58

* input pair
* The n-well is tied to VDD, so body effect lifts the tail and leaves the
* drains room above the NMOS loads with the inputs at ground.
XM1    x1     INP    tail   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2    x2     INN    tail   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58

* loads, diode and cross-coupled
* The cross-coupled devices at w = 0.6 act as about 0.65 of the diodes once
* the narrow-width shift is counted. A higher ratio raises the gain but
* slows the X nodes' recovery through balance by as much.
XM3    x1     x1     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4    x2     x2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XM3C   x1     x2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.6   l=1    ad=0.174  as=0.174  pd=1.78   ps=1.78
XM4C   x2     x1     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.6   l=1    ad=0.174  as=0.174  pd=1.78   ps=1.78

* ----------------------------------------------------------------------
* second stage, current comparison at y
* ----------------------------------------------------------------------
* Mirrors at 2.6 times the diodes. XM5C and XM6C are cascodes gated by the
* tail, about 1.4 V, so that the slew of y does not couple back onto x2
* through the drain overlap of XM6. XM5C keeps the two mirrors at equal
* drain voltage. The output node is split into yh (pull-up) and yl
* (pull-down) by the diode XMYD, see the output buffer.
XM5    n5c    x1     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2.6   l=1    ad=0.754  as=0.754  pd=5.78   ps=5.78
XM6    n6c    x2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2.6   l=1    ad=0.754  as=0.754  pd=5.78   ps=5.78
XM5C   n5     tail   n5c    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM6C   yl     tail   n6c    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM7    n5     n5     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XM8    yh     n5     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMYOFF yh     EN     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------
* hysteresis current
* ----------------------------------------------------------------------
* A stack of four long PMOS gives about 1 nA, steered into the diode of the
* side that holds the present state. The window is 2*dI/gm and tracks the
* bias, because both follow n*Vt.
XMH1   hs1    pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMH2   hs2    pbias  hs1    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMH3   hs3    pbias  hs2    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMH4   hsrc   pbias  hs3    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHA   x1     zh     hsrc   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHB   x2     z2     hsrc   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------
* output buffer
* ----------------------------------------------------------------------
* The second stage slews for tens of ns at a few mV of overdrive. An
* inverter on one node would conduct through all that time, so the first
* inverter's PMOS is driven from yh and its NMOS from yl, one diode drop
* (about 1 V) apart. Both are then on together only over a window of
* VDD - Vtn - |Vtp| - 1 V, and the PMOS is current-limited to about
* 0.4 uA for that window. Its output is split the same way into zh and
* zl, because the limited PMOS lifts it slowly and the second inverter
* would conduct through instead.
XMYD   yh     yh     yl     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMIS   zs     pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
XMI1P  zh     yh     zs     VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMI1N  zl     yl     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* yl floor
* Holds yl about 0.15 V below the NMOS threshold of XMI1N while OUT is high,
* so that the falling edge of OUT starts near the threshold and the pull-
* down mirror stays out of triode. The floor is two NMOS diodes at half a
* bias unit less the follower's Vgs. XMIS is kept small because its gate
* loads pbias at wake-up.
XMCL0  vcl    pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCL2  vcl    vcl    vcm    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCL1  vcm    vcm    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
* The long follower pulls yl back slowly after the z2 kick. At l = 4 it
* overshot past the threshold at fast_hot and OUT chattered.
XMCLF  VDD    vcl    yl     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* second and third inverters
* One diode between zh and zl, not two. With two the loop missed decisions
* at slow_cold, where two drops come close to VDD - |Vtp|.
XMZD   zh     zh     zl     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMI2P  z2     zh     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMI2N  z2     zl     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMI3P  OUT    z2     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMI3N  OUT    z2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* snap capacitors
* Once zl reaches the second inverter's threshold, OUT kicks zl and z2
* kicks yl onward, so neither crosses the next threshold slowly. They are
* AC only and add no hysteresis. XCFZ goes to zl, which XMI1N holds, since
* on zh the falling kick left zh 0.5 V below ground and delayed the next
* decision.
XCFZ   OUT    zl     sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCFY   z2     yl     sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ----------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------
* Estimated wire loads.
CWX1    x1      VSS    2f
CWX2    x2      VSS    2f
CWN5    n5      VSS    2f
CWYH    yh      VSS    1f
CWYL    yl      VSS    1f
CWZS    zs      VSS    1f
CWVCL   vcl     VSS    1f
CWVCM   vcm     VSS    1f
CWZH    zh      VSS    1f
CWZL    zl      VSS    1f
CWZ2    z2      VSS    1f
CWOUT   OUT     VSS    2f
CWTAIL  tail    VSS    2f
CWPBIAS pbias   VSS    3f
CWENK  ENK     VSS    2f
CWRA    ra      VSS    1f
CWRB    rb      VSS    1f
CWBSRC  bsrc    VSS    1f
CWHSRC  hsrc    VSS    1f
CWN5C   n5c     VSS    1f
CWN6C   n6c     VSS    1f
CWHS1   hs1     VSS    1f
CWHS2   hs2     VSS    1f
CWHS3   hs3     VSS    1f
CWR1N1  r1n1    VSS    1f
CWR1N2  r1n2    VSS    1f
CWR1N3  r1n3    VSS    1f
CWR1N4  r1n4    VSS    1f
CWR1N5  r1n5    VSS    1f
CWR1N6  r1n6    VSS    1f
CWR1N7  r1n7    VSS    1f
CWR1N8  r1n8    VSS    1f
CWR1N9  r1n9    VSS    1f
CWR1N10 r1n10   VSS    1f

.ends comparator
