* ----------------------------------------------------------------------
* rowgate.spice  row driver stand-in loading the rail
* ----------------------------------------------------------------------
* The NMOS sits in an isolated p-well at VOUT, as in a row driver. Both
* devices are wide enough that the 2 pF follows the 20 ns input edge.
.subckt rowgate IN ROW VOUT VDD VSS
XP  ROW IN VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XN  ROW IN VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.6 ps=40.6
XC  ROW VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends rowgate
