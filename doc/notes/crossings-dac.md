# DAC at the crossings of the corners

The dacop and dac benches were run once at each corner of the crossings configuration
(signoff sim of 7ea0974 with signoff/crossings.toml, schematic): slow and cold (ss_cold:
ss, 1.71 V, -40 C, passives high), fast and hot at low supply (ff_hot_low: ff, 1.71 V,
125 C, passives low), and the passives against the transistors (ff_res_high: ff, 1.8 V,
27 C, passives high; ss_res_low: ss, 1.8 V, 27 C, passives low). The rows' limits are those
of the sign-off corners; the crossings are outside CI.

The following table gives the figures of both benches at each crossing.

| Figure | ss_cold | ff_hot_low | ff_res_high | ss_res_low | Limit |
|--------|---------|------------|-------------|------------|-------|
| band_dnl (dacop) | 0.166 | 0.064 | 0.026 | 0.062 | 0.5 |
| settle_ns | 39.9 | 25.5 | 26.0 | 28.3 | 5 |
| toggle_error_lsb | 75.7 | 10.1 | 3.64 | 10.5 | 2 |
| glitch_lsb_ns | 2,079 | 656 | 870 | 567 | 32 |
| history_error_lsb | 11.5 | 0.63 | 0.33 | 0.28 | 2 |
| wake_error_lsb | 33.4 | 3.9 | 18.3 | 3.8 | 30 |
| band_carry_lsb | 56.8 | 1.15 | 1.22 | 2.46 | 30 |
| band_dump_headroom_mv | 294 | 290 | 501 | 301 | 100 (plan) |
| band_steer_headroom_mv | 168 | 286 | 498 | 285 | 100 (plan) |
| base_headroom_mv | 96 | 134 | 393 | 159 | 100 (plan) |
| code_unit_headroom_mv | 66 | 134 | 229 | 153 | 100 (plan) |
| cpu_minutes (dac) | 3.05 | 3.18 | 3.15 | 2.71 | |

The toggle by band (6, 10, 12, 14) grows with the band at every crossing, as at ss_hot:
1.26, 17.7, 41.1 and 75.7 LSB at ss_cold, 2.79 to 10.1 at ff_hot_low, 0.64 to 3.64 at
ff_res_high and 2.08 to 10.5 at ss_res_low. The cause is the one found at ss_hot: the code
dump does not follow itail as the band raises it (the note on the four attempts).

ss_cold is the corner that fails most rows. Operating points there (design run) put itail at
0.88 V at band 6 and 1.16 V at band 14 (1.24 V at the carry to band 16), against 0.78 and
0.83 V at ss_hot, since the ring reference XMD needs a large VGS when slow and cold. The
DAC's stack from a 1.71 V supply is then left about 0.5 V: the base units keep 96 mV and the
code units 66 mV over VDSAT, under the plan's 100 mV, and at band 14 the code switch nodes
sit at 1.19 V, where the low bits' cascodes leave saturation. itail itself also settles
slowly there: in a design run of the carry 15 to 16 the tail was still 0.7% short 20 ns
after the edge, while the tail gate vbn followed itail within 1 mV. The wake at ss_cold
reads 33 LSB 0.2 us after en and 2.4 LSB after 0.5 us.

A first run of the dac bench at the crossings on e7ba58c, with a standard-threshold pass
gate to vbn, read the band carry at 48.8 LSB at ss_res_low and 57.5 at ss_cold, and the wake
at ss_cold at 397 LSB: the pass gate was barely on with itail near 0.93 V. The
low-threshold pass gate of 7ea0974 brought ss_res_low to 2.46 LSB (the note on the band
carry).

Not done: the start bench was not run at the crossings, and ss_cold's itail level was not
mended, since it is set by the ring reference's size against the stage tails.
