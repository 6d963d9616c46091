# The DAC reference's slope turned for the low-threshold ring

Seen: with the low-threshold ring on the bias trimmed for the earlier ring, a 10 C rise
made the ring 2.0% slower at tt (band 10, code 1024, -446 LSB), 1.9% at ss_hot (band 21,
-880 LSB), 1.6% at ff_cold (band 3, -196 LSB) and 1.9% at ss, 1.71 V, 125 C, res and cap low
(band 15, -807 LSB), against 1.2%.

Cause: the ring now runs slower when warm at equal tail current, and ib_dac still fell with
temperature, so the two added. The drift deck (bench/drift.sp, deck of 0398a61 on the bias
of fb0d70c, signoff sim, schematic) splits the drift at the band whose mid code lies nearest
600 MHz. The table below gives each part per 10 C rise.

| case | band | d ln f / d ln I | ring at equal current | tail current | ib_dac | tail current needed |
|---|---|---|---|---|---|---|
| tt | 10 | 0.84 | -1.12% | -1.14% | -1.83% | +1.33% |
| ss_hot | 21 | 0.71 | -1.17% | -1.09% | -1.72% | +1.65% |
| ff_cold | 3 | 0.99 | -0.65% | -0.96% | -1.72% | +0.66% |
| ss_res_low | 15 | 0.68 | -1.18% | -1.10% | -1.93% | +1.74% |

A tail current that rises by 0.7 to 1.9% per 10 C keeps every case within 1.2%, since the
frequency goes as I^0.7 to I^1.0. The tail current follows about 0.95 of ib_dac's change.

Fix: XMPI's copy of the core now feeds d, XMC1's drain, so I(XMC1) = VGS/R + I(XMPI), where
it was taken out of g before. XRC sets the nominal current. A first trim (XMPI W=6.5, XRC
l=260) gave ib_dac +2.0% per 10 C at tt and +2.3% at ff_cold in operating points, and the
drift deck read +0.36% at tt, but the split put ff_cold at about +1.16%, so the share was
halved: XMPI W=3 (0.15 uA) and XRC l=210 (about 1.6 MOhm) keep ib_dac at 9.99 uA at tt, and
ib_dac rises by 0.8 to 1.2% per 10 C.

The drift deck on this bias (signoff sim of 303f964's circuit, schematic) reads the table
below, per 10 C rise, with the drift in LSB of the code gain between codes 768 and 1280.

| case | band | f_ring | tail current | ib_dac | ib_dac per 10 C | drift per 10 C | drift in LSB | code gain | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 600.7 MHz | 102.7 uA | 9.97 uA | +0.92% | -0.36% | -81 | 26.8 kHz | 5.9 |
| ss_hot | 19 | 598.0 MHz | 118.7 uA | 8.77 uA | +0.87% | -0.52% | -232 | 13.5 kHz | 5.3 |
| ff_cold | 4 | 611.8 MHz | 96.0 uA | 11.82 uA | +0.90% | +0.09% | +12 | 47.2 kHz | 8.2 |
| ss_res_low | 10 | 601.8 MHz | 120.3 uA | 12.41 uA | +1.18% | -0.23% | -80 | 17.1 kHz | 5.4 |

The deck steps 10 C towards 27 C, so at ss_hot and ss_res_low it reads a cooler ring and
prints the opposite signs. The largest drift in code is 232 LSB at ss_hot, where the code
gain is lowest, so tracking's margin of 375 LSB is still 1.6 times a 10 C drift. The loop
bench's ring_drift row has not been run on this bias.

A rising ib_dac moves the range's fast end. The reach bench at ff, 1.89 V, 125 C, res and
cap low (signoff sim, schematic) reads clk_out at band 0 code 0 of 1.054 GHz on this bias
against 0.876 GHz on the bias of fb0d70c, above the 1.0 GHz of range_low_temp, and band 31
code 2047 at 2.05 GHz against 1.53 GHz. Both runs stopped at the bench's headroom measure
(its probes name nfet_01v8 tails, and the ring's tails are now nfet_01v8_lvt), so the
clk_out figures are read from their logs. Band 0 must then take fewer base units in the DAC:
an estimate from d ln f / d ln I of about 0.9 puts 0.95 GHz at about 0.89 of band 0's
present tail current at that case. The slope cannot give it back without breaking the drift.
