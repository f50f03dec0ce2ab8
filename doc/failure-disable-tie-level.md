# Disable tie lifts the other p-well above VOUT

The first disable tie joined each p-well to its flying node through an NMOS whose gate went from VOUT to VSS when EN fell. On the pump bench at tt (schematic, PB falling alone 2.5 ns after EN) it carried PWB down with FB as intended, 0.24 V forward at worst. On the other branch, FA rose from VOUT towards ground through its clamp, and the same tie pulled PWA up with it until FA passed −Vtn. PWA reached 0.36 V above VOUT.

A gate at VSS conducts for any node below −Vtn, whether that node is the more negative terminal or not. The tie's gate now sits a diode drop above VOUT while disabled (a diode-connected NMOS to VOUT, fed about 2 µA from VDD through a long PMOS), so it conducts only for a node below VOUT. PWA over VOUT fell to 0.05 V. The diode is fed from VDD, because a feed from VSS gave DIS no headroom once the discharge switch had taken VOUT to ground.

Figures are from the pump bench on the schematic, `signoff sim signoff/negrail.toml pump --corner tt`.
