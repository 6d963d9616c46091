# Band carry at ss_hot: the ring's tail gates lag itail

Seen: the dac bench's band carry (band 15 to 16 and back at code 1024) reads 32.8 LSB at
ss_hot against 30, all of it in the step up, 20 ns after the edge; 6.9 at tt (sign-off
command, schematic). From 60 ns after the edge on the error is under 2 LSB, and the mirror
gate's slow recovery through its filter, which the design review (E3) expected at about 100
LSB, does not show.

Cause: the stage tail's current approaches its new level as a single pole of about 5.2 ns
(1,233, 569, 218 and 33 LSB short at 1, 5, 10 and 20 ns after the edge, in a design-time 0.1
ns run at ss_hot), while XMD's current, on itail, is within 2 LSB by 20 ns in design-time
runs with the gear method. The lag is therefore between itail and vbn, where the ring's
enable switch XMSW (W 1 L 0.15) charges the gates of the eight tails and the replica's two.
The band units in the dump sit 67 mV below VDSAT at ss_hot (band_dump_headroom_mv), as E3
found, but the carry's error is set by the tail's lag, not by them.

Fix: XMSW has a PMOS half (XMSP, gate on enb), so vbn reaches itail through a full pass
gate. Both halves are low-threshold devices (nfet_01v8_lvt W 4 L 0.15, pfet_01v8_lvt W 4
L 0.35): with standard devices the gate was still barely on at ss_res_low, where itail
sits near 0.93 V at the carry, and the dac bench's carry read 49 LSB there (crossings
configuration); a design run of the carry at ss_res_low then put the tail within 36 nA 10 ns
after the edge. With the band units' PMOS pairs (dac-dump-headroom.md) the band carry reads
0.30, 0.81 and 0.74 LSB at tt, ss_hot and ff_cold (dac bench, signoff sim of 7ea0974,
schematic). The pass gate and the pairs were not run apart.

The same pass gate mends the slow upper bands at ss_hot (tune-slot-settling.md): held from
their operating points (tune_held deck, signoff sim of 7ea0974, schematic), band 31 reads
2.6107 and 2.6959 GHz at codes 0 and 2047 from 85 ns and 2.6142 and 2.6998 GHz from 70 ns,
within 0.15% of each other, where code 2047 read 2.746 and 2.460 GHz before.
