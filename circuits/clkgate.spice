* ----------------------------------------------------------------------
* clkgate.spice  whole-cycle clock gate with alternate-cycle skip rule
* ----------------------------------------------------------------------
* Junction rule: ad = as = 0.29*w um^2, pd = ps = 2*(w + 0.29) um.

.subckt clkgate CLK EN REQ GCLK VDD VSS

* ---- enable and request inputs -----------------------------------------
XE1P   ENB    EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1N   ENB    EN     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE2P   ENI    ENB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE2N   ENI    ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1P   REQB   REQ    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ long, to cut the crowbar of each REQ edge
XR1N   REQB   REQ    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- clock inverter ----------------------------------------------------
* The only gate that switches on every clock edge. A weak PMOS keeps its
* crowbar small and puts the trip point low, so CLKB opens the request
* latch only after CLK has closed the cycle latch.
XCKP   CLKB   CLK    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak pull-up, low trip point
XCKN   CLKB   CLK    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- request seen high ---------------------------------------------
* The comparator holds REQ low for a while after EN, until its bias is up.
* That low must not arm the skip rule, so the flag below waits for REQ to
* have been high once. SEENB and ARMB close each set gate once it has
* fired, so later REQ edges no longer move them.
XQSAP  SEENS  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQSBP  SEENS  REQ    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQSAN  SEENS  ENI    qsan   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQSBN  qsan   REQ    qsbn   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQSCP  SEENS  SEENB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQSCN  qsbn   SEENB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQFAP  SEEN   SEENS  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQFBP  SEEN   SEENB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQFAN  SEEN   SEENS  qfan   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQFBN  qfan   SEENB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQGAP  SEENB  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQGBP  SEENB  SEEN   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQGAN  SEENB  ENI    qgan   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQGBN  qgan   SEEN   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- first-fall flag ------------------------------------------------
* Set once REQ falls after it was seen high with EN high, cleared only by
* EN low. Until it is set, the start-up pump passes every requested cycle.
XSAP   SETB   ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSBP   SETB   REQB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSCP   SETB   SEEN   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSAN   SETB   ENI    san    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSBN   san    REQB   sbn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSCN   sbn    SEEN   scn     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSDP   SETB   ARMB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSDN   scn    ARMB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFAP   ARM    SETB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBP   ARM    ARMB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFAN   ARM    SETB   fan    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBN   fan    ARMB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGAP   ARMB   ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGBP   ARMB   ARM    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGAN   ARMB   ENI    gan    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGBN   gan    ARM    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- request with skip rule -----------------------------------------
* DB = not(EN and REQ and (ARMB or PASTB)): once armed, a cycle that
* passed blocks the next one.
XDP1   DB     ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP2   DB     REQ    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP3   DB     ARMB   dp     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP4   dp     PASTB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN1   DB     ENI    dn1    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN2   dn1    REQ    dn2    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN3   dn2    ARMB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN4   dn2    PASTB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDIP   D      DB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDIN   D      DB     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- request latch, written while CLK is low ---------------------------
* Set and reset stacks pull one side of a weak cross-coupled pair low.
* CLKB sits at the ground end, so an unchanged request moves no node.
XPS1   PASSB  D      ps     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPS2   ps     CLKB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR1   PASS   DB     pr     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR2   pr     CLKB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPEN   PASS   ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26             $ EN low clears the request at once
XPKP   PASS   PASSB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak keepers, overridden by the stacks
XPKN   PASS   PASSB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQKP   PASSB  PASS   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQKN   PASSB  PASS   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- cycle latch, written while CLK is high ----------------------------
XHS1   PASTB  PASS   hs     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHS2   hs     CLK    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHR1   PAST   PASSB  hr     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHR2   hr     CLK    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHEN   PAST   ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHKP   PAST   PASTB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHKN   PAST   PASTB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTKP   PASTB  PAST   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTKN   PASTB  PAST   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output gate -------------------------------------------------------
* GCLK is CLK itself, passed while PASS is high, so the clock input and not
* VDD charges it. PASS changes only while CLK is low, and EN low opens the
* gate and grounds GCLK at once.
XOTN   CLK    PASS   GCLK   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOTP   CLK    PASSB  GCLK   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOLN   GCLK   PASSB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ holds GCLK low while blocked

* ---- estimated wire loads ----------------------------------------------
CWCLKB   CLKB   VSS    2f
CWENB    ENB    VSS    2f
CWENI    ENI    VSS    2f
CWREQB   REQB   VSS    1f
CWSETB   SETB   VSS    1f
CWSEEN   SEEN   VSS    1f
CWSEENB  SEENB  VSS    1f
CWSEENS  SEENS  VSS    1f
CWARM    ARM    VSS    1f
CWARMB   ARMB   VSS    1f
CWDB     DB     VSS    1f
CWD      D      VSS    1f
CWPASS   PASS   VSS    2f
CWPASSB  PASSB  VSS    1f
CWPAST   PAST   VSS    1f
CWPASTB  PASTB  VSS    1f
CWGCLK   GCLK   VSS    5f
.ends clkgate
