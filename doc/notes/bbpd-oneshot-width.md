# Sampling one-shot too short at ss_hot

Run: the pdsweep bench through `signoff sim signoff/txpll.toml pdsweep`, schematic, tt and
ss_hot, 54 points each.

Failure: with one dlygate4sd3_1 in the one-shot's loop the sampling clock was high for
610 ps at tt and 619 ps at ss_hot (clock_high_ps). The delay cell hardly slowed at ss_hot,
while the kit's dfxtp_1 needs 0.38 ns of clock-high at the ss_100C_1v60 table, so twice that
(750 ps) was not met at the slow corner.

Fix: a second dlygate4sd3_1 in series. A short deck of PFD, pump and cell at 50 MHz, fb
100 ps late, read 1025 ps at tt and 746 ps at ff_cold. Not yet run with the two-cell loop:
ss_hot (the short deck stopped on a model parameter check in its own corner header) and the
whole pdsweep at any corner.
