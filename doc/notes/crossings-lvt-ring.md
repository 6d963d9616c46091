# The low-threshold ring at the crossings of the corners

## 1. Runs

Each block's shortest bench was run once at each crossing of signoff/crossings.toml on
commit 48702ee (the low-threshold ring, the DAC's cascode bias referred to vdd, the bias's
new slope and the pump's wake kick), schematic, nominal devices, one ngspice thread a run and
two runs at once. The crossings are the following:

| crossing | process | vdd | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ff_res_high | ff | 1.8 V | 27 C | high |
| ss_res_low | ss | 1.8 V | 27 C | low |

The commands were these, with X the crossing and T its own temperature (the reach rows'
`at` list would otherwise run -40 and 125 C at every crossing):

    signoff sim signoff/crossings.toml reach --corner X --at temp=T -j 1 --out build/cx_reach_X
    signoff sim signoff/crossings.toml start --corner X -j 1 --out build/cx_start_X
    signoff sim signoff/crossings.toml dacop --corner X -j 1 --out build/cx_dacop_X
    signoff sim signoff/crossings.toml dac   --corner X -j 1 --out build/cx_dac_X
    signoff sim signoff/crossings.toml pump  --corner X -j 1 --out build/cx_pump_X

The limits are the rows' own, which bind tt, ss_hot and ff_cold only. Where the plan asks a
figure that no row carries (the clk_out range of 0.95 to 1.35 GHz, 100 mV over VDSAT for the
DAC's devices and the pump's gm stage, the ripple pole of 8 to 10 MHz), the plan's figure is
given and marked.

## 2. Figures

The table below gives every figure against its limit. A figure that misses is marked with an
asterisk.

| bench | figure | limit | ss_cold | ff_hot_low | ff_res_high | ss_res_low |
|---|---|---|---|---|---|---|
| reach | clk_out, band 0 code 0 (GHz) | at most 1.0 (plan 0.95) | 0.3269 | 0.8985 | 0.6447 | 0.6601 |
| reach | clk_out, band 31 code 2047 (GHz) | at least 1.2 (plan 1.35) | 1.7167 | 1.7590 | 1.6344 | 1.9143 |
| reach | least margin at band 31 (mV) | at least 100 | 128.3 | 211.7 | 158.4 | 183.7 |
| reach | device with the least margin | | duty buffer XB1 XMNT | DAC XMC10 | DAC XMC10 | duty buffer XB1 XMNT |
| reach | ring tails XMT at band 31 (mV) | at least 100 | 132.6 | 370.9 | 464.5 | 200.7 |
| reach | itail at band 31 (V) |  | 0.711 | 0.659 | 0.645 | 0.722 |
| reach | divider count at ratio 2 | 12 | 12 | 12 | 12 | 12 |
| start | ring start (ns) | at most 20 | none * | none * | none * | 43.83 * |
| dacop | band carry step (band step) | at most 0.5 | 0.037 | 0.040 | 0.024 | 0.042 |
| dac | code step settling (ns) | at most 5 | 15.7 * | 17.3 * | 18.8 * | 19.2 * |
| dac | 1023/1024 toggle, worst band (LSB) | at most 2 | 4.57 * | 8.46 * | 5.69 * | 4.71 * |
| dac | toggle glitch, worst band (LSB ns) | at most 32 | 299 * | 396 * | 332 * | 321 * |
| dac | ramp history (LSB) | at most 2 | 0.28 | 0.09 | 0.23 | 0.49 |
| dac | wake from standby (LSB) | at most 30 | 4.8 | 20.5 | 8.1 | 13.8 |
| dac | band carry 15 to 16 (LSB) | at most 30 | 0.55 | 0.48 | 0.86 | 2.10 |
| dac | band dump headroom (mV) | plan 100 | 274 | 351 | 495 | 303 |
| dac | band steering headroom (mV) | plan 100 | 289 | 420 | 528 | 324 |
| dac | base unit headroom (mV) | plan 100 | 361 | 541 | 616 | 424 |
| dac | code unit headroom (mV) | plan 100 | 141 | 211 | 157 | 195 |
| dac | ip_ref unit headroom (mV) | plan 100 | 216 | 437 | 539 | 326 |
| pump | net charge at the flip over I_p (ps) | at most 100 (magnitude) | -127.8 * | -35.7 | 19.8 | -35.1 |
| pump | flip skew on the pump deck (ps) |  | -27.4 | -27.8 | -24.1 | -16.0 |
| pump | I_p R, up held (V) |  | 0.179 | 0.176 | 0.196 | 0.152 |
| pump | R C_p (ns) |  | 23.13 | 13.82 | 23.16 | 13.84 |
| pump | ripple pole (MHz) | plan 8 to 10 | 6.88 * | 11.51 * | 6.87 * | 11.50 * |
| pump | gm tails, up held (mV) | plan 100 | 80 * | 273 | 351 | 166 |
| pump | gm tails, dn held (mV) | plan 100 | 219 | 413 | 509 | 287 |
| pump | XMPO and XMNB, up held (mV) | plan 100 | 661 | 524 | 569 | 630 |
| pump | XMPO and XMNB, dn held (mV) | plan 100 | 567 | 428 | 476 | 540 |
| pump | input pair, up held (mV) | 100 (as the tails) | 661 | 200 | 391 | 558 |
| pump | input pair, dn held (mV) | 100 (as the tails) | 505 | 53 * | 227 | 428 |
| pump | standing i_prop (uA) |  | 4.90 | 18.97 | 12.36 | 9.98 |
| reach | CPU minutes | | 2.40 | 1.31 | 1.86 | 1.52 |
| start | CPU minutes | | none (2.01 for the copy to 200 ns) | 2.35 | 2.02 | 1.71 |
| dacop | CPU minutes | | 0.24 | 0.07 | 0.09 | 0.09 |
| dac | CPU minutes | | 10.64 | 11.73 | 10.29 | 11.32 |
| pump | CPU minutes | | 8.11 | 8.55 | 6.56 | 8.93 |

## 3. Misses and their causes

The reach rows hold at every crossing. At ss_cold, where the first ring stopped at 420 MHz,
band 31 code 2047 gives clk_out 1.717 GHz with itail at 0.711 V, and the ring's tails keep
132.6 mV over VDSAT. The least margin there is the duty buffer XB1's tail (128.3 mV).
Band 0 code 0 gives clk_out 0.327 GHz at ss_cold, far under the 1.0 GHz ceiling.
The dacop band step holds at every crossing.

### 3.1 Ring start

The start bench gives a figure at ss_res_low alone (43.83 ns against 20). Its rule takes the
first of four clk_out periods after en each within 5% of the settled period, and at three
crossings that rule cannot be met or read. To see why, a design-time copy of each crossing's
start deck was run with a 0 V source on the itail pin of the bias, the DAC and the pump
(48702ee, schematic, `set num_threads=1` and `set ng_nomodcheck`), s1 and s2 saved at three. The
table below gives what those copies read. The ring's own period is two clk_out periods, and
its start is read there by the same 5% and four-period rule.

| reading (design-time copy) | ss_cold | ff_hot_low | ff_res_high | ss_res_low |
|---|---|---|---|---|
| clk_out's alternate periods, 110 to 130 ns (ns) | 3.203, 3.050 | 0.876, 1.337 | 1.650, 1.448 | 1.581, 1.464 |
| their spread about the mean | +-2.4% | +-20.8% | +-6.5% | +-3.8% |
| s1, s2 duty, s1 to s2 | not saved | 40.0%, 40.1%, 90.2 deg | 53.2%, 53.4%, 89.7 deg | 48.3%, 48.7%, 89.4 deg |
| start_ns by the bench's rule | 71.86 (run to 200 ns) | none | none | 65.33 |
| ring's own period within 5% (ns after en) | 62.3 | 16.9 | 23.6 | 37.4 |
| standing i_prop, DAC, ib_ring at 129 ns (uA) | 5.6, 29.2, 2.56 | 20.4, 49.6, 6.37 | 13.1, 34.5, 3.40 | 11.2, 44.6, 4.78 |
| pump's i_prop at 8, 15, 20, 30 ns (uA) | 58.1, 15.2, 8.8, -5.3 | 53.8, 27.2, 23.2, 21.4 | 70.5, 26.4, 16.6, 14.3 | 46.0, 6.2, -2.5, 9.3 |

At ss_cold the bench prints no figure because clk_out runs at 3.11 ns a period at band 0,
code 0 (clk_out 0.321 GHz), and its settled period needs thirteen rises after 100 ns, which
end at 139 ns in a 130 ns run. The copy run to 200 ns, with its windows from 150 ns, reads
71.86 ns. The ring's current there is 37 uA in all, so the pump's share weighs more than at
the corners. After its wake kick the pump's gm stage sources 58 uA at 8 ns, sinks 8.9 uA at
25 ns (clk_out periods 4.5 to 4.8 ns at 31 to 37 ns), and comes back to its standing 5.6 uA
only by about 100 ns, while the pump's bias node ib_pump falls from 1.005 V at 15 ns to
0.960 V at 80 ns. The DAC holds 29.0 to 29.2 uA from 15 ns on, and ib_ring 2.57 uA.

At ff_hot_low the ring runs from about 17 ns, but s1 and s2 stay at 40% duty, so clk_out's
rising edges fall alternately 0.40 and 0.60 of a ring period apart and no single clk_out
period comes within 5% of the mean. The ring's outputs sit at a 1.46 V common mode with a
0.22 V swing on o1p at band 0 code 0 there. The duty buffers' own operating point was not
read. At ff_res_high s1 and s2 run at 53% duty, so clk_out's periods alternate +-6.5% and the
rule is not met either. The ring's own start there is 23.6 ns, because the pump's kick
overshoots (70 uA at 8 ns and 26 uA at 15 ns, against 13.1 uA standing) and the ring runs fast
until about 23 ns.

At ss_res_low the pump dips to -2.5 uA at 20 ns after its 46 uA kick, the clk_out periods run
42 to 51% long at 20 to 25 ns, and i_prop then creeps from 9.3 uA at 30 ns to 11.2 uA at 60 ns
while the DAC rises from 43.2 to 44.6 uA over 15 to 130 ns. The long one of each pair of clk_out
periods stays 4.2 to 7% over the settled period from 40 to 70 ns, so the time at which four
periods first lie within 5% hangs on that edge: 43.83 ns in the bench's run and 65.33 ns in the
copy, whose only change is the three 0 V sources.

### 3.2 DAC

The dac bench misses settle_ns, toggle_error_lsb and glitch_lsb_ns at every crossing, as at
tt, ss_hot and ff_cold, and holds history, wake and band carry. dacop's band step holds
everywhere, and every DAC device keeps more than 100 mV over VDSAT in both benches.

The toggle error falls slightly as the band rises at every crossing (ss_cold 4.57 LSB at
band 6 to 4.34 at band 19, ff_hot_low 8.46 to 6.65, ff_res_high 5.69 to 5.07, ss_res_low 4.71
to 4.28), where in the crossings run of 8fe70d3 it grew with the band. The toggle runs'
initial transient solutions put the code dump dumpc 0.15 to 0.20 V above itail at every band,
the gap narrowing with the band as the error does. The table below gives those levels, with
operating points of the dac deck at band 10 code 1023 on the three sign-off corners
(design-time copies of the ss_cold deck with the corner's models, 48702ee, schematic).

| corner | dumpc (V) | itail over the toggle bands (V) |
|---|---|---|
| ss_cold | 0.851 | 0.650 to 0.682 |
| ff_hot_low | 0.759 | 0.561 to 0.610 |
| ff_res_high | 0.772 | 0.573 to 0.609 |
| ss_res_low | 0.844 | 0.640 to 0.683 |
| tt (band 10) | 0.806 | 0.615 |
| ss_hot (band 10) | 0.771 | 0.591 |
| ff_cold (band 10) | 0.832 | 0.632 |

The code dump's diode XMDC is a standard-threshold device carrying one band unit, while
itail's level is set by the ring's low-threshold reference XMD, so the 60 mV that the DAC's
netlist gives for the dump no longer holds. The band dump sits 0.15 to
0.18 V above itail in the same solutions. Whether that offset sets the whole toggle error was
not separated in a run.

### 3.3 Pump

At ss_cold the pump's net charge at the flip is -127.8 ps of I_p against 100, where the
flip skew is -27.4 ps. It read -128.6 ps (f8fa802) and -130.2 ps (e781707) in the earlier
crossings runs, so the low-threshold ring, its input network and the pump's wake kick did not
move it, and the run does not show where the 100 ps beyond the flip skew come from. With up
held at ss_cold the gm stage's tail XMTA keeps 80 mV over VDSAT (86 mV on e781707), since v_p
rises 0.179 V and XMA's source follows it toward vdd.

At ff_hot_low the input pair keeps 53 mV over VDSAT with dn held (XMA, 32 mV on e781707), where
the low-threshold pair's VSG is least.

The ripple pole follows the passives alone. R C_p is 23.13 and 23.16 ns with res and cap
high (6.88 and 6.87 MHz) and 13.82 and 13.84 ns with them low (11.51 and 11.50 MHz), the same
spread as ss_hot and ff_cold give (23.09 and 13.76 ns).

## 4. Not run

No mismatch samples were run, and the tune, duty, pd, pdsweep, loop, model, wake, pn and
standby benches were not run at the crossings on this commit. No circuit or bench was changed.
