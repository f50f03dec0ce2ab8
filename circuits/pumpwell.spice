* ----------------------------------------------------------------------
* pumpwell.spice  well junction diodes of the pump
* ----------------------------------------------------------------------
* Well areas and perimeters come from the drawn wells of layout/pump.py,
* which prints them. Each p-well is the inside of its deep n-well's ring,
* and each clamp n-well holds the clamp with its ties to its own node and to
* VSS. The disable level shifter's NMOS sit in a third p-well at VOUT. The
* precharge switches and the ties to the other node sit in a separate n-well
* at VDD.
*
* The kit's pw2dn and ps2dn diode models (level 3) do not conserve charge
* in an ngspice transient: a reverse-biased p-well fed through 1 MOhm and
* kicked by 100 fF drifts by 0.15 V (ps2dn) to 9 V (pw2dn). The two cards
* below carry the kit's own junction parameters and corner variables in
* the standard diode model, which holds its node in the same test.

.subckt pumpwell PWA PWB NWA NWB VOUT VSS

* p-well to deep n-well (VSS), pw2dn parameters
DPA     PWA   VSS   pwell_dnwell  area=120.51  pj=54.24
DPB     PWB   VSS   pwell_dnwell  area=120.51  pj=54.24
DPO     VOUT  VSS   pwell_dnwell  area=135.07  pj=59.44

* n-well to substrate (VSS)
* The kit has no n-well to p-substrate junction. Substrate to deep n-well
* (ps2dn) is the nearest, both being lightly doped substrate against an
* n-type well.
DNA     VSS   NWA   substrate_nwell  area=111.86  pj=45.96
DNB     VSS   NWB   substrate_nwell  area=111.86  pj=45.96

* The deep n-well to substrate diode has both ends on VSS, so it is left out.

* Sidewall knee at 0.9 of vjsw. At the default of 0.5 the knee falls at
* 0.27 V of forward bias, which a clamp n-well reaches on a falling edge,
* and ngspice loses its time step there at fast_hot.

.model pwell_dnwell d level=1 fcs=0.9 is=1.4693e-17 jsw=7.41e-18 n=1.0791
+ cjo={sw_pw_dnw_cj*1e-12} m=0.33982 vj=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 vjsw=0.5348
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=1e-9

.model substrate_nwell d level=1 fcs=0.9 is=6.1049e-17 jsw=8.1115e-16 n=1.0791
+ cjo={sw_dnw_sub_cj*1e-12} m=0.49 vj=0.5348
+ cjsw={8.1664e-10*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 vjsw=0.5348
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=1e-9

.ends pumpwell
