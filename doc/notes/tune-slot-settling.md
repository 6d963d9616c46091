# tune: band figures read before the tail had settled

Seen: the tune bench read each band over 5 to 11 clk_out periods from 2 ns after its band
switch. In a design run at tt (schematic, this revision) the code 2047 pass read band 23 at
2.014 GHz and band 24 at 2.081 GHz, while the same settings held from their own operating
points settle at 2.052 and 2.130 GHz, so the slots read up to 2.3% low. A step from band 23
to band 24 at code 2047, held 40 ns before it, gave these five-period windows:

| from the switch | tt (GHz) | ff_cold (GHz) |
|---|---|---|
| 3 ns  | 2.080 | 1.815 |
| 5 ns  | 2.100 | 1.824 |
| 8 ns  | 2.114 | 1.789 |
| 12 ns | 2.122 | 1.825 |
| 16 ns | 2.133 | 1.770 |
| 20 ns and later | 2.127 to 2.134 | 1.7920 to 1.7921 |

At tt the tail node rises from 0.8906 to 0.8927 V over the same 15 ns while the DAC's mirror
gate moves by 50 uV only, so the slow part is in the tail current's path into the ring, not
in the DAC's reference. At ff_cold the period rings by 2% for about 20 ns. A second effect
shows at ff_cold, band 0: successive five-period windows alternate between 0.686 and
0.682 GHz for as long as the ring runs, because clk_out's two rising edges in a ring period
come from different taps and five periods hold two or three of the longer ones.

Cause: a fixed 2 ns wait does not cover the tail's settling after a band step, and a window
of an odd number of clk_out periods carries the alternation.

Fix: the bench now pauses its transient and reads clk_out's edges as they come. After a
band switch it waits 3 ns and reads windows of five clk_out periods. A band's figure is the
frequency over its last two windows (ten periods, five ring periods), taken once that pair
is within 0.2% of the pair one window earlier, so each band gets exactly the time its tail
needs. A band that does not settle within ten windows gets no figure. The slot figures are
compared with held settings (bench/tune_held.sp, `make tune-held`) below.
