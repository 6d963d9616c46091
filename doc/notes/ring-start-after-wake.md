# ring: period after a wake 27% longer than from the operating point

Seen: the start bench at tt (`signoff sim`, schematic) on the low-threshold ring reads a
settled period of 1.115 ns from the operating point (band 0, code 0), but after en rises
from standby clk_out runs at 1.378 and 1.423 ns a period for the whole 800 ns, so no
start_ns is printed (the first ring: 14.1 ns). A signoff sim on the circuits of fb0d70c at tt
reads 1.146 ns and ends at the command's 10-minute limit with no start_ns.

## 1. The blocks on itail

The tail input has one state. Design-time decks on the tune fixture, with itail split by
block through zero-volt sources (tt, band 0 code 0, schematic), read the same figures at
the operating point and 280 to 300 ns after the wake, as the table below shows.

| quantity | operating point | after the wake |
|---|---|---|
| DAC into itail | 42.9 uA | 42.9 uA |
| pump i_prop | 12.1 uA | 12.1 uA |
| ib_ring | 3.97 uA | 3.97 uA |
| I(XMD) | 58.9 uA | 58.9 uA |
| itail, rd | 0.589 V, 0.575 V | 0.589 V, 0.575 V |
| replica rc, rt | 1.394 V, 0.715 V | 1.394 V, 0.715 V |
| XMC VDS, VDSAT | 14 mV, 164 mV | the same |

XMC is in triode in both, because the replica's rt (0.715 V) lies above itail (0.589 V)
with low-threshold devices: the follower cannot bring rd up to rt, and the reference runs
with rd about 14 mV under itail.

## 2. Cause

The operating point is the balanced point of the ring, and the transient leaves it only
through numerical error. From the operating point o1p - o1n reaches 10 mV at 12.7 ns and
full swing at 14.7 ns. Before that the ring runs small-signal at 1.54 to 1.59 ns a ring
period (650 MHz), and from 30 ns on it settles at 2.783 ns (clk_out 1.390 ns a period,
read again at 60, 100, 150 and 190 ns), which is the period after the wake. The bench
reads its settled period from 12 ns, across the start, so it reads a mixture. The first
ring left its operating point sooner.

Against the settled 1.390 ns the wake itself is also late. By the bench's rule (four
periods within 5%) it starts at 28.6 ns at tt and 34.1 ns at ss, 1.71 V, 125 C (against
its own settled 1.69 ns). The pump's gm stage sinks up to 63 uA (tt) and 74 uA (ss_hot)
from itail 8 to 10 ns after en: XMNB follows na at once, while XMPO waits for pm, which
XMND must bring down from vdd across the gates of XMPE and XMPO (about 1 pF). itail falls
back from 0.46 to 0.40 V at tt and recovers only after 15 ns.

## 3. Attempts

| change (design-time deck, tt unless named) | start against 1.395 ns |
|---|---|
| none | 28.6 ns (ss_hot 34.1 ns) |
| pm held at 1.30 V in standby by an NMOS on enb (W 0.42, L 4, 13.8 uA) | 22.9 ns (ss_hot 29.3 ns), the gm stage still sinks 50 uA |
| 0.4 pF MIM from a copy of en onto vbn | 27.0 ns |
| both | 24.6 ns |

None is adopted: the holding device costs 25 uW in standby, and neither meets 20 ns.

## 4. Fix

Open. The settled period must be read after the ring has left its operating point (from
30 ns at tt), and the pump's folded path must come up with XMNB, for example with the
sink's gate held off until pm has settled.
