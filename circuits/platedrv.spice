* ----------------------------------------------------------------------
* platedrv.spice  bottom-plate drivers with charge sharing
* ----------------------------------------------------------------------
* Junction rule: ad = as = 0.29*w um^2, pd = ps = 2*(w + 0.29) um.

.subckt platedrv PDA PDB PA PB VDD VSS

* ---- input inverters ---------------------------------------------------
XIAP   NA     PDA    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIAN   NA     PDA    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26            $ NA falls fast to open the share
XIBP   NB     PDB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBN   NB     PDB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- predrivers --------------------------------------------------------
* Each output device is switched off by one device and on through a series
* pair. The falling plate's pull-down turns on ahead of the rising plate's
* pull-up, so the rising plate stays below VDD/2 until the other is below.
XAGP1  PGA    PDA    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAGP2  PGA    NB     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAGN1  PGA    PDA    gan    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42            $ pull-up turns on after the pull-down
XAGN2  gan    NB     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XANP1  nap    PDA    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26             $ pull-down turns on first
XANP2  NGA    PDA    nap    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XANN   NGA    PDA    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBGP1  PGB    PDB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBGP2  PGB    NA     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBGN1  PGB    PDB    gbn    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42            $ pull-up turns on after the pull-down
XBGN2  gbn    NA     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBNP1  nbp    PDB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26             $ pull-down turns on first
XBNP2  NGB    PDB    nbp    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBNN   NGB    PDB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- share switch drive ------------------------------------------------
XSP1   shp    NA     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ SH rises within 0.5 ns
XSP2   SH     NB     shp    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1   SH     NA     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ share must close before an output turns on
XSN2   SH     NB     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- outputs -----------------------------------------------------------
XA2P   PA     PGA    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA2N   PA     NGA    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2P   PB     PGB    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2N   PB     NGB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH    PA     SH     PB     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ plates share charge while both PD inputs are high

.ends platedrv
