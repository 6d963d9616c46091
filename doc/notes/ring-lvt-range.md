# ring: low-threshold stage, range between slow-hot and fast-cold

Cause: with pfet_01v8_lvt loads the ring runs slower when hot at equal tail current (ss:
about 26% slower at 125 C than at -40 C, design runs on an ideal tail current), and the
DAC's current at ss_hot is 0.6 of that at ff_cold. Band 31 code 2047 at ss 125 C and band 0
code 0 at ff -40 C then set the range, no longer slow-cold and fast-hot. With a latch of
1.0 or 1.5 I(itail) and L 0.35 loads the ratio f(ss 125 C, band 31) / f(ff -40 C, band 0)
was 1.29 to 1.41 against the 1.42 that 1.35 and 0.95 GHz need. L 0.5 loads gave 1.58 but
left the ring's tails 73 mV over VDSAT at ss, 1.71 V, -40 C.

Fix: loads at L 0.42, a weak latch (0.5 I(itail)), the pair at 3 I(itail), band 0 at 11
base units (XMB0) and 16 ib_dac copies (XMOD). The design deck on the tune fixture (each
setting held from its own operating point, schematic) then reads the table below.

| case | band 0 code 0 clk_out | band 31 code 2047 clk_out | ring tail over VDSAT at band 31 | itail at band 31 |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | 0.689 GHz | 2.350 GHz | 237 mV | 0.714 V |
| tt, 1.8 V, 125 C | 0.724 GHz | 1.454 GHz | 475 mV | 0.636 V |
| ss, 1.71 V, -40 C | under 0.5 GHz (fewer than 10 periods in 20 ns) | 2.055 GHz | 101 mV (latch tail 93 mV) | 0.722 V |
| ss, 1.71 V, 125 C | 0.655 GHz | 1.381 GHz | 312 mV | 0.656 V |
| ff, 1.89 V, -40 C | 0.910 GHz | 2.514 GHz | 389 mV | 0.699 V |
| ff, 1.89 V, 125 C | 0.874 GHz | 1.525 GHz | 640 mV | 0.615 V |

The bias's slope, trimmed against the first ring's positive coefficient, still lowers the
tail current when hot, which adds to the new ring's own negative one. The slope is to be
trimmed again once the drift is split, and a rising tail current will widen this range.
