# The model ran the preset band off its own ring points

Seen: the loop bench's design-time run at tt (schematic, band 11, preset code 573) started
its ten-cycle transistor run with fb 200 ps late, and fb drifted later to 398 ps by cycle 4
and back to 352 ps by cycle 9. The model from the same start went to 509 ps and ended at
475 ps, 28.6% rms of the run's trace. The model's ring ran about 3 MHz slow at every cycle,
and its lock code read 628 where the ring runs' operating points give 600 MHz at code 573.

Cause: the fit kept one ln f(ln I) curve for every band because it held every ring point
within 0.5%, and 0.33% was the worst. At band 11 that curve read 1.2 MHz low, about 36 LSB
of code, which the loop resolves well. The bands lie off one curve by that much, so the
band's own points describe the ring the loop runs on better than the curve through all.

Fix: a band with its own fitted line (the preset band and its two neighbours in CI) now
runs on that line, and the single curve serves only the bands without one. With this alone
the same transistor run read 15.3%. The planted ring-gain fault of the model's tests now
scales every fitted curve, so it still reaches the curve in use.
