# ring: start time set by the DAC's wake, not by the ring

Cause: after en rises the current into itail at band 0 code 0 is about 1.6 times its steady
value and drifts back over microseconds (the DAC's wake kick, the design review's D3). The
ring oscillates within 5 ns of en at every corner, but its frequency follows that drift, so
the first clk_out period within 5% of the period measured 30 to 40 ns after en comes late
when the drift is fast. Schematic, tune fixture, band 0 code 0, en stepped at 2 ns, 40 ns
after en (design runs, same definition as the tune bench's start_ns): 10.8 ns at tt, 21.2 ns
at ss_hot, 28.3 ns at ff_cold. At ff_cold the ring's current falls from 1.19 to 1.09 mA
between 8 and 39 ns after en, and the period rises from 0.73 to 0.82 ns.

Fix: none in the ring. Its start is fast and has one operating point at every corner. The
row closes once the DAC's gate is back within a few percent by 10 ns after wake.

With the DAC's wake one-shot the kick is smaller but slower. In the tune bench at tt
(schematic, band 0, code 0) the period was 0.88 ns 12 ns after en and 1.04 ns 30 ns after
en, against a settled 1.43 ns, and at ss_hot 0.81 ns and 0.85 ns against 1.155 ns. The
tune bench now measures start_ns against the settled period itself (the note on the tune
start reference), so the row stays open until the DAC's gate is back on its settled
value within the start time.
