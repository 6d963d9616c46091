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
slope. ib_dac is 10.0 uA at tt as before, 7.8 uA at ss_hot and 12.5 uA at ff_cold.

Attempts, each read by held runs at the three corners (schematic):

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

Drift deck (bench/drift.sp, `make drift`), signoff sim of 5aed761, schematic, code 1024, per
10 C towards 27 C, each setting held from its own operating point and read from 12 to
21.9 ns over an even number of clk_out periods:

| corner | locking band | f_ring | tail current | drift there | slope | ring at equal current | band 12, 6, 14 | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 593.9 MHz | 121.7 uA | -0.13% | 1.35 | +1.32% | -0.32% | 1.25 |
| ss_hot | 14 | 599.7 MHz | 105.4 uA | +0.39% | 1.36 | -1.36% | -0.90% | 1.04 |
| ff_cold | 8 | 609.8 MHz | 137.3 uA | +0.75% | 1.21 | +2.52% | -0.20% | 1.73 |

At ss_hot the step is from 125 to 115 C, so a positive figure there is a ring that runs
faster when cooler. The loop bench's ring_drift row has not been run on this bias.

The locking bands move (tt 12 to 11, ss_hot 6 to 14, ff_cold 14 to 8), because ib_dac is now
30% lower at ss_hot and 29% higher at ff_cold than the core gave. The start bench reads
93.6, 133.3 and 101.1 ns (tt, ss_hot, ff_cold; 94.7, 121.3 and 93.0 before), and the bias
and DAC draw 39.7 uA in standby at tt (dac bench, signoff sim of 5ee57db; 37.8 uA before),
the reference's two branches and XMPI (bias-standby-core).
