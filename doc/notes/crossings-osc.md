# Oscillator core at the crossings of the corners

The duty bench was run once at each crossing of signoff/crossings.toml, one nominal sample
for each of the divider's ratios (`signoff sim signoff/crossings.toml duty --corner X
--samples 0 --at ratio=0,1,2,3`, commit 2db3f86 with its pending edits, schematic). The deck
holds the ring, the four duty buffers, the half adder, both output buffers into 50 fF, the
divider on ckdiv and its dummy load, with bias, DAC and the pump at rest. It starts from the
preset that its supply selects (band 19, code 650 at 1.71 V; band 15, code 862 at 1.8 V)
and moves the band where the ring is more than 15% from 600 MHz. The crossings' pulses are
judged against the rows' 45 to 55%, which bind only tt, ss_hot and ff_cold.

The figures at ratio 2 are given below. The other three ratios give the same pulses within
0.04% and the same ring.

| figure | ss_cold | ff_hot_low | ff_res_high | ss_res_low |
|---|---|---|---|---|
| preset band, first ring (MHz) | 19, 416 | 19, 778 | 15, 540 | 15, 859 |
| band read, ring (MHz) | 31, 420 | 10, 629.5 | 15, 540.1 | 8, 580.7 |
| pulse_min_pct, pulse_max_pct | 46.02, 53.42 | 48.92, 51.32 | 48.45, 51.88 | 48.74, 51.83 |
| high_mean_pct | 49.73 | 50.97 | 49.83 | 50.52 |
| strobe_duty_pct | 23.32 | 26.48 | 27.48 | 26.30 |
| s1_duty_pct, s2_duty_pct | 47.66, 47.83 | 50.60, 50.75 | 52.10, 51.98 | 49.70, 50.02 |
| s12_phase_deg | 89.81 | 89.81 | 90.30 | 89.52 |
| clk_rise_ps, clk_fall_ps | 73.1, 44.3 | 59.4, 46.1 | 54.5, 37.2 | 65.6, 45.2 |
| div_count at ratio 0, 1, 2, 3 | 10, 11, 12, 13 | 10, 11, 12, 13 | 10, 11, 12, 13 | 10, 11, 12, 13 |
| cpu_minutes, four runs | 11.43 | 5.19 | 3.39 | 3.78 |

The duty buffers, half adder and output buffers work at every crossing, and the divider
counts N = 10 to 13 at each of them. The pulses stay within 46.0 to 53.4% on the nominal
deck. The rise of clk_out at ss_cold (73 ps) and its fall at ff_res_high (37 ps) lie outside
the plan's 40 to 60 ps, as at the sign-off corners (signoff/pending, outbuf-edges).

At ss_cold the ring does not reach 600 MHz. It runs at 416 MHz at band 19 and at 420 MHz at
bands 26 and 31, so the upper bands add almost no speed and clk_out stops near 840 MHz, short
of the 1.2 GHz setting (its pulses above are read at 420 MHz). This matches the DAC bench at
ss_cold, where the ring reference XMD holds itail at 1.16 to 1.24 V (design note "DAC at the
crossings of the corners"). The cause lies in the ring's tail and the DAC, whose headroom at
-40 C and 1.71 V was not examined here, and the miss stands on the crossings row.

At ss_res_low the preset ran at 859 MHz, 43% fast, and band 8 brought it to 581 MHz. The
bias sets its currents through a kit resistor, which the low passives lower, and that is the
likely cause; the bias currents were not read in this run.
