# The logic bench's band table, tied to the circuits it was taken on

Seen: the logic bench's plant ran on a band table read from the CI run of 99e7f5c, on the
first ring, with alpha 0.479, 0.356 and 0.489 and a drift of -3.1, -8.6 and +14.3 LSB per C
at tt, ss_hot and ff_cold. The fits of the present circuits give alpha 0.336, 0.219 and 0.460
and a drift of -12.9, -34.3 and -1.2 LSB per C (the model bench in the CI run of eddd738,
schematic). The bench read 0 failed cases of 33 on the old table, so it would have gone on
passing on a loop that no longer exists.

Cause: nothing tied the table to the circuits. tools/band_table.py wrote no record of them,
and the bench ran on whatever table was committed.

Fix: the table carries circuits_sha256, a sha256 over the statements of spice/*.spice
(comment lines, trailing `$` comments and blank lines dropped, continuations joined, white
space collapsed), and names the run folders it was read from. tools/band_table.py refuses a
run whose subcircuits, as its cells.spice and decks hold them, differ from those of spice/.
The logic bench refuses a table whose circuits_sha256 differs from spice/, or that lacks a
key or a corner, before any case runs, and every case's testbench does the same. The
generator now reads the model bench's fit (the loop bench's with --loop) and takes the drift
from the same run's model_fit.json (ring_drift_lsb, which the model bench prints as
drift_lsb_per_10c), in place of figures typed on its command line.

On the regenerated table the bench reads 3 failed cases of 33 and 0 unknown bits in 4,084
samples (`signoff sim signoff/txpll.toml logic` of b21d758). These cases stay failing:

| case | figure | cause |
|---|---|---|
| band_step_ramp_ss_hot | band 24 to 25 at cycle 8796 of a +40 C ramp, code -714; lock low for 32 cycles from cycle 8924 | at ss_hot the step from band 24 is worth 847 to 859 LSB of code over codes 400 to 1648 (the plant's ring on the table), against BAND_CODE_LSB 714, so about 140 LSB is left to the integral, over the 108 for which STEP_HOLD_WINDOWS was set |
| band_step_ramp_ff_cold | the case cannot be set up | at -1.2 LSB per C a 40 C ramp moves the lock code 47 LSB, and no lock code lies between 0.2 and 0.6 of that from tracking's margin |
| lost_rail_tt | the case cannot be set up | band 0 at tt spans 313.5 to 378.3 MHz (20.7%), so a 5% jump leaves a lock code of 107, inside the range |

The first is a finding on the logic's band step at ss_hot. The other two were sized from the
old table's wider drift and narrower band 0, and must be sized from the table itself. All
three pass since BAND_CODE_LSB 727 and STEP_HOLD_WINDOWS 4 (the note on tracking's band step)
and the two cases' setup from their table (the note on the ramp and rail cases), with 0
failures of 35 cases (`signoff sim signoff/txpll.toml logic --out build/lg2` of b958a86).

With the planted gear fault (tests/faults/logic_gear_wake.patch on a copy of the RTL) the
bench on this table reads 10 failed cases of 33, the three above and seven of the fault's own:
the wakes after a drift at tt and ss_hot, the two ratio writes and the loss of lock (a
design-time run of bench/logic.py on b21d758). The two wakes at ff_cold now lock within their
bound under the fault, since the drift there is 11.8 LSB per 10 C.
