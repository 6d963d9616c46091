# The DAC reference falls with temperature against the ring's drift

Seen: at a fixed band and code a 10 C rise made the ring 5.20% faster at tt (band 12, 27 to
37 C), 4.00% at ss_hot (band 6, 115 to 125 C) and 6.29% at ff_cold (band 14, -40 to -30 C),
against 1.2% (the design review, E6).

Cause: the ring and the bias both pushed the same way. ib_dac came from the constant-gm core
and rose 2.9 to 3.7% per 10 C, and the tail current with it. Held runs of the tune fixture at
codes 768, 1024 and 1280 at both temperatures (the loop bench's ring_runs, design-time, on
f8fa802) split the drift into the ring's own part at equal current and the current's part.
The table below gives them per 10 C rise, with the tail current's change that would have
cancelled the drift and the window that keeps it within 1.2%.

| corner | band | tail current | d ln f / d ln I | ring at equal current | tail current | needed tail current | window |
|---|---|---|---|---|---|---|---|
| tt | 12 | 124.6 uA | 1.34 | +1.44% | +2.72% | -1.08% | -1.97 to -0.18% |
| ss_hot | 6 | 107.8 uA | 1.23 | +1.12% | +2.41% | -0.91% | -1.89 to +0.06% |
| ff_cold | 14 | 135.2 uA | 1.28 | +2.34% | +2.94% | -1.83% | -2.77 to -0.89% |

The ring's own part grows as its current falls (+1.96% at 82 uA at ss_hot, +2.5% at 135 uA at
ff_cold), so the window moves with the band the loop locks in, and that band itself moves once
ib_dac changes. Every figure below is therefore read at the locking band (the band whose mid
code lies nearest 600 MHz, as the loop bench's search finds it) as well as at the band above.

Fix: ib_dac now comes from a VGS-over-R reference (txpll_bias XMC1, XRC, XMC2, XMPC1, XMPC2),
less a copy of the core taken out of the resistor's node by XMPI. VGS/R alone fell only 0.2
to 0.5% per 10 C, and the share that XMPI takes rises with temperature, which gives the
slope. ib_dac is 8.8 uA at tt, 6.8 uA at ss_hot and 10.9 uA at ff_cold (10.0 uA was first
tried at tt; bias-cold-current).

Attempts, each read by held runs at the three corners (schematic, 16 copies in XMOD):

| attempt | ib_dac per 10 C (tt, ss_hot, ff_cold) | drift at bands 12, 6, 14 | drift at the locking bands |
|---|---|---|---|
| XMPI a pfet_01v8 W=4.5 L=16 (98771c6) | -1.39, -2.18, -0.98% | -0.11, -0.77, +0.41% | +0.35 (10), +1.02 (15), +1.68% (6) |
| XMPI an hvt pfet W=6.5 L=10 (5ee57db) | -1.80, -1.81, -1.72% | -0.32, -0.90, -0.20% | -0.13 (11), +0.39 (14), +0.75% (8) |

With a pfet_01v8 copy the share was largest at ss_hot, where VGS/R is smallest, and ff_cold
got the flattest slope while its ring needs the steepest. An hvt copy's current rises faster
with temperature than the core's, most when cold, and evens the three corners. Two other
shapes were tried in operating points only and dropped: a series pwell resistor
(res_iso_pw, whose coefficient grows with temperature, so ss_hot fell 7% per 10 C) and a
copy of the core subtracted at ib_dac itself (the same pattern as the pfet_01v8 copy, with
3 to 5 uA more in standby).

Drift deck (bench/drift.sp, `make drift`), signoff sim of b515414 (14 copies), schematic,
code 1024, per 10 C towards 27 C, each setting held from its own operating point and read
from 12 to 21.9 ns over an even number of clk_out periods:

| corner | locking band | f_ring | tail current | drift there | slope | ring at equal current | drift at band 12, 6, 14 | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 602.5 MHz | 123.2 uA | -0.18% | 1.30 | +1.62% | +0.38% | 1.03 |
| ss_hot | 18 | 599.4 MHz | 105.8 uA | +0.39% | 1.23 | -0.62% | -1.35% | 0.92 |
| ff_cold | 11 | 604.1 MHz | 136.5 uA | +0.78% | 1.12 | +2.42% | +0.43% | 1.52 |

At ss_hot the step is from 125 to 115 C, so a positive figure there is a ring that runs
faster when cooler. At the band each corner locks in, the drift is within 1.2%. Band 6 at
ss_hot, the band the loop locked in before, now runs at 409 MHz and 75 uA, below every ratio's
target, where the ring's own drift is about 2% per 10 C, and reads 1.35%. The loop bench's
ring_drift row has not been run on this bias.

The tune bench on b515414 (signoff sim, schematic) keeps range and overlap at all three
corners: lowest clk_out 0.652, 0.637 and 0.731 GHz, highest 2.273, 1.767 and 2.872 GHz,
least overlap 67.1, 59.9 and 69.3% (tt, ss_hot, ff_cold; 7.6, 7.8 and 7.3 CPU minutes).

The reference starts from a supply ramp at all three corners with en high or low
(bias-dac-reference-loop), and the ring still starts from en at band 0, code 0: the start
bench reads 94.0, 128.9 and 93.0 ns (tt, ss_hot, ff_cold, signoff sim of b515414; 94.7, 121.3
and 93.0 ns before), against the 20 ns that ring_start still misses. The dac bench at tt reads
dac_wake 5.9 LSB (4.3 before) and dac_toggle 2.47 LSB (2.83 before).
