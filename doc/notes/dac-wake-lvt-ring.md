# DAC wake at ss_hot after the bias slope change

The dac bench's wake row (the stage tail from 0.2 to 2 us after en rises from standby, against
its static value) read 9.5, 7.1 and 7.0 LSB at tt, ss_hot and ff_cold on the earlier bias and
ring. On the low-threshold ring, with ib_dac taken from VGS/R plus a share of the core (so it
rises with temperature), the DAC's mirror filter at 1 MOhm and the cascode gate referenced to
vdd, it read 12.0, 48.2 and 5.7 LSB (dac bench, signoff sim of 48702ee, schematic).

## Cause

The wake-kick device XKW, trimmed to L 15.5 on the earlier bias, now puts back more charge
than the units take off gp at every corner, so the tail comes back from below. A design-time
copy of the bench's wake run (its operating points and wake transient alone, gp, gf, ib and pw
saved, schematic) reads gp 3.7, 6.5 and 3.9 mV above its static level 20 ns after en at tt,
ss_hot and ff_cold. While the one-shot holds XCF off, the diode brings gp back with a time
constant of about 50, 65 and 45 ns, slowest at ss_hot, where 6.5 mV is about 700 LSB. Which of
the changes since the trim (bias slope, low-threshold ring, base at 10 units, cascode bias)
moved the balance was not isolated.

The filter resistor is not the main part: with XRF back at 200 kOhm the same bench read 40.2
LSB at ss_hot (design-time copy of 9d1e3c4, schematic).

## Fix

XKW is shortened to L 14 (W 10, gate area 140 um2). The length was stepped in the design-time
copy at the three corners, which reads the bench's own 11.96, 48.18 and 5.71 LSB at L 15.5. The following table gives the tail's error 0.2 us after en (signed)
and the row's figure, the worst from 0.2 us to 2 us, in LSB.

| XKW L | tt at 0.2 us | tt row | ss_hot at 0.2 us | ss_hot row | ff_cold at 0.2 us | ff_cold row |
|-------|--------------|--------|------------------|------------|-------------------|-------------|
| 15.5  | -10.6 | 11.96 | -47.5 | 48.18 | -5.7 | 5.71 |
| 14.5  | +0.2  | 1.29  | -20.2 | 21.13 | -1.4 | 1.44 |
| 14    | +5.1  | 5.10  | -7.7  | 10.05 | +0.5 | 1.72 |
| 13.5  | +9.7  | 9.68  | +4.2  | 9.86  | not run | not run |

L 14 keeps all three corners under 11 LSB. At ss_hot the row is then set by a floor, not by the
kick: while the one-shot lasts (525 ns there), XSW ties gp to the diode node, which settles
0.1 mV above gp's static level at 125 C (a DC drop across XRF), so the tail reads about 10 LSB
low until XCF is joined again. After that the tail stands 3 LSB low at 1 and 2 us, where XCF's
own drift in standby decays with the filter's time constant.

## Result

The following table gives every dac row and ring_start before the fix (XKW L 15.5, commit
48702ee) and after it (L 14, commit f900a5c), each from `signoff sim` at its corner
(schematic). Of the other dac rows, settle and toggle read the same in every printed digit,
glitch moved by under 0.002% and history and band_carry by under 0.002 LSB.

| Row | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|-----|-----------|----------|---------------|--------------|----------------|---------------|
| dac_wake (LSB) | 11.96 | 5.10 | 48.18 | 10.05 | 5.71 | 1.72 |
| dac_settle (ns) | 15.88 | 15.88 | 20.62 | 20.62 | 18.75 | 18.75 |
| dac_glitch (LSB ns) | 316.6 | 316.6 | 607.2 | 607.2 | 204.2 | 204.2 |
| dac_toggle (LSB) | 7.00 | 7.00 | 13.31 | 13.31 | 2.59 | 2.59 |
| dac_history (LSB) | 0.231 | 0.232 | 0.299 | 0.299 | 0.243 | 0.243 |
| dac_band_carry (LSB) | 0.295 | 0.297 | 0.650 | 0.649 | 0.215 | 0.216 |
| dac_band_step (band step) | 0.0308 | 0.0308 | 0.0352 | 0.0352 | 0.0270 | 0.0270 |
| ring_start (ns) | 17.46 | 17.15 | 27.13 | 30.13 | 81.22 | 48.07 |

The dacop bench reads the same band_dnl and band_step_na to every printed digit before and
after, so the settled current at every band is unchanged. XKW's gate takes no DC current.

The tail's signed error after en, in LSB, is given in the following table (dac bench, same runs).

| After en | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|----------|-----------|----------|---------------|--------------|----------------|---------------|
| 20 ns  | -385.2 | +195.4  | -746.2 | -0.4  | -378.5 | +104.6 |
| 50 ns  | -208.4 | +103.8  | -454.2 | +2.3  | -174.6 | +51.3 |
| 100 ns | -73.0  | +38.2 | -205.4 | -4.8  | -48.0  | +16.1 |
| 0.2 us | -10.6  | +5.1 | -47.5  | -7.6  | -5.7   | +0.54 |
| 0.5 us | +0.75  | +1.18 | -10.9  | -10.0 | +0.58  | +1.03 |
| 1 us   | +0.72  | +1.08   | -5.6   | -3.2  | +0.57  | +0.89 |
| 2 us   | +0.67  | +0.94   | -5.2   | -3.1  | +0.55  | +0.73 |

The ring starts sooner at ff_cold, where the DAC's slow rise from below set the start, and
3 ns later at ss_hot. Design-time copies of the start run at ss_hot (itail split by block
through zero-volt sources, schematic) show why. With L 15.5 the DAC gave 31.9 uA at 20 ns and
rose to 33.0 uA at 120 ns, so it offset part of the pump's excess standing current after its
own wake (19.4 uA at 20 ns, 13.0 uA at 29 ns, 11.8 uA settled). With L 14 the DAC stands at
33.3 uA from 13 ns on, and the pump's excess alone keeps the short periods of clk_out's
alternation 4 to 5% under the settled period until 30 ns. The ring_start row fails at ss_hot
and ff_cold either way.

The model bench, whose relock carries the DAC's own wake at its two start codes, reads a relock
of 2.48 us at ss_hot and 2.06 us at ff_cold with L 14 (signoff sim of f900a5c, schematic),
against 2.98 and 2.06 us before (signoff sim of b798d90). Its wake runs at ss_hot, band 24,
read the tail 16.8 and 17.0 LSB low 0.5 us after en (codes 375 and 1672), the same floor as at
band 10 (it ends with the one-shot), larger in LSB at that band. It was not run at tt.
