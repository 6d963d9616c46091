# Lock flag held to the ends of fixed windows

Seen: the lock flag could rise only at the end of a 32-cycle window, and the windows followed
one another from the first edge after the freeze. A relock whose code settled a few cycles
after a window began waited for the next window's end, so the relock row moved in 0.64 us
steps. model/relock.py read 2.06 us at tt, 2.70 us at ss_hot and 2.06 us at ff_cold, and the
worst of eight start phases of fb read 3.34 us at ss_hot, over the specification's 3 us.

Cause: a window that a failing cycle spoils is still counted to its end before a new one
starts, so up to 31 good cycles are lost each time.

Fix: before the flag, every cycle is judged on its own (rtl/txpll_lockdet.sv). A cycle fails
on an fb count other than one, a code on a rail, or a code that takes the span since the
count began past 8 LSB. It is not counted, and the count, the span and the reversals start
again on the next cycle. lock rises on the 32nd passing cycle in a row. Reversals can only be
judged over the whole count, so the 32nd cycle fails when fewer than 2 fell in the count, and
the count starts again after it. From the rise on, windows of 32 cycles run on from it as
before, lock falls at the end of a failing one and the band step's hold counts them. The
count restarts only while lock is low, since a count that restarted at every failing cycle
would never end a failing window, and lock could then fall only through LOST. The model's
flag_cycle follows the same rule, and tests/test_model.py feeds a noisy relock's fb edges,
signs and valid bits to the whole logic in Icarus, whose code follows the model's edge for
edge and whose lock rises on the model's flag edge (with and without a band step).

The relock on the same fits before and after the change is given below (the figures of
model/relock.py of 396ab5f and of 2a9b586, model, seed 1, ring noise 4.19 ps a cycle, an
estimate). The fits are the model bench's at ss_hot and ff_cold (signoff sim of b798d90) and
the loop bench's at tt (signoff sim of 9d81cf3), each from schematic block runs. The loop
bench's fit carries no wake table of the DAC, so tt was run without the DAC's wake error and
again with the ss_hot fit's table. The row's drift is the larger of the measured one and 250
LSB. Times are in us from en.

| corner | measured drift (LSB per 10 C) | row's drift (LSB) | relock_us before | relock_us after | worst phase before | worst phase after |
|---|---|---|---|---|---|---|
| tt, no wake error       | -128.1 | 250   | 2.06 | 2.00 | 2.06 | 2.26 |
| tt, ss_hot's wake table | -128.1 | 250   | 2.06 | 2.04 | 2.06 | 2.24 |
| ss_hot                  | +349.2 | 349.2 | 2.70 | 2.40 | 3.34 | 3.12 |
| ff_cold                 | -10.3  | 250   | 2.06 | 1.58 | 2.06 | 2.02 |

The worst phase is read on the worse rail of each run, and that rail changed at tt, which is
why its figure rose. On both rails and all eight phases of each fit (48 runs) the restarting
count raised the flag later than the fixed windows in three, by at most 0.02 us, because its
span is taken from the count's start rather than from a window's. No run stepped its band.

At ss_hot the worst phase still reads 3.12 us (low rail). fb comes 2.9 ns late at the wake's
first edge, so the code climbs 80 LSB at the entry gear, the first reversal halves the gear
before the 349 LSB slew begins, and at alpha 0.22 each later halving waits about 12 cycles for
the next reversal. The gear was left as it is, since relock_us stays within 3 us at every fit.
With the entry gear at 8 (32 LSB, a model run with G_TOP moved, not the RTL) ss_hot reads
2.68 us on the row and on the worst phase, but the high rail then overshoots to 44 LSB from
the rail and steps its band, and ff_cold reads 1.82 us.

The planted pump fault (I_p at a quarter, tests/faults/pump_input_ratio.patch) was carried in
the model by scaling the fits' pump current, not by a run of the patched cell. The row then
reads 7.96 us at ss_hot (7.96 before) and 3.58 us at ff_cold (3.98 before), so it still fails.
The logic bench's planted gear fault (tests/faults/logic_gear_wake.patch) still fails the three
wake cases that were run on it.
