# The bias and DAC at the crossings

The start and dacop benches were run once at each crossing of signoff/crossings.toml on the
bias whose DAC reference falls with temperature (signoff sim of b515414, schematic, one
ngspice thread a run). The table gives the start bench's time from en until clk_out holds
within 5% of its settled period, and the dacop bench's worst band carry.

| crossing | start_ns | start CPU minutes | band_dnl | dacop CPU minutes |
|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.71 V, passives high) | none by 802 ns | 3.14 | 0.465 | 0.05 |
| ff_hot_low (ff, 125 C, 1.71 V, passives low) | 99.2 ns | 0.87 | 0.025 | 0.03 |
| ff_res_high (ff, 27 C, 1.8 V, passives high) | 125.4 ns | 0.73 | 0.023 | 0.04 |
| ss_res_low (ss, 27 C, 1.8 V, passives low) | 113.3 ns | 0.65 | 0.048 | 0.04 |

band_dnl holds the 0.5 band steps of dac_band_step at every crossing. start_ns misses the
20 ns of ring_start at every crossing, as at the three corners (the DAC's mirror gate after
wake, a pending row).

At ss_cold the settled ring runs (clk_out period 1.48 ns at band 0, code 0), but after en
rises from standby clk_out does not hold within 5% of it for four periods by the end of the
run, so no start_ns is printed. It is not mended. With the core-fed ib_dac of f8fa802 the same
crossing was worse: the settled run found no second clk_out edge at band 0, code 0, so the
ring did not run there at all, and dacop read 0.146.

With ib_dac at 10 uA at tt (16 copies, 5ee57db) dacop read 1.85 band steps at ss_cold, as band 16
lost headroom on the larger cold current; 14 copies mend it (bias-cold-current).

Supply-ramp transients of txpll_bias alone at each crossing (20 us, en high and en low, ib_dac
into a copy of the DAC's diode) show the core and the DAC reference start at every one of
them: ib_dac settles to 7.41, 6.77, 6.99 and 10.76 uA (ss_cold, ff_hot_low, ff_res_high,
ss_res_low) within 4.3 us, and g holds to 1 uV over the last 5 us.
