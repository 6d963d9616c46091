# Code DAC rows and the wake: four attempts

The dac bench rows (settle_ns, toggle_error_lsb, glitch_lsb_ns, history_error_lsb and
wake_error_lsb) have been run on four designs of txpll_dac, all on the schematic, the first
three with band 10. The following table gives each attempt's figures at tt, ss_hot and ff_cold in that order.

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

## Attempt 4: switch pairs that make before they break

Design: every band, ip_ref and code unit is steered by a PMOS pair, each switch on its own
gate from one drive per bit (txpll_dac_drive). The drive's final inverters pull down about
three times harder than they pull up and its cn inverter is driven hard, so in a code step
the falling gate of each pair is low before the rising one lets go. In a design run at tt
(band 10, 1023/1024 toggle, 25 ps step) the two gates of bit 10 crossed at about 0.1 to 0.2
V, both switches then conduct, and the switch nodes dipped by about 30 mV instead of rising,
so no unit's current was interrupted. The code switches of bits 6 to 10 are L 0.5, so the
conducting one saturates and its node holds still whichever side it feeds (below). The rows
were read on the ring's own tail input at the locking bands 6, 12 and 14 and at band 10
(the dac bench, signoff sim of 8fe70d3, schematic). The wake row now takes the worst error
from 0.2 us to 2 us after en, on the stage tail.

The following table gives attempt 4's figures at tt, ss_hot and ff_cold, the toggle and
glitch as the worst of the four bands.

| Figure | tt | ss_hot | ff_cold | Limit |
|--------|----|--------|---------|-------|
| settle_ns (XMD) | 22.7 | 24.1 | 23.2 | 5 |
| toggle_error_lsb (XMD) | 1.67 | 3.72 | 0.90 | 2 |
| glitch_lsb_ns (XMD) | 597 | 676 | 565 | 32 |
| history_error_lsb | 0.06 | 0.11 | 0.27 | 2 |
| wake_error_lsb | 17.8 | 8.5 | 8.0 | 30 |
| settle_ns_tail | 6.2 | 4.5 | 4.7 | |
| toggle_error_lsb_tail | 1.52 | 4.08 | 0.79 | |
| glitch_lsb_ns_tail | 98 | 106 | 94 | |

The toggle error by band (6, 10, 12, 14) read 1.67, 0.95, 0.59 and 0.23 LSB at tt, 0.42,
1.97, 2.81 and 3.72 at ss_hot, and 0.90, 0.64, 0.51 and 0.38 at ff_cold. The glitch rose
from band 6 to band 14 at every corner (491 to 597, 588 to 676 and 452 to 565 LSB ns).

Against attempt 3 on the same bench (2.83, 14.4 and 1.37 LSB; 543, 535 and 189 LSB ns;
the stage tail's glitch 76, 385 and 55 LSB ns), the toggle is now met at tt and ff_cold and
the XMD glitch is not better. The XMD glitch at the bench's 50 ps step is not the
circuit's alone: a design run of the same toggle at tt, band 10, before the L 0.5 switches,
read 185 to 247 LSB ns at a 10 ps step, 207 to 281 at 25 ps and 230 to 589 at 50 ps.

Cause of the ss_hot toggle: the code units' switch nodes sit about 80 mV above whichever
node takes their current, and the code dump (a diode with a standing band unit) does not
follow itail. At ss_hot, band 14, the dump stood 36 mV under itail, so at each edge the
switch nodes of bits 9 and 10 moved by 22 to 24 mV and took their charge from itail's side
(operating points, design run). The error grew with the band as itail rises: with all
switches at L 0.15 the dac bench read 2.07, 7.45, 10.4 and 13.5 LSB at bands 6, 10, 12 and
14 (signoff sim of 7ea0974). With bits 6 to 10 at L 0.5 the conducting switch saturates, its
node sits at its own VSG above the gate, and cs9 and cs10 move by under 1 mV; what is left
at ss_hot (3.72 LSB at band 14) is the low bits' nodes, which still follow the output.

Tried in design runs and not kept:

- A follower for the code dump (a weak diode, an NMOS sink and a small OTA from the code
  reference comparing the dump with itail) held the dump within 2.3 mV of itail at bands 0,
  14, 20 and 31 at every corner and read the ss_hot band 14 toggle at +1.1 LSB (0.5 pF on
  the loop's node) and +0.3 LSB (0.1 pF). In the whole dac bench (0.1 pF) the toggle was met
  at ss_hot (0.37) but read 3.08 at tt, and every 0 to 2047 step rang for the whole 40 ns
  (settle_ns 39.9 and history 3.5 LSB at ss_hot): a step of 11 uA in the dumped current
  pulled the weak diode's node to 0.07 V while the sink still held its old current. A
  follower needs a stiff diode and a trim of both signs.
- Every code switch at L 0.5 and half width: ss_hot band 14 read +3.25 LSB and tt band 10
  +2.04 LSB (25 ps step). Bits 6 to 10 at L 0.5 and half width read 3.75 LSB at ss_hot in
  the dac bench, but the saturated switches then held the cascodes of bits 9 and 10 at 66
  and 93 mV over VDSAT at ff_cold, so the switches kept their width and vcas was raised a
  little (XMLM W 0.9).
- The code dump diode XMDC at W 0.8 rather than 1, which raises the dump a little: the
  dac bench read the toggle at 2.74 LSB at ss_hot (band 14) but 2.10 at tt (band 6), since
  itail spans about 40 mV over the four bands and a fixed dump can only move the error
  from the high bands to the low ones.
- Non-overlapping gates (gd early when a bit leaves itail, late when it comes in, six
  stage delays per bit): the gd edges then hit the switch nodes alone, and the dac bench at
  tt read a toggle of 20.1 LSB and a glitch of 862 LSB ns (worst of the four bands); it also
  took 5.1 CPU minutes there.

Status: settle and glitch missed at every corner, the toggle at ss_hot. What is left is
the switches' charge at each edge (itail's node has about 1/gm of XMD to ground, so every
fC of net charge is about 180 LSB ns) and the low bits' switch nodes, which follow a code
dump that does not follow itail.
