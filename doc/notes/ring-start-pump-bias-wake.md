# Ring start: the pump's gm stage and the bias's outputs at wake

Seen: a design run of the start bench's fixture at tt (band 0, code 0, en stepped at 2 ns,
schematic) with a 0 V source on each block's itail pin. The table below gives the current each
block drives into itail after en, against its value with en high from the operating point.

| After en | pump (uA) | ib_ring (uA) | DAC (uA) | clk_out period |
|----------|-----------|--------------|----------|----------------|
| 5 ns | 0.5 | 7.2 | 64.8 | -5.2% |
| 15 ns | 4.1 | 5.8 | 56.4 | +7.7% |
| 20 ns | -33.5 | 5.5 | 57.1 | +74% |
| 25 ns | -10.6 | 5.1 | 55.1 | +157% |
| 40 ns | 10.0 | 4.6 | 55.8 | -1.5% |
| 80 ns | 9.4 | 4.1 | 55.3 | -1.0% |
| settled | 9.26 | 3.96 | 55.0 | 1.437 ns |

Causes:

1. The gm stage starts late and with a dip. In standby XMOFF holds the tails' gate ib at vdd,
   and ib_pump's 10 uA took about 15 ns to bring the gate of 68 lvt units down 0.6 V. Once
   the tails conduct, na and nb rise together, but pm, one fold further, follows about 3 ns
   later. For those nanoseconds XMNB sinks 0.9 i_A from itail while XMPO sources nothing.
2. The bias's switched outputs kick their diodes. At en's rise the drains of XMOV and XMOR
   leave vdd and pinch off, which pulled p3 down 75 mV, and XMOP and XMOB pushed n3 up
   70 mV. The 2 uA diodes restore them with a time constant of about 35 ns, so ib_ring and
   vref started high and drifted for 80 ns.

Fix:

1. XCW, a 12 x 12 um MIM from wkb (en inverted in the pump) onto ib, takes about 0.5 pC off
   the tails' gate at en's rise. ib is at its running value 3 to 4 ns after en at tt, and the
   dip moves from 20 ns to 7 to 11 ns after en.
2. XKP and XKN in the bias, gate areas of 32 and 36 um2 on p3 and n3 with source and drain
   on en and enb, form their channels as en moves and put the charge back. In the same run
   ib_ring reads 3.87 to 3.96 uA from 3 to 80 ns after en, and p3 stays within 2 mV.

Neither adds a standby path. The whole fixture draws 36.53 uA in standby at tt before and
after (operating point, en low, design run), and the running operating point at tt is the
same to four digits in every block's itail current.

Tried and left out (design runs at tt, same fixture):

- A MIM from wkb onto pm (6 x 6 and 10 x 10 um). pm is a diode, and XMPE's own current
  undoes the kick within a few ns, long before i_B arrives. Starts of 15.8 and 15.5 ns
  against 16.3 ns without it, with an overshoot of +36 uA at 5 ns for the larger one.
- An NMOS switch holding v_p at vref in standby. v_p still lagged vref by 17 mV 1 ns after
  en, because vref rises after the switch has opened, so it changed nothing.

Result: the table below gives start_ns before (ee7f4e5) and after (e030c4a), start bench,
`signoff sim` with `--corner`, schematic, once each.

| corner | before (ns) | after (ns) | cpu_minutes after |
|--------|-------------|------------|-------------------|
| tt | 30.27 | 14.06 | 0.31 |
| ss_hot | 27.40 | 16.51 | 0.33 |
| ff_cold | 27.94 | 16.37 | 0.46 |
| ff_hot_low | 16.88 | 14.32 | 0.23 |
| ff_res_high | 25.36 | 28.35 | 0.38 |
| ss_res_low | 31.77 | 25.84 | 0.32 |
| ss_cold | no figure | no figure | |

At ss_cold the bench's settled-period run (en high, 12 to 24 ns) finds no sixth rise of
clk_out, on both commits, so it prints no start_ns.

Open: the kick is a fixed charge, while ib's running value moves with the bias current and
the threshold. In design runs ib settles at 1.30 V at ff_res_high, 1.21 V at tt and 1.11 V
at ss_res_low. At ff_res_high the kick overshoots (ib 1.23 V 3 ns after en, the pump 14.6 uA
at 15 ns against about 10 uA), and ib recovers only through XMPD's 1/gm. At ss_res_low it
falls short, the gm stage comes up 12 to 15 ns after en and the dip (-58 uA) falls at 15 ns.
A kick that scales with the bias current, such as a wider leg from n3 switched onto ib_pump
for a one-shot after en, is the next step.

The pump bench is unchanged where it runs. The table below gives its figures after (e030c4a)
and before (ee7f4e5), signoff sim with `--corner`, schematic.

| figure | ss_hot after | ss_hot before | ff_cold after | ff_cold before |
|--------|--------------|---------------|---------------|----------------|
| charge_skew_ps | 39.60 | 39.65 | 63.55 | 63.56 |
| flip_skew_ps | -12.15 | -12.15 | -26.23 | -26.23 |
| step_v, step_dn_v | 0.113, -0.112 | 0.113, -0.112 | 0.188, -0.188 | 0.188, -0.188 |
| tau_ns | 23.09 | 23.09 | 13.76 | 13.76 |
| gm_tail_margin_up_mv, _dn_mv | 254, 344 | 254, 344 | 314, 468 | 314, 468 |
| gm_out_margin_up_mv, _dn_mv | 600, 640 | 600, 640 | 773, 733 | 773, 733 |
| gm_pair_margin_up_mv, _dn_mv | 375, 281 | 375, 281 | 526, 365 | 526, 365 |
| iprop_rest_ua | 8.16 | 8.16 | 9.63 | 9.63 |
| cpu_minutes | 2.71 | 3.22 | 3.97 | 3.65 |

At tt the bench stops on both commits with a time step too small at 22 ns (ref's second
rise), at xbias.xmsl2's drain after the change and at vlo's branch before, so it prints
no pump figures there.
