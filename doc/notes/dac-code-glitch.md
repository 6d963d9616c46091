# Code steps: a glitch at every edge and a ringing tail at the bench's time step

Seen: in the dac bench with the rail-to-rail drives (attempt 3), every 1023/1024 edge at
tt shows a spike of about +3.5 uA and then -2.5 uA, each about 0.1 ns wide, and the tail
current then alternates from one time point to the next by about 50 nA (9 LSB) for 5 to
7 ns. The glitch row reads 124 LSB ns and the settle row 13.2 ns at tt (sign-off command,
schematic).

Cause: two parts. The spike is the switches' gate charge at itail. The bits turning on
and those turning off cancel only if their gates move at the same instant, and at tt the
falling gates still lead or trail the rising ones by about 30 ps; a skew of 30 ps at the
gate widths of the 1023/1024 step is already tens of LSB ns. The tail is the trapezoidal
method's alternation, excited by the fast gate edges. A toggle run of bias and DAC alone
at tt read 7.0 ns to settle within 1 LSB and 126 LSB ns of area around the final level at
the bench's 50 ps step, and 2.3 ns and 75 LSB ns at 10 ps, where the trapezoidal and gear
methods agree.

Tried: minimum final inverters (slower gates, less ringing) gave 12.3 ns and 77 LSB ns at
tt but 235 LSB ns at ss_hot, where the slow edges skewed further apart, so the W 1.1 and
W 2 nfets were kept. A slower fall on gi (L 0.22) aligned the crossings better but read
90 LSB ns, so it was not kept.

Also seen at ss_hot: the steps up from code 0 (to 1024 and to 2047) are still 15 and 31
LSB high 3 ns after the edge and settle only after 14 to 18 ns. The cause is not yet
found.

Status: open. The gates of a step must move within a few ps of each other at every
corner (one retiming stage for all eleven bits, or switch gates driven from a common
edge), and the bench's step must be checked against a 10 ps run for the settle figure.
