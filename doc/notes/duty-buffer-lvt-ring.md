# duty: XOR pulses out of the rows on the low-threshold ring

On the low-threshold ring the duty bench at tt read pulses of 42.67 to 60.28% over its ten
samples, s1 at 50.16 to 54.37%, s2 at 50.82 to 57.51% and the s1 to s2 phase at 77.8 to
98.3 degrees (`signoff sim` of b798d90, schematic). The nominal sample read 47.18 to 52.51%,
s1 52.76%, s2 53.08% and 89.48 degrees at a 629.25 MHz ring (`signoff sim ... --samples 0`
of b798d90, schematic).

## Cause

The input pair is not in triode at tt. At the input crossing (operating point with the ring
balanced, design deck of the duty bench's circuit, tt) XM1 carries 38.6 uA with VDS 251 mV
against VDSAT 88 mV, node a sits at 0.813 V (MA's VSG 0.987 V) and the tail at 0.557 V.

The cause is the buffer's delay and its mismatch against a slow ring edge. The ring's tap
swings 272 mV single-ended (1.178 to 1.450 V, common mode 1.293 V), and its differential
slope at the crossing is 1.06 V/ns. The buffer needs about 100 mV of differential input to
steer its tail, and node y is slew-limited: at the input crossing y still sits at 1.53 V
(falling) or 0.61 V (rising), not at a. The delay from crossing to s1 is 228 ps rising and
278 ps falling, so s1 reads 53.1% on the nominal deck. The fall is slower because MB turns
off only as node a recovers through MA, whose current is then falling towards zero.

Thirty mismatch copies of the buffer on one deck, driven by a 629 MHz sine of the ring's
amplitude and common mode (design deck, tt), read a static input offset of 3.5 mV sigma per
input (7 mV differential, 6.6 ps an edge at 1.06 V/ns), a rise delay of 198 ps (sigma 7.3 ps)
and a fall delay of 250 ps (sigma 14.9 ps), so 53.2% duty with a sigma of 1.2%. With the ring
itself in mismatch (the same deck with four seeds) the tap phase o1 to o3 read 89.1 to 89.3
degrees while s1 to s2 read 86.6 to 94.5 degrees, so the phase spread, which dominates the
pulses (1 degree moves a pulse by 0.56% of the clk_out period), comes from the buffers.

## Attempts

Each buffer sizing below was read on the thirty-copy sine deck (tt). The table gives W/L in
um and the tail width at L 0.5 um.

| sizing | MA, MB | pair | tail | rise ps (sigma) | fall ps (sigma) | duty % (sigma) |
|---|---|---|---|---|---|---|
| as built | 2/0.15 | 8/0.15 | 32 | 198 (7.3) | 250 (14.9) | 53.2 (1.2) |
| MA, MB wider and longer | 8/0.3 | 8/0.15 | 32 | 234 (6.8) | 286 (19.0) | 53.2 (1.4) |
| and pair twice | 8/0.3 | 16/0.15 | 32 | 259 (6.9) | 311 (22.4) | 53.3 (1.6) |
| MA, MB longer | 4/0.3 | 8/0.15 | 32 | 327 (15.6) | 205 (20.5) | 42.4 (2.2) |
| tail 1.5 times | 2/0.15 | 8/0.15 | 48 | 200 (8.5) | 201 (12.5) | 50.0 (1.3) |
| tail twice | 4/0.15 | 12/0.15 | 64 | 170 (5.8) | 201 (10.6) | 52.0 (0.9) |
| tail twice, pair twice | 4/0.15 | 16/0.15 | 64 | 174 (5.4) | 210 (11.1) | 52.2 (0.9) |

A longer MA and MB made every case worse: the pole at node a slows the mirror, and y carries
more capacitance. More tail current shortens the delays and the largest pair lowers the
spread by about a quarter, which is not enough to bring the tt samples inside 45 to 55%.

The last sizing was run on the benches without its junction areas updated (`signoff sim`
of b798d90 with the sizing in the working tree, schematic, not committed). The duty bench's
nominal sample read 49.07 to 51.05%, s1 51.00%, s2 51.71% and 88.77 degrees, but the ring
fell from 629.25 to 596.97 MHz at the same band and code, because the wider pair loads each
ring output. At ss_hot's process and supply, -40 C, the reach bench read 112.6 to 114.2 mV
over VDSAT on the buffer tails and 1.641 GHz at band 31. Its ten samples at tt were not run.

## Still open

The buffer as built is kept. The rows xor_pulse_min and xor_pulse_max fail at tt with it,
and ss_hot and ff_cold were not run. A fix must shorten the buffer's delay without loading
the ring, for example a sharper first stage on the same input pair, since a larger pair
costs 5% of ring speed for a quarter less spread.
