* ----------------------------------------------------------------------
* tank.spice  300 pF stacked MIM output tank
* ----------------------------------------------------------------------
* The kit's MIM generator stops at 30 x 30 um (its wmax and lmax). At tt the
* kit gives 2.00 fF/um2 on (w + 0.15) x (l + 0.15), so one 30 x 30 plate is
* 1.818 pF and 165 plates make 300.0 pF (2.23 fF/um2 at high cap, 1.78 at
* low). The m3 and m4 MIMs are stacked over one footprint of 83 sites, with
* the shared m4 plate on VOUT and m3 and m5 on VSS, so the m3 plate's
* substrate capacitance lands on ground. Matching does not matter, so kit m=
* is used.

.subckt tank VOUT VSS

* m3 MIM, top plate on VOUT
XC1     VOUT  VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=83

* m4 MIM, bottom plate on VOUT
XC2     VSS   VOUT  sky130_fd_pr__cap_mim_m3_2  w=30  l=30  m=82

.ends tank
