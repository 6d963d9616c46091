# Code DAC rows and the wake: three attempts

The dac bench rows (settle_ns, toggle_error_lsb, glitch_lsb_ns, history_error_lsb and
wake_error_lsb) have been run on three designs of txpll_dac, all on the schematic with band
10. The following table gives each attempt's figures at tt, ss_hot and ff_cold in that order.

| Attempt | Code units | settle_ns | toggle_error_lsb | glitch_lsb_ns | history_error_lsb | wake_error_lsb |
|---------|------------|-----------|------------------|---------------|-------------------|----------------|
| 1 | steered between a dump diode and itail, about 0.2 V apart | bits rising in 10 to 30 | about 350 | dips of about 1,000 LSB | not recorded | en kicked gp 30 mV |
| 2 | cascode at vcas, switch gates between vdd and a low rail vl | 39.9, 39.9, 39.9 | 3.49, 11.1, 4.73 | 707, 978, 541 | 3.22, 4.79, 2.23 | 526, 723, 507 |
| 3 | stiff vcas, lvt cascodes at L 0.5, rail-to-rail gates with matched drivers, itail dummies | 13.2, 17.2, 9.5 | 0.04, 3.21, 0.28 | 124, 139, 64 | 0.09, 0.09, 0.12 | 3.7, 0.34, 2.8 |

The attempt 3 figures come from the dac bench run by the sign-off command at each corner
(schematic). Its causes and fixes are in the notes on the drives' low rail, the wake error,
the bias outputs' kick and the code glitch. Supply current of bias and DAC in standby at tt
is 37.8 uA (30.1 uA in attempt 2): the bias's two output diodes add 4 uA, and the vcas and
code-dump units 3.85 uA each.
