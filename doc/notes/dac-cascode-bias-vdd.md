# Code cascode bias: vcas from vdd, not from ground

Seen: with the low-threshold ring, itail sits at 0.61 to 0.72 V at band 31 code 2047, and the
reach bench read the code array under 100 mV over VDSAT at both temperature ends. With vcas
an NMOS diode (XMLM, W 2 L 4) on a band-unit copy (XMLC), the cascode XKC10 kept -112 mV at
ff, 1.89 V, 125 C and -27 mV at tt, 125 C, while a smaller XMLM starved the units at ss,
1.71 V, -40 C.

Cause: the stack from vdd is the unit (XMC), its low-threshold cascode (XKC) and the switch.
The switches of bits 6 to 10 are L 0.5 and saturated with their gate at vss, so the cascode
drains of those bits sit one standard-threshold PMOS VSG above ground (1.06 to 1.32 V over
the six cases, design-time operating points), not at itail. The two devices therefore share
vdd less that VSG, 0.41 V at ss, 1.71 V, -40 C. vcas followed a standard NMOS VGS to ground,
which moves against the low-threshold cascode's own VSG: cold and slow it put the cascode
sources too close to vdd, hot and fast too close to the switch nodes. No single XMLM served
both ends.

Fix: vcas is now one low-threshold PMOS diode (XMLD, W 0.42 L 0.5) below vdd, fed by XMLS,
eight copies of the code reference's NMOS XMCN on cr. Each unit's VSD is then the diode's VSG
less its cascode's, two like devices at the same length, and the diode's current is a fixed
multiple of the code units' own current. At tt, 27 C the diode carries 2.9 uA at 20 times the
cascodes' current density (gm/ID 5.3 against 15) and stands 0.23 V above XKC10's VSG. The
cascode takes whatever the window leaves, so its margin, not the unit's, moves with the
switch nodes. XCVC is returned to vdd, since vcas now follows it. The branch replaces the
band-unit copy XMLC (3.45 uA at tt) and, like it, stays on in standby.

## Attempts

The attempts before the fix are listed in the following table (reach bench at band 31 code
2047, schematic; the first four are signoff sim runs on the ground-referenced bias, the last
three design-time operating points with itail held at 0.615 V).

| vcas generator | least margin, hot end | least margin, cold end |
|---|---|---|
| XMLM nfet_01v8 W 2 L 4 | XKC10 -112 mV (ff, 125 C), -27 mV (tt, 125 C) | units 117 mV (ss, -40 C) |
| XMLM nfet_01v8 W 0.9 | XKC10 -1.7 mV, XKC9 13 mV (ff, 125 C) | |
| XMLM nfet_01v8 W 0.6 | XKC10 78 mV (ff, 125 C) | XMC9, XMC10 -29 mV, XMC8 -23 mV (ss, -40 C) |
| XMLM nfet_01v8_lvt W 0.9 | XKC10 -81 mV (ff, 125 C) | every DAC device over 103 mV (ss, -40 C) |
| XMLD from vdd, XMLS 3 copies | units 65 mV (ff, 125 C) | units 35 to 50 mV (every corner, -40 C) |
| XMLD from vdd, XMLS 5 copies | units 122 mV (ff, 125 C) | units 90 to 96 mV (every corner, -40 C) |
| XMLD from vdd, XMLS 8 copies | units 187 mV (ff, 125 C) | units 148 mV, XKC10 143 mV (ss, -40 C) |

Eight copies balance unit and cascode at ss, 1.71 V, -40 C, where the window is narrowest.

## Result

The following table gives the least margin over VDSAT of the code units and cascodes at
band 31 code 2047 (reach bench, signoff sim of 49dcc70, schematic).

| Case | itail (V) | Units (mV) | Cascodes (mV) |
|---|---|---|---|
| tt, -40 C | 0.714 | 149.6 (XMC10) | 206.2 (XKC10) |
| tt, 125 C | 0.637 | 193.0 (XMC10) | 362.6 (XKC10) |
| ss, 1.71 V, -40 C | 0.723 | 146.9 (XMC10) | 142.3 (XKC10) |
| ss, 1.71 V, 125 C | 0.657 | 201.5 (XMC9) | 280.3 (XKC10) |
| ff, 1.89 V, -40 C | 0.699 | 152.7 (XMC10) | 274.5 (XKC10) |
| ff, 1.89 V, 125 C | 0.615 | 187.4 (XMC10) | 447.4 (XKC10) |

The reach_headroom row reads 103.04 mV in that run, set by the ring's tails at ss, 1.71 V,
-40 C. The diode is small (W 0.42 L 0.5), and its own threshold mismatch moves every unit's
VSD at once, so the 42 mV of slack at ss, -40 C is the margin against it.

The dac and dacop benches on this tree stop at their first current reading, since they read
the ring input's XMD and XMT1 as nfet_01v8 where the ring now uses nfet_01v8_lvt. Their
figures below come from design-time copies of the decks that signoff sim wrote, with only
those two device names corrected, run on this DAC and on the ground-referenced one
(schematic). The standby figures are signoff sim runs of the standby bench at tt.

| Figure | tt, vdd ref. | tt, ground ref. | ss_hot, vdd ref. | ss_hot, ground ref. |
|---|---|---|---|---|
| dac_settle (ns) | 16.08 | 16.08 | 21.43 | 22.13 |
| dac_glitch (LSB ns) | 319.8 | 317.5 | 632.2 | 636.3 |
| dac_toggle (LSB) | 6.99 | 7.29 | 13.73 | 14.31 |
| dac_history (LSB) | 0.236 | 0.236 | 0.338 | 0.326 |
| dac_wake (LSB) | 9.99 | 10.03 | 46.96 | 46.84 |
| dac_band_carry (LSB) | 0.295 | 0.291 | 0.748 | 0.740 |
| code_unit_headroom (mV) | 173.4 | 45.9 | 202.3 | 53.3 |
| standby_power (uW) | 89.07 | 90.98 | | |

The dacop copy reads band_dnl 0.031 at tt on the new bias. The ss_hot wake and the toggle at
both corners are over their limits on either bias, so they are not set by vcas.
