* ----------------------------------------------------------------------
* clkgate.spice  whole-cycle clock gate with alternate-cycle skip rule
* ----------------------------------------------------------------------
* Junction rule: ad = as = 0.29*w um^2, pd = ps = 2*(w + 0.29) um.

.subckt clkgate CLK EN REQ GCLK ENR VDD VSS

* ---- enable and request inputs -----------------------------------------
* ENB = not (EN and SG and OKH and OKL), so a supply too low to run the
* loop and a lost clock each take the EN-low state exactly as EN low does.
* ENX = not (EN and SG) clears the detector.
XE1PA  ENB    EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ EN low still acts through one PMOS
XE1PB  ENB    OKH    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1PC  ENB    OKL    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1PD  ENB    SG     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1NA  ENB    EN     e1a    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26             $ stack of four, widened for the enable edge
XE1NB  e1a    OKH    e1b    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE1NC  e1b    OKL    e1c    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE1ND  e1c    SG     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE2P   ENI    ENB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE2N   ENI    ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEXP   ENX    EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEXQ   ENX    SG     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEXN   ENX    EN     exn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEXM   exn    SG     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1P   REQB   REQ    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ long, to cut the crowbar of each REQ edge
XR1N   REQB   REQ    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- clock inverter ----------------------------------------------------
* The only gate that switches on every clock edge. A weak PMOS keeps its
* crowbar small and puts the trip point low, so CLKB opens the request
* latch only after CLK has closed the cycle latch.
XCKP   CLKB   CLK    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak pull-up, low trip point
XCKN   CLKB   CLK    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- missing-clock detector -------------------------------------------
* TIMEH is charged while CLK is high and grounded while it is low, TIMEL
* the other way round, so in a running clock neither passes 0.35 V. A clock
* stopped at either level lets one of them reach its Schmitt trigger after
* about 300 ns. The charging current comes from a mirror, because a
* resistor fed straight into a timing node would add its own 20 fF and
* draw several times the current for the same delay.
XRB1   PB     rb1    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500                                                  $ ten units, about 37 Mohm
XRB2   rb1    rb2    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRB3   rb2    rb3    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRB4   rb3    rb4    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRB5   rb4    rb5    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRB6   rb5    rb6    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRB7   rb6    rb7    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRB8   rb7    rb8    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRB9   rb8    rb9    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
XRB10  rb9    VSS    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500
* Through a fast ramp the string's capacitance holds PB low and the outputs
* pass microamps, so a timer would trip during the ramp; the supply detector
* below holds the timers clear until the string has settled.
XMB1   PB     PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ three units to one, about 62 nA in
XMB2   PB     PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3   PB     PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSH   TIMEH  PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ about 21 nA into 5 fF of gates and junctions
XMSL   TIMEL  PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timer clears, by clock level while OKR is high, and by EN low
XTHC   TIMEH  CLKB   thc    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTHR   thc    OKR    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTHE   TIMEH  ENX    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTLC   TIMEL  CLK    tlc    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTLR   tlc    OKR    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTLE   TIMEL  ENX    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Schmitt triggers, OKH and OKL low once a timer trips
* The long feedback NMOS puts the upper trip point near 1 V, well above a
* timer's 0.35 V in a running clock, and limits the current while a timer
* ramps through it.
XHP1   hp     TIMEH  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHP2   OKH    TIMEH  hp     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN2   OKH    TIMEH  hn     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN1   hn     TIMEH  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHFN   hn     OKH    VDD    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak, lowers the trip point
XHFP   hp     OKH    VSS    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP1   lp     TIMEL  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP2   OKL    TIMEL  lp     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN2   OKL    TIMEL  ln     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN1   ln     TIMEL  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLFN   ln     OKL    VDD    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak, lowers the trip point
XLFP   lp     OKL    VSS    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- minimum off time --------------------------------------------------
* LOST empties the hold node H once, until the slow inverter brings LOSTBD
* low, and H then charges from a third mirror output. OKR stays low until H
* passes its Schmitt trigger, and while OKR is low no clock level can clear
* a timer. ENR therefore stays low for at least the 2 us minimum EN-low
* time of clkgen, and the restart comes on a clock edge, where ngspice
* takes short steps. EN low sets H to VDD, where the mirror PMOS carries
* no current.
XSLP1  LOST   OKH    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSLP2  LOST   OKL    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSLN1  LOST   OKH    sln    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSLN2  sln    OKL    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSOP   LOSTBD LOST   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSON   LOSTBD LOST   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42              $ slow fall, 7 to 8 ns pulse on H
XCOS   VSS    LOSTBD sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                 $ about 8 fF
XMSR   H      PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ same 21 nA as the timers
XSHL   H      LOST   shl    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSHN   shl    LOSTBD VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSHE   H      EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ fills H within 80 ns of EN low
XSHS   H      SG     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ and while the supply is low
* to VDD, so that H powers up full, as after EN low
XCH    VDD    H      sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                 $ about 50 fF, 2.5 us at fast_hot

* Schmitt trigger, HELD high until H passes about 1.4 V
XRP1   rp     H      VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2   HELD   H      rp     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN2   HELD   H      rn     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN1   rn     H      VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRFN   rn     HELD   VDD    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak, lowers the trip point
XRFP   rp     HELD   VSS    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XROP   OKR    HELD   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRON   OKR    HELD   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- supply detector -------------------------------------------------
* SG is low until the supply can run the loop: below about 1.8 V at
* slow_cold no request reaches the pump, and a rail enabled before that
* would open the discharge switch and let the load lift VOUT over zero.
* The detector reads the mirror's own string: a tap at seven tenths of
* the voltage across it, which is the supply less the PMOS threshold, must
* hold the sense NMOS on against one more mirror output. SG therefore rises
* at about |Vtp| + Vtn/0.7 of supply, 2.5 V at slow_cold and 1.8 V at
* fast_hot in a slow ramp of the detector alone, and falls 0.18 to 0.36 V
* lower. Through a fast ramp the tap lags and the output's current is
* large until PB has settled, so SG rises only once the timers' current is
* near its working value, 0.35 to 1.4 us after the start of a 0.1 us ramp.
XMSU   US     PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ about 21 nA, the load of the sense
XUSN   US     rb3    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ long, to set its threshold and not its size
XCUS   VDD    US     sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                 $ about 8 fF, holds US at VDD until the mirror conducts
* Schmitt trigger, SG high once the sense NMOS has pulled US low
XUP1   up     US     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP2   SG     US     up     VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUN2   SG     US     un     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUN1   un     US     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUFN   un     SG     VDD    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak, lowers the trip point
XUFP   up     SG     VSS    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- rail enable -------------------------------------------------------
* ENR drives the EN inputs of clkgen, pump, divider and comparator, about
* 60 fF of gates and 20 fF of route.
XORP   ENR    ENB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94             $ about 1 ns into 80 fF
XORN   ENR    ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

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
CWENX    ENX    VSS    2f
CWPB     PB     VSS    1f
CWUS     US     VSS    1f
CWSG     SG     VSS    2f
CWTIMEH  TIMEH  VSS    1f
CWTIMEL  TIMEL  VSS    1f
CWOKH    OKH    VSS    1f
CWOKL    OKL    VSS    1f
CWLOST   LOST   VSS    1f
CWLOSTBD LOSTBD VSS    1f
CWH      H      VSS    1f
CWHELD   HELD   VSS    1f
CWOKR    OKR    VSS    1f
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
