* ----------------------------------------------------------------------
* negrail.spice  top level of the regulated negative rail
* ----------------------------------------------------------------------
.subckt negrail CLK EN VREF VOUT VDD VSS

* Loop control
Xgate   CLK EN REQ GCLK VDD VSS                       clkgate
Xclock  GCLK EN PDA PDB PREB VDD VSS                  clkgen
Xplate  PDA PDB PA PB VDD VSS                         platedrv

* Pump, wells and tank
Xpump   PA PB PREB EN VOUT FA FB PWA PWB NWA NWB VDD VSS pump
Xwells  PWA PWB NWA NWB VOUT VSS                      pumpwell
Xtank   VOUT VSS                                      tank

* Sense
Xsense  VOUT VREF EN MID VDD VSS                      divider
Xcomp   MID VSS EN REQ VDD VSS                        comparator
.ends negrail
