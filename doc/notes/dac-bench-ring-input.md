# DAC bench on the ring's own tail input: the code figures grow

Seen: the dac bench was moved from its old load (a diode copy of the ring's XMD with 80 um
of tail gates straight on itail) to txpll_ring's own tail input (the bench copy
bench/behav/txpll_ring_input.spice, read line by line against spice/txpll_ring.spice: the
same reference, follower, replica stage, enable and eight tails). At band 10 the figures
read from XMD's current moved as the following table gives (tt, then ss_hot; sign-off
command, schematic).

| figure | old load | ring's own input |
|--------|----------|------------------|
| settle_ns | 13.2, 17.2 | 22.4, 22.5 |
| toggle_error_lsb | 0.04, 3.21 | 1.27, 7.98 |
| glitch_lsb_ns | 124, 139 | 497, 472 |

Cause: in the ring the tails' gates sit on vbn behind the enable switch XMSW, so itail
itself carries only XMD's and XMC's gates. The old load's 80 um of gate on itail absorbed
most of the switches' charge at each code edge; without it the same charge moves itail and
XMD's current further. This is read from the two netlists and was not isolated in a run of
its own. The stage tail's current (XMT1, on vbn) sees the edges filtered by XMSW: at tt its
glitch is 76 LSB ns and its settling 9.7 ns, both still over the limits.

Fix: none in the bench, which now loads the DAC as the ring does. The code rows stay pending
with the new figures until the DAC's switch pairs make before they break and inject less
charge.

Also seen: XMD's current alternates from one time point to the next under the trapezoidal
method, as the DAC's terminal current did (dac-bench-terminal-current.md). In design-time
runs of the band carry at ss_hot its largest error read 26.9 LSB at a 1 ns step, 4.9 at 0.2
ns and 4.0 at 0.1 ns, and 1.5 to 2.0 with the gear method at 1 ns and 0.5 ns. The tail's
current agreed within 0.5 LSB between 1 ns and 0.1 ns from 20 ns after the edge on, so the
band carry row reads the tail. The code rows still read XMD at the bench's 50 ps step. A
design-time toggle run at band 14, tt, at a 10 ps step read XMD's glitch at 237 LSB ns
against 543 at 50 ps and its mean error at 2.96 LSB against 2.83, while the tail read 72.9
LSB ns and 3.29 LSB (76.4 and 3.37 as the worst of the four bands at 50 ps). XMD's glitch
figure at 50 ps is therefore mostly the integration method's, while the toggle's mean
and the tail's figures hold.
