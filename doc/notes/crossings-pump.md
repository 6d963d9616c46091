# Pump bench at the crossings of the corners

Run: `signoff sim signoff/crossings.toml pump --corner X` at each crossing, on commit 6c074d4
(the gm stage of the note on the pump's gm headroom), schematic, once each. The earlier cells
(commit f8fa802, with the bench of that commit, which prints no margins) were run the same
way for comparison. The margins are VDS - VDSAT in mV, the lower of the devices named, read
with up held and with dn held at band 16.

The figures of 6c074d4 are given below.

| figure | ss_cold | ff_hot_low | ff_res_high | ss_res_low |
|---|---|---|---|---|
| charge_skew_ps (signed) | 130.1 (-130.1) | 37.9 (-37.9) | 21.9 (+21.9) | 30.9 (-30.9) |
| flip_skew_ps | -27.4 | -27.8 | -24.1 | -16.0 |
| step_v, step_dn_v | 0.166, -0.173 | 0.198, -0.192 | 0.192, -0.188 | 0.152, -0.153 |
| tau_ns | 23.13 | 13.83 | 23.16 | 13.83 |
| gm_tail_margin_up_mv, _dn_mv | 87, 216 | 259, 416 | 353, 508 | 166, 287 |
| gm_out_margin_up_mv, _dn_mv | 69, 730 | 439, 608 | 713, 671 | 422, 751 |
| gm_pair_margin_up_mv, _dn_mv | 662, 516 | 198, 36 | 392, 231 | 558, 429 |
| iprop_rest_ua | -2.17 | 13.89 | 9.34 | 4.73 |
| iprop_up_ua, iprop_dn_ua | 33.7, -39.9 | 62.6, -59.9 | 48.9, -48.8 | 48.7, -50.7 |
| cpu_minutes | 2.18 | 2.12 | 2.96 | 2.55 |

The earlier cells gave the figures below.

| figure | ss_cold | ff_hot_low | ff_res_high | ss_res_low |
|---|---|---|---|---|
| charge_skew_ps (signed) | 128.6 (-128.6) | not printed | 49.8 (+49.8) | 46.7 (-46.7) |
| flip_skew_ps | -27.4 | -27.8 | -26.0 | -18.8 |
| tau_ns | 23.17 | not printed | 23.20 | 13.75 |

At ss_cold the pump's charge is 130 ps against the pump_charge row's 100 ps, and it was
129 ps with the earlier cells, so the gm stage did not cause it. The row is judged at tt,
ss_hot and ff_cold only.

At ss_cold with up held the tails keep 87 mV and XMPO 69 mV over VDSAT, short of the 100 mV
asked at ss_hot. The lvt PMOS needs a larger VSG at -40 C, which raises the common sources,
and the ring's input sets itail at 1.2 V at rest and 1.5 V with up held there, which leaves
XMPO 0.21 V. The standing i_prop is -2.2 uA at ss_cold: XMPO's VSD shrinks and XMNB's VDS
grows with itail, so the difference of the two mirrors falls by about 10 uA from tt.

At ff_hot_low the earlier bench printed no charge: its full-pulse step had not settled,
because the PFD's keeper let up fall from about 80 ns on. The bench now pulses ref in that
run, and fb in the dn-held run, every 20 ns from 42 ns.

ff_res_high and ss_res_low move R C_p with the res and cap corners alone: 23.2 and 13.8 ns,
the same as ss_hot and ff_cold, so the ripple pole spread comes from the passives.
