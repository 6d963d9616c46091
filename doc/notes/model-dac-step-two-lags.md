# The DAC's rising code step needs two lags in the model

Seen: the model's DAC step run at tt (bench/blocks.py, band 9, code 1024 to 1088, one code
unit of 64 LSB rising, bias, DAC and pump with a copy of the ring's tail input device as
load) did not fit a delay and one first-order lag: 12.9% of the step rms. The current dipped
by about the whole step 0.2 ns after the code's edge, reached 66% at 1 ns, 84% at 3 ns and
95% at 12 ns, and came within 1 LSB of its end only about 19 ns after the edge.

Cause: most of the step arrives through the switch at once, and the rest follows as the
steered unit's drain node charges from the dump's voltage to the tail node's (the slow rise
of the dac-code-rise note, now smaller). The dip is the switch's charge at the edge.

Fix: the model takes a delay and two lags, 0.54 ns, then 72% with 0.12 ns and 28% with
6.3 ns at tt (fit residual 11% of the step, most of it the dip, which the model leaves out).
A second lag is kept only when it lowers the fit's squared error by more than a fifth. The
DAC's own settling row (1 LSB within 5 ns) is not met by this run and stays with the DAC.

A second run of the same deck on the DAC as changed later in the same session read the
step within 0.2% of its end 5 ns after the edge, with a dip of about four times the step
0.2 ns after it. The fit then kept one lag (0.18 ns delay, 0.23 ns lag) with a residual of
20% of the step, nearly all of it the dip, which pulls the lag short: the fitted figures
understate the settling between 1 and 5 ns (96% at 3 ns measured). Fitting the lags only
after the dip is the next step for the model's fit.
