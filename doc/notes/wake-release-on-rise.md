# Wake: fb on ref's fall when the divider is released on ref's rise

What failed: the wake bench at tt (signoff sim of 7a417a2, schematic, the logic as it was
before STANDBY was built, preset band 15, code 862) read slips = 1. The whole transistor deck
woke from standby at three ring phases, and two of them counted two fb edges in one reference
cycle after pen's rise.

| delay cells on en | ring phase at the release | first fb after a ref fall | fb edges a cycle from pen |
|---|---|---|---|
| 0 | 0.60 | 0.52 ns | 2 1 1 ... 1 |
| 1 | 0.37 | 0.90 ns | 1 2 1 ... 1 |
| 2 | 0.14 | 1.29 ns | 1 1 1 ... 1 |

Cause: div_rst fell on ref's rise (k+2), and the divider's first fb edge came 9.5 to 10.2 ns
later, just after ref's fall, where pen also rises (1.07 ns after the fall) and where the
logic samples its fb count. The PFD's first pair then saw fb almost half a period late (up
9.8 ns wide at 180 ns in the phase 0 run), and the proportional path pulled fb earlier by 2.4
to 3.3 ns a cycle. At phase 0 the edge at 170.61 ns (0.48 ns after the fall) and the next at
189.93 ns (0.20 ns before the following fall) fell in the same counted cycle. The ring itself
was not at fault: it ran at 597.3 to 597.8 MHz 15 to 25 ns after en and at 599.3 to 601.3 MHz
at the release, against the 600 MHz of the preset. No fb edge was missing or extra, and each
run stayed within 100 ps of ref from the 14th counted cycle on.

Fix: the logic now releases the divider on ref's fall (k+2.5), so that fb's first edges land
near ref's rise, half a period from the count's boundary. The wake bench on that logic is
the check.
