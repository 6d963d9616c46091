# Code bias from poly resistors: a false operating point at ss_hot

Seen: the first code bias of txpll_dac set the drives' low rail vl and the cascode gate vcas
with a band unit's current through two xhigh poly resistors in series to vss. At tt and
ff_cold the operating point was right (vl 0.51 V, vcas 0.65 V); at ss_hot ngspice returned,
without a convergence message, vl at 61 V and vcas at -9,450 V, with the code array off.

Cause: the kit's poly resistor has a voltage coefficient, so at a few kilovolts its current
falls again and a node held only by resistors and a current source has a second, false
solution that the operating point can reach.

Fix: each level is a diode-connected NMOS fed by its own unit (vl: W=10 L=0.5 from a band
unit; vcas: W=0.42 L=4 from a 1/16 unit), which leaves one solution. Operating points at all
three corners then gave vl 0.56 to 0.63 V and vcas 0.65 to 0.69 V.
