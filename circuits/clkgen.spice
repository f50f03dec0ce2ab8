* ----------------------------------------------------------------------
* clkgen.spice  two-phase plate driver with enable sequencing
* ----------------------------------------------------------------------
* Junction rule: ad = as = 0.29*w um^2, pd = ps = 2*(w + 0.29) um.

.subckt clkgen GCLK EN PA PB PREB VDD VSS

* ---- enable input ---------------------------------------------------
XEN1P  ENB    EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEN1N  ENB    EN     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEN2P  ENI    ENB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XEN2N  ENI    ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- PB start delay -------------------------------------------------
* A weak PMOS charges a MIM capacitor, so the delay tracks one device
* current against a kit capacitor. The reset NMOS clears it at once.
XR1P   RAMP1  ENB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ weak charger sets the delay
XR1N   RAMP1  ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC1    RAMP1  VSS    sky130_fd_pr__cap_mim_m3_1 w=3.12 l=3.12  $ 22 fF, PB about 12 ns after EN
XS1AP  START1B RAMP1  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ strong PMOS lifts the trip point
XS1AN  START1B RAMP1  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42            $ the trip point falls with slow PMOS, which offsets the slower ramp
XS1BP  START1 START1B VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1BN  START1 START1B VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold PB low until the start delay expires
XFBPA  HOLDB  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFBPB  HOLDB  START1 VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFBNA  HOLDB  ENI    fbn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFBNB  fbn    START1 VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- PB high latch --------------------------------------------------
* Set once PB is seen high, so later PB edges do not restart the delay.
XSTPA  SETB   PB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTPB  SETB   START1 VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTNA  SETB   PB     stn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTNB  stn    START1 VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHAPA  SEEN   SETB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHAPB  SEEN   SEENB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHANA  SEEN   SETB   han    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHANB  han    SEENB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBPA  SEENB  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBPB  SEENB  SEEN   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBNA  SEENB  ENI    hbn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBNB  hbn    SEEN   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- precharge release delay ----------------------------------------
XR2P   RAMP2  SEENB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ weak charger sets the delay
XR2N   RAMP2  SEENB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC2    RAMP2  VSS    sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1  $ 37 fF, release about 15 ns after PB
XRUAP  RUNB   RAMP2  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ strong PMOS lifts the trip point
XRUAN  RUNB   RAMP2  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRUBP  RUN    RUNB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRUBN  RUN    RUNB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- PREB driver ----------------------------------------------------
XPRPA  PREB   ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ about 50 fF of switch gates
XPRPB  PREB   RUNB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRNA  PREB   ENI    prn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ series pair, 2 ns into 50 fF
XPRNB  prn    RUNB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- clock gating ---------------------------------------------------
XGTPA  CKGB   GCLK   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGTPB  CKGB   RUN    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGTNA  CKGB   GCLK   gtn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGTNB  gtn    RUN    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCKP   CKG    CKGB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCKN   CKG    CKGB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- runt filter delay ----------------------------------------------
XD1P   DLY1   CKGB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ long channel for the filter delay
XD1N   DLY1   CKGB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD1   DLY1   VSS    sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 20 fF each, sets the runt filter delay
XD2P   DLY2   DLY1   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2N   DLY2   DLY1   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD2   DLY2   VSS    sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD3P   CKD    DLY2   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD3N   CKD    DLY2   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- runt filter C-element ------------------------------------------
* Majority of the clock, its delayed copy and the output: a pulse shorter
* than the delay never reaches the plates, a longer one passes whole.
XCEN1  FILTB  CKG    cen1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCEN2  cen1   CKD    cenr   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCEN3  FILTB  FILT   cen2   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCEN4  cen2   CKG    cenr   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCEN5  cen2   CKD    cenr   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCEN6  cenr   RUN    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCEP1  FILTB  CKG    cep1   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCEP2  cep1   CKD    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCEP3  FILTB  FILT   cep2   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCEP4  cep2   CKG    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCEP5  cep2   CKD    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCEP6  FILTB  RUN    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFIP   FILT   FILTB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFIN   FILT   FILTB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- phase split ----------------------------------------------------
* Cross-coupled NOR3 pair: the falling phase always leads the rising one
* by one NOR delay, which sets the small positive dead time.
XQAP1  PHA    FILTB  qa1    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94           $ rise delay of this stack is the built-in lead
XQAP2  qa1    PHB    qa2    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQAP3  qa2    RUNB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQAN1  PHA    FILTB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQAN2  PHA    PHB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQAN3  PHA    RUNB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQBP1  PHB    FILT   qb1    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQBP2  qb1    PHA    qb2    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQBP3  qb2    HOLDB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQBN1  PHB    FILT   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQBN2  PHB    PHA    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQBN3  PHB    HOLDB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- plate drivers --------------------------------------------------
* Split gate drives: each output device is switched off fast and on slowly,
* so an output stage never conducts through, and each plate edge is paced
* by the slow predriver edge. Rising plates pace on an NMOS predriver and
* falling plates on a PMOS one, so P/N skew over corners largely cancels.
XAGP   PGA    PHA    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XAGN   PGA    PHA    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ slow turn-on of the pull-up, trims the dead time  ; slow turn-on of the pull-up
XANP   NGA    PHA    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42             $ slow turn-on of the pull-down
XANN   NGA    PHA    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA2P   PA     PGA    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5 ad=1.88 as=1.88 pd=13.6 ps=13.6              $ about 2 ns edges into the pump stand-in
XA2N   PA     NGA    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38            $ P/N ratio centres the dead time
XBGP   PGB    PHB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XBGN   PGB    PHB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBNP   NGB    PHB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBNN   NGB    PHB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XB2P   PB     PGB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5 ad=1.88 as=1.88 pd=13.6 ps=13.6
XB2N   PB     NGB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ---- estimated wire loads -------------------------------------------
CWENB  ENB    VSS    2f
CWENI  ENI    VSS    4f
CWR1   RAMP1  VSS    2f
CWS1B  START1B VSS   1f
CWS1   START1 VSS    2f
CWHOLD HOLDB  VSS    2f
CWSET  SETB   VSS    1f
CWSEEN SEEN   VSS    1f
CWSNB  SEENB  VSS    2f
CWR2   RAMP2  VSS    2f
CWRUNB RUNB   VSS    3f
CWRUN  RUN    VSS    3f
CWPREB PREB   VSS    5f
CWCKGB CKGB   VSS    2f
CWCKG  CKG    VSS    2f
CWD1   DLY1   VSS    1f
CWD2   DLY2   VSS    1f
CWCKD  CKD    VSS    2f
CWFB   FILTB  VSS    3f
CWF    FILT   VSS    3f
CWPHA  PHA    VSS    2f
CWPHB  PHB    VSS    2f
CWPGA  PGA    VSS    3f
CWNGA  NGA    VSS    2f
CWPGB  PGB    VSS    3f
CWNGB  NGB    VSS    2f
CWPA   PA     VSS    10f
CWPB   PB     VSS    10f
.ends clkgen
