# The DAC reference's standby current

Seen: with ib_dac at 10.0 uA at tt (5ee57db), bias and DAC drew 39.7 uA in standby at tt (dac
bench, signoff sim, schematic) against 37.8 uA with the core-fed ib_dac. The reference's two
branches take 0.64 uA each and XMPI 0.24 uA.

Attempts to pay it back inside txpll_bias, each read against the core of single units:

| attempt | standby | what else moved |
|---|---|---|
| output diodes n3 and p3 at 1 uA (half units) | 37.9 uA (dac bench, tt) | start 145.6 ns at ss_hot against 133.3, dac_wake 7.3 LSB at tt against 3.5 |
| core of half-width devices at 1 uA | 1.8 uA less (operating point) | ib_pump -22%, ib_ring +11% at ff_cold: W=2 sits in other model bins |
| core of L=4 devices at 1 uA | 2.0 uA less (operating point) | ib_pump +11%, ib_ring -27% at ff_cold |
| core of two units in series at 1 uA, RB l=8.45 | 2.1 uA less (operating point) | outputs within 1% (ib_ring +3% at ss_hot), but the tune fixture's operating point at ff_cold, band 6, failed (gmin and source stepping) and the drift deck ran past 15 minutes |

None of these was kept. What settled it is ib_dac itself: at 8.8 uA at tt (14 copies, for the
cold corners' sake, bias-cold-current) the DAC's standby copies shrink with it, and bias and
DAC draw 36.6 uA in standby at tt (dac bench, signoff sim of b515414, schematic), under the
37.8 uA before but still over the plan's 27 uW share, so dac-standby stays pending. The
series core is the closest of the attempts; it needs an operating point that converges at
every corner before it can be used.
