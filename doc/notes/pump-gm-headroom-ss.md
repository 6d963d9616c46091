# Pump gm stage: tails in triode at ss_hot

Runs: operating points of bias, DAC (code 1024), pump and the ring's input network, with up
or dn held high through kit buf_2 cells (a design-time deck, schematic, kit models at each
corner), and the pump bench after the fix (signoff sim of commit e781707, schematic), which
reads the same margins at 139 ns of a transient with up or dn held at band 16.

Failure: at ss_hot the gm tails sat at VDS 0.299 V against a VDSAT of 0.334 V at rest. With
up held tail A fell to 105 mV below VDSAT, and with dn held tail B sat at VDSAT. At band 31
the pair device XMB, whose drain was itail, was 100 mV below VDSAT with up held. In triode
the tails pass vdd and v_p's common mode on to i_prop (the design review, E4).

Cause: the stack vref (0.667 V) + pair VSG (0.74 V, W=14 at 77 uA) + tail VDSAT (0.334 V
at 2.5 uA/um) came to 1.74 V on 1.71 V. XMB's gate sits at vref while its drain follows
itail, which the ring's current sets at 0.74 to 1.2 V over the bands at ss_hot and up to
1.5 V at ss_cold, so no width of the pair keeps it saturated there.

Fix:

1. Tails of 32 units each and XMPD of 4 (0.63 uA/um), so the tails' VDSAT is 0.19 V at
   ss_hot.
2. Pair W=56 (was 14): the lower VSG brings the common sources down by about 0.13 V.
3. XMVR of three units in the bias: vref 0.620 V at tt and 0.588 V at ss_hot (0.683 and
   0.667 V before).
4. XMB drains into its own NMOS diode (XMNC), and i_B is folded back up through XMND and the
   lvt mirror XMPE/XMPO into itail, so the device that sources into itail has vdd - itail
   across it. The NMOS loads are W=10 units (W=1 before), at 0.64 V at tt, so the pair stays
   saturated with v_p at its lowest (W=5 units left it 27 mV short at ff_hot_low).
5. XRS l=2.4 (was 0.8) brings g_prop back to 291 uA/V at tt, band 16 (290 before), and XMPO
   of 15 units against XMPE's 16 sets the standing i_prop at 8.1 uA (7.6 before), both from
   the operating points. A 16:16 mirror gave 13 uA, because XMPO's VSD is about 0.4 V
   above the diode's.
6. The pump's current sources XMNR, XMNDN and XMNUP are W=4 (was 2), so the dn source stays
   saturated with v_p at its lowest under the lower vref.

The margins (VDS - VDSAT, mV) at ss_hot, band 16, are given below, each the lower of the
devices named. Before is the design-time deck on the earlier cells, after is the pump bench.

| devices | before, up held | before, dn held | after, up held | after, dn held |
|---|---|---|---|---|
| tails XMTA, XMTB | -105 | 1 | 223 | 351 |
| itail drivers (XMB, XMNB before; XMPO, XMNB after) | 143 | 271 | 484 | 670 |
| pair XMA, XMB | 143 | 32 | 371 | 237 |

On the design-time deck at ss_hot the worst margins at bands 0, 6, 16 and 31 are 179 mV for a
tail, 211 mV for XMPO and 172 mV for the pair, all at band 31 (-139, -100 and -43 mV before).
i_prop with up and dn held is +40.6 and -40.8 uA at ss_hot (pump bench), where the earlier
stage gave +39.3 and -39.8 uA on the design-time deck.

The loop's pump block run (bench/blocks.py on e781707 and on f8fa802, design-time corner from
tools/sizing.py, the preset band and code of each corner in the README's loop table) reads the figures below, the
earlier cells' in parentheses. i_standing includes the bias's 4 uA ring floor. alpha follows
g_prop R at a fixed I_p, so it moves by -0.1% at tt.

| corner, band, code | g_prop (uA/V) | i_standing (uA) | R (kOhm) |
|---|---|---|---|
| tt, 12, 752 | 291.9 (293.0) | 12.06 (11.55) | 21.28 (21.22) |
| ss_hot, 6, 598 | 255.7 (248.2) | 12.52 (13.18) | 24.48 (24.41) |
| ff_cold, 14, 1119 | 345.0 (347.7) | 13.81 (11.31) | 18.07 (18.03) |

Costs: the pump draws 353 uA at tt instead of 175 uA (operating point, pump supply alone,
W=5 loads), since XMPE and XMPO carry i_B a second time, about 0.32 mW more. The lower vref
takes v_p's lowest point (band 31, dn held, ss_hot) from 0.44 to 0.37 V. With W=2 sources
that left the dn source XMNDN 96 mV over VDSAT there and 4 mV at the ff_hot_low crossing
(164 and 70 mV before); the W=4 sources keep 152 and 60 mV.

The pump bench's figures after the fix (signoff sim of e781707, schematic) are given below,
with those of the earlier cells (signoff sim of f8fa802).

| figure | tt | ss_hot | ff_cold | before, tt, ss_hot and ff_cold |
|---|---|---|---|---|
| gm_tail_margin_up_mv, _dn_mv | 262, 402 | 223, 351 | 323, 465 | not printed |
| gm_out_margin_up_mv, _dn_mv | 654, 703 | 484, 670 | 790, 724 | not printed |
| gm_pair_margin_up_mv, _dn_mv | 475, 328 | 371, 237 | 527, 378 | not printed |
| charge_skew_ps | 36.4 | 43.2 | 26.1 | 36.5, 49.4, 26.1 |
| flip_skew_ps | -17.2 | -12.2 | -21.9 | -17.2, -12.1, -21.9 |
| step_v, step_dn_v | 0.174, -0.173 | 0.162, -0.160 | 0.174, -0.174 | 0.172, 0.161, 0.173 (up) |
| tau_ns | 18.19 | 23.11 | 13.76 | 18.17, 23.19, 13.69 |
| iprop_rest_ua | 7.83 | 7.19 | 9.83 | not printed |
| iprop_up_ua, iprop_dn_ua | 49.9, -50.8 | 40.6, -40.8 | 59.2, -60.4 | not printed |
| cpu_minutes | 2.92 | 2.40 | 3.20 | 2.88, 2.28, 3.00 |

The wider pair's gate adds about 0.05 pF to C_p, so the MIM was cut to 19.6 x 19.6 um to keep
R C_p at tt where it was.

The held runs keep pulsing ref (up held) or fb (dn held) every 20 ns from 42 ns. The PFD's
keepers hold a lone up or dn for about 20 ns at 125 C, and at ff_hot_low up fell from 80 ns
on, so the step had not settled at 139 ns. The margins are printed only when both held steps
move less than 1% from 130 to 139 ns.

The charge figure is not steady between revisions that leave the detector and the pump's
switches alone. From bdf7a89 to 6c074d4, with only the NMOS loads and XRS changed, the
bench's flip moved by 4.4 ps at ss_hot and 4.3 ps at ff_cold, and charge_skew_ps went from
31.9 to 49.9 ps at ss_hot and from 26.2 to 64.4 ps at ff_cold. At tt the flip took either
-22.3 or -17.2 ps. The note on the charge against the time step records the same kind of
spread. Its cause is not known.
