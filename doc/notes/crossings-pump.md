# Pump bench at the crossings of the corners

Run: `signoff sim signoff/crossings.toml pump --corner X` at each crossing, on commit e781707
(the gm stage of the note on the pump's gm headroom), schematic, once each. The earlier cells
(commit f8fa802, with the bench of that commit, which prints no margins) were run the same
way for comparison. The margins are VDS - VDSAT in mV, the lower of the devices named, read
with up held and with dn held at band 16.

The figures of e781707 are given below.

| figure | ss_cold | ff_hot_low | ff_res_high | ss_res_low |
|---|---|---|---|---|
| charge_skew_ps (signed) | 130.2 (-130.2) | 36.5 (-36.5) | 20.1 (+20.1) | 47.6 (-47.6) |
| flip_skew_ps | -27.5 | -27.8 | -24.1 | -18.8 |
| step_v, step_dn_v | 0.167, -0.174 | 0.200, -0.196 | 0.193, -0.190 | 0.153, -0.154 |
| tau_ns | 23.13 | 13.83 | 23.15 | 13.83 |
| gm_tail_margin_up_mv, _dn_mv | 86, 217 | 258, 417 | 352, 508 | 166, 288 |
| gm_out_margin_up_mv, _dn_mv | 68, 731 | 439, 610 | 713, 671 | 420, 750 |
| gm_pair_margin_up_mv, _dn_mv | 662, 515 | 198, 32 | 392, 229 | 558, 428 |
| iprop_rest_ua | -2.17 | 13.89 | 9.34 | 4.73 |
| iprop_up_ua, iprop_dn_ua | 33.9, -40.1 | 63.2, -61.2 | 49.1, -49.3 | 49.0, -51.1 |
| cpu_minutes | 2.63 | 2.10 | 2.21 | 2.11 |

The earlier cells gave the figures below.

| figure | ss_cold | ff_hot_low | ff_res_high | ss_res_low |
|---|---|---|---|---|
| charge_skew_ps (signed) | 128.6 (-128.6) | not printed | 49.8 (+49.8) | 46.7 (-46.7) |
| flip_skew_ps | -27.4 | -27.8 | -26.0 | -18.8 |
| tau_ns | 23.17 | not printed | 23.20 | 13.75 |

At ss_cold the pump's charge is 130 ps against the pump_charge row's 100 ps, and it was
129 ps with the earlier cells, so the gm stage did not cause it. The row is judged at tt,
ss_hot and ff_cold only.

At ss_cold with up held the tails keep 86 mV and XMPO 68 mV over VDSAT, short of the 100 mV
asked at ss_hot. The lvt PMOS needs a larger VSG at -40 C, which raises the common sources,
and the ring's input sets itail at 1.2 V at rest and 1.5 V with up held there, which leaves
XMPO 0.21 V. The standing i_prop is -2.2 uA at ss_cold: XMPO's VSD shrinks and XMNB's VDS
grows with itail, so the difference of the two mirrors falls by about 10 uA from tt.

At ff_hot_low the earlier bench printed no charge: its full-pulse step had not settled,
because the PFD's keeper let up fall from about 80 ns on. The bench now pulses ref in that
run, and fb in the dn-held run, every 20 ns from 42 ns.

At ff_hot_low the pair keeps only 32 mV over VDSAT with dn held: the lvt pair's threshold is
lowest there, and XMA's gate sits at 0.38 V against its drain's 0.63 V.

ff_res_high and ss_res_low move R C_p with the res and cap corners alone: 23.2 and 13.8 ns,
the same as ss_hot and ff_cold, so the ripple pole's spread comes from the passives.
