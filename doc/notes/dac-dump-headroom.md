# Dumped band units out of saturation at ss_hot: the NMOS dump switches

Seen: the dac bench read band_dump_headroom_mv at -67 at ss_hot (670 at tt, 835 at
ff_cold), the least |VDS| - |VDSAT| of a dumped band unit over its operating points, as the
design review (E3) found. Operating points of bias, DAC and the ring's tail input at bands
0 to 31 (design runs, schematic) showed that the dump node itself was not the cause: it sat
at 0.74 to 0.82 V at ss_hot, within 90 mV of itail from band 0 to 16. The band 4 units read
-104 mV at band 0 and 16 mV at band 6, while the band 0 unit, dumped through the same node,
kept 577 mV.

Cause: each band unit was steered by a PMOS to itail and an NMOS to the dump, both on one
gate nb. The NMOS passes a high source poorly: with its gate at 1.71 V and its source near
0.8 V it has about 0.9 V of VGS, less its raised threshold, so the band 4 switch (W 4, 62 uA
at ss_hot) dropped several hundred mV and lifted the units' drains. The same pair on one
gate was also off on both sides while nb crossed between the two thresholds.

Fix: both switches of every band and ip_ref pair are PMOS, each on its own gate from the
bits' common drive (txpll_dac_drive), and the dump diode XMDD has 4 of the ring reference's
5 fingers, so the dump stays within 60 mV of itail from band 4 to 15 at ss_hot (100 mV at
band 0, 72 mV at band 16; operating points, design run). A unit's drain then moves little
between the two positions. The dac bench now reads
band_dump_headroom_mv 404, 305 and 493 at tt, ss_hot and ff_cold (signoff sim of 7ea0974,
schematic), and the band carry 15 to 16 and back within 0.9 LSB at every corner. At band 31 the dump
carries no current and falls to about 50 mV, which no unit sees, since all of them are then
on itail.

Also seen: the same runs put the cascode of code bit 0 at 72 mV over VDSAT at ss_hot, band
0, and below it at band 31, since the narrow low-bit cascodes run far below threshold and
their sources sit only about 0.25 V above vcas (0.73 V). The vcas diode XMLM is now W 1 L 4,
which raises vcas to about 0.98 V at ss_hot. The dac bench prints the least headroom of the
code units and their cascodes as code_unit_headroom_mv, of the base units as
base_headroom_mv, and of the ip_ref units as ipref_unit_headroom_mv. The following table
gives the four at each corner (signoff sim of 8fe70d3 with the ip_ref figure added to the
bench, schematic).

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| band_dump_headroom_mv | 404 | 305 | 493 |
| band_steer_headroom_mv | 401 | 299 | 491 |
| base_headroom_mv | 291 | 171 | 387 |
| code_unit_headroom_mv | 169 | 205 | 115 |
| ipref_unit_headroom_mv | 432 | 401 | 527 |
