# Wake: the units' own start pulled the mirror gate 0.1 V down

Seen: a wake run of bias, DAC and the ring's tail input at tt (band 0, code 0, standby from
20 ns to 1,020 ns, 0.5 ns maximum step, design run, schematic) read the stage tail's current
60 to 66 uA above its 83 uA level 5 to 10 ns after en, 46 uA above after 20 ns, 4.4 uA after
100 ns and 0.3 uA (58 LSB) after 200 ns. The mirror gate gp fell from 0.525 V to 0.418 V and
came back with a time constant of about 35 ns, through the diode to which the one-shot ties
it. This was the ring's slow start (ring-start-wake.md).

Cause: in standby every band, base and ip_ref unit has no path for its current, so its drain
rises to vdd and its channel is in triode at zero VDS. When en rises the drains fall to
about 1 V and the channels pinch off, which takes about a third of their gate charge off gp
at once; the overlap of the falling drains adds to it. gp then recovers only through the
diode's 1/gm.

Fix: XKW, a PMOS gate of 150 um2 (W 10 L 15) on gp, whose source and drain are driven from
ena: it is off in standby and forms its channel as the units start, which puts the charge
back. Its channel charge rests on the same overdrive as the units', so the cancellation
follows the corner. In the band 0 runs, L 10, 15 and 20 left +16, +4 and -7 uA 20 ns after en
at tt, and L 15 at ss_hot left -20 nA (4 LSB) after 200 ns.

Result: the following table gives the dac bench's wake error (band 10, code 1024, the stage
tail's current against its static level, in LSB, signed; signoff sim of 8fe70d3,
schematic). The last line is the dac_wake row, the worst error from 0.2 us to 2 us.

| After en | tt | ss_hot | ff_cold |
|----------|----|--------|---------|
| 20 ns | 567 | 225 | 497 |
| 50 ns | 218 | 25.2 | 213 |
| 100 ns | 68.0 | -14.8 | 56.6 |
| 0.2 us | 17.8 | -8.5 | 8.0 |
| 0.5 us | 1.8 | -2.4 | 2.3 |
| 1 us | 1.5 | -1.4 | 1.8 |
| 2 us | 1.0 | -1.0 | 1.1 |
| worst from 0.2 us | 17.8 | 8.5 | 8.0 |

567 LSB is 3.2 uA of the tail's 144 uA at tt. The figure at 0.2 us moves by a few LSB with the
transient's time points (13.5 at tt in a run without a time point there). No pulse or port from the logic is needed: the
one-shot and XKW are inside the cell and run from en.

The ring still takes 30 to 37 ns to come within 5% of its settled period (start bench,
signoff sim of 8fe70d3: 31.2, 36.9 and 30.0 ns at tt, ss_hot and ff_cold). A
design run of the start bench's deck at tt showed why: from 15 to 80 ns after en, the pump's
standing current into itail falls from 14.8 to 9.2 uA and the bias's ib_ring from 6.1 to
4.0 uA, while the DAC's gate moves by 2.7 mV (about 2% of its current). The rest of the
start lies in those two blocks' own wake.

## On the bias whose DAC reference falls with temperature

With ib_dac from the new DAC reference (8.8 uA at tt), XKW at L 15 left the dac bench's
tail 32 LSB high at ss_hot 0.2 us after en, over the row's 30 LSB (+17 at tt, +7 at
ff_cold; signoff sim of the merged tree, schematic). L was stepped at tt and ss_hot, and
L 15.5 kept, since it is the smallest error at both. The table gives the tail's error 0.2 us
after en in LSB, signed (dac bench, signoff sim, schematic).

| XKW L | tt | ss_hot | ff_cold |
|-------|----|--------|---------|
| 15    | +17.3 | +31.9 | +7.2 |
| 15.5  | +8.3  | +7.1  | +3.8 |
| 16    | -1.1  | -18.5 | not run |
| 17    | -21.8 | -72.7 | not run |
| 20    | -95.8 | -258.6 | not run |

At L 15.5 the dac_wake row, the worst error from 0.2 us to 2 us, reads 8.3, 7.1 and 3.8 LSB
at tt, ss_hot and ff_cold. The sharp change with L at ss_hot shows how closely the channel
charge must match, so the row is to be read again after layout.
