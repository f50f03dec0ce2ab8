# Series switch in the n-well tie slows start-up

To keep a lone plate edge at disable from pulling a clamp n-well below ground, a PMOS gated by DIS was placed in series with the n-well tie to the flying node. It opened the path while disabled, and the disable edge came out clean. With VOUT near ground, though, its gate sits near ground too, so it conducts only once the flying node is a threshold above ground. On the pump bench with VOUT held at 0 V the n-well then trailed its node by 0.53 V at tt and 0.61 V at fast_hot, against 0.34 V and 0.39 V without it.

The series switch was removed. The disable case is handled instead by holding the high plate until the discharge switch has lifted VOUT, and by lifting each flying node with VOUT while disabled, so that the last plate edge meets both nodes near ground.

Figures are from the pump bench on the schematic at tt and fast_hot.
