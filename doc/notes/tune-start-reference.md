# tune: start_ns measured against a period that had not settled

Seen: with the DAC's wake one-shot in place, the tune bench printed no start_ns at tt or
ss_hot. Its start transient took the settled period as the mean of 10 clk_out periods from
30 ns after en, and looked for the first good period before that point. In the tune bench
at tt (schematic, band 0, code 0) the clk_out period was 0.88 ns 12 ns after en and 1.04 ns
30 ns after en, still rising, against 1.43 ns for band 0 at code 0 with en high from the
operating point (0.6995 GHz). At ss_hot it was about 0.81 ns 12 ns after en and 0.85 ns
30 ns after en, against 1.155 ns (0.866 GHz). The window 30 to 43 ns after en therefore
measured a period that was still drifting, so neither the old figure (11.49 ns at tt with
the previous DAC) nor the failure said how long the ring takes to reach its settled period.

Cause: the ring's frequency follows the DAC's mirror gate (gp), which is pulled down by the
units' start kick at wake and recovers over tens of nanoseconds while the one-shot holds the
filter capacitor off it. The settled state is the one reached once the one-shot has ended.

Fix: the settled period is now band 0's at code 0 from the code 0 pass, whose operating
point has en high, so no wake transient reaches it. The start run follows the two passes,
runs 100 ns after en with the passes' own maximum step (33 ps), and start_ns is the end of
the first of four periods in a row within 5% of that settled period. A ring that is not
within 5% by 100 ns after en prints no start_ns, which is the row's honest failure.

The 100 ns run was too short to give a figure at ss_hot. The start run is now its own bench
(bench/start.sp). It holds the settled period from its own transient at band 0, code 0 with
en high from the operating point, then steps en from standby and runs on in steps of 20 ns
until the fourth good period, for at most 40 steps. In design runs of this revision
(schematic) start_ns is 94.7, 121.3 and 93.0 ns at tt, ss_hot and ff_cold.
