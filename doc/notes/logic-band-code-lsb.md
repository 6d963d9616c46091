# Tracking's band step: the code equivalent of a band and the hold after it

A band step in tracking moves the accumulator by BAND_CODE_LSB the other way, so that the
ring's tail current stays put, sends the gear back to G_TOP and starts the lock window again.
lock is held through STEP_HOLD_WINDOWS windows after a step taken while locked, with the fb
count and rail checks on.

## 1. What a band is worth

The code a band is worth was read on the logic bench's band table (the tune bench of the CI
run of eddd738, schematic), at the codes where tracking steps (1523 before a step up, 524
after a step down), for every pair of neighbouring bands. The model bench's fits give it as
the band unit over the LSB (model bench of b798d90 at ss_hot and ff_cold, loop bench of
9d81cf3 at tt, schematic). The figures are given in the table below.

| corner | table, every band (LSB) | table, bands that N 10 to 13 lock in (LSB) | model fit (LSB) |
|---|---|---|---|
| tt      | 652 to 721 | 676 to 705 (bands 7 to 17)  | 693 |
| ss_hot  | 822 to 877 | 822 to 875 (bands 14 to 29) | 848 |
| ff_cold | 577 to 681 | 608 to 638 (bands 1 to 9)   | 620 |

No one shift fits all three corners. BAND_CODE_LSB is 727, the middle of 577 and 877, so a
step leaves the integral at most 150 LSB to take up. The logic cannot read the band's own
figure, since that would take a measured ratio of band and code currents at each corner.

## 2. Seen

With BAND_CODE_LSB 714 and STEP_HOLD_WINDOWS 2, the logic bench's band_step_ramp_ss_hot
failed on the table above: band 24 to 25 at cycle 8797 of a +40 C ramp, code -714, lock low
for 32 cycles from cycle 8925 (`signoff sim signoff/txpll.toml logic` of 036ad93). The step
from band 24 is worth 847 to 859 LSB there, so the code was left about 134 LSB high.

## 3. Cause

The window that dropped lock was the fourth after the step. It failed on reversals, not on
span. The step's error was slewed at G_TOP (16 LSB a step) with an overshoot to 74 LSB under
the lock code, and the gear, halved at each reversal, reached its floor about 90 cycles after
the step with the code still a few LSB behind the ramp. At the floor gear (1/8 LSB a cycle)
against a lock code moving 1/12 LSB a cycle the code closes that gap at only 1/24 LSB a
cycle, so the sign stayed high for more than 32 cycles and the window saw one reversal.

The residual is not the main term. A step whose shift matches the band exactly still fails
one or two windows, since the gear's descent from G_TOP takes that long at alpha 0.22 to
0.45, and which window fails late depends on where in the limit cycle the step falls. In
the plant the old constants failed in 1 of 10 ramps at ss_hot (two directions, the lock
starting 16 to 48 LSB short of the margin), in design-time runs of bench/logic.py on a
copy whose ramp case was set to each of these.

## 4. Fix

The band step was designed in the model before the RTL was changed. `model/relock.py FIT
--band-step EQ,...` carries a step as the code error it leaves, move (EQ - BAND_CODE_LSB),
on the loop locked at mid code on the fit's preset band. The gear returns to G_TOP and fixed
windows run from the step as the lock detector runs them while locked. Each equivalent is
run both ways, with the logic bench's ramp (1/12 LSB a cycle towards the step's rail) and
without, noiseless with the step at 6 phases of the limit cycle, and with ring noise at 2
seeds. The hold needed is the last failing window of the noiseless runs. The figures are
from the model, on the fits of section 1 and on the same fits with the proportional path
scaled to the alpha expected of the next pump (`--alpha`), on b958a86 (16.2 CPU minutes in
all).

| fit | alpha | equivalents run (LSB) | hold needed | worst case |
|---|---|---|---|---|
| tt      | 0.339 | 577, 634, 727, 865, 877 | 3 | 865 and 877 up, with the ramp |
| ss_hot  | 0.220 | 577, 634, 727, 865, 877 | 4 | 877 up, with the ramp |
| ff_cold | 0.453 | 577, 634, 727, 865, 877 | 2 | 577, 865 and 877 |
| tt      | 0.25  | 577, 727, 877 | 3 | 727 up, with the ramp |
| ss_hot  | 0.23  | 577, 727, 877 | 3 | 727 up, with the ramp |
| ff_cold | 0.28  | 577, 727, 877 | 3 | 727 up, with the ramp |

STEP_HOLD_WINDOWS is 4, the worst of these, and the hold counter is 3 bits wide. The same
model run at ss_hot on the RTL of 036ad93 (848 LSB, error 134) needed 4, as the bench saw.
tests/cases/logic/tb_rail.sv now holds the hold's length: with no valid sign after a step
every window fails, and lock must fall exactly STEP_HOLD_WINDOWS + 1 windows after it.

With ring noise (4.19 ps a cycle, an estimate) and the ramp, windows 5 to 7 after a step fail
now and then at every fit, and 1 of 16 windows before the step fails at ss_hot too. That is
the ramp's rate against the floor gear, not the step, and the hold was not sized on it. The
ramp is far faster than a real temperature change (a 40 C ramp in 330 us at ss_hot).

After the change the logic bench reads 0 failures of 35 cases (`signoff sim
signoff/txpll.toml logic --out build/lg2` of b958a86). With the planted gear fault applied to
a copy of the RTL the bench reads 7 failures, the fault's own seven (design-time run of
bench/logic.py on b958a86). The relock after a 10 C drift takes no band step at any of the
three fits, so model/relock.py reads as before: 2.00 us at tt (no wake error, 2.26 us at the
worst phase), 2.40 us at ss_hot (3.12 us) and 1.58 us at ff_cold (2.02 us), on b958a86.
