* ----------------------------------------------------------------------
* clkgate.spice  whole-cycle clock gate with alternate-cycle skip rule
* ----------------------------------------------------------------------
* Junction rule: ad = as = 0.29*w um^2, pd = ps = 2*(w + 0.29) um.

.subckt clkgate CLK EN REQ GCLK VDD VSS

* ---- clock and enable buffers ---------------------------------------
XC1P   CLKB   CLK    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC1N   CLKB   CLK    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2P   CLKI   CLKB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC2N   CLKI   CLKB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1P   ENB    EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE1N   ENB    EN     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE2P   ENI    ENB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE2N   ENI    ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1P   REQB   REQ    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1N   REQB   REQ    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- request seen high ---------------------------------------------
* The comparator holds REQ low for a while after EN, until its bias is up.
* That low must not arm the skip rule, so the flag below waits for REQ to
* have been high once.
XQSAP  SEENS  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQSBP  SEENS  REQ    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQSAN  SEENS  ENI    qsan   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQSBN  qsan   REQ    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQFAP  SEEN   SEENS  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQFBP  SEEN   SEENB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQFAN  SEEN   SEENS  qfan   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQFBN  qfan   SEENB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQGAP  SEENB  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQGBP  SEENB  SEEN   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQGAN  SEENB  ENI    qgan   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQGBN  qgan   SEEN   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- first-fall flag ------------------------------------------------
* Set once REQ falls after it was seen high with EN high, cleared only by
* EN low. Until it is set, the start-up pump passes every requested cycle.
XSAP   SETB   ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSBP   SETB   REQB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSCP   SETB   SEEN   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSAN   SETB   ENI    san    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSBN   san    REQB   sbn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSCN   sbn    SEEN   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFAP   ARM    SETB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFBP   ARM    ARMB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFAN   ARM    SETB   fan    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBN   fan    ARMB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGAP   ARMB   ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGBP   ARMB   ARM    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGAN   ARMB   ENI    gan    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGBN   gan    ARM    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- request with skip rule -----------------------------------------
* DB = not(EN and REQ and (ARMB or PASTB)): once armed, a cycle that
* passed blocks the next one.
XDP1   DB     ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP2   DB     REQ    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP3   DB     ARMB   dp     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP4   dp     PASTB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN1   DB     ENI    dn1    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN2   dn1    REQ    dn2    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN3   dn2    ARMB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN4   dn2    PASTB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- request latch, open while CLK low ------------------------------
XT1N   DB     CLKB   HOLDB  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1P   DB     CLKI   HOLDB  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQP1   qp     HOLDB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQP2   PASS   ENB    qp     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQN1   PASS   HOLDB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQN2   PASS   ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1P1  k1p    PASS   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1P2  HOLDB  CLKB   k1p    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1N1  HOLDB  CLKI   k1n    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1N2  k1n    PASS   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- pass history latch, open while CLK high ------------------------
XT2N   PASS   CLKI   PAST   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2P   PASS   CLKB   PAST   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHP1   PASTB  PAST   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHP2   PASTB  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHN1   PASTB  PAST   hn     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN2   hn     ENI    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2P1  k2p    PASTB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2P2  PAST   CLKI   k2p    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2N1  PAST   CLKB   k2n    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2N2  k2n    PASTB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output gate ----------------------------------------------------
XOP1   GCLKB  PASS   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOP2   GCLKB  CLKI   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XON1   GCLKB  PASS   on     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XON2   on     CLKI   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOUTP  GCLK   GCLKB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOUTN  GCLK   GCLKB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads -------------------------------------------
CWCLKB CLKB   VSS    2f
CWCLKI CLKI   VSS    3f
CWENB  ENB    VSS    1f
CWENI  ENI    VSS    2f
CWREQB REQB   VSS    1f
CWSETB SETB   VSS    1f
CWSEEN SEEN   VSS    1f
CWSNB  SEENB  VSS    1f
CWSNS  SEENS  VSS    1f
CWARM  ARM    VSS    1f
CWARMB ARMB   VSS    1f
CWDB   DB     VSS    1f
CWHOLD HOLDB  VSS    1f
CWPASS PASS   VSS    2f
CWPAST PAST   VSS    1f
CWPSTB PASTB  VSS    1f
CWGCB  GCLKB  VSS    1f
CWGCLK GCLK   VSS    5f
.ends clkgate
