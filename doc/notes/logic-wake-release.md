# Wake: the divider's release put fb on ref's fall

Seen: the settling run read settle_fb_miscount 1 at every corner in the CI run of 99e7f5c
(schematic), its fb edges a cycle 2 1 1 ... 1 from pen (doc/notes/loop-settle-fb-boundary.md).
The model's relock (model/relock.py on the loop bench's model_fit.json of that run, 250 LSB
drift, the dac bench's wake table, seed 1) placed fb's first edge after pen 9.4 to 9.7 ns
from ref's rise at every corner and either rail: on ref's fall, where the logic samples its
fb count and the settling run's count opens its cycles.

Cause: div_rst fell on ref's rise k+2, and the divider's first fb edge comes 5.5 ring cycles
(about 9.2 ns at 600 MHz) later, so every fb edge after it falls near ref's fall, and which
cycle holds an edge turns on a few hundred ps of the ring's wake.

Fix: div_rst falls on ref's fall after k+2 (a flop on ref's fall, as pen is), so fb's first
edge lands near ref's rise k+3 and the next near k+4, the PFD's first pair. The same model
run then placed fb's first edge after pen within 0.7 ns of ref's rise at every corner, with
no slip, and timed the relock from en 0.2 to 0.5 us sooner (tt 1.44 and 1.42 us to 1.20 and
1.18; ss_hot 1.84 and 1.58 to 1.34 and 1.42; ff_cold 1.52 and 1.54 to 1.20 and 1.26, high
and low rail). bench/loop.py's release_time() follows the logic (cosim.sequence_times), and
DIV_LEAD stays 5.5, a property of the divider.

The case in tests/test_model.py that a 600 LSB drift relocks at least 350/16 cycles (the
extra slew at 16 LSB a cycle) after a 250 LSB one fails with this release: on its own fit the
model relocks in 1.78 and 2.18 us, 20 cycles apart, where the release on ref's rise gave 2.16
and 2.78 us, 31 apart. Both relock sooner, the 600 LSB case by 0.60 us and the 250 LSB case
by 0.38 us, so their difference falls under the bound. Why the gains differ was not traced.
