# Bias outputs switched at en moved ib_dac for 0.5 us

Seen: a wake run of bias and DAC alone at tt (band 10, code 1024, standby from 20 ns to
1020 ns, 2 ns maximum step, the core's gates n1 and n2 saved) showed n1 rising 45 mV and n2
falling 50 mV at en's rise, and the reverse at its fall, each settling with a time constant
of about 100 ns. ib_dac hangs on n1, so the DAC's diode node ib fell 100 mV at wake and
was still 0.9 mV low 0.5 us later.

Cause: ib_pump, ib_buf, ib_ring and vref are cut in standby at their mirrors' drains. The
drains swing by about a volt when the switches close, and through the gate-drain and
channel charge of 27 output units that charge lands on n1 and n2, which the core's own
loop then has to bring back.

Fix: the switched outputs hang on their own diodes (txpll_bias XMP3 and XMN3 for n3, XMN4
and XMP4 for p3), each fed by a copy of the core and on in standby. The kick now lands on
n3 and p3, and the core sees it only through one copy's drain. In the same run n1 moves by
under 0.6 mV at en's rise and is back within 0.1 mV after 80 ns. Cost: 4 uA more in
standby (two 2 uA branches).
