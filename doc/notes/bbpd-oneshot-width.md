# Sampling one-shot too short for the flop's clock-high

Run: the pdsweep bench through `signoff sim signoff/txpll.toml pdsweep`, schematic, tt,
ss_hot and ff_cold, 54 points each, and single-point runs of the same bench at ss_hot
(branch R, fb 500 ps late) with ck's edges measured.

Failure: with one dlygate4sd3_1 in the one-shot's loop the sampling clock was high for
610 ps at tt and 619 ps at ss_hot (clock_high_ps), under twice the kit's 0.38 ns for
dfxtp_1 at the ss_100C_1v60 table. With two cells it was high for 1084 ps at tt and
1120 ps at ss_hot. That is twice the 10 ps column of the kit's table, but the kit's
minimum clock-high rises with the clock's transition, and ck rose in 137 ps (20-80 %)
at ss_hot, where the table gives 0.57 ns, so 1.10 to 1.12 ns was just under twice it.

Cause: the delay cells slow less at ss_hot than the flop's requirement at a real edge.

Fix: a third dlygate4sd3_1 in the loop. The single-point run at ss_hot read 1.42 ns, and
the whole pdsweep read the shortest clock-high below.

| corner  | clock_high_ps | ck rise, 20-80 % | kit minimum at that edge | run                         |
|---------|---------------|------------------|--------------------------|-----------------------------|
| tt      | 1481          | 106 ps           | 0.30 ns (tt_025C_1v80)   | pdsweep, schematic          |
| ss_hot  | 1440          | 137 ps           | 0.57 ns (ss_100C_1v60)   | pdsweep, schematic          |
| ff_cold | 1061          | 99 ps            | 0.21 ns (ff_n40C_1v95)   | pdsweep, schematic          |

The edges come from the single-point runs of the final cell, and the kit minimum is the
Liberty table interpolated linearly at that edge.
