# Phase noise at 600 MHz: the attempts so far

The pn bench's rows ask L(1 MHz) <= -95 dBc/Hz at 600 MHz (the ring's devices and its tail
together) and the ring's own jitter term <= 6 ps at clk_out behind a first-order 2 MHz loop.
Every figure here is an estimate from the ISF and .noise (pn bench, schematic).

| attempt | change | ring devices L(1 MHz) | tail L(1 MHz) | ring jitter term |
|---|---|---|---|---|
| start | the first ring and tail | -85.0 to -86.1 dBc/Hz | -75.9 to -76.0 | 17.2 to 20.5 ps |
| 1 | bias floor and DAC mirror gates RC-filtered (doc/notes/tail-noise-poly-models.md) | unchanged | -76.3 at tt (design-time .noise of the tail gate) | unchanged |
| 2 | pump gm-stage loads degenerated (doc/notes/tail-noise-pump-degeneration.md) | unchanged | pump's share 19.0 to 8.5 nV/rtHz at tt; reverted, the pair lost its margin and the standing i_prop halved | unchanged |
| 3 | low-threshold ring at twice the least length, larger reference XMD (doc/notes/ring-lvt-range.md) | -93.4 to -93.9 | -79.3 to -84.2 | 6.6 to 6.9 ps |

The start row is the signoff sim of e5043d1 and attempt 3 the signoff sim of e35f857 (both
tt, ss_hot and ff_cold); attempt 1 is a design-time .noise of the tail gate with the ring's
outputs held. After attempt 3 the ring's devices are within 1.1 to 1.6 dB of the row and
nearly white (L(1 MHz) within 0.03 dB of the white part), so the ring's current, not its
flicker, now sets them. The tail is the larger term: at 1 MHz the tail gate carries 15.8 to
20.2 nV/rtHz, of which the pump's loop resistor gives 3.5 to 4.9 nV/rtHz (times g_prop). The pump's
gm-stage loads were the largest share after XMD in the design-time .noise of the first tail
(8.3 to 8.9 nV/rtHz each at tt); that split was not run again on the new ring. Both are tied to the proportional path, whose step
is to be set by a ratio of like resistors with a smaller g_prop R. The rows stay pending with
these figures.
