# With its slope, ib_dac at 10 uA overran the ring's peak and the DAC's headroom when cold

Seen: with ib_dac at 10.0 uA at tt (16 copies of XMC1, 5ee57db), the tune bench at ff_cold
read band_overlap -33.1% (signoff sim, schematic): band 31 at code 2047 gave 2.24 GHz against
3.47 GHz at band 30. Held from its own operating point (design-time ring run), band 31 at
code 2047 drew 257 uA and gave 2.18 GHz, below band 31 at code 0 (3.17 GHz at 241 uA). The
dacop bench at the crossing ss_cold read band_dnl 1.85 band steps against 0.5 (0.15 with the
core-fed ib_dac): band 16 added 47.3 uA where 53.5 were due, with itail at 1.39 V.

Cause: the slope that cancels the ring's drift gives the DAC 29% more current at -40 C than
the core did. At ff_cold the top settings pass the current at which the ring's frequency
peaks (between 243 and 252 uA). At ss_cold the ring's input needs 1.39 V at band 16, which
leaves the DAC's band units 0.32 V.

Fix: 14 copies in XMOD, so ib_dac is 8.8 uA at tt. Held at ff_cold, band 31 at code 2047 draws
230 uA and gives 2.89 GHz, above band 30's 2.77 GHz (15 copies gave 243 uA and 3.23 GHz,
past which there is little room), and dacop at ss_cold reads 0.47 band steps (0.98 with 15).
The start bench at ss_hot reads 128.9 ns with 14 copies (133.3 ns with 16).
