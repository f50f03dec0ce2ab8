* ----------------------------------------------------------------------
* negrail.spice  top level of the regulated negative rail
* ----------------------------------------------------------------------
.subckt negrail CLK EN VREF VOUT VDD VSS

* Loop control
* ENR is EN with the clock present, so a lost clock disables the rail.
Xgate   CLK EN REQ GCLK ENR VDD VSS                   clkgate
Xclock  GCLK ENR PDA PDB PREB VDD VSS                 clkgen
Xplate  PDA PDB PA PB VDD VSS                         platedrv

* Pump, wells and tank
Xpump   PA PB PREB ENR VOUT FA FB PWA PWB NWA NWB VDD VSS pump
Xwells  PWA PWB NWA NWB VOUT VSS                      pumpwell
Xtank   VOUT VSS                                      tank

* Sense
Xsense  VOUT VREF ENR MID VDD VSS                     divider
Xcomp   MID VSS ENR REQ VDD VSS                       comparator
.ends negrail
