# DAC at the crossings of the corners

The dacop and dac benches were run once at each corner of the crossings configuration
(signoff sim of 8fe70d3 with signoff/crossings.toml, schematic): slow and cold (ss_cold:
ss, 1.71 V, -40 C, passives high), fast and hot at low supply (ff_hot_low: ff, 1.71 V,
125 C, passives low), and the passives against the transistors (ff_res_high: ff, 1.8 V,
27 C, passives high; ss_res_low: ss, 1.8 V, 27 C, passives low). The rows' limits are those
of the sign-off corners; the crossings are outside CI.

The following table gives the figures of both benches at each crossing.

| Figure | ss_cold | ff_hot_low | ff_res_high | ss_res_low | Limit |
|--------|---------|------------|-------------|------------|-------|
| band_dnl (dacop) | 0.166 | 0.064 | 0.026 | 0.062 | 0.5 |
| settle_ns | 39.9 | 23.8 | 24.4 | 26.2 | 5 |
| toggle_error_lsb | 26.8 | 2.47 | 1.41 | 4.19 | 2 |
| glitch_lsb_ns | 1,913 | 680 | 686 | 444 | 32 |
| history_error_lsb | 6.37 | 0.49 | 0.34 | 0.36 | 2 |
| wake_error_lsb | 32.7 | 5.4 | 17.8 | 3.9 | 30 |
| band_carry_lsb | 54.1 | 0.81 | 1.23 | 2.33 | 30 |
| band_dump_headroom_mv | 294 | 290 | 501 | 301 | 100 (plan) |
| band_steer_headroom_mv | 169 | 286 | 498 | 285 | 100 (plan) |
| base_headroom_mv | 96 | 134 | 393 | 159 | 100 (plan) |
| code_unit_headroom_mv | 52 | 106 | 59 | 124 | 100 (plan) |
| cpu_minutes (dac) | 2.91 | 2.92 | 2.93 | 2.79 | |

The toggle by band (6, 10, 12, 14) grows with the band at every crossing, as at ss_hot:
0.78, 6.68, 13.6 and 26.8 LSB at ss_cold, 0.48 to 2.47 at ff_hot_low, 0.20 to 1.41 at
ff_res_high and 0.37 to 4.19 at ss_res_low. The cause is the one found at ss_hot: the low
bits' switch nodes follow a code dump that does not follow itail as the band raises it (the
note on the four attempts).

The saturated code switches of bits 6 to 10 hold their nodes high, and at ff_res_high the
cascodes of those bits keep only 59 mV over VDSAT (229 mV with all switches at L 0.15 in the
run of 7ea0974). vcas cannot serve every crossing as an NMOS diode at a band unit's current:
operating points of bands 6 and 16 (design runs) gave, for XMLM W 0.9, 0.8 and 0.75 at L 4,
59, 77 and 88 mV on those cascodes at ff_res_high but 124, 98 and 82 mV on the array units
at ss_res_low. A vcas that follows the stack (referred to vdd and to the switches' own VSG)
is the next step; it was not built here.

ss_cold is the corner that fails most rows. Operating points there (design run) put itail at
0.88 V at band 6 and 1.16 V at band 14 (1.24 V at the carry to band 16), against 0.78 and
0.83 V at ss_hot, since the ring reference XMD needs a large VGS when slow and cold. The
DAC's stack from a 1.71 V supply is then left about 0.5 V: the base units keep 96 mV and the
code units 52 mV over VDSAT, under the plan's 100 mV, and at band 14 the code switch nodes
sat near 1.19 V with all switches at L 0.15 (operating points of e7ba58c's DAC), where the
low bits' cascodes leave saturation. itail itself also settles
slowly there: in a design run of the carry 15 to 16 the tail was still 0.7% short 20 ns
after the edge, while the tail gate vbn followed itail within 1 mV. The wake at ss_cold
reads 33 LSB 0.2 us after en and 2.4 LSB after 0.5 us. The code array's units stay under
100 mV there for each of the vcas diodes above.

A first run of the dac bench at the crossings on e7ba58c, with a standard-threshold pass
gate to vbn, read the band carry at 48.8 LSB at ss_res_low and 57.5 at ss_cold, and the wake
at ss_cold at 397 LSB: the pass gate was barely on with itail near 0.93 V. The
low-threshold pass gate of 7ea0974 brought ss_res_low's carry to 2.46 LSB and ss_cold's wake
to 33 LSB (the note on the band carry).

Not done: the start bench was not run at the crossings, and ss_cold's itail level was not
mended, since it is set by the ring reference's size against the stage tails.
