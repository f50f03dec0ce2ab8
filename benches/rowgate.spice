* ----------------------------------------------------------------------
* rowgate.spice  row driver stand-in loading the rail
* ----------------------------------------------------------------------
* The NMOS sits in an isolated p-well at VOUT, as in a row driver. Driven
* with 2 ns input edges, these widths give the 2 pF about 20 ns edges
* with a short crowbar.
.subckt rowgate IN ROW VOUT VDD VSS
XP  ROW IN VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN  ROW IN VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
XC  ROW VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends rowgate
