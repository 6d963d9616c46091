# Steered code units rise slowly: the loop bench's code gain read low at tt and ff_cold

Seen: in the first whole signoff run, the loop bench's preset step (the chosen band at codes
512 and 1536, one 12 ns step each) read a clk_out change of 9 MHz at tt and 4 MHz at
ff_cold over 1024 codes, against about 80 MHz at ss_hot and about 40 to 50 MHz expected
from the tune bench, where each code is held from the operating point. At ff_cold the
interpolated preset then fell off the DAC (code -1957) and the loop was not run.

Cause: since the DAC's units are
steered (a unit whose bit is low runs into a dump diode near 0.78 V), a code unit whose bit
rises must lift its own drain node from the dump's voltage to the tail node's (about 0.2 V
higher) before its current reaches itail, and only its own current charges that node. The
code units carry 5.6 nA each (weak inversion), so a node of a few fF takes tens of
nanoseconds; a bit that falls is pulled down at once through its NMOS switch. A run of bias
and DAC alone at tt (code10 stepped with code9 held, output into a diode-connected NMOS
standing for the ring's tail input, 0.05 ns steps) shows it: the rising step of 5.7 uA was
30% there 2 ns after the edge, 85% after 10 ns and whole after 30 ns, while the falling step
was whole within 2 ns. Before the
units were steered, a unit switched off floated to vdd and was pulled down at once when
switched on, in both directions fast.

Fix: each code bit now has a cascode (gate vcas) between its unit array and a pair of
PMOS switches whose gates swing between vdd and a low rail vl (about 0.6 V) rather than to
ground (txpll_dac). The switch that conducts stays in saturation, so its source sits at vl
plus its own gate-source voltage, the same whichever side (itail or the code's own dump
diode) takes the current, and the node does not follow itail. The cascode keeps the array's
large drain capacitance (up to 1024 units a bit) off that node, so the little that moves is
a few femtofarads charged by the bit's whole current. The code reference and the array run
in standby too (code at zero steers everything to the dump), so gc never moves. See the dac
bench for the figures (bench dac, schematic). The loop bench's code-gain step must still
be checked against the tune bench at all three corners.

Also seen in the same signoff run (CI form of commit e3103a4), loop bench at ss_hot: preset
band 4, code 855; after the freeze the code climbed at the gear's rate to 2047 and stayed
there while fb stayed 4 to 6 ns late and clk_out settled at 1.1955 GHz (N = 12 measured):
the code's rise moved the frequency far less than the tune bench's code span says. Whether
this is the slow rise of the steered code units alone, or something more in the closed loop,
is not yet shown (no waveform of the DAC's output was saved in that run); locked = 0, 66.8
minutes of loop simulation.

Later: the low rail vl was removed again, and the switch gates now swing rail to rail (the
note on the drives' low rail).
