# Tail noise: degenerated loads in the pump's gm stage

The gm stage's four NMOS loads (XMNA, XMNC, XMND, XMNB) each carry one side's 80 uA, and
their noise reaches itail whole: 8.3 to 8.9 nV/rtHz each on vbn at 1 MHz (tt, band 15
code 860, tune fixture with the ring's outputs held), half of it flicker. Each load was put
over its own high poly resistor (2.85 x 15 um, about 0.15 V), and XMPE and XMPO over 0.1 V.

With low-threshold loads the pump's share on vbn fell from 19.0 to 8.5 nV/rtHz at tt, but
the pump bench reads XMNB by its regular-threshold model name, so the bench gave no figure.
With regular loads the pair lost its margin with dn held (ss_hot: 0 mV over VDSAT, against
281 mV), the standing i_prop fell from 8.2 to 4.1 uA, the steps moved by 8 and 14%, and
ring_start went from 14.1 to 17.8 ns (tt). The cause is the resistor's drop, which raises
na and nb, and the degeneration, which takes away the channel-length modulation that
XMPO's one-unit shortfall was set against.

The pump is back at its loads without resistors. A fix needs low-threshold loads (with
the bench reading the new device), and XMPO's unit count trimmed again for the standing
i_prop, with g_prop checked against its few-percent bound.
