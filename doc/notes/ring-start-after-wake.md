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

## 4. What sets the start

Design-time decks on the start bench's own netlist (itail split by block, schematic, tt)
show that the ring oscillates only once vbn is within about 50 mV of its final 0.588 V: a
40 uV disturbance at 11 ns decayed, and growth began at 17 ns. vbn slews 1.6 pF of tail
gates on the DAC's 45 to 63 uA, and the pump's sink pulled it back from 0.47 to 0.39 V at 9
to 13 ns. Near the end the period is steep in vbn: 5 mV under its final value still gave
clk_out periods 5 to 9% long. A kick on stage 1 alone gave a 21 mV offset at 8 ns but no
growth before 17 ns, so the kick helps only with the tail current in place.

## 5. Fix

Two changes, both with no standby current and no load on the ring's outputs.

- Start kick. The gate of stage 1's pull-up on o1p (XMUP) is taken from a node kicked by
  en's rise through a 4 by 4 um MIM and returned to vss through about 58 kOhm (RC about
  2 ns). The other seven pull-ups keep their gates on vss.
- Output mirror ready at en. wkb's fall kicks pm to its working level through a 14 by 14 um
  MIM (XCM), and XMNB's gate follows na through about 2.9 kOhm (XRG), which matches pm's lag.
  The gm stage now sources up to 51 uA during the slew and no longer sinks itail. XRG's
  length was chosen between 1.4 um (i_prop 1 uA against 11 uA standing at 12 ns) and 2.8 um
  (25 uA at 13 ns).

The start bench reads its settled period in two windows of six clk_out periods. clk_out's
periods alternate long and short (about 4.5% each way at ss, 1.71 V, 125 C, band 0), so
five-period windows differed by 1.8% on a settled ring, at ss_hot and at ff_cold alike. The
DAC still creeps up at ss_hot (31.84 uA at 40 ns, 32.31 at 100 ns, 32.42 at 130 ns in the
design deck), which moves the period by about 0.2% across the windows.

The table below gives the start bench (`signoff sim`, schematic) on the commit that holds
this note's fix.

| corner | start_ns | settled clk_out period |
|---|---|---|
| tt | 16.40 ns | 1.493 ns |
| ss_hot | 27.13 ns | 1.793 ns |
| ff_cold | 72.23 ns | 1.173 ns |

## 6. Open

At ss_hot the ring runs at full swing from 16 ns, but the short periods of the alternation
sit 4.2 to 5.3% under the settled mean, so the 5% rule leaves about half a percent for the
tail current's settling. That settling is set by the pump's tail gate ib, which the XCW kick
takes to 1.129 V against its final 1.180 V and which recovers over 40 ns on ib_pump's 10 uA,
so i_prop reads 36 uA at 16 ns against 11.8 uA settled. The alternation itself comes from
the taps and the duty path at band 0 (s1 from stage 1, s2 from stage 3), not from the start.

At ff_cold the ring runs at full swing from 9 ns and vbn is within 2 mV of its final value
by 14 ns, yet the mean clk_out period falls from about 1.24 ns at 20 ns to 1.17 ns at
100 ns. The design deck reads the DAC's current rising from 53.0 to 54.3 uA and i_prop from
12.4 to 14.3 uA over that time (pm and ib steady), so the start there is set by the DAC's
slow wake and the slow settling of the pump's standing current, not by the ring.

The reach bench at ss, 1.71 V, 125 C (`signoff sim`, schematic) reads band 31 code 2047 at
1.299 GHz with this fix and 1.299 GHz on the circuits without it, and the standby bench at
tt reads 90.98 uW with this fix, of which the pump draws 0.012 uW and the oscillator 0.008 uW.
