# Logic bench: the ramp and rail cases sized from their table

Seen: on the band table of the CI run of eddd738 (schematic) two cases of the logic bench
could not be set up (`signoff sim signoff/txpll.toml logic` of 036ad93). band_step_ramp_ff_cold
found no ratio and band whose lock code a 40 C ramp carries to tracking's margin, because at
the table's drift of 1.18 LSB per C the ramp moves the code only 47 LSB. lost_rail_tt left a
lock code of 107 after its 5% jump, inside the range, because band 0 at tt spans 20.7%.

Cause: both were sized on the earlier table, whose drift was wider and whose band 0 was
narrower. RAMP_C (40 C) and JUMP (1.05) were fixed numbers, and the ramp case looked for a
band whose own lock code happened to lie near the margin.

Fix: each case now takes its setup from the table it runs on. What each case checks is
unchanged. The setup of each is given in the table below.

| case | setup | fails with its reason when |
|---|---|---|
| band_step_ramp_CORNER | the lock code moves 96 LSB (RAMP_LSB) at 1/12 LSB a cycle, over the temperature that the table's drift needs, towards the end of -40 to 125 C with more room. The plant's reference is moved so that the band nearest N 12 at mid code locks 32 LSB (RAMP_GAP_LSB) short of tracking's margin, so the code crosses it once and the ramp runs on for 64 LSB (24 lock windows) past the step | the drift cannot move the code 96 LSB within the range, or the band has no band beyond it |
| lost_rail_tt | band 0 locks at code 600 as before. The jump is the ratio that leaves band 0's lock code 100 LSB (RAIL_BEYOND_LSB) below its rail | the jump would reach half the proportional step, so fb could lose its count while the code slews, or band 0 at mid code would then miss N f_ref by no more than the search's fail count |

On the present table the ramps run +7.43 C from 27 C at tt, -2.8 C from 125 C at ss_hot and
+81.1 C from -40 C at ff_cold, and each steps its band once with lock held. The rail case
jumps 7.28% and reaches LOST on the rail 4,830 cycles later, then FAIL. The bench reads 0
failures of 35 cases (`signoff sim signoff/txpll.toml logic --out build/lg2` of b958a86).
A drift down to 0.59 LSB per C still sets up the ramp at ff_cold. On a copy of the table
with alpha set to 0.25, 0.23 and 0.28, as expected of the next pump, the bench also read 0
failures of 35 (a design-time run of bench/logic.py on 8ec409b; the copy was not kept).

The ramp at ss_hot now cools from 125 C, where the earlier case warmed to 165 C, outside the
temperature range. It steps the band down, and the RTL of 036ad93 holds lock through that
step, so the case no longer shows the finding on the band step at ss_hot on its own. That
finding and its fix are in the note on tracking's band step, and tests/cases/logic/tb_rail.sv
holds the hold's length.
