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
