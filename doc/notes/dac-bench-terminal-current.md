# Glitch area read from the DAC's terminal current: the integration method's alternation

Seen: the first dac bench run at tt read glitch_lsb_ns 8,438 at the 1023/1024 toggle. A
short run of bias and DAC alone at tt (the same toggle, 25 ps maximum step, the DAC's itail
terminal current saved next to v(itail)) showed the terminal current alternating from one
time point to the next between 93 and 115 uA for about 15 ns after each 1023 to 1024 edge,
while v(itail) moved by less than 0.1 mV over the same points.

Cause: the trapezoidal method leaves a step-to-step alternation in the current of a branch
that is mostly capacitive, and the terminal current of the DAC holds the switches' and the
cascodes' capacitive currents. The ring's tail copies the voltage of itail, which carries
almost none of it, so the figure counted the integrator and not the circuit.

Fix: the dac bench reads the current as the drain current of its copy of the ring's tail
input (XMRD, w=10 l=0.3 nf=5 as txpll_ring XMD), and itail also carries the gates of the
ring's five tail pairs (80 um at L 0.3). The same run then shows spikes of about 5 uA for
under 1 ns at each edge and a slow part of a few hundred nA (the note on the drives' low
rail).
The settle figure's loop (an indexed store that ngspice refused) and the supply figures
(i(vdd) not saved) were also fixed, and the wake became a second, coarser transient, so
the bench no longer runs 2.85 us at a 25 ps step.
