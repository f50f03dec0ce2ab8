* ----------------------------------------------------------------------
* clkgen.spice  runt filter, plate phases and enable sequence
* ----------------------------------------------------------------------
* Junction rule: ad = as = 0.29*w um^2, pd = ps = 2*(w + 0.29) um.

.subckt clkgen GCLK EN PDA PDB PREB VDD VSS

* ---- enable input ------------------------------------------------------
* ENS follows a rising EN at once and a falling EN after about 1 us, so the
* plates hold the GCLK-low state while the divider lifts VOUT to ground.
XENXP  ENX    EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENXN  ENX    EN     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENSP  ENS    ENX    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENSN  ENS    ENX    enr    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENSR  enr    VSS    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=500                                                  $ about 3.7 Mohm
XENSC  ENS    VSS    sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5                                                         $ 0.23 pF, hold about 1.2 us

* ENB = not (EN or ENS): EN itself pulls ENB low, so the enable edge keeps
* its delay. The ENS input has a low trip point, so ENB rises near the end
* of the slow ENS fall, and the long PMOS limits the current meanwhile.
XEN1P  enp    ENS    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEN1Q  ENB    EN     enp    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEN1N  ENB    EN     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEN1M  ENB    ENS    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2P  ENI    ENB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XEN2N  ENI    ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- PB start delay ----------------------------------------------------
* A weak PMOS charges a MIM capacitor, so the delay tracks one device
* current against a kit capacitor. The reset NMOS clears it at once.
XR1P   RAMP1  ENB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak charger sets the delay
XR1N   RAMP1  ENB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC1    RAMP1  VSS    sky130_fd_pr__cap_mim_m3_1 w=3.12 l=3.12                                                     $ 22 fF, PB about 12 ns after EN
XS1AP  START1B RAMP1  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ strong PMOS lifts the trip point
XS1AN  START1B RAMP1  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42              $ trip point falls with slow PMOS, against the slower ramp
XS1BP  START1 START1B VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1BN  START1 START1B VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold PB low until the start delay expires
XFBPA  HOLDB  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFBPB  HOLDB  START1 VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFBNA  HOLDB  ENI    fbn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFBNB  fbn    START1 VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- PB high latch -----------------------------------------------------
* Set once PDB is seen high. SEENB closes the set gate afterwards, so the
* running plate phase no longer toggles it.
XSTPA  SETB   PDB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTPB  SETB   START1 VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTPC  SETB   SEENB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTNA  SETB   PDB    stn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTNB  stn    START1 stm    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTNC  stm    SEENB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHAPA  SEEN   SETB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHAPB  SEEN   SEENB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHANA  SEEN   SETB   han    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHANB  han    SEENB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBPA  SEENB  ENI    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBPB  SEENB  SEEN   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBNA  SEENB  ENI    hbn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBNB  hbn    SEEN   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- precharge release delay -------------------------------------------
XR2P   RAMP2  SEENB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ weak charger sets the delay
XR2N   RAMP2  SEENB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC2    RAMP2  VSS    sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1                                                       $ 37 fF, release about 15 ns after PB
XRUAP  RUNB   RAMP2  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ strong PMOS lifts the trip point
XRUAN  RUNB   RAMP2  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRUBP  RUN    RUNB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRUBN  RUN    RUNB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- PREB driver -------------------------------------------------------
* Gated by EN itself, not by the held ENI. ENI falls slowly at the end of
* the disable hold, and SEENB and RUNB rise while it is still above the
* NMOS threshold, which pulsed PREB low and lifted the flying nodes.
XPRPA  PREB   EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ sized for 50 fF; the 0.42 by 1 um switches load it less
XPRPB  PREB   RUNB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRNA  PREB   EN     prn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ series pair, 2 ns into 50 fF
XPRNB  prn    RUNB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- clock gating ------------------------------------------------------
XGTPA  CKGB   GCLK   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGTPB  CKGB   RUN    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGTNA  CKGB   GCLK   gtn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGTNB  gtn    RUN    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCKP   CKG    CKGB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCKN   CKG    CKGB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- runt filter -------------------------------------------------------
* One slow stage gives the delayed clock CKD, and its slow edge goes only
* into series stacks of the C-element, so nothing conducts through.
XD1P   CKD    CKGB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ long channel sets the filter delay
XD1N   CKD    CKGB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD1   CKD    VSS    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                                  $ filter delay

* C-element of the clock and its delayed copy: a pulse shorter than the
* delay never reaches the plates, a longer one passes whole. The keeper
* through FILT is weak, so a slow CKD barely fights it.
XCEN1  FILTB  CKG    cen1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCEN2  cen1   CKD    cenr   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCEN3  FILTB  FILT   cen2   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCEN4  cen2   CKG    cenr   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCEN5  cen2   CKD    cenr   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCEN6  cenr   RUN    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCEP1  FILTB  CKG    cep1   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCEP2  cep1   CKD    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCEP3  FILTB  FILT   cep2   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCEP4  cep2   CKG    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCEP5  cep2   CKD    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCEP6  FILTB  RUN    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFIP   FILT   FILTB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFIN   FILT   FILTB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- share delay -------------------------------------------------------
* FILTD follows FILT by the plate share time.
XE1P   SHDB   FILT   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98                $ long channel sets the share time
XE1N   SHDB   FILT   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ the rising plate must stay below VDD/2
XCE1   SHDB   VSS    sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                  $ share time, about 1.2 ns
XE2P   FILTD  SHDB   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE2N   FILTD  SHDB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- plate phases ------------------------------------------------------
* PDA = FILT or FILTD, PDB = not (FILT and FILTD), both held low by HOLDB.
* Each edge of the filtered clock passes through the state with both high,
* in which the plate drivers float the plates and share their charge.
XPAN1  PDA    HOLDB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPAN2  PDA    FILTB  pan    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPAN3  pan    SHDB   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPAP1  pap    HOLDB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPAP2  PDA    FILTB  pap    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPAP3  PDA    SHDB   pap    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBN1  PDB    HOLDB  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPBN2  PDB    FILT   pbn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPBN3  pbn    FILTD  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPBP1  pbp    HOLDB  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBP2  PDB    FILT   pbp    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBP3  PDB    FILTD  pbp    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- estimated wire loads ----------------------------------------------
CWENX     ENX     VSS    2f
CWENS     ENS     VSS    2f
CWENB     ENB     VSS    2f
CWENI     ENI     VSS    4f
CWRAMP1   RAMP1   VSS    2f
CWSTART1B START1B VSS    1f
CWSTART1  START1  VSS    2f
CWHOLDB   HOLDB   VSS    3f
CWSETB    SETB    VSS    1f
CWSEEN    SEEN    VSS    1f
CWSEENB   SEENB   VSS    2f
CWRAMP2   RAMP2   VSS    2f
CWRUNB    RUNB    VSS    3f
CWRUN     RUN     VSS    3f
CWPREB    PREB    VSS    5f
CWCKGB    CKGB    VSS    2f
CWCKG     CKG     VSS    2f
CWCKD     CKD     VSS    1f
CWFILTB   FILTB   VSS    2f
CWFILT    FILT    VSS    2f
CWSHDB    SHDB    VSS    1f
CWFILTD   FILTD   VSS    1f
CWPDA     PDA     VSS    3f
CWPDB     PDB     VSS    3f
.ends clkgen
