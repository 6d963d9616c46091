# Tail noise: kit poly resistors in .noise

The first .noise runs of the tail gate vbn (tune fixture, ring outputs held at their
balance, tt, band 15 code 860) showed the DAC's filter resistor XRF and the pump's loop
resistor XRP near zero. The kit's xhigh poly resistor (sky130_fd_pr__res_xhigh_po) has a
body whose value is an expression of its own voltage, and ngspice gives such a resistor no
thermal noise, so only its two heads are noisy. The high poly resistor (res_high_po) is a
plain model resistor and is noisy.

The design-time noise runs therefore replace every xhigh poly instance with a linear
resistor of its value at the corner (7.37 kOhm/um at tt, +15% at ss_hot, -15% at ff_cold).
With them, at tt and 1 MHz, XRP puts 5.0 nV/rtHz on vbn (its 21.9 kOhm on v_p at rest, times
g_prop) and XRF 2.7 nV before its change to 1 MOhm. A bench that runs the kit cells as they
are does not see these terms, and their share must be added to its tail figure.

A kit resistor takes no `m=`: its subcircuit passes only `mult`, to its mismatch, and
`m=10` on sky130_fd_pr__res_high_po_2p85 left the current that of one resistor. The pump's
degeneration resistors are therefore single wide resistors whose lengths follow the unit
counts of their devices.
