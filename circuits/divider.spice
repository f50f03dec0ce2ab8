* ----------------------------------------------------------------------
* divider.spice  rail divider with reference and discharge switches
* ----------------------------------------------------------------------
* Diffusion rule for every MOS: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).
* Each leg is 8 units of 1.41 x 101.6 um (about 150 kohm each, 1.2 Mohm a
* leg). The kit's body mismatch is 0.0347/sqrt(w*l) per unit, so a leg of
* 1146 um2 gives 0.10 % and VOUT a sigma of 1.2 V * sqrt(2) * 0.10 % = 1.7 mV.
* Keep the units identical and one instance a line, because the legs are
* interdigitated and a leg's count is what sets the setpoint.

.subckt divider VOUT VREF EN MID VDD VSS

* lower leg, VOUT to MID
XLOW1  VOUT   low1   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XLOW2  low1   low2   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XLOW3  low2   low3   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XLOW4  low3   low4   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XLOW5  low4   low5   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XLOW6  low5   low6   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XLOW7  low6   low7   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XLOW8  low7   MID    VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6

* upper leg, MID to the reference end
XHIGH1 MID    high1  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XHIGH2 high1  high2  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XHIGH3 high2  high3  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XHIGH4 high3  high4  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XHIGH5 high4  high5  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XHIGH6 high5  high6  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XHIGH7 high6  high7  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6
XHIGH8 high7  REFEND VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6

* speed-up capacitors
* Equal caps across equal legs keep the ratio flat in frequency. The bottom
* plate (c1) goes to the low-impedance end so that MID sees top plates only.
XCLOW  MID    VOUT   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHIGH MID    REFEND sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reference end switches
* The reference switch is an NMOS at the VREF end, so both of its n+ stay at
* or above ground. Its 0.5 mV drop at 1 uA is left in the setpoint.
XMREF  REFEND EN     VREF   VSS sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
XMGND  REFEND enb    VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58

* enable inverter
XMINP  enb    EN     VDD    VDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMINN  enb    EN     VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58

* level shifter to the VOUT..VDD domain
* The NMOS pair shares the discharge switch's isolated p-well (VOUT), over a
* deep n-well at VSS. The long NMOS lets the PMOS win at 3.0 V.
XMLSPA shift  EN     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMLSPB shiftb enb    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMLSNA shift  shiftb VOUT   VOUT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLSNB shiftb shift  VOUT   VOUT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42

* discharge switch
* Holds VOUT at ground with EN low against 20 uA pushed in by the load. With
* EN high its gate sits at VOUT, so it is off with no negative gate drive.
XMDIS  VSS    shift  VOUT   VOUT sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58

* p-well to deep n-well junction
* The p-well at VOUT holds the discharge switch and the level shifter's
* NMOS, about 12 x 16 um. The kit's pw2dn diode leaks microamps under
* reverse bias in ngspice, so the card is the pump's, with the kit's
* junction parameters in the standard diode model.
DPW     VOUT   VSS    pwell_dnwell  area=192  pj=56

.model pwell_dnwell d level=1 fcs=0.9 is=1.4693e-17 jsw=7.41e-18 n=1.0791
+ cjo={sw_pw_dnw_cj*1e-12} m=0.33982 vj=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 vjsw=0.5348
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=1e-9

* wire loads
* Estimated wire loads, 1 fF per segment link and a few fF on routed nets.
CWMID  MID    VSS    5f
CWREF  REFEND VSS    3f
CWENB  enb    VSS    2f
CWSH   shift  VSS    2f
CWSHB  shiftb VSS    2f
CWL1   low1   VSS    1f
CWL2   low2   VSS    1f
CWL3   low3   VSS    1f
CWL4   low4   VSS    1f
CWL5   low5   VSS    1f
CWL6   low6   VSS    1f
CWL7   low7   VSS    1f
CWH1   high1  VSS    1f
CWH2   high2  VSS    1f
CWH3   high3  VSS    1f
CWH4   high4  VSS    1f
CWH5   high5  VSS    1f
CWH6   high6  VSS    1f
CWH7   high7  VSS    1f

.ends divider
