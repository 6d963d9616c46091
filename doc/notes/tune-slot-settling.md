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

## Held settings against the slots

The held deck holds each setting from its own operating point for 104 ns and reads ten
clk_out periods from 70 ns and from 85 ns. The table compares the tune bench's slots
(`signoff sim` of 49fa2e7, schematic) with the held figures from 85 ns (design runs of the
held deck, schematic).

| corner | band | code | slot (GHz) | held (GHz) | slot against held |
|---|---|---|---|---|---|
| tt      | 0  | 0    | 0.6990 | 0.6991 | -0.02% |
| tt      | 0  | 2047 | 0.7915 | 0.7916 | -0.02% |
| tt      | 16 | 0    | 1.3495 | 1.3516 | -0.16% |
| tt      | 16 | 2047 | 1.5335 | 1.5361 | -0.17% |
| tt      | 31 | 0    | 2.4331 | 2.4442 | -0.45% |
| tt      | 31 | 2047 | 2.6261 | 2.6446 | -0.70% |
| ss_hot  | 0  | 0    | 0.8610 | 0.8609 | +0.01% |
| ss_hot  | 0  | 2047 | 0.9660 | 0.9656 | +0.04% |
| ss_hot  | 16 | 0    | 1.7995 | 1.7826 | +0.95% |
| ss_hot  | 16 | 2047 | 1.9531 | 1.9431 | +0.52% |
| ss_hot  | 31 | 0    | 2.5189 | 2.6372 | -4.49% |
| ss_hot  | 31 | 2047 | 2.5867 | 2.7459 | -5.80% |
| ff_cold | 0  | 0    | 0.6844 | 0.6842 | +0.03% |
| ff_cold | 0  | 2047 | 0.7751 | 0.7750 | +0.01% |
| ff_cold | 16 | 0    | 1.2040 | 1.2032 | +0.06% |
| ff_cold | 16 | 2047 | 1.3570 | 1.3587 | -0.12% |
| ff_cold | 31 | 0    | 2.0346 | 2.0424 | -0.38% |
| ff_cold | 31 | 2047 | 2.3218 | 2.3310 | -0.39% |

At tt and ff_cold the slots agree with the held settings within 0.2% at bands 0 and 16 and
read 0.4 to 0.7% low at band 31, where the tail still moves when two pairs of short windows
first agree. A stricter test, each pair against the one ending at least 4 ns earlier with a
slope of 0.04% a ns, read band 31 at code 2047 (tt) at 2.640 GHz, 0.18% low, in a design run
of the top six bands, but it took about 45% longer a band there. It was not adopted, to keep
the bench within its share of CI time. A step from band 30 to band 31 at code 2047 (tt)
reaches 2.629 GHz 12 ns after the switch and 2.643 GHz after 30 ns.

At ss_hot the slots and the held settings part above the lower bands: band 16 reads 0.5 to
0.95% high and band 31 reads 4.5 and 5.8% low. Held from its operating point, band 31 at
code 2047 is not steady there (2.460 GHz from 70 ns, 2.746 GHz from 85 ns), and the sweep's
code span shrinks from 7.1% at band 18 to 2.7% at band 31. So the ss_hot figures of the
upper bands, and the band overlap of 42.7% at bands 23 and 24 that rests on them, are not
confirmed by held settings. Held for 500 ns (design run, schematic), band 31 at code 0 falls
from 2.667 GHz 20 ns after the operating point to between 2.610 and 2.621 GHz from 250 to
480 ns, while the tail node falls by 4 mV with a time constant of about 100 ns and the DAC's
mirror gate and vref stay within 4 uV. The slow node is the ring's tail gate (vbn): it
stands 9 mV above the tail node 20 ns after the operating point and falls onto it (vbn
0.9984 to 0.9856 V, itail 0.9892 to 0.9854 V by 280 ns), while the replica and the pump's nodes
move by 1 to 4 mV. vbn reaches the tail node only through the pass switch XMSW, whose gate
is 0.72 V above a source near 1 V at ss_hot, so the switch is likely barely on at the upper
bands and vbn keeps whatever the ring's edges put on it. At ss_hot the upper bands
therefore take hundreds of ns to settle, longer than either the slots or the held deck
allow. The fix belongs in the ring (a stronger path from itail to vbn at the top bands) and
is left open here.
