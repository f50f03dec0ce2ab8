* ----------------------------------------------------------------------
* drive.spice  pair of 5 V inverters that drives a rail input
* ----------------------------------------------------------------------
* CLK and EN come from logic on the same supply as the rail. The second
* stage is twice the first.
.subckt drive IN OUT VDD VSS
XP1  MID  IN   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XN1  MID  IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XP2  OUT  MID  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XN2  OUT  MID  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends drive
