* ----------------------------------------------------------------------
* comparator.spice  PMOS-input comparator with switched-current hysteresis
* ----------------------------------------------------------------------
* Diffusion rule for every MOS: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).

.subckt comparator INP INN EN OUT VDD VSS

* bias
* The bias current is (VDD - Vsg)/R, so it rises with the supply.
XMB    pbias  pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58
XRB1   pbias  rb1    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB2   rb1    rb2    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB3   rb2    rb3    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB4   rb3    rb4    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB5   rb4    rb5    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB6   rb5    rb6    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB7   rb6    rb7    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB8   rb7    rb8    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB9   rb8    rb9    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB10  rb9    rb10   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB11  rb10   rb11   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XRB12  rb11   rb12   VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=260
XMEN   rb12   EN     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBOFF pbias  EN     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bias decoupling
* Holds pbias against the tail's swing on each decision, because the 23 Mohm
* bias resistor leaves the node with a time constant near 1 us.
XCBIAS pbias  VDD    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail, five units
XMT1   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMT2   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMT3   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMT4   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMT5   tail   pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* input pair
* Wide and weakly inverted for gm per current. The n-well is tied to VDD, so
* body effect lifts the tail and leaves the drains room above the NMOS loads
* with the inputs at ground.
XM1    x1     INP    tail   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8    l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
XM2    x2     INN    tail   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8    l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58

* loads, diode and cross-coupled
* The cross-coupled devices at 0.7 of the diodes raise the current gain into
* the second stage by 1/(1 - 0.7) and stay below the latching ratio. Keep
* l = 1 here and in the second stage, so that y reaches a rail 3 mV outside
* the window and the first inverter draws no crowbar current.
XM3    x1     x1     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
XM4    x2     x2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
XM3C   x1     x2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=1   ad=0.203 as=0.203 pd=1.98  ps=1.98
XM4C   x2     x1     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=1   ad=0.203 as=0.203 pd=1.98  ps=1.98

* second stage, current comparison at y
* The mirrors are 1:1 because gate area on x1 and x2 costs more delay than
* the extra current gain saves.
XM5    n5     x1     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
XM6    y      x2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
XM7    n5     n5     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
XM8    y      n5     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMYOFF y      EN     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* hysteresis current
* A stack of five long PMOS gives a few nA, steered into the diode of the
* side that holds the present state. The window is 2*dI/gm, centred on the
* pair's own trip point, and the stack length sets it.
XMH1   hs1    pbias  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMH2   hs2    pbias  hs1    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMH3   hs3    pbias  hs2    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMH4   hs4    pbias  hs3    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMH5   hsrc   pbias  hs4    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMHA   x1     z      hsrc   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMHB   x2     z2     hsrc   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* output buffer
XMI1P  z      y      VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMI1N  z      y      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMI2P  z2     z      VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMI2N  z2     z      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMI3P  OUT    z2     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMI3N  OUT    z2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* wire loads
* Estimated wire loads.
CWX1   x1     VSS    2f
CWX2   x2     VSS    2f
CWN5   n5     VSS    2f
CWY    y      VSS    2f
CWZ    z      VSS    1f
CWZ2   z2     VSS    1f
CWOUT  OUT    VSS    2f
CWTAIL tail   VSS    2f
CWBIAS pbias  VSS    3f
CWHSRC hsrc   VSS    1f
CWHS1  hs1    VSS    1f
CWHS2  hs2    VSS    1f
CWHS3  hs3    VSS    1f
CWHS4  hs4    VSS    1f
CWRB1  rb1    VSS    1f
CWRB2  rb2    VSS    1f
CWRB3  rb3    VSS    1f
CWRB4  rb4    VSS    1f
CWRB5  rb5    VSS    1f
CWRB6  rb6    VSS    1f
CWRB7  rb7    VSS    1f
CWRB8  rb8    VSS    1f
CWRB9  rb9    VSS    1f
CWRB10 rb10   VSS    1f
CWRB11 rb11   VSS    1f
CWRB12 rb12   VSS    1f

.ends comparator
