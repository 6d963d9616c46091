# Settling run: an fb edge on the first counted cycle's boundary at tt

Seen: with the DAC's wake kick cancelled at XKW L 15.5 and the pump's and the bias's wake
kicks in place, the loop bench at tt read settle_fb_miscount 1, edges a cycle 2 1 1 ... 1
(signoff sim of cb0b621, schematic). The same run with XKW at L 15, or with the pump and bias
of the tree before the wake kicks, read 0.

Cause: the count's cycles run from one fall of ref to the next, the first being the one in
which pen rises, since the logic samples its fb count on ref's fall. pen rises 1.06 ns after
that fall. The last fb edge before pen lands on the fall itself: 0.23 ns after it in the
failing run, 0.01 and 0.23 ns before it in the two others. After it the edges come 19.4,
36.5 and 53.5 ns after the fall in each run, as the proportional path pulls in an fb about
9.4 ns late, and every later cycle holds one edge. No edge is missing or extra after pen.
The divider's release in the wake sequence places fb at ref's fall, so the count of the
first cycle turns on a few hundred ps of the ring's wake.

Fix: not made. The row stays open at tt. The wake sequence's release of the divider is to
place fb away from ref's fall, which the logic's wake (div_rst, pen on ref's fall, frozen
cycles) and the wake bench with several ring phases are to settle.
