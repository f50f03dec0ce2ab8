* ----------------------------------------------------------------------
* pump.spice  cross-coupled negative pump with isolated wells
* ----------------------------------------------------------------------
* Diffusion rule for every MOS: ad = as = 0.29 * w um2 and
* pd = ps = 2 * (w + 0.29) um, one unshared 0.29 um diffusion per side.

.subckt pump PA PB PREB VOUT FA FB PWA PWB NWA NWB VDD VSS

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
* P-well ties
* ----------------------------------------------------------------------
* to the flying node while it transfers
XTPA1   PWA   FB    FA    PWA   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XTPB1   PWB   FA    FB    PWB   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* to VOUT while the flying node is high
XTPA2   PWA   FA    VOUT  PWA   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XTPB2   PWB   FB    VOUT  PWB   sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* disable tie
* Gate on VSS, so it conducts once its node falls a threshold below ground.
* It must stay narrow and long because with |VOUT| above Vtn it also leaks
* from the clamped node into the p-well every cycle.
XTPA3   PWA   VSS   FA    PWA   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42
XTPB3   PWB   VSS   FB    PWB   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* N-well ties
* ----------------------------------------------------------------------
* to the flying node while it is clamped
XTNA1   NWA   FB    FA    NWA   sky130_fd_pr__pfet_g5v0d10v5  w=6   l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58
XTNB1   NWB   FA    FB    NWB   sky130_fd_pr__pfet_g5v0d10v5  w=6   l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58

* to VSS while the flying node is low
* Four times the tie above. With the plates both low (disable, or the gap of
* each edge) the tie above also conducts while its node is still at VOUT and
* pulls the n-well below ground, so this tie must win.
XTNA2   NWA   FA    VSS   NWA   sky130_fd_pr__pfet_g5v0d10v5  w=24  l=0.5  ad=6.96  as=6.96  pd=48.58  ps=48.58
XTNB2   NWB   FB    VSS   NWB   sky130_fd_pr__pfet_g5v0d10v5  w=24  l=0.5  ad=6.96  as=6.96  pd=48.58  ps=48.58

* ----------------------------------------------------------------------
* N-well precharge
* ----------------------------------------------------------------------
* Both clamp n-wells are held at VDD while PREB is low, so the first lone
* PB edge after enable cannot forward-bias the FB junction of a floating
* n-well. These sit in a separate n-well on VDD.
XPRA    NWA   PREB  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58
XPRB    NWB   PREB  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5  w=2   l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
CWFA    FA    VSS   10f
CWFB    FB    VSS   10f
CWVO    VOUT  VSS   10f
CWPWA   PWA   VSS   3f
CWPWB   PWB   VSS   3f
CWNWA   NWA   VSS   3f
CWNWB   NWB   VSS   3f
CWPRE   PREB  VSS   3f
* bottom plate of each MIM to substrate plus its wire
CWPA    PA    VSS   40f
CWPB    PB    VSS   40f

.ends pump
